# ------------------------------------------------------------------------------
# model_bench.py  corner parameters into the model, ENOB out
# ------------------------------------------------------------------------------

import os
import re
import sys
from functools import partial
from pathlib import Path

from dabsar import analysis, model
from dabsar.model import side_by_side
from dabsar.measure import TRIM_SETTINGS, MeasureError, finite_figure, read_figures, read_levels, read_trim
from dabsar.trimmed import NOISE_DECK, RULE_ONLY, BenchError, FAULT, assemble, simulate, trim_bits

ROOT            = Path(__file__).resolve().parent.parent
THRESHOLD_DECK  = Path("benches/comp_offset.sp")
COMPARATOR_DECK = Path("benches/model_comparator.sp")
DRIFT_DECK      = Path("benches/drift.sp")
CDAC_DECK       = Path("benches/cdac.sp")
CONVERSION_DECK = Path("benches/conversion.sp")

SAMPLES      = (1, 2, 3, 4, 5)
MODEL_SEED   = 1
RIPPLE_MV    = 20.0

# enob_gain is a difference of two ENOBs from one record. On one sample, five
# seeds spread 0.49 to 0.53 at 4096 conversions and 0.50 to 0.52 at 16384; at
# 65536 seed 1 lands within 0.001 of the analysis. The ripple loss is a
# difference of two runs on the same draws, so 4096 serve it: on the five
# samples at tt it read -0.003 to 0.003 bit there and -0.001 to 0.002 at 16384.
ROW_CONVERSIONS    = 65536
RIPPLE_CONVERSIONS = 4096
MATCH_LEVELS = 6

# the conversion bench runs at its own middle setting, and model_match follows it
CONVERSION_TRIM = (0, 1, 1)

THRESHOLD_FIGURES  = [f"threshold_mv_{decision}" for decision in range(1, 9)]
COMPARATOR_FIGURES = ("memory_mv", "t_decide_ns", "tau_ns")
STEP_FIGURES       = {side: [f"step_lsb8_{side}{bit}" for bit in range(analysis.SEARCH_BITS)] for side in "pn"}


# ---- decks at the corner ---------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise BenchError(", ".join(missing) + " not set; this runs as a signoff command bench")
    return {name: os.environ[name] for name in names}


