.. ============================================================================
.. tester_procedure.rst    Production weight solve, DNL and noise
.. ============================================================================

Tester procedure
================

Every column converter carries its own capacitor mismatch, and there is no
trim. The production tester puts the converter in test mode, records the
eleven raw decisions of every conversion on one held column, and solves the
true weights by least squares. It then measures DNL by code density before
and after calibration, and the input-referred noise from repeated
conversions at held inputs. The weights and the offset are kept for the
perfusion processing. The procedure is the Python module ``saflo.tester``
(numpy only), and it is tested on a synthetic SAR converter with known
weights, Gaussian noise at every decision and the forced conversions of
test mode.

1. Scale and decisions
----------------------

All figures are in input LSB, 1 LSB = 1.2 V / 1024 = 1.171875 mV. An input
vin sits at x = (vin - 0.3 V) / LSB + 16, so vrefn is 16 and vrefp is 1040.
A weight is W_i = C_i x 1024 / C_sampled, and a conversion with weights W
and offset o returns the pattern whose input interval holds x. The lower
edge of that interval is exactly o + sum(W_i d_i), while the upper edge is
not a weight sum.

The decisions are listed below in time order.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 64

   * - Decision
     - Name
     - Nominal (LSB)
     - Note
   * - 1 to 4
     - 512 to 64
     - 512, 256, 128, 64
     -
   * - 5
     - 32
     - 32
     - Forced to 0 in every other test-mode conversion
   * - 6
     - 32r
     - 32
     - Redundant step
   * - 7 to 11
     - 16 to 1
     - 16, 8, 4, 2, 1
     -

The nominal code is the plain sum of the nominal weights whose decision is
1, and it runs from 0 to 1055.

2. Measurement
--------------

The column is held and test mode is entered. The first conversion in test
mode is a normal one, and the conversions then alternate between normal and
forced. A forced conversion has its 32 decision at 0 whatever the
comparator says, so that the redundant weight is exercised over the whole
range and not only in the top codes.

The tester drives a slow ramp from 0.29 V to 1.51 V, below vrefn to above
vrefp, over several sweeps. Each sweep is started a fraction of a step later
than the last, so that the sweeps interleave. A sweep has an odd number of
steps, so that the kinds swap from one sweep to the next and every step
gets both kinds; with an even number every sweep puts its normal
conversions on the same steps, a step below the forced ones. The solve
needs at least 32 conversions of each kind per LSB and refuses a faster
ramp, because its refusal rules (section 4.7) need the noise of the
transition estimates well below them. It admits input noise of up to
0.3 LSB. The tests use 4 sweeps of 16 conversions per LSB, 32 of each kind
per LSB, and the calibration bench 4 sweeps of 32, 64 of each kind.

For noise the tester holds the input at levels stepped across one code in
1/16 LSB steps, from half an LSB below the code's lower transition to half an
LSB above its upper one (33 levels), with many conversions at each.

3. Raw record
-------------

The record holds one conversion per line, in conversion order, starting
with the first conversion after test mode was entered::

    conversion 17 vin 0.37207031 code 77 raw 00010001101

The fields are as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Field
     - Content
   * - conversion
     - Conversion number, one more than on the line before
   * - vin
     - Column voltage applied, in volts
   * - code
     - Nominal code that the logic output
   * - raw
     - The eleven decisions as 0 and 1 in time order, the 512 first

Empty lines and lines that start with ``#`` are skipped. The position of a
line among the conversions sets its kind, the first being normal. The
record is refused with a message that names the file and the line or the
conversion when any of the following holds.

- The file is missing, or it holds no conversion.
- A line does not read as the four keywords with their values, the number
  or code is not an integer, or vin is not a finite number.
- The raw field does not hold exactly eleven characters, each 0 or 1.
- A conversion number does not follow the one before by one.
- A code differs from the nominal sum of its raw decisions.
- A conversion in a forced position shows 1 in its 32 decision. A logic
  that never forces is caught here.

4. Weight solve
---------------

4.1 Conversions kept
   Forced conversions whose six decisions after the forced one (32r to 1)
   are all 1 are dropped. Their input lay above what those decisions can
   reach, so their pattern does not resolve it.

