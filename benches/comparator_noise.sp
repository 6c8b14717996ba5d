SAFLO comparator noise bench
* ============================================================================
* comparator_noise.sp    Comparator input noise, estimate from .noise
* ============================================================================

* ngspice devices are silent in .tran, so this is an estimate. Spectra come
* from .noise at frozen operating points, the line timing from .tran, and
* saflo.noise integrates and sums what this deck writes.

* The comparator comes flat from its extracted layout; the stand-alone stage
* and arbiter for the spectra below take the leaf cells' schematics.
.include $ROOT/build/xschem/vcdl_stage.spice
.include $ROOT/build/xschem/arbiter.spice

* KLU breaks .noise
.option sparse

* ----------------------------------------------------------------------------
* Timing: whole comparator
* ----------------------------------------------------------------------------
.csparam vdd_c = {vdd}

vsupply vdda 0 {vdd}

vvcm vcm_source 0 0.9
rvcm vcm_source inn 100
vtop top_source 0 0.9
rtop top_source inp 100

vclock clock_source 0 pulse(0 {vdd} 1n 1n 1n 47.8n 200n)
rclock clock_source clk 100

xdut clk inp inn cmp rdy vdda 0 comparator

* logic input and wire
ccmp cmp 0 20f
crdy rdy 0 20f

* ----------------------------------------------------------------------------
* Discharge path: evaluating stage with x held at vdd/2
* ----------------------------------------------------------------------------
* vhold sits on the stage's own node x (xpath.x) and takes the whole current
* of its first inverter. hsense turns that current into a voltage (1 V per A),
* so .noise refers it to vgate.
vgate gate 0 dc 0.9 ac 1
xpath vdda gate path_out vdda 0 vcdl_stage
xpath_load path_out vcm_source path_next vdda 0 vcdl_stage
vhold xpath.x 0 {vdd / 2}
hsense sense 0 vhold 1

* ----------------------------------------------------------------------------
* Sense inverter at its trip point
* ----------------------------------------------------------------------------
* vtrip drives node x of the stage; its level is set to the trip below
vtrip xsense.x 0 dc {vdd / 2} ac 1
xsense vdda vcm_source sense_out vdda 0 vcdl_stage
xsense_load sense_out vcm_source sense_next vdda 0 vcdl_stage

* ----------------------------------------------------------------------------
* Arbiter input gate at its trip point
* ----------------------------------------------------------------------------
* endn low holds latn high, so latp is an inverter of endp
vend end_in 0 dc {vdd / 2} ac 1
xarb end_in 0 arb_cmp arb_rdy vdda 0 arbiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* no file of an earlier run may stand in for this one
shell rm -f timing.txt noise_path.txt noise_sense.txt noise_arbiter.txt
echo "stages 8" > timing.txt

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
* A sweep from 0 in 40 mV steps finds the step that holds a trip point, and
* a sweep over that step in 1 mV steps finds the point itself, the last one
* above half vdd. One sweep from 0 in 1 mV steps gives the same point at 20
* times the cost. A trip point outside 0 to vdd stops the run.
dc vtrip 0 $&vdd_c 40m
let n = length(v(sense_out))
let index = vector(n)
let hit = v(sense_out) lt 0.5 * vdd_c
let i = vecmin(hit * index + (1 - hit) * n)
if (i eq 0) or (i eq n)
  echo "no trip point of the sense inverter between 0 and vdd"
  quit 1
end
let first = (i - 1) * 40m
let last = i * 40m
set first = "$&first"
set last = "$&last"
destroy $curplot

dc vtrip $first $last 1m
let n = length(v(sense_out))
let index = vector(n)
let hit = v(sense_out) lt 0.5 * vdd_c
let i = vecmin(hit * index + (1 - hit) * n)
let trip_x = $first + (i - 1) * 1m
set trip_x = "$&trip_x"
destroy $curplot

dc vend 0 $&vdd_c 40m
let n = length(v(xarb.latp))
let index = vector(n)
let hit = v(xarb.latp) lt 0.5 * vdd_c
let i = vecmin(hit * index + (1 - hit) * n)
if (i eq 0) or (i eq n)
  echo "no trip point of the arbiter input between 0 and vdd"
  quit 1
end
let first = (i - 1) * 40m
let last = i * 40m
set first = "$&first"
set last = "$&last"
destroy $curplot

dc vend $first $last 1m
let n = length(v(xarb.latp))
let index = vector(n)
let hit = v(xarb.latp) lt 0.5 * vdd_c
let i = vecmin(hit * index + (1 - hit) * n)
let trip_end = $first + (i - 1) * 1m
set trip_end = "$&trip_end"
destroy $curplot

