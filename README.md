# dabsar

dabsar is a resolution-enhanced SAR ADC for the readout channel of a sensor chip on IHP
SG13G2. It converts a ±0.9 V differential input at 1 MS/s from a 1.2 V supply into a 10-bit
word, using an 8-bit charge-redistribution search and stochastic resonance. After the eighth
decision the comparator fires three more times against the frozen CDAC. The count of ones
among those four noisy decisions picks one of five levels from a fixed table of posterior
means, T = {-3, -1, 0, +1, +3} LSB10, which extends the 8-bit code to 10 bits. The comparator
is deliberately noisy in the decisions that set the word and quiet in the seven that steer the
search ("Analysis of SAR ADC Performance Enhancement Utilizing Stochastic Resonance",
section III).

## 1. Block diagram

```
 VINP --[sar_tgsw]-- TOPP --+------------------------+
 VINN --[sar_tgsw]-- TOPN --|--+                     |      sar_comp
                            |  |  sar_cdac            +-INP  PMOS StrongARM,
 VREF --> sar_drv (x2) -----+--+  64..1 Cu a side     +-INN  charge-limited tail,
              ^ DP[6:0], DN[6:0]                        CLKC QUIET mode, NOR latch --> DEC
 CLK  --> sar_ctrl: search, repeats, count, table <-----------------------------------+
 RST_N -->   SAMP, CMPEN, QUIET, DP, DN --> kit-cell buffers, CLKC = CLK or not CMPEN
              --> CODE10[9:0], CODE8[7:0], VALID
```

## 2. Results

All figures are from the schematic: no cell is drawn yet, so none is extracted. The runs are
named in the last column; "sign-off run" is `signoff run signoff/dabsar.toml` of 2026-12-24,
whose verdict was SIGNOFF FAIL because codes_mismatch was not yet on the pending list and
two rows on it had nothing under them; the list was corrected after that run. The CI run of
`.ci/run` on a clean clone that followed ended SIGNOFF OPEN in 992 s of wall time. Rows not met are also on the pending list.

| Row | Limit | Figure (schematic) | Status | Run |
|---|---|---|---|---|
| codes_typ, codes | at most 1 LSB8 after the mean | 0 LSB8 at tt, ss_cold and ff_hot | met | sign-off run |
| code8 at the six code centres | 241, 185, 142, 113, 70, 14 | 241, 185, 142, 113, 70, 14 | met | sign-off run, tt |
| code10 at the six code centres | one word each | 967, 743, 569, 455, 281, 57 | printed | sign-off run, tt |
| residue at decision 8 | none | -4.77 to +4.77 mV | printed | sign-off run, tt |
| codes_mismatch | at most 1 LSB8, five samples | 0.50 to 1.17 LSB8, samples 2 and 4 over | missed | sign-off run, tt |
| comp_noise (noisy mode, .noise estimate) | 0.25 to 0.6 LSB8 | 0.333 ss_cold, 0.453 tt, 0.594 ff_hot | met | sign-off run |
| comp_noise, ratio ff_hot to ss_cold | (budget 0.33 to 0.55 LSB8) | 1.78; the budget is missed at ff_hot | printed | sign-off run |
| quiet-mode noise (.noise estimate) | (budget half the noisy mode) | 0.129 ss_cold, 0.197 tt, 0.326 ff_hot | budget missed at ff_hot | sign-off run |
| decision_time | at most 25 ns at ss_cold | 12.59 ns | met | sign-off run |
| supply_step | at most 2 mV, five samples | 0.59 to 5.53 mV over tt, ss_cold and ff_hot; sample 4 over at each corner (5.53 mV at tt) | missed | CI run of `.ci/run` on a clean clone, 2026-12-24, after the search window was widened |
| power at 1 MS/s | at most 60 uW | 15.04 uW: VDD 14.24 uW, VREF 0.79 uW | met | sign-off run, tt |
| codes with the CLK bridge at 0.3 and 0.7 of VDD | the same codes | the same codes | met | `make clock-threshold`, tt |
| enob, enob_gain, model rows | see the specification | not measured: the model is not built | pending | none |
| logic and flow rows | see the specification | not measured: the benches and the flow are not built | pending | none |

The noisy mode's noise rises by 1.78 times from ss_cold to ff_hot, inside the row but not
inside the 0.33 to 0.55 LSB8 budget. With mismatch, the offset of the noisy mode and its
change from the quiet mode (4.4 to 21.8 mV at tt over the five samples) miss their 5 mV and
1 mV budgets by far; this one cause sets the missed supply_step and codes_mismatch rows.

## 3. Use

Two commands cover daily work. `make typical` netlists the cells, builds the logic's d_cosim
library and converts the six static inputs on transistors at the typical corner, printing each
code8 and code10. `make test` builds everything from source, runs `signoff run` whole on each
configuration in signoff/, the logic testbench and the Python tests. CI runs `.ci/run`, which
installs what it needs and calls `make test`.

| Target | What it does |
|---|---|
| `make typical` | conversion at tt, with the table of codes |
| `make test` | build, sign-off, logic testbench, pytest |
| `make corners` | conversion and comparator benches at every corner with the mismatch samples |
| `make clock-threshold` | the conversion with the clock bridge at 0.3 and 0.7 of VDD, codes compared |
| `make logic` | the self-checking Icarus testbench of sar_ctrl |

The project needs the sign-off command `signoff` on the PATH. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
list in signoff/pending. The other tools are ngspice 45 with XSPICE and d_cosim, xschem,
Verilator, Yosys, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 PDK under
PDK_ROOT.

## 4. Ports

The converter top (spice/dabsar.spice) has the ports below.

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | input | differential input, 0.50 V common mode, ±0.9 V full scale |
| VREF | supply | 0.9 V reference for the bottom plates |
| CLK | input | 16 MHz clock, 16 periods a conversion |
| RST_N | input | asynchronous reset, active low |
| CODE10[9:0] | output | 10-bit word, word k stands for (k - 512) LSB10 |
| CODE8[7:0] | output | 8-bit code of the binary search |
| VALID | output | high for one period when a new word is registered |
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |

## 5. Operation

The input is tracked for five periods, sampled on the top plates, and searched with
monotonic switching: every bottom plate starts on VREF and, after each decision, the current
bit of the higher side goes to VSS. Decisions 1 to 7 run with QUIET high. Decision 8 and the
three repeats run in the noisy mode against the frozen array, and the word is
code10 = 8m + 4 + T[n], where m holds decisions 1 to 7 and n counts the ones of decision 8
and the repeats.

| Cycle | CLK high | CLK low |
|---|---|---|
| 15, 0 to 3 | SAMP high, bottom plates on VREF | tracking |
| 4 | SAMP falls, CMPEN and QUIET rise | decision 1 |
| 5 to 10 | bit 6 to bit 1 of the higher side switches | decisions 2 to 7 |
| 11 | bit 0 switches, QUIET falls | decision 8 |
| 12 to 14 | nothing switches | repeats 1 to 3 |
| 15 | word registered, VALID high | tracking |

## 6. Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: sar_tgsw, sar_cdac, sar_drv, sar_comp |
| spice/ | sar_analog and the dabsar top, hand-written SPICE |
| rtl/ | sar_ctrl and its d_cosim wrapper, SystemVerilog |
| syn/ | Yosys script that maps sar_ctrl onto sg13g2_stdcell |
| benches/ | ngspice testbenches named by the sign-off rows |
| dabsar/ | Python measurement code |
| scripts/ | generators of the regular schematics, and the netlist writer for the logic |
| tests/ | pytest tests, the logic testbench, planted faults |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design review table and design notes |
