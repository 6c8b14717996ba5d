.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

Design notes
============

Each failure met while the converter was designed is kept here with its cause
and its fix, in the order in which it was found.

1. Logic and co-simulation
--------------------------

1.1 Wide logic output hangs ngspice
   The first d_cosim wrapper had one 48-bit output vector. ngspice never
   returned from its first time step. The Icarus shim of d_cosim passes one
   32-bit word per port and loops on a wider port without an error. The
   wrapper now splits the output into ``dout_high[47:32]`` and
   ``dout_low[31:0]``; the node list of the XSPICE instance is unchanged,
   because d_cosim lays it across the ports in declaration order.

1.2 Missing logic image hangs ngspice
   When the compiled logic (``build/saflo_sar.vvp``) is absent, ngspice
   reports that it cannot open the file and then waits forever. The
   staircase bench checks that the file exists before it starts ngspice,
   and the co-simulation smoke test runs under a time-out.

1.3 Static initialisers in the logic bench
   A first draft of the self-checking logic bench set variables with
   initialisers inside ``always`` blocks, which run only once. Icarus with
   ``-Wall`` reported them and they were moved into the blocks' bodies.

2. Sampling front end and DAC
-----------------------------

2.1 Mux leakage estimated from unit-width curves
   The first mux sizing scaled on-resistance and leakage from 1 um wide
   devices, which overstated the leakage of the real widths about five
   times and led to 14/0.15 and 11/1.0 devices. Re-sized on the real widths
   to 10/0.15 (n) and 10/0.8 (p), the path has 5.8 kOhm peak at ss_cold and
   0.80 nA off-leakage at ff, 85 C, 1.62 V.

2.2 Input switch opened together with the top-plate switch
   With minimum inverters in the break-before-make chain, the input switch
   opened 2 ps after the top-plate switch at ff_hot and the bottom-plate
   switches 36 ps after, because the fast path from ``trk`` raced the loaded
   gate that drives the top-plate switch. Two L = 1 um delay stages now sit
   ahead of the input switch, and the bottom-plate timing has its own pair.

2.3 Tracking error read across an edge
   The tracking bench first read the bottom plates at the 50 % point of a
   1 ns ``trk`` edge, interpolated across the conversion step, and showed
   2 mV of false error. It now reads at the start of the edge, which is a
   simulated time point. It runs with gear integration and a 20 ns maximum
   step, chosen by the convergence table in
   ``review/results/tracking_convergence.rst`` (see 2.9).

2.4 Redundant halves moved before the sampling instant
   The first ``dac_redundant`` switched its halves from ``trk`` through one
   gate, about 0.1 ns after ``trk`` fell, while the top-plate switch opens
   0.4 ns after ``trk`` at ss_cold. Part of the 32r charge step was therefore
   taken by vcm instead of the top plate, a code shift of up to 16 LSB in the
   worst case. The halves now follow the same reference enable as the other
   drivers, and move 3.9 ns after ``trk`` falls at ss_cold.

2.5 Eleven private timing chains
   Each of the first bottom-plate drivers carried its own delay chain and
   non-overlap latch, 42 transistors, so the drivers held two thirds of the
   core's transistors and the staircase transient ran for more than
   20 minutes. The break-before-make phases are now made once in
   ``dac_timing`` and shared by all eleven drivers and the redundant halves,
   and a driver has 12 transistors. Measured from ``trk`` falling at ss_cold,
   the top-plate switch opens at +0.2 ns, the bottom-plate switches at
   +2.2 ns (pfet) and +2.6 ns (nfet), and the references connect at +3.2 ns
   (vrefp) and +3.7 ns (vrefn). At ff_hot the same events come at +0.1, +1.2,
   +1.4, +1.7 and +1.9 ns. With device bypass on, the staircase ran in
   6.7 to 8.8 minutes on one core (see 5.2).

2.6 Array not cleared between columns
   Clearing the bottom plates to vrefn with the top plate floating leaves
   the previous column's charge on the array. A 0.3 V column after a 1.5 V
   one then starts from a top plate near -0.3 V, the pixel follower cuts
   off and the 10 uA sink must slew the array. The logic now asserts
   ``top_reset`` from c0 to c1, which closes the top-plate switch while
   every bottom plate is on vrefn. The staircase converts column 0 at 1.5 V
   just before its 0.3 V level on column 1. Without ``top_reset`` the top
   plate falls to -0.22 V at c0, the column is pushed to 0.81 V when the
   top-plate switch closes, and the sink recovers it within 3 of the 4.5
   tracking cycles at ss_cold. ``top_reset`` is therefore worth about one
   cycle of margin, and the tracking bench does not catch its loss.

2.7 Leakage of the vrefp switch at low supply
   At 1.62 V the gate of an off vrefp switch sits only 0.12 V above vrefp.
   At ff and 85 C the standard-Vt pfet leaked about 2.9 nA per device into
   the tracking column through vs and the input switch, which moved the
   0.3 V level by 0.24 mV (0.203 LSB), twice the 0.1 LSB share of leakage in
   the staircase budget. The switch is now a high-Vt pfet of 3/0.15, with
   2.6 pA of leakage and 2.19 kOhm at ss_cold (2.13 kOhm before), and the
   tracking error at that crossing is 0.040 LSB (0.035 LSB with the larger
   bench pixel of 4.8). The rest is mux leakage at
   the 1.5 V level, which high-Vt mux pfets would cut to 0.003 LSB (one run
   outside the review); the mux is unchanged. The case is the own row
   column_change_low_supply.

2.8 Tracking figure limited by rounding
   The tracking bench compared the plates with targets that passed through
   six-digit strings, and ``meas`` rounds to seven digits, so the figure
   could not resolve better than about 0.001 LSB. The 0.005 LSB recorded
   earlier was mostly rounding, and the figure is 0.0015 LSB (0.0013 LSB
   with the larger bench pixel of 4.8). The targets
   are now the idle column levels at the start of the transient, and the
   differences are formed before ``meas``.

2.9 Trapezoidal ringing on the floating plates
   At a 1 ns step, trapezoidal integration moved the tracking figures by up
   to 0.0006 LSB against a reference at reltol 1e-7, and by 0.004 LSB at a
   10 ns step. Gear integration with a 20 ns maximum step holds within
   0.003 LSB of the reference in half the time of the earlier setting. At a
   72 ns step gear misses the reference by 0.042 LSB while its own twin at
   tighter tolerances misses it by only 0.005 LSB, so a twin alone would not
   expose a step that is too long.

2.10 Bank tracks seen by the top plate
   The first drawn array ran its bank tracks on metal2 in the gaps between
   rows, where rule capm.11 (metal3 at least 1.34 um from another unit's
   mimcap) leaves no room for a metal3 shield. Every unit then coupled about
   0.33 fF of wiring to the top plate, and a 256 LSB unit saw 0.323 fF
   against 0.333 fF for a 512 LSB unit, because the tracks under it belong
   to other banks. The bank weight row read 0.85, 0.67 and 1.09 LSB at tt,
   ss_cold and ff_hot (256 LSB bank), against 0.25 LSB. The tracks now run
   on metal1 under metal2 sheets on vssa that cover every gap between rows
   and columns, and a metal4 spine runs in every gap between columns, so
   that every unit has the same top-plate metal beside it. The row reads
   0.100, 0.078 and 0.132 LSB (512 LSB bank, ``signoff/cdac_array.toml``,
   bench ``cdac_weights``, extracted layout).

2.11 Middle nodes of the series pairs
   The column tracks under the upper halves of the 1 LSB and termination
   pairs coupled into their middle nodes, which pass that coupling on to
   the top plate, and the top-plate strips ran close to the lower halves'
   pads. Both banks read about 0.05 LSB high. A vssa sheet now closes under
   those two plates, and the top plate keeps 0.6 um from the lower halves'
   pads. The 8 LSB and 2 LSB banks, whose plates sit next to the pairs,
   still read +0.10 and +0.07 LSB at ff_hot, within the row.

2.12 Substrate under the array left floating
   The first array had no substrate tap, so Magic put 7.5 fF of the top
   plate and part of the bank wiring on a node of its own
   (``untied_substrate``), which the simulation left floating. Substrate
   taps under the west and east ring columns now tie it to the vssa sheets,
   and the top plate has 151.8 fF to vssa.

