# ------------------------------------------------------------------------------
# test_datasheet.py  known answers for the datasheet's own figures
# ------------------------------------------------------------------------------

import json

import pytest

from scripts import datasheet
from scripts.datasheet import DatasheetError

BAND = (0.34, 0.41)


# ---- re-trim interval ------------------------------------------------------------

def test_span_and_hold_at_a_middle_temperature():
    # 0.34 is crossed at -4.2 C and 0.41 at 82.5 C, so the nearer edge is 29.1 K from 25 C
    points = {-20.0: 0.327, 25.0: 0.364, 85.0: 0.412}
    span = datasheet.band_span(points, 25.0, BAND)
    assert span == pytest.approx((-4.1, 82.5), abs=0.11)
    assert datasheet.hold_kelvin(span, 25.0) == pytest.approx(29.1, abs=0.15)


def test_an_edge_of_the_range_is_no_limit():
    # chosen at -20 C: only the upper crossing at 33.8 C counts
    points = {-20.0: 0.361, 25.0: 0.402, 85.0: 0.456}
    span = datasheet.band_span(points, -20.0, BAND)
    assert span[0] == -20.0
    assert datasheet.hold_kelvin(span, -20.0) == pytest.approx(53.8, abs=0.15)


def test_interval_takes_the_least_hold_in_either_order():
    assert datasheet.retrim_interval([29.1, 53.8, 29.3]) == 25
    assert datasheet.retrim_interval([53.8, 29.3, 29.1]) == 25
    assert datasheet.retrim_interval([30.0, 41.0]) == 30


def test_noise_outside_the_band_gives_no_interval():
    points = {-20.0: 0.30, 25.0: 0.33, 85.0: 0.36}
    assert datasheet.band_span(points, 25.0, BAND) is None
    assert datasheet.hold_kelvin(None, 25.0) == 0
    with pytest.raises(DatasheetError, match="no re-trim interval"):
        datasheet.retrim_interval([0.0, 40.0])


# ---- results table ---------------------------------------------------------------

def test_limits_and_cells():
    assert datasheet.limit_text({"name": "a", "min": 0.25, "max": 0.6, "unit": "LSB8"}) == "0.25 to 0.6 LSB8"
    assert datasheet.limit_text({"name": "a", "max": 2, "unit": "mV"}) == "at most 2 mV"
    assert datasheet.limit_text({"name": "a", "min": 7.5}) == "at least 7.5"
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.limit_text({"name": "a"})
    samples = [("sample 2", 1.78), ("sample 1", 0.16), ("sample 3", 0.53)]
    assert datasheet.corner_cell(samples) == "0.16 to 1.78 (3 samples)"
    assert datasheet.corner_cell([("vdd=1.08", 1.3e-5)]) == "1.3e-05 (vdd=1.08)"
    assert datasheet.corner_cell([]) == ""


def test_where_must_name_a_corner():
    assert datasheet.corner_of("tt sample 3", ["tt", "ss_cold"]) == ("tt", "sample 3")
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.corner_of("slow sample 3", ["tt", "ss_cold"])


def test_status_words():
    row = {"name": "trim_range"}
    assert datasheet.status_text({"status": "pass"}, row) == "met"
    assert datasheet.status_text({"status": "fail", "pending": "why"}, row) == "missed, open"
    assert datasheet.status_text({"status": "pass"}, {"name": "enob_typ", "stretch": True}) == "met (stretch)"
    with pytest.raises(DatasheetError, match="no item"):
        datasheet.status_text(None, row)


# ---- inputs ----------------------------------------------------------------------

def test_garbled_values_and_report_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ncodes,tt,0..8,LSB8,schematic\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(values)
    values.write_text("row,value\ncodes,0.8\n")
    with pytest.raises(DatasheetError, match="lacks the columns"):
        datasheet.read_values(values)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.read_report(report)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_report(tmp_path / "none.json")


