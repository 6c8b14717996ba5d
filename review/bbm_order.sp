SAFLO break-before-make order at the sampling instant
* ============================================================================
* bbm_order.sp    Switch order when tracking ends and starts
* ============================================================================
* Times of the top-plate switch, input switch, bottom-plate switches and
* reference devices around the trk edges; trk falls at 60.1 ns (50 %).
* the floating vs rail needs a DC path; 1 TOhm is negligible
.option rshunt=1e12
.csparam h={vdd/2}
vdda vdda 0 {vdd}
vtrk trk 0 pwl(0 0 10n 0 10.2n {vdd} 60n {vdd} 60.2n 0)
vrst rst 0 0
vd1 d1 0 {vdd}
vd0 d0 0 0
vrefp vrefp 0 1.5
vrefn vrefn 0 0.3
vcm vcm 0 0.9
vbus bus 0 0.9
* sampling switches and shared phases
xs bus vs top vcm trk rst vdda 0 sample_switch
cvs vs 0 0.1p
xt trk tg_n tg_p ref_en ref_off vdda 0 dac_timing
* gates of eleven drivers and their wire
ctg1 tg_n 0 80f
ctg2 tg_p 0 200f
ctg3 ref_en 0 50f
ctg4 ref_off 0 50f
* one driver at 1, one at 0, and the redundant halves
xd1 d1 tg_n tg_p ref_en ref_off vs bot1 vrefp vrefn vdda 0 dac_switch
xd0 d0 tg_n tg_p ref_en ref_off vs bot0 vrefp vrefn vdda 0 dac_switch
xr d0 ref_en ref_off botp botn vrefp vrefn vdda 0 dac_redundant
cbp botp top 28f
cbn botn top 28f
cb1 bot1 top 0.7p
cb0 bot0 top 0.7p
ctop top 0 0.3p
.control
set num_threads=1
tran 5p 100n

* trk falling: t_, trk rising: r_
meas tran t_top_p when v(xs.top_p)=$&h rise=1 from=55n
meas tran t_top_n when v(xs.top_n)=$&h fall=1 from=55n
meas tran t_in_n when v(xs.in_n)=$&h fall=1 from=55n
meas tran t_tg_p when v(tg_p)=$&h rise=1 from=55n
meas tran t_tg_n when v(tg_n)=$&h fall=1 from=55n
meas tran t_pg when v(xd1.pg)=$&h fall=1 from=55n
meas tran t_ng when v(xd0.ng)=$&h rise=1 from=55n
meas tran r_pg when v(xd1.pg)=$&h rise=1 from=5n
meas tran r_ng when v(xd0.ng)=$&h fall=1 from=5n
meas tran r_tg_p when v(tg_p)=$&h fall=1 from=5n
meas tran r_tg_n when v(tg_n)=$&h rise=1 from=5n
meas tran t_botp when v(botp)=1.4 fall=1 from=55n
meas tran vb1 find v(bot1) at=99n
meas tran vb0 find v(bot0) at=99n
.endc
.end
