SAFLO core trip point: floating array, top-plate switch, kickback
* ============================================================================
* core_offset.sp    Input-referred trip point of the core, MSB decision
* ============================================================================
* Tokens between @ signs are filled in by the bench that runs this deck.
* One MSB decision of the whole core under bench control waveforms, with
* the top plate floating after its sampling edge and vcm through 100 Ohm,
* so that pedestal and kickback are in the trip point. The top plate at the
* trip point, 2 ns before the decision as the staircase reads it, is the
* comparator's own threshold, without the pedestal that the residue holds.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/saflo_core.spice

* series MIM units leave midpoints with no DC path; 1 TOhm is far below any leakage that matters
.option rshunt=1e12
* gear with bypass off; at reltol 3e-5 the threshold at ff_hot moved
* 0.044 mV against 3e-6, and at 3e-6 trip point and threshold hold against
* 3e-7 at every corner (design notes, section 5.8)
.option method=gear reltol=3e-6 bypass=0

.param tclk=97.66n
.param vin=0.88125
.csparam vdd_c={vdd}

* supplies, references and common mode
vvdda vdda 0 {vdd}
vvrefp refp_src 0 1.5
rrefp refp_src vrefp 100
vvrefn refn_src 0 0.3
rrefn refn_src vrefn 100
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100

* live column 6 behind the pixel's 5 kOhm and its 1 pF line
vin in_src 0 {vin}
rin in_src col6 5k
cline col6 0 1p
vc0 s0 0 0.3
rc0 s0 col0 5k
vc1 s1 0 1.5
rc1 s1 col1 5k
vc2 s2 0 0.3
rc2 s2 col2 5k
vc3 s3 0 1.5
rc3 s3 col3 5k
vc4 s4 0 0.3
rc4 s4 col4 5k
vc5 s5 0 1.5
rc5 s5 col5 5k
vc7 s7 0 1.5
rc7 s7 col7 5k
vc8 s8 0 0.3
rc8 s8 col8 5k
vc9 s9 0 1.5
rc9 s9 col9 5k
vc10 s10 0 0.3
rc10 s10 col10 5k
vc11 s11 0 1.5
rc11 s11 col11 5k
vc12 s12 0 0.3
rc12 s12 col12 5k
vc13 s13 0 1.5
rc13 s13 col13 5k
vc14 s14 0 0.3
rc14 s14 col14 5k
vc15 s15 0 1.5
rc15 s15 col15 5k

* control: c0 clear, track, sample at c5, MSB trial, decision at c5 falling
vsel sel6 0 {vdd}
vseloff seloff 0 0
vtopr top_reset 0 pwl(0 {vdd} {tclk} {vdd} {tclk+0.2n} 0)
vtrk trk 0 pwl(0 0 {tclk/2} 0 {tclk/2+0.2n} {vdd} {5*tclk} {vdd} {5*tclk+0.2n} 0)
vmsb dac10 0 pwl(0 0 {5*tclk} 0 {5*tclk+0.2n} {vdd})
vclk cmp_clk 0 pwl(0 0 {5.5*tclk} 0 {5.5*tclk+0.2n} {vdd} {6*tclk} {vdd} {6*tclk+0.2n} 0)

xcore col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrefp vrefn vcm vdda 0
+ seloff seloff seloff seloff seloff seloff sel6 seloff seloff seloff seloff seloff seloff seloff seloff seloff
+ trk top_reset dac10 seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff cmp_clk cmp rdy
+ saflo_core

.control
set num_threads=1
save v(xcore.top) v(cmp) v(rdy)

* Bisection over 10 mV about the ideal MSB trip point, 0.3 V + 496 LSB:
* cmp = 1 means the input is above the trial level, so the trip point lies
* below. Values live in variables, because each run's vectors go with its
* plot, and ">" would be read as a redirection.
set low = 0.87625
set high = 0.88625
set step = 0
while $step lt 10
  let mid = ($low + $high)/2
  alterparam vin = $&mid
  reset
  tran 0.1n 620n 0 2n
  let late = (time gt 580n) and (time lt 585n)
  let cmp_late = mean(late * v(cmp)) / mean(late)
  let half = 0.5 * vdd_c

  * Both edges are interpolated, so the 2 ns maximum step does not round
  * them. A run with no edge leaves the name unset and the reader fails.
  unlet t_rdy t_release race hold top_trip vcm_trip threshold
  unset race_ns hold_ns threshold_mv
  meas tran t_rdy when v(rdy) = $&half rise = 1 td = 538n
  let race = (t_rdy - 537.2n) * 1e9
  set race_ns = "$&race"

  * cmp_clk falls at 586.0 ns; rdy must hold past that edge
  meas tran t_release when v(rdy) = $&half fall = 1 td = 586.1n
  let hold = (t_release - 586.1n) * 1e9
  set hold_ns = "$&hold"

  meas tran top_trip find v(xcore.top) at=535.1n
  meas tran vcm_trip find v(vcm) at=535.1n
  let threshold = (top_trip - vcm_trip) * 1e3
  set threshold_mv = "$&threshold"
  if cmp_late gt 0.5
    set high = "$&mid"
  else
    set low = "$&mid"
  end
  destroy $curplot
  let next = $step + 1
  set step = "$&next"
end

* the race of the last step, a few uV from the trip point, is the slowest,
* and its top plate is within a few uV of the threshold
let trip_mv = (($low + $high)/2 - 0.88125) * 1e3
let low_mv = ($low - 0.88125) * 1e3
let high_mv = ($high - 0.88125) * 1e3
echo "trip_mv = $&trip_mv"
echo "bracket_mv = $&low_mv $&high_mv"
echo "race_ns = $race_ns"
echo "hold_ns = $hold_ns"
echo "threshold_mv = $threshold_mv"
.endc
.end
