# ------------------------------------------------------------------------------
# test_logic.py  transcripts of the logic bench and reset test
# ------------------------------------------------------------------------------

import pytest

from dabsar import logic

BENCH_EXACT = "n seen: 130 0 0 0 146\nlogic bench without noise: 276 words, 2 resets, 2772 checks, 0 failed\n"
BENCH_NOISY = ("FAIL at 2220.8 ns: word 1 (input -726.791 mV): code10 101, table gives 99 for n = 1\n"
               "logic bench with noise: 1000 words, 2 resets, 8012 checks, 250 failed\n")
RESET_CLEAN = "reset test: 10 words of 10, 114 output changes watched, 0 unknown outputs\n"


# ---- logic bench -------------------------------------------------------------

def test_bench_counts():
    assert logic.read_bench(BENCH_EXACT) == (2772, 0)
    assert logic.read_bench(BENCH_NOISY) == (8012, 250)


@pytest.mark.parametrize("text", ["", "n seen: 1 2 3 4 5\n",
                                  "logic bench with noise: watchdog expired\n",
                                  "logic bench with noise: 1000 words, 2 resets, 8O12 checks, 0 failed\n"])
def test_bench_unfinished_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.read_bench(text)


def test_bench_without_checks():
    with pytest.raises(logic.LogicError, match="0 checks"):
        logic.read_bench("logic bench with noise: 10 words, 2 resets, 0 checks, 0 failed\n")


def test_bench_two_summaries():
    with pytest.raises(logic.LogicError, match="2 summaries"):
        logic.read_bench(BENCH_EXACT + BENCH_EXACT)


def test_failure_lines():
    assert len(logic.failure_lines(BENCH_NOISY, "FAIL")) == 1
    assert logic.failure_lines(BENCH_EXACT, "FAIL") == []


# ---- reset test --------------------------------------------------------------

def test_reset_counts():
    assert logic.read_reset(RESET_CLEAN) == 0
    assert logic.read_reset(RESET_CLEAN.replace("0 unknown", "3 unknown")) == 3


@pytest.mark.parametrize("text", ["", "reset test: watchdog expired after 4 of 10 words\n",
                                  RESET_CLEAN.replace("10 words", "9 words"),
                                  RESET_CLEAN.replace("114 output", "0 output")])
def test_reset_unfinished(text):
    with pytest.raises(logic.LogicError):
        logic.read_reset(text)


# ---- model parameters --------------------------------------------------------

def test_params_file():
    lines = logic.ideal_params(0.37).splitlines()
    names = [line.split()[0] for line in lines]
    assert len(lines) == 31 and len(set(names)) == 31
    assert "noise_lsb8 0.37" in lines and "vref 0.9" in lines
    assert "threshold_mv_8 0.0" in lines
    assert "step_error_p_lsb8_0 0.0" in lines and "step_error_n_lsb8_6 0.0" in lines


# ---- Icarus ------------------------------------------------------------------

def test_reset_run(tmp_path, capsys):
    logic.reset(tmp_path)
    assert capsys.readouterr().out.splitlines()[-1] == "unknown_outputs = 0"
