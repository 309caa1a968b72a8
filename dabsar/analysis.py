# ------------------------------------------------------------------------------
# analysis.py  analytic SNDR of the search and the repeats
# ------------------------------------------------------------------------------

# The code probability is the product of the threshold probabilities along the
# search and the count of the repeats at the frozen threshold, taken over a
# sine ("Analysis of SAR ADC Performance Enhancement Utilizing Stochastic
# Resonance", section III). Unlike that paper, the error is not taken against
# the input. The signal is the fundamental of the expected output and the
# rest, DC aside, is noise and distortion, as an FFT of the model sees it.
# The supply is taken at its nominal value and every decision as resolved in
# time, so supply_mv_per_v, t_decide_ns and tau_ns act only in the model.

import functools
import math
from math import comb

import numpy as np

from dabsar.measure import FULL_SCALE, LSB8, LSB10, MeasureError

DESIGN_NOISE_LSB8 = 0.39
SEARCH_BITS       = 7
DECISIONS         = 8
MAX_REPEATS       = 3
TABLE_3           = (-3, -1, 0, 1, 3)   # LSB10, the table in sar_ctrl

PARAMETERS = ("noise_lsb8", "threshold_mv", "supply_mv_per_v", "memory_mv", "drift_lsb8",
              "cdac_gain_error_pct", "step_error_p_lsb8", "step_error_n_lsb8", "t_decide_ns", "tau_ns",
              "vdd", "vref")

# Parameters that are lists: their length and the number of their first entry
# in the model's file (threshold_mv_1 is decision 1, step_error_p_lsb8_0 bit 0)
LISTS = {"threshold_mv": (DECISIONS, 1), "step_error_p_lsb8": (SEARCH_BITS, 0),
         "step_error_n_lsb8": (SEARCH_BITS, 0)}
NON_NEGATIVE = ("noise_lsb8", "t_decide_ns", "tau_ns")
POSITIVE     = ("vdd", "vref")


class ParameterError(MeasureError):
    pass


# ==============================================================================
# Parameters
# ==============================================================================

def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name} = {value} is not finite")
    return float(value)


def check_params(params):
    """A copy of params with every value a float, or ParameterError."""
    if not isinstance(params, dict):
        raise ParameterError("the parameters must be a dictionary")
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing:
        raise ParameterError("missing parameter " + ", ".join(missing))
    if unknown:
        raise ParameterError("unknown parameter " + ", ".join(unknown))

    checked = {}
    for name in PARAMETERS:
        if name in LISTS:
            length, first = LISTS[name]
            values = params[name]
            if not isinstance(values, (list, tuple)) or len(values) != length:
                raise ParameterError(f"{name} must list {length} values, not {values!r}")
            checked[name] = [finite(f"{name}_{k}", value) for k, value in enumerate(values, first)]
        else:
            checked[name] = finite(name, params[name])
    for name in NON_NEGATIVE:
        if checked[name] < 0:
            raise ParameterError(f"{name} = {checked[name]} is negative")
    for name in POSITIVE:
        if checked[name] <= 0:
            raise ParameterError(f"{name} = {checked[name]} is not positive")
    return checked


def ideal_params(noise_lsb8=DESIGN_NOISE_LSB8):
    """Ideal thresholds, no memory, drift, gain or step error."""
    return {"noise_lsb8": noise_lsb8, "threshold_mv": [0.0] * DECISIONS, "supply_mv_per_v": 0.0,
            "memory_mv": 0.0, "drift_lsb8": 0.0, "cdac_gain_error_pct": 0.0,
            "step_error_p_lsb8": [0.0] * SEARCH_BITS, "step_error_n_lsb8": [0.0] * SEARCH_BITS,
            "t_decide_ns": 0.0, "tau_ns": 0.0, "vdd": 1.2, "vref": 0.9}


def check_repeats(repeats):
    if isinstance(repeats, bool) or not isinstance(repeats, int) or not 0 <= repeats <= MAX_REPEATS:
        raise ParameterError(f"repeats = {repeats!r} is not 0 to {MAX_REPEATS}")
    return repeats


# ==============================================================================
# Decision probability
# ==============================================================================

