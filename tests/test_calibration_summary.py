# ============================================================================
# test_calibration_summary.py    Summary of calibration samples
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "review" / "calibration_summary.py"
SPEC = importlib.util.spec_from_file_location("calibration_summary", SCRIPT)
summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(summary)

SAMPLE = """Calibration at ss_cold, seed 3
weight_err_lsb = 0.0030
dnl_max_lsb = 0.3437
dnl_ok = 1
inl_max_lsb = 0.2921
codes_changed = 18
refused = 0
raw_dnl_max_lsb = 0.5437
raw_dnl_ok = 0
raw_inl_max_lsb = 0.9000
raw_dnl_noiseless_lsb = 0.4100
sndr_raw_db = 55.00
enob_raw = 8.844
sfdr_raw_db = 60.00
sndr_db = 59.88
enob = 9.654
sfdr_db = 83.59
"""


def write_run(root, figures_by_seed, corner="ss_cold"):
    for seed, text in figures_by_seed.items():
        folder = root / "spec" / "calibration" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


def test_figures_of_a_sample():
    figures = summary.read_figures(SAMPLE, "sample")
    assert figures["dnl_max_lsb"] == 0.3437
    assert figures["raw_dnl_ok"] == 0.0
    assert figures["codes_changed"] == 18


@pytest.mark.parametrize("text, message", [
    (SAMPLE + "dnl_ok = 1\n", "printed twice"),
    (SAMPLE.replace("0.3437", "0.34x"), "not a number"),
    (SAMPLE.replace("0.3437", "nan"), "not finite"),
    (SAMPLE.replace("dnl_ok = 1\n", ""), "not a calibration sample"),
    ("", "not a calibration sample"),
])
def test_garbled_sample_fails(text, message):
    with pytest.raises(summary.SummaryError, match=message):
        summary.read_figures(text, "sample")


@pytest.mark.parametrize("values, worst, expected", [
    ([0.2, 0.9, 0.4], "max", (0.4, 0.9, 12)),
    ([0.9, 0.2, 0.4], "max", (0.4, 0.9, 11)),
    ([61.0, 55.0, 59.0], "min", (59.0, 55.0, 12)),
    ([55.0, 61.0, 59.0], "min", (59.0, 55.0, 11)),
])
def test_worst_is_picked_in_either_order(values, worst, expected):
    assert summary.median_and_worst(np.array([11, 12, 13]), np.array(values), worst) == expected


def test_worst_of_nothing_or_of_an_unknown_kind_fails():
    with pytest.raises(summary.SummaryError, match="no sample"):
        summary.median_and_worst(np.array([]), np.array([]), "max")
    with pytest.raises(summary.SummaryError, match="max or min"):
        summary.median_and_worst(np.array([1]), np.array([1.0]), "mean")


def test_refused_sample_counts_as_failing_and_has_no_calibrated_figures(tmp_path):
    refused = ("dnl_ok = 0\nrefused = 1\nraw_dnl_max_lsb = 7.3\nraw_dnl_ok = 0\nraw_inl_max_lsb = 4.0\n"
               "raw_dnl_noiseless_lsb = 7.1\n")
    run = write_run(tmp_path, {1: SAMPLE, 2: refused})
    samples = summary.read_run(run, "ss_cold")
    lines = summary.yields(samples)
    assert lines[0] == "samples 2, refused 1"
    assert "calibrated in 1 (50.0%)" in lines[1]
    seeds, values = summary.column(samples, "dnl_max_lsb")
    assert list(seeds) == [1] and list(values) == [0.3437]


def test_run_without_samples_or_logs_fails(tmp_path):
    with pytest.raises(summary.SummaryError, match="no ss_cold samples"):
        summary.read_run(tmp_path, "ss_cold")
    (tmp_path / "spec" / "calibration" / "ss_cold_sample_4").mkdir(parents=True)
    with pytest.raises(summary.SummaryError, match="missing"):
        summary.read_run(tmp_path, "ss_cold")


def test_figure_of_merit_at_a_known_power(tmp_path):
    # 100 uW at ENOB 9 and 640 kS/s is 305.2 fJ per step
    text = SAMPLE.replace("enob_raw = 8.844", "enob_raw = 9.000").replace("enob = 9.654", "enob = 10.000")
    run = write_run(tmp_path, {1: text})
    lines = summary.dynamic([run], ["ss_cold"], [100.0])
    assert "from enob_raw: 305.2 fJ per step" in "\n".join(lines)
    assert "from enob: 152.6 fJ per step" in "\n".join(lines)


