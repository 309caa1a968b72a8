dabsar conversion of three close levels with seeded noise at the input, logic through d_cosim
* ------------------------------------------------------------------------------
* sr_demo.sp  input-dither conversions for the stochastic resonance demo
* ------------------------------------------------------------------------------
* ngspice devices are silent in transient, so each decision of a conversion is
* exact and the three repeats agree with decision 8. A seeded Gaussian sample,
* drawn afresh for every conversion and held through it, is added to the input,
* and the words of each level are averaged over its conversions.

.param vdd=1.2 vref=0.9
.param clk_th=0.5
.param ntrim2=0 ntrim1=1 ntrim0=1
.param tclk=62.5n tconv=1u vcm=0.5
.param noise_lsb8=0 repeats=4
.param lsb8={2*vref/256}
.param v1=0.1 v2={0.1+2*lsb8/3} v3={0.1+4*lsb8/3}
.csparam noise_run={noise_lsb8}
.csparam conversions={noise_lsb8 > 0 ? 3*repeats : 3}

.include ../spice/sar_analog.spice

* ---- supplies and reference --------------------------------------------------
vsupply   vdd_src  0  {vdd}
rsupply   vdd_src  vdd  1
vreference vref_src 0 {vref}
rreference vref_src vref 10
creference vref 0 100p

* ---- clock and reset ---------------------------------------------------------
vclock    clk_src 0 pulse(0 {vdd} {tclk} 1n 1n {tclk/2-1n} {tclk})
rclock    clk_src clk 50
vreset    rst_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 30n 0 31n {vdd})
rreset    rst_src rst_n 50

* ---- comparator noise trim ---------------------------------------------------
vtrim2    trim2_src 0 {ntrim2*vdd}
vtrim1    trim1_src 0 {ntrim1*vdd}
vtrim0    trim0_src 0 {ntrim0*vdd}
rtrim2    trim2_src ntrim2 1k
rtrim1    trim1_src ntrim1 1k
rtrim0    trim0_src ntrim0 1k

* ---- inputs: the three levels in turn, plus noise ----------------------------
* The level changes as tracking starts, and the noise sample 2.5 ns later; both
* then hold until the next conversion. The levels repeat every three conversions.
vinp inp_level 0 pwl(0 {vcm+v1/2} 10n {vcm+v1/2} {tconv+5n} {vcm+v1/2} {tconv+10n} {vcm+v2/2}
+ {2*tconv+5n} {vcm+v2/2} {2*tconv+10n} {vcm+v3/2} {3*tconv+5n} {vcm+v3/2} {3*tconv+10n} {vcm+v1/2}) r=10n
vinn inn_src 0 pwl(0 {vcm-v1/2} 10n {vcm-v1/2} {tconv+5n} {vcm-v1/2} {tconv+10n} {vcm-v2/2}
+ {2*tconv+5n} {vcm-v2/2} {2*tconv+10n} {vcm-v3/2} {3*tconv+5n} {vcm-v3/2} {3*tconv+10n} {vcm-v1/2}) r=10n
vnoise inp_src inp_level dc 0 trrandom(2 {tconv} 7.5n {noise_lsb8*lsb8} 0)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* ---- converter ---------------------------------------------------------------
xdut vinp vinn vref clk samp cmpen ntrim2 ntrim1 ntrim0 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec vdd 0 sar_analog

* ---- logic ---------------------------------------------------------------------
aclock  [clk]        [clk_d]  clock_bridge
abridge [rst_n dec]  [rst_d dec_d] logic_bridge
.model clock_bridge adc_bridge(in_low={clk_th*vdd} in_high={clk_th*vdd} rise_delay=10p fall_delay=10p)
.model logic_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

acontrol [dec_d rst_d clk_d]
+ [valid_d c7 c6 c5 c4 c3 c2 c1 c0 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+  dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d cmpen_d samp_d] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=10p

adrive [samp_d cmpen_d dp0_d dp1_d dp2_d dp3_d dp4_d dp5_d dp6_d dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d]
+ [samp cmpen dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* ---- word readout --------------------------------------------------------------
aword [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 c0 c1 c2 c3 c4 c5 c6 c7 valid_d]
+ [wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 valid] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
bcode10 code10 0 v = v(wa0) + 2*v(wa1) + 4*v(wa2) + 8*v(wa3) + 16*v(wa4) + 32*v(wa5)
+ + 64*v(wa6) + 128*v(wa7) + 256*v(wa8) + 512*v(wa9)
bcode8  code8  0 v = v(ca0) + 2*v(ca1) + 4*v(ca2) + 8*v(ca3) + 16*v(ca4) + 32*v(ca5)
+ + 64*v(ca6) + 128*v(ca7)
blevel  level  0 v = v(inp_level) - v(inn_src)
binput  vdiff  0 v = v(inp_src) - v(inn_src)

.control
* A step of 1 ns gave the first conversion's codes of the conversion bench (0.2 ns)
* in three quarters of the time. The run starts from zero state with uic.
save code8 code10 valid level vdiff
let t_stop = conversions*1u + 0.1u
tran 1n $&t_stop uic

echo noise_lsb8 = $&noise_run
let conversion = 1
while conversion <= conversions
  let t_word     = conversion * 1u + 31n
  let t_decision = ((conversion - 1) * 16 + 12) * 62.5n + 30n
  meas tran valid_at  find v(valid)  at = $&t_word
  meas tran code8_at  find v(code8)  at = $&t_word
  meas tran code10_at find v(code10) at = $&t_word
  meas tran level_at  find v(level)  at = $&t_decision
  meas tran vin_at    find v(vdiff)  at = $&t_decision
  if valid_at < 0.5
    echo error: valid is low as word $&conversion is read
  end
  echo level_$&conversion = $&level_at
  echo vin_$&conversion = $&vin_at
  echo code8_$&conversion = $&code8_at
  echo code10_$&conversion = $&code10_at
  let conversion = conversion + 1
end
.endc
.end
