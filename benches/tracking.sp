SAFLO tracking of pixel, mux, switches and array
* ============================================================================
* tracking.sp    Tracking error of pixel, mux, switches and array
* ============================================================================

* Three conversions: column 1 at 0.3 V (warm-up, its bits tested and dropped),
* column 0 at 1.5 V (bits kept), then column 1 at 0.3 V after the c0 clear.
* The last two are judged at their sampling instants, when trk falls at c5.
.param tc=97.66n
.param lsb={1.2/1024}

* The series midpoints of the 1 LSB weight and the termination, and the vs
* rail in conversion, have no DC path: rshunt (1e12 Ohm) gives them one.
.option rshunt=1e12

* Gear integration with a 20 ns maximum step holds every figure within
* 1e-5 LSB of runs at reltol 1e-4 with bypass off and at reltol 1e-7 with a
* 0.1 ns step. Trapezoidal integration rings on the floating plates once
* the step grows to 10 ns, and gear breaks down at 72 ns.
.option method=gear
.include $ROOT/benches/lib/pixel.spice

* ----------------------------------------------------------------------------
* Supplies and references, 100 Ohm each
* ----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vpixs vpix 0 {vpix}
vrefps vrefps 0 1.5
vrefns vrefns 0 0.3
vcms vcms 0 0.9
rrefp vrefps vrefp 100
rrefn vrefns vrefn 100
rvcm vcms vcm 100

* ----------------------------------------------------------------------------
* Pixels: live columns 0 and 1, the rest through 5 kOhm
* ----------------------------------------------------------------------------
xbias nbias 0 pixel_bias
vg0 vg0 0 2.7
vg1 vg1 0 1.5
xpix0 vg0 col0 vpix nbias 0 pixel_bench
xpix1 vg1 col1 vpix nbias 0 pixel_bench
vlow low 0 0.3
vhigh high 0 1.5
rc2 low col2 5k
rc3 high col3 5k
rc4 low col4 5k
rc5 high col5 5k
rc6 low col6 5k
rc7 high col7 5k
rc8 low col8 5k
rc9 high col9 5k
rc10 low col10 5k
rc11 high col11 5k
rc12 low col12 5k
rc13 high col13 5k
rc14 low col14 5k
rc15 high col15 5k

