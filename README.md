# dabsar

dabsar is a resolution-enhanced SAR ADC for the readout channel of a sensor chip on IHP
SG13G2. It converts a ±0.9 V differential input at 1 MS/s from a 1.2 V supply into a 10-bit
word, using an 8-bit charge-redistribution search and stochastic resonance. After the eighth
decision the comparator fires three more times against the frozen CDAC. The count of ones
among those four noisy decisions picks one of five levels from a fixed table of posterior
means, T = {-3, -1, 0, +1, +3} LSB10, which extends the 8-bit code to 10 bits ("Analysis of
SAR ADC Performance Enhancement Utilizing Stochastic Resonance", section III). Every decision
runs with one noise level near 0.39 LSB8, set by a three-bit trim (NTRIM) at the operating
conditions.

## 1. Block diagram

```
 VINP --[sar_tgsw]-- TOPP --+------------------------+
 VINN --[sar_tgsw]-- TOPN --|--+                     |      sar_comp
                            |  |  sar_cdac            +-INP  input RC on each pair gate,
 VREF --> sar_drv (x2) -----+--+  64..1 Cu a side     +-INN  cascoded NMOS StrongARM,
              ^ DP[6:0], DN[6:0]                        CLKC trim branches, NAND latch --> DEC
 CLK  --> sar_ctrl: search, repeats, count, table      NTRIM[2:0] (static)              |
 RST_N -->   SAMP, CMPEN, DP, DN <----------------------------------------------------+
              --> kit-cell buffers, CLKC = CLK or not CMPEN
              --> CODE10[9:0], CODE8[7:0], VALID
```

The comparator takes its noise from an RC in front of each pair gate: a PMOS channel of
0.2 to 0.6 MOhm (gate on VSS, n-well on the input) feeds the gate, so each decision sees
close to kT/C of the gate node, drawn afresh every period. The pair itself is cascoded and
keeps a pre-gain that divides the latch offset, so the threshold holds still along the
search and against the supply (the path and supply rows of section 2). The trim enables up to three further pair branches, each
with its own input RC, and so lowers the noise in eight steps.

## 2. Results

Every figure below is from the sign-off made by `.ci/run` on commit 14c4db7 in a clean
clone with an empty HOME, started 2026-12-25 11:09 UTC (`signoff run` on
signoff/dabsar.toml and signoff/sar_comp.toml, side by side), unless the row names another
run. The comparator is the extracted sar_comp (drawn by layout/sar_comp.tcl, wiring
capacitance only); the switches, drivers, CDAC and kit cells are simulated from their
schematics, since they are not drawn yet. The ENOB rows come from the real-number model
(model/), which takes every comparator and CDAC parameter from transistor runs at the same
corner, the thresholds of decisions 1 to 8 on each of five fixed-seed mismatch samples,
and reports the worst sample. dabsar ended SIGNOFF OPEN: every row met but
trim_range and supply_step_budget, both on signoff/pending with three recorded attempts,
and all three planted faults of dabsar.toml caught (the logic table swapped, trim branch 0
drawn wide, the trim branches' gates joined to the pair's, which the model's enob_gain
catches). sar_comp ended SIGNOFF PASS (DRC, LVS, extraction, comp_noise at three corners
and its layout fault). The run took 1618 s, and its last step built the datasheet
(doc/datasheet.rst).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| codes: 8-bit codes against ideal at six levels | within 1 LSB8 | 0.83 | 0.00 | 0.83 | met |
| codes_mismatch: samples 1 to 5 at tt | within 1 LSB8 | 0.83, 0.67, 0, 0, 0.83 | | | met |
| comp_noise, the chosen setting | 0.25 to 0.6 LSB8 | 0.364 | 0.361 | 0.364 | met |
| noise_trimmed | 0.34 to 0.41 LSB8 | 0.364 | 0.361 | 0.364 | met |
| trim_step | at most 1.12 | 1.095 | 1.107 | 1.110 | met |
| trim_range | at least 1.9 | 1.525 | 1.532 | 1.457 | missed, pending |
| decision_time, slowest of every setting and case | at most 25 ns | | 12.5 | | met |
| decision_budget (the plan's) | at most 15 ns | 3.5 | 12.5 | 1.8 | met |
| supply_step, five samples | at most 2 mV | 0.28 to 1.34 | 0.16 to 1.78 | 0.16 to 0.97 | met |
| supply_step_budget (the plan's) | at most 1 mV | same figures | | | missed, pending |
| offset at decision 8, samples 1 to 5 | within 40 mV | 8.7, 5.3, 10.6, 2.4, 11.9 | | | met |
| memory (the search resolves 3.7 uV) | at most 0.35 mV | 0.0037 | 0.0037 | 0.0037 | met |
| q_held through reset | at least 0.95 V | 1.20 | 1.08 | 1.32 | met |
| drift over decision 8 and the repeats | at most 0.05 LSB8 | 1.4e-6 | 1.4e-6 | 1.3e-5 | met |
| drift_leakage, ff_hot at 1.08 V | at most 0.05 LSB8 | | | 1.3e-5 | met |
| cdac_gain | within 0.5 % | 0.012 | 0.042 | -0.025 | met |
| power at 1 MS/s | at most 60 uW | 23.9 (VDD 20.9, VREF 3.0) | | | met |
| enob, model, worst of five samples | at least 7.5 bit | 7.684 | 7.654 | 7.684 | met |
| enob_gain, word less code8, worst sample | at least 0.5 bit | 0.515 | 0.510 | 0.519 | met |
| model_tracks_analysis | at most 0.5 dB | 0.035 | 0.029 | 0.016 | met |
| model_match, code8 at six levels | at least 5 | 5 | 6 | 5 | met |
| enob_typ (stretch) | at least 7.9 bit | 7.684 | | | missed, out of reach of the scheme |
| ripple_loss, 20 mV of supply ripple (stretch) | at most 0.3 bit | 0.003 | 0.001 | 0.001 | met |
| repeat_binomial, n on a held residue of 0 LSB8 | at most 0.2 | 0.014 | | | met |
| logic_bench, failed checks | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| setup_slack, slow, 5 % derate | at least 0 ns | 2.941 | | | met |
| hold_slack, fast, 5 % derate | at least 0 ns | 0.091 | | | met |
| route_violations | 0 | 0 | | | met |

The distances of the thresholds at the common modes of decisions 1 to 4 from that of
decision 8, on the five samples at tt (budgets 10, 4, 2 and 1 mV):

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| decision 1, mV | 4.53 | 0.00 | 1.41 | 3.79 | 4.22 |
| decision 2, mV | 0.86 | 1.33 | 0.39 | 1.48 | 1.64 |
| decision 3, mV | 0.70 | 0.43 | 0.23 | 0.82 | 0.90 |
| decision 4, mV | 0.23 | 0.23 | 0.08 | 0.35 | 0.39 |

The supply step on each sample, the largest over the eight trim settings, mV (row at
most 2, the plan's budget 1):

| Corner | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| tt | 1.34 | 0.28 | 0.47 | 0.28 | 0.34 |
| ss_cold | 1.78 | 0.16 | 0.53 | 0.47 | 0.41 |
| ff_hot | 0.97 | 0.34 | 0.41 | 0.16 | 0.41 |

The noise of every trim setting (comp_noise, a .noise estimate at the integration-phase
operating point, LSB8 rms) and the setting that the trim rule takes:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.399 | 0.361 | 0.341 | 0.314 | 0.293 | 0.279 | 0.274 | 0.261 | 1 |
| tt | 0.449 | 0.410 | 0.385 | 0.364 | 0.339 | 0.317 | 0.310 | 0.294 | 3 |
| ff_hot | 0.496 | 0.460 | 0.446 | 0.422 | 0.380 | 0.364 | 0.355 | 0.340 | 5 |

On a held residue of 0, 0.25 and 0.5 LSB8 with the comparator's noise injected each
period, the fraction of ones was 0.514, 0.722 and 0.986 (0.500, 0.754 and 0.915 expected
from the injected rms), and the counts n over 18 groups stayed within 0.036 of the
binomial of the measured fraction (comp_repeat). The model's SNDR against comparator noise
for 0 to 3 repeats, with the analysis beside it, is in doc/sndr_vs_noise.png (`make model`).

The conversion at tt reads code8 242, 185, 142, 113, 70, 14 and code10 969, 743, 569,
455, 281, 57 for inputs of +0.798, +0.404, +0.102, -0.102, -0.404 and -0.798 V. The
drawn comparator covers 415.3 um2 and is clean in DRC, in LVS and in the project's
own rule script (LU.b and the wide-metal spaces). The comparator study that chose this
form, with the figures of each candidate, is in the design notes, section 3; the
crossings of the ranges (run before the base pair was widened) in section 5; the
budgets missed on the drawn cell and their attempts in section 6.

![comparator layout](doc/sar_comp_layout.png)

## 3. Use

Two commands cover daily work. `make typical` netlists the cells, draws the four leaves,
builds the logic's d_cosim library and converts the six static inputs on transistors at the
typical corner, printing each code8 and code10. `make test` builds everything from source,
runs `signoff run` whole on each configuration in signoff/ (the converter and each drawn
leaf), the logic testbench, the project's layout rule script on every drawn leaf and the
Python tests. CI runs `.ci/run`, which installs what it needs, runs `make typical` as a new
clone would, and then `make test`. On this 8-core machine the run of section 2
took 1618 s, under the 30 minutes that the work aims for; the same machine took 2112 s on
commit 0046526, before the threshold searches were narrowed and the model bench ran its
simulations side by side (design notes, section 1).

| Target | What it does |
|---|---|
| `make typical` | conversion at tt, with the table of codes |
| `make test` | build, sign-off, logic testbench, layout rule script, pytest |
| `make core` | every leaf's layout in Magic (comparator, array, switch, drivers), DRC, LVS with netgen and the extracted netlists |
| `make corners` | conversion, CDAC, drift and comparator benches at every corner |
| `make crossings` | the shortest bench of each block at the crossings of the ranges |
| `make clock-threshold` | the conversion with the clock bridge at 0.3 and 0.7 of VDD, codes compared |
| `make logic` | the self-checking Icarus testbench of sar_ctrl |
| `make model ARGS='--nsr 0,1,2,3'` | SNDR of the model and of the analysis against comparator noise for 0 to 3 repeats, printed and plotted to doc/sndr_vs_noise.png |
| `make sr-demo` | the converter on transistors with seeded noise at its input, recorded in doc/sr_demo.rst (about 12 minutes) |
| `make datasheet` | doc/datasheet.rst and its plots from the last `make test` |

The project needs the sign-off command `signoff` on the PATH. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
list in signoff/pending. The other tools are ngspice 45 with XSPICE and d_cosim, xschem,
Magic, Netgen, KLayout (its Python module for the rule script), Verilator, Yosys, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (the flow of sar_ctrl), Python 3
with NumPy, matplotlib and pytest, and the IHP SG13G2 PDK under PDK_ROOT.

## 4. Ports

The converter top (spice/dabsar.spice) has the ports below.

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | input | differential input, 0.50 V common mode, ±0.9 V full scale |
| VREF | supply | 0.9 V reference for the bottom plates |
| CLK | input | 16 MHz clock, 16 periods a conversion |
| RST_N | input | asynchronous reset, active low |
| NTRIM2, NTRIM1, NTRIM0 | input | static noise trim, setting 0 to 7, NTRIM2 the high bit |
| CODE10[9:0] | output | 10-bit word, word k stands for (k - 512) LSB10 |
| CODE8[7:0] | output | 8-bit code of the binary search |
| VALID | output | high for one period when a new word is registered |
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |

## 5. Operation

The input is tracked for five periods and sampled on the top plates, and the search switches
every bottom plate at most once a conversion, in one direction. Bits 6, 4, 2 and 0 rise:
both of their plates start on VSS, and after the decision the lower side's plate goes to
VREF. Bits 5, 3 and 1 fall: both plates start on VREF, and the higher side's plate goes to
VSS. The common mode at the comparator therefore stays near 0.65 V, as the table shows for an
input common mode of 0.50 V.

| Decision | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 and repeats |
|---|---|---|---|---|---|---|---|---|
| Common mode (V) | 0.500 | 0.725 | 0.613 | 0.669 | 0.641 | 0.655 | 0.648 | 0.651 |

All decisions run with the same noise. Decision 8 and the three repeats fire against the
frozen array, and the word is code10 = 8m + 4 + T[n], where m holds decisions 1 to 7 and n
counts the ones of decision 8 and the repeats.

| Cycle | CLK high | CLK low |
|---|---|---|
| 15, 0 to 3 | SAMP high, bottom plates at their start | tracking |
| 4 | SAMP falls, CMPEN rises | decision 1 |
| 5 to 10 | bit 6 to bit 1 switches on one side | decisions 2 to 7 |
| 11 | bit 0 switches | decision 8 |
| 12 to 14 | nothing switches | repeats 1 to 3 |
| 15 | word registered, VALID high | tracking |

## 6. Trim

NTRIM2 to NTRIM0 are static. Each set bit enables one more branch of the comparator's
pair, with its own input RC, and lowers the noise; setting 0 is the noisiest. The trim
rule takes the setting whose noise lies nearest 0.37 LSB8 at the operating conditions:
at the three sign-off corners it takes 3 at tt, 1 at ss_cold and 5 at ff_hot, and lands
within 0.361 to 0.364 LSB8 (results, section 2). On a die, the same rule is applied to a
measured noise, for example the spread of the repeat count n on a held input.

The noise follows the temperature at a fixed setting. comp_noise reruns the chosen
setting at -20, 25 and 85 C at each corner's process and supply (the sign-off of
section 2):

| Corner, setting | -20 C | 25 C | 85 C | Inside 0.34 to 0.41 LSB8, linear between the points |
|---|---|---|---|---|
| tt, setting 3 | 0.327 | 0.364 | 0.412 | -4 to 82 C |
| ss_cold (1.08 V), setting 1 | 0.361 | 0.402 | 0.456 | -20 to 34 C |
| ff_hot (1.32 V), setting 5 | 0.291 | 0.316 | 0.363 | 56 to 85 C |

The noise rises by about 0.2 % a kelvin. In each of the three cases a setting holds the
band for at least 29 K away from the temperature at which it was chosen (inside -20 to
85 C), so the setting is to be chosen again whenever the die temperature has moved by
more than 25 K since the last choice. The supply's own effect on the noise at a fixed
temperature was not run.

## 7. Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: sar_tgsw, sar_cdac (typed out by scripts/gen_sar_cdac.py), sar_drv, sar_comp |
| layout/ | the Magic scripts that draw the four leaves: sar_comp, sar_cdac (its bit map written by scripts/gen_sar_cdac.py), sar_tgsw, sar_drv |
| spice/ | sar_analog and the dabsar top, hand-written SPICE |
| rtl/ | sar_ctrl and its d_cosim wrapper, SystemVerilog |
| model/ | the real-number SystemVerilog model of the converter around sar_ctrl |
| flow/ | the OpenROAD flow configuration, constraints and timing script of sar_ctrl |
| syn/ | Yosys script that maps sar_ctrl onto sg13g2_stdcell |
| benches/ | ngspice testbenches named by the sign-off rows |
| dabsar/ | Python measurement code, the trim-rule wrapper, the analysis, the model and logic runners, the model bench |
| rules/ | the project's own measurement of LU.b and of the wide-metal spacing rules |
| scripts/ | the CDAC generator, the netlist writer for the logic, the layout plotter, the flow script and the datasheet builder |
| crossings/ | the configuration of `make crossings` |
| tests/ | pytest tests, the logic testbench, layout rule cases, planted faults |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| doc/ | datasheet, design review table, design notes, input dither record and the plots |
