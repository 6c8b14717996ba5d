SAFLO calibration block runs: array capacitances and comparator noise
* ============================================================================
* calibration_blocks.sp    Bank transfers, line delay and path noise
* ============================================================================
* Tokens between @ signs are filled in by the calibration bench. Only the
* array's mismatch moves the calibration rows, so the bottom plates are
* driven straight from sources here, not through their drivers, and the top
* plate carries what it sees in the core: the comparator's input, the
* top-plate switch and the core's 10 fF wire estimate. The discharge path
* carries all but 0.5 % of the comparator's noise power in the full
* estimate, so the sense inverters and the arbiter are left out.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/xschem/vcdl_stage.spice

* The top plate floats in the AC runs, so rshunt gives the operating point
* a path. At 10 kHz 1 TOhm is 1e-5 of the array's reactance. KLU breaks .noise.
.option rshunt=1e12
.option sparse
.csparam vdd_c = {vdd}

* ----------------------------------------------------------------------------
* Array on its top plate
* ----------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vvcm vcm 0 0.9
voff off 0 0
vtopreset top_reset 0 0
vclock clock_source 0 0
rclock clock_source clk 100

vb9 b9 0 dc 0.3 ac 0
vb8 b8 0 dc 0.3 ac 0
vb7 b7 0 dc 0.3 ac 0
vb6 b6 0 dc 0.3 ac 0
vb5 b5 0 dc 0.3 ac 0
vb4 b4 0 dc 0.3 ac 0
vb3 b3 0 dc 0.3 ac 0
vb2 b2 0 dc 0.3 ac 0
vb1 b1 0 dc 0.3 ac 0
vb0 b0 0 dc 0.3 ac 0
vbt bt 0 dc 0.3 ac 0
vbrp brp 0 dc 1.5 ac 0
vbrn brn 0 dc 0.3 ac 0

xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn 0 cdac_array
xsample bus vs top vcm off top_reset vdda 0 sample_switch
xcmp clk top vcm cmp rdy vdda 0 comparator
* route from the array's top-plate port to the comparator, as in the core
cwire_top top 0 10f

* Unit current into the top plate for the transfer run. rtop_hold no longer
* holds the top plate in any run, but it still sets part of the floating top
* plate's operating point, and every transfer moves by about 2e-5 without it.
itop_probe 0 top dc 0 ac 0
vtop_reference top_reference 0 0.9
rtop_hold top top_reference 1e15
ccmp cmp 0 20f
crdy rdy 0 20f

* ----------------------------------------------------------------------------
* Discharge path: evaluating stage with x held at vdd/2
* ----------------------------------------------------------------------------

vgate gate 0 dc 0.9 ac 1
xpath vdda gate path_out vdda 0 vcdl_stage
xpath_load path_out vcm path_next vdda 0 vcdl_stage
vhold xpath.x 0 {vdd / 2}
hsense sense 0 vhold 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f @SPECTRUM@

* Every bottom plate's transfer from one run. The array is reciprocal, so
* with the bottom plates at AC ground, the current that a unit current into
* the floating top plate drives into a plate's source is that plate's
* transfer to the top plate. The same current per volt on the top plate is
* the 512 bank's charging current into a top plate held at vcm, which leaves
* out what its source spends on the bank's tracks to vssa.
alter itop_probe acmag = 1
ac lin 1 10k 10k
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn
  let transfer = real(i(v$plate))
  echo "plate $plate transfer = $&transfer"
end
let held = abs(imag(i(vb9) / v(top)))
echo "held b9 current = $&held"
alter itop_probe acmag = 0
destroy $curplot

* every plate driven together, as a check on the transfers
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn
  alter v$plate acmag = 1
end
ac lin 1 10k 10k
let transfer = real(v(top))
echo "all transfer = $&transfer"
destroy $curplot
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn
  alter v$plate acmag = 0
end

* line delay with the top plate held at vcm by its switch, 100 ps steps
* (21.10 ns against 21.15 ns at 20 ps on one ss_cold mismatch sample)
alter vtopreset dc = @VDD@
alter @vclock[pulse] = [ 0 @VDD@ 1n 1n 1n 47.8n 200n ]
let half = vdd_c / 2

* The run stops at the first point past the line's crossing. Every point
* before it, and so the delay, is that of the full 32 ns run.
stop when v(xcmp.endp) > $&half
tran 100p 32n 0 100p
delete all
meas tran t_clk when v(clk) = $&half rise = 1
meas tran t_end when v(xcmp.endp) = $&half rise = 1
let delay_ns = (t_end - t_clk) * 1e9
echo "line_delay_ns = $&delay_ns"
destroy $curplot

noise v(sense) vgate dec 20 100 100g
setplot previous
wrdata @SPECTRUM@ onoise_spectrum inoise_spectrum
.endc

.end