* ----------------------------------------------------------------------------
* Controls, 1 ns edges: column 1, column 0, column 1
* ----------------------------------------------------------------------------
vsel0 sel0 0 pwl(0 0 {16*tc} 0 {16*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vsel1 sel1 0 pwl(0 {vdd} {16*tc} {vdd} {16*tc+1n} 0 {32*tc} 0 {32*tc+1n} {vdd})
vseloff seloff 0 0
vtrk trk 0 pulse(0 {vdd} {tc/2} 1n 1n {4.5*tc-1n} {16*tc})
vrst top_reset 0 pulse(0 {vdd} 0 1n 1n {tc-1n} {16*tc})
vd0 dlow 0 0

* dac bits: tested one cycle each in the first conversion, kept in the second
vd512 d512 0 pwl(0 0 {5*tc} 0 {5*tc+1n} {vdd} {6*tc} {vdd} {6*tc+1n} 0
+ {21*tc} 0 {21*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd256 d256 0 pwl(0 0 {6*tc} 0 {6*tc+1n} {vdd} {7*tc} {vdd} {7*tc+1n} 0
+ {22*tc} 0 {22*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd128 d128 0 pwl(0 0 {7*tc} 0 {7*tc+1n} {vdd} {8*tc} {vdd} {8*tc+1n} 0
+ {23*tc} 0 {23*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd64 d64 0 pwl(0 0 {8*tc} 0 {8*tc+1n} {vdd} {9*tc} {vdd} {9*tc+1n} 0
+ {24*tc} 0 {24*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd32 d32 0 pwl(0 0 {9*tc} 0 {9*tc+1n} {vdd} {10*tc} {vdd} {10*tc+1n} 0
+ {25*tc} 0 {25*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd32r d32r 0 pwl(0 0 {10*tc} 0 {10*tc+1n} {vdd} {11*tc} {vdd} {11*tc+1n} 0
+ {26*tc} 0 {26*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd16 d16 0 pwl(0 0 {11*tc} 0 {11*tc+1n} {vdd} {12*tc} {vdd} {12*tc+1n} 0
+ {27*tc} 0 {27*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd8 d8 0 pwl(0 0 {12*tc} 0 {12*tc+1n} {vdd} {13*tc} {vdd} {13*tc+1n} 0
+ {28*tc} 0 {28*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd4 d4 0 pwl(0 0 {13*tc} 0 {13*tc+1n} {vdd} {14*tc} {vdd} {14*tc+1n} 0
+ {29*tc} 0 {29*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd2 d2 0 pwl(0 0 {14*tc} 0 {14*tc+1n} {vdd} {15*tc} {vdd} {15*tc+1n} 0
+ {30*tc} 0 {30*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)
vd1 d1 0 pwl(0 0 {15*tc} 0 {15*tc+1n} {vdd} {16*tc} {vdd} {16*tc+1n} 0
+ {31*tc} 0 {31*tc+1n} {vdd} {32*tc} {vdd} {32*tc+1n} 0)

* ----------------------------------------------------------------------------
* Front end and DAC
* ----------------------------------------------------------------------------
xmux col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ sel0 sel1 seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff
+ bus vdda 0 colmux
xsample bus vs top vcm trk top_reset vdda 0 sample_switch
xtiming trk tg_n tg_p ref_en ref_off vdda 0 dac_timing

xsw512 d512 tg_n tg_p ref_en ref_off vs b512 vrefp vrefn vdda 0 dac_switch
xsw256 d256 tg_n tg_p ref_en ref_off vs b256 vrefp vrefn vdda 0 dac_switch
xsw128 d128 tg_n tg_p ref_en ref_off vs b128 vrefp vrefn vdda 0 dac_switch
xsw64 d64 tg_n tg_p ref_en ref_off vs b64 vrefp vrefn vdda 0 dac_switch
xsw32 d32 tg_n tg_p ref_en ref_off vs b32 vrefp vrefn vdda 0 dac_switch
xred d32r ref_en ref_off b32p b32n vrefp vrefn vdda 0 dac_redundant
xsw16 d16 tg_n tg_p ref_en ref_off vs b16 vrefp vrefn vdda 0 dac_switch
xsw8 d8 tg_n tg_p ref_en ref_off vs b8 vrefp vrefn vdda 0 dac_switch
xsw4 d4 tg_n tg_p ref_en ref_off vs b4 vrefp vrefn vdda 0 dac_switch
xsw2 d2 tg_n tg_p ref_en ref_off vs b2 vrefp vrefn vdda 0 dac_switch
xsw1 d1 tg_n tg_p ref_en ref_off vs b1 vrefp vrefn vdda 0 dac_switch
xswterm dlow tg_n tg_p ref_en ref_off vs bt vrefp vrefn vdda 0 dac_switch

xarray top b512 b256 b128 b64 b32 b16 b8 b4 b2 b1 bt b32p b32n 0 cdac_array

* comparator input on the top plate, estimate (8 input gates of line P)
ccmp top 0 50f

.control
set num_threads=1

* gate levels that put column 0 at 1.5 V and column 1 at 0.3 V
dc vg0 2.2 3.3 10m
meas dc vg_high when v(col0)=1.5
set gate_high = "$&vg_high"
dc vg1 0.9 1.9 10m
meas dc vg_low when v(col1)=0.3
set gate_low = "$&vg_low"
alter vg0 dc=$gate_high
alter vg1 dc=$gate_low

save v(col0) v(col1) v(top) v(vcm)
+ v(b512) v(b256) v(b128) v(b64) v(b32) v(b16) v(b8) v(b4) v(b2) v(b1) v(bt)
tran 1n 3.635u 0 20n

* Targets are the idle column levels at t = 0, where no column carries a DC
* load. Bottom plates are weighted by their sampled units (512 in all), and
* the top error counts against the sampled share of the whole top-plate
* capacitance. Differences are formed before meas, which keeps only seven
* digits and would resolve 1 uV (0.001 LSB) at best on a plate voltage.
let settled_high = v(col0)[0]
let settled_low = v(col1)[0]
let bottom_average = (256*v(b512) + 128*v(b256) + 64*v(b128) + 32*v(b64) + 16*v(b32)
+ + 8*v(b16) + 4*v(b8) + 2*v(b4) + v(b2) + 0.5*v(b1) + 0.5*v(bt)) / 512
let bottom_high = bottom_average - settled_high
let bottom_low = bottom_average - settled_low
let top_offset = v(top) - v(vcm)

* sampling instants, trk falling at c5 of conversions 2 and 3
meas tran bottom_at_high find bottom_high at=2.05086u
meas tran top_at_high find top_offset at=2.05086u
meas tran bottom_at_low find bottom_low at=3.61342u
meas tran top_at_low find top_offset at=3.61342u

let bottom_err_high_lsb = bottom_at_high / 1.171875e-3
let top_err_high_lsb = top_at_high * 1.06 / 1.171875e-3
let bottom_err_low_lsb = bottom_at_low / 1.171875e-3
let top_err_low_lsb = top_at_low * 1.06 / 1.171875e-3
let err = vector(2)
let err[0] = abs(bottom_err_high_lsb) + abs(top_err_high_lsb)
let err[1] = abs(bottom_err_low_lsb) + abs(top_err_low_lsb)
let track_err_lsb = vecmax(err)
print settled_high settled_low
print bottom_err_high_lsb top_err_high_lsb bottom_err_low_lsb top_err_low_lsb
print track_err_lsb
.endc
