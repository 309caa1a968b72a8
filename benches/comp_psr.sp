* comp_psr: sar_comp threshold shift for a 100 mV supply step, final common mode, every trim setting
* ------------------------------------------------------------------------------
* comp_psr.sp  comparator threshold against supply
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.651 vdiff=0 dvdd=0
.param tr2=0 tr1=0 tr0=0

* ---- supply and clock ----------------------------------------------------------
vsup    vsup    0       {vdd+dvdd}
rsup    vsup    vdd     1
vclk    clks    0       pulse({vdd+dvdd} 0 3n 0.2n 0.2n 100n 200n)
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
vinp    inps    0       {vcm+vdiff/2}
vinn    inns    0       {vcm-vdiff/2}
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

* One decision a run, from a reset that starts at the operating point. The
* nominal search halves +-64 mV eleven times (62.5 uV); the stepped searches
* halve +-8 mV around it eight times. A stepped threshold that ends within one
* step of its window's edge may lie outside it, so the shift is then withheld.
* To save runs, each search first halves a narrow window drawn on the same grid
* (the nominal one +-8 mV around the last setting's threshold, a stepped one
* +-2 mV), so it ends in the same step as the wide search would. Only when it
* ends at the narrow window's edge is the wide search run.
let grid = 0.128/2^11
let shift_worst = 0
let clipped = 0
let setting = 0
repeat 8
  let bit2 = floor(setting/4)
  let bit1 = floor(setting/2) - 2*bit2
  let bit0 = setting - 2*floor(setting/2)
  alterparam tr2 = $&bit2
  alterparam tr1 = $&bit1
  alterparam tr0 = $&bit0
  let step = 0
  repeat 3
    let dv = 0.1*(step = 1) - 0.1*(step = 2)
    alterparam dvdd = $&dv
    let wide = 0
    if step = 0
      if setting = 0
        let wide = 1
        let low = -0.064
        let high = 0.064
        let halvings = 11
      else
        let low = thr_nom - 0.5*grid - 128*grid
        let high = thr_nom - 0.5*grid + 128*grid
        let halvings = 8
      end
    else
      let low = thr_nom - 32*grid
      let high = thr_nom + 32*grid
      let halvings = 6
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
        tran 20p 10n
        meas tran qend find v(q) at=9.8n
        meas tran qbend find v(qb) at=9.8n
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
      let middle = (low+high)/2
      let at_edge = min(middle - edge_low, edge_high - middle) lt (edge_high - edge_low)/2^halvings
      if (at_edge = 1) and (wide = 0)
        let wide = 1
        if step = 0
          let low = -0.064
          let high = 0.064
          let halvings = 11
        else
          let low = thr_nom - 128*grid
          let high = thr_nom + 128*grid
          let halvings = 8
        end
      else
        let searching = 0
      end
    end
    if step = 0
      let thr_nom = middle
    else
      if at_edge = 1
        echo error: the threshold of setting $&setting at a stepped supply lies at the edge of its search window
        let clipped = 1
      end
      let shift = abs(middle - thr_nom)*1e3
      let shift_worst = max(shift_worst, shift)
      if step = 1
        echo shift_up_$&setting = $&shift
      else
        echo shift_down_$&setting = $&shift
      end
    end
    let step = step + 1
  end
  let thr_mv = thr_nom*1e3
  echo threshold_$&setting = $&thr_mv
  let setting = setting + 1
end

* ---- report --------------------------------------------------------------------
if clipped = 0
  let shift_mv = shift_worst
  print shift_mv
end
.endc

.end
