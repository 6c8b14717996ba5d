# ============================================================================
# test_arbiter_deck.py    Arbiter bench measurement on a behavioural comparator
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "arbiter.sp"

# Clock at the pin (no load): 50 % at 1.5 ns rising and 50.3 ns falling
T_CLK = 1.5e-9
T_CLKF = 50.3e-9

COMPARATOR = """
.global top_source
.subckt comparator clk inp inn cmp rdy vdda vssa
.param trip = {trip} ramp = 0.2n
.param t_cmp = {t_cmp} t_rdy = {t_rdy} t_line = 11.4n t_hold = {t_hold}
.param ikick = {ikick} rdy_level = {rdy_level} cmp_level = 1
* line N wins below the trip point of the top source
bwin win 0 v = ((v(top_source) - 0.9 - trip) * {sign} < 0) ? 1 : 0
bcmp cmp 0 v = vdd * cmp_level * v(win) * max(0, min(1, (time - t_cmp) / ramp)) * (1 - max(0, min(1, (time - 50.3n - t_hold) / ramp)))
brdy rdy 0 v = vdd * rdy_level * max(0, min(1, (time - t_rdy) / ramp))
bendp endp 0 v = vdd * max(0, min(1, (time - t_line) / ramp))
bkick inp 0 i = (time > 1.5n) * (time < 11.5n) * ikick
cclk clk 0 {cclk}
.ends
"""

DEFAULTS = dict(trip="1.234m", t_cmp="21.5n", t_rdy="21n", t_hold="15n", ikick="112n",
                rdy_level=1, sign=1, cclk="1f")


def run(tmp_path, **changes):
    values = dict(DEFAULTS, **changes)
    body = DECK.read_text().split("\n", 1)[1]
    deck = "arbiter deck test\n.param vdd = 1.62\n" + COMPARATOR.format(**values) + body
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert not re.search(r"(?mi)^\s*error", log), log[-3000:]
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return figures, log


def test_known_decision(tmp_path):
    # cmp valid 0.18 ns into its ramp, after rdy, so it sets the time
    figures, log = run(tmp_path)
    assert "decision failed" not in log
    assert figures["t_valid_ns"] == pytest.approx(21.5 + 0.18 - 1.5, abs=0.01)
    assert figures["cmp_hold_ns"] == pytest.approx(15.02, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(1.234, abs=0.0098)
    # 112 nA for 10 ns on 1.4 pF: a ramp to 0.8 mV, 0.4 mV on average
    assert figures["kick_mv"] == pytest.approx(-0.4, rel=0.01)


def test_later_of_cmp_and_rdy(tmp_path):
    figures, _ = run(tmp_path, t_cmp="19n", t_rdy="22n")
    assert figures["t_valid_ns"] == pytest.approx(22 + 0.18 - 1.5, abs=0.01)


def test_negative_trip_point(tmp_path):
    figures, log = run(tmp_path, trip="-2.5m")
    assert "decision failed" not in log
    assert figures["offset_mv"] == pytest.approx(-2.5, abs=0.0098)


def test_trip_point_outside_the_bracket_fails(tmp_path):
    figures, log = run(tmp_path, trip="15m")
    assert "decision failed" in log
    assert figures["t_valid_ns"] == pytest.approx(48.8)


def test_wrong_polarity_fails(tmp_path):
    figures, log = run(tmp_path, sign=-1)
    assert "decision failed" in log
    assert figures["t_valid_ns"] == pytest.approx(48.8)


def test_no_rdy_fails(tmp_path):
    figures, log = run(tmp_path, rdy_level=0.5)
    assert "decision failed" in log
    assert figures["t_valid_ns"] == pytest.approx(48.8)


def test_missing_clock_edge_fails(tmp_path):
    # 1 uF on the pin holds the clock near 0 for the whole run
    figures, log = run(tmp_path, cclk="1u")
    assert "decision failed" in log
    assert figures["t_valid_ns"] == pytest.approx(48.8)
