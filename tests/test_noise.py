# ============================================================================
# test_noise.py    Comparator noise estimate against known answers
# ============================================================================

import math

import numpy as np
import pytest

from saflo import noise

FREQ = np.logspace(1, 11, 201)
TIMING = {
    "stages": 8,
    "line_delay_s": 20e-9,
    "dtdv_s_per_v": 100e-9,
    "slope_x_v_per_s": 0.4e9,
    "slope_end_v_per_s": 10e9,
}


def write_spectrum(path, freq, onoise, inoise, header="frequency onoise_spectrum inoise_spectrum"):
    rows = [header] + [f"{f:.9e} {o:.9e} {i:.9e}" for f, o, i in zip(freq, onoise, inoise)]
    path.write_text("\n".join(rows) + "\n")


def write_timing(path, values):
    path.write_text("".join(f"{key} {value!r}\n" for key, value in values.items()))


def write_run(folder, path_density, sense_in=1e-9, arbiter_in=1e-9, gain=10.0, timing=TIMING):
    """A run folder whose stage spectra are white over the whole range."""
    flat = np.ones_like(FREQ)
    write_spectrum(folder / noise.PATH_FILE, FREQ, 1e-3 * flat, math.sqrt(path_density) * flat)
    write_spectrum(folder / noise.SENSE_FILE, FREQ, gain * sense_in * flat, sense_in * flat)
    write_spectrum(folder / noise.ARBITER_FILE, FREQ, gain * arbiter_in * flat, arbiter_in * flat)
    write_timing(folder / noise.TIMING_FILE, timing)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_white_band_power():
    density = np.full_like(FREQ, 4e-16)
    power = noise.band_power(FREQ, density, 156.0, 25e6)
    assert power == pytest.approx(4e-16 * (25e6 - 156.0), rel=1e-9)


def test_flicker_band_power():
    density = 1e-10 / FREQ
    power = noise.band_power(FREQ, density, 156.0, 25e6)
    assert power == pytest.approx(1e-10 * math.log(25e6 / 156.0), rel=1e-9)


def test_white_plus_flicker_band_power():
    density = 4e-16 + 1e-10 / FREQ
    power = noise.band_power(FREQ, density, 156.0, 25e6)
    exact = 4e-16 * (25e6 - 156.0) + 1e-10 * math.log(25e6 / 156.0)
    assert power == pytest.approx(exact, rel=2e-3)


def test_band_is_the_one_asked_for():
    # 1e-14 below 1 MHz, 1e-18 above: only the low band may count
    density = np.where(FREQ < 1e6, 1e-14, 1e-18)
    low = noise.band_power(FREQ, density, 1e3, 1e5)
    high = noise.band_power(FREQ, density, 1e7, 1e9)
    assert low == pytest.approx(1e-14 * (1e5 - 1e3), rel=1e-6)
    assert high == pytest.approx(1e-18 * (1e9 - 1e7), rel=1e-6)


def test_swapped_band_edges_fail():
    density = np.full_like(FREQ, 1e-16)
    with pytest.raises(noise.NoiseDataError, match="out of order"):
        noise.band_power(FREQ, density, 25e6, 156.0)


def test_band_outside_the_data_fails():
    density = np.full_like(FREQ, 1e-16)
    with pytest.raises(noise.NoiseDataError, match="outside"):
        noise.band_power(FREQ, density, 1.0, 1e6)


# ----------------------------------------------------------------------------
# Whole estimate
# ----------------------------------------------------------------------------

def test_estimate_of_a_white_path(tmp_path):
    # 1e-16 V^2/Hz over 156 Hz to 25 MHz per line, timing noise negligible
    write_run(tmp_path, 1e-16, sense_in=1e-15, arbiter_in=1e-15)
    figures = noise.estimate(tmp_path)
    line_sq = 1e-16 * (1 / (2 * TIMING["line_delay_s"]) - noise.F_LOW)
    assert figures["path"] == pytest.approx(math.sqrt(line_sq), rel=1e-6)
    assert figures["vn"] == pytest.approx(math.sqrt(2 * line_sq), rel=1e-6)


def test_estimate_refers_timing_noise_through_the_slope(tmp_path):
    # sense inverter: 1 uV/rtHz over 1e11 Hz is 316 mV at its input
    write_run(tmp_path, 1e-30, sense_in=1e-6, arbiter_in=1e-15)
    figures = noise.estimate(tmp_path)
    at_input = math.sqrt(1e-12 * (FREQ[-1] - FREQ[0]))
    per_stage = at_input / TIMING["slope_x_v_per_s"] / TIMING["dtdv_s_per_v"]
    assert figures["sense"] == pytest.approx(math.sqrt(8) * per_stage, rel=1e-6)


def test_two_lines_sum_in_power(tmp_path):
    write_run(tmp_path, 1e-16, sense_in=1e-15, arbiter_in=1e-15)
    one = noise.estimate(tmp_path)["vn"]
    write_run(tmp_path, 4e-16, sense_in=1e-15, arbiter_in=1e-15)
    four = noise.estimate(tmp_path)["vn"]
    assert four / one == pytest.approx(2.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    write_run(tmp_path, 1e-16)
    (tmp_path / noise.SENSE_FILE).unlink()
    with pytest.raises(noise.NoiseDataError, match="missing"):
        noise.estimate(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path, 1e-16)
    text = (tmp_path / noise.PATH_FILE).read_text().replace("e-08", "e-0x", 1)
    (tmp_path / noise.PATH_FILE).write_text(text)
    with pytest.raises(noise.NoiseDataError, match="not numeric"):
        noise.estimate(tmp_path)


def test_wrong_header_fails(tmp_path):
    write_run(tmp_path, 1e-16)
    write_spectrum(tmp_path / noise.ARBITER_FILE, FREQ, np.ones_like(FREQ), np.ones_like(FREQ),
                   header="frequency v(a) v(b)")
    with pytest.raises(noise.NoiseDataError, match="no column"):
        noise.estimate(tmp_path)


def test_missing_timing_value_fails(tmp_path):
    timing = dict(TIMING)
    del timing["dtdv_s_per_v"]
    write_run(tmp_path, 1e-16, timing=timing)
    with pytest.raises(noise.NoiseDataError, match="dtdv_s_per_v"):
        noise.estimate(tmp_path)


def test_zero_timing_value_fails(tmp_path):
    write_run(tmp_path, 1e-16, timing=dict(TIMING, line_delay_s=0.0))
    with pytest.raises(noise.NoiseDataError, match="positive"):
        noise.estimate(tmp_path)


def test_empty_file_fails(tmp_path):
    write_run(tmp_path, 1e-16)
    (tmp_path / noise.PATH_FILE).write_text("")
    with pytest.raises(noise.NoiseDataError, match="fewer than two"):
        noise.estimate(tmp_path)


def test_main_fails_without_a_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert "missing" in capsys.readouterr().err
