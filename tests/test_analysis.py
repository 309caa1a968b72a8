# ------------------------------------------------------------------------------
# test_analysis.py  known answers for the analytic SNDR
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from dabsar import analysis
from dabsar.measure import FULL_SCALE, LSB8, LSB10

SAR_CTRL = Path(__file__).resolve().parent.parent / "rtl" / "sar_ctrl.sv"


def with_thresholds(noise, thresholds):
    params = analysis.ideal_params(noise)
    params["threshold_mv"] = list(thresholds)
    return params


def shifted(decision, shift_mv, noise=0.0):
    thresholds = [0.0] * analysis.DECISIONS
    thresholds[decision - 1] = shift_mv
    return with_thresholds(noise, thresholds)


# ==============================================================================
# Plain quantizer
# ==============================================================================

def test_no_repeats_no_noise_is_a_plain_quantizer():
    full = analysis.evaluate_repeats(analysis.ideal_params(0.0), repeats=0, amplitude_dbfs=0.0)[0]
    assert full["sndr_db"] == pytest.approx(6.02 * 8 + 1.76, abs=0.25)
    assert full["enob"] == pytest.approx(8.0, abs=0.04)
    assert full["sndr8_db"] == pytest.approx(full["sndr_db"], abs=1e-9)


def test_sndr_follows_the_amplitude():
    full = analysis.evaluate_repeats(analysis.ideal_params(0.0), repeats=0, amplitude_dbfs=0.0)[0]
    small = analysis.evaluate_repeats(analysis.ideal_params(0.0), repeats=0, amplitude_dbfs=-6.0)[0]
    assert full["sndr_db"] - small["sndr_db"] == pytest.approx(6.0, abs=0.3)


def test_enob_of_a_plain_quantizer():
    assert analysis.enob(6.02 * 10 + 1.76) == pytest.approx(10.0)
    assert analysis.enob(1.76) == pytest.approx(0.0)


# ==============================================================================
# Repeats
# ==============================================================================

def test_zero_noise_repeats_change_nothing():
    params = analysis.ideal_params(0.0)
    tables = [analysis.table(r, noise_lsb8=0.0) for r in range(4)]
    figures = analysis.evaluate_repeats(params, repeats=3, tables=tables)
    for figure in figures:
        assert figure["sndr_db"] == pytest.approx(figures[0]["sndr_db"], abs=1e-9)
        assert figure["disagree"] < 1e-12

    volts = np.linspace(-0.85, 0.85, 301)
    code8, counts = analysis.code_probability(params, volts, repeats=3)
    for r, count in enumerate(counts):
        assert count[:, :, 1:-1].sum() < 1e-12
        assert np.allclose(count[:, :, 0], code8[:, 0::2])
        assert np.allclose(count[:, :, r + 1], code8[:, 1::2])


def test_repeats_gain_at_the_design_noise():
    figures = analysis.evaluate_repeats(analysis.ideal_params(0.37), repeats=3)
    assert figures[3]["enob"] - figures[0]["enob"] > 0.4
    assert figures[3]["gain"] == pytest.approx(figures[3]["enob"] - figures[3]["enob8"])
    assert figures[0]["enob"] == pytest.approx(figures[0]["enob8"], abs=1e-9)


# ==============================================================================
# Table
# ==============================================================================

@pytest.mark.parametrize("noise", [0.2, 0.37, 0.6])
@pytest.mark.parametrize("repeats", [0, 1, 2, 3])
def test_table_is_odd_symmetric(noise, repeats):
    means = analysis.posterior_means(noise, repeats)
    assert len(means) == repeats + 2
    for n in range(repeats + 2):
        assert means[n] == pytest.approx(-means[repeats + 1 - n], abs=1e-9)
    assert all(low < high for low, high in zip(means, means[1:]))
    assert means[0] < 0


def test_posterior_mean_by_hand():
    # residue uniform over +-4 LSB10, four decisions all 0, midpoint sum with math.erf
    sigma = 0.37 * 4
    points = 8000
    weighted, total = 0.0, 0.0
    for index in range(points):
        residue = -4 + 8 * (index + 0.5) / points
        zero = 0.5 * (1 - math.erf(residue / (sigma * math.sqrt(2))))
        weighted += residue * zero**4
        total += zero**4
    means = analysis.posterior_means(0.37, 3)
    assert means[0] == pytest.approx(weighted / total, abs=0.01)
    assert means[4] == pytest.approx(-weighted / total, abs=0.01)


def test_design_table_is_the_one_in_the_logic():
    assert analysis.table(3) == [-3, -1, 0, 1, 3]

    # sar_ctrl holds 4 + T[n] in the low three bits of the word
    text = SAR_CTRL.read_text()
    block = re.search(r"case \(ones\)(.*?)endcase", text, re.S)
    assert block, "sar_ctrl has no case on ones"
    levels = [int(value) - 4 for value in re.findall(r"level = 3'd(\d)", block[1])]
    assert levels == analysis.table(3)


def test_design_table_needs_the_design_noise():
    assert analysis.table(3, noise_lsb8=0.0) == [-2, 0, 0, 0, 2]


# ==============================================================================
# Thresholds
# ==============================================================================

def decision_thresholds(decision):
    """Where decision k flips, in V, with an ideal CDAC."""
    width = 2 * FULL_SCALE / 2**decision
    return [-FULL_SCALE + (2 * j + 1) * width for j in range(2**(decision - 1))]


