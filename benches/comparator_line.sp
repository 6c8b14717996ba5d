SAFLO comparator line delay
* ============================================================================
* comparator_line.sp    Line delay with 0.3 mV at the comparator input
* ============================================================================

.csparam vdd_c = {vdd}

vsupply vdda 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source inn 100
vtop top_source 0 0.9003
rtop top_source inp 100
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 47.8n 200n)
rclock clock_source clk 100

xdut clk inp inn cmp rdy vdda 0 comparator

* logic input and wire
ccmp cmp 0 20f
crdy rdy 0 20f

.control
set num_threads=1
tran 10p 50n 0 10p

* a line end that never rises leaves a failed measure, which voids the run
let half = vdd_c / 2
meas tran t_clk when v(clk) = $&half rise = 1
meas tran t_endp when v(xdut.endp) = $&half rise = 1
meas tran t_endn when v(xdut.endn) = $&half rise = 1
meas tran t_rdy when v(rdy) = $&half rise = 1
let t_later = (t_endp gt t_endn) * t_endp + (t_endp le t_endn) * t_endn
let line_delay_ns = (t_later - t_clk) * 1e9
let decision_ns = (t_rdy - t_clk) * 1e9
let skew_ps = (t_endn - t_endp) * 1e12
echo "line_delay_ns = $&line_delay_ns"
echo "decision_ns = $&decision_ns"
echo "skew_ps = $&skew_ps"
.endc
.end
