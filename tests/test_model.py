# ============================================================================
# test_model.py    Model runs, block-run readers and model agreement
# ============================================================================

import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from saflo import blocks, model, tester
from saflo import staircase as sc

UNIT_FF = 2.8
LSB_V = 1.2 / 1024


def nominal_parameters(**changes):
    parameters = {
        "cap_512": 256 * UNIT_FF, "cap_256": 128 * UNIT_FF, "cap_128": 64 * UNIT_FF,
        "cap_64": 32 * UNIT_FF, "cap_32": 16 * UNIT_FF, "cap_32rp": 8 * UNIT_FF,
        "cap_32rn": 8 * UNIT_FF, "cap_16": 8 * UNIT_FF, "cap_8": 4 * UNIT_FF,
        "cap_4": 2 * UNIT_FF, "cap_2": UNIT_FF, "cap_1": UNIT_FF / 2, "cap_term": UNIT_FF / 2,
        "cap_parasitic": 240.0, "offset_mv": 0.0, "noise_uv": 0.0, "temp_c": 27.0,
        "decision_ns": 20.0, "hold_ns": 5.0,
    }
    parameters.update(changes)
    return parameters


def volts(code_units):
    return 0.3 + (np.asarray(code_units, dtype=float) - 16) * LSB_V


# ----------------------------------------------------------------------------
# Agreement measure
# ----------------------------------------------------------------------------

CENTRE = 300.5
NEAR_EDGE = 600.02


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_model_shifted_by_three_tenths_passes(shift):
    codes = [300, 600]
    unquantized = [CENTRE + shift, NEAR_EDGE + shift]
    assert model.model_error_lsb(unquantized, codes) < 0.5


@pytest.mark.parametrize("shift", [0.7, -0.7])
def test_model_shifted_by_seven_tenths_fails(shift):
    # the level 0.02 LSB above an edge leaves its bin by 0.68 LSB going down,
    # the one at 600.98 by as much going up
    codes = [300, 600, 600]
    unquantized = [CENTRE + shift, NEAR_EDGE + shift, 600.98 + shift]
    error = model.model_error_lsb(unquantized, codes)
    assert error == pytest.approx(0.68, abs=1e-9)
    assert error > 0.5


def test_distance_is_zero_inside_the_bin_and_signed_edges_right():
    assert model.bin_distance(40.0, 40) == 0
    assert model.bin_distance(40.999, 40) == 0
    assert model.bin_distance(41.25, 40) == pytest.approx(0.25)
    assert model.bin_distance(39.6, 40) == pytest.approx(0.4)


def test_worst_level_is_picked_in_either_order():
    assert model.model_error_lsb([10.5, 21.4], [10, 20]) == pytest.approx(0.4)
    assert model.model_error_lsb([21.4, 10.5], [20, 10]) == pytest.approx(0.4)
    assert model.model_error_lsb([9.8, 20.1], [10, 20]) == pytest.approx(0.2)
    assert model.model_error_lsb([20.1, 9.8], [20, 10]) == pytest.approx(0.2)


def test_unequal_level_counts_fail():
    with pytest.raises(model.ModelError):
        model.model_error_lsb([1.5, 2.5], [1])
    with pytest.raises(model.ModelError):
        model.model_error_lsb([], [])
    with pytest.raises(model.ModelError):
        model.model_error_lsb([float("nan")], [1])


# ----------------------------------------------------------------------------
# Unquantized code from the model's trace
# ----------------------------------------------------------------------------

def trace(x, gain=0.9e-3, threshold=0.0, conversion=1):
    """Trace lines of a SAR converting x (code units), top plate gain V per LSB."""
    lines = []
    level = 0
    for j, weight in enumerate((512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1), 1):
        trial = level + weight
        top = gain * (trial - x)
        lines.append(f"trial {conversion} {j} level = {trial} top = {top:.9e} threshold = {threshold:.9e}")
        if top + threshold < 0:
            level = trial
    return lines


def test_unquantized_code_follows_the_input_and_the_threshold():
    text = "\n".join(trace(452.37) + trace(17.81, conversion=2))
    assert model.unquantized_codes(text, 2) == pytest.approx([452.37, 17.81], abs=1e-6)

    # a positive threshold on the top plate reads as a lower input
    shifted = "\n".join(trace(452.37, threshold=0.45e-3))
    assert model.unquantized_codes(shifted, 1)[0] == pytest.approx(451.87, abs=1e-6)


