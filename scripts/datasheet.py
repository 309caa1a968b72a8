#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  builds doc/datasheet.rst and its plots
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dabsar import analysis                                                              # noqa: E402
from dabsar.measure import LSB10, MeasureError, read_figures, read_trim, finite_figure   # noqa: E402

SCRIPT       = "scripts/datasheet.py"
CONVERTER    = "dabsar"
COMPARATOR   = "sar_comp"
LEAVES       = ("sar_comp", "sar_cdac", "sar_tgsw", "sar_drv")
LEAF_TITLES  = {"sar_comp": "Drawn comparator", "sar_cdac": "Drawn capacitor array",
                "sar_tgsw": "Drawn sampling switch", "sar_drv": "Drawn bottom-plate drivers"}
BITS         = 7
BAND_ROW     = "noise_trimmed"
TEMPERATURES = (-20.0, 25.0, 85.0)
RANGE        = (-20.0, 85.0)
RETRIM_STEP  = 5.0
RESIDUES     = (("res0", 0.0), ("res25", 0.25), ("res50", 0.5))
COUNTS       = 5

# sources of the benches that are no plain deck
OWN_SOURCES = {
    "model":       "model, parameters from the extracted leaves",
    "model_match": "model against the converter on extracted leaves",
    "logic":       "RTL with the model, Icarus",
    "logic_reset": "RTL, Icarus",
    "flow":        "placed and routed netlist, OpenROAD",
}


class DatasheetError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def load_config(path):
    """The configuration with its included files merged: rows, corners, benches and cells."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}
    include = config.get("include")
    if include:
        included = Path(include) if Path(include).is_absolute() else ROOT / include
        for key, value in load_config(included).items():
            merged[key] += value
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv of signoff."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(table.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and netlist")
        for line, entry in enumerate(table, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {line}: {entry['value']!r} is not a number") from None
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["netlist"]))
    return values


def read_report(path):
    """(verdict, finished, {item name: item}) of the spec check of a report.json."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no spec check or verdict ({error})") from None
    finished = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return verdict, finished, items


def show(path):
    """A path as the project names it, relative to its root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_log(path, hint=""):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing{hint}")
    return path.read_text(errors="replace")


# ==============================================================================
# Results
# ==============================================================================

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    raise DatasheetError(f"row {row['name']} has no limit")


def corner_of(where, corners):
    """The corner a 'where' of values.csv names, and what it adds (conditions, sample)."""
    words = where.split(" ", 1)
    if words[0] not in corners:
        raise DatasheetError(f"'{where}' names no corner of the configuration")
    return words[0], words[1] if len(words) > 1 else ""


def number(value):
    return f"{value:.4g}"


def corner_cell(entries):
    """A table cell for the values of one row at one corner."""
    if not entries:
        return ""
    plain = [value for extra, value in entries if not extra or extra.startswith("sample")]
    other = [(extra, value) for extra, value in entries if extra and not extra.startswith("sample")]
    parts = []
    if plain:
        low, high = min(plain), max(plain)
        parts.append(number(low) if low == high else f"{number(low)} to {number(high)}")
        if len(plain) > 1:
            parts[-1] += f" ({len(plain)} samples)"
    parts += [f"{number(value)} ({extra})" for extra, value in other]
    return ", ".join(parts)


def stretch_status(row, entries):
    """A stretch row is only printed by signoff, so it is judged here from its values."""
    values = [value for _, value, _ in entries]
    if not values:
        return "not measured (stretch)"
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return ("met" if all(low <= value <= high for value in values) else "missed") + " (stretch)"


def status_text(item, row, entries=()):
    if item is None and row.get("stretch"):
        return stretch_status(row, entries)
    if item is None:
        raise DatasheetError(f"row {row['name']} has no item in the report")
    words = {"pass": "met", "fail": "missed", "error": "not run"}.get(item["status"], item["status"])
    if "pending" in item:
        words += ", open"
    if row.get("stretch"):
        words += " (stretch)"
    return words


def source_text(row, config, kind):
    """Where a row's figure comes from: the model, the RTL, or which netlists."""
    bench = row["figure"].split(".", 1)[0]
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    if kind == "analog":
        return "extracted"
    drawn = {cell.get("name") for cell in config["cell"] if cell.get("layout")}
    leaves = config.get("library", {}).get("cells")
    if leaves and drawn >= set(leaves):
        return "extracted leaves"
    if COMPARATOR not in drawn:
        return "schematic"
    return "extracted comparator" if row.get("cell") == COMPARATOR else "schematic, comparator extracted"


