# ------------------------------------------------------------------------------
# model.py  Icarus runs of the real-number converter model
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from dabsar import analysis
from dabsar.measure import FULL_SCALE, LSB8, LSB10, MeasureError

ROOT = Path(__file__).resolve().parent.parent

MODEL_PACKAGE = "model/sar_model_pkg.sv"
CONTROL       = "rtl/sar_ctrl.sv"
TESTBENCH     = "model/tb_model.sv"
IMAGE         = "dabsar_model.vvp"

CONVERSIONS    = 4096
AMPLITUDE_DBFS = -1.0
JOBS           = min(8, os.cpu_count() or 1)
COUNTS         = 5      # n = 0 to 4, decision 8 and three repeats
DISAGREE       = (1, 2, 3)

WORD = re.compile(r"^word (\d+) (\d+) (\d+) ([01]{11})$")
DONE = re.compile(r"^done (\d+)$")
END  = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


class ModelError(MeasureError):
    pass


# ==============================================================================
# Build
# ==============================================================================

def default_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "model"
    return ROOT / "build" / "model"


def sources(root=ROOT):
    """The package first, the model's modules, the logic, the testbench last."""
    package = root / MODEL_PACKAGE
    modules = sorted(path for path in (root / "model").glob("*.sv")
                     if path != package and not path.name.startswith("tb_"))
    files = [package] + modules + [root / CONTROL, root / TESTBENCH]
    missing = [str(path) for path in files if not path.is_file()]
    if missing or not modules:
        raise ModelError("model sources missing: " + (", ".join(missing) or str(root / "model")))
    return files


def compile_model(folder):
    """The compiled image in folder, rebuilt only when a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    files = sources()
    if image.is_file() and image.stat().st_mtime >= max(path.stat().st_mtime for path in files):
        return image

    # a failed build must not leave an old image behind for the next call
    image.unlink(missing_ok=True)
    log = folder / "compile.log"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in files],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0 or not image.is_file():
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog exited with {done.returncode}; see {log}")
    return image


# ==============================================================================
# Runs
# ==============================================================================

def side_by_side(*calls):
    """The results of calls made side by side, in order. Every call ends before the
    first error is raised."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def params_text(params):
    """The model's 'name value' file for params in analysis.check_params form."""
    checked = analysis.check_params(params)
    lines = []
    for name, value in checked.items():
        if name in analysis.LISTS:
            first = analysis.LISTS[name][1]
            lines += [f"{name}_{k} {repr(entry)}" for k, entry in enumerate(value, first)]
        else:
            lines.append(f"{name} {repr(value)}")
    return "\n".join(lines) + "\n"


def read_words(text, conversions):
    """(code10, code8, n) lists from a transcript, or ModelError on any other line."""
    code10, code8, counts = [], [], []
    finished = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        word, done = WORD.match(line), DONE.match(line)
        if word and finished is None:
            code10.append(int(word[1]))
            code8.append(int(word[2]))
            counts.append(int(word[3]))
        elif done and finished is None:
            finished = int(done[1])
        elif not (END.match(line) and finished is not None):
            raise ModelError(f"line {number} of the model run is not understood: {line}")
    if finished is None:
        raise ModelError(f"the model run ended after {len(code10)} words without finishing")
    if not finished == len(code10) == conversions:
        raise ModelError(f"the model run gave {len(code10)} words and said {finished}, of {conversions}")
    if max(code10) > 1023 or max(code8) > 255 or max(counts) > COUNTS - 1:
        raise ModelError("the model run gave a code or count out of range")
    return code10, code8, counts


def simulate(params_file, plusargs, conversions, *, folder, name):
    """One run of the compiled model on a parameter file, its words read back."""
    folder = Path(folder)
    image = compile_model(folder)
    log = folder / f"{name}.log"
    command = ["vvp", "-n", str(image), f"+model_params={params_file}"] + list(plusargs)
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        last = done.stdout.strip().splitlines()[-3:]
        raise ModelError(f"vvp exited with {done.returncode}; see {log}: " + " | ".join(last))
    try:
        return read_words(done.stdout, conversions)
    except ModelError as error:
        raise ModelError(f"{error}; see {log}") from None


def repeat_plusargs(repeats):
    repeats = analysis.check_repeats(repeats)
    levels = ",".join(str(level) for level in analysis.table(repeats))
    return [f"+repeats={repeats}", f"+table={levels}"]


# ==============================================================================
# Spectrum
# ==============================================================================

