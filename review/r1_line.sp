SAFLO delay line edges and delay
* ============================================================================
* r1_line.sp    One delay line: edges per stage, delay against NCdV/I
* ============================================================================

* the comparator is a drawn cell, so its stage and arbiter come from their schematics
.include $ROOT/build/xschem/vcdl_stage.spice
.include $ROOT/build/xschem/arbiter.spice

* ----------------------------------------------------------------------------
* Supplies, clock and input
* ----------------------------------------------------------------------------
.csparam vdd_c = {vdd}

vsupply vdda 0 {vdd}

vvcm vcm_source 0 0.9
rvcm vcm_source vin 100

* two evaluations, so the second one starts from the reset state
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 47.8n 97.66n)
rclock clock_source clk 100

* ----------------------------------------------------------------------------
* Line with the comparator's clock buffer, wires and arbiter
* ----------------------------------------------------------------------------
xbuf1p clk_b clk vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xbuf1n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xbuf2p go clk_b vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xbuf2n go clk_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

x1 go vin s1 vdda 0 vcdl_stage
x2 s1 vin s2 vdda 0 vcdl_stage
x3 s2 vin s3 vdda 0 vcdl_stage
x4 s3 vin s4 vdda 0 vcdl_stage
x5 s4 vin s5 vdda 0 vcdl_stage
x6 s5 vin s6 vdda 0 vcdl_stage
x7 s6 vin s7 vdda 0 vcdl_stage
x8 s7 vin s8 vdda 0 vcdl_stage
xarb s8 0 cmp rdy vdda 0 arbiter

* estimated wire loads, as in the comparator
cw_go go 0 4f
cw_s1 s1 0 1.5f
cw_s2 s2 0 1.5f
cw_s3 s3 0 1.5f
cw_s4 s4 0 1.5f
cw_s5 s5 0 1.5f
cw_s6 s6 0 1.5f
cw_s7 s7 0 1.5f
cw_s8 s8 0 3f

* ----------------------------------------------------------------------------
* Stage fixture for C, dV and I
* ----------------------------------------------------------------------------
* An evaluating stage with x held by vx: its DC current is the discharge
* current and its AC current the capacitance of x, foot included.
xfix vdda vcm_source fix_out vdda 0 vcdl_stage
xfix_load fix_out vcm_source fix_next vdda 0 vcdl_stage
vx xfix.x 0 dc {vdd / 2} ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Sense trip point
* ----------------------------------------------------------------------------
* The sweep runs from 0 in 1 mV steps, so the trip is its index in mV. A
* missing crossing indexes past the end of the vector and voids the run.
dc vx 0 $&vdd_c 1m
let n = length(v(fix_out))
let index = vector(n)
let hit = v(fix_out) lt 0.5 * vdd_c
let i = vecmin(hit * index + (1 - hit) * n)
let trip = (i - 1) * 1m
set trip = "$&trip"
destroy $curplot

* ----------------------------------------------------------------------------
* N C dV / I, integrated from vdd down to the trip
* ----------------------------------------------------------------------------
set seconds = 0
foreach share 0.05 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  let volts = $trip + $share * (vdd_c - $trip)
  alter vx dc = $&volts
  op
  let current = -i(vx)
  set current = "$&current"
  destroy $curplot
  ac lin 1 1meg 1meg
  let farads = abs(imag(i(vx))) / (2 * pi * 1meg)
  let part = $seconds + 8 * farads * 0.1 * (vdd_c - $trip) / $current
  set seconds = "$&part"
  destroy $curplot
end

* ----------------------------------------------------------------------------
* Two evaluations
* ----------------------------------------------------------------------------
tran 10p 200n 0 10p
let n = length(time)
let index = vector(n)
let tail = time[1,n-1]
let above_clk = v(clk) gt 0.5 * vdd_c

* line delay of the first evaluation, clk pin to s8
let hit = v(clk) ge 0.5 * vdd_c
let i = vecmin(hit * index + (1 - hit) * n)
let j = i - 1
let t_clk = time[$&j] + (0.5 * vdd_c - v(clk)[$&j]) * (time[$&i] - time[$&j]) / (v(clk)[$&i] - v(clk)[$&j])
let hit = v(s8) ge 0.5 * vdd_c
let i = vecmin(hit * index + (1 - hit) * n)
let j = i - 1
let t_end = time[$&j] + (0.5 * vdd_c - v(s8)[$&j]) * (time[$&i] - time[$&j]) / (v(s8)[$&i] - v(s8)[$&j])
let delay = t_end - t_clk

* Mid-rail crossings of each stage output while clk is high, per
* evaluation. Each must be exactly one.
let high = above_clk[1,n-1]
let edges_min = 1e3
let edges_max = -1
foreach node s1 s2 s3 s4 s5 s6 s7 s8
  let above = v($node) gt 0.5 * vdd_c
  let flips = abs(above[1,n-1] - above[0,n-2])
  let first = (tail lt 55n) * high * flips
  let second = (tail gt 55n) * high * flips
  let count_first = mean(first) * length(first)
  let count_second = mean(second) * length(second)
  foreach count count_first count_second
    if $count lt edges_min
      let edges_min = $count
    end
    if $count gt edges_max
      let edges_max = $count
    end
  end
end

* Reset of the first evaluation: from clk falling until every x is back
* above 90 % and every output below 10 %. A node that never gets there
* leaves the whole 45 ns window.
let hit = (v(clk) le 0.5 * vdd_c) and (time gt 30n)
let i = vecmin(hit * index + (1 - hit) * n)
let t_fall = time[$&i]
let window = (time gt t_fall) and (time lt t_fall + 45n)
let t_last = t_fall
foreach node x1.x x2.x x3.x x4.x x5.x x6.x x7.x x8.x
  let t_bad = vecmax(window * (v($node) lt 0.9 * vdd_c) * time)
  if t_bad gt t_last
    let t_last = t_bad
  end
end
foreach node s1 s2 s3 s4 s5 s6 s7 s8
  let t_bad = vecmax(window * (v($node) gt 0.1 * vdd_c) * time)
  if t_bad gt t_last
    let t_last = t_bad
  end
end
let reset_ns = (t_last - t_fall) * 1e9

let delay_ns = delay * 1e9
let ncdv_over_i_ns = $seconds * 1e9
let delay_ratio = delay / $seconds
let trip_v = $trip
echo "edges_per_stage_min = $&edges_min"
echo "edges_per_stage_max = $&edges_max"
echo "delay_ns = $&delay_ns"
echo "ncdv_over_i_ns = $&ncdv_over_i_ns"
echo "delay_ratio = $&delay_ratio"
echo "sense_trip_v = $&trip_v"
echo "reset_ns = $&reset_ns"
.endc
.end
