.. ============================================================================
.. datasheet.rst    SAFLO column converter datasheet
.. ============================================================================

SAFLO column converter
======================

1. Description
--------------

SAFLO is the column converter of a skin-worn laser Doppler perfusion imager.
It is a single-ended 10-bit successive-approximation ADC with one redundant
step, built in SKY130 on a 1.8 V supply. One converter serves 16 pixel
columns at 640 kS/s, so every column is sampled at 40 kS/s. The input spans
0.3 V to 1.5 V between the references, and 1 LSB is 1.1719 mV.

The selected column passes a 16:1 low-Vt transmission-gate mux and is sampled
on the bottom plates of a binary-weighted array of cap_mim_m3_1 units while
the top plate is held at vcm = 0.9 V. The DAC weights are 512, 256, 128, 64,
32, 32r, 16, 8, 4, 2 and 1 LSB, where 32r is a redundant step that never
samples the input, so 0.3 V reads code 16, 1.5 V reads code 1040 and 16
codes of over-range lie at each end. Every decision is made by a time-domain
noise-averaging comparator. Two delay lines of eight stages race a clock
edge, each stage starved by its own input transistor and loaded by 15 fF,
and an SR-latch arbiter reports which line finished first. Line P sees the
top plate and line N sees vcm, so the race averages the input over the whole
line delay instead of sampling it once. The SAR logic sequences the
conversion, forms the result from nominal weights and, in test mode,
streams every raw decision so that the tester can solve each column's true
weights.

The block diagram is shown below.

::

    col[15:0] --->+---------+ bus +---------------+ vs  +-------------------+ top +--------------+
                  | colmux  +---->| sample_switch +---->| dac_switch x11    +---->|  comparator  |
                  | 16 TG   |     | input TG      |     | dac_redundant     |     | line P (top) |--> cmp, rdy
                  +----^----+     | top TG - vcm  +-----+ cdac_array        |     | line N (vcm) |
                       | sel      +------^--------+     +--------^----------+     | arbiter      |
                       |                 | trk, top_reset        | dac[10:0]     +------^-------+
                  +----+-----------------+-----------------------+--------------------+--+
                  | saflo_sar: sequencer, SAR register, nominal-weight code, raw stream   |<-- clk, rst_n,
                  +-----------------------------------------------------------------------+    test_mode, col_hold, col_addr

The IP contains no feedback amplifier and no self-biased block. The delay
lines, the arbiter, the switches and the DAC drivers are switched CMOS, and
vrefp, vrefn and vcm come from the chip around the converter.

2. Pins
-------

The converter has the pins in the following table. Supplies are 1.8 V
+/- 10 %.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - col[15:0]
     - analog in
     - Pixel column lines, 0.3 V to 1.5 V, each biased by its pixel's own
       10 uA sink
   * - vrefp, vrefn
     - analog in
     - 1.5 V and 0.3 V references (section 5)
   * - vcm
     - analog in
     - 0.9 V top-plate and comparator reference
   * - vdda, vssa
     - supply
     - Analog supply and ground
   * - vddd, vssd
     - supply
     - Logic supply and ground
   * - clk
     - in
     - 10.24 MHz conversion clock
   * - rst_n
     - in
     - Asynchronous reset, active low, released synchronously
   * - test_mode
     - in
     - 1 streams the raw decisions and forces calibration conversions
       (section 6)
   * - col_hold, col_addr[3:0]
     - in
     - 1 converts col_addr every time, 0 scans columns 0 to 15
   * - code[10:0]
     - out
     - Sum of the nominal weights, 0 to 1055
   * - code_col[3:0], code_valid
     - out
     - Column of the result, and a one-cycle strobe
   * - raw_bit, raw_frame
     - out
     - Test mode: one decision per cycle, raw_frame high with the first

The analog core ``saflo_core`` and the logic meet at ``sel[15:0]``, ``trk``,
``top_reset``, ``dac[10:0]``, ``cmp_clk``, ``cmp`` and ``rdy``.

3. Conversion timing
--------------------