def erfc(x):
    """Complementary error function with a relative error below 1.2e-7 in both tails."""
    z = np.abs(x)
    t = 1.0 / (1.0 + 0.5 * z)
    poly = (-1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806
            + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223
            + t * 0.17087277)))))))))
    tail = t * np.exp(-z * z + poly)
    return np.where(x >= 0, tail, 2.0 - tail)


def decision(overdrive, sigma):
    """Probabilities of a 1 and of a 0 for an overdrive (residue minus threshold)."""
    if sigma == 0:
        one = np.where(overdrive > 0, 1.0, np.where(overdrive < 0, 0.0, 0.5))
        return one, 1.0 - one
    scaled = overdrive / (sigma * math.sqrt(2.0))
    return 0.5 * erfc(-scaled), 0.5 * erfc(scaled)


# ==============================================================================
# Code probability
# ==============================================================================

def search_steps(params):
    """DAC steps of each search bit in V, (after a 0, after a 1), with the CDAC
    gain and the step error of the plate that moves.

    The plates start alternately on VSS (bits 6, 4, 2 and 0) and on VREF, so a
    1 moves the N plate of an even bit and the P plate of an odd one, and a 0
    the other plate.
    """
    gain = 1.0 + params["cdac_gain_error_pct"] / 100.0
    steps = []
    for bit in reversed(range(SEARCH_BITS)):
        ideal = params["vref"] * gain * 2**bit / 2**SEARCH_BITS
        error_p = params["step_error_p_lsb8"][bit] * LSB8
        error_n = params["step_error_n_lsb8"][bit] * LSB8
        after_one, after_zero = (error_n, error_p) if bit % 2 == 0 else (error_p, error_n)
        steps.append((ideal + after_zero, ideal + after_one))
    return steps


def code_probability(params, volts, repeats=MAX_REPEATS):
    """Per input, P(code8) with shape (inputs, 256), and for r = 0 to repeats
    P(m, n) with shape (inputs, 128, r + 2), n counting decision 8 and r repeats."""
    params = check_params(params)
    repeats = check_repeats(repeats)
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    sigma = params["noise_lsb8"] * LSB8
    thresholds = [value * 1e-3 for value in params["threshold_mv"]]
    memory = params["memory_mv"] * 1e-3
    drift = params["drift_lsb8"] * LSB8

    # memory_mv is the threshold after a 1 less that after a 0, signed as the
    # model's comparator and the threshold bench take it. A negative value is
    # hysteresis and favours repeating the previous decision.
    def hysteresis(previous):
        return -memory * (previous - 0.5)

    # Search: decision 1 follows the previous conversion's last repeat, taken
    # as either with equal weight
    paths = np.ones((volts.size, 1))
    dac = np.zeros(1)
    for k, (step_down, step_up) in enumerate(search_steps(params), 1):
        residue = volts[:, None] - dac[None, :]
        if k == 1:
            after_one = decision(residue - thresholds[0] + hysteresis(1), sigma)
            after_zero = decision(residue - thresholds[0] + hysteresis(0), sigma)
            one, zero = (after_one[0] + after_zero[0]) / 2, (after_one[1] + after_zero[1]) / 2
        else:
            previous = np.arange(dac.size) & 1
            one, zero = decision(residue - thresholds[k - 1] + hysteresis(previous), sigma)
        paths = np.stack([paths * zero, paths * one], axis=-1).reshape(volts.size, -1)
        dac = np.stack([dac - step_down, dac + step_up], axis=-1).reshape(-1)

    # Decision 8 and the repeats on the frozen residue, which drifts linearly
    # up to the third repeat; the chain holds the count and the last decision
    residue = volts[:, None] - dac[None, :]
    last = np.arange(dac.size) & 1
    one, zero = decision(residue - thresholds[-1] + hysteresis(last), sigma)
    code8 = np.stack([paths * zero, paths * one], axis=-1).reshape(volts.size, -1)

    chain = np.zeros((volts.size, dac.size, 2, 2))
    chain[:, :, 0, 0] = paths * zero
    chain[:, :, 1, 1] = paths * one
    counts = [chain.sum(axis=-1)]
    for j in range(1, repeats + 1):
        moved = residue + drift * j / 3
        after_zero = decision(moved - thresholds[-1] + hysteresis(0), sigma)
        after_one = decision(moved - thresholds[-1] + hysteresis(1), sigma)
        following = np.zeros((volts.size, dac.size, j + 2, 2))
        for previous, (one, zero) in enumerate((after_zero, after_one)):
            following[:, :, 1:, 1] += chain[:, :, :, previous] * one[:, :, None]
            following[:, :, :-1, 0] += chain[:, :, :, previous] * zero[:, :, None]
        chain = following
        counts.append(chain.sum(axis=-1))
    return code8, counts


