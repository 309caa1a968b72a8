* comp_delay: sar_comp decision time at 1 mV, both modes, 0.50 V and 0.05 V common mode
* ------------------------------------------------------------------------------
* comp_delay.sp  comparator decision time at 1 mV
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.5 quiet=0 vfirst=-50m vsecond=1m

* ---- supply and clocks -------------------------------------------------------
vsup    vsup    0       {vdd}
rsup    vsup    vdd     1

vclk    clks    0       pulse({vdd} 0 20n 1n 1n 30.25n 62.5n)
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

vqt     qts     0       {quiet*vdd}
rqt     qts     qtd     50
xbqt    quiet   qtd     vdd 0   sg13g2_buf_1

* ---- inputs on the CDAC top plates -------------------------------------------
* The first decision is forced low, so the second one flips the latch.
vinp    inps    0       pwl(0 {vcm+vfirst/2} 60n {vcm+vfirst/2} 61n {vcm+vsecond/2})
vinn    inns    0       pwl(0 {vcm-vfirst/2} 60n {vcm-vfirst/2} 61n {vcm-vsecond/2})
rinp    inps    inp     1k
rinn    inns    inn     1k
xcp     inp     0       cap_cmim w=36.5u l=36.5u m=1
xcn     inn     0       cap_cmim w=36.5u l=36.5u m=1

* ---- comparator and its loads ------------------------------------------------
xdut    clkc    quiet   inp     inn     q       qb      vdd     0       sar_comp
xlq     qo      q       vdd     0       sg13g2_buf_1
xlqb    qbo     qb      vdd     0       sg13g2_buf_1

.control
set num_threads=1
save clkc q qb
let half = 0.5*@vsup[dc]

* ---- four cases --------------------------------------------------------------
alterparam vcm=0.5
alterparam quiet=0
reset
tran 20p 115n
meas tran t_noisy_cm050 trig v(clkc) val=$&half fall=2 targ v(q) val=$&half td=70n rise=1
set t_noisy_cm050_s = "$&t_noisy_cm050"

alterparam vcm=0.05
reset
tran 20p 115n
meas tran t_noisy_cm005 trig v(clkc) val=$&half fall=2 targ v(q) val=$&half td=70n rise=1
set t_noisy_cm005_s = "$&t_noisy_cm005"

alterparam vcm=0.5
alterparam quiet=1
reset
tran 20p 115n
meas tran t_quiet_cm050 trig v(clkc) val=$&half fall=2 targ v(q) val=$&half td=70n rise=1
set t_quiet_cm050_s = "$&t_quiet_cm050"

alterparam vcm=0.05
reset
tran 20p 115n
meas tran t_quiet_cm005 trig v(clkc) val=$&half fall=2 targ v(q) val=$&half td=70n rise=1
set t_quiet_cm005_s = "$&t_quiet_cm005"

* ---- report ------------------------------------------------------------------
let t_noisy_cm050_ns = $t_noisy_cm050_s*1e9
let t_noisy_cm005_ns = $t_noisy_cm005_s*1e9
let t_quiet_cm050_ns = $t_quiet_cm050_s*1e9
let t_quiet_cm005_ns = $t_quiet_cm005_s*1e9
let t_decide_ns = max(max(t_noisy_cm050_ns, t_noisy_cm005_ns), max(t_quiet_cm050_ns, t_quiet_cm005_ns))
print t_noisy_cm050_ns t_noisy_cm005_ns t_quiet_cm050_ns t_quiet_cm005_ns
print t_decide_ns
.endc

.end
