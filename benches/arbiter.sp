SAFLO arbiter bench
* ============================================================================
* arbiter.sp    Comparator decision time at 0.3 mV about its trip
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param vdiff      = 0
.param tedge      = 1n
.param trise      = 5n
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
vtop top_source 0 {0.9 + vdiff}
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

* ----------------------------------------------------------------------------
* Trip point by bisection
* ----------------------------------------------------------------------------
* cmp = 1 means line N won, so inp sits below the trip point. A bisection
* run ends as cmp_clk starts to fall and reads cmp over the 2 ns before.
set lo = -20m
set hi = 20m
set hung = 0
set step = 0
let t_read = trise_c + thigh_c - 1n
let t_bisect = trise_c + thigh_c
set t_read = "$&t_read"
set t_bisect = "$&t_bisect"
while $step lt 11
  let mid = ($lo + $hi) / 2
  alterparam vdiff = $&mid
  reset
  tran 20p $t_bisect 0 50p
  let late = (time gt $t_read - 2n) and (time lt $t_read)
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

* ----------------------------------------------------------------------------
* Decisions at trip + 0.3 mV and trip - 0.3 mV
* ----------------------------------------------------------------------------
* Every time comes from vector arithmetic on the run's own plot, so nothing
* survives from an earlier run. An input that is never valid, a wrong
* polarity or a missing edge leaves the whole half cycle as its time.
set t_valid = 0
set t_hold = 1
set wrong = 0
set kick = 0
foreach side 1 -1
  let vin = $trip + $side * 0.3m
  alterparam vdiff = $&vin
  reset
  tran 10p 75n 0 10p
  let tstop = time[length(time) - 1]

  * clock edges at the comparator pin
  let clk_hi = (v(clk) gt 0.5 * vdd_c) and (time lt trise_c + 10n)
  let t_clk = vecmin(clk_hi * time + (1 - clk_hi) * tstop)
  let clk_lo = (v(clk) lt 0.5 * vdd_c) and (time gt trise_c + 10n)
  let t_clkf = vecmin(clk_lo * time + (1 - clk_lo) * tstop)
  if (t_clk gt trise_c + 3n) or (t_clkf gt trise_c + thigh_c + 3n)
    set wrong = 1
  end

  * expected cmp: 0 when inp is above its trip (line P first)
  if $side gt 0
    let cmp_bad = v(cmp) gt 0.1 * vdd_c
  else
    let cmp_bad = v(cmp) lt 0.9 * vdd_c
  end
  let rdy_bad = v(rdy) lt 0.9 * vdd_c
  let window = (time ge t_clk) and (time lt t_clkf)
  let bad = window * ((cmp_bad + rdy_bad) gt 0)
  let t_last = vecmax(bad * time)
  let valid = t_last - t_clk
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
  let hold = vecmin(gone * time + (1 - gone) * tstop) - t_clkf
  if hold lt $t_hold
    set t_hold = "$&hold"
  end

  * kickback on inp while line P runs
  if $side gt 0
    let end_p = (v(xdut.endp) gt 0.5 * vdd_c) and (time gt t_clk)
    let t_endp = vecmin(end_p * time + (1 - end_p) * tstop)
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

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if ($hung gt 0) or ($wrong gt 0)
  let valid = thigh_c
  set t_valid = "$&valid"
  echo "decision failed: no decision in bisection ($hung) or wrong, late or missing edge ($wrong)"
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
