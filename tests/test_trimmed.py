# ------------------------------------------------------------------------------
# test_trimmed.py  trim-rule bench wrapper
# ------------------------------------------------------------------------------

import pytest

from dabsar import trimmed


# ---- setting and bits ------------------------------------------------------------

def test_bits_of_each_setting():
    # NTRIM2 is the high bit: a swapped order gives (0, 0, 1) for setting 4
    assert trimmed.trim_bits(0) == (0, 0, 0)
    assert trimmed.trim_bits(1) == (0, 0, 1)
    assert trimmed.trim_bits(4) == (1, 0, 0)
    assert trimmed.trim_bits(6) == (1, 1, 0)
    assert trimmed.trim_bits(7) == (1, 1, 1)
    with pytest.raises(trimmed.BenchError):
        trimmed.trim_bits(8)


def test_chosen_setting_from_a_log():
    setting, noise = trimmed.chosen_setting("noise_setting_0 = 0.4\nsetting_chosen = 2.0000e+00\nnoise_lsb8 = 0.36\n")
    assert setting == 2
    assert noise == 0.36


def test_missing_or_garbled_setting_fails():
    with pytest.raises(trimmed.BenchError, match="no line 'setting_chosen"):
        trimmed.chosen_setting("noise_lsb8 = 0.36\n")
    with pytest.raises(trimmed.BenchError, match="no trim setting"):
        trimmed.chosen_setting("setting_chosen = 2.5\nnoise_lsb8 = 0.36\n")
    with pytest.raises(trimmed.BenchError, match="not a number"):
        trimmed.chosen_setting("setting_chosen = 2..0\nnoise_lsb8 = 0.36\n")
    with pytest.raises(trimmed.BenchError, match="no line 'noise_lsb8"):
        trimmed.chosen_setting("setting_chosen = 2\n")


def test_a_failed_noise_run_fails():
    with pytest.raises(trimmed.BenchError, match="noise run failed"):
        trimmed.chosen_setting("Error: measure t_start when(WHEN) : out of interval\nsetting_chosen = 1\n")


# ---- deck assembly ---------------------------------------------------------------

def test_includes_and_setting_follow_the_defaults(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.param tr2=0 tr1=0 tr0=0\nxdut a b sar_comp\n.control\ntran 1n 2n\n.endc\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sar_comp a b\n.ends\n")
    text = trimmed.assemble(deck, "header.spice", cells, [".param tr2=1 tr1=1 tr0=0"])
    lines = text.splitlines()
    assert lines[0] == "* title"
    order = [lines.index(line) for line in (".param tr2=0 tr1=0 tr0=0", ".include header.spice",
                                             f".include {cells}", ".param tr2=1 tr1=1 tr0=0", ".control")]
    assert order == sorted(order)
    assert any(line.startswith(".include /kits/") for line in lines)


def test_kit_cells_not_included_twice(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.control\n.endc\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    assert "sg13g2_stdcell" not in trimmed.assemble(deck, "header.spice", cells)


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    with pytest.raises(trimmed.BenchError, match="no .control"):
        trimmed.assemble(deck, "header.spice", cells)


def test_outside_signoff_it_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trimmed.BenchError, match="SIGNOFF_HEADER"):
        trimmed.main(["benches/comp_offset.sp"])


def test_noise_run_takes_the_eight_settings_only(tmp_path, monkeypatch):
    # the override must follow the deck's own default, since the last .param wins
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    decks = {}

    def simulate(text, folder, name):
        decks[name] = text
        return "setting_chosen = 3\nnoise_lsb8 = 0.36\n" if name == "noise" else "offset_mv = 1\n"

    monkeypatch.setattr(trimmed, "simulate", simulate)
    trimmed.main(["benches/comp_offset.sp"])
    lines = decks["noise"].splitlines()
    assert lines.index(".param temperature_runs=1") < lines.index(trimmed.RULE_ONLY)
    assert ".param tr2=0 tr1=1 tr0=1" in decks["comp_offset"].splitlines()


def test_chosen_noise_reaches_the_bench(tmp_path, monkeypatch):
    # comp_repeat sizes its injected noise from this line, after the deck's default of 0
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    decks = {}

    def simulate(text, folder, name):
        decks[name] = text
        return "setting_chosen = 5\nnoise_lsb8 = 0.3641\n" if name == "noise" else "comp_repeat_done = 1\n"

    monkeypatch.setattr(trimmed, "simulate", simulate)
    trimmed.main(["benches/comp_repeat.sp"])
    lines = decks["comp_repeat"].splitlines()
    assert lines.index(".param noise_chosen=0 noise_on=0") < lines.index(".param noise_chosen=0.3641")
    assert ".param tr2=1 tr1=0 tr0=1" in lines
