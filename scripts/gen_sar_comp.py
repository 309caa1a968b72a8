#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_sar_comp.py  writes the comparator schematic cells/sar_comp.sch
# ------------------------------------------------------------------------------

import sys

P = "sg13g2_pr/sg13_lv_pmos.sym"
N = "sg13g2_pr/sg13_lv_nmos.sym"
C = "sg13g2_pr/cap_cmim.sym"
W = "sg13g2_pr/cap_cpara.sym"
FMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'

S = dict(
    wpair="0.44u", lpair="0.3u",
    wlp="0.3u", llp="0.13u", wln="0.5u", lln="0.13u",
    wrst="0.2u", lrst="0.4u", wtail="1u", wsw="2u", wbypass="2u",
    wq="0.3u", lq="0.3u",
    ctail="11.5u", cq="2.8u",
)
S.update(dict(a.split("=") for a in sys.argv[2:]))

# name, kind, pins (D G S B) or (c0 c1), size, note
def mos(name, kind, d, g, s, b, w, l, note):
    return (name, kind, dict(D=d, G=g, S=s, B=b), (w, l), note)

def cap(name, a, b, w, l, note):
    return (name, "C", dict(c0=a, c1=b), (w, l), note)

def wire(name, a, c, note):
    return (name, "W", dict(c0=a, c1="VSS"), c, note)

devices = [
    # clock inverter for the tail precharge
    mos("MCKP", "P", "clkb", "CLKC", "VDD", "VDD", "0.6u", "0.13u", "clock inverter"),
    mos("MCKN", "N", "clkb", "CLKC", "VSS", "VSS", "0.3u", "0.13u", "clock inverter"),
    mos("MCKP2", "P", "clki", "clkb", "VDD", "VDD", "1.2u", "0.13u", "sharp release edge for the reset switches"),
    mos("MCKN2", "N", "clki", "clkb", "VSS", "VSS", "0.6u", "0.13u", "sharp release edge for the reset switches"),
    # quiet-mode tail bypass
    mos("MQIP", "P", "quietb", "QUIET", "VDD", "VDD", "0.3u", "0.13u", "QUIET inverter"),
    mos("MQIN", "N", "quietb", "QUIET", "VSS", "VSS", "0.3u", "0.13u", "QUIET inverter"),
    mos("MQT", "P", "tail", "quietb", "VDD", "VDD", S["wbypass"], "0.13u", "holds the tail at VDD while QUIET is high, so decision 1 is free of the CTAIL headroom"),
    # charge-limited tail
    mos("MPRE", "P", "tail", "clkb", "VDD", "VDD", S["wtail"], "0.13u", "recharges CTAIL while CLKC is high"),
    cap("CTAIL", "tail", "VSS", S["ctail"], S["ctail"], "200 fF, sets the noisy-mode charge"),
    mos("MTS", "P", "src", "clki", "tail", "VDD", S["wsw"], "0.13u", "connects the tail cap to the pair while CLKC is low"),
    # M1 to M4 share one n-well tied to src, so their thresholds do not rise
    # with the body bias as CTAIL discharges in the noisy mode.

    # input pair
    mos("M1", "P", "xa", "INP", "src", "src", S["wpair"], S["lpair"], "narrow for a small Cx, short enough for the quiet mode at 0.50 V, n-well on src"),
    mos("M2", "P", "xb", "INN", "src", "src", S["wpair"], S["lpair"], "narrow for a small Cx, short enough for the quiet mode at 0.50 V, n-well on src"),
    # regenerative latch
    mos("M3", "P", "outn", "outp", "xa", "src", S["wlp"], S["llp"], "narrow for a small Cx, short so outp and outn follow the X nodes, n-well on src"),
    mos("M4", "P", "outp", "outn", "xb", "src", S["wlp"], S["llp"], "narrow for a small Cx, short so outp and outn follow the X nodes, n-well on src"),
    mos("M5", "N", "outn", "outp", "VSS", "VSS", S["wln"], S["lln"], "latch nmos, minimum length for speed"),
    mos("M6", "N", "outp", "outn", "VSS", "VSS", S["wln"], S["lln"], "latch nmos, minimum length for speed"),
    # reset switches
    mos("MR1", "N", "xa", "clki", "VSS", "VSS", S["wrst"], S["lrst"], "clears xa in reset, long for a matched release"),
    mos("MR2", "N", "xb", "clki", "VSS", "VSS", S["wrst"], S["lrst"], "clears xb in reset, long for a matched release"),
    mos("MR3", "N", "outn", "clki", "VSS", "VSS", S["wrst"], "0.13u", "output rests low in reset"),
    mos("MR4", "N", "outp", "clki", "VSS", "VSS", S["wrst"], "0.13u", "output rests low in reset"),
    # quiet mode integration caps
    cap("CQ1", "xa", "cqa", S["cq"], S["cq"], "about 12 fF, four times Cx, halves the noise"),
    cap("CQ2", "xb", "cqb", S["cq"], S["cq"], "about 12 fF, four times Cx, halves the noise"),
    mos("MQ1", "N", "cqa", "QUIET", "VSS", "VSS", S["wq"], S["lq"], "grounds CQ1 while QUIET is high, small so it adds little to xa in the noisy mode"),
    mos("MQ2", "N", "cqb", "QUIET", "VSS", "VSS", S["wq"], S["lq"], "grounds CQ2 while QUIET is high, small so it adds little to xb in the noisy mode"),
    # output buffers, so the latch state never loads outp and outn
    mos("MBP1", "P", "outpb", "outp", "VDD", "VDD", "0.3u", "0.13u", "light load on outp"),
    mos("MBN1", "N", "outpb", "outp", "VSS", "VSS", "0.3u", "0.13u", "light load on outp"),
    mos("MBP2", "P", "setp", "outpb", "VDD", "VDD", "0.6u", "0.13u", "drives the NOR latch"),
    mos("MBN2", "N", "setp", "outpb", "VSS", "VSS", "0.3u", "0.13u", "drives the NOR latch"),
    mos("MBP3", "P", "outnb", "outn", "VDD", "VDD", "0.3u", "0.13u", "light load on outn"),
    mos("MBN3", "N", "outnb", "outn", "VSS", "VSS", "0.3u", "0.13u", "light load on outn"),
    mos("MBP4", "P", "setn", "outnb", "VDD", "VDD", "0.6u", "0.13u", "drives the NOR latch"),
    mos("MBN4", "N", "setn", "outnb", "VSS", "VSS", "0.3u", "0.13u", "drives the NOR latch"),
    # NOR SR latch
    mos("MS1", "N", "Q", "setn", "VSS", "VSS", "0.5u", "0.13u", "NOR, clears Q"),
    mos("MS2", "N", "Q", "QB", "VSS", "VSS", "0.3u", "0.13u", "NOR, holds Q"),
    mos("MS3", "P", "qstack", "setn", "VDD", "VDD", "0.8u", "0.13u", "NOR series pmos"),
    mos("MS4", "P", "Q", "QB", "qstack", "VDD", "0.8u", "0.13u", "NOR series pmos"),
    mos("MS5", "N", "QB", "setp", "VSS", "VSS", "0.5u", "0.13u", "NOR, sets Q"),
    mos("MS6", "N", "QB", "Q", "VSS", "VSS", "0.3u", "0.13u", "NOR, holds QB"),
    mos("MS7", "P", "qbstack", "setp", "VDD", "VDD", "0.8u", "0.13u", "NOR series pmos"),
    mos("MS8", "P", "QB", "Q", "qbstack", "VDD", "0.8u", "0.13u", "NOR series pmos"),
    # wire loads
    wire("CW1", "xa", "0.3f", "route of xa"),
    wire("CW2", "xb", "0.3f", "route of xb"),
    wire("CW3", "outp", "0.5f", "route of outp"),
    wire("CW4", "outn", "0.5f", "route of outn"),
    wire("CW5", "src", "0.5f", "route of the pair source"),
    wire("CW6", "tail", "0.5f", "route of the tail"),
    wire("CW7", "src", "1f", "n-well of M1 to M4, estimate"),
]