def repeat_log(fractions=(0.05, 0.25, 0.35, 0.3, 0.05)):
    lines = []
    for label, _ in datasheet.RESIDUES:
        lines.append(f"p_{label} = 0.5")
        lines += [f"n{count}_{label} = {value}" for count, value in enumerate(fractions)]
        lines += [f"binomial_n{count}_{label} = 0.2" for count in range(5)]
    return "\n".join(lines + ["comp_repeat_done = 1"]) + "\n"


def test_repeat_histograms():
    histograms = datasheet.repeat_histograms(repeat_log())
    assert list(histograms) == ["res0", "res25", "res50"]
    assert histograms["res25"][0] == 0.25
    assert histograms["res0"][2] == [0.05, 0.25, 0.35, 0.3, 0.05]
    with pytest.raises(DatasheetError, match="add up"):
        datasheet.repeat_histograms(repeat_log((0.05, 0.25, 0.35, 0.3, 0.5)))
    with pytest.raises(DatasheetError, match="comp_repeat_done"):
        datasheet.repeat_histograms(repeat_log().replace("comp_repeat_done = 1\n", ""))
    with pytest.raises(DatasheetError, match="n3_res50"):
        datasheet.repeat_histograms(repeat_log().replace("n3_res50", "m3_res50"))


def test_params_file(tmp_path):
    path = tmp_path / "sample_1.params"
    path.write_text("noise_lsb8 0.36\nthreshold_mv_2 0.2\nthreshold_mv_1 0.5\n")
    assert datasheet.read_params(path) == {"noise_lsb8": 0.36, "threshold_mv": [0.5, 0.2]}
    path.write_text("noise_lsb8 0.36\nthreshold_mv_1 0.5\nthreshold_mv_3 0.1\n")
    with pytest.raises(DatasheetError, match="numbered"):
        datasheet.read_params(path)
    path.write_text("noise_lsb8 zero\nthreshold_mv_1 0.5\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_params(path)


def test_missing_signoff_fails_plainly(tmp_path, capsys):
    assert datasheet.main(["--signoff-dir", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


def test_source_of_each_kind_of_row():
    drawn = {"cell": [{"name": "sar_comp", "layout": "build/layout/sar_comp.gds"}]}
    plain = {"cell": []}
    assert datasheet.source_text({"figure": "comp_psr.shift_mv", "cell": "sar_comp"}, drawn, "models") == \
        "extracted comparator"
    assert datasheet.source_text({"figure": "conversion.code_error_max_lsb"}, drawn, "models") == \
        "schematic, comparator extracted"
    assert datasheet.source_text({"figure": "comp_psr.shift_mv", "cell": "sar_comp"}, plain, "models") == \
        "schematic"
    assert datasheet.source_text({"figure": "model.enob"}, drawn, "models").startswith("model")
    assert datasheet.source_text({"figure": "comp_noise.noise_lsb8"}, drawn, "analog") == "extracted"
    every = {"library": {"cells": ["sar_comp", "sar_cdac"]},
             "cell": [{"name": "sar_comp", "layout": "a.gds"}, {"name": "sar_cdac", "layout": "b.gds"}]}
    assert datasheet.source_text({"figure": "conversion.code_error_max_lsb"}, every, "models") == "extracted leaves"


def test_markup_in_a_row_is_escaped():
    assert datasheet.plain("|model - analysis| of noise_lsb8") == r"\|model - analysis\| of noise\_lsb8"


def test_cdac_steps_read_from_the_bench_log():
    lines = [f"step_lsb8_{side}{bit} = {2 ** bit + 0.001 * bit}\nerror_lsb8_{side}{bit} = {0.001 * bit}"
             for side in "pn" for bit in range(7)]
    text = "\n".join(lines) + "\ncoupling_cu = 0.0002\n"
    steps, coupling = datasheet.cdac_steps(text)
    assert steps["p"][6] == (64.006, 0.006) and steps["n"][0] == (1.0, 0.0)
    assert coupling == 0.0002
    with pytest.raises(DatasheetError, match="error_lsb8_n3"):
        datasheet.cdac_steps(text.replace("error_lsb8_n3", "eror_lsb8_n3"))
