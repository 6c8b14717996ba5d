# ============================================================================
# spectrum.py    Coherent sine figures: SNDR, ENOB, SFDR, FOM
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

VREFN          = 0.3
VREFP          = 1.5
LSB_V          = (VREFP - VREFN) / 1024
CODE_AT_VREFN  = 16

# A full-scale sine spans vrefn to vrefp, 512 LSB of amplitude about code 528
FULL_SCALE     = 512.0
SPAN_CENTRE    = CODE_AT_VREFN + FULL_SCALE

MINIMUM_LENGTH = 64
HARMONICS      = 10


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class DynamicFigures:
    """Figures of one coherent record, powers in dB against the signal's.

    thd_db is negative (dBc). spectrum_dbfs holds one value per bin from DC
    to Nyquist against a full-scale sine of 512 LSB amplitude. DC is NaN
    because it is removed, and a bin with no power reads -inf.
    """
    amplitude: float
    signal_dbfs: float
    sndr_db: float
    snr_db: float
    thd_db: float
    sfdr_db: float
    spur_bin: int
    enob: float
    harmonic_bins: tuple
    spectrum_dbfs: np.ndarray


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def _check_count(count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise MeasurementError(f"record length {count!r} is not a whole number")
    if count < MINIMUM_LENGTH:
        raise MeasurementError(f"record of {count} samples, at least {MINIMUM_LENGTH} needed")
    if count % 2:
        raise MeasurementError(f"record of {count} samples has an odd length")
    return int(count)


def _check_cycles(cycles, count):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise MeasurementError(f"{cycles!r} cycles is not a whole number")
    if not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} cycles is not inside 0 to {count // 2} for {count} samples")
    if math.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles shares a factor with {count} samples, "
                               f"so samples repeat their phase")
    return int(cycles)


def coherent_cycles(count, fraction):
    """Odd cycle count nearest fraction * count and coprime with count.

    A tie goes to the lower count.
    """
    count = _check_count(count)
    if not (math.isfinite(fraction) and 0 < fraction < 0.5):
        raise MeasurementError(f"signal frequency {fraction} of the sample rate is not inside 0 to 0.5")

    target = fraction * count
    candidates = [k for k in range(1, (count + 1) // 2, 2) if math.gcd(k, count) == 1]
    if not candidates:
        raise MeasurementError(f"no odd cycle count is coprime with {count} samples")
    return min(candidates, key=lambda k: (abs(k - target), k))


def sine_input(count, cycles, amplitude, centre, phase=0.0):
    """Ideal sine of cycles whole periods over count samples, in the units of
    amplitude and centre."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasurementError(f"record length {count!r} is not a positive whole number")
    if not all(math.isfinite(value) for value in (cycles, amplitude, centre, phase)):
        raise MeasurementError("a sine parameter is not a number")
    angle = 2 * np.pi * cycles * np.arange(count) / count + phase
    return centre + amplitude * np.sin(angle)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def folded_bin(frequency_bin, count):
    """Bin of a frequency folded into the first Nyquist zone."""
    folded = frequency_bin % count
    return min(folded, count - folded)


def _ratio_db(numerator, denominator):
    if denominator <= 0:
        return math.inf
    return 10 * math.log10(numerator / denominator)


def effective_bits(sndr_db):
    return (sndr_db - 1.76) / 6.02


def analyse(codes, cycles, harmonics=HARMONICS, count=None):
    """Figures of a coherent sine record of codes, with no window.

    The signal sits in bin cycles. THD sums harmonics 2 to harmonics, each
    folded into the first Nyquist zone. A harmonic that folds onto DC or onto
    the signal bin is skipped, since its power cannot be told from either,
    and a bin that two harmonics share is counted once. With cycles coprime
    with the count, none of this happens to orders below half the count.

    SFDR is the signal against the largest bin other than DC and the signal,
    harmonic or not. The power of a bin is the mean square of its tone, so a
    sine of amplitude A reads A^2 / 2.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise MeasurementError(f"record has {codes.ndim} dimensions, one expected")
    if codes.size == 0:
        raise MeasurementError("record is empty")
    if count is not None and codes.size != count:
        raise MeasurementError(f"record holds {codes.size} samples, {count} expected")
    length = _check_count(codes.size)
    cycles = _check_cycles(cycles, length)
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise MeasurementError(f"highest harmonic {harmonics!r} is not a whole number of 2 or more")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("record holds a value that is not a number")
    if np.ptp(codes) == 0:
        raise MeasurementError(f"record is constant at {codes[0]:g}")

    # One-sided power, DC removed
    power = np.abs(np.fft.rfft(codes)) ** 2 / length ** 2
    power[1:length // 2] *= 2
    power[0] = 0.0

    largest = int(np.argmax(power))
    if largest != cycles:
        raise MeasurementError(f"largest bin is {largest}, not the signal's bin {cycles}, "
                               f"so the record holds no sine of {cycles} cycles")
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0

    # Harmonics
    places = (folded_bin(order * cycles, length) for order in range(2, harmonics + 1))
    bins = [place for place in dict.fromkeys(places) if place not in (0, cycles)]
    distortion = float(np.sum(power[bins]))
    noise_and_distortion = float(np.sum(others))
    noise = max(noise_and_distortion - distortion, 0.0)

    spur = int(np.argmax(others))
    sndr_db = _ratio_db(signal, noise_and_distortion)
    with np.errstate(divide="ignore"):
        spectrum_dbfs = 10 * np.log10(power / (FULL_SCALE ** 2 / 2))
    spectrum_dbfs[0] = np.nan

    return DynamicFigures(
        amplitude=math.sqrt(2 * signal),
        signal_dbfs=float(spectrum_dbfs[cycles]),
        sndr_db=sndr_db,
        snr_db=_ratio_db(signal, noise),
        thd_db=-_ratio_db(signal, distortion),
        sfdr_db=_ratio_db(signal, others[spur]),
        spur_bin=spur,
        enob=effective_bits(sndr_db),
        harmonic_bins=tuple(bins),
        spectrum_dbfs=spectrum_dbfs)


# ----------------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------------

def walden_fom(power_w, enob, sample_rate):
    """Walden figure of merit P / (2^ENOB fs), in joules per conversion step."""
    if not (math.isfinite(power_w) and power_w > 0):
        raise MeasurementError(f"power {power_w} W is not positive")
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise MeasurementError(f"sample rate {sample_rate} S/s is not positive")
    if not math.isfinite(enob):
        raise MeasurementError(f"ENOB {enob} is not a number")
    return power_w / (2 ** enob * sample_rate)