def test_missing_or_repeated_trial_fails():
    lines = trace(100.4)
    with pytest.raises(model.ModelError):
        model.unquantized_codes("\n".join(lines[:-1]), 1)
    with pytest.raises(model.ModelError):
        model.unquantized_codes("\n".join(lines + lines[-1:]), 1)


# ----------------------------------------------------------------------------
# Continuous agreement
# ----------------------------------------------------------------------------

# settling share of the 1 LSB staircase budget
def continuous_limit_lsb():
    """The model_continuous row's limit, as signoff/saflo.toml gives it."""
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "saflo.toml").read_text())
    rows = [row for row in config.get("spec", []) if row.get("name") == "model_continuous"]
    assert len(rows) == 1, "signoff/saflo.toml has no single model_continuous row"
    return rows[0]["max"]


CONTINUOUS_LIMIT_LSB = continuous_limit_lsb()
LSB_MV = 1e3 * LSB_V


def staircase_codes():
    """Continuous codes of the eight staircase levels, 0.3 to 1.5 V, on an ideal array."""
    levels = np.array(sc.target_levels())
    return 16 + (levels - 0.3) / LSB_V, levels


@pytest.mark.parametrize("gain_lsb, passes", [(0.7, False), (0.02, True)])
def test_gain_error_against_the_settling_share(gain_lsb, passes):
    # The gain error grows from nothing at 0.3 V to gain_lsb at 1.5 V. On
    # these levels even 0.7 LSB leaves the model within 0.45 LSB of every
    # transistor code's bin, so the 0.5 LSB of model_agreement passes it.
    threshold_lsb = 0.51
    continuous, levels = staircase_codes()
    unquantized = continuous + threshold_lsb + gain_lsb * (levels - 0.3) / 1.2
    codes = np.floor(continuous + threshold_lsb).astype(int)
    assert model.model_error_lsb(unquantized, codes) < 0.45

    error, level = model.continuous_error_lsb(unquantized, continuous, threshold_lsb)
    assert error == pytest.approx(gain_lsb, abs=1e-9)
    assert level == 8
    assert (error <= CONTINUOUS_LIMIT_LSB) == passes


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_continuous_difference_keeps_the_sign_of_the_model_shift(shift):
    # a model that converts higher than the transistors with their threshold reads positive
    continuous, _ = staircase_codes()
    unquantized = continuous - 0.68 + shift
    differences = model.continuous_differences(unquantized, continuous, -0.68)
    assert differences == pytest.approx(np.full(8, shift), abs=1e-9)


def test_threshold_above_vcm_expects_higher_model_codes():
    assert model.continuous_differences([101.0], [100.0], 1.0) == pytest.approx([0.0], abs=1e-12)
    assert model.continuous_differences([100.0], [100.0], 1.0) == pytest.approx([-1.0], abs=1e-12)
    assert model.continuous_differences([99.0], [100.0], -1.0) == pytest.approx([0.0], abs=1e-12)


def test_threshold_of_every_level():
    assert model.continuous_differences([10.5, 20.25], [10.0, 20.0], [0.5, 0.25]) == pytest.approx([0.0, 0.0])
    assert model.continuous_differences([10.5, 20.25], [10.0, 20.0], [0.25, 0.5]) == pytest.approx([0.25, -0.25])
    with pytest.raises(model.ModelError, match="one for every level"):
        model.continuous_differences([10.5, 20.25], [10.0, 20.0], [0.5, 0.25, 0.0])


def test_worst_continuous_level_is_picked_in_either_order():
    assert model.continuous_error_lsb([10.03, 20.0 - 0.08], [10.0, 20.0], 0.0) == pytest.approx((0.08, 2))
    assert model.continuous_error_lsb([20.0 - 0.08, 10.03], [20.0, 10.0], 0.0) == pytest.approx((0.08, 1))
    assert model.continuous_error_lsb([10.09, 20.0 - 0.04], [10.0, 20.0], 0.0) == pytest.approx((0.09, 1))
    assert model.continuous_error_lsb([20.0 - 0.04, 10.09], [20.0, 10.0], 0.0) == pytest.approx((0.09, 2))