A conversion takes 16 cycles of 97.66 ns, 5 to track and 11 to decide, as
the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Cycle
     - Rising edge
     - Falling edge
   * - c0
     - Decision 11 latched, ``dac`` cleared, next column selected,
       ``top_reset`` rises
     - ``trk`` rises
   * - c1
     - ``code``, ``code_col`` and ``code_valid`` updated, ``top_reset``
       falls
     - Track
   * - c2 to c4
     - Track
     - Track
   * - c5
     - ``trk`` falls (sampling instant), bit 10 tested
     - ``cmp_clk`` rises: decision 1
   * - c6 to c15
     - Decision latched, ``cmp_clk`` falls, next bit tested
     - ``cmp_clk`` rises: decisions 2 to 11

Each decision has half a cycle (48.8 ns) for the DAC to settle while the
comparator resets, and half a cycle to decide. ``cmp`` is sampled on the edge
at which ``cmp_clk`` falls, and the arbiter holds it for at least 15.0 ns
after that edge at ss_cold. ``top_reset`` closes the top-plate switch while
every bottom plate sits on vrefn, so the array is cleared before it tracks
the next column. ``test_mode``, ``col_hold`` and ``col_addr`` are registered at
c0 and act from the next conversion. Reset parks the sequencer in c1, so the
first conversion after reset converts column 0 in normal mode whatever
``col_hold`` and ``test_mode`` say, and the first code is strobed after it has
finished.

4. Electrical characteristics
-----------------------------

Every figure in this section comes from ``signoff run signoff/saflo.toml``,
``signoff run signoff/comparator.toml`` and ``signoff run
signoff/cdac_array.toml`` in the CI run of commit 8543cd3, whose logs lie in
``build/signoff``. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors low), with the pixel supply at 3.3, 3.0 and 3.6 V.
The comparator and the capacitor array are simulated from their extracted
layouts (capacitance only) in every bench, and the other analog blocks from
their schematics with estimated wire loads. A figure marked "extracted
core" comes from that netlist. Staircase transients run at reltol 1e-4 and
chgtol 1e-13 with device bypass off and KLU, a setting shown converged on
the drawn array (design notes, sections 5.1 and 5.4).

4.1 Conversion
   The rows of the specification on the whole converter are listed in the
   following table.

   .. list-table::
      :header-rows: 1
      :widths: 30 10 14 22 12 12

      * - Parameter
        - Limit
        - Typical (tt)
        - Worst
        - From
        - Bench
      * - Staircase of 8 levels, 0.3 V to 1.5 V, error from the best-fit line
          (convert_tt, staircase)
        - 1 LSB
        - 0.49 LSB
        - 0.49 LSB at tt and ff_hot
        - extracted core
        - staircase
      * - The same with fixed-seed mismatch, 5 samples at tt
          (staircase_mismatch)
        - 1 LSB
        - 
        - 0.33 to 0.59 LSB
        - extracted core
        - staircase
      * - Offset at the 0.3 V end, untrimmed (stretch)
        - none
        - -0.39 mV
        - -1.85 to +0.76 mV over corners and samples
        - extracted core
        - staircase
      * - Power at 640 kS/s, live column sink included, logic excluded
        - 100 uW
        - 65.7 uW
        - tt only
        - extracted core
        - staircase
      * - Tracking error after a 1.5 V to 0.3 V column change (own row
          column_change)
        - 0.25 LSB
        - 
        - 0.0013 LSB at ss_cold
        - schematic with extracted array
        - tracking
      * - The same at ff, 85 C, 1.62 V (own row column_change_low_supply)
        - 0.1 LSB
        - 
        - 0.035 LSB
        - schematic with extracted array
        - tracking

   The offset is printed at every corner and gates nothing. The power
   counts vdda, vrefp, vrefn, vcm and the live pixel's supply over its own
   conversion, and the synthesized logic is excluded. Figure 1 shows the
   staircase error at the three corners.

   .. figure:: plots/staircase_error.png

      Figure 1. Staircase error from the best-fit line at tt, ss_cold and
      ff_hot (extracted core, bench staircase).