def result_rows(config, values, items, kind):
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for row in config["spec"]:
        entries = values.get(row["name"], [])
        by_corner = {name: [] for name in corners}
        for where, value, _ in entries:
            corner, extra = corner_of(where, corners)
            by_corner[corner].append((extra, value))
        rows.append({"name": row["name"], "about": row.get("about", ""), "limit": limit_text(row),
                     "cells": [corner_cell(by_corner[name]) for name in corners],
                     "source": source_text(row, config, kind), "status": status_text(items.get(row["name"]), row, entries)})
    return corners, rows


# ==============================================================================
# Bit steps
# ==============================================================================

def cdac_steps(text):
    """Each bit's step and its error from binary on each side, LSB8, and the coupling
    in Cu, from a cdac bench log."""
    figures = read_figures(text)
    try:
        steps = {side: [(finite_figure(figures, f"step_lsb8_{side}{bit}"),
                         finite_figure(figures, f"error_lsb8_{side}{bit}")) for bit in range(BITS)]
                 for side in "pn"}
        return steps, finite_figure(figures, "coupling_cu")
    except MeasureError as error:
        raise DatasheetError(f"cdac: {error}") from None


# ==============================================================================
# Trim
# ==============================================================================

def trim_table(logs):
    """{corner: (noise of each setting, chosen setting, {temperature: noise})} from comp_noise logs."""
    table = {}
    for corner, text in logs.items():
        try:
            noise = read_trim(text)
            figures = read_figures(text)
            chosen = finite_figure(figures, "setting_chosen")
            temperatures = {temperature: finite_figure(figures, name)
                            for temperature, name in zip(TEMPERATURES, ("noise_cold", "noise_room", "noise_hot"))}
        except MeasureError as error:
            raise DatasheetError(f"comp_noise at {corner}: {error}") from None
        if chosen != int(chosen) or not 0 <= chosen < len(noise):
            raise DatasheetError(f"comp_noise at {corner}: setting_chosen = {chosen} is no trim setting")
        table[corner] = (noise, int(chosen), temperatures)
    return table


def noise_at(points, temperature):
    """The noise at a temperature, linear between the measured points."""
    ordered = sorted(points.items())
    for (low_t, low_n), (high_t, high_n) in zip(ordered, ordered[1:]):
        if low_t <= temperature <= high_t:
            return low_n + (high_n - low_n) * (temperature - low_t) / (high_t - low_t)
    raise DatasheetError(f"{temperature} C lies outside the measured points")


def band_span(points, chosen_at, band, step=0.1):
    """(lowest, highest) temperature around chosen_at at which the noise stays in band, or None."""
    low, high = band

    def inside(temperature):
        return low <= noise_at(points, temperature) <= high

    if not inside(chosen_at):
        return None
    bottom = top = chosen_at
    while bottom - step >= RANGE[0] - 1e-9 and inside(bottom - step):
        bottom -= step
    while top + step <= RANGE[1] + 1e-9 and inside(top + step):
        top += step
    return round(bottom, 1), round(top, 1)


def hold_kelvin(span, chosen_at):
    """How far the temperature can move from chosen_at before the noise leaves the band.

    A side of the span that ends at the edge of the temperature range is no limit."""
    if span is None:
        return 0.0
    sides = []
    if span[0] > RANGE[0] + 0.05:
        sides.append(chosen_at - span[0])
    if span[1] < RANGE[1] - 0.05:
        sides.append(span[1] - chosen_at)
    return min(sides) if sides else RANGE[1] - RANGE[0]


def retrim_interval(holds):
    """The temperature change after which the setting is chosen again, in whole steps of 5 K."""
    least = min(holds)
    if least < RETRIM_STEP:
        raise DatasheetError(f"a setting holds the band for only {least:.1f} K, so no re-trim interval can be given")
    return math.floor(least / RETRIM_STEP + 1e-9) * RETRIM_STEP


