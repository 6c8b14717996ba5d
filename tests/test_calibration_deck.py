# ============================================================================
# test_calibration_deck.py    Calibration block deck on ideal stand-in cells
# ============================================================================

import re
import shutil
from pathlib import Path

import pytest

from saflo import blocks

DECK = Path(__file__).resolve().parent.parent / "benches" / "calibration_blocks.sp"

# bank capacitances in fF, the halves of 32r apart
BANK_FF = {"b9": 512, "b8": 256, "b7": 128, "b6": 64, "b5": 32, "brp": 16, "brn": 16,
           "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bt": 1.2}
WIRING_FF = 300.0
SWITCH_FF = 40.0
COMPARATOR_FF = 20.0
WIRE_FF = 10.0

HEADER = """* stand-in header
.param vdd=1.8
.temp 27
"""

# The 512 bank's tracks load its source with WIRING_FF to vssa, which a scale
# taken from the source current would count. The comparator drives an inner
# node from its input and couples it back, so the top plate also sees a
# path that is not reciprocal. The line's end follows the clock through a
# 10 ns RC.
CELLS = """* stand-in cells
.subckt cdac_array top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn vssa
{banks}
cwiring b9 vssa {wiring}f
.ends cdac_array

.subckt sample_switch bus vs top vcm trk top_reset vdda vssa
ctop top vssa {switch}f
rbus bus vssa 1meg
rvs vs vssa 1meg
.ends sample_switch

.subckt comparator clk inp inn cmp rdy vdda vssa
cinp inp vssa {comparator}f
{inner}
eline line vssa clk vssa 1
rline line endp 10k
cline endp vssa 1p
rcmp cmp vssa 1meg
rrdy rdy vssa 1meg
.ends comparator
"""

INNER = """gin inner vssa inp vssa 1u
rinner inner vssa 1meg
cback inner inp 2f"""

STAGE = """* stand-in discharge stage
.subckt vcdl_stage in vin out vdda vssa
gx x vssa in vssa 1m
rx x vssa 10k
rout out vssa 1k
.ends vcdl_stage
"""


def run_deck(folder, inner="", deck=DECK):
    """Fill the calibration deck around the stand-in cells and run it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    banks = "\n".join(f"c{plate} top {plate} {value}f" for plate, value in BANK_FF.items())
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(CELLS.format(banks=banks, wiring=WIRING_FF, switch=SWITCH_FF,
                                                     comparator=COMPARATOR_FF, inner=inner))
    (folder / "build" / "xschem").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "xschem" / "vcdl_stage.spice").write_text(STAGE)
    tokens = {"HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice", "ROOT": folder,
              "VDD": "1.8", "SPECTRUM": folder / "noise_path.txt"}
    filled = blocks.fill(deck, tokens, folder / "calibration_blocks.sp")
    return blocks.run(filled, folder / "calibration_blocks.log")


def test_plate_capacitances_of_ideal_cells(tmp_path):
    caps = blocks.plate_capacitances(run_deck(tmp_path))
    for plate, name in blocks.PLATES.items():
        assert caps[name] == pytest.approx(BANK_FF[plate], rel=2e-5), name
    assert caps["cap_parasitic"] == pytest.approx(SWITCH_FF + COMPARATOR_FF + WIRE_FF, rel=1e-4)


def test_plate_transfers_hold_with_a_comparator_that_is_not_reciprocal(tmp_path):
    output = run_deck(tmp_path, inner=INNER)
    caps = blocks.plate_capacitances(output)
    for plate, name in blocks.PLATES.items():
        assert caps[name] == pytest.approx(BANK_FF[plate], rel=2e-5), name

    # every plate driven together against the sum of the plates' own transfers
    plates = sum(float(value) for value in re.findall(r"^plate \w+ transfer = (\S+)$", output, re.M))
    total = float(re.search(r"^all transfer = (\S+)$", output, re.M).group(1))
    assert plates == pytest.approx(total, rel=1e-5)


def test_line_delay_of_the_stopped_run_is_that_of_the_full_run(tmp_path):
    stopped = blocks.path_noise_uv(run_deck(tmp_path / "stopped"), tmp_path / "stopped" / "noise_path.txt")

    # the same deck without its stop runs to 32 ns
    text = DECK.read_text()
    full_deck = tmp_path / "full.sp"
    full_deck.write_text(re.sub(r"^stop when .*\n", "", text, flags=re.M))
    assert full_deck.read_text() != text
    full = blocks.path_noise_uv(run_deck(tmp_path / "full", deck=full_deck), tmp_path / "full" / "noise_path.txt")
    assert stopped == full

    # 10 ns RC behind a 1 ns clock edge: ln 2 x 10 ns from the edge's middle
    assert stopped[1] == pytest.approx(6.93, abs=0.05)