4.2 Comparator
   The comparator's rows are listed in the following table. Its noise is an
   estimate from .noise, because ngspice devices are silent in a
   transient: the input-referred density of the evaluating stage's
   discharge path, integrated from 156 Hz to 1/(2 T_d), plus the sense
   inverters' and the arbiter's timing noise referred through dT/dVin, for
   both lines.

   .. list-table::
      :header-rows: 1
      :widths: 30 10 14 22 12 12

      * - Parameter
        - Limit
        - Typical (tt)
        - Worst
        - From
        - Bench
      * - Input noise (comparator_noise)
        - 500 uV
        - 217 uV
        - 256 uV at ff_hot
        - extracted
        - comparator_noise
      * - Valid decision with 0.3 mV about each sample's own threshold,
          30 samples at ss_cold (arbiter_decision)
        - 40 ns
        - 
        - 21.8 to 22.3 ns
        - extracted
        - arbiter
      * - clk to the later line end at 0.3 mV (own row line_delay)
        - 30 ns
        - 16.8 ns
        - 21.2 ns at ss_cold
        - extracted
        - comparator_line

   Over the 30 arbiter samples at ss_cold the offset of the comparator alone
   is 1.25 mV sigma, and ``cmp`` is held for at least 15.0 ns after
   ``cmp_clk`` falls. Figure 2 shows the noise and the decision time at the
   three corners.

   .. figure:: plots/comparator_corners.png

      Figure 2. Comparator noise estimate and decision time at 0.3 mV
      (extracted layout, benches comparator_noise and comparator_line).

