SAFLO arbiter bench
* ============================================================================
* arbiter.sp    Comparator decision time at 0.3 mV about its trip
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tedge      = 1n
.param trise      = 1n
.param thigh      = 48.8n
.param thigh_flat = {thigh - tedge}
.csparam vdd_c    = {vdd}
.csparam trise_c  = {trise}
.csparam thigh_c  = {thigh}

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vsupply vdda 0 {vdd}

vvcm vcm_source 0 0.9
rvcm vcm_source inn 100

* The top plate floats during a decision. 1 Mohm with the array is 1.4 us,
* so the kickback stays on inp for the whole half cycle as it would on chip.
vtop top_source 0 0.9
rtop top_source inp 1meg
carray inp 0 1.4p

vclock clock_source 0 pulse(0 {vdd} {trise} {tedge} {tedge} {thigh_flat} 200n)
rclock clock_source clk 100

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
xdut clk inp inn cmp rdy vdda 0 comparator

* logic input and wire
ccmp cmp 0 20f
crdy rdy 0 20f

.control
set num_threads=1

let half = 0.5 * vdd_c
let high = 0.9 * vdd_c
let low = 0.1 * vdd_c
set high = "$&high"
set low = "$&low"

* Every run sets vtop with alter in place of alterparam, which needs a reset
* that reloads the netlist. The rusage counts therefore add up over all runs.

* ----------------------------------------------------------------------------
* Trip point by bisection
* ----------------------------------------------------------------------------
* cmp = 1 means line N won, so inp sits below the trip point. A run reads cmp
* over the 2 ns before its read time, which is 1 ns before cmp_clk starts to
* fall, or 3 ns after cmp and rdy reach a rail if that comes first. Up to its
* stop a run has exactly the time points of the whole half cycle, so the
* decision is the same.
*
* The +/-10 mV bracket is more than 7 sigma of the offset. An end that no
* run moved was never shown to lie beyond the trip point, and fails the bench.
set lo = -10m
set hi = 10m
set hung = 0
set step = 0
let t_read = trise_c + thigh_c - 1n
let t_bisect = trise_c + thigh_c
set t_read = "$&t_read"
set t_bisect = "$&t_bisect"
while $step lt 10
  let mid = ($lo + $hi) / 2
  set vdiff = "$&mid"
  let top = 0.9 + $vdiff
  alter vtop dc = top

  stop when v(rdy) gt $high when v(cmp) gt $high
  stop when v(rdy) gt $high when v(cmp) lt $low
  tran 20p $t_bisect 0 50p
  delete all

  * early stop: run on to the read time
  set read = $t_read
  let t_stop = time[length(time) - 1]
  if t_stop lt $t_read
    let t_early = t_stop + 3n
    if t_early lt $t_read
      set read = "$&t_early"
      stop when time gt $read
    end
    resume
    delete all
  end

  let late = (time gt $read - 2n) and (time lt $read)
  let cmp_late = mean(late * v(cmp)) / mean(late)
  let rdy_late = mean(late * v(rdy)) / mean(late)
  if rdy_late lt 0.9 * vdd_c
    set hung = 1
  end
  if cmp_late gt 0.5 * vdd_c
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  destroy $curplot
  let next = $step + 1
  set step = "$&next"
end
let trip = ($lo + $hi) / 2
set trip = "$&trip"
set outside = 0
if ($lo le -10m) or ($hi ge 10m)
  set outside = 1
end
rusage all

