dabsar power at 1 MS/s, synthesised logic on transistors
* ------------------------------------------------------------------------------
* power.sp  supply and reference power over one conversion
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param tclk=62.5n tconv=1u vcm=0.5 vdiff=0.10195
.param ntrim2=0 ntrim1=1 ntrim0=1

.include ../spice/dabsar.spice
.csparam vdd_now={vdd} vref_now={vref}

* ---- supplies and reference --------------------------------------------------
vsupply    vdd_src  0 pwl(0 0 10n {vdd})
rsupply    vdd_src  vdd  1
* board and pad decoupling; without it the solver stalls on vdd at a clock edge
csupply    vdd 0 100p
vreference vref_src 0 pwl(0 0 10n {vref})
rreference vref_src vref 10
creference vref 0 100p

* ---- clock, reset and input --------------------------------------------------
vclock clk_src 0 pulse(0 {vdd} {tclk} 1n 1n {tclk/2-1n} {tclk})
rclock clk_src clk 50
* rst_n starts high, so the asynchronous reset sees a falling edge
vreset rst_src 0 pwl(0 0 10n {vdd} 15n {vdd} 16n 0 30n 0 31n {vdd})
rreset rst_src rst_n 50
vinp   inp_src 0 {vcm+vdiff/2}
vinn   inn_src 0 {vcm-vdiff/2}
rinp   inp_src vinp 1k
rinn   inn_src vinn 1k

* ---- comparator noise trim ---------------------------------------------------
vtrim2 trim2_src 0 {ntrim2*vdd}
vtrim1 trim1_src 0 {ntrim1*vdd}
vtrim0 trim0_src 0 {ntrim0*vdd}
rtrim2 trim2_src ntrim2 1k
rtrim1 trim1_src ntrim1 1k
rtrim0 trim0_src ntrim0 1k

* ---- converter with output load ----------------------------------------------
xdut vinp vinn vref clk rst_n ntrim2 ntrim1 ntrim0
+ c10_9 c10_8 c10_7 c10_6 c10_5 c10_4 c10_3 c10_2 c10_1 c10_0
+ c8_7 c8_6 c8_5 c8_4 c8_3 c8_2 c8_1 c8_0 valid vdd 0 dabsar

* each output drives one kit-cell input, as in the sensor chip's readout
xload10_9 l10_9 c10_9 vdd 0 sg13g2_buf_1
xload10_8 l10_8 c10_8 vdd 0 sg13g2_buf_1
xload10_7 l10_7 c10_7 vdd 0 sg13g2_buf_1
xload10_6 l10_6 c10_6 vdd 0 sg13g2_buf_1
xload10_5 l10_5 c10_5 vdd 0 sg13g2_buf_1
xload10_4 l10_4 c10_4 vdd 0 sg13g2_buf_1
xload10_3 l10_3 c10_3 vdd 0 sg13g2_buf_1
xload10_2 l10_2 c10_2 vdd 0 sg13g2_buf_1
xload10_1 l10_1 c10_1 vdd 0 sg13g2_buf_1
xload10_0 l10_0 c10_0 vdd 0 sg13g2_buf_1
xload8_7  l8_7  c8_7  vdd 0 sg13g2_buf_1
xload8_6  l8_6  c8_6  vdd 0 sg13g2_buf_1
xload8_5  l8_5  c8_5  vdd 0 sg13g2_buf_1
xload8_4  l8_4  c8_4  vdd 0 sg13g2_buf_1
xload8_3  l8_3  c8_3  vdd 0 sg13g2_buf_1
xload8_2  l8_2  c8_2  vdd 0 sg13g2_buf_1
xload8_1  l8_1  c8_1  vdd 0 sg13g2_buf_1
xload8_0  l8_0  c8_0  vdd 0 sg13g2_buf_1
xloadv    lv    valid vdd 0 sg13g2_buf_1

.control
* The run starts from zero state with uic: the floating top plates and the
* bistable latch leave no unique operating point, so the supplies ramp up and
* reset brings the logic up.
save i(vsupply) i(vreference) valid c8_7 c8_0
* With the default tolerances the solver stalled on vdd just after a clock
* edge (at 0.13 to 1.97 us, wherever the run was changed); the absolute current
* and voltage tolerances are eased to 0.1 nA and 10 uV, far under the
* microamps and millivolts that this bench integrates. KLU solves the same
* equations as the default sparse solver, faster on this netlist (131 s against
* 156 s for the first 0.3 us in a scratch run at tt).
option klu abstol=1e-10 vntol=1e-5 chgtol=1e-15
tran 0.2n 1.15u uic

* Reset holds the counter at cycle 15, so conversion 1 tracks from the first
* clock edge (62.5 ns, cycle 0) and registers its word in cycle 15 (1.0 us).
* Once the input is tracked, a conversion at a constant input repeats itself
* each microsecond, so one period averaged from mid-cycle 1 of conversion 1
* (0.14 us, 15 ns after the clock edge; the supply and reference decoupling
* settle in 0.1 and 1 ns) to mid-cycle 1 of conversion 2 gives the power of a
* conversion. It takes in the word registered at 1.0 us, VALID and the tracking
* that follows it.
meas tran supply_q   integ i(vsupply)    from=0.14u to=1.14u
meas tran reference_q integ i(vreference) from=0.14u to=1.14u
meas tran valid_high find v(valid) at=1.031u
let power_vdd_uw  = -supply_q * vdd_now / 1u * 1e6
let power_vref_uw = -reference_q * vref_now / 1u * 1e6
let power_uw      = power_vdd_uw + power_vref_uw
if valid_high < vdd_now / 2
  echo error: no valid word at the end of the first conversion
end
print power_uw power_vdd_uw power_vref_uw
.endc
.end
