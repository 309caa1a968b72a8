* comp_memory: sar_comp threshold after a forced 1 and a forced 0, and Q through reset
* ------------------------------------------------------------------------------
* comp_memory.sp  comparator memory and output hold
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.05 quiet=0 vforce=50m vdiff=0

* ---- supply and clocks -------------------------------------------------------
vsup    vsup    0       {vdd}
rsup    vsup    vdd     1

vclk    clks    0       pulse({vdd} 0 5n 1n 1n 30.25n 62.5n)
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

vqt     qts     0       {quiet*vdd}
rqt     qts     qtd     50
xbqt    quiet   qtd     vdd 0   sg13g2_buf_1

* ---- inputs on the CDAC top plates -------------------------------------------
* The first decision is forced by vforce, and the input steps to the level under
* test early in the following reset.
vinp    inps    0       pwl(0 {vcm+vforce/2} 40n {vcm+vforce/2} 41n {vcm+vdiff/2})
vinn    inns    0       pwl(0 {vcm-vforce/2} 40n {vcm-vforce/2} 41n {vcm-vdiff/2})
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
save q qb

* The second decision (CLKC falls at 67.5 ns) is the one searched, and Q is
* sampled halfway through the reset that follows it (114 ns).

* ---- after a forced 1 --------------------------------------------------------
alterparam vforce=0.05
set low = -0.008
set high = 0.008
repeat 10
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 98n
  meas tran qend find v(q) at=97n
  meas tran qbend find v(qb) at=97n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_after_1 = "$&middle"

* ---- after a forced 0 --------------------------------------------------------
alterparam vforce=-0.05
set low = -0.008
set high = 0.008
repeat 10
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 98n
  meas tran qend find v(q) at=97n
  meas tran qbend find v(qb) at=97n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_after_0 = "$&middle"

* ---- Q held through reset ----------------------------------------------------
alterparam vforce=-0.05
alterparam vdiff=0.02
reset
tran 20p 115n
meas tran qdecided find v(q) at=97n
meas tran qreset find v(q) at=114n
set q_mid_reset = "$&qreset"

* ---- report ------------------------------------------------------------------
let thr_after_1_mv = $thr_after_1*1e3
let thr_after_0_mv = $thr_after_0*1e3
let memory_mv = abs(thr_after_1_mv-thr_after_0_mv)
let q_mid_reset_v = $q_mid_reset
print thr_after_1_mv thr_after_0_mv
print memory_mv
print q_mid_reset_v
.endc

.end