PINS = [("CLKC", "ipin"), ("QUIET", "ipin"), ("INP", "ipin"), ("INN", "ipin"),
        ("Q", "opin"), ("QB", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

OFF = {"P": dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
       "N": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
       "C": dict(c0=(0, -30), c1=(0, 30)),
       "W": dict(c0=(0, -30), c1=(0, 30))}
SYM = {"P": P, "N": N, "C": C, "W": W}

def um(v):
    return float(v.rstrip("u"))

out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {sar_comp.sch  StrongARM comparator with NOR SR latch} -40 -160 0 0 0.4 0.4 {}",
       "T {Generated by scripts/gen_sar_comp.py. Edit the script and run it again.} -40 -110 0 0 0.25 0.25 {}"]
lab = 0
for i, (name, kind) in enumerate(PINS):
    out.append(f"C {{devices/{kind}.sym}} -200 {i*40} 0 0 {{name=p{i+1} lab={name}}}")
for k, (name, kind, pins, size, note) in enumerate(devices):
    x, y = 200 + (k % 6) * 260, (k // 6) * 220
    if kind in "PN":
        w, l = size
        a = um(w) * 0.34
        p = 2 * (um(w) + 0.34)
        model = "sg13_lv_pmos" if kind == "P" else "sg13_lv_nmos"
        attr = (f"name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X {FMT} "
                f"as={a:.4g}p ad={a:.4g}p ps={p:.4g}u pd={p:.4g}u")
    elif kind == "C":
        attr = f"name={name} model=cap_cmim w={size[0]} l={size[1]} m=1 spiceprefix=X"
    else:
        attr = f"name={name} model=cparasitic C={size} spiceprefix=X"
    out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attr}}}")
    out.append(f"T {{{note}}} {x+30} {y+40} 0 0 0.15 0.15 {{}}")
    for pin, net in pins.items():
        dx, dy = OFF[kind][pin]
        lab += 1
        out.append(f"C {{devices/lab_pin.sym}} {x+dx} {y+dy} 0 0 {{name=l{lab} sig_type=std_logic lab={net}}}")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