# ==============================================================================
# Repeats
# ==============================================================================

def repeat_histograms(text):
    """{residue label: (residue in LSB8, p, fractions of n, binomial)} from comp_repeat's log."""
    figures = read_figures(text)
    result = {}
    try:
        for label, residue in RESIDUES:
            p = finite_figure(figures, f"p_{label}")
            fractions = [finite_figure(figures, f"n{count}_{label}") for count in range(COUNTS)]
            binomial = [finite_figure(figures, f"binomial_n{count}_{label}") for count in range(COUNTS)]
            result[label] = (residue, p, fractions, binomial)
        finite_figure(figures, "comp_repeat_done")
    except MeasureError as error:
        raise DatasheetError(f"comp_repeat: {error}") from None
    for label, (_, _, fractions, _) in result.items():
        if abs(sum(fractions) - 1) > 1e-3:
            raise DatasheetError(f"comp_repeat: the fractions of n at {label} add up to {sum(fractions):.4f}")
    return result


# ==============================================================================
# Model spectrum
# ==============================================================================

def read_params(path):
    """A model parameter file ('name value' lines, lists as name_K) as a params dict."""
    params, lists = {}, {}
    for line in read_log(path).splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise DatasheetError(f"{path}: cannot read '{line}'")
        try:
            value = float(words[1])
        except ValueError:
            raise DatasheetError(f"{path}: {words[1]!r} is not a number") from None
        match = re.fullmatch(r"(\w+?)_(\d+)", words[0])
        if match and match[1] in analysis.LISTS:
            lists.setdefault(match[1], {})[int(match[2])] = value
        else:
            params[words[0]] = value
    if "threshold_mv" not in lists:
        raise DatasheetError(f"{path}: there are no thresholds")
    for name, entries in lists.items():
        first = analysis.LISTS[name][1]
        if sorted(entries) != list(range(first, first + len(entries))):
            raise DatasheetError(f"{path}: {name} is not numbered {first} to N")
        params[name] = [entries[k] for k in sorted(entries)]
    return params


def worst_model_run(signoff, values):
    """The corner of the lowest enob and the model parameter files of its samples."""
    entries = values.get("enob")
    if not entries:
        raise DatasheetError("values.csv has no enob figure, so the model's worst corner is unknown")
    where, _, _ = min(entries, key=lambda entry: entry[1])
    corner = where.split(" ", 1)[0]
    folder = signoff / CONVERTER / "spec" / "model" / corner
    files = sorted(folder.glob("sample_*.params"))
    if not files:
        raise DatasheetError(f"{folder} holds no sample_N.params of the model bench")
    return corner, files


def model_spectrum(corner, files, folder):
    """convert_sine on every sample's parameters; the run with the lowest SNDR."""
    try:
        from dabsar import model
        from dabsar.model_bench import MODEL_SEED
        convert_sine = model.convert_sine
    except (ImportError, AttributeError) as error:
        raise DatasheetError(f"the model is not available ({error})") from None
    worst = None
    for path in files:
        try:
            run = convert_sine(read_params(path), seed=MODEL_SEED, folder=folder)
        except MeasureError as error:
            raise DatasheetError(f"the model on {path}: {error}") from None
        if worst is None or run["sndr_db"] < worst[1]["sndr_db"]:
            worst = (path, run)
    return worst