* ----------------------------------------------------------------------------
* Line timing at vcm and at vcm -/+ 2 mV
* ----------------------------------------------------------------------------
* Each run stops once endp passes 90 % of vdd, after the last level read
* from it. Every time is a crossing interpolated between the run's points. A
* missing crossing leaves a division by zero, an error that voids the run.
*
* reltol 1e-4 with a 10 ps maximum step keeps vn within 0.002 % of runs at
* reltol 1e-5 with a 1 ps step at every corner. The spectra below are taken
* at the default reltol of 1e-3.
option reltol=1e-4
let line_end = 0.9 * vdd_c
set line_end = "$&line_end"
foreach step 0 -2m 2m
  let top = 0.9 + $step
  alter vtop dc = top
  stop when v(xdut.endp) gt $line_end
  tran 10p 45n 0 10p
  delete all
  let n = length(time)
  let index = vector(n)

  * clock edge at the comparator pin
  let hit = v(clk) ge 0.5 * vdd_c
  let i = vecmin(hit * index + (1 - hit) * n)
  let j = i - 1
  let t_clk = time[$&j] + (0.5 * vdd_c - v(clk)[$&j]) * (time[$&i] - time[$&j]) / (v(clk)[$&i] - v(clk)[$&j])

  * end of line P
  let hit = v(xdut.endp) ge 0.5 * vdd_c
  let i = vecmin(hit * index + (1 - hit) * n)
  let j = i - 1
  let t_end = time[$&j] + (0.5 * vdd_c - v(xdut.endp)[$&j]) * (time[$&i] - time[$&j]) / (v(xdut.endp)[$&i] - v(xdut.endp)[$&j])
  let delay = t_end - t_clk
  if $step eq 0
    set delay_mid = "$&delay"

    * slope of x over +/-50 mV about the sense trip, fourth stage of line P
    let level = $trip_x + 50m
    let hit = v(xdut.xp4.x) le level
    let i = vecmin(hit * index + (1 - hit) * n)
    let j = i - 1
    let t_upper = time[$&j] + (level - v(xdut.xp4.x)[$&j]) * (time[$&i] - time[$&j]) / (v(xdut.xp4.x)[$&i] - v(xdut.xp4.x)[$&j])
    let level = $trip_x - 50m
    let hit = v(xdut.xp4.x) le level
    let i = vecmin(hit * index + (1 - hit) * n)
    let j = i - 1
    let t_lower = time[$&j] + (level - v(xdut.xp4.x)[$&j]) * (time[$&i] - time[$&j]) / (v(xdut.xp4.x)[$&i] - v(xdut.xp4.x)[$&j])
    let slope_x = 100m / (t_lower - t_upper)

    * slope of the line end over +/-10 % of vdd about the arbiter trip
    let level = $trip_end - 0.1 * vdd_c
    let hit = v(xdut.endp) ge level
    let i = vecmin(hit * index + (1 - hit) * n)
    let j = i - 1
    let t_lower = time[$&j] + (level - v(xdut.endp)[$&j]) * (time[$&i] - time[$&j]) / (v(xdut.endp)[$&i] - v(xdut.endp)[$&j])
    let level = $trip_end + 0.1 * vdd_c
    let hit = v(xdut.endp) ge level
    let i = vecmin(hit * index + (1 - hit) * n)
    let j = i - 1
    let t_upper = time[$&j] + (level - v(xdut.endp)[$&j]) * (time[$&i] - time[$&j]) / (v(xdut.endp)[$&i] - v(xdut.endp)[$&j])
    let slope_end = 0.2 * vdd_c / (t_upper - t_lower)

    echo "line_delay_s $&delay" >> timing.txt
    echo "slope_x_v_per_s $&slope_x" >> timing.txt
    echo "slope_end_v_per_s $&slope_end" >> timing.txt
  end
  if $step lt 0
    set delay_low = "$&delay"
  end
  if $step gt 0
    set delay_high = "$&delay"
  end
  destroy $curplot
end
let dtdv = ($delay_low - $delay_high) / 4m
echo "dtdv_s_per_v $&dtdv" >> timing.txt
option reltol=1e-3
rusage all

* ----------------------------------------------------------------------------
* Spectra
* ----------------------------------------------------------------------------
* bias at the trip points, which the sweeps left at their netlist levels
alter vtrip dc = $trip_x
alter vend dc = $trip_end

noise v(sense) vgate dec 20 100 100g
setplot previous
wrdata noise_path.txt onoise_spectrum inoise_spectrum

noise v(sense_out) vtrip dec 20 100 100g
setplot previous
wrdata noise_sense.txt onoise_spectrum inoise_spectrum

noise v(xarb.latp) vend dec 20 100 100g
setplot previous
wrdata noise_arbiter.txt onoise_spectrum inoise_spectrum

let delay_ns = $delay_mid * 1e9
echo "td_ns = $&delay_ns"
rusage all
.endc
.end