# ==============================================================================
# Posterior table
# ==============================================================================

def posterior_means(noise_lsb8, repeats=MAX_REPEATS, points=16000):
    """E[residue | n] in LSB10, the residue uniform over +-1 LSB8 about the last threshold.

    A count that the noise can never give (n between 0 and repeats + 1 at zero
    noise) gets 0, the value its odd symmetry asks for.
    """
    repeats = check_repeats(repeats)
    noise_lsb8 = finite("noise_lsb8", noise_lsb8)
    if noise_lsb8 < 0:
        raise ParameterError(f"noise_lsb8 = {noise_lsb8} is negative")
    half = LSB8 / LSB10
    residue = (np.arange(points) + 0.5) * 2 * half / points - half
    one, zero = decision(residue, noise_lsb8 * half)
    decisions = repeats + 1
    means = []
    for n in range(decisions + 1):
        likelihood = comb(decisions, n) * one**n * zero**(decisions - n)
        total = likelihood.sum()
        means.append(float((residue * likelihood).sum() / total) if total > 0 else 0.0)
    return means


def nearest(value):
    """Rounding half away from zero, which keeps the table odd-symmetric."""
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def table(repeats=MAX_REPEATS, noise_lsb8=DESIGN_NOISE_LSB8):
    """T_r in LSB10: the posterior means rounded to LSB10."""
    return [nearest(mean) for mean in posterior_means(noise_lsb8, repeats)]


# ==============================================================================
# SNDR over a sine
# ==============================================================================

def enob(sndr):
    return (sndr - 1.76) / 6.02


def sndr_of(signal_mean, square_mean, phase_sine):
    """SNDR in dB from E[y], E[y^2] on a uniform half-period phase grid."""
    fundamental = 2 * np.mean(signal_mean * phase_sine)
    signal = fundamental**2 / 2
    total = np.mean(square_mean) - np.mean(signal_mean)**2
    if signal <= 0 or total <= signal:
        raise MeasureError("the output holds no sine, or nothing but the sine")
    return 10 * math.log10(signal / (total - signal))


def sine_phase(points):
    """Uniform phase grid over a half period, which meets every input of the sine."""
    return -math.pi / 2 + math.pi * (np.arange(points) + 0.5) / points