# ==============================================================================
# Plots
# ==============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def stamp(figure, plt, path, source):
    words = f"generated by {SCRIPT} from {source}"
    figure.text(0.01, 0.01, words, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": SCRIPT})
    plt.close(figure)


def plot_trim(table, band, corners, path, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.axhspan(*band, color="0.9", label=f"band {band[0]:g} to {band[1]:g} LSB8")
    for index, corner in enumerate(corners):
        noise, chosen, _ = table[corner]
        axes.plot(range(len(noise)), noise, "o-", color=f"C{index}", markersize=4, label=corner)
        axes.plot([chosen], [noise[chosen]], "s", color=f"C{index}", markersize=10, fillstyle="none")
    axes.set_xlabel("trim setting (NTRIM)")
    axes.set_ylabel("noise (LSB8 rms, .noise estimate)")
    axes.set_xticks(range(len(noise)))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    stamp(figure, plt, path, source)


def plot_histograms(histograms, path, source):
    plt = pyplot()
    figure, panels = plt.subplots(1, len(histograms), figsize=(9, 3.2), sharey=True)
    counts = list(range(COUNTS))
    for panel, (residue, p, fractions, binomial) in zip(panels, histograms.values()):
        panel.bar(counts, fractions, width=0.6, color="C0", label="comparator")
        panel.plot(counts, binomial, "o", color="C3", label="binomial")
        panel.set_title(f"residue {residue:g} LSB8, p = {p:.3f}", fontsize=9)
        panel.set_xlabel("n (ones of four decisions)")
        panel.set_xticks(counts)
        panel.grid(alpha=0.3, axis="y")
    panels[0].set_ylabel("fraction of conversions")
    panels[0].legend(fontsize=8)
    stamp(figure, plt, path, source)


def plot_spectrum(run, path, source):
    import numpy as np
    plt = pyplot()
    volts = (np.array(run["code10"], dtype=float) - 512) * LSB10
    window = len(volts)
    power = np.abs(np.fft.rfft(volts)) ** 2
    full_scale = (0.9 * window / 2) ** 2
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-30))
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(np.arange(1, len(level)) / window, level[1:], color="C0", linewidth=0.6)
    axes.set_xlabel("frequency (fraction of the conversion rate)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"-1 dBFS sine, {window} words: SNDR {run['sndr_db']:.2f} dB, ENOB {run['enob']:.2f}",
                   fontsize=9)
    axes.grid(alpha=0.3)
    stamp(figure, plt, path, source)


# ==============================================================================
# Document
# ==============================================================================

def plain(text):
    """Text with the characters that reStructuredText reads as markup escaped."""
    return re.sub(r"([\\|*`_])", r"\\\1", text)


def heading(text, mark, over=False):
    line = mark * len(text)
    return f"{line}\n{text}\n{line}\n" if over else f"{text}\n{line}\n"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def figure(png, caption):
    return f".. figure:: {png}\n   :width: 90%\n\n   {caption}\n"


DESIGN = """\
dabsar is a successive-approximation converter on IHP SG13G2 that returns a 10-bit word at
1 MS/s from a 1.2 V supply. The input is sampled on the top plates of a binary cap_cmim array
of 64 to 1 units a side, and an 8-bit search follows with monotonic switching. After the
eighth decision the comparator fires three more times against the frozen array. The count n
of ones among decision 8 and the three repeats picks one of five levels from a fixed table
of posterior means, T = {-3, -1, 0, +1, +3} LSB10, and the word is 8m + 4 + T[n], where m
holds decisions 1 to 7.

The comparator is a cascoded NMOS StrongARM with an SR latch. Its noise comes from a PMOS
channel in front of each pair gate, so every decision sees close to kT/C of the gate node,
drawn afresh each period. A three-bit trim (NTRIM) enables up to three further pair branches,
each with its own input RC, and holds the noise near 0.39 LSB8 at the operating conditions.
The control logic is SystemVerilog, synthesised onto the kit's standard cells.

Every analog leaf is drawn in Magic: the comparator, the two arrays (each bit's units
common-centroid, the N array the mirror image of the P array, a ring of dummy units and
grounded shields between the top plates and every moving line), the sampling switches and
the bottom-plate drivers. Every converter figure below rests on their extracted netlists,
with wiring capacitance; the kit's cells are simulated from their transistor netlists.
"""

PORTS = [
    ("VINP, VINN", "input", "differential input, 0.50 V common mode, +-0.9 V full scale"),
    ("VREF", "supply", "0.9 V reference for the bottom plates"),
    ("CLK", "input", "16 MHz clock, 16 periods a conversion"),
    ("RST_N", "input", "asynchronous reset, active low"),
    ("NTRIM2, NTRIM1, NTRIM0", "input", "static noise trim, setting 0 to 7, NTRIM2 the high bit"),
    ("CODE10[9:0]", "output", "10-bit word, word k stands for (k - 512) LSB10"),
    ("CODE8[7:0]", "output", "8-bit code of the search"),
    ("VALID", "output", "high for one period when a new word is registered"),
    ("VDD, VSS", "supply", "1.2 V (1.08 to 1.32 V) and ground"),
]