def test_continuous_agreement_with_unequal_or_garbled_levels_fails():
    with pytest.raises(model.ModelError):
        model.continuous_error_lsb([1.5, 2.5], [1.5], 0.0)
    with pytest.raises(model.ModelError):
        model.continuous_error_lsb([1.5], [1.5, 2.5], 0.0)
    with pytest.raises(model.ModelError):
        model.continuous_error_lsb([], [], 0.0)
    with pytest.raises(model.ModelError):
        model.continuous_error_lsb([float("nan"), 2.5], [1.5, 2.5], 0.0)
    with pytest.raises(model.ModelError):
        model.continuous_error_lsb([1.5, 2.5], [1.5, float("inf")], 0.0)
    with pytest.raises(model.ModelError):
        model.continuous_error_lsb([1.5, 2.5], [1.5, 2.5], float("nan"))
    with pytest.raises(model.ModelError):
        model.continuous_error_lsb([1.5, 2.5], [1.5, 2.5], [0.0, float("nan")])


# ----------------------------------------------------------------------------
# Block-run readers
# ----------------------------------------------------------------------------

def array_log(c_total=1.6e-12, parasitic=0.15, scale_bit=None, drop=None):
    weights = [512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1]
    share = (1 - parasitic) / 1056
    lines = []
    for bit, weight in zip(range(10, -1, -1), weights):
        if bit == drop:
            continue
        transfer = weight * share * (1.3 if bit == scale_bit else 1)
        current = 2 * math.pi * 1e4 * transfer * c_total * (1 - transfer)
        lines.append(f"bank {bit} transfer = {transfer:.9e} current = {current:.9e}")
    lines.append(f"all transfer = {1 - parasitic:.9e}")
    return "\n".join(lines)


def test_array_capacitances_scale_and_split():
    caps = blocks.array_capacitances(array_log())
    unit = 1.6e-12 * 0.85 / 1056 * 1e15
    assert caps["cap_512"] == pytest.approx(512 * unit, rel=1e-6)
    assert caps["cap_1"] == pytest.approx(unit, rel=1e-6)
    assert caps["cap_32rp"] == pytest.approx(16 * unit, rel=1e-6)
    assert caps["cap_term"] == pytest.approx(unit, rel=1e-6)
    assert caps["cap_parasitic"] == pytest.approx(0.15 * 1600, rel=1e-6)
    assert blocks.input_weights(caps) == pytest.approx([512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1])
    assert blocks.attenuation(caps) == pytest.approx(1024 / 1056 * 0.85)
    # model parameters beside the capacitances do not count
    assert blocks.attenuation(dict(caps, offset_mv=3.0, temp_c=85.0)) == pytest.approx(1024 / 1056 * 0.85)


def test_array_log_missing_or_garbled_fails():
    with pytest.raises(blocks.BlockError):
        blocks.array_capacitances(array_log(drop=3))
    with pytest.raises(blocks.BlockError):
        # every bank printed the same transfer: the dac sources never moved
        same = "\n".join(f"bank {bit} transfer = 1.1e-11 current = 1.3e-09" for bit in range(11))
        blocks.array_capacitances(same + "\nall transfer = 0.86")
    with pytest.raises(blocks.BlockError):
        blocks.array_capacitances(array_log().replace("all transfer", "all transfr"))
    with pytest.raises(blocks.BlockError):
        blocks.array_capacitances("")


def plate_log(c_total=1.6e-12, parasitic=0.12, skip=None):
    weights = dict(blocks.PLATE_WEIGHTS)
    share = (1 - parasitic) / sum(weights.values())
    lines = []
    for plate, weight in weights.items():
        if plate == skip:
            continue
        lines.append(f"plate {plate} transfer = {weight * share:.9e}")
    lines.append(f"all transfer = {1 - parasitic:.9e}")
    held = 2 * math.pi * 1e4 * 512 * share * c_total
    lines.append(f"held b9 current = {held:.9e}")
    return "\n".join(lines)


