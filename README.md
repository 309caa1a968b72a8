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
keeps a pre-gain that divides the latch offset, so the threshold moves little along the
search and against the supply (the path and supply rows of section 2; decision 1 at
ss_cold misses its budget on one of five samples). The trim enables up to three further pair branches, each
with its own input RC, and so lowers the noise in eight steps.

## 2. Results

Every figure below is from the sign-off made by `.ci/run` on commit 45ee44a in a clean
clone with an empty HOME, started 2026-12-25 16:34 UTC (`signoff run` on
signoff/dabsar.toml and on the four leaf configurations, side by side), unless the row names
another run. All four analog leaves are drawn and every converter figure rests on their
extracted netlists (wiring capacitance only): the comparator sar_comp, the capacitor array
sar_cdac, the sampling switch sar_tgsw and the bottom-plate drivers sar_drv. The kit's
standard cells (buffers, the clock gate) are simulated from the kit's transistor netlists,
which is why signoff prints "met on the schematic" for the converter benches. The ENOB rows
come from the real-number model (model/), which takes every comparator and CDAC parameter
from transistor runs on the extracted leaves at the same corner: each of five fixed-seed
mismatch samples brings its own thresholds of decisions 1 to 8, its own supply sensitivity
and its own fourteen bit steps, and the worst sample is reported. dabsar ended SIGNOFF
OPEN: every row met but trim_range, supply_step_budget and path_decision_1, all three on
signoff/pending, and all three planted faults of dabsar.toml caught. sar_comp, sar_cdac,
sar_tgsw and sar_drv each ended SIGNOFF PASS (DRC, LVS, extraction and the block's own row;
the comparator's and the array's layout faults caught). The run took 2150 s.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| codes: 8-bit codes against ideal at six levels | within 1 LSB8 | 0.67 | 0.83 | 0.67 | met |
| codes_mismatch: samples 1 to 5 at tt | within 1 LSB8 | 0, 0.67, 0.50, 0.83, 0 | | | met |
| comp_noise, the chosen setting | 0.25 to 0.6 LSB8 | 0.388 | 0.396 | 0.391 | met |
| noise_trimmed | 0.37 to 0.41 LSB8 | 0.388 | 0.396 | 0.391 | met |
| trim_step | at most 1.12 | 1.094 | 1.102 | 1.079 | met |
| trim_range | at least 1.9 | 1.538 | 1.548 | 1.499 | missed, pending |
| decision_time, slowest of every setting and case | at most 25 ns | | 13.1 | | met |
| decision_budget (the plan's) | at most 15 ns | 3.6 | 13.1 | 1.8 | met |
| supply_step, five samples | at most 2 mV | 0.09 to 1.03 | 0.09 to 1.22 | 0.16 to 0.91 | met |
| supply_step_budget (the plan's) | at most 1 mV | same figures | | | missed, pending |
| offset at decision 8, five samples | within 40 mV | 0.33 to 17.60 | 0.57 to 23.42 | 1.04 to 12.32 | met |
| path_decision_1, five samples | within 10 mV | 0.27 to 5.94 | 0 to 10.86 | 0.59 to 4.96 | missed at ss_cold, pending |
| path_decision_2 to 4, five samples | within 4, 2 and 1 mV | met | met | met | met |
| memory (the search resolves 3.7 uV) | at most 0.35 mV | 0 | 0 | 0 | met |
| q_held through reset | at least 0.95 V | 1.20 | 1.08 | 1.32 | met |
| comp_energy, largest of the eight settings | at most 0.1 pJ | 0.098 | | | met |
| drift over decision 8 and the repeats | at most 0.05 LSB8 | 1.4e-6 | 2.3e-6 | 5.3e-6 | met |
| drift_leakage, ff_hot at 1.08 V | at most 0.05 LSB8 | | | 6.5e-6 | met |
| cdac_gain | within 0.5 % | -0.246 | -0.167 | -0.342 | met |
| cdac_step_error, five samples | at most 0.05 LSB8 | 0.0068 to 0.0178 | 0.0066 to 0.0175 | 0.0069 to 0.0180 | met |
| cdac_tracking, five samples | at most 0.1 LSB8 | 0 | 0.0044 to 0.0204 | 0.00003 | met |
| cdac_coupling | at most 0.02 Cu | 0.00016 | 0.00014 | 0.00036 | met |
| power at 1 MS/s | at most 60 uW | 20.8 (VDD 13.5, VREF 7.2) | | | met |
| enob, model, worst of five samples | at least 7.5 bit | 7.635 | 7.597 | 7.630 | met |
| enob_gain, word less code8, worst sample | at least 0.5 bit | 0.531 | 0.525 | 0.524 | met |
| enob_gain_worst_offset, worst of eight offsets | at least 0.515 bit | 0.523 | 0.518 | 0.522 | met |
| model_tracks_analysis | at most 0.5 dB | 0.022 | 0.041 | 0.017 | met |
| model_match, code8 at six levels | at least 5 | 6 | 5 | 6 | met |
| enob_typ (stretch) | at least 7.9 bit | 7.635 | | | missed, out of reach of the scheme |
| ripple_loss, 20 mV of supply ripple (stretch) | at most 0.3 bit | 0.004 | 0.002 | 0.004 | met |
| repeat_binomial, n on a held residue of 0 LSB8 | at most 0.2 | 0.014 | | | met |
| logic_bench, failed checks | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| setup_slack, slow, 5 % derate | at least 0 ns | 2.941 | | | met |
| hold_slack, fast, 5 % derate | at least 0 ns | 0.091 | | | met |
| route_violations | 0 | 0 | | | met |

Each drawn leaf has a configuration of its own with one row on the block alone:

| Leaf | Area (um2) | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| sar_comp | 415.3 | comp_noise at the chosen setting | 0.25 to 0.6 LSB8 | 0.388 | 0.396 | 0.392 |
| sar_cdac | 34053 | cdac_block_gain, MSB step, converter loads stated | within 0.5 % | -0.257 | -0.199 | -0.327 |
| sar_tgsw | 36.4 | tgsw_track, 312.5 ns from 1 kOhm at mid-rail | at most 0.1 LSB8 | | 0.0091 | |
| sar_drv | 78.4 | drv_settle, bit 6 plate within 0.1 LSB8 | at most 28 ns | | 17.1 | |

The distances of the thresholds at the common modes of decisions 1 to 4 from that of
decision 8, on the five samples at each corner (budgets 10, 4, 2 and 1 mV), mV:

| Corner and decision | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| tt, decision 1 | 4.34 | 0.27 | 4.69 | 5.94 | 0.94 |
| tt, decision 2 | 1.64 | 0.16 | 0.39 | 2.81 | 0.94 |
| tt, decision 3 | 0.94 | 0.00 | 0.59 | 1.41 | 0.35 |
| tt, decision 4 | 0.39 | 0.00 | 0.20 | 0.62 | 0.20 |
| ss_cold, decision 1 | 5.23 | 0.00 | 10.86 | 9.53 | 1.52 |
| ss_cold, decision 2 | 1.84 | 0.20 | 1.60 | 2.07 | 1.17 |
| ss_cold, decision 3 | 0.98 | 0.00 | 1.45 | 0.98 | 0.51 |
| ss_cold, decision 4 | 0.39 | 0.00 | 0.51 | 0.43 | 0.23 |
| ff_hot, decision 1 | 1.13 | 0.59 | 1.05 | 4.96 | 1.68 |
| ff_hot, decision 2 | 0.27 | 0.00 | 0.04 | 2.42 | 1.29 |
| ff_hot, decision 3 | 0.23 | 0.08 | 0.12 | 1.25 | 0.51 |
| ff_hot, decision 4 | 0.08 | 0.04 | 0.00 | 0.59 | 0.27 |

The steps of the array's bits at tt, nominal, on each top plate, in LSB8 of the
differential input, with their errors from binary at each corner (the unit fitted to each
side's seven steps). The largest shift of a top plate from a moving bottom plate of the
other side was 0.00036 Cu (ff_hot):

| Bit | Step P | Step N | Error P, tt / ss_cold / ff_hot | Error N, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 6 | 63.843 | 63.843 | -0.0003 / -0.0001 / -0.0004 | -0.0003 / -0.0002 / -0.0004 |
| 5 | 31.920 | 31.920 | -0.0011 / -0.0012 / -0.0011 | -0.0011 / -0.0012 / -0.0011 |
| 4 | 15.962 | 15.962 | +0.0016 / +0.0014 / +0.0018 | +0.0016 / +0.0014 / +0.0018 |
| 3 | 7.982 | 7.982 | +0.0014 / +0.0013 / +0.0016 | +0.0014 / +0.0013 / +0.0016 |
| 2 | 3.994 | 3.994 | +0.0040 / +0.0037 / +0.0044 | +0.0040 / +0.0037 / +0.0045 |
| 1 | 1.996 | 1.996 | +0.0006 / +0.0005 / +0.0006 | +0.0006 / +0.0005 / +0.0007 |
| 0 | 0.998 | 0.998 | +0.0000 / +0.0000 / +0.0001 | +0.0000 / +0.0000 / +0.0000 |

The noise of every trim setting (comp_noise, a .noise estimate at the integration-phase
operating point, LSB8 rms) and the setting that the trim rule takes:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.446 | 0.410 | 0.388 | 0.365 | 0.335 | 0.321 | 0.317 | 0.289 | 2 |
| ss_cold | 0.396 | 0.360 | 0.341 | 0.314 | 0.300 | 0.288 | 0.274 | 0.256 | 0 |
| ff_hot | 0.505 | 0.476 | 0.450 | 0.422 | 0.392 | 0.373 | 0.356 | 0.336 | 4 |

The model's thresholds are those of the path rows: the model bench runs comp_offset.sp on
each sample with ten points (decisions 1 to 8 and the supply 100 mV up and down), so both
read the same search on the same grid. On a held residue of 0, 0.25 and 0.5 LSB8 with the
comparator's noise injected each period, the counts n over 18 groups stayed within 0.014
of the binomial of the measured fraction (comp_repeat). The model's SNDR against
comparator noise for 0 to 3 repeats, with the analysis beside it, is in
doc/sndr_vs_noise.png (`make model`).

The conversion at tt reads code8 242, 186, 142, 113, 70, 14 and code10 969, 745, 569,
455, 281, 57 for inputs of +0.798, +0.404, +0.102, -0.102, -0.404 and -0.798 V. Every
drawn leaf is clean in DRC, in LVS and in the project's own rule script (LU.b and the
wide-metal spaces). The comparator study that chose the comparator's form is in the design
notes, section 3; the crossings of the ranges (run before the leaves were drawn) in
section 5; the budgets missed on the drawn cell and their attempts in section 6.

![comparator layout](doc/sar_comp_layout.png)

![capacitor array layout](doc/sar_cdac_layout.png)

## 3. Use

Two commands cover daily work. `make typical` netlists the cells, draws the four leaves,
builds the logic's d_cosim library and converts the six static inputs on transistors at the
typical corner, printing each code8 and code10. `make test` builds everything from source,
runs `signoff run` whole on each configuration in signoff/ (the converter and each drawn
leaf), the logic testbench, the project's layout rule script on every drawn leaf and the
Python tests. CI runs `.ci/run`, which installs what it needs, runs `make typical` as a new
clone would, and then `make test`. On this 8-core machine the run of section 2 took 2150 s,
under the 40 minutes that the work aims for; the run before it, on commit cd344f6 with the
model's memory deck at a 20 ps step, took 2478 s (design notes, section 1).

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
rule takes the setting whose noise lies nearest 0.39 LSB8 at the operating conditions,
where the gain at the worst offset peaks: at the three sign-off corners it takes 2 at tt,
0 at ss_cold and 4 at ff_hot, and lands within 0.388 to 0.396 LSB8 (results, section 2).
On a die, the same rule is applied to a measured noise, for example the spread of the
repeat count n on a held input.

The noise follows the temperature at a fixed setting. comp_noise reruns the chosen
setting at -20, 25 and 85 C at each corner's process and supply (the sign-off of
section 2, doc/datasheet.rst, section 5):

| Corner, setting | -20 C | 25 C | 85 C | Inside 0.37 to 0.41 LSB8, linear between the points |
|---|---|---|---|---|
| tt, setting 2 | 0.360 | 0.388 | 0.440 | -4 to 50 C |
| ss_cold (1.08 V), setting 0 | 0.396 | 0.448 | 0.492 | -20 to -8 C |
| ff_hot (1.32 V), setting 4 | 0.308 | 0.338 | 0.392 | 61 to 85 C |

The noise rises by about 0.2 % a kelvin. The band is narrower than before (0.37 to 0.41
LSB8 in place of 0.34 to 0.41), and at slow, cold and low supply the rule already takes the
noisiest setting, so that case holds the band for only 12 K. The setting is therefore to
be chosen again whenever the die temperature has moved by more than 10 K since the last
choice. The supply's own effect on the noise at a fixed temperature was not run.

## 7. Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: sar_tgsw, sar_cdac (typed out by scripts/gen_sar_cdac.py), sar_drv, sar_comp |
| layout/ | the Magic scripts that draw the four leaves: sar_comp, sar_cdac (its bit map written by scripts/gen_sar_cdac.py), sar_tgsw, sar_drv, and paint.tcl, the painting procedures they share |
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