* ----------------------------------------------------------------------------
* Decisions at trip + 0.3 mV and trip - 0.3 mV
* ----------------------------------------------------------------------------
* Every time is a crossing interpolated between the run's own points, so
* nothing survives from an earlier run. An input that is never valid, a
* wrong polarity or a missing edge leaves the whole half cycle as its time.
*
* The kick needs reltol 1e-4 and the hold time a 40 ps maximum step. With
* both, the largest deviation of each figure over six samples from runs at
* reltol 1e-5 with a 2 ps step is below that of a forced 10 ps step at
* reltol 1e-3.
set t_valid = 0
set t_hold = 1
set wrong = 0
set kick = 0
let t_final = trise_c + thigh_c + 21.2n
set t_final = "$&t_final"
option reltol=1e-4
foreach side 1 -1
  let vin = $trip + $side * 0.3m
  set vdiff = "$&vin"
  let top = 0.9 + $vdiff
  alter vtop dc = top
  tran 10p $t_final 0 40p
  let n = length(time)
  let index = vector(n)
  let tstop = time[n - 1]

  * clock edges at the comparator pin
  let hit = (v(clk) ge half) and (time lt trise_c + 10n)
  let i = vecmin(hit * index + (1 - hit) * n)
  let t_clk = tstop
  if (i gt 0) and (i lt n)
    let t_clk = time[i] + (half - v(clk)[i]) * (time[i] - time[i - 1]) / (v(clk)[i] - v(clk)[i - 1])
  end
  let hit = (v(clk) lt half) and (time gt trise_c + 10n)
  let i = vecmin(hit * index + (1 - hit) * n)
  let t_clkf = tstop
  if i lt n
    let t_clkf = time[i]
    if v(clk)[i - 1] ge half
      let t_clkf = time[i] + (half - v(clk)[i]) * (time[i] - time[i - 1]) / (v(clk)[i] - v(clk)[i - 1])
    end
  end
  if (t_clk gt trise_c + 3n) or (t_clkf gt trise_c + thigh_c + 3n)
    set wrong = 1
  end

  * expected cmp: 0 when inp is above its trip (line P first)
  if $side gt 0
    let cmp_bad = v(cmp) gt low
    let cmp_edge = low
  else
    let cmp_bad = v(cmp) lt high
    let cmp_edge = high
  end
  let rdy_bad = v(rdy) lt high
  let window = (time ge t_clk) and (time lt t_clkf)

  * last crossing of cmp and of rdy from bad to good in the window
  let t_cmp = t_clk
  let bad = window * cmp_bad
  if vecmax(bad) gt 0
    let j = vecmax(bad * index)
    let t_cmp = t_clkf
    if j lt n - 1
      if window[j + 1] gt 0
        let t_cmp = time[j] + (cmp_edge - v(cmp)[j]) * (time[j + 1] - time[j]) / (v(cmp)[j + 1] - v(cmp)[j])
      end
    end
  end
  let t_rdy = t_clk
  let bad = window * rdy_bad
  if vecmax(bad) gt 0
    let j = vecmax(bad * index)
    let t_rdy = t_clkf
    if j lt n - 1
      if window[j + 1] gt 0
        let t_rdy = time[j] + (high - v(rdy)[j]) * (time[j + 1] - time[j]) / (v(rdy)[j + 1] - v(rdy)[j])
      end
    end
  end
  let valid = (t_cmp gt t_rdy) * t_cmp + (t_cmp le t_rdy) * t_rdy - t_clk
  let bad = window * ((cmp_bad + rdy_bad) gt 0)
  let late = window * (time gt t_clkf - 1n)
  if vecmax(late * bad) gt 0
    let valid = thigh_c
    set wrong = 1
  end
  if valid gt $t_valid
    set t_valid = "$&valid"
  end

  * hold after the falling edge
  let gone = (time gt t_clkf) * cmp_bad
  let i = vecmin(gone * index + (1 - gone) * n)
  let hold = tstop - t_clkf
  if i lt n
    let hold = time[i] - t_clkf
    if cmp_bad[i - 1] eq 0
      let hold = time[i] + (cmp_edge - v(cmp)[i]) * (time[i] - time[i - 1]) / (v(cmp)[i] - v(cmp)[i - 1]) - t_clkf
    end
  end
  if hold lt $t_hold
    set t_hold = "$&hold"
  end

  * kickback on inp while line P runs
  if $side gt 0
    let hit = (v(xdut.endp) ge half) and (time gt t_clk)
    let i = vecmin(hit * index + (1 - hit) * n)
    let t_endp = tstop
    if i lt n
      let t_endp = time[i]
      if v(xdut.endp)[i - 1] lt half
        let t_endp = time[i] + (half - v(xdut.endp)[i]) * (time[i] - time[i - 1]) / (v(xdut.endp)[i] - v(xdut.endp)[i - 1])
      end
    end
    set span = ( "$&t_clk" "$&t_endp" "$&vin" )
    linearize v(inp)
    let run = (time gt $span[1]) and (time lt $span[2])
    if mean(run) gt 0
      let shift = mean(run * (v(inp) - 0.9 - $span[3])) / mean(run)
      set kick = "$&shift"
    else
      set kick = 1
    end
    destroy $curplot
  end
  destroy $curplot
end
rusage all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if ($hung gt 0) or ($outside gt 0) or ($wrong gt 0)
  let valid = thigh_c
  set t_valid = "$&valid"
  echo "decision failed: no decision in bisection ($hung), trip point outside the bracket ($outside) or wrong, late or missing edge ($wrong)"
end
let t_valid_ns = $t_valid * 1e9
let cmp_hold_ns = $t_hold * 1e9
let offset_mv = $trip * 1e3
let kick_mv = $kick * 1e3
echo "t_valid_ns = $&t_valid_ns"
echo "cmp_hold_ns = $&cmp_hold_ns"
echo "offset_mv = $&offset_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