def test_plate_capacitances_of_a_doubled_bank():
    # a bank drawn twice its size is measured, not refused
    log = plate_log().splitlines()
    log = [line.replace("transfer = ", "transfer = 2*") if line.startswith("plate b4 ") else line
           for line in log]
    text = "\n".join(log)
    value = float(next(l for l in plate_log().splitlines() if l.startswith("plate b4 ")).split()[4])
    text = text.replace(f"2*{value:.9e}", f"{2 * value:.9e}")
    caps = blocks.plate_capacitances(text.replace("all transfer = 8.800000000e-01",
                                                  f"all transfer = {0.88 + value:.9e}"))
    assert caps["cap_16"] == pytest.approx(2 * caps["cap_8"] * 2, rel=1e-3)


def test_plate_capacitances():
    caps = blocks.plate_capacitances(plate_log())
    unit = 1.6e-12 * 0.88 / 1056 * 1e15
    assert caps["cap_256"] == pytest.approx(256 * unit, rel=1e-6)
    assert caps["cap_32rn"] == pytest.approx(16 * unit, rel=1e-6)
    assert caps["cap_parasitic"] == pytest.approx(0.12 * 1600, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.plate_capacitances(plate_log(skip="brn"))
    with pytest.raises(blocks.BlockError):
        blocks.plate_capacitances("\n".join(l for l in plate_log().splitlines() if not l.startswith("held")))
    with pytest.raises(blocks.BlockError):
        blocks.plate_capacitances(plate_log() + "\nheld b9 current = 1e-9")


def test_plate_transfers_must_add_up_to_every_plate_together():
    with pytest.raises(blocks.BlockError):
        blocks.plate_capacitances(plate_log().replace("all transfer = 8.8", "all transfer = 9.8"))
    with pytest.raises(blocks.BlockError):
        blocks.plate_capacitances(plate_log().replace("all transfer = 8.8", "all transfer = 8.7"))
    # the line of a deck that still drove one plate at a time is not read
    with pytest.raises(blocks.BlockError):
        blocks.plate_capacitances(plate_log().replace("plate b8 transfer = 2.133333333e-01",
                                                      "plate b8 transfer = 2.133333333e-01 current = 3e-08"))
    with pytest.raises(blocks.BlockError):
        blocks.plate_capacitances(plate_log().replace("plate b3 transfer = 6.666666667e-03",
                                                      "plate b3 transfer = -6.666666667e-03"))


def test_core_offset_reader():
    good = ("trip_mv = -1.079\nbracket_mv = -1.084 -1.074\nrace_ns = 22.68\nhold_ns = 15.2\n"
            "threshold_mv = 0.505\n")
    assert blocks.core_offset(good) == (-1.079, 22.68, 15.2, 0.505)
    pinned = good.replace("-1.084 -1.074", "-5 -4.990")
    with pytest.raises(blocks.BlockError):
        blocks.core_offset(pinned)
    with pytest.raises(blocks.BlockError):
        blocks.core_offset(good.replace("race_ns = 22.68\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.core_offset(good + "trip_mv = 0.1\n")
    with pytest.raises(blocks.BlockError):
        blocks.core_offset(good.replace("race_ns = 22.68", "race_ns = 60"))
    with pytest.raises(blocks.BlockError, match="no threshold"):
        blocks.core_offset(good.replace("threshold_mv = 0.505\n", ""))
    with pytest.raises(blocks.BlockError, match="outside the search window"):
        blocks.core_offset(good.replace("threshold_mv = 0.505", "threshold_mv = 7.5"))


def test_msb_trial_level_follows_the_model_capacitances():
    assert blocks.msb_trial_v(nominal_parameters()) == pytest.approx(blocks.MSB_TRIAL_V, abs=1e-12)
    assert blocks.model_offset_mv(-1.079, nominal_parameters()) == pytest.approx(-1.079, abs=1e-9)

    # 512 bank one unit heavy: trial level 0.3 + 1.2 x 249 / 513 V
    heavy = nominal_parameters(cap_512=257 * UNIT_FF)
    assert blocks.msb_trial_v(heavy) == pytest.approx(0.3 + 1.2 * 249 / 513, abs=1e-12)
    assert blocks.model_offset_mv(0.0, heavy) == pytest.approx(-1e3 * 1.2 * (249 / 513 - 496 / 1024), abs=1e-9)

    # one unit light moves it the other way
    light = nominal_parameters(cap_512=255 * UNIT_FF)
    assert blocks.model_offset_mv(0.0, light) > 0


def test_model_offset_counts_the_array_ratio_once(tmp_path):
    # An array whose 512 bank is one unit heavy, with a comparator offset of
    # +0.4 mV at the input: its core-level run trips the MSB at its own trial
    # level plus that offset, and prints both against the nominal level.
    comparator_mv = 0.4
    heavy = nominal_parameters(cap_512=257 * UNIT_FF)
    trip_mv = 1e3 * (blocks.msb_trial_v(heavy) - blocks.MSB_TRIAL_V) + comparator_mv
    inputs = volts([100.3, 495.7, 811.8])

    def unquantized(name, offset_mv):
        output, _ = model.run(tmp_path, name, inputs, dict(heavy, offset_mv=offset_mv), seed=1,
                              noiseless=True, trace=True)
        return np.array(model.unquantized_codes(output, len(inputs)))

    array = unquantized("array", comparator_mv)
    net = unquantized("net", blocks.model_offset_mv(trip_mv, heavy))
    twice = unquantized("twice", trip_mv)
    assert net == pytest.approx(array, abs=1e-3)

    # the ratio counted a second time moves every level by about one LSB
    assert array - twice == pytest.approx(np.full(3, 1.03), abs=0.02)


# ----------------------------------------------------------------------------
# Continuous agreement through the model
# ----------------------------------------------------------------------------

def model_unquantized(folder, name, inputs, parameters):
    output, _ = model.run(folder, name, inputs, parameters, seed=1, noiseless=True, trace=True)
    return model.unquantized_codes(output, len(inputs))


@pytest.mark.parametrize("shift_lsb", [0.0, 0.1, -0.1])
def test_model_offset_beside_the_threshold_reads_with_its_sign(tmp_path, shift_lsb):
    # The stand-in transistors convert exactly their input, and their
    # comparator's threshold reads it 0.85 LSB low. A model whose own
    # offset puts it 0.1 LSB higher reads +0.1 at every level; the offset
    # taken with the wrong sign would leave 1.7 LSB.
    threshold_lsb = -0.85
    continuous, levels = staircase_codes()
    parameters = nominal_parameters(offset_mv=-(threshold_lsb + shift_lsb) * LSB_MV)
    unquantized = model_unquantized(tmp_path, "shifted", levels, parameters)
    differences = model.continuous_differences(unquantized, continuous, threshold_lsb)
    assert differences == pytest.approx(np.full(8, shift_lsb), abs=2e-3)


@pytest.mark.parametrize("gain_lsb, passes", [(0.7, False), (0.02, True)])
def test_model_gain_error_against_the_settling_share(tmp_path, gain_lsb, passes):
    # One LSB of input is half a unit, and the sampled array is 1024 LSB,
    # so the termination made gain_lsb LSB larger raises the code at 1.5 V
    # by gain_lsb and leaves 0.3 V where it was.
    threshold_lsb = 0.51
    continuous, levels = staircase_codes()
    parameters = nominal_parameters(offset_mv=-threshold_lsb * LSB_MV,
                                    cap_term=UNIT_FF / 2 * (1 + gain_lsb))
    unquantized = model_unquantized(tmp_path, "gain", levels, parameters)
    error, level = model.continuous_error_lsb(unquantized, continuous, threshold_lsb)
    assert error == pytest.approx(gain_lsb, rel=0.02)
    assert level == 8
    assert (error <= CONTINUOUS_LIMIT_LSB) == passes


def test_path_noise_of_a_white_spectrum(tmp_path):
    density = 1e-16
    frequency = np.logspace(2, 11, 181)
    rows = ["frequency onoise_spectrum inoise_spectrum"]
    rows += [f"{f:.6e} {math.sqrt(density):.6e} {math.sqrt(density):.6e}" for f in frequency]
    spectrum = tmp_path / "noise_path.txt"
    spectrum.write_text("\n".join(rows) + "\n")

    value, delay = blocks.path_noise_uv("line_delay_ns = 20\n", spectrum)
    expected = math.sqrt(2 * density * (1 / 40e-9 - 156)) * 1e6
    assert delay == 20
    assert value == pytest.approx(expected, rel=1e-3)

    # half the line delay doubles the band
    value, _ = blocks.path_noise_uv("line_delay_ns = 10\n", spectrum)
    assert value == pytest.approx(expected * math.sqrt(2), rel=1e-3)

    with pytest.raises(blocks.BlockError):
        blocks.path_noise_uv("", spectrum)
    with pytest.raises(blocks.BlockError):
        blocks.path_noise_uv("line_delay_ns = 20\n", tmp_path / "missing.txt")


def test_unfilled_token_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.include @NETLIST@\n")
    with pytest.raises(blocks.BlockError):
        blocks.fill(template, {"HEADER": "h.spice"}, tmp_path / "out.sp")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def test_model_converts_code_centres(tmp_path):
    centres = np.array([-7.5, 0.5, 16.5, 300.5, 527.5, 528.5, 1039.5, 1055.5, 1062.5])
    output, _ = model.run(tmp_path, "centres", volts(centres), nominal_parameters(), seed=1,
                          noiseless=True)
    codes = [code for _, code, _ in model.conversions(output)]
    assert codes == [0, 0, 16, 300, 527, 528, 1039, 1055, 1055]


def test_model_offset_sign_and_unquantized_code(tmp_path):
    # a trip point one LSB higher reads every code one lower
    inputs = np.array([200.5, 700.5])
    parameters = nominal_parameters(offset_mv=1e3 * LSB_V)
    output, _ = model.run(tmp_path, "offset", volts(inputs), parameters, seed=1,
                          noiseless=True, trace=True)
    assert [code for _, code, _ in model.conversions(output)] == [199, 699]
    assert model.unquantized_codes(output, 2) == pytest.approx(inputs - 1, abs=0.01)


def test_model_noise_spreads_codes_as_injected(tmp_path):
    # With 0.5 LSB rms at the input, a code centre reads another code in
    # 31.7 % of conversions; 0.25 or 1 LSB would give 4.6 or 61.7 %.
    parameters = nominal_parameters()
    gain = blocks.attenuation(parameters)
    parameters["noise_uv"] = 0.5 * LSB_V * gain * 1e6
    output, _ = model.run(tmp_path, "noise", volts(np.full(4000, 400.5)), parameters, seed=7,
                          col_hold=True)
    codes = np.array([code for _, code, _ in model.conversions(output)])
    assert np.mean(codes != 400) == pytest.approx(0.317, abs=0.035)


def test_model_inputs_are_written_to_the_nanovolt(tmp_path):
    inputs = [0.3, 0.3000000006, -0.0123456784, 1.4999999994]
    output, _ = model.run(tmp_path, "inputs", inputs, nominal_parameters(), seed=1, noiseless=True)
    written = ["0.300000000", "0.300000001", "-0.012345678", "1.499999999"]
    assert (tmp_path / "inputs_inputs.txt").read_text() == "".join(f"{value}\n" for value in written)
    assert [vin for vin, _, _ in model.conversions(output)] == [float(value) for value in written]
    assert (tmp_path / "inputs.log").read_text().startswith(output)


@pytest.mark.parametrize("decision_ns, codes", [(48.8279, [100, 377, 655, 932]), (48.8281, [0, 0, 0, 0])])
def test_verilator_and_icarus_models_convert_alike(tmp_path, decision_ns, codes):
    # The Verilator build takes its clock from its own main, Icarus from the
    # testbench. A decision time either side of the 48.828 ns half period
    # tells a clock that is one picosecond off.
    if shutil.which("vvp") is None:
        pytest.fail("vvp is not on the PATH")
    parameters = nominal_parameters(noise_uv=100.0, decision_ns=decision_ns)
    inputs = volts(np.linspace(100.5, 932.5, 4))
    output, record = model.run(tmp_path, "verilator", inputs, parameters, seed=5, test_mode=True,
                               col_hold=True, trace=True)
    command = (tmp_path / "verilator.cmd").read_text().replace("verilator_record", "icarus_record").split()
    icarus = subprocess.run(["vvp", "-n", str(model.BINARY.with_suffix(".vvp"))] + command[1:],
                            capture_output=True, text=True, cwd=tmp_path, check=True).stdout

    def printed(text):
        return [line for line in text.splitlines() if line.startswith(("conversion", "trial", "saflo_model_tb"))]

    assert [code for _, code, _ in model.conversions(output)] == codes
    assert len(printed(output)) > 4 * 11
    assert printed(icarus) == printed(output)
    assert (tmp_path / "icarus_record.txt").read_text() == record.read_text()


def test_model_is_repeatable_from_its_seed(tmp_path):
    parameters = nominal_parameters(noise_uv=300.0)
    inputs = volts(np.linspace(100, 900, 50))
    first, _ = model.run(tmp_path, "first", inputs, parameters, seed=11)
    second, _ = model.run(tmp_path, "second", inputs, parameters, seed=11)
    other, _ = model.run(tmp_path, "other", inputs, parameters, seed=12)
    assert model.conversions(first) == model.conversions(second)
    assert model.conversions(first) != model.conversions(other)


def test_model_without_a_parameter_fails(tmp_path):
    parameters = nominal_parameters()
    del parameters["cap_term"]
    with pytest.raises(model.ModelError):
        model.run(tmp_path, "missing", volts([100.5]), parameters, seed=1)
    with pytest.raises(model.ModelError):
        model.run(tmp_path, "binary", volts([100.5]), nominal_parameters(), seed=1,
                  binary=tmp_path / "no_model")


def test_decision_after_the_half_cycle_is_lost(tmp_path):
    # 48.8 ns is the half cycle that cmp_clk stays high
    inputs = volts([300.5, 800.5])
    output, _ = model.run(tmp_path, "in_time", inputs, nominal_parameters(decision_ns=48.0),
                          seed=1, noiseless=True)
    assert [code for _, code, _ in model.conversions(output)] == [300, 800]
    output, _ = model.run(tmp_path, "late", inputs, nominal_parameters(decision_ns=49.5),
                          seed=1, noiseless=True)
    assert [code for _, code, _ in model.conversions(output)] == [0, 0]


def test_quiet_run_writes_the_same_record_and_no_conversion_lines(tmp_path):
    parameters = nominal_parameters(noise_uv=200.0)
    inputs = volts(np.linspace(20.5, 1030.5, 40))
    loud, loud_record = model.run(tmp_path, "loud", inputs, parameters, seed=3, test_mode=True,
                                  col_hold=True)
    quiet, quiet_record = model.run(tmp_path, "quiet", inputs, parameters, seed=3, test_mode=True,
                                    col_hold=True, quiet=True)
    assert len(model.conversions(loud)) == 40
    assert not [line for line in quiet.splitlines() if line.startswith("conversion")]
    assert "saflo_model_tb: 40 conversions" in quiet
    assert quiet_record.read_text() == loud_record.read_text()
    # the raw frame of the first conversion is streamed during the second
    assert len(quiet_record.read_text().splitlines()) == 39


def test_quiet_run_without_a_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="record"):
        model.run(tmp_path, "quiet", volts([100.5]), nominal_parameters(), seed=1, quiet=True)


def test_normal_mode_record_holds_the_decisions_of_every_conversion(tmp_path):
    parameters = nominal_parameters(cap_512=nominal_parameters()["cap_512"] * 0.996)
    inputs = volts(np.linspace(20.5, 1030.5, 40))
    _, record = model.run(tmp_path, "normal", inputs, parameters, seed=3, noiseless=True,
                          col_hold=True, quiet=True, record=True)
    normal = tester.read_record(record, test_mode=False)
    assert len(normal.vin) == 40
    assert np.allclose(normal.vin, inputs, atol=1e-9)

    # the normal conversions of test mode decide alike at the same inputs
    _, record = model.run(tmp_path, "test", inputs, parameters, seed=3, noiseless=True,
                          test_mode=True, col_hold=True, quiet=True)
    test = tester.read_record(record)
    kept = ~test.forced
    positions = np.searchsorted(normal.vin, test.vin[kept])
    assert np.array_equal(normal.raw[positions], test.raw[kept])
    assert np.any(normal.raw[:, tester.REDUNDANT_DECISION] == 1)
