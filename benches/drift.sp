* drift: held residue of the CDAC and comparator through decision 8 and the three repeats
* ------------------------------------------------------------------------------
* drift.sp  residue drift over cycles 11 to 14
* ------------------------------------------------------------------------------
* The array samples +0.10195 V (code 142) and its plates then take the state that
* the search leaves for that code. The comparator fires four times against the
* frozen array, as in cycles 11 to 14, and the residue is read just before each
* decision. Kickback that does not return and top-plate leakage both show as a
* change of the residue.

.param vdd=1.2 vref=0.9
.param tclk=62.5n vcm=0.5 vin=0.10195
.param ntrim2=0 ntrim1=1 ntrim0=1

.include ../spice/sar_analog.spice

* ---- supplies and reference ----------------------------------------------------
vsupply    vdd_src  0     {vdd}
rsupply    vdd_src  vdd   1
csupply    vdd      0     100p
vreference vref_src 0     {vref}
rreference vref_src vref  10
creference vref     0     100p

* ---- inputs --------------------------------------------------------------------
vinp    inp_src 0       {vcm+vin/2}
vinn    inn_src 0       {vcm-vin/2}
rinp    inp_src vinp    1k
rinn    inn_src vinn    1k

* ---- clock and control ---------------------------------------------------------
* Tracking for five periods, SAMP falls at 5 tclk, the plates take their final
* state one period later, and CMPEN is high from 7.1 to 11.1 tclk (it moves only
* while CLK is high), so CLK falls for decisions at 7.5, 8.5, 9.5 and 10.5 tclk.
vclock  clk_src  0  pulse(0 {vdd} {tclk} 1n 1n {tclk/2-1n} {tclk})
rclock  clk_src  clk  50
vsamp   samp_src 0  pwl(0 {vdd} {5*tclk} {vdd} {5*tclk+1n} 0)
rsamp   samp_src samp 50
vcmpen  en_src   0  pwl(0 0 {7.1*tclk} 0 {7.1*tclk+1n} {vdd} {11.1*tclk} {vdd} {11.1*tclk+1n} 0)
rcmpen  en_src   cmpen 50

* Plates start at 1010101 on both sides; for code 142 dp ends at 1000111 and dn
* at 0111000, every plate moving once and in its own direction.
vstart  start_src 0 pwl(0 {vdd} {6*tclk} {vdd} {6*tclk+1n} 0)
vend    end_src   0 pwl(0 0 {6*tclk} 0 {6*tclk+1n} {vdd})
vhigh   high_src  0 {vdd}
vlow    low_src   0 0
rdp6 high_src  dp6 50
rdp5 low_src   dp5 50
rdp4 start_src dp4 50
rdp3 low_src   dp3 50
rdp2 high_src  dp2 50
rdp1 end_src   dp1 50
rdp0 high_src  dp0 50
rdn6 start_src dn6 50
rdn5 end_src   dn5 50
rdn4 high_src  dn4 50
rdn3 end_src   dn3 50
rdn2 start_src dn2 50
rdn1 low_src   dn1 50
rdn0 start_src dn0 50

vtr2    tr2_src 0   {ntrim2*vdd}
vtr1    tr1_src 0   {ntrim1*vdd}
vtr0    tr0_src 0   {ntrim0*vdd}
rtr2    tr2_src ntrim2 1k
rtr1    tr1_src ntrim1 1k
rtr0    tr0_src ntrim0 1k

* ---- converter analog path -----------------------------------------------------
xdut vinp vinn vref clk samp cmpen ntrim2 ntrim1 ntrim0 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec vdd 0 sar_analog

bresidue residue 0 v = v(xdut.topp) - v(xdut.topn)

.control
set num_threads=1
save residue dec
tran 0.1n 700n

* ---- residue before each decision ----------------------------------------------
let lsb8 = 2*0.9/256
meas tran residue_8 find v(residue) at=467n
meas tran residue_r1 find v(residue) at=529.5n
meas tran residue_r2 find v(residue) at=592n
meas tran residue_r3 find v(residue) at=654.5n
meas tran dec_8 find v(dec) at=498n
let residue_8_mv = residue_8*1e3
let drift_r1 = abs(residue_r1 - residue_8)/lsb8
let drift_r2 = abs(residue_r2 - residue_8)/lsb8
let drift_r3 = abs(residue_r3 - residue_8)/lsb8
let drift_lsb8 = max(max(drift_r1, drift_r2), drift_r3)
print residue_8_mv dec_8
print drift_r1 drift_r2 drift_r3
print drift_lsb8
.endc

.end
