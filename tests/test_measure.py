# ------------------------------------------------------------------------------
# test_measure.py  known answers for the conversion figures
# ------------------------------------------------------------------------------

import pytest

from dabsar import measure

CENTRES = [0.79805, 0.40430, 0.10195, -0.10195, -0.40430, -0.79805]
IDEAL   = [241, 185, 142, 113, 70, 14]


def log_text(codes, words=None, volts=CENTRES):
    words = words or [4 * code + 2 for code in codes]
    lines = []
    for level, (v, code, word) in enumerate(zip(volts, codes, words), 1):
        lines += [f"vin_{level} = {v}", f"code8_{level} = {code}", f"code10_{level} = {word}", f"residue_{level}_mv = 0.5"]
    return "\n".join(lines) + "\n"


# ---- ideal transfer ----------------------------------------------------------

def test_ideal_codes_at_the_code_centres():
    assert [measure.ideal_code8(v) for v in CENTRES] == IDEAL


def test_ideal_code_sign_and_scale():
    # a swapped sign gives 14 for +0.79805 V, a doubled LSB gives 184
    assert measure.ideal_code8(0.79805) == 241
    assert measure.ideal_code8(-0.79805) == 14
    assert measure.ideal_code8(0.0) == 128
    assert measure.ideal_code8(-1e-6) == 127
    assert measure.ideal_code10(0.0) == 512


# ---- code error --------------------------------------------------------------

def test_mean_code_error_is_removed():
    assert measure.code_error_max([code + 1 for code in IDEAL], CENTRES) == 0


def test_worst_error_after_the_mean():
    codes = list(IDEAL)
    codes[0] += 3
    assert measure.code_error_max(codes, CENTRES) == pytest.approx(2.5)


@pytest.mark.parametrize("where", [0, 5])
def test_worst_error_in_either_order(where):
    codes = list(IDEAL)
    codes[where] -= 2
    codes[5 - where] += 1
    assert measure.code_error_max(codes, CENTRES) == pytest.approx(2 - 1 / 6)


def test_word_error():
    words = [4 * code + 2 for code in IDEAL]
    words[2] += 6
    assert measure.word_error_max(words, CENTRES) == pytest.approx(5.0)


# ---- log reading -------------------------------------------------------------

def test_levels_from_a_log():
    volts, codes, words, residues = measure.read_levels(log_text(IDEAL))
    assert volts == CENTRES and codes == IDEAL and words == [4 * c + 2 for c in IDEAL]
    assert residues == [0.5] * 6


def test_missing_level_fails():
    text = "\n".join(line for line in log_text(IDEAL).splitlines() if not line.startswith("code8_3"))
    with pytest.raises(measure.MeasureError, match="code8_3"):
        measure.read_levels(text)


def test_garbled_value_fails():
    text = log_text(IDEAL).replace("code10_2 = 742", "code10_2 = failed")
    with pytest.raises(measure.MeasureError, match="code10_2"):
        measure.read_levels(text)


def test_half_read_code_fails():
    text = log_text(IDEAL).replace("code8_4 = 113", "code8_4 = 112.5")
    with pytest.raises(measure.MeasureError, match="whole code"):
        measure.read_levels(text)


def test_command_line(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text([code + 1 for code in IDEAL]))
    assert measure.main(["conversion", str(tmp_path)]) == 0
    assert "code_error_max_lsb = 0.0000" in capsys.readouterr().out


def test_command_line_without_log_fails(tmp_path):
    assert measure.main(["conversion", str(tmp_path)]) == 1
    assert measure.main(["noise", str(tmp_path)]) == 2


def test_table_lists_every_level(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(IDEAL))
    assert measure.main(["table", str(tmp_path / "run.log")]) == 0
    out = capsys.readouterr().out
    assert out.count("\n") == 8 and "  -0.79805     14     14      58" in out


# ---- trim ----------------------------------------------------------------------

NOISE = [0.426, 0.399, 0.361, 0.342, 0.324, 0.309, 0.289, 0.285]


def trim_text(noise):
    return "".join(f"noise_setting_{setting} = {value}\n" for setting, value in enumerate(noise))


def test_trim_step_and_range():
    step, spread = measure.trim_steps(NOISE)
    assert step == pytest.approx(0.399 / 0.361)
    assert spread == pytest.approx(0.426 / 0.285)


def test_trim_step_in_either_order():
    # the settings need not be ordered by noise, and the worst gap is found either way
    assert measure.trim_steps(NOISE[::-1]) == pytest.approx(measure.trim_steps(NOISE))
    shuffled = [0.30, 0.60, 0.40, 0.50]
    assert measure.trim_steps(shuffled)[0] == pytest.approx(4 / 3)
    assert measure.trim_steps(shuffled)[1] == pytest.approx(2.0)


def test_trim_from_a_log():
    assert measure.read_trim(trim_text(NOISE)) == NOISE


def test_trim_missing_setting_fails():
    with pytest.raises(measure.MeasureError, match="noise_setting_7"):
        measure.read_trim(trim_text(NOISE[:7]))


def test_trim_garbled_or_zero_noise_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_trim(trim_text(NOISE).replace("0.342", "0.3.42"))
    with pytest.raises(measure.MeasureError, match="no noise"):
        measure.read_trim(trim_text(NOISE).replace("0.342", "0"))


def test_trim_command_line(tmp_path, capsys):
    (tmp_path / "run.log").write_text(trim_text(NOISE))
    assert measure.main(["trim", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["trim_step = 1.1053", "trim_range = 1.4947"]
    assert measure.main(["trim", str(tmp_path / "missing")]) == 1