CYCLES = [
    ("15, 0 to 3", "SAMP high, bottom plates at their start", "tracking"),
    ("4", "SAMP falls, CMPEN rises", "decision 1"),
    ("5 to 10", "bit 6 to bit 1 switches on one side", "decisions 2 to 7"),
    ("11", "bit 0 switches", "decision 8"),
    ("12 to 14", "nothing switches", "repeats 1 to 3"),
    ("15", "word registered, VALID high", "tracking"),
]


def run_name(config, verdict, finished):
    return f"``signoff run {config}`` (SIGNOFF {verdict}, finished {finished:%Y-%m-%d %H:%M} UTC)"


def document(context):
    corners = context["corners"]
    parts = [
        f".. {'-' * 78}\n.. datasheet.rst  dabsar datasheet (generated by {SCRIPT})\n.. {'-' * 78}\n",
        heading("dabsar datasheet", "=", over=True),
        heading("1. Design", "="),
        DESIGN,
        heading("2. Ports", "="),
        "The converter top has the ports below.\n",
        list_table(("Port", "Direction", "Function"), PORTS, (25, 12, 63)),
        heading("3. Operation", "="),
        "The input is tracked for five periods. The logic works on the rising edge of CLK, the array "
        "settles while CLK is high and the comparator decides while it is low, as the table shows for "
        "one conversion.\n",
        list_table(("Cycle", "CLK high", "CLK low"), CYCLES, (20, 45, 35)),
        "The three repeats see the residue of decision 8 with fresh comparator noise, so the count n "
        "should follow the binomial of the single-decision probability p. Figure 2 gives the counts on "
        "a held residue of 0, 0.25 and 0.5 LSB8, and the table compares them with that binomial.\n",
        list_table(("Residue, LSB8", "p measured", "Largest difference from the binomial"),
                   [(f"{residue:g}", f"{p:.3f}", f"{max(abs(a - b) for a, b in zip(fractions, binomial)):.3f}")
                    for residue, p, fractions, binomial in context["histograms"].values()], (30, 30, 40)),
        heading("4. Results", "="),
    ]

    for number, block in enumerate(context["results"], 1):
        parts.append(heading(f"4.{number} {block['title']}", "-"))
        parts.append(f"The rows of {block['config']} are listed with the figure at each corner, from "
                     f"{run_name(block['config'], block['verdict'], block['finished'])}. A range gives the "
                     "least and greatest of the mismatch samples.\n")
        header = ("Row", "Limit", *corners, "Source", "Status")
        rows = [(f"``{row['name']}``: {plain(row['about'])}" if row["about"] else f"``{row['name']}``", row["limit"],
                 *row["cells"], row["source"], row["status"]) for row in block["rows"]]
        parts.append(list_table(header, rows, (30, 12, *[10] * len(corners), 14, 8)))

    steps = context["steps"]
    parts.append(heading(f"4.{len(context['results']) + 1} Bit steps", "-"))
    parts.append("Each bit's step on each top plate is measured by the cdac bench on the extracted leaves at "
                 f"every corner, from {context['steps_run']}. The error is taken from the binary weight of the "
                 "unit step that fits all seven steps of that side, so the gain error stays with cdac_gain. "
                 "The table gives the steps at tt and the errors at each corner, in LSB8.\n")
    rows = []
    for bit in reversed(range(BITS)):
        row = [str(bit), f"{steps['tt'][0]['p'][bit][0]:.3f}" if "tt" in steps else "",
               f"{steps['tt'][0]['n'][bit][0]:.3f}" if "tt" in steps else ""]
        for side in "pn":
            row.append(" / ".join(f"{steps[corner][0][side][bit][1]:+.4f}" for corner in corners))
        rows.append(row)
    parts.append(list_table(("Bit", "Step P, tt", "Step N, tt", f"Error P, {' / '.join(corners)}",
                             f"Error N, {' / '.join(corners)}"), rows, (8, 14, 14, 32, 32)))
    parts.append("The largest shift of a top plate from a moving bottom plate of the other side was "
                 + ", ".join(f"{steps[corner][1]:.5f} Cu at {corner}" for corner in corners) + ".\n")

    trim = context["trim"]
    low, high = trim["band"]
    parts += [
        heading("5. Trim", "="),
        "NTRIM2 to NTRIM0 are static, and each set bit lowers the noise. The setting is chosen after "
        "power-up with a busy input (any signal that spans more than 8 LSB8). The residue at the last "
        "threshold is then uniform, so the fraction of conversions whose four decisions disagree "
        "(n = 1, 2 or 3) depends on the noise alone, and the setting whose fraction lies nearest that of "
        f"{analysis.DESIGN_NOISE_LSB8:g} LSB8 is kept. The sign-off applies the same rule to the .noise estimate of every setting, "
        f"which the table gives for each corner from {trim['run']}.\n",
        list_table(("Corner", *[str(k) for k in range(len(trim["rows"][0][1]))], "Chosen"),
                   [(corner, *[f"{value:.3f}" for value in noise], str(chosen))
                    for corner, noise, chosen in trim["rows"]],
                   (14, *[9] * len(trim["rows"][0][1]), 10)),
        f"The noise of the chosen setting follows the temperature. The table gives it at -20, 25 and "
        f"85 C at each corner's process and supply, and the span inside {low:g} to {high:g} LSB8, "
        "linear between the points, around the corner's own temperature.\n",
        list_table(("Corner, setting", "-20 C", "25 C", "85 C", "Inside the band", "Hold"),
                   trim["temperature_rows"], (22, 10, 10, 10, 28, 20)),
        f"The setting must be chosen again whenever the die temperature has moved by more than "
        f"{trim['interval']:g} K since the last choice.\n",
    ]

    parts.append(heading("6. Plots", "="))
    parts.append(f"Every plot below except the layout and the SNDR sweep is generated by {SCRIPT}, "
                 "and each names its source.\n")
    for number, (png, caption) in enumerate(context["figures"], 1):
        parts.append(figure(png, f"Figure {number}. {caption}"))
    return "\n".join(parts)


