cosim_smoke: SAR logic in d_cosim with an ideal comparator
* ============================================================================
* cosim_smoke.sp    SAR logic in d_cosim, ideal comparator
* ============================================================================
* The sample-and-hold, switch and comparator below are ideal and exist only
* in this test. Run from build/, where the logic is compiled to saflo_sar.vvp.

.param tclk   = 97.65625n
.param lsb    = {1.2 / 1024}
.param vin1   = {0.3 + 0.5 * lsb}
.param vin2   = {0.3 + 584.5 * lsb}
.param vin3   = {1.5 - 0.5 * lsb}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vclk   clk    0 pulse(0 1.8 {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
vrst   rst_n  0 pwl(0 0 250n 0 251n 1.8)
vtest  tm     0 0
vhold  ch     0 1.8
va3    a3     0 0
va2    a2     0 1.8
va1    a1     0 0
va0    a0     0 1.8

* Input steps sit in the tracking phase of conversions 2 and 3.
vin    vin    0 pwl(0 {vin1} 2100n {vin1} 2101n {vin2} 3700n {vin2} 3701n {vin3})

* ----------------------------------------------------------------------------
* SAR logic
* ----------------------------------------------------------------------------

.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n
.model dut d_cosim simulation="ivlng" sim_args=["saflo_sar.vvp"]

abridge_in [clk rst_n cmp rdy tm ch a3 a2 a1 a0]
+          [d_clk d_rst_n d_cmp d_rdy d_tm d_ch d_a3 d_a2 d_a1 d_a0] to_digital

asar [d_clk d_rst_n d_cmp d_rdy d_tm d_ch d_a3 d_a2 d_a1 d_a0]
+    [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+     d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+     d_trk d_top_reset
+     d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+     d_cmp_clk
+     d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_col3 d_col2 d_col1 d_col0 d_valid d_raw_bit d_raw_frame] dut

abridge_out [d_trk d_cmp_clk d_valid
+            d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+            d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+            d_col3 d_col2 d_col1 d_col0]
+           [trk cmp_clk valid
+            dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+            code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+            col3 col2 col1 col0] to_analog

* ----------------------------------------------------------------------------
* Ideal sample-and-hold and comparator
* ----------------------------------------------------------------------------

.model hold_switch sw vt=0.9 vh=0.01 ron=100 roff=1e12
shold  vin held trk 0 hold_switch
chold  held 0 1p

* DAC level in volts: 0.3 V is code 16, weights 512 ... 32, 32r, 16 ... 1.
bdac   vdac 0 v = 0.3 + {lsb} * (
+   (512 * v(dac10) + 256 * v(dac9) + 128 * v(dac8) + 64 * v(dac7) + 32 * v(dac6)
+    + 32 * v(dac5) + 16 * v(dac4) + 8 * v(dac3) + 4 * v(dac2) + 2 * v(dac1) + v(dac0)) / 1.8
+   - 16)

bcmp   cmp 0 v = v(cmp_clk) > 0.9 ? (v(held) > v(vdac) ? 1.8 : 0) : 0
brdy   rdy 0 v = v(cmp_clk) > 0.9 ? 1.8 : 0

* Code and column as numbers
bcode  code 0 v = (1024 * v(code10) + 512 * v(code9) + 256 * v(code8) + 128 * v(code7)
+   + 64 * v(code6) + 32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2)
+   + 2 * v(code1) + v(code0)) / 1.8
bcol   col 0 v = (8 * v(col3) + 4 * v(col2) + 2 * v(col1) + v(col0)) / 1.8

.options noinit

.control
set num_threads=1
save clk trk cmp_clk valid held vdac code col
tran 0.1n 5300n

meas tran code1 find v(code) when v(valid)=0.9 fall=1
meas tran code2 find v(code) when v(valid)=0.9 fall=2
meas tran code3 find v(code) when v(valid)=0.9 fall=3
meas tran col1  find v(col)  when v(valid)=0.9 fall=1
meas tran col3  find v(col)  when v(valid)=0.9 fall=3
meas tran t_sample when v(trk)=0.9 fall=1

* Expected: 0.3 V + 0.5 LSB reads 16, 0.985 V reads 600, 1.5 V - 0.5 LSB reads 1039.
let failures = 0
if abs(code1 - 16) > 0.01
  let failures = failures + 1
end
if abs(code2 - 600) > 0.01
  let failures = failures + 1
end
if abs(code3 - 1039) > 0.01
  let failures = failures + 1
end
if abs(col1) > 0.01
  let failures = failures + 1
end
if abs(col3 - 5) > 0.01
  let failures = failures + 1
end
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code_col1 = $&col1"
echo "code_col3 = $&col3"
echo "failures = $&failures"
if failures > 0
  quit 1
end
.endc

.end