def test_each_corner_takes_its_own_power(tmp_path):
    # the same sample at two corners: the figure of merit scales with each power
    first = write_run(tmp_path / "a", {1: SAMPLE.replace("enob = 9.654", "enob = 9.000")})
    second = write_run(tmp_path / "b", {1: SAMPLE.replace("enob = 9.654", "enob = 9.000")}, corner="tt")
    text = "\n".join(summary.dynamic([first, second], ["ss_cold", "tt"], [50.0, 100.0]))
    assert text.index("from enob: 152.6") < text.index("from enob: 305.2")
    text = "\n".join(summary.dynamic([second, first], ["tt", "ss_cold"], [100.0, 50.0]))
    assert text.index("from enob: 305.2") < text.index("from enob: 152.6")
    with pytest.raises(summary.SummaryError, match="one corner and one core power"):
        summary.dynamic([first, second], ["ss_cold", "tt"], [50.0])


def test_run_short_of_samples_fails(tmp_path):
    run = write_run(tmp_path, {1: SAMPLE, 2: SAMPLE})
    assert len(summary.read_run(run, "ss_cold", 2)) == 2
    with pytest.raises(summary.SummaryError, match="2 ss_cold samples, not 200"):
        summary.read_run(run, "ss_cold", 200)
    with pytest.raises(summary.SummaryError, match="2 ss_cold samples, not 200"):
        summary.dynamic([run], ["ss_cold"], [30.0], 200)


def test_staircase_of_another_corner_fails():
    log = "Staircase at tt, scan mode\ncore_power_uw = 29.8\n"
    assert summary.core_power_uw(log, "log", "tt") == 29.8
    with pytest.raises(summary.SummaryError, match="not a staircase at ss_cold"):
        summary.core_power_uw(log, "log", "ss_cold")


def test_command_line_of_dynamic(tmp_path, capsys):
    run = write_run(tmp_path / "run", {1: SAMPLE, 2: SAMPLE})
    log = tmp_path / "staircase.log"
    log.write_text("Staircase at ss_cold, scan mode\ncore_power_uw = 30.0\n")
    summary.main(["dynamic", str(run), "--corners", "ss_cold", "--power-logs", str(log), "--samples", "2"])
    out = capsys.readouterr().out
    assert "core power 30.00 uW" in out and "raw DNL within 0.5 LSB in 0 (0.0%), calibrated in 2" in out
    with pytest.raises(SystemExit, match="not a staircase at tt"):
        summary.main(["dynamic", str(run), "--corners", "tt", "--power-logs", str(log), "--samples", "2"])
    with pytest.raises(SystemExit, match="one staircase log for every corner"):
        summary.main(["dynamic", str(run), str(run), "--corners", "ss_cold", "tt", "--power-logs", str(log),
                      "--samples", "2"])


@pytest.mark.parametrize("text, message", [
    ("power_uw = 70\n", "expected one core_power_uw line, found 0"),
    ("core_power_uw = 60\ncore_power_uw = 61\n", "found 2"),
    ("core_power_uw = -1\n", "not positive"),
])
def test_core_power_missing_or_garbled_fails(text, message):
    with pytest.raises(summary.SummaryError, match=message):
        summary.core_power_uw(text, "staircase")


def test_core_power_is_read():
    assert summary.core_power_uw("power_uw = 70.1\ncore_power_uw = 55.25\n", "log") == 55.25


def test_noiseless_yield_counts_the_limit_as_within(tmp_path):
    figure = "raw_dnl_noiseless_lsb = 0.4100"
    run = write_run(tmp_path, {1: SAMPLE, 2: SAMPLE.replace(figure, "raw_dnl_noiseless_lsb = 0.5000"),
                               3: SAMPLE.replace(figure, "raw_dnl_noiseless_lsb = 0.5100")})
    lines = summary.yields(summary.read_run(run, "ss_cold"))
    assert lines[-1] == "raw DNL of the injected weights with no noise within 0.5 LSB in 2 (66.7%)"


def test_noiseless_figure_missing_from_some_samples_fails(tmp_path):
    run = write_run(tmp_path, {1: SAMPLE, 2: SAMPLE.replace("raw_dnl_noiseless_lsb = 0.4100\n", "")})
    with pytest.raises(summary.SummaryError, match="printed by 1 of 2 samples"):
        summary.yields(summary.read_run(run, "ss_cold"))