2.13 Cost of the shields
   The vssa sheets over the metal1 tracks put about 1.3 pF of wiring on the
   bottom plates (1315.8 fF of wiring in all, signoff's pex figure), and
   the top plate sees 151.8 fF where the schematic carried a 40 fF estimate.
   The references now deliver about twice the charge per conversion (vrefp
   2.63 pC against 1.27 pC at tt), the power at tt rose from 63.1 to
   65.7 uW, and the array's attenuation at tt fell to 0.883. Every row still
   holds. Narrower tracks or tracks only under the plates would cut the
   bottom-plate load, at the price of a denser track plan.

2.14 Array capacitances read at the bank's source
   The calibration bench scaled its capacitances by the 512 bank's source
   current, which in the drawn array also charges that bank's tracks to
   vssa. Every absolute capacitance read about 45 % high at ss_cold (top-plate
   parasitic 500.9 fF against about 297 fF), and the model's kT/C noise
   30.2 uV against 39.2 uV. Ratios, weights and attenuation were not
   affected. The bench now reads the 512 bank's charge at the top plate,
   held at vcm through 1 mOhm for one small-signal run. The staircase's
   whole-core array run keeps the source current, because its model is
   noiseless and uses only ratios.

2.15 One mismatch draw for every unit
   The kit draws MIM mismatch per instance, so two units merged into one
   device would share a draw. The netlist that signoff simulated for
   staircase mismatch sample 1 (commit ada36ef) holds 651 instances of
   ``sky130_fd_pr__cap_mim_m3_1 l=1 w=1`` in ``cdac_array``, none with a
   multiplier and no name twice: 256 on b9, 128 on b8, 64 on b7, 32 on b6,
   16 on b5, 8 each on brp, brn and b4, 4 on b3, 2 on b2, 1 on b1, the four
   units of the two series pairs, and 120 dummies with both plates on vssa.

2.16 Antenna check that could not list a violation
   The array's antenna check was first recorded as Magic's log after
   ``extract all`` and ``antennacheck``, which ends with "antennacheck
   finished" and named no violation. A planted cell, one minimum nfet
   whose gate reaches a 200 by 200 um metal1 plate
   (``tests/cases/antenna_plant.tcl``), printed the same log: without
   ``antennacheck debug`` Magic lists its violations only as feedback
   areas. ``make review-antenna`` now runs the check with debug on, prints
   the count of feedback areas, and fails unless the planted cell is
   listed (ratio 4564 against the limit of 400 on metal1, 6 areas) and
   every drawn cell has none. The comparator and the array both have
   none (``review/results/comparator_antenna.txt`` and
   ``review/results/cdac_array_antenna.txt``).

3. Comparator
-------------

3.1 Kickback from the input devices
   With 1.5/1.5 input devices the mean top-plate kick during a race was
   1.7 mV at tt, with peaks of 4.5 mV on 1.4 pF, and about 3 mV was expected
   at ff_hot on 1.05 pF. Each input device loses about a third of its channel
   charge while its stage runs. A compensation NMOS of 1.1/2 on each line
   input, source and drain on the inverted clock, forms its channel as the
   race starts and returns that charge. This also let the input devices grow
   to 2/2 for offset.

3.2 Dead band of the sense inverter at ss_cold
   Standard-Vt sense inverters have thresholds that add up to more than
   1.62 V at ss_cold, which added 0.8 ns per stage and put the line delay
   36 % above N C dV / I. Low-Vt sense inverters bring the ratio to 1.07,
   for about 5 uW of extra crowbar current.

3.3 Trigger device mismatch
   A 0.5/0.15 trigger device (about 44 mV threshold sigma) sets the foot
   node of its stage and, through DIBL, the input device's current. A
   regression of 30 bisected offsets on the devices' thresholds showed it.
   At 1/0.3 its share of the offset fell from 0.86 to 0.16 mV and the total
   sigma from 1.73 to 1.38 mV.

3.4 First layout not symmetric between the lines
   The first drawn comparator showed 52 ps of skew between the lines at tt
   with no input, about 0.7 mV referred to the input, so the extracted
   comparator chose line N at +0.3 mV. The go wire crossed node x of P1
   (0.44 fF against 0.30 fF on N1), the line tracks ran over the other
   line's x nodes, and the P track sat closer to the load plate. All line
   wiring now runs in a channel above the loads, each track between vssa
   guard tracks and over no device node, and the skew with no input is
   0.1 ps at tt.

3.5 Extracted delay lines slower than their schematic
   The layout puts about 3.7 fF of wiring on each stage node x and 5.5 fF on
   each line net, where the schematic estimate had 1.5 fF. The line delay at
   ss_cold grew from 16.8 ns to 21.2 ns and the comparator's power at tt by
   5.7 uW. Every row still holds, and the noise fell with the longer
   averaging time.

4. Benches and tools
--------------------

4.1 Command bench netlist holds only its listed cells
   The staircase bench first listed one cell, and ngspice stopped on an
   unknown subcircuit, because signoff writes into ``$SIGNOFF_NETLIST`` only
   the cells that the bench lists. The bench now lists every leaf cell.

4.2 Control-language traps in bisection decks
   In ngspice's control language ``>`` is an output redirection, ``reset``
   undoes earlier ``alter`` commands, and vectors vanish with the plot that
   held them. The bisection loops compare with ``gt`` and ``lt`` and keep
   their bounds in ``set`` variables.

4.3 CI steps that judged the wrong thing
   The first CI run stopped in ``make``, because ``signoff sim`` exits
   non-zero while a row of its bench is pending (the model's agreement), and
   ``make test`` ran ``signoff run`` on the locked limits file as if it were a
   configuration. The main job now fails only when the staircase printed no
   figures, and ``make test`` skips files named ``*.limits.toml``. A pending
   row for the stretch row raw_dnl_yield, under which nothing fails, was
   replaced by the part ``calibration_bench``.

4.4 Maximum step of the staircase
   Without a maximum step, ngspice took the 0.1 ns print step as its
   maximum and spent 10,000 points on each microsecond. The transient now
   uses a 5 ns maximum step and lets the edges set the step. Device bypass
   was turned on at the same time to save 20 % of the run time, which cost
   codes (see 5.1).

4.5 xschem kept only the last --tcl option
   The netlist rule passed ``set undo_type memory`` and
   ``set top_is_subckt 1`` as two ``--tcl`` options, and xschem silently
   dropped the first. Every setting now goes into one ``--tcl`` option. The
   netlists of the other cells are unchanged by this.

4.6 Project symbols not found
   The comparator schematic is the first to place the project's own symbols
   (``vcdl_stage``, ``arbiter``), and its first netlist held "IS MISSING"
   lines in place of the stages. The project's ``xschem/`` folder is now
   appended to ``XSCHEM_LIBRARY_PATH``, and the rule fails on such a line.

4.7 Design-rule errors of the first draw
   The first comparator layout had metal1 notches where 0.32 um via pads sat
   on 0.30 um stubs, a metal1 to metal2 spacing error at the ``go`` via and
   metal3 pads of stacked vias below the minimum area. Stubs and pads now
   have matched widths, the via moved, and the via3 pad on metal3 grew.

4.8 Bench pixels off their levels in mismatch samples
   The gates of the bench pixels are solved on one pixel without the
   sample's mismatch draw. With a 4/0.5 follower and a 4/2 sink, the columns
   of the first scan-mode mismatch samples sat up to 17 mV from their levels
   (sample 2 read 0.488 V for 0.471 V), and the 0.3 V level of sample 5 sat
   at 0.294 V, 5 LSB further toward the end of the over-range. The best-fit
   error was not affected, because codes are judged against the column
   voltage sampled in the run. A trim of every gate by operating points
   inside the staircase run hung, because the co-simulated logic does not
   survive a second analysis from time zero. The bench pixel now has an
   80/4 follower and a 20/10 sink. Sixteen of them with one gate voltage
   spread by 19 mV with the old sizes and by 1.4 mV with the new ones, in
   the draw of mismatch sample 1 at tt.

4.9 Supply parameter in a control block
   The first whole-core array deck stepped each bank's drivers with
   ``alter`` to ``{vdd}`` in its control block. A brace expression is a
   netlist parameter and is not evaluated there, so no driver moved to the
   corner's supply and every bank printed the same transfer. The benches
   that alter a source in a control block (the array, calibration block and
   staircase decks) now take the corner's supply as the token ``@VDD@``,
   which the bench fills from the run's supply before ngspice starts.

4.10 Parallel review runs not waited for
   The first target that starts the drawn array's convergence runs at once
   read its list through a pipe and put each run in the background inside
   the loop. The pipe runs the loop in a subshell, so ``wait`` in the
   recipe had no children to wait for, and the table was written before any
   run had finished ("cannot read" at every corner). ``wait`` now stands
   inside the subshell with the loop.

4.11 Cost of the arbiter and noise benches
   An arbiter sample took about 17.8 s of CPU alone, in eleven bisection
   runs of 1,091 points each, every point forced by the 50 ps maximum
   step, and two decision runs of 7,520 points at a forced 10 ps. Each run
   reset the circuit, which loads the netlist again. A noise corner took 57
   to 79 s, most of it in two fine DC sweeps for the trip points and 5 ps
   timing runs. An arbiter sample now takes 7.5 s and a noise corner 9 to
   12 s. Over the 30 samples at ss_cold the offsets are the same to the
   last digit, t_valid moves by at most 0.009 ns, the hold by 0.005 ns and
   the kick by 0.005 mV, and the noise reads 217.27 against 217.28 uV at
   tt and the same at the other corners. Against a tight run (reltol 1e-5,
   2 ps forced step, itself within 0.0001 ns of reltol 1e-6) on samples 1
   to 6, the largest deviations fell from 0.010 to 0.003 ns (t_valid),
   0.004 to 0.003 ns (hold) and 0.0044 to 0.0007 mV (kick). Sample by
   sample the new hold lies up to 0.0016 ns further from the tight run on
   four samples. The attempts are listed below.

   - Kept: a bisection run stops 3 ns after ``cmp`` and ``rdy`` stand at a
     rail, and reads ``cmp`` over its last 2 ns. Up to the stop it has the
     full run's points, so every decision is the same (about 550 points).
   - Kept: ``alter`` on the top-plate source in place of ``alterparam`` and
     ``reset``, which saves reloading the netlist thirteen times.
   - Kept: the clock starts at 1 ns in place of 5 ns.
   - Kept: a bisection over +/-10 mV in ten steps, on the same grid as
     before. An end that no run moved fails the bench, where a trip point
     beyond the old +/-20 mV bracket used to pass unnoticed. The largest
     offset today is 3.13 mV.
   - Not kept: a 100 ps step in the bisection, which moved trip points by
     up to 16 uV against a 19.5 uV grid.
   - Kept: the decision runs at reltol 1e-4 with a 40 ps maximum step, the
     valid, hold and line-end times read as interpolated crossings.
   - Not kept: 50 ps at reltol 1e-3 (hold and kick further from the tight
     run than before), 100 and 200 ps (t_valid off by 0.04 and 0.09 ns),
     1 ns (wrong decisions), error-controlled steps at trtol 1 with gear or
     reltol 1e-5 (t_valid off by 0.03 to 0.14 ns), and a forced 25 ps at
     reltol 1e-3 (kick 0.005 mV off).
   - Kept: the noise bench finds each trip point with a 40 mV sweep and
     then a 1 mV sweep over the step that holds it, and a trip outside 0 V
     to vdd stops the run with an error. Its timing runs stop as line P
     ends, run at reltol 1e-4 with a 10 ps step, and take their slopes from
     interpolated crossings. The old point-based slopes depended on the
     step by up to 0.85 %. A 20 ps step left the noise further from the
     tight run at ss_cold.

   A crossing that never comes clamps ngspice's vector index silently to
   the last point, and the run then fails through a division by zero, as
   the noise deck's comment now says. Both decks are tested on behavioural
   comparators (``tests/test_arbiter_deck.py``, ``tests/test_noise_deck.py``).

5. Simulation accuracy
----------------------

5.1 Staircase transient not converged
   The staircase ran at ngspice's default reltol of 1e-3 with device bypass
   on. Its answer is the charge on the floating top plate through eleven
   decisions, and that setting left the codes off by up to one LSB and the
   offset off by 1.1 LSB. One of the five mismatch samples read 1.0006 LSB
   from its best-fit line, and an earlier note blamed DAC unit mismatch
   (0.16 LSB sigma on the 512 LSB bank). The miss was numerical. The
   transient options are now chosen by the convergence table below.

   A setting is judged against one with reltol ten times tighter and bypass
   off, on continuous quantities, because a whole code flips whenever a level
   lies near a transition. The bench reads the top plate against vcm 2 ns
   before each decision, fits its step per LSB over the eleven trials, and
   takes the input in code units from the last trial
   (``saflo.convergence``). A setting holds when every level, the offset
   and the full-scale span move by at most 0.05 LSB. Every run is the
   staircase at tt, in scan mode, on the schematic comparator, before the
   high-Vt vrefp switch (2.7) and the larger bench pixel (4.8), and the times
   are for one core with four to seven runs sharing the machine.

   The convergence runs at tt are listed in the following table, with the
   shifts of each against reltol 3e-5 with bypass off, which is ten times
   tighter than the chosen setting.

   ======================================  ==================================  ==========  ==========  ========
   Options                                 Codes of the 8 levels               Level LSB   Offset LSB  Minutes
   ======================================  ==================================  ==========  ==========  ========
   reltol 1e-3, bypass on (as landed)      15 161 307 453 600 746 892 1039     1.130       -1.134      5.2
   reltol 5e-4, bypass off                 15 162 308 454 601 747 893 1039     0.032       -0.017      10.3
   reltol 3e-4, bypass off (chosen)        15 162 308 454 601 747 893 1039     0.015       -0.010      13.4
   gear, reltol 3e-4, bypass off           15 162 308 454 601 747 893 1039     0.015       -0.014      14.8
   reltol 3e-4, chgtol 1e-15, bypass off   15 162 308 454 601 747 893 1039     0.015       -0.010      29.1
   reltol 1e-4, bypass off                 15 162 308 454 601 747 893 1039     0.009       -0.006      17.9
   reltol 1e-4, chgtol 1e-15, bypass off   15 162 308 454 601 747 893 1039     0.007       -0.004      35.0
   the same with KLU                       15 162 308 454 601 747 893 1039     0.007       -0.004      32.0
   the same with trtol 70                  15 162 308 454 601 747 893 1039     0.007       -0.004      34.9
   reltol 3e-5, bypass off (reference)     15 162 308 454 601 747 893 1039     (base)      (base)      26.5
   ======================================  ==================================  ==========  ==========  ========

   The full-scale span moved by at most 0.009 LSB in every run that holds.
   A run at reltol 1e-5 with chgtol 1e-16 had not finished after 60 minutes
   and was stopped. The same pair was run again at ss_cold on the extracted
   comparator: codes 16 163 309 455 602 748 894 1040 in both, with the chosen
   setting 0.013 LSB from the reference on the levels and 0.011 LSB on the
   offset (14.0 and 27.6 minutes). These runs are recorded in
   ``review/results/staircase_convergence.txt``.

   KLU and a ten times looser truncation tolerance change neither the
   answer nor the time, so the time step is set by the clock edges and the
   5 ns maximum step, not by truncation error. A tighter chgtol doubles the
   time and moves nothing. The staircase first ran at reltol 3e-4 with
   bypass off, the cheapest setting that held with margin.

   Once the model and calibration rows had lengthened CI, reltol 5e-4 was
   judged again on the current netlists, with the extracted comparator, at
   tt and at ss_cold (``review/results/staircase_convergence_r5e4.txt``).
   The results are listed in the following table, each against reltol 3e-5
   with bypass off at its corner.

   ==========  ==============================  ==========  ==========  ==========  ========
   Corner      Options                         Level LSB   Offset LSB  Span LSB    Minutes
   ==========  ==============================  ==========  ==========  ==========  ========
   tt          reltol 5e-4, bypass off         0.030       -0.018      -0.003      11.4
   tt          reltol 3e-4, bypass off         0.019       -0.010      -0.003      18.8
   ss_cold     reltol 5e-4, bypass off         0.019       -0.014      +0.001      11.6
   ss_cold     reltol 3e-4, bypass off         0.015       -0.012      +0.002      19.9
   tt          reltol 3e-5 (reference)         (base)      (base)      (base)      24.1
   ss_cold     reltol 3e-5 (reference)         (base)      (base)      (base)      24.2
   ==========  ==============================  ==========  ==========  ==========  ========

   The 3e-4 runs are the staircases of a CI run, with eleven runs sharing
   eight cores, and the others ran four at a time. At tt the 5e-4 run reads
   309 on level 3 where the others read 308. Its residue puts that level
   0.46 LSB below a residue transition, but the comparator's own trip point
   sits 0.42 LSB lower, and the model, which carries that trip point, puts
   the level 0.014 LSB below the code edge. The continuous figures hold at
   both corners, but a converged setting must also leave every code as the
   tighter run has it, and at tt the best-fit error moved from 0.39 to
   0.43 LSB with that flip. reltol 5e-4 therefore fails, and the staircase
   stays at reltol 3e-4 with bypass off, which leaves every code unchanged
   at both corners. One CI run was made at 5e-4 before this was seen (30.9
   minutes), and its staircase figures are not used.

   On the drawn array reltol 3e-4 no longer holds. Against reltol 1e-5
   with bypass off it reads 455 for 454 on level 4 at tt and 1038 for 1039
   on level 8 at ff_hot, and the best-fit error at those corners moves from
   0.49 to 0.40 LSB and from 0.39 to 0.49 LSB. Both levels sit within
   0.01 LSB of the comparator's own threshold in every run, so any
   numerical shift can flip them. At reltol 1e-4 with bypass off every code
   and every figure of the bench equals the reference at all three corners,
   so the staircase now runs at reltol 1e-4. The runs are listed in the
   following table (``make review-staircase-array-convergence``,
   ``review/results/staircase_convergence_array.txt``), each against reltol
   1e-5 with bypass off at its corner, with six of them sharing eight cores.
   The reference runs took 12.3 to 12.8 minutes.

   ==========  ==============================  ==========  ==========  ==========  ========  =====
   Corner      Options                         Level LSB   Offset LSB  Span LSB    Minutes   Codes
   ==========  ==============================  ==========  ==========  ==========  ========  =====
   tt          reltol 3e-4, bypass off         0.020       -0.018      +0.002      5.3       1 moved
   tt          reltol 1e-4, bypass off         0.012       -0.010      +0.003      7.0       same
   tt          reltol 3e-5, bypass off         0.007       -0.007      +0.003      9.2       same
   ss_cold     reltol 3e-4, bypass off         0.019       -0.018      +0.006      5.4       same
   ss_cold     reltol 1e-4, bypass off         0.007       -0.006      +0.001      7.4       same
   ss_cold     reltol 3e-5, bypass off         0.004       -0.004      +0.001      9.7       same
   ff_hot      reltol 3e-4, bypass off         0.021       -0.020      +0.005      5.3       1 moved
   ff_hot      reltol 1e-4, bypass off         0.018       -0.015      +0.003      6.8       same
   ff_hot      reltol 3e-5, bypass off         0.013       -0.012      +0.004      9.0       same
   ==========  ==============================  ==========  ==========  ==========  ========  =====

5.2 Staircase run time
   At the chosen setting one staircase transient took 11 to 14 minutes on
   one core in the runs of this revision, with four to seven runs sharing
   the machine, against 5.2 minutes for the setting as landed. At the
   setting of 5.4 it takes 3.4 minutes alone on the current design machine,
   and 5.5 to 5.8 minutes in CI with sixteen runs sharing eight cores.

5.3 Trip point of the kickback run
   The core-level kickback run bisects the trip point of the MSB decision
   on the floating top plate. At gear and reltol 3e-4, the staircase's
   setting, its trip point lay 0.27 mV (ss_cold) and 0.22 mV (ff_hot) from a
   run at reltol 3e-5, and its mean kick 0.21 mV (tt). The bisection resolves
   the trip point far more finely than a code, so it needs the tighter
   setting. The deck now runs at reltol 3e-5 with bypass off, which lies
   within 0.035 mV of a run at 3e-6 at ss_cold
   (``review/results/r3_kickback.tt,ss_cold,ff_hot.txt``).

5.4 Charge tolerance of the staircase
   The staircase's time step is set by the truncation error of the
   devices' charges, whose tolerance is reltol times the larger of the
   charge and chgtol. The stage and latch nodes hold a few femtocoulombs,
   below the default chgtol of 1e-14 C, so chgtol sets the step there.
   Neither trtol nor itl4 changed a single count on this deck (trtol 1, 7
   and 20, itl4 4, 10 and 30 over the first 3.2 us at tt), so the step is not
   limited by failed Newton runs. A looser chgtol with reltol kept at 1e-4
   keeps each Newton solve as tight as before and lets the step grow.

   The settings tried are listed in the following table. Each row is the
   whole staircase deck at one corner, run alone on one core without
   signoff's init file, and judged by ``python3 -m saflo.convergence --codes``
   against the reltol 1e-5 runs of commit c5c6395
   (``review/results/staircase_yardstick``). Counts are ngspice's transient
   Newton iterations and accepted and rejected time points.

   ============================  =========  ============================  ==========  ==========  =====  =======
   Options (bypass off)          Corner     Iterations, accepted, rej.    Level LSB   Offset LSB  Codes  Verdict
   ============================  =========  ============================  ==========  ==========  =====  =======
   reltol 1e-4 (c5c6395)         tt         342,574  69,489  27,264       0.011       -0.010      same   holds
   reltol 1e-4 (c5c6395)         ss_cold    358,421  70,604  28,810       0.010       -0.007      same   holds
   reltol 1e-4 (c5c6395)         ff_hot     327,593  66,931  25,941       0.012       -0.013      same   holds
   chgtol 1e-13 (chosen)         tt         202,301  34,610  13,816       0.006       -0.003      same   holds
   chgtol 1e-13 (chosen)         ss_cold    206,216  34,777  14,328       0.006       -0.004      same   holds
   chgtol 1e-13 (chosen)         ff_hot     189,837  33,023  12,765       0.007       +0.000      same   holds
   chgtol 3e-13                  tt         135,676  22,221   7,911       0.169       -0.029      5      fails
   chgtol 3e-13                  ss_cold    136,461  22,282   7,985       0.145       -0.019      8      fails
   chgtol 3e-13                  ff_hot     126,438  21,516   7,153       0.086       -0.009      3      fails
   chgtol 1e-12                  tt         116,126  14,275   3,294       0.133       +0.040      8      fails
   chgtol 1e-12                  ss_cold    101,404  13,452   2,950       0.134       +0.110      7      fails
   chgtol 1e-12                  ff_hot     112,091  14,205   3,374       0.117       +0.036      6      fails
   reltol 2e-4, chgtol 1e-13     tt         151,838  25,942   9,704       0.057       +0.011      5      fails
   reltol 2e-4, chgtol 1e-13     ss_cold    159,740  26,733  10,200       0.052       -0.004      4      fails
   reltol 2e-4, chgtol 1e-13     ff_hot     146,907  25,294   9,223       0.073       -0.007      3      fails
   chgtol 1e-13, bypass on       tt         202,981  34,615  13,783       0.126       -0.113      same   fails
   chgtol 1e-13, bypass on       ss_cold    207,654  34,814  14,327       0.088       -0.085      1      fails
   chgtol 1e-13, bypass on       ff_hot     190,083  33,021  12,804       0.147       -0.123      1      fails
   ============================  =========  ============================  ==========  ==========  =====  =======

   chgtol 1e-13 halves the time points and takes 41 % of the iterations
   away, and its levels lie closer to the reference than those of the
   setting it replaces. Three times looser already moves the levels by
   0.09 to 0.17 LSB, so the setting sits a factor of two to three inside
   the edge. Device bypass saves device evaluations but not iterations, and
   it moves the offset by 0.09 to 0.12 LSB, as it did at the first landing.
   KLU gives the same counts and codes and takes about a tenth off the
   time (factor and solve 29 s against 43 s of 227 s at tt), so the staircase
   runs at reltol 1e-4, chgtol 1e-13, bypass off, with KLU.

   The bench itself at that setting (``make review-staircase-setting``,
   ``review/results/staircase_setting.txt``) holds at all three corners,
   with levels within 0.0058, 0.0045 and 0.0135 LSB of the reference at
   tt, ss_cold and ff_hot. Level 8 at ff_hot reads 1038 where the
   reference reads 1039. Both runs part only at its last decision, where
   the reference weighed the input 0.014 LSB below the trial level, and
   the two runs weighed inputs 0.013 LSB apart on either side of the
   comparator's threshold, so the level lies within 0.013 LSB of that
   transition. The flip raises inl_lsb at ff_hot from 0.394 to 0.490 LSB.
   The model puts the same level 0.086 LSB above the transition, because
   it applies the trip point of the first decision to the last. The
   reltol 3e-4 run of commit 91d1740 flipped the same level.

   The five mismatch samples have no reltol 1e-5 run, so each was judged
   in the first CI run of the new setting against its own run in CI of
   commit c5c6395 (reltol 1e-4). All five hold, with levels within 0.012 to
   0.018 LSB. Sample 4 reads 894 for 895 at level 7, where the two runs
   part at the last decision with inputs 0.006 LSB apart on either side of
   that sample's threshold, which its comparator offset puts 1.26 LSB from
   the trial level. Its best-fit error rises from 0.36 to 0.59 LSB.

5.5 Deck runs outside the bench
   The first runs of 5.4 were made on copies of the bench's deck, started
   by hand. They read 1039 at level 8 at ff_hot, and the bench read 1038
   with the same deck, netlist and header, and the same run by hand was
   repeatable to the last iteration. ngspice under signoff reads an init
   file (``SPICE_USERINIT_DIR``) that sets, among others,
   ``ngbehavior=hsa``, and with that file the run by hand gives the bench's
   counts and codes exactly. The chosen setting is therefore judged on the
   bench run through signoff, and the runs by hand of the table in 5.4
   only rank the settings against each other.

5.6 Maximum step of the core-level trip run
   The trip run's 0.5 ns maximum step forced 1,240 of its 2,500 points a
   bisection step, most of them in the 490 ns of tracking. At 2 ns the
   trip points are unchanged at all three corners (-0.327, -0.991 and
   +0.972 mV), with 24 % fewer iterations (75,185 to 57,105 at tt over the
   ten steps). The race and hold times were read as the first stored
   point past each edge, so the coarser step would round them up by as
   much as 2 ns, and they are now interpolated by ``meas``. The race at
   ss_cold moved from 23.14 to 24.05 ns, which is the last bisection step's
   race a few microvolts from the trip point, where the race time depends
   steeply on that distance.

5.7 Staircase hung in a folder with capitals
   A CI run in a clone under a folder named with a capital letter never
   finished its staircases: each ngspice sat idle after 1 s of CPU. ngspice
   lowers the case of a path in d_cosim's sim_args, so Icarus was given a
   file that does not exist, reported it, and the co-simulation then
   waited for ever, until the bench's 60-minute time-out would have failed
   it. The bench now links the compiled logic into its run folder, where
   ngspice runs, as ``saflo_sar.vvp`` and names it so in the deck, with a
   test that writes the deck under folders with capitals. The deck is
   otherwise unchanged.

5.8 Threshold of the core-level run at ff_hot
   The comparator's threshold that the continuous agreement adds (6.17)
   comes from the core-level trip run, which 5.3 had judged on its trip
   point at ss_cold alone. Its deck at reltol 3e-5, run by the staircase
   bench, was set against copies at 3e-6 run by hand: the threshold moved
   -0.016, -0.017 and -0.044 mV at tt, ss_cold and ff_hot, and at ff_hot
   that is 0.054 LSB over the smallest top-plate step per LSB, over the
   0.05 LSB on which the staircase's setting is judged; the trip point
   there moved +0.059 mV, 0.050 LSB at the input. The deck now runs at
   3e-6. ``make review-core-offset-convergence`` runs the staircase at
   each corner and its deck again at 3e-7 with the bench's init file
   (``review/results/core_offset_convergence.txt``): the trip points
   move by at most 0.010 mV, one step of the bisection, and the
   thresholds by at most 0.014 mV, 0.017 LSB. The trip points are now
   -0.307, -0.971 and +1.031 mV, model_agreement reads 0.000, 0.000 and
   0.035 LSB and model_continuous 0.019, 0.032 and 0.012 LSB. The
   transistors' codes are unchanged, since the run only sets the model.
   It takes about 95 s alone, beside the staircase's transient of 8
   minutes.

6. Model and calibration
------------------------

6.1 Calibrated density starved below multiples of 64
   The first calibration bench counted the forced conversions of the ramp
   in the calibrated code density beside the normal ones. A forced
   conversion whose lower decisions are all 1 cannot be told from a
   saturated one and is dropped, and that pattern is also the only one for
   the top code of each 64-code group, so those codes lost half their hits
   (calibrated DNL -0.58 at code 127 on the nominal array). Both densities
   now take the normal conversions only, 64 hits a code.

6.2 Forced patterns placed one code low
   A forced conversion's pattern is often missing from the calibrated code
   table, which is built from the normal transfer, and took the code of the
   pattern whose interval held its calibrated value. That value is the
   pattern's lower edge, and where the solved weights put it a hair low it
   fell into the code below (DNL +0.66 at code 416). The table lookup now
   uses the middle of the pattern's interval, half a step higher.

6.3 Array check that refused a doubled bank
   The array readers first required every bank to sit within 20 % of its
   binary share of the 512 bank. That check would have turned the planted
   doubled 16 LSB bank into a crash, which no fault check counts, instead
   of a failed row. It was added after a deck whose dac sources never moved
   printed the same transfer for every bank, so the readers now require
   only that the 512 bank stands out from the others.

6.4 Whole-core array run too slow for 200 samples
   The operating point of the whole core with mismatch costs about 5 s, so
   the staircase's array run (twelve AC runs of the core) took 7 s a sample
   and the whole calibration sample 16 s. The calibration deck drives the
   bottom plates from sources, keeps on the top plate what the core puts
   there (comparator input, top-plate switch, 10 fF wire), and times the
   line at 50 ps steps, which gives 3 to 5 s of block runs and 9 to 12 s a
   sample. Its attenuation, 0.8807 at ss_cold, equals that of the
   whole-core run.

6.5 Attenuation summed every model parameter
   The attenuation printed by the staircase summed the offset, noise and
   timing parameters with the capacitances (0.8127 at tt). Only the printed
   figure was wrong, since the model computes its own. The sum now takes the
   capacitances only.

6.6 Noise and DNL of a converter that skips codes
   With the planted doubled bank the calibration bench stopped twice before
   printing its rows: the held inputs at code 528 lay inside a 17-code gap,
   so no transition could be fitted, and the calibrated codes ended short
   of 1039. The held inputs now sit on the transition of a code near
   mid-scale that the ramp shows about one LSB wide, and the calibrated DNL
   is taken over the codes that the 0.3 V to 1.5 V span reaches, where the
   gap shows as a wide code (DNL 7.4).

6.7 Model delays halved the speed of Verilator
   The first model raised ``cmp`` and ``rdy`` a decision time after
   ``cmp_clk`` rose and cleared them a hold time after it fell. In
   Verilator every such delay is a scheduled coroutine, and the ramp of
   137,215 conversions took 3.9 s against 2.2 s without them. The logic
   reads ``cmp`` and ``rdy`` only on the edge at which ``cmp_clk`` falls, so
   the model now decides at the rising edge and raises ``rdy`` only when the
   decision time is shorter than the half cycle, the time from the sampling
   instant to the first ``cmp_clk`` edge. The ramp records are identical.
   Icarus takes 1.04 ms a conversion for the same model and the same
   records, about 60 times the 0.017 ms of Verilator.

6.8 CI time of the planted calibration fault
   The first CI run with the model rows took 45 minutes on eight cores.
   The staircase transients took 18 to 20 minutes with eleven runs sharing
   the cores, the rest of the rows 8 minutes, and the faults 14 minutes. The
   fault ``bank16_double`` reruns the 200 calibration samples, and signoff
   gave it two of the eight cores because three faults ran at once. The
   calibration sample went from 9.8 s to 6.6 to 8.1 s alone (model without
   delays, the line delay at 100 ps steps, one conversion of the raw field
   for the whole record), and ``make signoff`` now gives signoff twice the
   core count, so that the fault tail keeps every core busy. A CI run with
   the staircase at reltol 5e-4 took 30.9 minutes (25 for the rows, 5.2 for
   the faults), but that setting flips a code at tt (section 5.1), so the
   staircase stays at 3e-4 and CI is slower again: 43.7 minutes in the run
   of commit 0d4c86d, 37.3 for the rows and 5.6 for the faults, 13.7 minutes
   over the aim. Its staircase transients took 34.2 to 37.2 minutes each,
   against 18 to 20 in the first run with eleven runs sharing the cores, so
   twice the core count shortens the fault tail but lengthens the
   staircases, which set the time of the rows. A run at the core count was
   not made. The staircases, eight runs of 13 to 15 CPU-minutes each, are
   more than half of the whole, and the locked rows fix their number. The
   aim is not met.

6.9 Model offset counted the array's MSB ratio twice
   The model took the core-level trip point as its offset, and that trip
   point is measured at the MSB trial level, which already holds the
   array's own ratio error (C_512 - C_32rp) / C_sampled against 496/1024.
   The model's capacitances, read from the same array, place its MSB trial
   there again, so the error counted twice. It was zero while every bank
   was whole units of one ideal capacitor. The model's offset is now the
   trip point less the shift of the MSB trial level that its own
   capacitances give (``saflo.blocks.model_offset_mv``). On the extracted
   array that shift is -0.098, -0.075 and -0.128 mV at tt, ss_cold and
   ff_hot.

6.10 CI time on the drawn array
   The machine that CI now runs on is about four times faster than the one
   behind section 6.8: the previous commit (730642b) ran ``.ci/run`` in a
   fresh clone here in 11.2 wall minutes and 78.1 CPU-minutes, with its
   staircases at 8.0 to 8.5 minutes (8.4 at ss_cold). On the extracted
   array the staircase transient at tt took 4.3 minutes alone at reltol
   3e-4, and at ss_cold, beside every other run of CI, 5.1 minutes with
   signoff at the core count and 10.4 minutes at twice it (commit ada36ef).
   At reltol 1e-4, the setting that holds on the drawn array (section 5.1),
   CI took the times in the following table, each a fresh clone of commit
   39a1a6d run alone on the machine.

   ==================  ==========  ===========  ==============  ==========
   signoff jobs        Wall min    CPU-min      Staircase min   Faults min
   ==================  ==========  ===========  ==============  ==========
   8 (core count)      19.1        103.2        7.4 to 8.4      6.0
   16 (twice)          14.3        101.2        10.8 to 11.3    2.3
   ==================  ==========  ===========  ==============  ==========

   Twice the core count stays, because it is faster: at the core count the
   planted calibration fault's 200 samples run on the few cores that
   signoff gives it. Its slowest staircase, 11.3 minutes, lies 33.7 minutes
   (75 %) under the 45-minute time-out.

6.11 Cost of a calibration sample
   A calibration sample took about 3.05 s of CPU alone: 1.32 s of ngspice,
   0.95 s of model ramp, 0.22 s to read its record and the rest in Python.
   It took 2.1 s alone before the ramp ran quiet, and every printed figure
   of the 200 samples at ss_cold, and of the 200 samples of the planted
   fault ``bank16_double``, equals that of commit c5c6395 (injected and
   solved weights, injected noise, DNL and both DNL flags) in both CI runs
   of section 7.3. The attempts are listed below.

   - Kept: every plate transfer from one AC run of a unit current into the
     floating top plate, the bottom plates at AC ground. By reciprocity
     the current into a plate's source is that plate's transfer, and the
     same run gives the 512 bank's current into a held top plate. Fifteen
     AC runs became two (the run with every plate driven stays as a check),
     and the operating-point iterations fell from 511 to 68. The transfers
     agree with the one-plate runs to 11 digits.
   - Not kept: removing ``rtop_hold``. It sets part of the floating top
     plate's operating point, and every transfer moved by 1.6e-5 without it.
   - Kept: the line-delay transient stops at the first point past the
     line's crossing (334 to 240 points, the same 21.0778 ns on seed 1).
   - Not kept: a larger maximum step in that transient. At 150, 200 and
     300 ps the delay moved to 21.069, 21.025 and 20.965 ns.
   - Kept: the Verilator model takes its clock from its own main
     (``model/saflo_model_main.cpp``) instead of a delay coroutine, and is
     linked with link-time optimization. The ramp went from 0.95 to 0.61 s
     with identical records, and a test holds Verilator and Icarus to the
     same output with decision times either side of the half period.
   - Kept: the ramp runs quiet, because its record holds every conversion,
     which leaves out 137,215 printed lines (7 MB a sample, 2.8 GB over the
     row and the fault). Printing was about a third of the 0.61 s ramp.
   - Kept: the tester reads a record in the model's own format in one pass
     of numpy's reader (0.22 to 0.10 s), and the model's inputs are
     written with one format call a value (0.145 to 0.045 s).
   - Not kept: formatting the model's printed lines differently, within
     the run-to-run spread. Loading the kit's models and expanding the
     cells cost about 0.45 s of the ngspice run, and stay.

6.12 Weight-solve density with holes in it
   The solve took each pattern's conversion density from the kept
   conversions of its kind. The forced conversions dropped as saturated
   leave a hole 1 LSB wide below every multiple of 64 and all the way above
   the top forced pattern, so the density read low beside them and those
   patterns came out wide: 0.09 LSB of error near a multiple of 64 and
   0.68 LSB at the top forced pattern, noiseless (design review, F2). It
   did not show in the solved weights, since a few rows of some 2,000 were
   off, but it was most of the largest residual of a good fit. The density
   now counts every conversion of the kind, and the error is 0.005 LSB.

6.13 The slowest admitted ramp refused
   With the hole gone, a ramp at exactly the least density was still
   refused, reading 7.9 against 8 per LSB: a window of a fixed width holds
   a whole number of conversions, one fewer on some phases of the grid.
   The density is now the number of intervals between the first and last
   conversion of the window over their span, exact on an even grid, and
   the check allows one conversion of the window on a grid whose kinds are
   unevenly spaced. Its message gives the sparsest density and the whole
   ramp's.

6.14 A residual rule under noise
   A first refusal rule on the largest residual, 0.5 LSB, refused good
   converters at the least density then admitted (8 of each kind per LSB):
   at 0.3 LSB of noise the largest residual of eight seeded records reached
   0.52 to 0.60 LSB. The transitions scatter by sqrt(sigma / (d sqrt(pi)))
   rms, which the records followed within 5 %. The least density is now
   32 of each kind per LSB (0.073 LSB rms), whose largest residual over 40
   records was 0.386 LSB.

6.15 Comparator memory under the residual rule
   A comparator that leans 0.1 LSB towards its last decision moved the
   solved 2 LSB weight by 0.10 LSB, over the weight-match limit, while no
   pattern lay more than 0.40 LSB off, so the residual rule passed it. Least
   squares absorbs what any weight can take up, but not an error that
   hangs on a pair of decisions. Means over the patterns that share their
   first or last three decisions, one kind at a time, show it at 0.12 LSB,
   where good records stay under 0.02 LSB, and a class mean over 0.05 LSB
   is now refused.

6.16 Seed 187 under the new code table
   The code table now chooses its boundaries over the span for the least
   largest width error (design review, G2). On seed 187's solved weights at
   full precision it takes the same merge of codes 511 and 512 as the
   greedy grouping before it: code 511 alone is 0.496 steps wide (-0.504)
   and merged 1.498 (+0.498), the only choices there, since codes are made
   of whole patterns. The converter's own transfer is at the DNL limit, and
   its measured DNL falls either side of 0.5 LSB with the ramp's count
   noise, about 0.06 LSB rms a code at 64 hits: -0.39 raw and +0.56
   calibrated at c5c6395, 0.42 and 0.53 with the odd-length ramp. The test
   meant to show the greedy grouping worse there is a listed miss, and a
   constructed case shows the difference instead. On the 200 solved
   transfers of that run, from the weights as printed to four decimals,
   the nominal codes rise over the span in every sample and the new table
   is never worse than them. It is better in 31 samples, and better than
   the greedy grouping in 12 of those by 0.001 or more, by up to 0.14
   (seed 54, 0.36 to 0.22); the greedy grouping was never worse than the
   nominal code.

6.17 Trip point counted the pedestal twice
   The first continuous agreement put the core-level trip point, in mV at
   the input, beside the transistors' residue code. It read 0.095, 0.344
   and 0.942 LSB at tt, ss_cold and ff_hot against the 0.1 LSB limit,
   nearly the same at every level of a corner, so the model's gain and
   linearity were not at fault. The residue code is taken from the top
   plate, which already holds the top-plate switch's pedestal and the
   array's ratios, and the trip point holds them again. A transient of
   the core-level deck at its trip input read the top plate +0.320,
   +0.505 and +0.086 mV from vcm 2 ns before the decision, the comparator's
   own threshold, against trip points of -0.327, -0.991 and +0.972 mV. The
   core-level deck now prints that top plate at the last step of its
   bisection (``threshold_mv``: +0.316, +0.501 and +0.090 mV), and the
   staircase adds it to the residue code over each level's step per LSB.
   The row then reads 0.018, 0.032 and 0.013 LSB (staircase runs of
   this work at each corner with ``--samples 0``; every other staircase
   figure equal to the CI run of 5d220f5).
   With the deck at reltol 3e-6 (5.8) the thresholds are +0.301, +0.485
   and +0.047 mV and the row reads 0.019, 0.032 and 0.012 LSB.

6.18 Calibration shown to repair
   At the array's own mismatch the raw DNL already passes in 97 % of the
   samples, so the calibrated row cannot tell a working calibration from
   none. A review run (``make review-calibration-repair``) takes a copy of
   the design whose 512 LSB bank has lost one of its 256 units, in the
   schematic and in the placement table, and runs the 200 calibration
   samples at ss_cold on it. The bits after the 512 LSB bank add up to
   543 LSB, so the redundancy covers the shortfall. The results are
   listed in the following table, beside those of the design in the same
   run (``review/results/calibration_repair.txt``).

   ================================  ==================  ==================
   Figure over 200 samples           Design              512 LSB bank short
   ================================  ==================  ==================
   Raw DNL within 0.5 LSB            97.0 %              0.0 %
   Calibrated DNL within 0.5 LSB     97.0 %              98.0 %
   Largest raw DNL, median / worst   0.359 / 0.594 LSB   1.000 / 1.000 LSB
   Largest calibrated DNL            0.344 / 0.562 LSB   0.329 / 0.516 LSB
   Largest raw INL                   0.311 / 0.547 LSB   1.179 / 1.356 LSB
   Largest calibrated INL            0.308 / 0.548 LSB   0.305 / 0.503 LSB
   Samples refused                   0                   0
   SNDR raw, median / worst          59.7 / 59.2 dB      55.5 / 54.5 dB
   SNDR calibrated                   59.8 / 59.1 dB      59.8 / 59.3 dB
   SFDR raw                          81.5 / 71.0 dB      60.9 / 59.5 dB
   SFDR calibrated                   81.7 / 70.0 dB      81.1 / 70.8 dB
   ================================  ==================  ==================

   The INL is the end-point INL by code density. In every sample of the
   short bank the nominal code skips one code next to 512, and
   calibration renumbers the codes on one side of it (518 patterns of the
   span change their code at the median). At the array's own mismatch
   the calibrated codes differ from the nominal codes in 199 of the 200
   samples, on 24 patterns of the span at the median, so calibration
   does act there, but it moves code edges that lie within half a step
   either way.
   The sine rows come from the coherent sine of section 6.19 on each
   sample. The short bank's missing code leaves the largest spur 60.9 dB
   below the sine at the median (the third harmonic in the sample that
   the datasheet plots), and calibration removes it.

6.19 A sine on the model
   The sine of ``make review-dynamic`` (``review/results/dynamic.txt``) is
   4096 normal conversions of one held column at 640 kS/s, 127 cycles
   (19.84 kHz) at -0.5 dBFS about the middle of the span, on the model with
   each calibration sample's array run and noise, raw and through the
   sample's solved code table. No window is needed, since the record holds
   whole cycles. At ss_cold the median SNDR is 59.7 dB raw and 59.8 dB
   calibrated (ENOB 9.63), the worst 59.1 dB (seed 187); at tt 59.1 dB
   (ENOB 9.52). The input-referred noise, 0.19 LSB rms at ss_cold and
   0.24 LSB at tt beside the 0.29 LSB of quantisation, accounts for all
   but 0.17 dB (0.03 bit) of the loss from 9.92 bits (an ideal 10-bit
   converter at -0.5 dBFS), so the converter is noise-limited, and calibration
   changes the SNDR by hundredths of a dB at the array's own mismatch.
   The model's bus follows the column at once, so the sine holds the
   static transfer and the noise, not tracking or the sampling switch's
   distortion. The staircase at each corner prints the core power
   (vdda, references and vcm, the pixel and the logic excluded): 21.4 uW
   at ss_cold and 29.8 uW at tt, which with the median calibrated ENOB
   give a Walden figure of merit of 42.1 and 63.5 fJ per step.

6.20 DNL yield at tt
   The sine review also runs the 200 calibration samples at tt, where no
   row judges them: the calibrated DNL yield there is 89.5 % and the raw
   one 86.0 %, against 97.0 % for both at ss_cold. The largest DNL at the
   median is 0.42 LSB at tt and 0.34 LSB at ss_cold. Two causes were
   read from the samples' own weights. First, the drawn array's weight
   errors are larger at tt: over the 200 samples the 512 LSB bank reads
   0.113 LSB low on average at tt and 0.089 LSB at ss_cold, the 8 LSB bank
   0.079 and 0.063 LSB high, since the wiring's capacitance does not
   follow the capacitors' corner. The calibration bench prints the
   largest DNL of the nominal codes on the noiseless transfer of the
   injected weights (``raw_dnl_noiseless_lsb``), which is over 0.5 LSB in
   9 samples at tt and in 1 at ss_cold (medians 0.28 and 0.24 LSB). Second, the ramp's count noise
   at 64 hits a code lifts the measured largest DNL over the noiseless one
   by 0.14 and 0.12 LSB at the median: at about 0.06 LSB rms a code, the
   largest count error of over 1000 codes alone is near 0.2 LSB. The
   specification's row is judged at ss_cold, where it is met; the margin
   at tt rests on the array's wiring and on the tester's hits a code,
   and neither has been changed yet.

6.21 Sine review stopped at tt
   The first ``make review-dynamic`` stopped after the calibration run at
   tt, because signoff sim exits 1 when a row misses, and the calibration
   rows, judged at ss_cold, miss at tt (6.20). The target now records that
   exit and goes on, and the summary instead requires all 200 samples of
   each run with every figure, so that a crashed or cut-short run still
   fails; each corner's figure of merit takes the core power of the
   staircase at that corner, which the summary checks by the log's corner.

7. CI cost
----------

7.1 Where the time went
   A review machine ran ``.ci/run`` of commit c5c6395 in 33.3 wall minutes
   and 245 CPU-minutes on eight cores, and in 128.2 minutes on two of
   them, with its ss_cold staircase 21 s inside its 45-minute time-out.
   Measured alone on the design machine, one bench at a time, the CPU of
   that commit went to the eight staircase transients (285 to 317 s each),
   the 400 calibration samples of the row and of the planted fault
   ``bank16_double`` (about 3 s each), the 30 arbiter samples (about 18 s
   each), the three core-level trip runs (70 to 80 s each) and the three
   noise corners (57 to 79 s each). The flow, the tracking bench, the drawn
   cells' checks, the build and pytest took under 3 CPU-minutes together.

7.2 Counts before and after
   The changes of sections 4.11, 5.4, 5.6 and 6.11 gave the counts in the
   following table, each for one run of one bench alone.

   ================================  ===============================  ===============================
   Run                               Commit c5c6395                   Now
   ================================  ===============================  ===============================
   Staircase transient, tt           342,574 iterations, 69,489       202,510 iterations, 34,612
                                     accepted, 27,264 rejected        accepted, 13,829 rejected
   Core-level trip run, tt           75,185 iterations                57,105 iterations
   Calibration sample, ngspice       17 operating points,             4 operating points,
                                     1.32 s                           0.93 s
   Calibration ramp                  0.95 s                           0.61 s, then quiet
   Arbiter sample                    about 72,300 iterations,         28,164 iterations,
                                     27,041 points                    9,158 points
   Noise corner, tt                  64,057 transient iterations,     16,785 transient iterations,
                                     27,042 points                    5,617 points
   ================================  ===============================  ===============================

7.3 CI runs
   Each commit's ``.ci/run`` was run twice in a fresh clone with the
   shared folder beside it, an empty HOME and CI=true, alone on the
   eight-core design machine and alternating between the commits. The CPU
   figure is the user and system time of ``.ci/run``. The runs are listed
   in the following table, in the order in which they ran.

   ==========  ==========  ========  =========
   Commit      CPU-min     Wall min  Result
   ==========  ==========  ========  =========
   c5c6395     111.6       15.9      green
   2b5ee4c     53.9        7.8       green
   c5c6395     99.4        14.0      green
   2b5ee4c     49.3        7.2       green
   ==========  ==========  ========  =========

   The medians are 105.5 and 51.6 CPU-minutes, so CI now costs 49 % of
   commit c5c6395 on the same machine. Every figure of the two runs of
   2b5ee4c is the same, and every calibration sample of the row and of
   ``bank16_double`` prints the same figures as in the first run of
   c5c6395.

   On two cores of the same machine (``taskset -c 0,1``, so that ``nproc``
   reads 2 and signoff runs four jobs), ``.ci/run`` of 2b5ee4c was green in
   30.9 wall minutes and 53.5 CPU-minutes, with the crossing runs of the
   review on other cores of the machine. The review machine ran commit
   c5c6395 at 245 CPU-minutes against the median of 105.5 here, so the
   slowest machine seen is taken as 2.32 times slower, and the two-core
   run scales to 71.9 minutes there, inside CI's 120. Its longest
   staircase took 9.1 minutes (21.2 scaled), the flow 1.5 minutes (3.5),
   a calibration sample at most 5 s, an arbiter sample 17 s and a noise
   corner 24 s, and the planted faults' reruns 7.3 minutes in all. The
   staircase's time-out is now 60 minutes, over twice its scaled run,
   and every other bench's time-out is several times its own. The checks
   of the drawn cells took seconds, well inside signoff's own tool
   time-outs.

7.4 Cost of the refusing tester
   The tester's refusal rules, the minimax code table and the odd-length
   ramp were measured as in section 7.3 against commit 08431ef, which
   they follow; the commits of the two new runs differ in documents only.
   The runs are listed in the following table, in the order in which they
   ran.

   ==========  ==========  ========  =========
   Commit      CPU-min     Wall min  Result
   ==========  ==========  ========  =========
   08431ef     58.2        8.5       green
   e4ee3ce     56.5        8.4       green
   08431ef     41.9        6.4       green
   7f069a6     38.7        5.7       green
   ==========  ==========  ========  =========

   The medians are 50.0 and 47.6 CPU-minutes, 95 % of commit 08431ef. The
   two runs of each commit differed by 28 to 31 %, more than the change,
   and the commits alternated so that each pair saw the machine alike. On
   seed 187's record the refusal rules take 4 ms of CPU and the code
   table 17 ms, against about 2 s for the whole sample. Every figure of the
   two new runs is the same, and every staircase and non-calibration figure
   equals that of 08431ef.

   On two cores (``taskset -c 0,1``), ``.ci/run`` of commit a33d0c0, which
   differs from these in documents only, was green in 47.1 wall minutes and
   84.1 CPU-minutes. It was not alone: eighteen staircase runs (three
   corners with their mismatch samples) and 400 calibration samples of a
   review run shared the other six cores, and its staircases took 16.2 to 16.5 minutes against
   9.1 in the two-core run of section 7.3, alone there. Scaled by 2.32 it
   would take 109 minutes on the slowest machine seen, inside CI's 120, and
   its slowest staircase 38 minutes, inside the 60-minute time-out.

   Alone on the machine, on the same two cores, ``.ci/run`` of commit
   379fb32 (the tester's solve shared by its command line, no change of
   behaviour) was green in 33.6 wall minutes and 58.3 CPU-minutes, against
   30.9 and 53.5 for 2b5ee4c in section 7.3. Its slowest staircase
   transient took 10.8 minutes, a calibration sample at most 6.0 s and the
   flow under 2 minutes. Scaled by 2.32 the run takes 78 minutes, inside
   CI's 120, and the slowest staircase 25 minutes, under half its 60-minute
   time-out.

7.5 Cost of the sine and the continuous agreement
   Each calibration sample now also converts a 4096-conversion sine on the
   model and takes its spectra, INL and the noiseless DNL of its injected
   weights, and the core-level trip run reads the top plate at its last
   step. Measured as in section 7.3, alternating with commit 5d220f5,
   which this work follows, the runs are listed in the following table in
   the order in which they ran.

   ==========  ==========  ========  =========
   Commit      CPU-min     Wall min  Result
   ==========  ==========  ========  =========
   5d220f5     79.1        11.6      green
   c88dacb     79.5        11.9      green
   5d220f5     64.9        9.6       green
   c88dacb     66.9        9.8       green
   ==========  ==========  ========  =========

   The medians are 72.0 and 73.2 CPU-minutes, 102 % of commit 5d220f5.
   The machine was slower than in section 7.4 for both commits alike
   (5d220f5 took 60.4 CPU-minutes there). The longest calibration sample
   took 8.8 s in the first run of c88dacb and 9.0 s in the run of
   5d220f5 before it. Every figure of the c88dacb runs equals that of
   5d220f5, and the three model_continuous figures are new.

   On two cores (``taskset -c 0,1``), alone on the machine, ``.ci/run`` of
   commit 2664786, which differs from c88dacb in documents only, was green
   in 36.0 wall minutes and 63.8 CPU-minutes, with every figure equal to
   the eight-core runs. Its slowest staircase transient took 12.5 minutes,
   a calibration sample at most 5.2 s, the spec rows 28.2 minutes and the
   faults 7.0 minutes. Scaled by 2.32 the run takes 84 minutes, inside
   CI's 120, and the slowest staircase 29 minutes, under half its 60-minute
   time-out.

   The work was measured again a day later, after the core-level trip run
   moved to reltol 3e-6 and the tester's pattern decisions became one
   function, on commit 7f86724 (whose code equals 8543cd3), alternating
   with commit 5d220f5 in fresh clones, eight cores, alone:

   ==========  ==========  ========  =========
   Commit      CPU-min     Wall min  Result
   ==========  ==========  ========  =========
   5d220f5     117.0       17.0      green
   7f86724     126.6       18.1      green
   5d220f5     139.0       20.4      green
   7f86724     152.4       21.8      green
   ==========  ==========  ========  =========

   The medians are 128.0 and 139.5 CPU-minutes, 109 % of commit 5d220f5.
   The machine ran slower with each run, by about a tenth a run for both
   commits, so the order, which put 5d220f5 first, favours it; the same
   code took 46.5 CPU-minutes and 6.8 wall minutes the day before, in a
   run alone. A staircase transient took 12.4 to 16.4 minutes in these
   runs against 4.8 to 4.9 the day before, and a calibration sample 8.2
   to 12.8 s at the median for both commits. Every figure of the two runs
   of 7f86724 is the same, and differs from 5d220f5 only in
   model_agreement at tt and ff_hot (the core-level run at reltol 3e-6,
   section 5.8) and in the new model_continuous.

   On two cores (``taskset -c 0,1``), alone, the run of 7f86724 on that
   slower day was green in 79.1 wall minutes and 140.1 CPU-minutes, every
   figure equal to the eight-core runs. Its spec rows took 61.7 minutes,
   the faults 15.9, the slowest staircase transient 25.3 minutes and a
   calibration sample at most 14.3 s. The machine that day ran this code
   2.2 times slower than the day before (36.0 wall minutes for 2664786),
   about the twice-slower two-core machine that CI allows for; scaled by
   2.32 from the faster day the run takes 84 minutes. On the slower day
   itself the slowest staircase stood at 42 % of its 60-minute time-out;
   a machine twice slower still would take it to 51 minutes and the whole
   run to about 160, over CI's 120. That margin is not there, and the
   staircase, which is most of it, is the place to win it back. The
   staircase's time-out went from 60 to 120 minutes, over twice the 59
   minutes that 25.3 scaled by 2.32 gives; the calibration sample's
   5 minutes stay over twice its 14.3 s so scaled.

8. Open
-------

8.1 Kickback of the drawn comparator
   The layout about doubles the top-plate kick at ss_cold (-0.85 to
   -0.75 mV over 30 samples, against -0.41 to -0.33 mV on the schematic),
   mainly through about 0.30 fF of ``clk_b`` to ``inp`` coupling in the
   kickback device and its wiring. It is within the 2 mV budget. The
   kickback devices keep their schematic size (1.1/2), and a smaller one
   (about 1.0 um wide) is not yet tried.

8.2 Arbiter wiring not symmetric
   In the drawn arbiter ``latn`` has 2.16 fF to vssa against 3.20 fF on
   ``latp``, and ``held`` couples 0.92 fF to ``latn`` against 0.39 fF to
   ``latp``. Its effect is part of the 30-sample offset of the extracted
   comparator (1.25 mV sigma at ss_cold).

8.3 CI time on a slow two-core machine
   On a day when the design machine ran 2.2 times slower, ``.ci/run`` on
   two of its cores took 79.1 minutes, and a machine twice slower still
   would take about 160, over CI's 120 (section 7.5). The eight staircase
   transients, a quarter hour each on eight cores that day, are most of
   it. ``signoff/pending`` lists it as ci:two_core, which CI prints.
