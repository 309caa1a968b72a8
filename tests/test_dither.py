# ------------------------------------------------------------------------------
# test_dither.py  known answers for the input-noise demo figures
# ------------------------------------------------------------------------------

import math

import pytest

from dabsar import dither
from dabsar.measure import LSB8, MeasureError


def log_text(noise, conversions):
    lines = [f"noise_lsb8 = {noise}"]
    for number, (level, word) in enumerate(conversions, 1):
        lines += [f"level_{number} = {level}", f"vin_{number} = {level}", f"code10_{number} = {word}"]
    return "\n".join(lines) + "\n"


# three levels one LSB8 apart, word 512 standing for 0 V
LEVELS = [0.0, LSB8, 2 * LSB8]


# ---- averaged error --------------------------------------------------------------

def test_error_of_each_level_in_lsb8():
    # +1, 0 and -1 LSB10 from the levels; an LSB10 taken for an LSB8 gives four times this
    conversions = [(LEVELS[0], 513), (LEVELS[1], 516), (LEVELS[2], 519)]
    errors = dither.level_errors(conversions)
    assert errors == pytest.approx([0.25, 0.0, -0.25], abs=1e-9)
    assert dither.rms(errors) == pytest.approx(math.sqrt(0.125 / 3), abs=1e-9)


def test_words_are_averaged_before_the_error():
    # 512 and 520 average to 516, one LSB8 above 0 V; the other levels sit on their words
    conversions = [(LEVELS[0], 512), (LEVELS[0], 520), (LEVELS[1], 516), (LEVELS[1], 516),
                   (LEVELS[2], 520), (LEVELS[2], 520)]
    assert dither.level_errors(conversions) == pytest.approx([2 / 3, -1 / 3, -1 / 3], abs=1e-9)


def test_offset_is_removed_and_order_follows_the_levels():
    conversions = [(LEVELS[2], 519 + 7), (LEVELS[0], 513 + 7), (LEVELS[1], 516 + 7)]
    assert dither.level_errors(conversions) == pytest.approx([0.25, 0.0, -0.25], abs=1e-9)


def test_unequal_or_missing_levels_fail():
    with pytest.raises(MeasureError, match="unequal counts"):
        dither.level_errors([(LEVELS[0], 512), (LEVELS[0], 512), (LEVELS[1], 516), (LEVELS[2], 520)])
    with pytest.raises(MeasureError, match="2 levels found"):
        dither.level_errors([(LEVELS[0], 512), (LEVELS[1], 516)])


# ---- bench log -------------------------------------------------------------------

def test_figures_of_a_run():
    text = log_text(0.3, [(LEVELS[0], 513), (LEVELS[1], 516), (LEVELS[2], 519)] * 2)
    noise, count, error, _, applied = dither.run_figures(text)
    assert (noise, count) == (0.3, 2)
    assert error == pytest.approx(math.sqrt(0.125 / 3), abs=1e-9)
    assert applied == 0


def test_applied_noise_in_lsb8():
    # samples of +0.5 and -0.5 LSB8 about their levels: rms 0.5, not 0.5 of an LSB10
    conversions = [(0.1, 0.1 + LSB8 / 2, 569), (0.1, 0.1 - LSB8 / 2, 569)]
    assert dither.applied_noise(conversions) == pytest.approx(0.5, abs=1e-9)


def test_missing_or_garbled_lines_fail():
    good = [(LEVELS[0], 513), (LEVELS[1], 516), (LEVELS[2], 519)]
    with pytest.raises(MeasureError, match="noise_lsb8"):
        dither.read_conversions(log_text(0.3, good).replace("noise_lsb8 = 0.3\n", ""))
    with pytest.raises(MeasureError, match="code10_1"):
        dither.read_conversions("noise_lsb8 = 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        dither.read_conversions(log_text(0.3, good).replace("code10_2 = 516", "code10_2 = 5.1.6"))
    with pytest.raises(MeasureError, match="not a whole word"):
        dither.read_conversions(log_text(0.3, good).replace("code10_2 = 516", "code10_2 = 516.5"))
    with pytest.raises(MeasureError, match="level_3"):
        dither.read_conversions(log_text(0.3, good).replace("level_3 = ", "lvl_3 = "))


# ---- report ----------------------------------------------------------------------

def make_runs(folder, noises):
    for noise in noises:
        run = folder / f"tt_noise_lsb8_{noise}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log_text(noise, [(LEVELS[0], 513), (LEVELS[1], 516), (LEVELS[2], 519)]))


def test_runs_are_collected_by_noise(tmp_path):
    make_runs(tmp_path, ["1.6", "0.0", "0.3"])
    assert [result["noise"] for result in dither.collect(tmp_path)] == [0.0, 0.3, 1.6]


def test_a_run_without_its_log_or_with_another_noise_fails(tmp_path):
    make_runs(tmp_path, ["0.0"])
    (tmp_path / "tt_noise_lsb8_0.3").mkdir()
    with pytest.raises(MeasureError, match="missing"):
        dither.collect(tmp_path)
    (tmp_path / "tt_noise_lsb8_0.3" / "run.log").write_text(log_text(0.5, [(LEVELS[0], 513), (LEVELS[1], 516), (LEVELS[2], 519)]))
    with pytest.raises(MeasureError, match="not that of its folder"):
        dither.collect(tmp_path)


def test_report_needs_a_noiseless_run(tmp_path):
    make_runs(tmp_path, ["0.3"])
    with pytest.raises(MeasureError, match="noiseless"):
        dither.report(tmp_path, tmp_path / "x.rst", tmp_path / "x.png", "make sr-demo")
    with pytest.raises(MeasureError, match="no noise_lsb8 run"):
        dither.collect(tmp_path / "tt_noise_lsb8_0.3")


def test_trend_sentence_follows_the_figures():
    def results(*pairs):
        return [{"noise": noise, "error": error} for noise, error in pairs]

    assert "falls from 0.360 LSB8 without noise to 0.210 LSB8 at 0.3 LSB8 and rises again to 0.700" in \
        dither.trend(results((0, 0.36), (0.3, 0.21), (1.6, 0.70)))
    assert "does not rise again" in dither.trend(results((0, 0.36), (0.3, 0.30), (1.6, 0.21)))
    assert "never falls below" in dither.trend(results((0, 0.36), (0.3, 0.40), (1.6, 0.70)))
    with pytest.raises(MeasureError, match="one point"):
        dither.trend(results((0, 0.36)))
