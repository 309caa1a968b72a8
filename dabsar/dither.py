# ------------------------------------------------------------------------------
# dither.py  averaged word error of the input-noise demo
# ------------------------------------------------------------------------------

import argparse
import datetime
import math
import os
import re
import sys
from pathlib import Path

from dabsar.measure import LSB8, LSB10, MeasureError, finite_figure, read_figures

LEVELS = 3
RUN    = re.compile(r"noise_lsb8_([0-9.]+)$")


# ---- one run -------------------------------------------------------------------

def read_conversions(text):
    """(noise_lsb8, [(level, vin, code10)]) from the lines noise_lsb8, level_K, vin_K and code10_K."""
    figures = read_figures(text)
    noise = finite_figure(figures, "noise_lsb8")
    conversions = []
    number = 1
    while f"code10_{number}" in figures:
        level = finite_figure(figures, f"level_{number}")
        vin = finite_figure(figures, f"vin_{number}")
        word = finite_figure(figures, f"code10_{number}")
        if abs(word - round(word)) > 0.01:
            raise MeasureError(f"code10_{number} = {word} is not a whole word: a bit was read mid-transition")
        conversions.append((level, vin, round(word)))
        number += 1
    if not conversions:
        raise MeasureError("the log has no line 'code10_1 = number'")
    return noise, conversions


def level_errors(conversions, levels=LEVELS):
    """Mean word less level for each level, in LSB8, less the mean of those errors.

    conversions holds (level, code10) pairs, and word k stands for (k - 512) LSB10.
    Levels closer than 1 uV are one level, and every level must have the same count
    of conversions.
    """
    groups = {}
    for level, word in conversions:
        key = round(level * 1e6)
        groups.setdefault(key, []).append((word - 512) * LSB10 - level)
    if len(groups) != levels:
        raise MeasureError(f"{len(groups)} levels found, {levels} expected")
    counts = {len(errors) for errors in groups.values()}
    if len(counts) != 1:
        raise MeasureError(f"the levels have unequal counts of conversions ({sorted(counts)})")
    means = [sum(errors) / len(errors) / LSB8 for _, errors in sorted(groups.items())]
    offset = sum(means) / len(means)
    return [mean - offset for mean in means]


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def applied_noise(conversions):
    """rms of the sampled input less its level, in LSB8."""
    return rms([(vin - level) / LSB8 for level, vin, _ in conversions])


def run_figures(text):
    """(noise_lsb8, conversions per level, rms error of the averaged word in LSB8, level errors,
    applied noise in LSB8)."""
    noise, conversions = read_conversions(text)
    errors = level_errors([(level, word) for level, _, word in conversions])
    return noise, len(conversions) // LEVELS, rms(errors), errors, applied_noise(conversions)


