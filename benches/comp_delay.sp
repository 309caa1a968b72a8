* comp_delay: sar_comp decision time 1 mV either side of its own threshold, after a decision of the other sign, every trim setting
* ------------------------------------------------------------------------------
* comp_delay.sp  comparator decision time at 1 mV
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.651 vdiff=0 dvdd=0 vfirst=-50m
.param tr2=0 tr1=0 tr0=0

* ---- supply and clock ----------------------------------------------------------
vsup    vsup    0       {vdd+dvdd}
rsup    vsup    vdd     1
vclk    clks    0       pulse({vdd+dvdd} 0 20n 1n 1n 30.25n 62.5n)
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
* The first decision is forced the other way, so the second one flips the latch.
vinp    inps    0       pwl(0 {vcm+vfirst/2} 60n {vcm+vfirst/2} 61n {vcm+vdiff/2})
vinn    inns    0       pwl(0 {vcm-vfirst/2} 60n {vcm-vfirst/2} 61n {vcm-vdiff/2})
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
save clkc q qb

* Common modes of decision 1 (0.50 V) and decision 8 (0.651 V). The drawn cell
* has a threshold of its own, 2.0 mV at ss_cold on decision 8, so a bare -1 mV
* would never flip the latch. Each common mode and setting first finds that
* threshold: ten halvings of +-20 mV on the first decision (39 uV). The cases then
* sit 1 mV either side of it, the smallest overdrive the row names, and the time
* runs from CLKC at half supply to the output at half supply.
* From setting 1 on, a search first halves +-2.5 mV around the last setting's
* threshold at the same common mode, on the grid of the wide search, so it ends
* in the same step; the wide search runs only when it ends at that window's edge.
let grid = 0.04/2^10
let slowest = 0
let missed = 0
let setting = 0
repeat 8
  let bit2 = floor(setting/4)
  let bit1 = floor(setting/2) - 2*bit2
  let bit0 = setting - 2*floor(setting/2)
  alterparam tr2 = $&bit2
  alterparam tr1 = $&bit1
  alterparam tr0 = $&bit0
  let case = 0
  repeat 4
    let cm = 0.5*(case lt 2) + 0.651*(case gt 1)
    let sign = 1 - 2*(case = 1) - 2*(case = 3)
    alterparam vcm = $&cm
    if (case = 0) or (case = 2)
      let wide = 0
      if setting = 0
        let wide = 1
        let low = -0.02
        let high = 0.02
        let halvings = 10
      else
        if case = 0
          let last = threshold_first
        else
          let last = threshold_final
        end
        let low = last - 0.5*grid - 64*grid
        let high = last - 0.5*grid + 64*grid
        let halvings = 7
      end
      let searching = 1
      while searching > 0
        let edge_low = low
        let edge_high = high
        let pass = 0
        while pass < halvings
          let middle = (low+high)/2
          alterparam vfirst = $&middle
          reset
          tran 20p 50n
          meas tran qend find v(q) at=49n
          meas tran qbend find v(qb) at=49n
          if qend > qbend
            set side = 1
          else
            set side = 0
          end
          setplot const
          destroy all
          if $side = 1
            let high = middle
          else
            let low = middle
          end
          let pass = pass + 1
        end
        let threshold = (low+high)/2
        let at_edge = min(threshold - edge_low, edge_high - threshold) lt (edge_high - edge_low)/2^halvings
        if (at_edge = 1) and (wide = 0)
          let wide = 1
          let low = -0.02
          let high = 0.02
          let halvings = 10
        else
          let searching = 0
        end
      end
      if case = 0
        let threshold_first = threshold
      else
        let threshold_final = threshold
      end
      let threshold_mv = threshold*1e3
      echo threshold_{$&setting}_$&case = $&threshold_mv
      if abs(threshold) > 0.0195
        echo error: trim setting $&setting has its threshold at the edge of the +-20 mV search at $&cm V
        let missed = 1
      end
    end
    let first = threshold - 0.05*sign
    let second = threshold + 0.001*sign
    alterparam vfirst = $&first
    alterparam vdiff = $&second
    reset
    tran 20p 115n
    let half = 0.5*v(vdd)[0]
    if sign > 0
      meas tran t_case trig v(clkc) val=$&half fall=2 targ v(q) val=$&half td=70n rise=1
    else
      meas tran t_case trig v(clkc) val=$&half fall=2 targ v(qb) val=$&half td=70n rise=1
    end
    if t_case > 0
      let t_ns = t_case*1e9
    else
      let t_ns = 1000
    end
    set t_ns = "$&t_ns"
    setplot const
    destroy all
    if $t_ns > 999
      echo error: trim setting $&setting gave no decision at $&cm V
      let missed = 1
    end
    echo t_decide_{$&setting}_$&case = $t_ns
    let slowest = max(slowest, $t_ns)
    let case = case + 1
  end
  let setting = setting + 1
end

* ---- report --------------------------------------------------------------------
if missed = 0
  let t_decide_ns = slowest
  print t_decide_ns
end
.endc

.end
