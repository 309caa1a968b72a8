#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_sar_cdac.py  CDAC schematic and bit placement map
# ------------------------------------------------------------------------------

import argparse
import math
import random
import re
from pathlib import Path

# ---- unit capacitor ----------------------------------------------------------
# Re-size the array here and in layout/sar_cdac.tcl together. Each top
# plate's parasitic (CP_FF) stands in for the missing dummy unit, so 127 Cu +
# Cp must equal 128 Cu within 0.5 %. Centring Cp on Cu would take a unit near
# 88 fF, past the side at which the extracted Cp jumps (layout/sar_cdac.tcl).
# The side is therefore the largest below that jump, and the switch is sized
# to track this load at ss_cold (cells/sar_tgsw.sch).
CU_SIDE_UM   = 6.6
CAREA_FF_UM2 = 1.5
CEDGE_FF_UM  = 0.04

# ---- top-plate parasitic, fF a side ------------------------------------------
WIRE_FF       = 55.7                # array wiring to VSS and substrate, Magic extraction of layout/sar_cdac.tcl
SWITCH_FF     = 16.0                # sar_tgsw off, .ac at tt on its Magic extraction
COMPARATOR_FF = 7.5                 # sar_comp input, extracted, from the MSB step of the cdac bench at tt
WELL_FF       = 9.0                 # n-well of sar_comp's input RC, in sar_analog.spice beside the comparator
CP_FF         = WIRE_FF + SWITCH_FF + COMPARATOR_FF + WELL_FF

BITS         = 7
SIDES        = ("P", "N")
PITCH_X      = 60
PITCH_Y      = 120

# ---- bit placement -----------------------------------------------------------
# The 8 x 16 field of layout/sar_cdac.tcl, column 0 by the axis, row 0 at the
# bottom. Units pair up point-symmetrically about the field's centre, so every
# bit's centroid sits on it. Bit 0 and the inner dummy take the two corners.
# The pairs of bits 1 to 6 are then spread so that each bit's sums of x^2, y^2
# and xy and its count of edge units come as close as they can to its share of
# the paired sites' totals. The search is seeded, so the map is repeatable.
FIELD_COLUMNS = 8
FIELD_ROWS    = 16
BIT0_SITE     = (0, 0)
DUMMY_SITE    = (FIELD_COLUMNS - 1, FIELD_ROWS - 1)
MOMENT_SCALE  = (4.0, 16.0, 8.0, 1.0)    # x^2, y^2, xy in site pitches, edge units
MAP_SEED      = 1
MAP_STEPS     = 200000


def unit_ff():
    return CAREA_FF_UM2 * CU_SIDE_UM**2 + CEDGE_FF_UM * 4 * CU_SIDE_UM


def partner(site):
    return (FIELD_COLUMNS - 1 - site[0], FIELD_ROWS - 1 - site[1])


def pair_sites():
    return [(column, row) for row in range(FIELD_ROWS // 2) for column in range(FIELD_COLUMNS)
            if (column, row) != BIT0_SITE]


def pair_moments(site):
    x = site[0] - (FIELD_COLUMNS - 1) / 2
    y = site[1] - (FIELD_ROWS - 1) / 2
    edge = sum(1 for column, row in (site, partner(site))
               if column in (0, FIELD_COLUMNS - 1) or row in (0, FIELD_ROWS - 1))
    return (2 * x * x, 2 * y * y, 2 * x * y, edge)


def map_deviations(bits):
    """Each bit's moment sums less its share of the paired sites' totals."""
    sites = pair_sites()
    moments = [pair_moments(site) for site in sites]
    totals = [sum(moment[k] for moment in moments) for k in range(4)]
    deviations = {}
    for bit in range(1, BITS):
        own = [moment for moment, owner in zip(moments, bits) if owner == bit]
        share = len(own) / len(sites)
        deviations[bit] = [sum(moment[k] for moment in own) - share * totals[k] for k in range(4)]
    return deviations


def map_cost(deviations):
    return sum((value / scale) ** 2 for values in deviations.values() for value, scale in zip(values, MOMENT_SCALE))


def search_map(seed=MAP_SEED, steps=MAP_STEPS):
    """Bits of the paired sites (pair_sites order) by annealed pair swaps."""
    sites = pair_sites()
    bits = [bit for bit in range(1, BITS) for _ in range(2 ** (bit - 1))]
    generator = random.Random(seed)
    generator.shuffle(bits)
    current = map_cost(map_deviations(bits))
    best, best_bits = current, bits[:]
    for step in range(steps):
        temperature = 2.0 * (1 - step / steps) + 1e-3
        first, second = generator.randrange(len(sites)), generator.randrange(len(sites))
        if bits[first] == bits[second]:
            continue
        bits[first], bits[second] = bits[second], bits[first]
        trial = map_cost(map_deviations(bits))
        if trial <= current or generator.random() < math.exp((current - trial) / temperature):
            current = trial
            if current < best:
                best, best_bits = current, bits[:]
        else:
            bits[first], bits[second] = bits[second], bits[first]
    return best_bits


def field_lines(bits):
    """The Tcl field block, top row first, from the bits of the paired sites."""
    owner = {BIT0_SITE: "0", DUMMY_SITE: "d"}
    for site, bit in zip(pair_sites(), bits):
        owner[site] = owner[partner(site)] = str(bit)
    return ["".join(owner[(column, row)] for column in range(FIELD_COLUMNS))
            for row in range(FIELD_ROWS - 1, -1, -1)]


def tcl_field(path):
    """Bits of the paired sites as the field block of a layout script holds them."""
    block = re.search(r"set field \{([^}]*)\}", path.read_text()).group(1).split()
    owner = {(column, FIELD_ROWS - 1 - index): character
             for index, line in enumerate(block) for column, character in enumerate(line)}
    for site in pair_sites():
        if owner[site] != owner[partner(site)]:
            raise SystemExit(f"{path}: sites {site} and {partner(site)} differ")
    return [int(owner[site]) for site in pair_sites()]


def print_map_figures(name, bits):
    deviations = map_deviations(bits)
    print(f"{name}: cost {map_cost(deviations):.2f}")
    print("  bit   x^2     y^2     xy      edge")
    for bit, values in deviations.items():
        print(f"  {bit}  " + "  ".join(f"{value:6.2f}" for value in values))


def label(x, y, net, name, flip=0):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name={name} sig_type=std_logic lab={net}}}"


