# dabsar

dabsar is a resolution-enhanced SAR ADC for the readout channel of a sensor chip on IHP
SG13G2. It converts a ±0.9 V differential input at 1 MS/s from a 1.2 V supply into a 10-bit
word, using an 8-bit charge-redistribution search and stochastic resonance. After the eighth
decision the comparator fires three more times against the frozen CDAC. The count of ones
among those four noisy decisions picks one of five levels from a fixed table of posterior
means, T = {-3, -1, 0, +1, +3} LSB10, which extends the 8-bit code to 10 bits ("Analysis of
SAR ADC Performance Enhancement Utilizing Stochastic Resonance", section III). Every decision
runs with one noise level near 0.37 LSB8, set by a three-bit trim (NTRIM) at the operating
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

Every figure below is from the sign-off run `signoff run signoff/dabsar.toml -j 6`,
started 2026-12-24 19:42 UTC, unless the row names another run. The comparator is the
extracted sar_comp (its layout drawn by layout/sar_comp.tcl, wiring capacitance only);
the switches, drivers, CDAC and kit cells are simulated from their schematics, since
they are not drawn yet. The verdict of that run was FAIL: every failing row but
memory was on signoff/pending, and memory failed only because its figure, 0.0037 mV,
looked to the command like a missing unit prefix. The bench is now marked as printing
mV (its search resolution is 3.7 uV), and the two budget rows supply_step_budget and
decision_budget were added after the run; both are on the pending list with the
figures of this run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| codes: 8-bit codes against ideal at six levels | within 1 LSB8 | 0.83 | 0.00 | 0.83 | met |
| codes_mismatch: samples 1 to 5 at tt | within 1 LSB8 | 0.83, 0, 0, 0.83, 0 | | | met |
| comp_noise, the chosen setting | 0.25 to 0.6 LSB8 | 0.364 | 0.370 | 0.373 | met |
| noise_trimmed | 0.34 to 0.41 LSB8 | 0.364 | 0.370 | 0.373 | met |
| trim_step | at most 1.12 | 1.088 | 1.104 | 1.093 | met |
| trim_range | at least 1.9 | 1.484 | 1.465 | 1.454 | missed, pending |
| decision_time, slowest of every setting and case | at most 25 ns | | 15.5 | | met |
| decision_budget (the plan's) | at most 15 ns | not run | 15.5 | not run | missed, pending |
| supply_step, five samples | at most 2 mV | 0.41 to 1.28 | 0.59 to 1.47 | 0.28 to 1.22 | met |
| supply_step_budget (the plan's) | at most 1 mV | same figures | | | missed, pending |
| offset at decision 8, samples 1 to 5 | within 40 mV | 10.2, 1.7, 2.1, 7.9, 15.8 | | | met |
| memory | at most 0.35 mV | 0 | 0.0037 | 0.0037 | met in figure, see above |
| q_held through reset | at least 0.95 V | 1.20 | 1.08 | 1.32 | met |
| drift over decision 8 and the repeats | at most 0.05 LSB8 | 1.6e-6 | 2.3e-6 | 1.5e-5 | met |
| drift_leakage, ff_hot at 1.08 V | at most 0.05 LSB8 | | | 1.4e-5 | met |
| cdac_gain | within 0.5 % | 0.014 | 0.044 | -0.023 | met |
| power at 1 MS/s | at most 60 uW | 23.4 (VDD 20.4, VREF 3.0) | | | met |

The distances of the thresholds at the common modes of decisions 1 to 4 from that of
decision 8, on the five samples at tt (budgets 10, 4, 2 and 1 mV):

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| decision 1, mV | 2.07 | 0.35 | 0.63 | 3.13 | 3.79 |
| decision 2, mV | 0.63 | 0.16 | 0.78 | 1.68 | 1.37 |
| decision 3, mV | 0.43 | 0.04 | 0.20 | 0.82 | 0.74 |
| decision 4, mV | 0.16 | 0.04 | 0.12 | 0.39 | 0.35 |

The supply step on each sample, mV (row at most 2, the plan's budget 1):

| Corner | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| tt | 1.09 | 0.97 | 1.28 | 0.78 | 0.41 |
| ss_cold | 1.41 | 1.16 | 1.47 | 0.97 | 0.59 |
| ff_hot | 1.03 | 0.97 | 1.22 | 0.59 | 0.28 |

The noise of every trim setting (comp_noise, .noise estimate at the integration-phase
operating point, LSB8 rms) and the setting that the trim rule takes:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.409 | 0.370 | 0.354 | 0.332 | 0.320 | 0.296 | 0.292 | 0.279 | 1 |
| tt | 0.474 | 0.440 | 0.415 | 0.382 | 0.364 | 0.342 | 0.334 | 0.319 | 4 |
| ff_hot | 0.542 | 0.505 | 0.474 | 0.450 | 0.412 | 0.395 | 0.387 | 0.373 | 7 |

The conversion at tt reads code8 242, 185, 142, 113, 70, 14 and code10 969, 743, 569,
455, 281, 57 for inputs of +0.798, +0.404, +0.102, -0.102, -0.404 and -0.798 V. The
drawn comparator covers 415.3 um2, with 70.0 fF of extracted wiring, and is clean in
DRC and LVS (`signoff run signoff/sar_comp.toml -j 2`, 2026-12-24 19:29 UTC; that run
failed only its planted layout fault, whose patch no longer applied to the re-routed
layout and has since been renewed). The comparator study that chose this form, with the
figures of each candidate, is in the design notes, section 3; the crossings of the
ranges are in section 5.

![comparator layout](doc/sar_comp_layout.png)

## 3. Use

Two commands cover daily work. `make typical` netlists the cells, builds the logic's d_cosim
library and converts the six static inputs on transistors at the typical corner, printing each
code8 and code10. `make test` builds everything from source (the comparator layout included),
runs `signoff run` whole on each configuration in signoff/, the logic testbench, the project's
layout rule script on the drawn comparator and the Python tests. CI runs `.ci/run`, which
installs what it needs and calls `make test`.

| Target | What it does |
|---|---|
| `make typical` | conversion at tt, with the table of codes |
| `make test` | build, sign-off, logic testbench, layout rule script, pytest |
| `make core` | comparator layout in Magic, DRC, LVS with netgen and the extracted netlist |
| `make corners` | conversion, CDAC, drift and comparator benches at every corner |
| `make crossings` | the shortest bench of each block at the crossings of the ranges |
| `make clock-threshold` | the conversion with the clock bridge at 0.3 and 0.7 of VDD, codes compared |
| `make logic` | the self-checking Icarus testbench of sar_ctrl |

The project needs the sign-off command `signoff` on the PATH. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
list in signoff/pending. The other tools are ngspice 45 with XSPICE and d_cosim, xschem,
Magic, Netgen, KLayout (its Python module for the rule script), Verilator, Yosys, Icarus
Verilog, Python 3 with pytest, and the IHP SG13G2 PDK under PDK_ROOT.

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
at the three sign-off corners it takes 4 at tt, 1 at ss_cold and 7 at ff_hot, and lands
within 0.364 to 0.373 LSB8 (results, section 2). On a die, the same rule is applied to a
measured noise, for example the spread of the repeat count n on a held input.

The noise follows the temperature at a fixed setting. comp_noise reruns the chosen
setting at -20, 25 and 85 C at each corner's process and supply (sign-off run of
2026-12-24):

| Corner, setting | -20 C | 25 C | 85 C | Inside 0.34 to 0.41 LSB8, linear between the points |
|---|---|---|---|---|
| tt, setting 4 | 0.325 | 0.364 | 0.414 | -3 to 80 C |
| ss_cold (1.08 V), setting 1 | 0.370 | 0.418 | 0.479 | -20 to 17 C |
| ff_hot (1.32 V), setting 7 | 0.295 | 0.321 | 0.373 | 47 to 85 C |

The noise rises by about 0.2 % a kelvin. In each of the three cases a setting holds the
band for at least 28 K away from the temperature at which it was chosen (inside -20 to
85 C), so the setting is to be chosen again whenever the die temperature has moved by
more than 25 K since the last choice. The supply's own effect on the noise at a fixed
temperature was not run.

## 7. Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: sar_tgsw, sar_cdac (typed out by scripts/gen_sar_cdac.py), sar_drv, sar_comp |
| layout/ | sar_comp.tcl, the Magic script that draws the comparator |
| spice/ | sar_analog and the dabsar top, hand-written SPICE |
| rtl/ | sar_ctrl and its d_cosim wrapper, SystemVerilog |
| syn/ | Yosys script that maps sar_ctrl onto sg13g2_stdcell |
| benches/ | ngspice testbenches named by the sign-off rows |
| dabsar/ | Python measurement code and the trim-rule wrapper for comparator benches |
| rules/ | the project's own measurement of LU.b and of the wide-metal spacing rules |
| scripts/ | the CDAC generator, the netlist writer for the logic and the layout plotter |
| crossings/ | the configuration of `make crossings` |
| tests/ | pytest tests, the logic testbench, layout rule cases, planted faults |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| doc/ | design review table, design notes and the layout picture |