def evaluate_repeats(params, *, repeats=MAX_REPEATS, amplitude_dbfs=-1.0, tables=None, points=16384, chunk=1024):
    """Figures for r = 0 to repeats: SNDR and ENOB of the word and of code8, the
    gain and the fraction of counts n with 0 < n < r + 1 (disagreeing decisions).

    tables gives the level table of each r in LSB10, T_r at the design noise unless given.
    """
    params = check_params(params)
    repeats = check_repeats(repeats)
    amplitude_dbfs = finite("amplitude_dbfs", amplitude_dbfs)
    tables = [table(r) for r in range(repeats + 1)] if tables is None else tables
    if len(tables) != repeats + 1 or any(len(levels) != r + 2 for r, levels in enumerate(tables)):
        raise ParameterError(f"tables {tables!r} do not fit 0 to {repeats} repeats")

    phase_sine = np.sin(sine_phase(points))
    volts = FULL_SCALE * 10**(amplitude_dbfs / 20) * phase_sine

    # outputs in LSB10 about mid-scale
    m = np.arange(2**SEARCH_BITS)[:, None]
    words = [8 * m + 4 + np.array(levels, dtype=float)[None, :] - 512 for levels in tables]
    code8 = 4 * np.arange(2**(SEARCH_BITS + 1)) + 2 - 512
    mean8, square8 = np.zeros(points), np.zeros(points)
    mean, square, disagree = (np.zeros((repeats + 1, points)) for _ in range(3))
    for start in range(0, points, chunk):
        part = slice(start, start + chunk)
        p_code8, p_counts = code_probability(params, volts[part], repeats)
        mean8[part] = p_code8 @ code8
        square8[part] = p_code8 @ code8**2
        for r, (p_count, word) in enumerate(zip(p_counts, words)):
            mean[r, part] = np.einsum("imn,mn->i", p_count, word)
            square[r, part] = np.einsum("imn,mn->i", p_count, word**2)
            disagree[r, part] = p_count[:, :, 1:-1].sum(axis=(1, 2))

    sndr8 = sndr_of(mean8, square8, phase_sine)
    figures = []
    for r in range(repeats + 1):
        sndr = sndr_of(mean[r], square[r], phase_sine)
        figures.append({"repeats": r, "sndr_db": sndr, "enob": enob(sndr), "sndr8_db": sndr8,
                        "enob8": enob(sndr8), "gain": enob(sndr) - enob(sndr8),
                        "disagree": float(disagree[r].mean()), "table": list(tables[r])})
    return figures


def evaluate(params, *, repeats=MAX_REPEATS, amplitude_dbfs=-1.0, words=None, points=16384):
    """The figures of evaluate_repeats for one repeat count, words its table."""
    repeats = check_repeats(repeats)
    tables = None
    if words is not None:
        tables = [table(r) for r in range(repeats)] + [list(words)]
    return evaluate_repeats(params, repeats=repeats, amplitude_dbfs=amplitude_dbfs, tables=tables,
                            points=points)[-1]


def sndr_db(params, *, repeats=MAX_REPEATS, amplitude_dbfs=-1.0):
    """SNDR of the 10-bit word in dB."""
    return evaluate(params, repeats=repeats, amplitude_dbfs=amplitude_dbfs)["sndr_db"]


# A die's offset is random, and the word's levels repeat every 2 LSB8, so the
# gain on a fixed sine depends on where the offset puts the sine against them.
# The offsets are evaluated on 4096 points of the sine, where ENOB and gain
# agree with 16384 points to 1e-4 bit at 0.39 LSB8, at a quarter of the time.
OFFSETS       = 8
OFFSET_POINTS = 4096


def offset_params(params, offsets=OFFSETS):
    """params with each of offsets spread evenly over 2 LSB8 added to every threshold."""
    checked = check_params(params)
    spread = []
    for k in range(offsets):
        shift_mv = k * 2 * LSB8 * 1e3 / offsets
        spread.append(dict(checked, threshold_mv=[value + shift_mv for value in checked["threshold_mv"]]))
    return spread


def worst_of(figures):
    """The lowest ENOB and the lowest gain of a list of evaluate figures."""
    return min(item["enob"] for item in figures), min(item["gain"] for item in figures)


@functools.lru_cache(maxsize=None)
def target_fraction(repeats=MAX_REPEATS):
    """Fraction of disagreeing counts on a -1 dBFS sine at the design noise, the trim rule's target.

    It is lower than a residue uniform over +-1 LSB8 would give (0.379 for
    three repeats), because a noisy decision 7 leaves the residue outside
    that range and the four decisions then agree.
    """
    return evaluate(ideal_params(), repeats=repeats)["disagree"]


# ==============================================================================
# Command line
# ==============================================================================

BUDGET_NOISE = (0.25, 0.30, 0.33, 0.37, 0.42, 0.455, 0.50)


def budget():
    print(f"{'noise (LSB8)':>12} {'enob':>6} {'enob8':>6} {'gain':>6} {'disagree':>9}")
    for noise in BUDGET_NOISE:
        figures = evaluate(ideal_params(noise))
        print(f"{noise:>12.3f} {figures['enob']:>6.3f} {figures['enob8']:>6.3f} "
              f"{figures['gain']:>6.3f} {figures['disagree']:>9.4f}")


if __name__ == "__main__":
    budget()
