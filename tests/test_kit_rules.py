# ------------------------------------------------------------------------------
# test_kit_rules.py  known answers for the kit rule checks
# ------------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK  = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"
TECH = PDK / "libs.tech" / "klayout" / "tech"
TOP  = "KIT_RULES"
LINE = re.compile(r"^(\S+) = (\d+)$")


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Loaded by path because both files are named kit_rules.py.
kit_rules = load(ROOT / "rules" / "kit_rules.py", "kit_rules")
cases     = load(ROOT / "tests" / "cases" / "kit_rules.py", "kit_rule_cases")


# ---- helpers -----------------------------------------------------------------

def write_gds(path, shapes, top=TOP):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (number, datatype), box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = kit_rules.main([str(arg) for arg in argv])
    return code, out.getvalue().splitlines(), err.getvalue()


def counts_of(lines):
    assert lines, "no report"
    counts = {}
    for line in lines[:-1]:
        match = LINE.match(line)
        assert match, f"unparsed line: {line!r}"
        counts[match.group(1)] = int(match.group(2))
    assert list(counts) == kit_rules.RULES
    return counts


def check(tmp_path, shapes, expected):
    """Run the rules on the shapes and compare every count."""
    code, lines, err = run(write_gds(tmp_path / "case.gds", shapes), TOP)
    counts = counts_of(lines)
    assert counts == {rule: expected.get(rule, 0) for rule in kit_rules.RULES}, err
    passed = not any(expected.values())
    assert lines[-1] == ("kit_rules: PASS" if passed else "kit_rules: FAIL")
    assert code == (0 if passed else 1)


def refused(code, lines, err, word):
    assert code != 0
    assert lines[-1] == "kit_rules: FAIL"
    assert word in err
    assert not any(LINE.match(line) for line in lines)


# ---- transforms --------------------------------------------------------------

def mirror_x(box):
    x1, y1, x2, y2 = box
    return (-x2, y1, -x1, y2)


def mirror_y(box):
    x1, y1, x2, y2 = box
    return (x1, -y2, x2, -y1)


def rotate(box):
    x1, y1, x2, y2 = box
    return (-y2, x1, -y1, x2)


# Every variant also lists the shapes in reverse order.
TRANSFORMS = {"reversed": None, "mirrored in x": mirror_x,
              "mirrored in y": mirror_y, "rotated": rotate}


def transformed(shapes, transform):
    shapes = list(reversed(shapes))
    if transform is None:
        return shapes
    return [(layer, transform(box)) for layer, box in shapes]


# ---- clean layout and one violation each -------------------------------------

def test_clean_layout_passes(tmp_path):
    check(tmp_path, cases.CLEAN, {})


@pytest.mark.parametrize("rule", list(cases.BREAKS))
def test_each_rule_breaks_once(tmp_path, rule):
    check(tmp_path, cases.CLEAN + cases.BREAKS[rule], {rule: 1})


def test_every_rule_has_a_break():
    assert sorted(cases.BREAKS) == sorted(kit_rules.RULES)


@pytest.mark.parametrize("transform", list(TRANSFORMS))
@pytest.mark.parametrize("rule", list(cases.BREAKS))
def test_break_found_in_any_order(tmp_path, rule, transform):
    shapes = transformed(cases.BREAKS[rule] + cases.CLEAN, TRANSFORMS[transform])
    check(tmp_path, shapes, {rule: 1})


# ---- wide-line thresholds ----------------------------------------------------

@pytest.mark.parametrize("rule, layer, wide, narrow, space, run_length, count", cases.THRESHOLDS)
def test_wide_line_threshold(tmp_path, rule, layer, wide, narrow, space, run_length, count):
    shapes = cases.lines(cases.METALS[layer], 0, 0, wide, narrow, space, run_length)
    check(tmp_path, shapes, {rule: count})


@pytest.mark.parametrize("transform", list(TRANSFORMS))
def test_wide_line_on_either_side(tmp_path, transform):
    shapes = cases.lines(cases.METAL1, 0, 0, 0.31, 0.20, 0.20, 5)
    check(tmp_path, transformed(shapes, TRANSFORMS[transform]), {"M1.e": 1})


@pytest.mark.parametrize("rule, shapes", cases.BOTH_WIDE)
def test_two_wide_lines_count_once(tmp_path, rule, shapes):
    check(tmp_path, shapes, {rule: 1})


def test_inductor_exempts_topmetal2(tmp_path):
    shapes = cases.lines(cases.TOPMETAL2, 0, 0, 5.01, 2.0, 4.0, 60)
    check(tmp_path, shapes + [(cases.IND, (-1, -1, 6, 61))], {})
    check(tmp_path, shapes + [(cases.IND, (-1, -1, 6, 5))], {"TM2.bR": 1})
    check(tmp_path, shapes + [(cases.IND, (-1, -1, 6, 11))], {})


