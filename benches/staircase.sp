SAFLO staircase: whole converter with the SAR logic in d_cosim
* ============================================================================
* staircase.sp    Whole-converter staircase transient, filled in by staircase.py
* ============================================================================
* Tokens between @ signs are replaced by benches/staircase.py before the run.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/saflo_core.spice
.include @ROOT@/benches/lib/pixel.spice

* series MIM units leave midpoints with no DC path; 1 TOhm is far below any leakage that matters
.option rshunt=1e12
* The answer is the charge on the floating top plate, so the tolerances and
* bypass come from the convergence table of the design notes.
.option @OPTIONS@

.param tclk=@TCLK@
.param trst=@TRST@

* ----------------------------------------------------------------------------
* Supplies, references and common mode
* ----------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vvrefp refp_src 0 1.5
rrefp refp_src vrefp @RSOURCE@
vvrefn refn_src 0 0.3
rrefn refn_src vrefn @RSOURCE@
vvcm vcm_src 0 0.9
rvcm vcm_src vcm @RSOURCE@

* ----------------------------------------------------------------------------
* Columns: one bench pixel each, gates solved for their levels
* ----------------------------------------------------------------------------

xbias nbias 0 pixel_bias
@PIXELS@

* ----------------------------------------------------------------------------
* Converter core
* ----------------------------------------------------------------------------

xcore col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrefp vrefn vcm vdda 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ trk top_reset dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk cmp rdy
+ saflo_core

* ----------------------------------------------------------------------------
* Clock, reset and static inputs
* ----------------------------------------------------------------------------

vclk clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
* scan mode: the address pins are not read
vtest test_mode 0 0
vhold col_hold 0 0
vaddr3 addr3 0 0
vaddr2 addr2 0 0
vaddr1 addr1 0 0
vaddr0 addr0 0 0

* ----------------------------------------------------------------------------
* SAR logic in Icarus
* ----------------------------------------------------------------------------

aadc [clk rst_n cmp rdy test_mode col_hold addr3 addr2 addr1 addr0]
+ [d_clk d_rst_n d_cmp d_rdy d_test d_hold d_addr3 d_addr2 d_addr1 d_addr0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

asar [d_clk d_rst_n d_cmp d_rdy d_test d_hold d_addr3 d_addr2 d_addr1 d_addr0]
+ [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4
+  d_sel3 d_sel2 d_sel1 d_sel0 d_trk d_top_reset d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5
+  d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk d_code10 d_code9 d_code8 d_code7 d_code6
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_col3 d_col2 d_col1 d_col0 d_valid
+  d_raw_bit d_raw_frame] sar
.model sar d_cosim simulation="ivlng" sim_args=["@VVP@"]

* logic outputs into the core with the edges of a standard cell
adac [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4
+ d_sel3 d_sel2 d_sel1 d_sel0 d_trk d_top_reset d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5
+ d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk]
+ [sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ trk top_reset dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk] to_core
.model to_core dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* result bits for the measurement only, at 1 V so that their weighted sum is the code
acode [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] to_meter
.model to_meter dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=200p t_fall=200p)
bcode code 0 v = 1024*v(code10) + 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6)
+ + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)

* trial level on the DAC in nominal LSB, and the top plate against vcm
btrial trial 0 v = (512*v(dac10) + 256*v(dac9) + 128*v(dac8) + 64*v(dac7) + 32*v(dac6)
+ + 32*v(dac5) + 16*v(dac4) + 8*v(dac3) + 4*v(dac2) + 2*v(dac1) + v(dac0)) / @VDD@
bresidue residue 0 v = v(xcore.top) - v(vcm)

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save @COLUMNS@ v(trk) v(valid) v(code) v(trial) v(residue)
+ i(vvdda) @PIXEL_SUPPLIES@ i(vvrefp) i(vvrefn) i(vvcm)
tran 1n @TSTOP@ 0 5n
rusage all

let half = @VDD@/2
let k = 1
while k <= @CONVERSIONS@
  let edge = k + 1
  unlet ts tv vc cv
  meas tran ts when v(trk)=$&half fall=$&edge
  meas tran tv when v(valid)=0.5 rise=1 td=$&ts
  let tcode = tv + 5e-9
  meas tran vc find v(col$&k) at=$&ts
  meas tran cv find v(code) at=$&tcode
  echo "sample $&k t = $&ts vcol = $&vc code = $&cv"

  * top plate 2 ns before each decision starts, with the DAC settled
  let j = 1
  while j <= 11
    let tj = ts + (j - 0.5) * @TCLK@ - 2e-9
    unlet level top
    meas tran level find v(trial) at=$&tj
    meas tran top find v(residue) at=$&tj
    echo "trial $&k $&j level = $&level top = $&top"
    let j = j + 1
  end

  * the live pixel's supply from c0 of its conversion to c0 of the next
  let tstart = ts - 5 * @TCLK@
  let tend = ts + 11 * @TCLK@
  unlet ipixel
  meas tran ipixel avg i(vvpix$&k) from=$&tstart to=$&tend
  echo "pixel $&k v = @VPIX@ i = $&ipixel"
  if k = 1
    let tfirst = tstart
  end
  let k = k + 1
end

let tlast = tend
meas tran ivdda avg i(vvdda) from=$&tfirst to=$&tlast
meas tran ivrefp avg i(vvrefp) from=$&tfirst to=$&tlast
meas tran ivrefn avg i(vvrefn) from=$&tfirst to=$&tlast
meas tran ivcm avg i(vvcm) from=$&tfirst to=$&tlast
echo "supply vdda v = @VDD@ i = $&ivdda"
echo "supply vrefp v = 1.5 i = $&ivrefp"
echo "supply vrefn v = 0.3 i = $&ivrefn"
echo "supply vcm v = 0.9 i = $&ivcm"
.endc

.end
