* comp_memory: sar_comp threshold after a forced 1 and a forced 0, and Q through reset, at the trimmed setting
* ------------------------------------------------------------------------------
* comp_memory.sp  comparator memory and output hold
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.651 vdiff=0 dvdd=0 vforce=50m
.param tr2=0 tr1=0 tr0=0

* ---- supply and clock ----------------------------------------------------------
vsup    vsup    0       {vdd+dvdd}
rsup    vsup    vdd     1
vclk    clks    0       pulse({vdd+dvdd} 0 5n 1n 1n 30.25n 62.5n)
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

* ---- trim setting --------------------------------------------------------------
vtr2    tr2s    0       {tr2*(vdd+dvdd)}
vtr1    tr1s    0       {tr1*(vdd+dvdd)}
vtr0    tr0s    0       {tr0*(vdd+dvdd)}
rtr2    tr2s    ntrim2  1k
rtr1    tr1s    ntrim1  1k
rtr0    tr0s    ntrim0  1k

* ---- inputs on the CDAC top plates ---------------------------------------------
* The first decision is forced by vforce, and the input steps to the level under
* test early in the following reset.
vinp    inps    0       pwl(0 {vcm+vforce/2} 40n {vcm+vforce/2} 41n {vcm+vdiff/2})
vinn    inns    0       pwl(0 {vcm-vforce/2} 40n {vcm-vforce/2} 41n {vcm-vdiff/2})
rinp    inps    inp     1k
rinn    inns    inn     1k
xcp     inp     0       cap_cmim w=36.5u l=36.5u m=1
xcn     inn     0       cap_cmim w=36.5u l=36.5u m=1

* ---- comparator and its loads --------------------------------------------------
xdut    clkc ntrim2 ntrim1 ntrim0 inp inn q qb vdd 0 sar_comp
xlq     qo      q       vdd     0       sg13g2_buf_1
xlqb    qbo     qb      vdd     0       sg13g2_buf_1

.control
set num_threads=1
save q qb

* The second decision (CLKC falls at 67.5 ns) is searched; Q is read halfway
* through the reset that follows it (114 ns). The search halves +-30 mV fourteen
* times (3.7 uV) about the threshold. After a 0 it first halves +-0.23 mV around
* the threshold after a 1, on the same grid, so it ends in the same step; the
* wide search runs only when it ends at that window's edge.
let grid = 0.06/2^14
let side = 0
repeat 2
  let force = 0.05 - 0.1*side
  alterparam vforce = $&force
  if side = 0
    let wide = 1
    let low = -0.03
    let high = 0.03
    let halvings = 14
  else
    let wide = 0
    let low = thr_after_1_mv/1e3 - 0.5*grid - 64*grid
    let high = thr_after_1_mv/1e3 - 0.5*grid + 64*grid
    let halvings = 7
  end
  let searching = 1
  while searching > 0
    let edge_low = low
    let edge_high = high
    let pass = 0
    while pass < halvings
      let middle = (low+high)/2
      alterparam vdiff = $&middle
      reset
      tran 20p 98n
      meas tran qend find v(q) at=97n
      meas tran qbend find v(qb) at=97n
      if qend > qbend
        set above = 1
      else
        set above = 0
      end
      setplot const
      destroy all
      if $above = 1
        let high = middle
      else
        let low = middle
      end
      let pass = pass + 1
    end
    let middle = (low+high)/2
    let at_edge = min(middle - edge_low, edge_high - middle) lt (edge_high - edge_low)/2^halvings
    if (at_edge = 1) and (wide = 0)
      let wide = 1
      let low = -0.03
      let high = 0.03
      let halvings = 14
    else
      let searching = 0
    end
  end
  if side = 0
    let thr_after_1_mv = middle*1e3
  else
    let thr_after_0_mv = middle*1e3
  end
  let side = side + 1
end

* ---- Q held through reset --------------------------------------------------------
alterparam vforce = -0.05
alterparam vdiff = 0.02
reset
tran 20p 115n
meas tran q_mid_reset_v find v(q) at=114n
set q_mid_reset = "$&q_mid_reset_v"
setplot const

* ---- report --------------------------------------------------------------------
let memory_mv = abs(thr_after_1_mv - thr_after_0_mv)
print thr_after_1_mv thr_after_0_mv
print memory_mv
echo q_held_v = $q_mid_reset
.endc

.end