4.3 Model and calibration
   The rows judged on the real-number model are listed in the following
   table. The model (``model/saflo_core_model.sv``) computes the top plate
   from the sampled charge, the bank capacitances and the top plate's
   parasitic, and decides with an offset and Gaussian noise from a seeded
   generator. It runs under the unchanged SAR logic in Verilator.

   .. list-table::
      :header-rows: 1
      :widths: 30 10 14 22 12 12

      * - Parameter
        - Limit
        - Typical (tt)
        - Worst
        - From
        - Bench
      * - Model against transistors, distance of the model's unquantized code
          from each transistor code's bin (model_agreement)
        - 0.5 LSB
        - 0.000 LSB
        - 0.035 LSB at ff_hot
        - model and extracted core
        - staircase
      * - Model against transistors before quantisation: the model's
          unquantized code against the transistors' residue code plus their
          comparator's threshold, worst level (own row model_continuous)
        - 0.1 LSB
        - 0.019 LSB
        - 0.032 LSB at ss_cold
        - model and extracted core
        - staircase
      * - Share of 200 samples at ss_cold with DNL within 0.5 LSB after
          calibration (calibrated_dnl_yield)
        - 95 %
        - 
        - 97.0 %
        - model
        - calibration
      * - Solved against injected weights, worst bit over 200 samples
          (weight_match)
        - 0.1 LSB
        - 
        - 0.0060 LSB
        - model
        - calibration
      * - Share with DNL within 0.5 LSB before calibration (raw_dnl_yield,
          stretch)
        - 90 %
        - 
        - 97.0 %
        - model
        - calibration

   In the staircase the model takes its bank capacitances and top-plate
   parasitic from a small-signal run of the whole core at the same corner
   (``benches/array_weights.sp``), and its offset, decision time and hold
   from a core-level bisection of the MSB trip point with the array
   floating, the top-plate switch and its sampling edge, and vcm through
   100 Ohm (``benches/core_offset.sp``, gear at reltol 3e-6 with bypass off,
   shown converged against 3e-7 by ``make review-core-offset-convergence``).
   These runs are made beside the transient and never use it. The trip
   points are -0.307, -0.971 and +1.031 mV at tt, ss_cold and ff_hot. Of
   these, -0.098, -0.075 and -0.128 mV come from the drawn array's own MSB
   ratio, which the model's capacitances already carry, so the model's
   offset is the rest: -0.209, -0.896 and +1.159 mV. The mismatch samples
   skip the core-level run and the model, since the row is judged at the
   nominal corners. In the CI run the model took 0.36 to 0.84 ms a
   conversion, process start included, against 31.8 to 32.4 s for the
   transistors, with sixteen runs sharing the eight cores. At ff_hot the
   transistors read 1038 at the 1.5 V level, where the model's
   unquantized code is 1039.035. The transistors' own residues put that
   level within 0.013 LSB of the last decision's threshold (design notes,
   section 5.4), and the model applies the trip point of the first
   decision to every decision, so it misses the threshold there by
   0.035 LSB.

   model_agreement alone would pass a model whose gain is 0.7 LSB off over
   the span, since every level would still lie within 0.45 LSB of its
   code's bin. model_continuous compares the codes before quantisation.
   The transistors' unquantized code of a level is its continuous code
   from the top-plate residues, which holds the pedestal and the array's
   ratios, plus the comparator's own threshold over that level's
   top-plate step per LSB. The threshold is the top plate against vcm
   that the core-level run reads 2 ns before the decision at its trip
   input: +0.301, +0.485 and +0.047 mV at tt, ss_cold and ff_hot. The
   input-referred trip point would count the pedestal a second time
   (design notes, section 6.17). The limit is the 0.1 LSB settling share
   of the 1 LSB staircase budget.

   In the calibration bench each sample's array run drives a unit current
   into the top plate of the extracted array, with its own mismatch draw for
   every unit, the comparator input and the top-plate switch on the top
   plate, and every bottom plate at AC ground on its own source. By
   reciprocity each source's current is that plate's transfer, which gives
   the injected weights. The absolute scale comes from the 512 bank's
   charge into the top plate held at vcm, because its source also charges
   the bank's tracks. The comparator noise comes from the
   discharge-path term of the .noise estimate alone, which carries all but
   1 % of its power (182.8 against 183.7 uV at ss_cold), over the band of a
   line-delay transient in the same deck. The model converts a ramp of
   137,220 conversions in test mode, 64 normal hits a code, and the tester
   procedure (section 6) solves the weights and measures both DNLs and
   INLs. The same sample then converts the sine of section 4.5. The
   noise that the tester measures was 0.179 to 0.204 LSB against 0.188 to
   0.190 LSB injected (comparator and kT/C, referred to the input). A sample
   took 3.0 to 5.1 s in CI, where sixteen runs shared the eight cores.
   Figure 3 shows the DNL before and after calibration.

   Both DNL yields are 97.0 %, six samples failing each row. The drawn
   array's own weights are off by up to 0.08 LSB at ss_cold (512 LSB
   bank), and that error adds to each sample's mismatch at the transitions
   of the largest banks. In the worst sample (seed 52) the 512 LSB bank
   weighs 511.76 LSB and the 256 LSB bank 256.20 LSB, and the largest DNL
   is 0.56 LSB before and after calibration. The calibration changed the
   largest DNL in 60 of the 200 samples, lowering it in 59. It brought
   seed 101 from 0.59 to 0.44 LSB and seed 84 from 0.48 to 0.36 LSB. The
   tester refused none of the 200 samples (section 6).

   The calibrated codes are chosen on the solved transfer, and there they
   are never worse than the nominal code wherever the nominal codes rise
   over the span, as they do in every sample. The DNL measured on the ramp
   also holds the count noise of 64 hits a code, about 0.06 LSB rms a
   code, so a measured calibrated DNL can exceed the raw one. It does in
   one sample, seed 187: its 512 LSB bank weighs 511.75 LSB and the bits
   below it 0.25 LSB over their nominal sum, so code 511 is 0.496 steps
   wide on the solved transfer (-0.504) and merged with code 512, the only
   other choice, 1.498 steps (+0.498). The calibrated codes take the
   merge, the narrower error by 0.006, and the ramp reads 0.42 LSB raw and
   0.53 LSB calibrated. The sample is at the limit either way, and with
   the even ramp of commit c5c6395 it read -0.39 and +0.56 LSB.

   At the array's own mismatch, calibration does change codes: in 199 of
   the 200 samples the calibrated code differs from the nominal code on
   some patterns of the span, 24 at the median. It moves code edges that
   lie within half a step either way, so the DNL yields stay equal. To
   show a repair, ``make review-calibration-repair`` runs the same 200
   samples at ss_cold on a copy of the design whose 512 LSB bank has lost
   one of its 256 units, in the schematic and in the layout. The bits
   after that bank add up to 543 LSB, so the redundancy covers the
   shortfall. The review run's figures (model, with each sample's run of
   the extracted array; ``review/results/calibration_repair.txt``, outside
   CI) are listed in the following table. The design's column repeats the
   calibration run of CI with the same seeds. The INL is the end-point INL
   by code density.

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Figure over 200 samples at ss_cold, median / worst
        - Design
        - 512 LSB bank one unit short
      * - DNL within 0.5 LSB, raw / calibrated
        - 97.0 % / 97.0 %
        - 0.0 % / 98.0 %
      * - Largest DNL before calibration
        - 0.359 / 0.594 LSB
        - 1.000 / 1.000 LSB
      * - Largest DNL after calibration
        - 0.344 / 0.562 LSB
        - 0.329 / 0.516 LSB
      * - Largest DNL of the injected weights' noiseless transfer, raw
        - 0.243 / 0.562 LSB
        - 1.000 / 1.000 LSB
      * - Largest INL before calibration
        - 0.311 / 0.547 LSB
        - 1.179 / 1.356 LSB
      * - Largest INL after calibration
        - 0.308 / 0.548 LSB
        - 0.305 / 0.503 LSB
      * - Span patterns whose code calibration changes
        - 24 / 508
        - 518 / 525
      * - Samples refused by the tester
        - 0
        - 0

   On the short bank the nominal code skips a code next to 512 in every
   sample, and calibration renumbers the codes on one side of it. The
   noiseless row is the DNL that the injected weights give with no noise
   and endless hits; the measured DNL lies about 0.1 LSB above it, the
   ramp's count noise at 64 hits a code.

   .. figure:: plots/calibration_dnl.png

      Figure 3. Largest DNL of each of the 200 samples and the envelope over
      codes, before and after calibration (model, bench calibration).