def prime_cycles(conversions):
    """The largest prime cycle count up to a quarter of the record."""
    for cycles in range(conversions // 4, 2, -1):
        if all(cycles % factor for factor in range(2, math.isqrt(cycles) + 1)):
            return cycles
    raise ModelError(f"{conversions} conversions are too few for a coherent sine")


def sndr_fft(volts, cycles):
    """SNDR in dB: the fundamental's bins against every other bin but DC."""
    volts = np.asarray(volts, dtype=float)
    power = np.abs(np.fft.fft(volts))**2
    total = power[1:].sum()
    signal = power[cycles] + power[-cycles]
    rest = total - signal

    # rounding leaves about 1e-30 of the total in an empty bin
    if not signal > 1e-12 * total or not rest > 1e-12 * total:
        raise ModelError("the words hold no sine at the input's bin, or nothing but the sine")
    return 10 * math.log10(signal / rest)


# ==============================================================================
# Conversions
# ==============================================================================

def convert_sine(params, *, seed, noise=True, ripple_mv=0.0, conversions=CONVERSIONS, folder=None,
                 repeats=analysis.MAX_REPEATS, amplitude_dbfs=AMPLITUDE_DBFS, name="sine"):
    """The model on a coherent sine: SNDR and ENOB of the word and of code8, and for
    every conversion code8, code10 and n (decision 8 plus the repeats counted).
    Runs side by side in one folder need names of their own."""
    folder = Path(folder or default_folder())
    params = analysis.check_params(params)
    if not noise:
        params["noise_lsb8"] = 0.0
    seed = int(seed)
    conversions = int(conversions)
    cycles = prime_cycles(conversions)
    amplitude = FULL_SCALE * 10**(analysis.finite("amplitude_dbfs", amplitude_dbfs) / 20)
    ripple_mv = analysis.finite("ripple_mv", ripple_mv)

    params_file = folder / f"{name}.params"
    folder.mkdir(parents=True, exist_ok=True)
    params_file.write_text(params_text(params))
    plusargs = [f"+seed={seed}", f"+conversions={conversions}", f"+cycles={cycles}",
                f"+amplitude={amplitude:.9f}"] + repeat_plusargs(repeats)
    if ripple_mv:
        # the ripple runs at a prime count of its own, away from the input
        plusargs += [f"+ripple_mv={ripple_mv:.6f}", f"+ripple_cycles={prime_cycles(conversions // 3)}"]
    code10, code8, counts = simulate(params_file, plusargs, conversions, folder=folder, name=name)

    word_volts = (np.array(code10) - 512) * LSB10
    code8_volts = (np.array(code8) + 0.5 - 128) * LSB8
    sndr, sndr8 = sndr_fft(word_volts, cycles), sndr_fft(code8_volts, cycles)
    return {"sndr_db": sndr, "enob": analysis.enob(sndr), "sndr8_db": sndr8, "enob8": analysis.enob(sndr8),
            "code8": code8, "code10": code10, "n": counts, "cycles": cycles}


def convert_levels(params, volts, *, folder=None):
    """(code8, code10) of each static input, without noise."""
    folder = Path(folder or default_folder())
    params = analysis.check_params(params)
    params["noise_lsb8"] = 0.0
    volts = [analysis.finite("level", value) for value in volts]
    if not volts:
        raise ModelError("no level to convert")

    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "levels.params"
    params_file.write_text(params_text(params))
    levels_file = folder / "levels.txt"
    levels_file.write_text("".join(f"{repr(value)}\n" for value in volts))
    code10, code8, _ = simulate(params_file, [f"+levels={levels_file}", "+seed=1"], len(volts),
                                folder=folder, name="levels")
    return list(zip(code8, code10))


# ==============================================================================
# Trim rule
# ==============================================================================

def count_fractions(n_list):
    """Fraction of conversions with each count n = 0 to 4."""
    n_list = list(n_list)
    if not n_list:
        raise ModelError("no counts")
    if any(isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 0 <= n < COUNTS for n in n_list):
        raise ModelError(f"a count lies outside 0 to {COUNTS - 1}")
    histogram = np.bincount(np.asarray(n_list, dtype=int), minlength=COUNTS)
    return [float(count) / len(n_list) for count in histogram]


def busy_fraction(params, noise, *, seed, folder, conversions, name="sine"):
    """Fraction of disagreeing counts (n = 1, 2 or 3) on a -1 dBFS sine at one noise."""
    trial = dict(params, noise_lsb8=noise)
    counts = convert_sine(trial, seed=seed, conversions=conversions, folder=folder, name=name)["n"]
    fractions = count_fractions(counts)
    return sum(fractions[n] for n in DISAGREE)


def choose_setting(params, noise_by_setting, *, seed, folder=None, conversions=CONVERSIONS):
    """(setting, fractions): the setting whose disagreeing fraction on a busy
    input lies nearest that of the design noise, and that fraction for every
    setting."""
    params = analysis.check_params(params)
    noise_by_setting = [analysis.finite(f"noise of setting {setting}", noise)
                        for setting, noise in enumerate(noise_by_setting)]
    if not noise_by_setting or min(noise_by_setting) < 0:
        raise analysis.ParameterError(f"no usable noise in {noise_by_setting!r}")

    # Every run takes the same seed, so all settings and the target see the
    # same normal draws, scaled. The choice then follows the noise and not the
    # sampling error of each fraction (about 0.007 on 4096 conversions).
    folder = Path(folder or default_folder())
    compile_model(folder)
    jobs = [("busy_target", analysis.DESIGN_NOISE_LSB8)]
    jobs += [(f"busy_{setting}", noise) for setting, noise in enumerate(noise_by_setting)]
    target, *fractions = side_by_side(*[partial(busy_fraction, params, noise, seed=seed, folder=folder,
                                                conversions=conversions, name=name) for name, noise in jobs])
    setting = min(range(len(fractions)), key=lambda number: abs(fractions[number] - target))
    return setting, fractions


# ==============================================================================
# SNDR against noise
# ==============================================================================

SWEEP_NOISE = [round(0.1 * step, 1) for step in range(16)]
PLOT        = ROOT / "doc" / "sndr_vs_noise.png"


def sweep(repeat_counts, noise_points, *, seed, conversions, folder):
    """Rows of (noise, {repeats: (model, analysis)}) in dB."""
    # 4096 phase points give the analysis's SNDR within 1 mdB of its default
    # 16384 here, in a quarter of the time
    rows = []
    for noise in noise_points:
        params = analysis.ideal_params(noise)
        expected = analysis.evaluate_repeats(params, repeats=max(repeat_counts), points=4096)
        figures = {}
        for repeats in repeat_counts:
            modelled = convert_sine(params, seed=seed, conversions=conversions, folder=folder, repeats=repeats)
            figures[repeats] = (modelled["sndr_db"], expected[repeats]["sndr_db"])
        rows.append((noise, figures))
    return rows


def print_table(rows, repeat_counts):
    heading = f"{'noise':>6}" + "".join(f"  {'model ' + str(r):>8} {'analysis':>8} {'diff':>6}"
                                          for r in repeat_counts)
    print("SNDR in dB at -1 dBFS against comparator noise (LSB8 rms), for each repeat count")
    print(heading)
    for noise, figures in rows:
        cells = "".join(f"  {figures[r][0]:>8.2f} {figures[r][1]:>8.2f} {figures[r][0] - figures[r][1]:>+6.2f}"
                        for r in repeat_counts)
        print(f"{noise:>6.2f}{cells}")
    worst = max(abs(model - expected) for _, figures in rows for model, expected in figures.values())
    print(f"largest |model - analysis| = {worst:.3f} dB")


def plot(rows, repeat_counts, path, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    noise = [row[0] for row in rows]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    for index, repeats in enumerate(repeat_counts):
        colour = f"C{index}"
        name = f"{repeats} repeat" + ("" if repeats == 1 else "s")
        axes.plot(noise, [row[1][repeats][1] for row in rows], color=colour, linewidth=1.2,
                  label=f"{name}, analysis")
        axes.plot(noise, [row[1][repeats][0] for row in rows], color=colour, marker="o", markersize=3.5,
                  linestyle="none", label=f"{name}, model")
    axes.axvline(analysis.DESIGN_NOISE_LSB8, color="0.5", linestyle=":", linewidth=1,
                 label=f"design noise {analysis.DESIGN_NOISE_LSB8} LSB8")
    axes.set_xlabel("comparator noise (LSB8 rms)")
    axes.set_ylabel("SNDR at -1 dBFS (dB)")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, f"Generated by {command}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": command, "Description": "SNDR of the dabsar model and analysis "
                                   "against comparator noise"})
    pyplot.close(figure)


