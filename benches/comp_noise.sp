* comp_noise: sar_comp input noise, a .noise estimate at the integration-phase operating point
* ------------------------------------------------------------------------------
* comp_noise.sp  comparator input noise estimate
* ------------------------------------------------------------------------------
* ngspice devices are silent in transient, so the noise is estimated from .noise.
* A transient finds the integration phase (its length t_int and the node voltages
* halfway through it). The .noise run then holds the cell at that point and the
* input-referred density is integrated from 1 MHz up to 1/(2 t_int), the noise
* bandwidth of an integrator that runs for t_int. Slower noise is common to a
* whole conversion and is left out.

.param vdd=1.2 vref=0.9
.param vcm=0.05 quiet=0 vdiff=1m
.param rhold=1e12 vxhold=0 vtailhold=1.2 clkhigh=1

* ---- supply and clocks -------------------------------------------------------
vsup    vsup    0       {vdd}
rsup    vsup    vdd     1

vclk    clks    0       dc {clkhigh*vdd} pulse({clkhigh*vdd} 0 20n 1n 1n 30.25n 62.5n)
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

vqt     qts     0       {quiet*vdd}
rqt     qts     qtd     50
xbqt    quiet   qtd     vdd 0   sg13g2_buf_1

* ---- inputs on the CDAC top plates -------------------------------------------
* The source resistors are noiseless because their kT/C is frozen on the top
* plates at sampling and is no part of the comparator noise.
vinp    inps    0       {vcm+vdiff/2}
vinn    inns    0       {vcm-vdiff/2}
rinp    inps    topp    1k      noisy=0
rinn    inns    topn    1k      noisy=0
xcp     topp    0       cap_cmim w=36.5u l=36.5u m=1
xcn     topn    0       cap_cmim w=36.5u l=36.5u m=1
vnoise  topp    inp     dc 0 ac 1
vnref   topn    inn     dc 0

* ---- comparator and its loads ------------------------------------------------
xdut    clkc    quiet   inp     inn     q       qb      vdd     0       sar_comp
xlq     qo      q       vdd     0       sg13g2_buf_1
xlqb    qbo     qb      vdd     0       sg13g2_buf_1

* ---- integration-phase hold --------------------------------------------------
* Open (rhold = 1 TOhm) in the transient. For .noise the inductors pin the
* integration nodes, the outputs and the tail at their mid-integration DC values
* and leave them free above a few kHz.
vhxa    hxa     0       {vxhold}
rhxa    hxa     lxa     {rhold} noisy=0
lhxa    lxa     xdut.xa 1
vhxb    hxb     0       {vxhold}
rhxb    hxb     lxb     {rhold} noisy=0
lhxb    lxb     xdut.xb 1
rhop    0       lop     {rhold} noisy=0
lhop    lop     xdut.outp 1
rhon    0       lon     {rhold} noisy=0
lhon    lon     xdut.outn 1
vhtl    htl     0       {vtailhold}
rhtl    htl     ltl     {rhold} noisy=0
lhtl    ltl     xdut.tail 1

* The quiet caps float in the noisy mode and the SR latch is bistable, so the
* held operating point needs a shunt on every node and a hint for the latch.
.option rshunt=1e12
.nodeset v(q)=0 v(qb)=1.2

.control
set num_threads=1
save clkc xdut.xa xdut.xb xdut.outp xdut.outn xdut.tail

* ---- noisy mode at 0.05 V ----------------------------------------------------
alterparam quiet=0
reset
tran 10p 45n
let xavg = (v(xdut.xa)+v(xdut.xb))/2
let oavg = (v(xdut.outp)+v(xdut.outn))/2
meas tran tn_start when xavg=0.02 rise=1 td=15n
meas tran tn_end when oavg=0.05 rise=1 td=15n
let tn_mid = (tn_start+tn_end)/2
meas tran vxn find xavg at=$&tn_mid
meas tran vtn find v(xdut.tail) at=$&tn_mid
let tn_int = tn_end-tn_start
let fn_stop = 1/(2*tn_int)
set tn_int_s = "$&tn_int"

alterparam rhold=1e-3
alterparam clkhigh=0
alterparam vxhold=$&vxn
alterparam vtailhold=$&vtn
reset
noise v(xdut.xb,xdut.xa) vnoise dec 40 1meg $&fn_stop
set noise_s = "$&inoise_total"

* ---- quiet mode at 0.05 V ----------------------------------------------------
* Decisions 6 and 7 run close to the final common mode, where the pair has its
* lowest gm/I, so the quiet mode is also judged at 0.05 V.
alterparam quiet=1
alterparam rhold=1e12
alterparam clkhigh=1
reset
tran 10p 45n
let xavg = (v(xdut.xa)+v(xdut.xb))/2
let oavg = (v(xdut.outp)+v(xdut.outn))/2
meas tran tq_start when xavg=0.02 rise=1 td=15n
meas tran tq_end when oavg=0.05 rise=1 td=15n
let tq_mid = (tq_start+tq_end)/2
meas tran vxq find xavg at=$&tq_mid
meas tran vtq find v(xdut.tail) at=$&tq_mid
let tq_int = tq_end-tq_start
let fq_stop = 1/(2*tq_int)
set tq_int_s = "$&tq_int"

alterparam rhold=1e-3
alterparam clkhigh=0
alterparam vxhold=$&vxq
alterparam vtailhold=$&vtq
reset
noise v(xdut.xb,xdut.xa) vnoise dec 40 1meg $&fq_stop
set quiet_noise_s = "$&inoise_total"

* ---- report ------------------------------------------------------------------
let t_int_noisy_ns = $tn_int_s*1e9
let t_int_quiet_ns = $tq_int_s*1e9
let noise_lsb8 = $noise_s/(0.9/128)
let quiet_noise_lsb8 = $quiet_noise_s/(0.9/128)
print t_int_noisy_ns t_int_quiet_ns
print noise_lsb8
print quiet_noise_lsb8
.endc

.end
