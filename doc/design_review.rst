.. ============================================================================
.. design_review.rst    Review findings, their fixes and covering runs
.. ============================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand, and every
finding below gives the failing case they showed. A second reading of the plan
later added three cases (S1 to S3), and a review of the first landing added
L1 to L7. A review of the model, the calibration and the drawn comparator
added C1 to C5, F1 to F6 and A1 to A5, and drawing the capacitor array found
D1 to D4. A review of the drawn array added G1 and G2, and a reading of the
work that followed added A6 to A10. The table gives each finding with its severity, the fix now in the
design, and the run that covers it with its result. Runs named ``review/...``
are design-review runs outside CI, recorded in ``review/results``. Sign-off
rows run in CI at every landing. Figures come from the schematic with
estimated wire loads unless the row names the extracted comparator.

1. Findings
-----------

The findings, their fixes and the covering runs are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - One starving device shared by a line: a later stage lifts the common
       node, the earlier stage switches back and the line oscillates, so no
       decision is ever made.
     - Serious
     - Every ``vcdl_stage`` has its own 2/2 input NMOS in series with its
       pull-down.
     - ``review/r1_line`` at tt and ss_cold: exactly one edge per stage output
       per evaluation (minimum and maximum 1). Line delay 13.2 ns against
       N C dV / I = 13.3 ns at tt (ratio 1.00) and 16.6 ns against 15.5 ns at
       ss_cold (ratio 1.07), within 20 %.
   * - R2
     - Standard-Vt transmission gates stop conducting near 0.9 V at ss_cold,
       and the tracking budget was set on the nominal array.
     - Serious
     - Low-Vt pairs on the mux, input, bottom-plate and top-plate switches,
       sized at ss_cold; tracking budget 29 kOhm into 1.82 pF.
     - ``review/r2_ron``: peak on-resistance at ss_cold mux 5.81, input TG
       4.63, top-plate switch 2.95 at 0.9 V (3.08 peak), bottom-plate TG 4.63
       kOhm; at ss, 1.62 V, 85 C 3.00, 2.80, 1.89 and 2.80 kOhm. All within
       budget, so the top-plate switch needs no bootstrap. Sign-off row
       ``column_change`` (bench ``tracking``, ss_cold): 0.0013 LSB against 0.25 LSB.
   * - R3
     - Kickback of one large input device per line onto the floating top
       plate moves codes by up to 10 LSB and clips the 0.3 V level at ff_hot.
     - Serious
     - Per-stage input devices; a kickback-compensation device on each line
       input; over-range of 16 codes from 32r.
     - ``review/r3_kickback`` at tt, ss_cold and ff_hot on the extracted
       comparator (gear, reltol 3e-5, bypass off): trip point -0.49, -1.08
       and +0.65 mV
       from the ideal MSB level; mean top-plate deviation over the race
       -0.56, -0.81 and -0.37 mV against 2 mV. The top plate swings by up to 7.3 mV
       within the race and is left 2.9 to 6.0 mV low once both lines have
       finished; that charge returns when the lines reset, before the next
       trial. At reltol 3e-4 the trip point moved by up to 0.27 mV, so the
       deck runs at 3e-5, which lies within 0.035 mV of a run at 3e-6 at
       ss_cold. Staircase at ff_hot and ``staircase_mismatch`` in CI: the
       0.3 V level never clips.
   * - R4
     - Model agreement judged on whole codes fails a good model whenever a
       level lies near a code edge.
     - Serious
     - ``model_err_lsb`` is the distance from the model's noiseless,
       unquantized code at the sampled column voltage to the transistor
       code's bin, zero inside it. The model carries the whole front-end
       offset from a core-level run.
     - ``tests/test_model.py``: a model shifted by 0.3 LSB passes and one
       shifted by 0.7 LSB fails by 0.68 LSB, with levels at a code centre
       and 0.02 LSB from an edge, both ways. Sign-off row model_agreement on
       the extracted core (CI): 0.000, 0.000, 0.035 LSB at tt, ss_cold and
       ff_hot.
   * - R5
     - Twelve identical drivers make 32r sample the input, so 0.3 V maps to
       code 0 and there is no over-range.
     - Serious
     - ``dac_redundant`` has no path to the input rail; one half holds vrefp
       and one vrefn while tracking. The termination has its own driver with
       its bit tied low.
     - Staircase at tt in CI, extracted core: 0.3 V reads code 16 and 1.5 V
       code 1040, with an offset of -0.39 mV.
   * - R6
     - The weight solve cannot find the redundant weight, and without a
       column of ones every weight is 1.37 LSB off.
     - Serious
     - Forced conversions in test mode (built in the logic); column of ones
       and dropped saturated conversions in the tester procedure.
     - ``tests/test_tester.py`` on a synthetic converter: known weights
       within 0.0053 to 0.0089 LSB, 3 LSB of offset moving every weight by
       0.50 to 0.60 LSB without the column of ones and by at most 0.012 LSB
       with it. The case without forced conversions is a listed miss: with
       the ramp past code 1024 the normal conversions alone give 32r to
       0.008 LSB, so the 0.2 LSB of the review does not appear, while a ramp
       short of code 1024 cannot be solved without them. Sign-off row
       weight_match: 0.0095 LSB worst over 200 samples at ss_cold, with
       injected weights from the extracted array.
       logic_bench checks the forcing pattern.
   * - R7
     - Offset, pedestal and level errors exceeded the over-range, and small
       sense inverters add about 10 mV at 3 sigma.
     - Serious
     - Sense inverters 1/0.5 (n) and 2/0.5 (p); budget 5 mV offset, 2 mV
       kickback, 2 mV pedestal, 1 mV level accuracy in 18.75 mV.
     - ``review/arbiter`` (the sign-off bench), 30 samples on the schematic:
       offset sigma 1.38 mV at ss_cold (3 sigma 4.1 mV, range -2.59 to
       +3.13 mV) and 1.36 mV at tt. Sign-off bench ``arbiter`` on the
       extracted comparator, 30 samples at ss_cold: offset mean 0.59 mV,
       sigma 1.25 mV (3 sigma 3.8 mV) against 5 mV. ``staircase_mismatch``
       in CI.
   * - M1
     - Decision 11 had no latch edge before the result was registered.
     - Minor
     - Decision 11 is latched at c0 and the code registered at c1.
     - ``make logic-check``: 1614 conversions, 823 with the last decision 0
       and 791 with it 1, no failure.
   * - M2
     - The noise formula had a stray N and counted only the input devices.
     - Minor
     - v^2 = 4kT(gamma)/(gm T_d); the estimate sums every device of the
       discharge path, the sense inverters and the arbiter.
     - Sign-off bench ``comparator_noise`` at every corner on the extracted
       comparator: 217, 184 and 256 uV at tt, ss_cold and ff_hot against
       500 uV (235, 198 and 279 uV on the schematic).
   * - M3
     - Quantization was missing from the staircase budget.
     - Minor
     - 1 LSB split as 0.5 quantization, 0.25 DAC, 0.1 settling, 0.1 leakage,
       0.05 margin.
     - Staircase rows in CI.
   * - M4
     - One held input cannot measure 0.15 LSB of noise.
     - Minor
     - Held inputs stepped across one code in 1/16 LSB steps.
     - ``tests/test_tester.py``: known sigmas of 0.15 and 0.3 LSB return
       0.1499 and 0.2995 LSB (10 % allowed). In the calibration bench the
       tester measures 0.171 to 0.193 LSB against 0.181 to 0.183 LSB injected.
   * - M5
     - Capacitance counted at the nominal corner only; m or MF copies
       misstate mismatch.
     - Minor
     - One cap_mim_m3_1 instance per unit, corner values stated.
     - ``review/m5_dac_spread``, 5 samples at tt: 512 LSB bank 676.8 to 677.3 fF (sigma 0.21 fF, 0.16 LSB), unit 2.62 to 2.66 fF, array 1.397 pF.
   * - M6
     - Mux leakage of 4 nA per off path gave 0.26 LSB.
     - Minor
     - pfet L = 0.8 um in the mux.
     - ``review/m6_mux_leak`` at ff, 85 C, 1.62 V: 0.80 nA against 3 nA.
   * - M7
     - ``cmp`` is sampled on the edge at which ``cmp_clk`` falls.
     - Minor
     - The arbiter holds its output while the lines reset.
     - Sign-off bench ``arbiter`` on the extracted comparator: hold at
       least 15.0 ns over 30 samples at ss_cold. The staircase exercises the
       same edge.
   * - S1
     - With the top plate floating while the bottom plates clear, the array
       keeps the previous column's charge; a 0.3 V column after a 1.5 V one
       leaves more than 1 LSB.
     - Serious
     - ``top_reset`` closes the top-plate switch from c0 to c1 while every
       bottom plate is on vrefn.
     - Own sign-off row ``column_change`` at ss_cold (see R2); the staircase
       bench converts a 1.5 V column just before its 0.3 V level.
   * - S2
     - A fixed 0.3 mV input in the arbiter bench is hidden by each sample's
       offset, so a hanging arbiter can pass.
     - Serious
     - The arbiter bench bisects each sample's own threshold, then applies
       0.3 mV above and below it, requires the right polarity and reports the
       slower time.
     - Sign-off row ``arbiter_decision`` on the extracted comparator: 21.83
       to 22.30 ns over 30 samples at ss_cold (17.14 to 17.53 ns on the
       schematic).
   * - S3
     - A least-squares fit on every ramp sample returns half the next weight
       for the 1 LSB weight, whatever its true value.
     - Serious
     - D is the ramp value at each raw pattern's lower transition; a test
       injects a 1 LSB weight of 0.8.
     - ``tests/test_tester.py``: with a 2 LSB weight of 2.00 and a 1 LSB
       weight of 0.84, D on every ramp sample returns 1.000 and D at the
       lower transitions 0.842; an injected 1 LSB weight of 0.8 is returned
       as 0.804.
   * - L1
     - The staircase transient ran at reltol 1e-3 with device bypass on,
       although its answer is the charge on the floating top plate: codes
       moved by up to one LSB and the offset by 1.1 LSB against a tighter
       run, and the one mismatch miss was numerical.
     - Serious
     - Every transient whose figure rests on a floating node runs at a
       setting shown converged against reltol ten times tighter with bypass
       off. The staircase runs at reltol 1e-4 with bypass off.
     - Convergence tables in the design notes (section 5.1). On the drawn
       array, against reltol 1e-5 with bypass off at tt, ss_cold and ff_hot,
       reltol 1e-4 leaves every code and every figure of the bench unchanged
       and moves the levels by at most 0.018 LSB and the offset by
       0.015 LSB. reltol 3e-4, the setting before the array was drawn, flips
       one code at tt and one at ff_hot, each on a level within 0.01 LSB of
       the comparator's threshold, so it is no longer used. The tracking
       bench has its own table (``review/results/tracking_convergence.rst``)
       and runs with gear and a 20 ns maximum step. Every staircase row in
       CI runs on the chosen setting: 0.49, 0.40, 0.39 LSB at tt, ss_cold and
       ff_hot, and 0.33 to 0.50 LSB over the five mismatch samples.
   * - L2
     - No bench converted in scan mode, the product's way of working.
     - Minor
     - The staircase converts in scan mode with one bench pixel per column,
       column 0 at 1.5 V as the warm-up just before the 0.3 V level on
       column 1, so the mux switches and the array clears a full-scale
       change at every conversion.
     - Staircase rows at every corner and in mismatch (CI).
   * - L3
     - The documents did not say that the IP holds no feedback amplifier or
       self-biased block, nor what the references and vcm must supply.
     - Minor
     - README and datasheet say both: the charge per conversion, and at most
       100 Ohm on each undecoupled pin, the sign-off setting; 10 kOhm holds
       the staircase at tt only.
     - Staircase rows through 100 Ohm at every corner (CI);
       ``review/staircase_convergence.toml`` bench ``stair_source_10k`` at
       tt, 0.57 LSB.
   * - L4
     - Convergence judged on whole codes fails a converged setting or passes
       a poor one, because one of eight levels always lies near a code edge.
     - Serious
     - Convergence is judged on the input in code units taken from the top
       plate's residue at the last trial, on the offset and on the span, each
       within 0.05 LSB. A code may differ only where the residue lies close
       to a transition.
     - ``saflo.convergence`` with its tests (a level moved by 0.1 LSB fails,
       an offset of 0.03 LSB keeps its sign in both orders, a missing log
       fails, a flipped code is placed by the two runs' residues where they
       part and fails 0.2 LSB from its transition), and the table in the
       design notes. The staircase's setting is judged
       this way in ``review/results/staircase_setting.txt``.
   * - L5
     - A model offset from a source-driven bisection misses the core's own
       trip point (-1.1 to -1.3 mV on the schematic), so the model is off by
       0.6 to 1.1 LSB on every level and model_agreement fails at ss_cold.
     - Serious
     - The model takes its offset from a core-level bisection with the
       floating array, the top-plate switch and vcm through 100 Ohm, at a
       converged setting, and from no run that it is compared with.
     - The staircase bench runs ``benches/core_offset.sp`` beside its
       transient at each nominal corner (gear, reltol 3e-6, bypass off;
       trip point within 0.010 mV and threshold within 0.015 mV of reltol
       3e-7 at every corner, ``make review-core-offset-convergence``): trip
       points -0.307, -0.971, +1.031 mV on the extracted core. Sign-off row
       model_agreement (CI): 0.000, 0.000, 0.035 LSB at tt, ss_cold and
       ff_hot.
   * - L6
     - 200 calibration samples with code-density DNL and per-sample
       comparator runs can outgrow CI.
     - Serious
     - At most 40 CPU-minutes for the 200 samples, only the array's
       small-signal run per sample, the model in Verilator where Icarus is
       too slow, and the number of hits per code stated.
     - Calibration bench in CI: one array run a sample, the comparator
       noise from its discharge-path term, the model in Verilator (Icarus
       takes 1.04 ms a conversion, Verilator 0.017 ms), 64 normal hits a
       code. In the CI run of commit 39a1a6d the 200 samples ran for 21.5
       minutes in all, 4.9 to 10.7 s each, with sixteen runs sharing eight
       cores. CI took 14.3 wall minutes and 101.2 CPU-minutes (design notes,
       section 6.10).
   * - L7
     - A circuit fault that calibration undoes (a 512 LSB bank short of one
       unit) fails no binding row.
     - Serious
     - The model-facing planted fault is a slip that calibration or the
       model cannot undo, such as a 16 LSB bank of 16 units or the
       redundant halves on one reference.
     - Planted fault ``bank16_double`` (the 16 LSB bank of 16 units): in
       CI calibrated_dnl_yield falls to 0. Up to commit 08431ef the tester
       solved the doubled bank and the largest calibrated DNL read 7.26 to
       7.41 LSB over the 200 samples; the tester now refuses every sample
       for its gap of about 15.6 steps (finding F6), and a refused sample
       counts as failing. The patch sets the bank's unit count in both the
       schematic and the layout's placement table, and the fault check runs
       that row alone. The other planted faults
       (``line_p_on_inn`` by LVS, ``input_switch_gate`` by column_change,
       ``code_32r_as_16`` by logic_bench) are caught in CI too.
   * - F5
     - The core-level trip point holds the array's own MSB ratio error, and
       the model adds it again from its capacitances. Zero while the banks
       are whole ideal units, not on an extracted array or with mismatch.
     - Serious
     - The model's offset is the core-level trip point less the shift of
       the MSB trial level that the model's own capacitances give
       (``saflo.blocks.model_offset_mv``).
     - ``tests/test_model.py``: a model whose 512 bank is one unit heavy,
       given the trip point that array prints, converts within 0.001 LSB of
       the same array with only the comparator's offset, and the ratio
       counted twice moves every level by 1.03 LSB. Sign-off row
       model_agreement on the extracted array (CI): 0.000, 0.000 and
       0.035 LSB at tt, ss_cold and ff_hot, with MSB ratio shifts of -0.098,
       -0.075 and -0.128 mV.
   * - F2
     - The code-density estimate is biased where saturated forced
       conversions are dropped: 0.09 LSB near multiples of 64 and about
       0.4 LSB at the top forced pattern, and the slowest ramp that the
       procedure admitted was refused with a false density.
     - Minor
     - The density of each kind counts every conversion of that kind, the
       dropped ones too, since it describes the ramp, and it is read as the
       intervals between the first and last input of the window over their
       span. The rate check allows one conversion of the window's count and
       prints the sparsest and the whole ramp's density (tester procedure,
       section 4.2).
     - ``tests/test_tester.py``: a known converter, noiseless, with 32
       forced conversions per LSB, has every forced pattern just below a
       multiple of 64 and the top forced pattern within 0.02 LSB of its
       transition and its density within 0.2 of 32; the slowest admitted
       ramp is solved, and a ramp of 24 of each kind per LSB is refused
       with 24.00 over the whole ramp in the message.
   * - F4
     - Sweeps of even length put the normal conversions on the same ramp
       steps in every sweep, 1/32 LSB below the forced ones.
     - Minor
     - A sweep has an odd number of steps (34,305 in the calibration
       bench), so the kinds swap from one sweep to the next and every step
       gets two conversions of each kind.
     - ``tests/test_calibration_bench.py``: every step of the bench's ramp
       has two forced conversions of four, both kinds' mean inputs agree
       within 1/1000 of a step, and the even ramp of before is shown 1/32 LSB
       apart.
   * - F6
     - The tester answered silently for converters it cannot solve well
       (2 and 4 LSB weights of 1.8 and 2.6; every weight 2 LSB off).
     - Serious
     - ``check_solution`` refuses a solve (``tester.Refusal``) on any of
       three rules: a pattern's transition more than 0.5 LSB from the
       weights' prediction, a class of patterns sharing their first or last
       three decisions more than 0.05 LSB off on average, or a pattern over
       1.5 steps wide (a gap over half an LSB). A rank below full is a
       refusal too. The slowest admitted ramp rose from 8 to 32 conversions
       of each kind per LSB, so that noise alone stays 6.8 rms below the
       first rule at 0.3 LSB of noise. The calibration bench counts a
       refused sample as failing, prints ``refused = 1`` and exits 0.
     - ``tests/test_tester.py``: 1.8 and 2.6 LSB, and every weight 2 LSB
       high, refused as gaps of 2.6 and 2.9 steps; comparator memory of 0.1
       and 0.2 LSB refused; one transition moved 0.8 LSB either way
       refused; the 512 bank one unit short, a 16 bit 0.05 over the bits
       after it and seed 187's injected weights solved within 0.03 LSB.
       ``tests/test_calibration_bench.py``: the doubled 16 LSB bank is
       refused with ``dnl_ok = 0`` and ``refused = 1``. Calibration run at
       ss_cold: 0 of 200 samples refused; the 200 ramp records of the CI
       run of c5c6395 read at most 0.208 LSB on the first rule, 0.012 on
       the second and 0.082 steps of gap. Planted fault ``bank16_double``:
       every sample refused, so calibrated_dnl_yield fails as a figure.
   * - A1
     - Three leaf schematics held ideal wire capacitors that LVS refuses and
       that the core's own wire loads count a second time.
     - Minor
     - ``cdac_array`` lost its 40 fF top-plate capacitor, which its
       extraction now carries. ``saflo_core`` keeps only loads of routes
       between cells, each naming its route. The ideal capacitors of
       ``colmux`` and ``sample_switch`` go when those cells are drawn.
     - LVS of ``cdac_array`` in ``signoff/cdac_array.toml`` (CI).
   * - A2
     - A fault that patches only a drawn cell's schematic changes nothing
       simulated, so the faults check fails.
     - Minor
     - ``bank16_double`` sets 16 units for the 16 LSB bank in both the
       schematic and the layout's placement table, and its build draws and
       netlists both.
     - Faults check in CI: ``bank16_double`` fails calibrated_dnl_yield,
       and the layout fault ``array_unit_on_b8`` fails LVS of the array.
   * - A4
     - The staircase's time-out sat 8 minutes above its slowest run.
     - Minor
     - The staircase on the extracted array was timed in CI with signoff at
       the core count and at twice it, and the faster setting that leaves
       every staircase a third under its time-out is kept.
     - With the staircase at reltol 1e-4 on the extracted core, CI of commit
       39a1a6d took 14.3 wall minutes at twice the core count, its
       staircases 10.8 to 11.3 minutes, 34 minutes (75 %) under their
       45-minute time-out. At the core count the same commit took 19.1 wall
       minutes, with staircases of 7.4 to 8.4 minutes and a fault tail of
       6.0 minutes, so twice the core count stays (design notes, section
       6.10).
   * - D1
     - First drawn array: bank tracks on metal2 between the rows, under no
       shield, coupled each unit to the top plate by an amount that
       depended on which banks ran beneath it. The 256 LSB bank read
       1.09 LSB off at ff_hot.
     - Serious
     - Tracks on metal1 under metal2 sheets on vssa, and a metal4 spine in
       every gap between columns (design notes, section 2.10).
     - Row bank_weight of ``signoff/cdac_array.toml`` (CI): 0.100, 0.078 and
       0.132 LSB at tt, ss_cold and ff_hot against 0.25 LSB.
   * - D2
     - Tracks under the upper halves of the series pairs and top-plate metal
       near the lower halves read the 1 LSB bank and the termination
       0.05 LSB high.
     - Minor
     - A vssa sheet under those plates, top plate kept 0.6 um from the lower
       halves (design notes, section 2.11).
     - Row bank_weight (CI): 1 LSB bank -0.002 LSB, termination -0.002 LSB
       at ff_hot.
   * - D3
     - No substrate tap in the array, so the extraction left 7.5 fF of the
       top plate on a floating substrate node.
     - Minor
     - Substrate taps under two ring columns, tied to the vssa sheets
       (design notes, section 2.12).
     - ``signoff extract`` of the array: no ``untied_substrate`` node, top
       plate 151.8 fF to vssa.
   * - D4
     - The calibration bench scaled the array by the 512 bank's source
       current, which in the drawn array also charges its tracks, so its
       absolute capacitances and kT/C were off by about 45 %.
     - Minor
     - The 512 bank's charge is read at the top plate held at vcm (design
       notes, section 2.14).
     - ``tests/test_model.py``: bank wiring to ground as large as half of
       each bank leaves every capacitance unchanged. Calibration at ss_cold:
       top-plate parasitic 296.8 fF, kT/C 39.2 uV on the top plate.

   * - G1
     - CI cannot land on every machine this project may get. On an
       eight-core review machine ``.ci/run`` of commit c5c6395 took 33.3
       wall minutes and 245 CPU-minutes, and on two of its cores 128.2
       minutes with its ss_cold staircase 21 s inside its time-out.
     - Serious
     - The staircase runs at chgtol 1e-13 with KLU (41 % fewer Newton
       iterations, half the time points), the calibration sample reads
       every plate from one AC run and its ramp runs faster and quiet, the
       core-level trip run takes a 2 ns step, and the arbiter and noise
       benches stop forcing their steps. Each change holds against the
       figures it replaced (design notes, sections 5.4 to 5.6, 6.11, 7).
     - Fresh-clone ``.ci/run`` on the eight-core design machine: commit
       2b5ee4c took 53.9 and 49.3 CPU-minutes against 111.6 and 99.4 for
       c5c6395 (medians 51.6 and 105.5, 49 %), and 7.8 and 7.2 wall minutes.
       On two of its cores (``taskset -c 0,1``) 2b5ee4c was green in 30.9
       wall minutes, 71.9 scaled by 245 / 105.5 (design notes, section 7.3).
       Every figure of those runs equals the others, and the staircase holds
       against the c5c6395 reference (``review/results/staircase_setting.txt``).
   * - G2
     - Seed 187 went from a raw DNL of -0.39 LSB at code 511 to a
       calibrated +0.56 LSB at code 512 in the CI run of c5c6395: the
       greedy grouping of patterns into codes merged a narrow code 511
       into 512.
     - Serious
     - Over the patterns of the 0.3 to 1.5 V span, the code boundaries
       minimise the largest code-width error against one step and then the
       sum of the squared errors (``minimax_groups``), over whole
       contiguous patterns with the code count free. Where the nominal
       codes rise over the span they are one such grouping, so the
       calibrated codes are never worse on the solved transfer. The claim
       is for the solved transfer; the ramp's measured DNL also holds its
       count noise.
     - ``tests/test_tester.py`` on seed 187's solved weights and offset at
       full precision (``tests/cases/calibration_seed187_ss_cold.txt``,
       written by the calibration bench of c5c6395 with the writer added):
       nominal codes rise over the span, largest width error nominal 0.504,
       calibrated 0.498. The greedy grouping also gives 0.498 there, so
       this case does not tell the two apart and its test is a listed
       miss; a constructed case (a 0.6 code before a code split into two
       0.5 patterns) does, 0.5 greedy against 0.4. Ten drawn converters at
       0.6 LSB rms on the 512 and the 512 bank one unit short (nominal 1.0,
       calibrated below 0.002) are never worse. Calibration run at ss_cold:
       seed 187 reads 0.42 raw and 0.53 calibrated, the only sample whose
       measured calibrated DNL exceeds its raw one.
   * - A6
     - A convergence table whose reference reruns on the changed bench
       passes any structural change.
     - Minor
     - The yardstick is the reltol 1e-5 run of commit c5c6395, rerun at
       that commit with its own recipe, equal to its record in every
       printed code, offset and span, and kept as
       ``review/results/staircase_yardstick``. Differing codes are placed
       against their transitions, and calibration changes are judged seed
       by seed.
     - ``make review-staircase-setting``
       (``review/results/staircase_setting.txt``): the staircase holds at
       tt, ss_cold and ff_hot, levels within 0.0058, 0.0045 and
       0.0135 LSB, one code moved (level 8 at ff_hot, within 0.013 LSB of
       its transition). Calibration: all 200 samples and the 200 samples of
       ``bank16_double`` print the same figures as c5c6395.
   * - A7
     - A cost ratio from a fast machine can pass while two cores of a slow
       one still miss 120 minutes.
     - Minor
     - The two-core wall time is scaled to the slowest machine seen by the
       ratio of the base commit's CPU-minutes, and every time-out is held
       at twice its scaled run.
     - Two-core run of 2b5ee4c: 30.9 wall minutes, 71.9 scaled against 90.
       Longest staircase 9.1 minutes, 21.2 scaled, under a 60-minute
       time-out. The flow took 1.5 minutes (3.5 scaled, 20-minute
       time-out) and the faults' reruns 7.3 minutes in all.
   * - A8
     - CPU-minutes of equal runs vary by a fifth on one machine.
     - Minor
     - Two runs of each commit, alone and alternating, and their medians.
     - Fresh-clone runs of ``.ci/run`` on the design machine, in this order:
       c5c6395 111.6, 2b5ee4c 53.9, c5c6395 99.4 and 2b5ee4c 49.3
       CPU-minutes, medians 105.5 and 51.6 (design notes, section 7.3).

   * - A9
     - A minimax over the whole solved transfer is set by its end patterns,
       several steps wide, so every inner grouping ties.
     - Minor
     - The boundaries are chosen over the span's patterns alone (those
       whose interval has its middle in 0.3 to 1.5 V); outside it the
       patterns are grouped in turn outward, which only numbers the codes.
       One width function (``code_widths``) serves nominal and calibrated
       codes.
     - As for G2.
   * - A10
     - A refusal on any weight over what the redundancy allows would refuse
       about half of the good samples, whose 16 LSB bit is a few hundredths
       over the bits after it.
     - Minor
     - The gap rule refuses a pattern over 1.5 steps wide, half an LSB of
       gap, with the reason in the procedure.
     - As for F6: no sample of the calibration run is refused, and the
       largest gap in the 200 ramp records of c5c6395 is 0.082 steps.
   * - F1
     - At the array's own mismatch the raw DNL passes in 97 % of the
       samples, so calibrated_dnl_yield cannot tell a working calibration
       from none.
     - Serious
     - A review run on a copy of the design whose 512 LSB bank has lost
       one of its 256 units, in the schematic and in the placement table
       (``review/variants/bank512_short.patch``). The redundancy below
       the bank covers the shortfall, so calibration must repair it. The
       calibration bench now also prints the end-point INL and the number
       of span patterns whose calibrated code differs from the nominal one
       (design notes, section 6.18).
     - ``make review-calibration-repair``
       (``review/results/calibration_repair.txt``), 200 samples at ss_cold:
       short bank raw DNL yield 0.0 %, calibrated 98.0 %, none refused;
       largest DNL at the median 1.000 raw and 0.329 LSB calibrated, INL
       1.179 and 0.305 LSB; SNDR 55.5 dB raw and 59.8 dB calibrated. The
       design in the same run: 97.0 % both, calibrated codes differing from
       the nominal ones in 199 of 200 samples, on 24 span patterns at the
       median. ``tests/test_tester.py`` repairs the short bank on a drawn
       converter.
   * - F3
     - model_agreement, the distance of the model's unquantized code from
       each transistor code's bin, passes a 0.7 LSB gain error.
     - Serious
     - The staircase prints each level's model code before quantisation
       against the transistors' own: their continuous code from the
       top-plate residues plus the comparator's threshold on the top plate,
       read by the core-level trip run at its trip input, over that level's
       step per LSB. The input-referred trip point would count the
       top-plate pedestal twice (design notes, section 6.17). Own row
       model_continuous at 0.1 LSB, the settling share of the 1 LSB
       staircase budget.
     - Row model_continuous (CI, three corners): 0.019, 0.032 and
       0.012 LSB at tt, ss_cold and ff_hot, from a core-level run shown
       converged (design notes, section 5.8). ``tests/test_model.py``: a
       model whose termination gives a 0.7 LSB gain error reads 0.7 LSB and
       fails the row's limit while model_agreement stays under 0.45 LSB,
       and one with 0.02 LSB passes, on the equations and through the
       model binary.

2. Open findings
----------------

C1 to C4 (comparator layout), A3 and A5 are not yet addressed, nor C5's
single size table for the comparator's stages; they belong to the repair of
the drawn comparator. None of them is serious. C5's antenna check is run on
both drawn cells by ``make review-antenna``, which first requires a planted
violation to be listed: no violation on the comparator or the array
(design notes, section 2.16).