def number_list(text, kind):
    try:
        values = [kind(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list") from None
    if not values:
        raise argparse.ArgumentTypeError("the list is empty")
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dabsar.model",
                                     description="SNDR of the model and the analysis against comparator noise")
    parser.add_argument("--nsr", type=lambda text: number_list(text, int), default=[0, 1, 2, 3],
                        help="repeat counts, 0 to 3 (default 0,1,2,3)")
    parser.add_argument("--noise", type=lambda text: number_list(text, float), default=SWEEP_NOISE,
                        help="comparator noise points in LSB8 rms (default 0 to 1.5 in 0.1 steps)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    parser.add_argument("--plot", default=str(PLOT), help="PNG to write, or 'none'")
    parser.add_argument("--folder", default=None, help="run folder (default build/model)")
    options = parser.parse_args(argv)

    try:
        repeat_counts = sorted(set(analysis.check_repeats(r) for r in options.nsr))
        if min(options.noise) < 0:
            raise analysis.ParameterError("a noise point is negative")
        started = time.monotonic()
        rows = sweep(repeat_counts, options.noise, seed=options.seed, conversions=options.conversions,
                     folder=Path(options.folder or default_folder()))
        print_table(rows, repeat_counts)
        if options.plot != "none":
            command = (shlex.join(["python3", "-m", "dabsar.model"] + argv)
                       + f" (model: {options.conversions} conversions, seed {options.seed})")
            plot(rows, repeat_counts, options.plot, command)
            print(f"plot written to {options.plot}")
        print(f"{len(rows) * len(repeat_counts)} model runs in {time.monotonic() - started:.0f} s")
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
