SAFLO switch on-resistance over the input span
* ============================================================================
* r2_ron.sp    On-resistance of every signal switch, 0.3 to 1.5 V
* ============================================================================

* supplies and controls: one mux path, both sample switches, one TG on
vdda vdda 0 {vdd}
vtrk trk 0 {vdd}
vrst rst 0 0
vsel0 sel0 0 {vdd}
vseloff seloff 0 0
vd0 d0 0 0
vd1 d1 vdda 0
vrefp vrefp 0 1.5
vrefn vrefn 0 0.3
voff coff 0 0.3

* swept level on one side, 1 mV above it on the other
vx x 0 0.9
vdx xp x 1m

* mux path: col[0] to bus
vmux x col0 0
xmux col0 coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff
+ sel0 seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff
+ xp vdda 0 colmux

* input TG (bus to vs) and top-plate switch (top to vcm)
vin x bus1 0
vtop x top1 0
xsample bus1 xp top1 xp trk rst vdda 0 sample_switch

* bottom-plate TG of one driver (vs to bot), tracking
vdac x bot1 0
xtiming trk tg_n tg_p ref_en ref_off vdda 0 dac_timing
xdac d0 tg_n tg_p ref_en ref_off xp bot1 vrefp vrefn vdda 0 dac_switch

* reference devices of two drivers in conversion
vbotp botp2 0 1.499
vbotn botn3 0 0.301
xconv rst conv_tgn conv_tgp conv_en conv_off vdda 0 dac_timing
xrefp d1 conv_tgn conv_tgp conv_en conv_off vs2 botp2 vrefp vrefn vdda 0 dac_switch
xrefn d0 conv_tgn conv_tgp conv_en conv_off vs3 botn3 vrefp vrefn vdda 0 dac_switch
rvs2 vs2 0 1g
rvs3 vs3 0 1g

.control
set num_threads=1
dc vx 0.3 1.5 0.005
let rmux = 1m / abs(i(vmux)) / 1k
let rin  = 1m / abs(i(vin)) / 1k
let rtop = 1m / abs(i(vtop)) / 1k
let rdac = 1m / abs(i(vdac)) / 1k
let ron_mux_kohm = vecmax(rmux)
let ron_in_kohm = vecmax(rin)
let ron_top_peak_kohm = vecmax(rtop)
let ron_dac_kohm = vecmax(rdac)
meas dc ron_top_kohm find rtop at=0.9
let ron_refp_kohm = 1m / abs(i(vbotp)[0]) / 1k
let ron_refn_kohm = 1m / abs(i(vbotn)[0]) / 1k
print ron_mux_kohm ron_in_kohm ron_top_peak_kohm ron_dac_kohm ron_refp_kohm ron_refn_kohm
.endc
