.. ============================================================================
.. tester_procedure.rst    Production weight calibration, the procedure to build
.. ============================================================================

Tester procedure
================

1. Purpose
----------

Every column converter carries its own capacitor mismatch, and there is no
trim. The production tester therefore measures the true weights of each
column from the raw decisions of test mode and keeps them for the perfusion
processing. The procedure is written in Python with numpy and is not built
yet, so this page holds the rules that it must follow.

2. Weight solve
---------------

The tester drives a slow ramp from below vrefn to above vrefp on the column,
averaged over several sweeps, with the converter in test mode. Every other
conversion forces the decision before 32r to 0, so that the redundant weight
is exercised. Forced conversions whose lower bits saturate are dropped.

The weights follow from W = (A^T A)^-1 A^T D, where each row of A holds the
eleven raw decisions of one pattern and a column of ones for the offset. The
weights are expressed in input-referred LSB (C_i x 1024 / C_sampled).

Each row of D must be the ramp value at the lower transition of its raw
pattern, which equals the pattern's weight sum. Every ramp sample must not be
used as D. Within one pattern the samples spread evenly over the pattern's
own bin, so a fit on all of them returns the mean of that bin and assigns
half of the next weight to the last bit, whatever its true value. With a
2 LSB weight of 2.00 and a 1 LSB weight of 0.84, the fit on every sample
returns 1.00, an error of 0.16 LSB.

3. Tests that must come with it
-------------------------------

The following cases are required of the procedure's own tests.

- A synthetic converter with known weights is solved within 0.1 LSB on every
  bit, and fails on the redundant bit when the forced conversions are left
  out.
- A 1 LSB weight of 0.8 is injected and returned within 0.1 LSB.
- Without the column of ones, an offset of a few LSB moves every weight; the
  test shows the error with and without it.
- A missing or garbled raw record fails with a clear message.

4. Noise
--------

Noise is measured from histograms of repeated conversions at held inputs
stepped across one code in 1/16 LSB steps, by fitting the transition. A
single held input cannot measure it, because mid-code the histogram reads
about 0.035 LSB for a true 0.15 LSB and on an edge about 0.5 LSB. The tests
return known sigmas of 0.15 and 0.3 LSB within 10 % and catch a factor of 2.
