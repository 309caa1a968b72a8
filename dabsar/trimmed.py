# ------------------------------------------------------------------------------
# trimmed.py  runs a comparator bench at the trimmed setting
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from dabsar.measure import TRIM_SETTINGS, MeasureError, finite_figure, read_figures

NOISE_DECK = Path("benches/comp_noise.sp")
STDCELL    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The trim rule needs only the eight settings; the comp_noise deck's reruns of
# the chosen one at -20, 25 and 85 C are for its own row and the datasheet.
RULE_ONLY = ".param temperature_runs=0"

FAULT  = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Undefined parameter|Unable to open input file|^Warning from checkvalid", re.M)


class BenchError(Exception):
    pass


# ---- figures -------------------------------------------------------------------

def chosen_setting(text):
    """The setting that the trim rule chose in a comp_noise log, and its noise in LSB8."""
    faults = FAULT.findall(text)
    if faults:
        raise BenchError("the noise run failed: " + " ".join("".join(fault) for fault in faults[:2]))
    values = read_figures(text)
    try:
        setting = finite_figure(values, "setting_chosen")
        noise = finite_figure(values, "noise_lsb8")
    except MeasureError as error:
        raise BenchError(f"the noise run: {error}") from None
    if setting != int(setting) or not 0 <= setting < TRIM_SETTINGS:
        raise BenchError(f"setting_chosen = {setting} is no trim setting")
    return int(setting), noise


def trim_bits(setting):
    """NTRIM2, NTRIM1, NTRIM0 of a setting."""
    if not 0 <= setting < TRIM_SETTINGS:
        raise BenchError(f"{setting} is no trim setting")
    return (setting >> 2) & 1, (setting >> 1) & 1, setting & 1


def noise_param(noise):
    """The .param line that hands the chosen setting's noise, in LSB8 rms, to a bench."""
    return f".param noise_chosen={noise:.6g}"


# ---- deck assembly -------------------------------------------------------------

def assemble(deck, header, netlist, extra=()):
    """A bench deck with the corner's models and the cells put in front of its .control.

    The corner's .param lines come after the deck's own defaults, because the last
    .param wins.
    """
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    if ".control" not in body:
        raise BenchError(f"{deck} has no .control section")
    cells = Path(netlist).read_text()
    lines = [f".include {header}", f".include {netlist}"]
    if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_1\b", cells):
        lines.append(f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/{STDCELL}")
    lines += list(extra)
    head, _, tail = body.partition(".control")
    return f"{title}\n{head}" + "\n".join(lines) + "\n.control" + tail


def simulate(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with exit code {done.returncode} in {name}")
    return log


# ---- command -------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        raise BenchError("usage: python3 -m dabsar.trimmed DECK")
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; this runs as a signoff command bench") from None

    noise_log = simulate(assemble(NOISE_DECK, header, netlist, [RULE_ONLY]), folder, "noise")
    setting, noise = chosen_setting(noise_log)
    bits = trim_bits(setting)

    # the bench's own trim defaults are overridden by the chosen setting
    extra = [f".param tr2={bits[0]} tr1={bits[1]} tr0={bits[2]}", noise_param(noise)]
    bench_log = simulate(assemble(argv[0], header, netlist, extra), folder, Path(argv[0]).stem)
    faults = FAULT.findall(bench_log)
    if faults:
        raise BenchError(f"{argv[0]} failed: " + " ".join("".join(fault) for fault in faults[:2]))

    print(bench_log)
    print(f"setting_chosen = {setting}")
    print(f"noise_at_setting = {noise}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