def schematic():
    cu = unit_ff()
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {------------------------------------------------------------",
        "sar_cdac.sch  differential binary MIM capacitor array",
        "------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}",
        "T {Generated by scripts/gen_sar_cdac.py. Edit the script and run it again.} -400 -440 0 0 0.25 0.25 {}",
        f"T {{Top-plate parasitic a side, which replaces the dummy unit:\n"
        f"  array wiring, extracted          {WIRE_FF:4.1f} fF\n"
        f"  sar_tgsw off, junction+overlap   {SWITCH_FF:4.1f} fF\n"
        f"  sar_comp input, extracted        {COMPARATOR_FF:4.1f} fF\n"
        f"  sar_comp input n-well, estimated {WELL_FF:4.1f} fF\n"
        f"  total Cp                        {CP_FF:5.1f} fF\n"
        f"Cu = {CU_SIDE_UM} um x {CU_SIDE_UM} um = {cu:.2f} fF, so 127 Cu + Cp = {127 * cu + CP_FF:.0f} fF\n"
        f"against 128 Cu = {128 * cu:.0f} fF. The gain stays within 0.5 % while Cp is within\n"
        f"{0.64 * cu:.1f} fF of Cu. The wire loads come from the drawn array, and the\n"
        f"comparator's n-well estimate sits beside its instance one level up.\n"
        f"VSS holds the dummy ring and the shields of the layout only.\n"
        f"Re-size Cu in the script and in layout/sar_cdac.tcl.}} -400 -380 0 0 0.25 0.25 {{}}",
    ]

    ports = ["TOPP", "TOPN"] + [f"B{side}{bit}" for side in SIDES for bit in range(BITS - 1, -1, -1)] + ["VSS"]
    for index, port in enumerate(ports):
        lines.append(f"C {{devices/iopin.sym}} -360 {-100 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # ---- unit arrays ---------------------------------------------------------
    # Every unit is its own instance, so each draws its own mismatch.
    for side in SIDES:
        base_y = 0 if side == "P" else BITS * PITCH_Y + 200
        for row, bit in enumerate(range(BITS - 1, -1, -1)):
            y = base_y + row * PITCH_Y
            lines.append(f"T {{bit {bit}, {2**bit} units}} 0 {y - 60} 0 0 0.2 0.2 {{}}")
            for unit in range(2**bit):
                x = 60 + unit * PITCH_X
                name = f"C{side}{bit}_{unit}"
                lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                             f"{{name={name} model=cap_cmim w={CU_SIDE_UM}e-6 l={CU_SIDE_UM}e-6 m=1 spiceprefix=X}}")
                lines.append(label(x, y - 30, f"TOP{side}", f"lt{side}{bit}_{unit}"))
                lines.append(label(x, y + 30, f"B{side}{bit}", f"lb{side}{bit}_{unit}"))
    return "\n".join(lines) + "\n"


def main():
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description="write cells/sar_cdac.sch, or the bit placement map")
    parser.add_argument("--out", default=root / "cells" / "sar_cdac.sch", type=Path)
    parser.add_argument("--map", action="store_true", help="print the searched field block and its figures")
    parser.add_argument("--check-map", type=Path, metavar="TCL", help="print the figures of a layout script's field block")
    arguments = parser.parse_args()

    if arguments.check_map:
        print_map_figures(str(arguments.check_map), tcl_field(arguments.check_map))
        return
    if arguments.map:
        bits = search_map()
        print("set field {")
        for line in field_lines(bits):
            print(f"    {line}")
        print("}")
        print_map_figures("searched map", bits)
        return

    arguments.out.write_text(schematic())
    print(f"{arguments.out}: Cu {unit_ff():.2f} fF, Cp {CP_FF:.1f} fF")


if __name__ == "__main__":
    main()
