# ============================================================================
# test_spectrum.py    Dynamic figures against signals of known answer
# ============================================================================

import math

import numpy as np
import pytest

from saflo import spectrum as sp

COUNT  = 4096
CYCLES = 533
LARGE  = 500.0


def sine(amplitude=LARGE, cycles=CYCLES, phase=0.0):
    return sp.sine_input(COUNT, cycles, amplitude, sp.SPAN_CENTRE, phase)


def tone(amplitude, cycles, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(COUNT) / COUNT + phase)


def dbc(level_db):
    return LARGE * 10 ** (level_db / 20)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_coherent_cycles_are_odd_coprime_and_nearest():
    assert sp.coherent_cycles(COUNT, 0.13) == CYCLES
    assert sp.coherent_cycles(COUNT, 0.1) == 409
    assert sp.coherent_cycles(COUNT, 0.25) == 1023
    assert sp.coherent_cycles(COUNT, 0.4999) == 2047

    # 105 shares the factor 5 with 1000
    assert sp.coherent_cycles(1000, 0.106) == 107


def test_sine_input_holds_its_amplitude_centre_and_period():
    x = sp.sine_input(COUNT, CYCLES, 2.0, 0.9, phase=np.pi / 2)
    assert x[0] == pytest.approx(2.9)
    assert np.mean(x) == pytest.approx(0.9)
    assert np.max(x) == pytest.approx(2.9, abs=1e-5)
    assert np.min(x) == pytest.approx(-1.1, abs=1e-5)
    assert np.argmax(np.abs(np.fft.rfft(x - 0.9))) == CYCLES


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, phase", [(507.0, 0.0), (500.0, 1.0), (400.0, 0.3)])
def test_ideal_quantiser_reads_its_sndr(amplitude, phase):
    figures = sp.analyse(np.round(sine(amplitude, phase=phase)), CYCLES)
    expected = 6.02 * 10 + 1.76 + 20 * math.log10(amplitude / 512)
    assert figures.sndr_db == pytest.approx(expected, abs=0.2)
    assert figures.enob == pytest.approx(10 + 20 * math.log10(amplitude / 512) / 6.02, abs=0.04)
    assert figures.amplitude == pytest.approx(amplitude, abs=0.05)


def test_white_noise_reads_its_snr():
    sigma = 2.0
    generator = np.random.default_rng(5)
    codes = sine() + sigma * generator.standard_normal(COUNT)
    figures = sp.analyse(codes, CYCLES, count=COUNT)
    assert figures.snr_db == pytest.approx(10 * math.log10(LARGE ** 2 / 2 / sigma ** 2), abs=0.3)
    assert figures.sndr_db == pytest.approx(figures.snr_db, abs=0.05)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

THIRD = 3 * CYCLES
FIFTH = COUNT - 5 * CYCLES


def test_harmonic_bins_fold_into_the_first_zone():
    figures = sp.analyse(sine(), CYCLES, harmonics=5)
    assert figures.harmonic_bins == (2 * CYCLES, THIRD, COUNT - 4 * CYCLES, FIFTH)


@pytest.mark.parametrize("third_db, fifth_db, spur", [(-60, -70, THIRD), (-70, -60, FIFTH)])
def test_worst_harmonic_sets_sfdr_and_both_set_thd(third_db, fifth_db, spur):
    codes = sine() + tone(dbc(third_db), 3 * CYCLES, 0.4) + tone(dbc(fifth_db), 5 * CYCLES, 1.1)
    figures = sp.analyse(codes, CYCLES)
    assert figures.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert figures.spur_bin == spur
    assert figures.thd_db == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)
    assert figures.sndr_db == pytest.approx(-figures.thd_db, abs=0.01)


def test_spur_off_the_harmonics_sets_sfdr_but_not_thd():
    codes = sine() + tone(dbc(-60), 3 * CYCLES) + tone(dbc(-55), 1000)
    figures = sp.analyse(codes, CYCLES)
    assert figures.spur_bin == 1000
    assert figures.sfdr_db == pytest.approx(55.0, abs=0.1)
    assert figures.thd_db == pytest.approx(-60.0, abs=0.01)
    assert figures.snr_db == pytest.approx(55.0, abs=0.01)


def test_spur_at_nyquist_is_not_doubled():
    # An alternating sequence of amplitude a has a mean square of a^2
    codes = sine() + dbc(-60) / math.sqrt(2) * (-1) ** np.arange(COUNT)
    figures = sp.analyse(codes, CYCLES)
    assert figures.spur_bin == COUNT // 2
    assert figures.sfdr_db == pytest.approx(60.0, abs=0.01)