4.2 Lower transition of a pattern
   The kept conversions are grouped by raw pattern and by kind, because the
   same pattern covers a different interval in a normal and in a forced
   conversion. For each group the mean input m of its hits, its hit count
   n and the density d of conversions of the same kind within 4 LSB of m
   are taken. The density counts every conversion of that kind, the
   dropped ones included, since it describes the ramp and not the
   converter: a count of the kept ones alone sees a hole 1 LSB wide below
   every multiple of 64 and above the top forced pattern, reads a slower
   ramp there and widens the patterns beside it (0.09 LSB of error near a
   multiple of 64, up to 0.68 LSB at the top forced pattern). It is read
   as the number of intervals between the first and the last input in the
   window over their span, which an even ramp gives exactly whatever the
   window's phase. The hits spread evenly over the interval, so the
   interval is n / d wide and its lower transition is m - n / (2 d). Comparator noise
   blurs both edges of the interval with the same Gaussian, which leaves
   the expected count and the expected mean unchanged, so the estimate is
   unbiased. An edge set by the nearer of two equal thresholds (the 32 and
   the 32r of a normal conversion) has a narrower spread, which by the same
   reasoning leaves a bias of about sigma^2 / (2 pi) LSB, or 0.01 LSB at
   0.25 LSB of noise.

4.3 Patterns dropped
   A group is dropped when its hits come within 1 LSB of either end of the
   ramp, when its 4 LSB density window leaves the ramp, or when its width
   n / d is below 0.5 LSB. The last rule removes the patterns that only
   noise reaches and the narrow slivers that mismatch leaves, whose edges
   overlap within the noise. The ramp is refused as too fast when the
   density of a kept group falls more than one conversion of its window
   below 32 per LSB; the message gives that density and the kind's density
   over the whole ramp.

4.4 Least squares
   Each kept group gives a row of A, its eleven decisions and a 1 for the
   offset, and its lower transition is the row of D. The solution is
   W = (A^T A)^-1 A^T D, computed with a least-squares solver so that A^T A
   is never formed. A rank below twelve is refused with the names of the
   decisions that never change across the kept rows.

4.5 Why D is the lower transition
   A fit on every ramp sample, with the sample's input as D, returns the
   middle of each pattern's interval instead of its lower edge. It then
   gives the last bit half of the next weight, whatever its true value.
   With a 2 LSB weight of 2.00 and a 1 LSB weight of 0.84 that fit returns
   1.000, while the solve on lower transitions returns 0.842.

4.6 Why the column of ones
   Without it, the converter's offset is shared out over the weights. With
   3 LSB of offset every weight moves by 0.50 to 0.60 LSB, while with the
   column of ones no weight is more than 0.012 LSB off and the offset is
   returned as 3.002 LSB.

4.7 Refusal
   A solve whose weights do not explain the record, or that leave a gap
   no code table can close, is refused with its reason
   (``tester.Refusal``). A refusal is a result: the record has no solved
   weights and no calibrated codes. The rules, in input LSB and in steps
   (the sum of the weights over 1055), are these.

   - A kept pattern's lower transition more than 0.5 LSB from where the
     weights put it. Such an error moves a calibrated code edge by the DNL
     limit on its own. The transitions of a converter that the weights
     describe scatter about the fit by sqrt(sigma / (d sqrt(pi))) LSB rms,
     for noise sigma and d conversions of a kind per LSB: 0.073 LSB at
     32 of each kind and 0.3 LSB of noise, so the limit is 6.8 times that.
     Over 40 seeded records at that ramp and noise the largest was
     0.386 LSB.
   - The kept patterns of one kind that share their first three or their
     last three decisions lying more than 0.05 LSB off on average, half
     the weight-match limit. Least squares leaves the residuals
     uncorrelated with every decision on its own, so an error that a
     weight can take up never shows here, while one that hangs on a
     combination of decisions does, in every member of the class: a
     comparator that leans 0.1 LSB towards its last decision moves the
     solved 2 LSB weight by 0.1 LSB and a class by 0.12 LSB, while no
     pattern lies more than 0.4 LSB off. Classes of fewer than 32 patterns
     are left out. Over those 40 records the largest class mean was
     0.019 LSB.
   - A pattern of the solved transfer within the span more than 1.5 steps
     wide. No code holds less than a whole pattern, so that excess is DNL
     that calibration cannot remove. A bit that outweighs the bits after it
     by more than a step makes such a pattern below its threshold. The bits
     after 32r have no redundancy, and the 16 LSB bit of about half of the
     calibration samples is a few hundredths over the bits after it, which
     this rule leaves alone.
   - A rank below full (section 4.4).

   On the 200 ramp records of the calibration bench in the CI run of
   commit c5c6395 the first rule read at most 0.208 LSB, the second
   0.012 LSB and the third a gap of 0.082 steps.

5. Calibrated output
--------------------

The calibrated value of a conversion is o + sum(W_i d_i) with the solved
weights and offset. It is the lower transition of the conversion's pattern,
in input LSB, and it is what the perfusion processing uses.

