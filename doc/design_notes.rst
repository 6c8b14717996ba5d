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
   simulated time point, and runs with reltol = 1e-5 because the default
   left 0.04 to 0.07 LSB of numerical error.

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
   every bottom plate is on vrefn. The tracking bench checks this change of
   column at ss_cold to 0.005 LSB, and the staircase converts column 0 at
   1.5 V just before its 0.3 V level.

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

4.4 Simulation options of the staircase
   Without a maximum step, ngspice took the 0.1 ns print step as its
   maximum and spent 10,000 points on each microsecond. The transient now
   uses a 5 ns maximum step and lets the edges set the step, and device
   bypass skips transistors whose terminals have not moved, for the same
   codes about 20 % faster.

5. Open
-------

5.1 DAC mismatch above its share of the staircase budget
   The plan gives DAC mismatch 0.25 LSB at 3 sigma of the 1 LSB staircase
   row. The kit's MIM mismatch on a 1 x 1 um unit gives 0.59 % per unit, so
   the 512 LSB bank has a sigma of 0.21 fF, 0.16 LSB (``review/m5_dac_spread``),
   and about 0.46 LSB at 3 sigma on its own. One of the five fixed-seed
   samples of the staircase reads 1.0006 LSB from its best-fit line, with its
   largest error at the 0.3 V level. The array cannot grow, because it is
   already 1.82 pF at cap high against 2 pF. The row stays pending until the
   corners and mismatch are closed.

5.2 Staircase run time at the edge of its budget
   The plan allows up to 8 minutes for one staircase transient on one core.
   After the drivers were slimmed and device bypass was turned on, the
   transient took 6.7 to 8.8 minutes on one core in the runs of this
   revision, so the budget is not held in every run. About 250 time points
   are spent on each decision, most of them on the 32 sequential stage
   edges of the race and the reset, and each point costs about 4 ms for the
   core's 380 transistors.