def test_harmonics_on_dc_or_the_signal_are_skipped():
    # Orders up to COUNT + 1 fold onto every bin, DC and the signal included
    generator = np.random.default_rng(8)
    codes = sine() + generator.standard_normal(COUNT)
    figures = sp.analyse(codes, CYCLES, harmonics=COUNT + 1)
    assert sorted(figures.harmonic_bins) == [k for k in range(1, COUNT // 2 + 1) if k != CYCLES]
    assert figures.thd_db == pytest.approx(-figures.sndr_db, abs=1e-9)


# ----------------------------------------------------------------------------
# Scale
# ----------------------------------------------------------------------------

def test_half_amplitude_reads_six_db_lower():
    full = sp.analyse(sine(), CYCLES)
    half = sp.analyse(sine(LARGE / 2), CYCLES)
    assert full.amplitude == pytest.approx(LARGE, rel=1e-9)
    assert full.signal_dbfs == pytest.approx(20 * math.log10(LARGE / 512), abs=1e-6)
    assert full.signal_dbfs - half.signal_dbfs == pytest.approx(6.02, abs=0.01)
    assert full.spectrum_dbfs[CYCLES] == full.signal_dbfs
    assert len(full.spectrum_dbfs) == COUNT // 2 + 1 and np.isnan(full.spectrum_dbfs[0])


@pytest.mark.parametrize("cycles", [1, 2047])
def test_signal_at_either_end_of_the_zone_is_measured(cycles):
    figures = sp.analyse(sine(cycles=cycles), cycles)
    assert figures.amplitude == pytest.approx(LARGE, rel=1e-9)
    assert figures.sndr_db > 200


def test_enob_of_a_given_sndr():
    assert sp.effective_bits(61.96) == pytest.approx(10.0)
    assert sp.effective_bits(49.92) == pytest.approx(8.0)


def test_walden_fom_on_round_numbers():
    assert sp.walden_fom(100e-6, 9, 640e3) == pytest.approx(305.2e-15, rel=1e-4)
    assert sp.walden_fom(1e-3, 9, 640e3) == pytest.approx(3.052e-12, rel=1e-4)
    assert sp.walden_fom(100e-6, 10, 640e3) == pytest.approx(152.6e-15, rel=1e-4)
    assert sp.walden_fom(100e-6, 9, 6.4e6) == pytest.approx(30.52e-15, rel=1e-4)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("codes, cycles, options, message", [
    ([], CYCLES, {}, "empty"),
    (np.ones(32), 5, {}, "at least 64"),
    (sine()[:2048], CYCLES, {"count": COUNT}, "2048 samples, 4096 expected"),
    (sine()[:-1], CYCLES, {}, "odd length"),
    (np.where(np.arange(COUNT) == 7, np.nan, sine()), CYCLES, {}, "not a number"),
    (np.where(np.arange(COUNT) == 7, np.inf, sine()), CYCLES, {}, "not a number"),
    (sine(), 534, {}, "shares a factor"),
    (sine(), 0, {}, "not inside 0 to 2048"),
    (sine(), 2048, {}, "not inside 0 to 2048"),
    (sine(), 2049, {}, "not inside 0 to 2048"),
    (sine(), 533.0, {}, "not a whole number"),
    (sine(), 531, {}, "largest bin is 533"),
    (np.full(COUNT, 528.0), CYCLES, {}, "constant"),
    (sine(), CYCLES, {"harmonics": 1}, "highest harmonic"),
])
def test_bad_records_are_refused(codes, cycles, options, message):
    with pytest.raises(sp.MeasurementError, match=message):
        sp.analyse(codes, cycles, **options)


@pytest.mark.parametrize("count, fraction", [(COUNT, 0.0), (COUNT, 0.5), (COUNT, math.nan), (32, 0.1)])
def test_bad_cycle_requests_are_refused(count, fraction):
    with pytest.raises(sp.MeasurementError):
        sp.coherent_cycles(count, fraction)


@pytest.mark.parametrize("power, rate", [(0.0, 640e3), (-1e-4, 640e3), (1e-4, 0.0), (1e-4, -640e3)])
def test_non_positive_power_or_rate_is_refused(power, rate):
    with pytest.raises(sp.MeasurementError, match="not positive"):
        sp.walden_fom(power, 9, rate)