The calibrated code is the value brought back to a 10-bit code for DNL. All
patterns that a noiseless conversion with the solved weights reaches are
listed with their intervals in rising order, and a code is a run of whole
patterns. Over the patterns of the 0.3 V to 1.5 V span (those whose
interval has its middle there) the runs are chosen to minimise the largest
error of a code's width against one step of the converter (the sum of the
weights over 1055), and then the sum of the squared errors, with the number
of codes free. Two passes of dynamic programming find them: the first the
least largest error, the second the least sum of squares among the runs
that keep within it. Wherever the nominal codes rise over the span they are
one such choice, so the calibrated codes are never worse than the nominal
code on the solved transfer. The claim is for the solved transfer: the
DNL measured on a ramp also holds the count noise of its hits, about
0.06 LSB rms a code at 64 hits. The transfer's end patterns, bounded by the
offset and by the full sum, are several steps wide; taken into the choice
they would set its largest error alone and leave every inner choice tied,
so outside the span the patterns are grouped in turn outward from it, each
joining the code being built while that brings the code closer to a step,
which only numbers the codes there. That greedy grouping served the whole
transfer up to commit 08431ef. The codes are numbered on the nominal
code's scale. A pattern that the table lacks (one that only noise
reaches, or a forced conversion's) takes the code of the pattern whose
interval holds the middle of its own interval, half a step above its
calibrated value. Its lower edge alone falls into the code below wherever
the solved weights place it slightly low.

The value is not simply rounded. Rounding returns the nominal code wherever
the weight errors are below half a step, and where the value sits near a
half step the mismatch of the 2 and the 1 rounds neighbouring patterns
apart. With 0.5 LSB of error on the 512, a 2 of 2.04 and a 1 of 0.98,
rounding leaves more than 100 missing codes, while the table leaves none
and stays within 0.5 LSB.

6. DNL
------

DNL is taken by code density on the normal conversions of the ramp, over
codes 16 to 1039 (0.3 V to 1.5 V). The calibration bench takes the
calibrated DNL over the calibrated codes that the ramp reads at 0.3 V and
just below 1.5 V, which are 16 and 1039 on a converter that skips no code.
On one that does, the table numbers fewer codes and a skipped range shows
as one wide code. The DNL of a code is its hit count over
the mean count of the range, less 1, so a gain error gives no DNL. The
ramp must run past both ends of the range, and a record whose codes do not
reach beyond them is refused. The largest DNL is the one of largest
magnitude, reported with its sign and code. It is taken on the nominal code
before calibration and on the calibrated code after.

Noise makes the hit count of every code random, so the DNL floor falls only
as the square root of the hits per code. The command line prints the hits
per code beside the figure.

7. Noise
--------

At every held level the fraction of conversions whose code is at least c is
taken for each code edge c. An edge is fitted when its fraction crosses
one half inside the levels. The fit is the maximum-likelihood Gaussian CDF,
P = Phi((x - T) / sigma), on the binomial counts. The sigmas of the fitted
edges are averaged, each weighted by the inverse of its variance.

A single held input cannot measure the noise, because mid-code almost
every conversion returns the same code and on an edge the spread is set by
the edge position. The procedure refuses fewer than 8 levels, fewer than 50
conversions at a level, levels with no edge inside them, and an edge
sharper than the step (fewer than two levels between all-low and all-high).
Each edge is treated as one comparator decision, which holds while the
noise is well below one LSB, so that the neighbouring edges do not overlap.

8. Use
------

The command ``python3 -m saflo.tester RECORD [--noise RECORD]`` reads a ramp
record and, if given, a record of held levels, of which only the normal
conversions are used. It prints the solved weights beside the nominal ones
and the lines ``offset_lsb``, ``dnl_raw_lsb``, ``dnl_calibrated_lsb`` and
``noise_lsb``. A refused solve (section 4.7) prints ``refused:`` with the
reason in place of the weights, the offset and the calibrated DNL, and ends
with status 2. A refused record or measurement ends it with status 1 and
the reason on standard error.

The module's functions are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Function
     - Returns
   * - ``read_record(path)``
     - vin, code, raw (N x 11) and the forced mask, or ``RecordError``
   * - ``solve_weights(vin, raw, forced)``
     - The eleven weights and the offset, in input LSB, or ``Refusal``
   * - ``check_solution(transitions, weights, offset)``
     - Nothing, or ``Refusal`` with the rule and the pattern or class
   * - ``lower_transitions(vin, raw, forced)``
     - Rows of A, the lower transitions and the hit counts of the kept groups
   * - ``least_squares(rows, targets, offset=True)``
     - Weights and offset from A and D
   * - ``calibrated_value(raw, weights, offset)``
     - Calibrated value of each conversion, in input LSB
   * - ``calibrated_code(raw, weights, offset)``
     - Calibrated code of each conversion
   * - ``code_table(weights, offset)``
     - Patterns of the solved transfer, their codes and lower edges
   * - ``code_widths(labels, widths)``
     - Width of every code from the widths of its patterns
   * - ``code_density_dnl(codes, first, last)``
     - DNL of every code from first to last
   * - ``largest_dnl(dnl, first)``
     - Code and signed value of the largest DNL
   * - ``noise_sigma(vin, codes)``
     - Input-referred noise in LSB