def mismatch_header(text, seed):
    """The corner's header with each model library's mismatch section and the sample's seed."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\.lib\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            library, section = match.groups()
            wanted = f"{section}_mismatch"
            if re.search(rf"(?im)^\s*\.lib\s+{re.escape(wanted)}\s*$", Path(library).read_text(errors="replace")):
                line = f".lib {library} {wanted}"
        elif re.match(r"(?i)^\.option", line):
            if not re.search(r"(?i)\bseed=\d+", line):
                raise BenchError("the corner header's .option line has no seed")
            line = re.sub(r"(?i)\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    if not any("_mismatch" in line for line in lines):
        raise BenchError("no model library of the corner header has a mismatch section")
    return "\n".join(lines) + "\n"


# The tracking deck stopped now and then with "timestep too small" on one
# mismatch sample (twice in 15 runs of the sign-off of 2026-12-25, with a
# 0.5 ns cap). Such a run is repeated once with the step cap of its long
# transient moved, and a second stop fails the bench.
TRACKING_STEP = "tran 50p "
RETRY_STEP    = "tran 40p "
STOPPED       = re.compile(r"Timestep too small|simulation\(s\) aborted")


def run_deck(deck, header, netlist, folder, name, extra=(), retry=False):
    """A bench deck run at the corner in folder, with its figures, or BenchError."""
    text = assemble(deck, header, netlist, extra)
    text = text.replace("$ROOT", str(ROOT)).replace(".include ../", f".include {ROOT}/")
    retried = retry and TRACKING_STEP in text
    try:
        log = simulate(text, folder, name)
    except BenchError:
        if not retried:
            raise
        log = ""
    if retried and (not log or STOPPED.search(log)):
        print(f"{name}: the transient stopped, so it runs again with {RETRY_STEP.strip()}")
        log = simulate(text.replace(TRACKING_STEP, RETRY_STEP), folder, f"{name}_again")
    faults = FAULT.findall(log)
    if faults:
        raise BenchError(f"{name} failed: " + " ".join("".join(fault) for fault in faults[:2]))
    return log, read_figures(log)


def figures_of(figures, names, run):
    try:
        return {name: finite_figure(figures, name) for name in names}
    except MeasureError as error:
        raise BenchError(f"{run}: {error}") from None


def trim_params(bits):
    return [f".param tr2={bits[0]} tr1={bits[1]} tr0={bits[2]}"]


def thresholds(header, netlist, folder, name, bits):
    """Thresholds at the common modes of decisions 1 to 8 in mV, and the supply
    sensitivity at that of decision 8, by the static search of the path rows."""
    extra = trim_params(bits) + [".param points=10"]
    _, figures = run_deck(THRESHOLD_DECK, header, netlist, folder, name, extra)
    values = figures_of(figures, THRESHOLD_FIGURES + ["supply_mv_per_v"], name)
    return {"threshold_mv": [values[figure] for figure in THRESHOLD_FIGURES],
            "supply_mv_per_v": values["supply_mv_per_v"]}


def comparator(header, netlist, folder, bits):
    """Memory and decision time at the final common mode."""
    _, figures = run_deck(COMPARATOR_DECK, header, netlist, folder, "comparator", trim_params(bits), retry=True)
    return figures_of(figures, COMPARATOR_FIGURES, "comparator")


def cdac(header, netlist, folder, name, bits):
    """Gain error of the MSB step, and each bit's step on each side less its
    binary weight at that gain, in LSB8."""
    extra = [f".param ntrim2={bits[0]} ntrim1={bits[1]} ntrim0={bits[2]}"]
    _, figures = run_deck(CDAC_DECK, header, netlist, folder, name, extra)
    values = figures_of(figures, ["gain_error_pct"] + STEP_FIGURES["p"] + STEP_FIGURES["n"], name)
    gain = 1 + values["gain_error_pct"] / 100
    errors = {f"step_error_{side}_lsb8": [values[step] - 2**bit * gain for bit, step in enumerate(steps)]
              for side, steps in STEP_FIGURES.items()}
    return {"cdac_gain_error_pct": values["gain_error_pct"], **errors}


def drift(header, netlist, folder, bits):
    extra = [f".param ntrim2={bits[0]} ntrim1={bits[1]} ntrim0={bits[2]}"]
    _, figures = run_deck(DRIFT_DECK, header, netlist, folder, "drift", extra)
    return figures_of(figures, ["drift_lsb8"], "drift")


def sample_header(nominal, folder, sample):
    """The header of one fixed-seed mismatch sample, written into folder."""
    header = Path(folder) / f"header_{sample}.spice"
    header.write_text(mismatch_header(nominal, sample))
    return header


def parameters(noise, env, *parts):
    params = {"noise_lsb8": noise, "vdd": float(env["SIGNOFF_VDD"]), "vref": float(env["SIGNOFF_VREF"])}
    for part in parts:
        params.update(part)
    return analysis.check_params(params)


def write_params(folder, name, params):
    (Path(folder) / f"{name}.params").write_text(model.params_text(params))


# ---- model bench ---------------------------------------------------------------

def model_bench(env):
    header_path, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    nominal = Path(header_path).read_text()
    model_folder = Path(folder) / "model"

    # noise of every setting, each in a run of its own, and the setting a busy
    # input's count picks
    logs = side_by_side(*[partial(run_deck, NOISE_DECK, header_path, netlist, folder, f"noise_{setting}",
                                  [RULE_ONLY, f".param trim_setting={setting}"])
                          for setting in range(TRIM_SETTINGS)])
    try:
        noise_by_setting = read_trim("\n".join(log for log, _ in logs))
    except MeasureError as error:
        raise BenchError(f"noise: {error}") from None
    base = analysis.ideal_params(analysis.DESIGN_NOISE_LSB8)
    base.update(vdd=float(env["SIGNOFF_VDD"]), vref=float(env["SIGNOFF_VREF"]))
    setting, fractions = model.choose_setting(base, noise_by_setting, seed=MODEL_SEED, folder=model_folder)
    noise = noise_by_setting[setting]
    bits = trim_bits(setting)
    print(f"setting_chosen = {setting}")
    print(f"noise_at_setting = {noise:.4f}")
    for number, fraction in enumerate(fractions):
        print(f"busy_fraction_setting_{number} = {fraction:.4f}")

    # each sample's thresholds, supply sensitivity and bit steps, and drift and
    # the comparator at the corner, side by side, the long runs first
    headers = {sample: sample_header(nominal, folder, sample) for sample in SAMPLES}
    count = len(SAMPLES)
    done = side_by_side(*[partial(thresholds, headers[sample], netlist, folder, f"threshold_{sample}", bits)
                          for sample in SAMPLES],
                        lambda: comparator(header_path, netlist, folder, bits),
                        *[partial(cdac, headers[sample], netlist, folder, f"cdac_{sample}", bits)
                          for sample in SAMPLES],
                        lambda: drift(header_path, netlist, folder, bits))
    threshold_values, (comparator_values,), cdac_values, (drift_values,) = (
        done[:count], done[count:count + 1], done[count + 1:2 * count + 1], done[2 * count + 1:])
    by_params = {sample: parameters(noise, env, threshold_values[index], comparator_values, cdac_values[index],
                                    drift_values)
                 for index, sample in enumerate(SAMPLES)}
    for sample, params in by_params.items():
        write_params(folder, f"sample_{sample}", params)

    # every model run side by side in one folder, the long ones first, and the
    # analysis of each sample beside them
    model.compile_model(model_folder)

    def convert(sample, name, conversions, ripple_mv=0.0):
        return partial(model.convert_sine, by_params[sample], seed=MODEL_SEED, conversions=conversions,
                       ripple_mv=ripple_mv, folder=model_folder, name=f"sample_{sample}_{name}")

    # The worst of eight offsets over 2 LSB8 comes from the analysis, which the
    # model tracks (model_tracks_analysis)
    offsets = {sample: analysis.offset_params(by_params[sample]) for sample in SAMPLES}
    done = side_by_side(*[convert(sample, "quiet", ROW_CONVERSIONS) for sample in SAMPLES],
                        *[convert(sample, "level", RIPPLE_CONVERSIONS) for sample in SAMPLES],
                        *[convert(sample, "rippled", RIPPLE_CONVERSIONS, RIPPLE_MV) for sample in SAMPLES],
                        *[partial(analysis.sndr_db, by_params[sample]) for sample in SAMPLES],
                        *[partial(analysis.evaluate, params, points=analysis.OFFSET_POINTS)
                          for sample in SAMPLES for params in offsets[sample]])
    runs = {sample: done[index:4 * count:count] for index, sample in enumerate(SAMPLES)}
    spread = done[4 * count:]
    worst = {sample: analysis.worst_of(spread[index * analysis.OFFSETS:(index + 1) * analysis.OFFSETS])
             for index, sample in enumerate(SAMPLES)}

    results = []
    for sample in SAMPLES:
        params = by_params[sample]
        quiet, level, rippled, expected = runs[sample]
        enob_worst, gain_worst = worst[sample]
        results.append({
            "enob":                   quiet["enob"],
            "enob8":                  quiet["enob8"],
            "enob_gain":              quiet["enob"] - quiet["enob8"],
            "sndr_error_db":          abs(quiet["sndr_db"] - expected),
            "ripple_enob_loss":       level["enob"] - rippled["enob"],
            "enob_worst_offset":      enob_worst,
            "enob_gain_worst_offset": gain_worst,
        })
        thresholds_text = " ".join(f"{value:.3f}" for value in params["threshold_mv"])
        steps = {side: " ".join(f"{value:+.3f}" for value in params[f"step_error_{side}_lsb8"]) for side in "pn"}
        print(f"sample {sample}: thresholds {thresholds_text} mV, supply {params['supply_mv_per_v']:.3f} mV/V,"
              f" memory {params['memory_mv']:.4f} mV, SNDR {quiet['sndr_db']:.2f} dB (analysis {expected:.2f}),"
              f" ENOB {quiet['enob']:.3f}, code8 {quiet['enob8']:.3f},"
              f" ripple loss {level['enob'] - rippled['enob']:.3f},"
              f" worst offset ENOB {enob_worst:.3f} gain {gain_worst:.3f}")
        print(f"sample {sample}: step errors bit 0 to 6, P {steps['p']}, N {steps['n']} LSB8,"
              f" CDAC gain error {params['cdac_gain_error_pct']:+.3f} %")

    # the worst sample of each figure
    print(f"enob = {min(result['enob'] for result in results):.4f}")
    print(f"enob8 = {min(result['enob8'] for result in results):.4f}")
    print(f"enob_gain = {min(result['enob_gain'] for result in results):.4f}")
    print(f"sndr_error_db = {max(result['sndr_error_db'] for result in results):.4f}")
    print(f"ripple_enob_loss = {max(result['ripple_enob_loss'] for result in results):.4f}")
    print(f"enob_worst_offset = {min(result['enob_worst_offset'] for result in results):.4f}")
    print(f"enob_gain_worst_offset = {min(result['enob_gain_worst_offset'] for result in results):.4f}")


# ---- model against the transistors ---------------------------------------------

def match_bench(env):
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]

    (conversion_log, _), threshold_values, comparator_values, cdac_values, drift_values = side_by_side(
        lambda: run_deck(CONVERSION_DECK, header, netlist, folder, "conversion"),
        lambda: thresholds(header, netlist, folder, "threshold", CONVERSION_TRIM),
        lambda: comparator(header, netlist, folder, CONVERSION_TRIM),
        lambda: cdac(header, netlist, folder, "cdac", CONVERSION_TRIM),
        lambda: drift(header, netlist, folder, CONVERSION_TRIM))
    try:
        volts, codes, _, _ = read_levels(conversion_log, MATCH_LEVELS)
    except MeasureError as error:
        raise BenchError(f"conversion: {error}") from None

    params = parameters(0.0, env, threshold_values, comparator_values, cdac_values, drift_values)
    write_params(folder, "nominal", params)
    modelled = model.convert_levels(params, volts, folder=Path(folder) / "model")

    matched = 0
    for level, (volt, code, (code8, _)) in enumerate(zip(volts, codes, modelled), 1):
        matched += code == code8
        print(f"level {level}: {volt:+.5f} V, transistors {code}, model {code8}")
    print(f"levels_matched = {matched}")


COMMANDS = {"model": model_bench, "match": match_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise BenchError("usage: python3 -m dabsar.model_bench model | match")
    COMMANDS[argv[0]](environment())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
