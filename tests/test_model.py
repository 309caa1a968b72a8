# ------------------------------------------------------------------------------
# test_model.py  real-number model against known answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from dabsar import analysis, model
from dabsar.measure import LSB8, ideal_code8

CENTRES = (0.79805, 0.40430, 0.10195, -0.10195, -0.40430, -0.79805)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def ideal_word(code8):
    # n = 0 gives 8m + 1 and n = 4 gives 8m + 7
    return 8 * (code8 // 2) + (7 if code8 % 2 else 1)


# ==============================================================================
# Static levels
# ==============================================================================

def test_levels_without_noise_give_the_ideal_codes(folder):
    # the noise in params must be dropped, and inputs just either side of a
    # code edge must land on their own side
    levels = list(CENTRES) + [0.45 * LSB8, -0.45 * LSB8, 100.45 * LSB8, -37.55 * LSB8]
    codes = model.convert_levels(analysis.ideal_params(0.37), levels, folder=folder)
    assert [code8 for code8, _ in codes] == [ideal_code8(volts) for volts in levels]
    assert [code10 for _, code10 in codes] == [ideal_word(ideal_code8(volts)) for volts in levels]
    assert codes[0] == (241, 967) and codes[5] == (14, 57)


def test_cdac_gain_moves_the_top_code(folder):
    params = analysis.ideal_params(0.0)
    params["cdac_gain_error_pct"] = 1.0
    codes = model.convert_levels(params, [0.79805, -0.79805], folder=folder)
    assert [code8 for code8, _ in codes] == [240, 15]


def test_a_latch_slower_than_half_a_period_holds(folder):
    # no decision finishes before the logic reads DEC, so every decision reads
    # the reset state of the latch
    params = analysis.ideal_params(0.0)
    params["t_decide_ns"] = 40.0
    codes = model.convert_levels(params, [0.5, -0.5], folder=folder)
    assert codes == [(0, 1), (0, 1)]


# ==============================================================================
# Sine
# ==============================================================================

def test_sndr_of_a_known_spectrum():
    samples = 4096
    phase = 2 * math.pi * np.arange(samples) / samples
    tone = 0.8 * np.sin(251 * phase) + 0.008 * np.sin(753 * phase + 0.3) + 0.25
    assert model.sndr_fft(tone, 251) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(model.ModelError):
        model.sndr_fft(tone, 250)
    with pytest.raises(model.ModelError):
        model.sndr_fft(np.full(samples, 0.25), 251)


def test_prime_cycles():
    assert model.prime_cycles(4096) == 1021
    assert model.prime_cycles(1024) == 251


def test_model_tracks_the_analysis_at_the_design_noise(folder):
    params = analysis.ideal_params(analysis.DESIGN_NOISE_LSB8)
    modelled = model.convert_sine(params, seed=1, folder=folder)
    expected = analysis.evaluate(params)
    assert len(modelled["code10"]) == len(modelled["n"]) == 4096
    assert abs(modelled["sndr_db"] - expected["sndr_db"]) <= 0.5
    assert abs(modelled["sndr8_db"] - expected["sndr8_db"]) <= 0.5
    assert modelled["enob"] - modelled["enob8"] > 0.45


def test_memory_sign_follows_the_bench(folder):
    # a threshold lower after a 1 (negative memory_mv) is hysteresis and costs
    # SNDR, as in the analysis
    params = analysis.ideal_params(analysis.DESIGN_NOISE_LSB8)
    params["memory_mv"] = -0.2 * LSB8 * 1e3
    sticky = model.convert_sine(params, seed=1, folder=folder)["sndr_db"]
    params["memory_mv"] = 0.2 * LSB8 * 1e3
    alternating = model.convert_sine(params, seed=1, folder=folder)["sndr_db"]
    assert alternating - sticky > 0.4


# ==============================================================================
# Failures
# ==============================================================================

@pytest.mark.parametrize("text", ["noise_lsb8 0.37\nthreshold_mv_1 abc\n",
                                  analysis.ideal_params.__name__ + " 1\n",
                                  "noise_lsb8 0.37 0.5\n"])
def test_garbled_params_file_fails(folder, text):
    params_file = folder / "garbled.params"
    params_file.write_text(text)
    with pytest.raises(model.ModelError):
        model.simulate(params_file, ["+seed=1", "+conversions=8", "+cycles=3", "+amplitude=0.5"], 8,
                       folder=folder, name="garbled")


def test_params_file_lacking_a_name_fails(folder):
    lines = model.params_text(analysis.ideal_params(0.37)).splitlines()
    params_file = folder / "short.params"
    params_file.write_text("\n".join(line for line in lines if not line.startswith("tau_ns")) + "\n")
    with pytest.raises(model.ModelError):
        model.simulate(params_file, ["+seed=1", "+conversions=8", "+cycles=3", "+amplitude=0.5"], 8,
                       folder=folder, name="short")


WORDS = "word 967 241 4 11110001111\nword 57 14 0 00001110000\ndone 2\n"


def test_transcript_read_back():
    assert model.read_words(WORDS, 2) == ([967, 57], [241, 14], [4, 0])


@pytest.mark.parametrize("text", ["", WORDS.replace("done 2\n", ""), WORDS + "word 1 0 0 00000000000\n",
                                  WORDS.replace("word 57", "word 5x7"), "VCD warning\n" + WORDS,
                                  WORDS.replace(" 0 000", " 5 000")])
def test_transcript_garbled_or_short(text):
    with pytest.raises(model.ModelError):
        model.read_words(text, 2)


def test_transcript_count_of_words():
    with pytest.raises(model.ModelError):
        model.read_words(WORDS, 3)


# ==============================================================================
# Trim rule
# ==============================================================================

def test_count_fractions():
    assert model.count_fractions([0, 1, 1, 4, 2]) == pytest.approx([0.2, 0.4, 0.2, 0.0, 0.2])
    for counts in ([], [0, 5], [-1], [1.0]):
        with pytest.raises(model.ModelError):
            model.count_fractions(counts)


@pytest.mark.parametrize("noise, chosen", [([0.9, 0.7, 0.5, 0.39, 0.33, 0.25, 0.2, 0.15], 3),
                                           ([0.1, 0.15, 0.2, 0.25, 0.3, 0.38, 0.5, 0.7], 5)])
def test_choose_setting_nearest_the_design_noise(folder, noise, chosen):
    setting, fractions = model.choose_setting(analysis.ideal_params(), noise, seed=3, folder=folder,
                                              conversions=1024)
    assert setting == chosen
    assert len(fractions) == len(noise)
    ordered = [fractions[index] for index in np.argsort(noise)]
    assert ordered == sorted(ordered)
