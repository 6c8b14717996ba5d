SAFLO comparator decision time over input
* ============================================================================
* comparator_sweep.sp    Decision time against input, for the datasheet plot
* ============================================================================

.param vdiff = 0
.csparam vdd_c = {vdd}

vsupply vdda 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source inn 100
vtop top_source 0 {0.9 + vdiff}
rtop top_source inp 100
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 47.8n 200n)
rclock clock_source clk 100

xdut clk inp inn cmp rdy vdda 0 comparator

* logic input and wire
ccmp cmp 0 20f
crdy rdy 0 20f

.control
set num_threads=1
shell rm -f sweep.txt
echo "vdiff_v decision_s cmp_v" > sweep.txt
let half = vdd_c / 2
let slowest = 0

* Times come from vector arithmetic on each run's own plot. An rdy that
* never rises reads as the end of the run, 45 ns after the clock edge.
foreach v -10m -3m -1m -0.3m -0.1m -0.03m -0.01m 0.01m 0.03m 0.1m 0.3m 1m 3m 10m
  alterparam vdiff = $v
  reset
  tran 10p 50n 0 10p
  let tstop = time[length(time) - 1]
  let rise = v(clk) gt half
  let t_clk = vecmin(rise * time + (1 - rise) * tstop)
  let ready = (v(rdy) gt half) and (time gt t_clk)
  let t_rdy = vecmin(ready * time + (1 - ready) * tstop)
  let decision = t_rdy - t_clk
  let cmp_end = v(cmp)[length(time) - 1]
  echo "$v $&decision $&cmp_end" >> sweep.txt
  if decision gt slowest
    let slowest = decision
  end
  destroy $curplot
end

let slowest_ns = slowest * 1e9
echo "slowest_ns = $&slowest_ns"
.endc
.end