# ==============================================================================
# Command
# ==============================================================================

def build(signoff, out, configs, work):
    signoff, out = Path(signoff), Path(out)
    converter_config, leaf_configs = configs
    converter_rows = load_config(converter_config)
    leaves = [(config, Path(config).stem, load_config(config)) for config in leaf_configs]
    if COMPARATOR not in [name for _, name, _ in leaves]:
        raise DatasheetError(f"no leaf configuration is {COMPARATOR}'s")

    # every input first, so that a missing one stops the run before anything is written
    values = read_values(signoff / CONVERTER / "spec" / "values.csv")
    verdict, finished, items = read_report(signoff / CONVERTER / "report.json")
    leaf_runs = {name: (read_values(signoff / name / "spec" / "values.csv"), read_report(signoff / name / "report.json"))
                 for _, name, _ in leaves}
    comp_verdict, comp_finished, _ = leaf_runs[COMPARATOR][1]
    corners = [corner["name"] for corner in converter_rows["corner"]]
    steps = {corner: cdac_steps(read_log(signoff / CONVERTER / "spec" / "cdac" / corner / "run.log"))
             for corner in corners}
    noise_logs = {corner: read_log(signoff / COMPARATOR / "spec" / "comp_noise" / corner / "run.log")
                  for corner in corners}
    repeat_log_path = signoff / CONVERTER / "spec" / "comp_repeat" / "tt" / "command.log"
    histograms = repeat_histograms(read_log(repeat_log_path, " (signoff run runs comp_repeat only for a row that uses it)"))
    worst_corner, params_files = worst_model_run(signoff, values)
    for picture in ("sndr_vs_noise.png", "sar_comp_layout.png", "sar_cdac_layout.png"):
        if not (out / picture).is_file():
            raise DatasheetError(f"{out / picture} is missing (make model and make datasheet make it)")

    band_row = next((row for row in converter_rows["spec"] if row["name"] == BAND_ROW), None)
    if band_row is None or "min" not in band_row or "max" not in band_row:
        raise DatasheetError(f"the configuration has no row {BAND_ROW} with min and max")
    band = (band_row["min"], band_row["max"])

    # results
    results = []
    blocks = [(converter_config, converter_rows, "models", values, (verdict, finished, items), "Converter")]
    blocks += [(config, rows, "analog", *leaf_runs[name], LEAF_TITLES.get(name, name)) for config, name, rows in leaves]
    for config, rows, kind, run_values, (run_verdict, run_finished, run_items), title in blocks:
        run_corners, table = result_rows(rows, run_values, run_items, kind)
        if run_corners != corners:
            raise DatasheetError(f"{config} has the corners {run_corners}, not {corners}")
        results.append({"title": title, "config": config, "verdict": run_verdict, "finished": run_finished,
                        "rows": table})

    # trim and temperature
    table = trim_table(noise_logs)
    temperature_of = {corner["name"]: float(corner["temp"]) for corner in converter_rows["corner"]}
    temperature_rows, holds = [], []
    for corner in corners:
        _, chosen, points = table[corner]
        span = band_span(points, temperature_of[corner], band)
        hold = hold_kelvin(span, temperature_of[corner])
        holds.append(hold)
        inside = "outside at its own temperature" if span is None else f"{span[0]:g} to {span[1]:g} C"
        temperature_rows.append((f"{corner}, setting {chosen}", *[f"{points[t]:.3f}" for t in TEMPERATURES],
                                 inside, f"{hold:.0f} K from {temperature_of[corner]:g} C"))
    trim = {"band": band, "rows": [(corner, table[corner][0], table[corner][1]) for corner in corners],
            "temperature_rows": temperature_rows, "interval": retrim_interval(holds),
            "run": run_name(leaves[[name for _, name, _ in leaves].index(COMPARATOR)][0], comp_verdict,
                            comp_finished)}

    # plots
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path, run = model_spectrum(worst_corner, params_files, work)
    plot_spectrum(run, out / "datasheet_spectrum.png", f"the model on {show(path)}")
    plot_histograms(histograms, out / "datasheet_repeats.png", show(repeat_log_path))
    plot_trim(table, band, corners, out / "datasheet_trim.png", show(signoff / COMPARATOR / "spec" / "comp_noise"))
    figures = [
        ("sndr_vs_noise.png", "SNDR of the model and of the analysis against comparator noise, for 0 to 3 "
                              "repeats (generated by make model)."),
        ("datasheet_repeats.png", f"Count n of ones among four decisions on a held residue, against the binomial "
                                  f"of the measured p, extracted comparator at tt (comp_repeat, generated by "
                                  f"{SCRIPT})."),
        ("datasheet_spectrum.png", f"Spectrum of the word on a -1 dBFS sine, model with the parameters of "
                                   f"{path.name} at {worst_corner}, the sample of lowest SNDR in these runs (generated "
                                   f"by {SCRIPT}). The rows come from the model bench's own runs."),
        ("datasheet_trim.png", f"Comparator noise of every trim setting at each corner, the chosen setting "
                               f"boxed (comp_noise on the extracted comparator, generated by {SCRIPT})."),
        ("sar_comp_layout.png", "Layout of sar_comp (generated by scripts/plot_layout.py)."),
        ("sar_cdac_layout.png", "Layout of sar_cdac, the P array left of the comparator's axis and the N "
                                "array right of it (generated by scripts/plot_layout.py)."),
    ]
    context = {"corners": corners, "results": results, "trim": trim, "figures": figures, "histograms": histograms,
               "steps": steps, "steps_run": run_name(converter_config, verdict, finished)}
    (out / "datasheet.rst").write_text(document(context))
    return out / "datasheet.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the dabsar datasheet from the last sign-off")
    parser.add_argument("--signoff-dir", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--out", default="doc", help="folder for datasheet.rst and its plots")
    parser.add_argument("--config", default="signoff/dabsar.toml")
    parser.add_argument("--leaf-config", action="append",
                        help="a drawn leaf's configuration (default: every leaf's)")
    parser.add_argument("--work", default="build/datasheet", help="folder for the model runs")
    args = parser.parse_args(argv)
    try:
        leaf_configs = args.leaf_config or [f"signoff/{name}.toml" for name in LEAVES]
        written = build(args.signoff_dir, args.out, (args.config, leaf_configs), args.work)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