A measurement that cannot be made raises ``MeasurementError`` with the
reason, and a refused solve its subclass ``Refusal``.

9. Test results
---------------

The tests run on the synthetic converter with fixed seeds. The weights
carry mismatch of 0.3 LSB rms on the 512, scaled with the square root of
the capacitance, or a fixed set with 0.35 LSB on the 512, and the offset is
1.3 LSB unless stated. The figures measured by ``tests/test_tester.py`` are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Case
     - Result
     - Limit
   * - Known weights, 0.25 LSB noise, four weight sets
     - 0.0053 to 0.0085 LSB worst bit
     - 0.1 LSB
   * - Known weights, 0.3 LSB noise
     - 0.0089 LSB worst bit
     - 0.1 LSB
   * - 1 LSB weight of 0.8
     - 0.804 LSB
     - 0.1 LSB
   * - Offset of 3 LSB, with the column of ones
     - 0.012 LSB worst bit
     - 0.1 LSB
   * - Offset of 3 LSB, without it
     - 0.50 to 0.60 LSB on every bit
     - above 0.3 LSB
   * - 2.00 and 0.84 pair, D on every ramp sample
     - 1.000 LSB
     - 1.00 +/- 0.05
   * - 2.00 and 0.84 pair, D at lower transitions
     - 0.842 LSB
     - 0.1 LSB
   * - 32r without forced conversions, ramp to 1.51 V
     - 0.008 LSB off
     - above 0.1 LSB (miss)
   * - 32r, ramp to 1.48 V, without forced conversions
     - refused, 32r never changes
     - refused
   * - 32r, ramp to 1.48 V, with them
     - 0.008 LSB off
     - 0.1 LSB
   * - Noise of 0.15 and 0.3 LSB
     - 0.1499 and 0.2995 LSB
     - 10 %
   * - Forced patterns beside the dropped ones, noiseless: below each
       multiple of 64 and the top forced pattern
     - 0.005 LSB (nominal weights), 0.023 LSB (fixed set)
     - 0.02 and 0.03 LSB
   * - Slowest admitted ramp, 32 of each kind per LSB, noiseless
     - density read 31.94, weights 0.0006 LSB worst bit
     - 32 +/- 0.13, 0.03 LSB
   * - Ramp of 24 of each kind per LSB
     - refused, 24.00 where sparsest and over the whole ramp
     - refused
   * - 2 and 4 LSB weights of 1.8 and 2.6; every weight 2 LSB high
     - refused, gaps of 2.597 and 2.930 steps
     - refused
   * - Comparator leaning 0.1 and 0.2 LSB towards its last decision
     - refused, a class 0.128 LSB off; a pattern 0.563 LSB off
     - refused
   * - One transition moved by 0.8 LSB either way
     - refused
     - refused
   * - 512 bank one unit short; 16 bit 0.05 LSB over the bits after it;
       seed 187 as injected, 0.19 LSB of noise
     - 0.0039, 0.0042 and 0.0051 LSB worst bit
     - 0.03 LSB
   * - Seed 187's solved transfer: largest code-width error
     - nominal 0.504, calibrated 0.498, greedy 0.498
     - calibrated at most nominal; greedy above nominal (miss)
   * - A 0.6 code before a code of two 0.5 patterns
     - nominal 0.4, greedy 0.5, calibrated 0.4
     - greedy above nominal, calibrated at most nominal
   * - Ten drawn converters, 0.6 LSB rms on the 512, offset 0.7 LSB
     - nominal 0.308 to 1.0, calibrated 0.308 to 0.498, never above
     - calibrated at most nominal
   * - 512 bank one unit short, code widths and ramp DNL
     - nominal 1.0 (code 511 missing), calibrated 0.0009; DNL -1.0 before,
       0.0 after
     - below 0.002; below 0.05 LSB

The case without forced conversions is a listed miss. With the ramp up to
1.51 V the normal conversions set 32r in the codes from 1024 up, and those
patterns alone give the redundant weight to 0.008 LSB, so the 0.2 LSB error
of the design review (finding R6) does not appear in this model. The forced
conversions are still needed when the ramp does not reach code 1024, as the
1.48 V cases show.

The case of seed 187 that should show the greedy grouping worse than the
nominal code is a second listed miss. On that sample's solved transfer code
511 is 0.496 steps wide and the greedy merge with code 512 is 1.498 steps
wide, so the greedy grouping is 0.006 better than the nominal code there,
and the calibrated codes take the same merge. The measured DNL of the CI
run of c5c6395 (-0.39 LSB raw, +0.56 LSB calibrated) holds the ramp's count
noise on top of that transfer. The constructed case of a 0.6 code before a
split code shows the difference between the two groupings. The whole test
file runs in about 3 s.