# ---- latch-up ----------------------------------------------------------------

def tie_at(direction, reach):
    x, y = {"right": (reach, 0), "left": (-reach, 0),
            "above": (0, reach), "below": (0, -reach)}[direction]
    return cases.tie(x, y)


@pytest.mark.parametrize("direction", ["right", "left", "above", "below"])
@pytest.mark.parametrize("reach, count", cases.TIE_REACH)
def test_tie_reach(tmp_path, reach, count, direction):
    check(tmp_path, cases.nfet(0, 0) + tie_at(direction, reach), {"LU.b": count})


@pytest.mark.parametrize("offset, count", cases.TIE_DIAGONALS)
def test_tie_reach_on_the_diagonal(tmp_path, offset, count):
    shapes = cases.nfet(0, 0) + cases.tie(offset, offset)
    check(tmp_path, shapes, {"LU.b": count})


@pytest.mark.parametrize("name", list(cases.LATCHUP))
def test_latchup_layouts(tmp_path, name):
    shapes, count = cases.LATCHUP[name]
    check(tmp_path, shapes, {"LU.b": count})


# ---- unusable input ----------------------------------------------------------

def test_missing_file_fails(tmp_path):
    refused(*run(tmp_path / "absent.gds", TOP), "no such file")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    refused(*run(garbled, TOP), "unreadable")


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", cases.CLEAN).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    refused(*run(truncated, TOP), "unreadable")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    code, lines, err = run(empty, TOP)
    assert code != 0 and lines[-1] == "kit_rules: FAIL"


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", cases.CLEAN)
    refused(*run(path, "ELSEWHERE"), "no cell named ELSEWHERE")


def test_no_shapes_on_checked_layers_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", cases.NO_SHAPES)
    refused(*run(path, TOP), "no shapes")


# ---- command line and markers ------------------------------------------------

@pytest.mark.parametrize("shapes, code, verdict", [
    (cases.CLEAN, 0, "kit_rules: PASS"),
    (cases.CLEAN + cases.BREAKS["M3.f"], 1, "kit_rules: FAIL"),
])
def test_command_line(tmp_path, shapes, code, verdict):
    path = write_gds(tmp_path / "case.gds", shapes)
    result = subprocess.run([sys.executable, str(ROOT / "rules" / "kit_rules.py"), str(path), TOP],
                            capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    assert result.returncode == code
    assert lines[-1] == verdict
    assert counts_of(lines)["M3.f"] == code


def test_command_line_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "rules" / "kit_rules.py"),
                             str(tmp_path / "absent.gds"), TOP],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1] == "kit_rules: FAIL"


def test_marker_database(tmp_path):
    path = write_gds(tmp_path / "case.gds", cases.CLEAN + cases.BREAKS["TM2.bR"])
    markers = tmp_path / "case.lyrdb"
    code, lines, err = run(path, TOP, "--rdb", markers)
    assert code == 1
    database = rdb.ReportDatabase()
    database.load(str(markers))
    found = {category.name(): category.num_items() for category in database.each_category()}
    assert found == {rule: int(rule == "TM2.bR") for rule in kit_rules.RULES}


# ---- agreement with the kit --------------------------------------------------

def kit_layers():
    text = (TECH / "sg13g2.lyp").read_text()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    return layers


def test_layers_match_the_kit():
    layers = kit_layers()
    for name, layer in kit_rules.LAYERS.items():
        kit_name = name if "." in name else name + ".drawing"
        assert layers[kit_name] == layer, name
    for name, layer in [("Activ.drawing", cases.ACTIV), ("GatPoly.drawing", cases.GATPOLY),
                        ("Cont.drawing", cases.CONT), ("nSD.block", cases.NSD_BLOCK),
                        ("pSD.drawing", cases.PSD), ("IND.drawing", cases.IND),
                        ("NWell.drawing", cases.NWELL), ("PWell.block", cases.PWELL_BLOCK)]:
        assert layers[name] == layer, name
    for name, layer in cases.METALS.items():
        assert layers[name + ".drawing"] == layer, name


def test_values_match_the_kit():
    deck = TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    values = json.loads(deck.read_text())["drc_rules"]
    assert values["LU_b"] == kit_rules.LU_B_REACH
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, layer, width, run_length, space, _ in kit_rules.WIDE_RULES:
        key = keys.get(rule, "Mn_" + rule[-1])
        kit = (values[key + "_w"], values[key + "_cr"], values[key])
        assert kit == (width, run_length, space), rule