4.4 Logic
   The rows on the SAR logic are listed in the following table.

   .. list-table::
      :header-rows: 1
      :widths: 30 10 14 22 12 12

      * - Parameter
        - Limit
        - Result
        - Conditions
        - From
        - Bench
      * - Failed checks of the bench around the model (logic_bench)
        - 0
        - 0
        - 1,496,184 checks in 5,241 conversions
        - RTL and model
        - logic_bench
      * - Outputs unknown after reset, Icarus (logic_reset)
        - 0
        - 0
        - 
        - RTL
        - logic_reset
      * - Worst setup slack, 5 % derate (setup_slack)
        - 0 ns
        - 1.888 ns
        - slow corner (ss, 100 C, 1.60 V)
        - routed layout
        - flow
      * - Worst hold slack, 5 % derate (hold_slack)
        - 0 ns
        - 0.182 ns
        - fast corner (ff, -40 C, 1.95 V)
        - routed layout
        - flow
      * - Violations after detailed routing (route_violations)
        - 0
        - 0
        -
        - routed layout
        - flow

   The logic goes through the stock OpenROAD flow on sky130hd by
   ``flow/run.sh`` and is timed at the slow and the fast Liberty corner,
   each alone, with a derate of 0.95 early and 1.05 late.

4.5 Dynamic figures
   The sine figures come from ``make review-dynamic`` and ``make
   review-calibration-repair`` (``review/results/dynamic.txt`` and
   ``review/results/calibration_repair.txt``), review runs outside CI, on
   the real-number model with each calibration sample's run of the
   extracted array and its noise. Each converts 4096 conversions of one
   held column at 640 kS/s, a coherent sine of 127 cycles (19.84 kHz) at
   -0.5 dBFS, and takes the spectrum with no window, raw and through the
   sample's calibrated code table. The model's bus follows the column at
   once, so these figures hold the static transfer and the noise, and not
   tracking or the sampling switch's distortion. The figures over the 200
   samples are listed in the following table.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Figure, median / worst
        - ss_cold
        - tt
        - ss_cold, 512 LSB bank one unit short
      * - SNDR raw
        - 59.7 / 59.2 dB
        - 59.1 / 58.5 dB
        - 55.5 / 54.5 dB
      * - SNDR calibrated
        - 59.8 / 59.1 dB
        - 59.1 / 58.5 dB
        - 59.8 / 59.3 dB
      * - ENOB calibrated
        - 9.63 / 9.52 bit
        - 9.52 / 9.43 bit
        - 9.64 / 9.55 bit
      * - SFDR raw
        - 81.5 / 71.0 dB
        - 80.6 / 70.5 dB
        - 60.9 / 59.5 dB
      * - SFDR calibrated
        - 81.7 / 70.0 dB
        - 80.6 / 70.2 dB
        - 81.1 / 70.8 dB
      * - Core power (vdda, references, vcm), extracted core, staircase
        - 21.4 uW
        - 29.8 uW
        - 
      * - Walden figure of merit, P / (2^ENOB fs), median calibrated ENOB
        - 42.1 fJ per step
        - 63.5 fJ per step
        - 

   The figure of merit takes the converter's own power from the staircase
   at the same corner, with the logic and the pixel's supply excluded,
   and the model's ENOB. The converter is noise-limited: the input-referred
   noise of 0.19 LSB rms at ss_cold and 0.24 LSB at tt, beside the
   quantisation's 0.29 LSB, accounts for all but 0.17 dB of the loss from
   an ideal 10-bit converter's 9.92 bits at -0.5 dBFS (design notes,
   section 6.19). At the array's own mismatch calibration changes the
   SNDR by hundredths of a dB. On the short bank the missing code costs
   4.2 dB of SNDR and leaves the largest spur 60.9 dB below the sine at
   the median (the third harmonic in the sample of Figure 5), and
   calibration restores both. The same 200 samples at tt
   have a calibrated DNL yield of 89.5 % and a raw one of 86.0 %; no row
   judges them there (design notes, section 6.20). Figures 4 and 5 show
   the spectra.

   .. figure:: plots/sine_spectrum.png

      Figure 4. Spectrum of the sample with the median calibrated SNDR at
      ss_cold, before and after calibration (model, make review-dynamic).

   .. figure:: plots/sine_repair.png

      Figure 5. The same with the 512 LSB bank one unit short (model, make
      review-calibration-repair).

