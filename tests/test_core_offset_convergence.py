# ============================================================================
# test_core_offset_convergence.py    Core-level trip run against a tighter one
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "review" / "core_offset_convergence.py"
SPEC = importlib.util.spec_from_file_location("core_offset_convergence", SCRIPT)
script = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(script)


def offset_log(threshold_mv, trip_mv=-0.991):
    return (f"trip_mv = {trip_mv}\nbracket_mv = {trip_mv - 0.005} {trip_mv + 0.005}\n"
            f"race_ns = 24.05\nhold_ns = 15.2\nthreshold_mv = {threshold_mv}\n")


STAIRCASE = """level   column   gate V     column V   target error mV   code   fit error LSB   continuous code   top per LSB mV
    1        1   1.3548   0.299998            -0.002     16          -0.334            16.254           0.9239
    2        2   1.5863   0.471426            -0.003    163          +0.404           162.517           0.9000
    3        3   1.8133   0.642856            -0.001    309          +0.141           308.831           0.9500
gain error -0.016 %
"""


def test_threshold_change_over_the_smallest_step():
    # 0.0090 mV over the 0.9000 mV step of level 2 is 0.0100 LSB
    lines, holds = script.compare(offset_log(0.5008), offset_log(0.5098), STAIRCASE)
    assert "threshold moved +0.0090 mV" in lines[-2]
    assert "at most 0.0100 LSB: holds" in lines[-2]
    assert holds
    lines, holds = script.compare(offset_log(0.5098), offset_log(0.5008), STAIRCASE)
    assert "threshold moved -0.0090 mV" in lines[-2] and holds


@pytest.mark.parametrize("base, tight", [(0.50, 0.56), (0.56, 0.50)])
def test_threshold_moved_past_the_tolerance_does_not_hold(base, tight):
    # 0.06 mV over 0.9 mV is 0.067 LSB, over the 0.05 LSB tolerance
    lines, holds = script.compare(offset_log(base), offset_log(tight), STAIRCASE)
    assert not holds and "does not hold" in lines[-2]


@pytest.mark.parametrize("base, tight, holds", [(-0.991, -0.961, True), (-0.961, -0.991, True),
                                                (0.972, 1.031, False), (1.031, 0.972, False)])
def test_trip_point_in_input_lsb(base, tight, holds):
    # 0.030 mV is 0.026 LSB of 1.1719 mV; 0.059 mV is 0.050 LSB, just over
    lines, result = script.compare(offset_log(0.5, base), offset_log(0.5, tight), STAIRCASE)
    assert result == holds
    assert ("does not hold" in lines[-1]) == (not holds)


def test_smallest_step_is_picked_in_either_order():
    assert script.smallest_step_mv(STAIRCASE, "log") == 0.9
    rows = STAIRCASE.splitlines()
    reordered = "\n".join([rows[0], rows[2], rows[1], rows[3]]) + "\n"
    assert script.smallest_step_mv(reordered, "log") == 0.9


@pytest.mark.parametrize("base, tight, staircase, message", [
    (offset_log(0.5).replace("threshold_mv = 0.5\n", ""), offset_log(0.5), STAIRCASE, "no threshold"),
    (offset_log(0.5), offset_log(0.5), "gain error 0.1 %\n", "expected one residue table, found 0"),
    (offset_log(0.5), offset_log(0.5), STAIRCASE.replace("0.9000", "0.9x00"), "unreadable step"),
    (offset_log(0.5), offset_log(0.5), STAIRCASE.replace("0.9000", "-0.9000"), "no positive"),
])
def test_missing_or_garbled_input_fails(base, tight, staircase, message):
    with pytest.raises(script.ConvergenceError, match=message):
        script.compare(base, tight, staircase)


def test_command_line_fails_on_a_missing_log(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        script.main([str(tmp_path / "a.log"), str(tmp_path / "b.log"), str(tmp_path / "c.log")])
