# ------------------------------------------------------------------------------
# logic.py  Icarus runs of the logic bench and reset test
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from dabsar import analysis
from dabsar.measure import MeasureError
from dabsar.model import params_text

ROOT = Path(__file__).resolve().parent.parent

SEED           = 1
CONVERSIONS    = 1000
NOISE_LSB8     = 0.37
SHOWN_FAILURES = 20

MODEL_PACKAGE = "model/sar_model_pkg.sv"
CONTROL       = "rtl/sar_ctrl.sv"
LOGIC_BENCH   = "tests/logic/tb_logic_model.sv"
RESET_TEST    = "tests/logic/tb_reset.sv"

BENCH_SUMMARY = re.compile(r"^logic bench (without noise|with noise): (\d+) words, (\d+) resets, "
                           r"(\d+) checks, (\d+) failed$", re.M)
RESET_SUMMARY = re.compile(r"^reset test: (\d+) words of (\d+), (\d+) output changes watched, "
                           r"(\d+) unknown outputs$", re.M)


class LogicError(MeasureError):
    pass


# ==============================================================================
# Model parameters
# ==============================================================================

def ideal_params(noise_lsb8):
    """The model's parameter file for an ideal converter with the given noise."""
    return params_text(analysis.ideal_params(noise_lsb8))


def model_sources(root):
    """The model's package first, then its other modules, without its testbenches."""
    package = root / MODEL_PACKAGE
    others = sorted(path for path in (root / "model").glob("*.sv")
                    if path != package and not path.name.startswith("tb_"))
    if not package.is_file() or not others:
        raise LogicError(f"the model is missing from {root / 'model'}")
    return [package] + others


# ==============================================================================
# Transcripts
# ==============================================================================

def read_bench(text):
    """(checks, failures) from one run of the logic bench."""
    found = BENCH_SUMMARY.findall(text)
    if len(found) != 1:
        raise LogicError("the logic bench did not finish" if not found
                         else f"the logic bench printed {len(found)} summaries")
    mode, words, _, checks, failures = found[0]
    if int(checks) == 0 or int(words) == 0:
        raise LogicError(f"the logic bench {mode} made {checks} checks on {words} words")
    if int(failures) > int(checks):
        raise LogicError(f"the logic bench {mode} failed {failures} of {checks} checks")
    return int(checks), int(failures)


def read_reset(text):
    """The count of outputs that were ever unknown after the first reset."""
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise LogicError("the reset test did not finish" if not found
                         else f"the reset test printed {len(found)} summaries")
    words, planned, changes, unknown = map(int, found[0])
    if words != planned:
        raise LogicError(f"the reset test gave {words} words of {planned}, so its sequence did not run")
    if changes == 0:
        raise LogicError("the reset test watched no output change")
    return unknown


def failure_lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


# ==============================================================================
# Icarus
# ==============================================================================

def run(command, log):
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")
    return done.stdout


def compile_bench(sources, image, log):
    run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources], log)


def bench(folder, root=ROOT):
    image = folder / "tb_logic_model.vvp"
    compile_bench(model_sources(root) + [root / CONTROL, root / LOGIC_BENCH], image, folder / "compile.log")

    # Without noise every word must be the ideal one, and with noise every
    # count of ones must occur, so both runs are needed.
    runs = {"exact": ["+exact"], "noisy": [f"+conversions={CONVERSIONS}"]}
    noise = {"exact": 0.0, "noisy": NOISE_LSB8}
    checks = failures = 0
    for name, plusargs in runs.items():
        params = folder / f"{name}.params"
        params.write_text(ideal_params(noise[name]))
        text = run(["vvp", "-n", str(image), f"+model_params={params}", f"+seed={SEED}"] + plusargs,
                   folder / f"{name}.log")
        made, failed = read_bench(text)
        for line in failure_lines(text, "FAIL")[:SHOWN_FAILURES]:
            print(line)
        print(BENCH_SUMMARY.search(text)[0])
        checks += made
        failures += failed
    print(f"checks = {checks}")
    print(f"failures = {failures}")


def reset(folder, root=ROOT):
    image = folder / "tb_reset.vvp"
    compile_bench([root / CONTROL, root / RESET_TEST], image, folder / "compile.log")
    text = run(["vvp", "-n", str(image)], folder / "reset.log")
    unknown = read_reset(text)
    for line in failure_lines(text, "UNKNOWN"):
        print(line)
    print(RESET_SUMMARY.search(text)[0])
    print(f"unknown_outputs = {unknown}")


# ==============================================================================
# Command line
# ==============================================================================

COMMANDS = {"bench": bench, "reset": reset}


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in COMMANDS:
        print("usage: python3 -m dabsar.logic bench|reset [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        COMMANDS[argv[0]](folder.resolve())
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
