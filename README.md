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

RESULTS_TABLE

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
