# ============================================================================
# synthetic_converter.py    Behavioural SAR converter for the tester tests
# ============================================================================

import numpy as np

from saflo import tester

NOMINAL = tester.NOMINAL_WEIGHTS.astype(float)


class SyntheticConverter:
    """SAR with known weights in input LSB and Gaussian noise at every decision.

    The comparator says 1 when the input plus its noise reaches the offset
    plus the weights already set plus the weight on trial. In a forced
    conversion the 32 LSB decision is 0 whatever the comparator says. With
    memory, every decision after the first has its threshold moved by that
    many LSB towards the decision before it, which no set of weights
    describes.
    """

    def __init__(self, weights=NOMINAL, offset=0.0, sigma=0.25, seed=1, forcing=True, memory=0.0):
        self.weights = np.asarray(weights, dtype=float)
        self.offset = float(offset)
        self.sigma = float(sigma)
        self.forcing = forcing
        self.memory = float(memory)
        self.generator = np.random.default_rng(seed)

    def convert(self, x, forced):
        x = np.asarray(x, dtype=float)
        forced = np.asarray(forced, dtype=bool) & self.forcing
        raw = np.zeros((len(x), tester.DECISIONS), dtype=int)
        level = np.full(len(x), self.offset)
        previous = np.zeros(len(x), dtype=bool)
        for index, weight in enumerate(self.weights):
            noise = self.sigma * self.generator.standard_normal(len(x))
            # a comparator with memory leans towards its last decision
            lean = self.memory * (2 * previous - 1) if index else 0.0
            decision = x + noise + lean >= level + weight
            if index == tester.FORCED_DECISION:
                decision &= ~forced
            raw[:, index] = decision
            level += weight * decision
            previous = decision
        return raw

    def test_mode(self, x):
        """Raw decisions of consecutive test-mode conversions of one column."""
        forced = np.arange(len(x)) % 2 == 1
        return self.convert(x, forced), forced

    def held(self, x, conversions):
        """Codes of normal conversions at each held input in turn."""
        x = np.repeat(np.asarray(x, dtype=float), conversions)
        raw = self.convert(x, np.zeros(len(x), dtype=bool))
        return x, tester.nominal_code(raw)


# ----------------------------------------------------------------------------
# Stimulus and records
# ----------------------------------------------------------------------------

def ramp(sweeps=4, per_lsb=16, low=0.29, high=1.51):
    """Input in LSB for rising sweeps, each started a fraction of a step later.

    A sweep has an odd number of steps, so that the kinds swap from one
    sweep to the next.
    """
    start = tester.input_lsb(low)
    stop = tester.input_lsb(high)
    step = 1.0 / per_lsb
    points = int((stop - start) / step)
    points += 1 - points % 2
    grid = start + step * np.arange(points)
    return np.concatenate([grid + step * sweep / sweeps for sweep in range(sweeps)])


def volts(x):
    return (np.asarray(x) - tester.CODE_AT_VREFN) * tester.LSB + tester.VREFN


def record_lines(x, raw, first=1):
    codes = tester.nominal_code(raw)
    lines = []
    for number, (value, code, bits) in enumerate(zip(volts(x), codes, raw), start=first):
        pattern = "".join("1" if bit else "0" for bit in bits)
        lines.append(f"conversion {number} vin {value:.8f} code {code} raw {pattern}")
    return lines


def write_record(path, x, raw, first=1, header=True):
    lines = record_lines(x, raw, first)
    if header:
        lines.insert(0, "# synthetic converter, one held column in test mode")
    path.write_text("\n".join(lines) + "\n")
    return path


def staircase_codes(x, widths):
    """Codes of a noiseless converter whose code k is widths[k] LSB wide from 0."""
    return np.searchsorted(np.cumsum(widths), x, side="right")