5. References and common mode
-----------------------------

vrefp, vrefn and vcm come from the chip around the converter. No stability
or start-up condition applies to the IP, which holds no feedback amplifier
and no self-biased block. Each reference must supply the charge of the
following table, taken from the staircase at each corner over its eight
conversions.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Pin and charge per conversion
     - tt
     - ss_cold
     - ff_hot
   * - vrefp, delivered
     - 2.63 pC
     - 2.98 pC
     - 2.33 pC
   * - vrefn, taken back
     - 3.97 pC
     - 4.57 pC
     - 3.48 pC
   * - vcm
     - below 0.01 pC
     - below 0.01 pC
     - below 0.01 pC

About half of that charge goes into the wiring of the drawn array's bottom
plates. With vrefp, vrefn and vcm each fed through 10 kOhm and no decoupling
on the pins, the staircase stays within its row at tt, 0.57 LSB on the drawn
array (at reltol 3e-4, ``review/results/staircase_sources.txt``), but fails
it at ss_cold, where the pins do not settle within the half cycle and the
error follows the charge each code draws. The sign-off transients feed each
pin through 100 Ohm and every row is met, so each pin must see at most
100 Ohm when it is not decoupled.

6. Test mode and tester procedure
---------------------------------

In test mode the logic streams the eleven raw decisions of every
conversion on ``raw_bit``, one a cycle in decision order, with ``raw_frame``
high with the first. Every other conversion of a held column is a forced
one, in which the 32 LSB decision (the one before 32r) is held at 0, so that
the redundant weight is exercised over the whole range. In a scan the
conversions alternate per frame. The first conversion in test mode is a
normal one. ``test_mode`` is registered at c0, so the stream starts with the
conversion after the one in which it was raised, and never with the first
conversion after reset.

The production tester keeps a raw record of one line per conversion and
runs the procedure ``saflo.tester`` (``doc/tester_procedure.rst``). Its steps
are the following.