def figures(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    noise, count, error, _, applied = run_figures(log.read_text(errors="replace"))
    print(f"conversions_per_level = {count}")
    print(f"applied_noise_lsb8 = {applied:.4f}")
    print(f"word_error_lsb8 = {error:.4f}")


# ---- report --------------------------------------------------------------------

def collect(runs_folder):
    """run_figures of every noise_lsb8 run under the bench's folder, by noise."""
    runs = sorted(path for path in Path(runs_folder).iterdir() if path.is_dir() and RUN.search(path.name))
    if not runs:
        raise MeasureError(f"{runs_folder} holds no noise_lsb8 run")
    results = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        noise, count, error, errors, applied = run_figures(log.read_text(errors="replace"))
        if abs(noise - float(RUN.search(run.name)[1])) > 1e-9:
            raise MeasureError(f"{log} reports noise_lsb8 = {noise}, not that of its folder")
        stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
        results.append({"noise": noise, "count": count, "error": error, "errors": errors, "applied": applied,
                        "finished": stamp})
    return sorted(results, key=lambda result: result["noise"])


def plot(results, png, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    left.plot([r["noise"] for r in results], [r["error"] for r in results], "o-", color="tab:blue")
    left.set_xlabel("input noise (LSB8 rms)")
    left.set_ylabel("rms error of the averaged word (LSB8)")
    left.set_ylim(bottom=0)
    left.grid(alpha=0.3)
    for result in results:
        right.plot(range(1, LEVELS + 1), result["errors"], "o-", label=f"{result['noise']:g} LSB8")
    right.set_xticks(range(1, LEVELS + 1))
    right.set_xlabel("level")
    right.set_ylabel("averaged word error (LSB8)")
    right.legend(title="input noise", fontsize=8)
    right.grid(alpha=0.3)
    figure.suptitle("Input dither on transistors at tt", fontsize=10)
    figure.text(0.01, 0.01, f"generated by python3 -m dabsar.dither from: {command}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=110)
    plt.close(figure)


def trend(results):
    """A sentence on how the error moved with the noise in these runs."""
    quiet = next(result for result in results if result["noise"] == 0)
    noisy = [result for result in results if result["noise"] > 0]
    if not noisy:
        raise MeasureError("no run with noise, so the curve has one point")
    best = min(noisy, key=lambda result: result["error"])
    last = max(noisy, key=lambda result: result["noise"])
    if best["error"] < quiet["error"] and last["error"] > best["error"]:
        return (f"The error falls from {quiet['error']:.3f} LSB8 without noise to {best['error']:.3f} LSB8 at "
                f"{best['noise']:g} LSB8 and rises again to {last['error']:.3f} LSB8 at {last['noise']:g} LSB8.")
    if best["error"] < quiet["error"]:
        return (f"The error falls from {quiet['error']:.3f} LSB8 without noise to {best['error']:.3f} LSB8 at "
                f"{best['noise']:g} LSB8 and does not rise again within these runs.")
    return (f"In these runs the error never falls below its noiseless {quiet['error']:.3f} LSB8, so they do "
            "not show the effect.")


def write_rst(results, rst, png, command, remark=""):
    finished = max(result["finished"] for result in results).strftime("%Y-%m-%d %H:%M UTC")
    rows = []
    for result in results:
        count = "1 (noiseless)" if result["noise"] == 0 else str(result["count"])
        rows.append(f"   * - {result['noise']:g}\n     - {result['applied']:.3f}\n     - {count}\n"
                    f"     - {result['error']:.3f}")
    title = "Input dither demonstration"
    text = f""".. ------------------------------------------------------------------------------
.. sr_demo.rst  input dither on transistors (generated by python3 -m dabsar.dither)
.. ------------------------------------------------------------------------------

{"=" * len(title)}
{title}
{"=" * len(title)}

1. Setup
========

The whole converter is simulated on transistors at tt, with the comparator extracted, the
other blocks from their schematics and the logic through d_cosim, at trim setting 3. A
seeded Gaussian sample is added to the differential input for every conversion and held
through it. Three levels 2/3 LSB8 apart (+0.1 V and above) are converted in turn. The
transient is noiseless, so the three repeats agree with decision 8 and the word follows the
sampled input alone. The words of each level are averaged, and the mean error of the
three levels (the offset) is removed. Every run draws the same unit sequence, so the runs
differ only in the scale of the noise.

2. Results
==========

The table gives the rms error of the averaged word against the level for each input
noise, with the rms of the samples actually drawn, from ``{command}``, finished {finished}.{remark}

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 34

   * - Input noise, LSB8 rms
     - Noise of the drawn samples, LSB8 rms
     - Conversions per level
     - Error of the averaged word, LSB8 rms
{chr(10).join(rows)}

{trend(results)}

Without noise every level keeps the fixed error of its code. Noise near a third of an LSB8
spreads the conversions of a level over the neighbouring words, and their average follows
the level. Larger noise adds more to the average than it removes. Each figure rests on
three levels and a few conversions each, so it shows the trend and not its exact depth.

.. figure:: {Path(png).name}

   Averaged word error against input noise, and the error of each level, from the runs
   of the table (generated by python3 -m dabsar.dither).
"""
    Path(rst).write_text(text)


def report(runs_folder, rst, png, command, remark=""):
    results = collect(runs_folder)
    if not any(result["noise"] == 0 for result in results):
        raise MeasureError("no noiseless run, so the curve has no reference")
    plot(results, png, command)
    write_rst(results, rst, png, command, f" {remark}" if remark else "")
    for result in results:
        print(f"noise {result['noise']:>5g} LSB8  {result['count']:>2d} per level  error {result['error']:.3f} LSB8")


# ---- command line ------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dabsar.dither")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("figures", help="figures of one run (a signoff post step)")
    post.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    made = commands.add_parser("report", help="doc/sr_demo.rst and its plot from the runs")
    made.add_argument("runs", help="the bench's folder of runs (spec/sr_demo)")
    made.add_argument("--rst", default="doc/sr_demo.rst")
    made.add_argument("--png", default="doc/sr_demo.png")
    made.add_argument("--command", required=True, help="the command that made the runs, for the record")
    made.add_argument("--remark", default="", help="a sentence on the runs, added after the command")
    args = parser.parse_args(argv)
    try:
        if args.command == "figures":
            if not args.folder:
                raise MeasureError("no folder given, and SIGNOFF_DIR is unset")
            figures(args.folder)
        else:
            report(args.runs, args.rst, args.png, args.command, args.remark)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
