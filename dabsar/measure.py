# ------------------------------------------------------------------------------
# measure.py  conversion figures from a bench log
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE = 0.9                   # V, differential, either sign
LSB8       = 2 * FULL_SCALE / 256  # V
LSB10      = 2 * FULL_SCALE / 1024 # V
LEVELS     = 6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# ---- ideal transfer ----------------------------------------------------------

def ideal_code8(volts):
    code = math.floor((volts + FULL_SCALE) / LSB8)
    return min(max(code, 0), 255)


def ideal_code10(volts):
    code = math.floor((volts + FULL_SCALE) / LSB10)
    return min(max(code, 0), 1023)


def code_errors(codes, volts):
    """Code minus ideal code at each level, less the mean of those errors."""
    if not codes or len(codes) != len(volts):
        raise MeasureError(f"{len(codes)} codes for {len(volts)} levels")
    raw = [code - ideal for code, ideal in zip(codes, map(ideal_code8, volts))]
    mean = sum(raw) / len(raw)
    return [error - mean for error in raw]


def code_error_max(codes, volts):
    return max(abs(error) for error in code_errors(codes, volts))


def word_error_max(words, volts):
    """The same for the 10-bit word, in LSB10, against the centre of each 8-bit code."""
    centres = [4 * ideal_code8(v) + 2 for v in volts]
    raw = [word - centre for word, centre in zip(words, centres)]
    mean = sum(raw) / len(raw)
    return max(abs(error - mean) for error in raw)


# ---- bench log ---------------------------------------------------------------

def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = match[2]
    return figures


def finite_figure(figures, name):
    """The finite number on the line 'name = number'."""
    if name not in figures:
        raise MeasureError(f"the log has no line '{name} = number'")
    try:
        value = float(figures[name])
    except ValueError:
        raise MeasureError(f"{name} = {figures[name]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_levels(text, count=LEVELS):
    """(volts, code8, code10, residue_mv) lists from the lines vin_K, code8_K, code10_K, residue_K_mv."""
    figures = read_figures(text)
    columns = {"vin": [], "code8": [], "code10": [], "residue": []}
    for level in range(1, count + 1):
        for column in columns:
            name = f"residue_{level}_mv" if column == "residue" else f"{column}_{level}"
            columns[column].append(finite_figure(figures, name))
    for column in ("code8", "code10"):
        for level, value in enumerate(columns[column], 1):
            if abs(value - round(value)) > 0.01:
                raise MeasureError(f"{column}_{level} = {value} is not a whole code: a bit was read mid-transition")
    return (columns["vin"], [round(v) for v in columns["code8"]], [round(v) for v in columns["code10"]],
            columns["residue"])


def read_log(log):
    """read_levels of the file at log, which must exist."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return read_levels(log.read_text(errors="replace"))


def conversion(folder):
    volts, codes, words, _ = read_log(Path(folder) / "run.log")
    print(f"code_error_max_lsb = {code_error_max(codes, volts):.4f}")
    print(f"word_error_max_lsb10 = {word_error_max(words, volts):.4f}")


def table(log):
    volts, codes, words, residues = read_log(log)
    print(f"{'vin (V)':>10} {'code8':>6} {'ideal':>6} {'code10':>7} {'residue (mV)':>13}")
    for v, code, word, residue in zip(volts, codes, words, residues):
        print(f"{v:>10.5f} {code:>6d} {ideal_code8(v):>6d} {word:>7d} {residue:>13.3f}")
    print(f"code error after the mean: {code_error_max(codes, volts):.3f} LSB8")


# ---- trim ----------------------------------------------------------------------

TRIM_SETTINGS = 8


def read_trim(text, count=TRIM_SETTINGS):
    """Noise of each trim setting from the lines noise_setting_K, in LSB8."""
    figures = read_figures(text)
    noise = []
    for setting in range(count):
        name = f"noise_setting_{setting}"
        value = finite_figure(figures, name)
        if value <= 0:
            raise MeasureError(f"{name} = {value} is no noise")
        noise.append(value)
    return noise


def trim_steps(noise):
    """The largest ratio between neighbouring settings, in order of noise, and the whole range."""
    ordered = sorted(noise)
    step = max(high / low for low, high in zip(ordered, ordered[1:]))
    return step, ordered[-1] / ordered[0]


def trim(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    step, spread = trim_steps(read_trim(log.read_text(errors="replace")))
    print(f"trim_step = {step:.4f}")
    print(f"trim_range = {spread:.4f}")


# ---- command line ------------------------------------------------------------

COMMANDS = {"conversion": conversion, "table": table, "trim": trim}

def main(argv):
    if len(argv) < 1 or argv[0] not in COMMANDS:
        print("usage: python3 -m dabsar.measure conversion [FOLDER] | trim [FOLDER] | table LOG", file=sys.stderr)
        return 2
    if len(argv) > 1:
        where = argv[1]
    elif argv[0] in ("conversion", "trim"):
        where = os.environ.get("SIGNOFF_DIR", "")
    else:
        where = ""
    if not where:
        print("error: no folder or log given, and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](where)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