1. A slow ramp from below 0.3 V to above 1.5 V is driven on one held column
   in several interleaved sweeps.
2. Forced conversions whose decisions after the forced one are all 1 are
   dropped, since their input lay out of their reach.
3. The conversions are grouped by raw pattern and kind. The lower
   transition of each group, its mean input less half the width that its
   hit count gives at the ramp's density of that kind, is the row of D,
   and its decisions with a 1 for the offset are the row of A.
4. The weights and offset follow from W = (A^T A)^-1 A^T D, in input LSB
   (C_i x 1024 / C_sampled).
5. The solve is refused, as a result, when a transition lies more than
   0.5 LSB from the weights' prediction, a class of patterns sharing
   their first or last three decisions more than 0.05 LSB on average, or
   the solved transfer holds a pattern over 1.5 steps wide.
6. DNL is taken by code density on the normal conversions, before
   calibration on the nominal code and after it on the calibrated code
   table, whose code boundaries over the span minimise the largest
   code-width error.
7. Noise is fitted to the code transitions of held inputs stepped across
   one code in 1/16 LSB steps.

The calibration bench runs exactly these steps on the model, with 4 sweeps
of 34,305 steps of 1/32 LSB from code -8 to code 1064 (an odd number, so
that each step gets both kinds of conversion) and 128 conversions at each
of 49 held inputs. A refused sample counts as failing and prints
``refused = 1``.

7. Layout
---------

The comparator is drawn by ``layout/comparator.tcl`` in Magic, with the two
delay lines interleaved stage by stage, the input devices and the 15 fF
loads as matched units, and the arbiter on the axis of symmetry. It passes
the kit's DRC and LVS against its schematic in ``signoff/comparator.toml``,
and covers 3174 um^2. Figure 6 shows it.

.. figure:: plots/comparator_layout.png

   Figure 6. Comparator layout (Magic, from ``make layout``).

The capacitor array is drawn by ``layout/cdac_array.tcl`` in Magic (Figure
7). Its 531 units of 1 x 1 um sit in 19 rows of 29 columns at a pitch of
2.6 um by 3.0 um, inside one ring of dummy units, and cover 6113 um^2 with
the bank collectors. Every bank of two or more units is placed in pairs
symmetric about the centre, with the 2 LSB unit at the centre and the
series pairs of the 1 LSB bank and the termination beside it. The top plate
is metal4 over the units, the bottom-plate tracks run on metal1 under vssa
sheets to the bank collectors on the south side, and the top-plate port is
on the north side, toward the comparator. The unit is painted, because
Magic's device generator stops at 2 x 2 um. The extracted array keeps one
MIM instance per unit (651 with the dummies), so every unit has its own
mismatch draw.

The array's own row in ``signoff/cdac_array.toml`` holds each bank's weight
against nominal in LSB of the sampled capacitance, from a small-signal run
of the extracted layout. The following table gives it with the top-plate
attenuation of the array alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (extracted layout, bench ``cdac_weights``)
     - tt
     - ss_cold
     - ff_hot
   * - Worst bank against nominal, at most 0.25 LSB
     - 0.100 LSB
     - 0.078 LSB
     - 0.132 LSB
   * - Bank of the worst figure
     - 512 LSB
     - 512 LSB
     - 512 LSB
   * - Attenuation of the array alone
     - 0.883
     - 0.900
     - 0.860

The top plate has 151.8 fF of wiring to vssa, and the bottom-plate tracks
about 1.3 pF in all. Magic's antenna check lists no violation on the
array or on the comparator (``make review-antenna``, which first requires a
planted violation to be listed; ``review/results/cdac_array_antenna.txt``
and ``review/results/comparator_antenna.txt``).

.. figure:: plots/cdac_array_layout.png

   Figure 7. Capacitor array layout (Magic, from ``make layout``).

The SAR logic is placed and routed by the stock OpenROAD flow on sky130hd
into 250 standard cells and 4631 um^2 of die at 48 % utilization,
with no routing or antenna violation. The mux, the sampling switches and
the bottom-plate drivers are not drawn yet.
