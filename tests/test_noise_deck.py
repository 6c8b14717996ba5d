# ============================================================================
# test_noise_deck.py    Noise bench timing and trip points on behavioural cells
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator_noise.sp"
VDD = 1.8

# Clock at the pin (no load): 50 % at 1.5 ns
CELLS = {
    "vcdl_stage.spice": """
.subckt vcdl_stage in vin out vdda vssa
* x: 1 uS from in, 1 Mohm to ground; out: inverter of x, trip at {trip_x}
gin x vssa in vssa 1u
rx x vssa 1meg
bout out vssa v = {vdd} / (1 + exp((v(x) - {trip_x}) / 1m))
.ends
""",
    "arbiter.spice": """
.subckt arbiter endp endn cmp rdy vdda vssa
blatp latp vssa v = {vdd} / (1 + exp((v(endp) - {trip_end}) / 1m))
rlatn latn vssa 1meg
.ends
""",
}

COMPARATOR = """
.subckt line_stage
* x falls at {slope_x} V/s from 3 ns after the clock
bx x 0 v = max(0, {vdd} - max(0, time - 4.5n) * {slope_x})
.ends
.subckt comparator clk inp inn cmp rdy vdda vssa
xp4 line_stage
* line P ends {delay} after the clock, {dtdv} s/V earlier per volt on inp
bendp endp vssa v = {vdd} * min(1, max(0, (time - 1.5n - {delay} + {dtdv} * (v(inp) - v(inn))) * {slope_end} / {vdd} + 0.5))
rendn endn vssa 1meg
bcmp cmp vssa v = 0
brdy rdy vssa v = 0
.ends
"""

KNOWN = dict(vdd=VDD, trip_x=0.8437, trip_end=0.7712, slope_x=0.4e9, delay="12n", dtdv=80e-9, slope_end=2e9)


def run(tmp_path, **changes):
    values = dict(KNOWN, **changes)
    for name, text in CELLS.items():
        (tmp_path / "build" / "xschem").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "xschem" / name).write_text(text.format(**values))
    body = DECK.read_text().split("\n", 1)[1].replace("$ROOT", str(tmp_path))
    body = body.replace(".endc", 'echo "test trips $trip_x $trip_end"\n.endc')
    deck = f"noise deck test\n.param vdd = {VDD}\n" + COMPARATOR.format(**values) + body
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    timing = {}
    if (tmp_path / "timing.txt").is_file():
        for line in (tmp_path / "timing.txt").read_text().splitlines():
            fields = line.split()
            timing[fields[0]] = float(fields[1]) if len(fields) == 2 else None
    trips = re.findall(r"(?m)^test trips (\S+) (\S+)$", log)
    return done.returncode, log, timing, trips


def test_known_timing_and_trip_points(tmp_path):
    code, log, timing, trips = run(tmp_path)
    assert code == 0 and not re.search(r"(?mi)^\s*error", log), log[-3000:]
    # last 1 mV point below each trip
    assert [float(value) for value in trips[0]] == pytest.approx([0.843, 0.771], abs=1e-9)
    assert timing["line_delay_s"] == pytest.approx(12e-9, abs=1e-12)
    assert timing["dtdv_s_per_v"] == pytest.approx(80e-9, rel=1e-3)
    assert timing["slope_x_v_per_s"] == pytest.approx(0.4e9, rel=1e-4)
    assert timing["slope_end_v_per_s"] == pytest.approx(2e9, rel=1e-4)


def test_trip_points_in_other_coarse_steps(tmp_path):
    code, log, timing, trips = run(tmp_path, trip_x=0.4005, trip_end=1.2399)
    assert code == 0, log[-3000:]
    assert [float(value) for value in trips[0]] == pytest.approx([0.4, 1.239], abs=1e-9)


def test_missing_sense_trip_point_fails(tmp_path):
    code, log, _, _ = run(tmp_path, trip_x=2.5)
    assert code != 0
    assert "no trip point of the sense inverter" in log


def test_missing_arbiter_trip_point_fails(tmp_path):
    code, log, _, _ = run(tmp_path, trip_end=-0.5)
    assert code != 0
    assert "no trip point of the arbiter input" in log


def test_line_that_never_ends_fails(tmp_path):
    code, log, timing, _ = run(tmp_path, delay="60n")
    assert re.search(r"(?mi)^\s*error", log)
    assert timing.get("line_delay_s") is None