def band_fraction(low, high, amplitude):
    """Fraction of a sine's period spent between low and high."""
    def clip(v):
        return max(-1.0, min(1.0, v / amplitude))
    return (math.asin(clip(high)) - math.asin(clip(low))) / math.pi


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_shift_costs_the_misplaced_codes(sign):
    # A threshold of decision 4 moved by one LSB8 sends the inputs in a band of
    # one LSB8 beside each of its 8 places one code off. That adds LSB8^2 to
    # the error power over the fraction f of the sine inside the bands, less
    # the DC that the error mean adds.
    amplitude = FULL_SCALE * 10**(-1 / 20)
    fraction = 0.0
    for place in decision_thresholds(4):
        low, high = (place, place + LSB8) if sign > 0 else (place - LSB8, place)
        fraction += band_fraction(low, high, amplitude)
    assert 0.04 < fraction < 0.06

    plain = analysis.evaluate_repeats(analysis.ideal_params(0.0), repeats=0)[0]["sndr_db"]
    moved = analysis.evaluate_repeats(shifted(4, sign * LSB8 * 1e3), repeats=0)[0]["sndr_db"]
    signal = amplitude**2 / 2
    noise = signal / 10**(plain / 10)
    expected = 10 * math.log10((noise + LSB8**2 * (fraction - fraction**2)) / noise)
    assert plain - moved == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_shift_moves_the_code_the_right_way(sign):
    # half an LSB8 inside the band, the code is one below ideal for a raised
    # threshold and one above for a lowered one
    place = decision_thresholds(4)[5]
    volts = place + sign * 0.5 * LSB8
    ideal = math.floor((volts + FULL_SCALE) / LSB8)
    code8, _ = analysis.code_probability(shifted(4, sign * LSB8 * 1e3), [volts], repeats=0)
    assert int(np.argmax(code8[0])) == ideal - sign
    assert code8[0].max() == pytest.approx(1.0)


def test_threshold_raised_on_decision_8_halves_the_codes():
    # every odd code is lost at zero noise, so code8 becomes a 7-bit quantizer
    plain = analysis.evaluate_repeats(analysis.ideal_params(0.0), repeats=0)[0]["sndr_db"]
    moved = analysis.evaluate_repeats(shifted(8, LSB8 * 1e3), repeats=0)[0]["sndr_db"]
    assert plain - moved == pytest.approx(6.02, abs=0.2)


# ==============================================================================
# Comparator memory and CDAC gain
# ==============================================================================

def test_memory_as_hysteresis_costs_gain():
    # 0.2 LSB8 of hysteresis (threshold after a 1 below that after a 0) at the
    # design noise takes the gain below 0.5 bit, and the other sign does not
    params = analysis.ideal_params(0.37)
    plain = analysis.evaluate(params)
    params["memory_mv"] = -0.2 * LSB8 * 1e3
    sticky = analysis.evaluate(params)
    params["memory_mv"] = 0.2 * LSB8 * 1e3
    alternating = analysis.evaluate(params)
    assert plain["gain"] > 0.52
    assert sticky["gain"] < 0.5
    assert alternating["gain"] > plain["gain"]


def test_cdac_gain_error_of_one_percent_moves_the_top_code():
    # 1 % of DAC gain is about one LSB8 at 0.8 V, so the code at 0.79805 V moves down by one
    params = analysis.ideal_params(0.0)
    code8, _ = analysis.code_probability(params, [0.79805], repeats=0)
    params["cdac_gain_error_pct"] = 1.0
    slow, _ = analysis.code_probability(params, [0.79805], repeats=0)
    assert int(np.argmax(code8[0])) == 241
    assert int(np.argmax(slow[0])) == 240


# ==============================================================================
# Trim target
# ==============================================================================

def test_trim_target_between_the_uniform_residue_and_zero():
    target = analysis.target_fraction()
    quiet = analysis.evaluate(analysis.ideal_params(0.0))["disagree"]
    assert quiet < 1e-12
    assert 0.30 < target < 0.379
    assert analysis.evaluate(analysis.ideal_params(0.42))["disagree"] > target


# ==============================================================================
# Parameters
# ==============================================================================

GARBLED = [
    ("noise_lsb8", "0.37"),
    ("noise_lsb8", float("nan")),
    ("noise_lsb8", -0.1),
    ("noise_lsb8", True),
    ("threshold_mv", [0.0] * 7),
    ("threshold_mv", [0.0] * 7 + ["x"]),
    ("threshold_mv", [0.0] * 7 + [float("inf")]),
    ("threshold_mv", 0.0),
    ("memory_mv", None),
    ("vdd", 0.0),
    ("vref", -0.9),
    ("tau_ns", -1.0),
]


@pytest.mark.parametrize("name, value", GARBLED)
def test_garbled_parameter_fails(name, value):
    params = analysis.ideal_params()
    params[name] = value
    with pytest.raises(analysis.ParameterError):
        analysis.check_params(params)
    with pytest.raises(analysis.ParameterError):
        analysis.sndr_db(params)


@pytest.mark.parametrize("name", analysis.PARAMETERS)
def test_missing_parameter_fails(name):
    params = analysis.ideal_params()
    del params[name]
    with pytest.raises(analysis.ParameterError, match=name):
        analysis.check_params(params)


def test_unknown_parameter_fails():
    params = analysis.ideal_params()
    params["noise_mv"] = 2.6
    with pytest.raises(analysis.ParameterError, match="noise_mv"):
        analysis.check_params(params)


@pytest.mark.parametrize("repeats", [-1, 4, 2.0, True])
def test_repeat_count_out_of_range_fails(repeats):
    with pytest.raises(analysis.ParameterError):
        analysis.sndr_db(analysis.ideal_params(), repeats=repeats)


def test_table_of_the_wrong_length_fails():
    with pytest.raises(analysis.ParameterError):
        analysis.evaluate(analysis.ideal_params(), words=[-3, 0, 3])
