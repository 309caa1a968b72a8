* comp_offset: sar_comp threshold at the common modes of decisions 1 to 4 and 8, at the trimmed setting
* ------------------------------------------------------------------------------
* comp_offset.sp  comparator threshold along the search
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.651 vdiff=0 dvdd=0
.param tr2=0 tr1=0 tr0=0
* 5 points for the path rows, 10 for the model (decisions 5 to 7 and the supply)
.param points=5
.csparam points={points}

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

* The common modes follow the alternating bit directions (bit 6 rising) from an
* input common mode of 0.50 V, decision 8 first, then decisions 1 to 7, then
* decision 8 with the supply 100 mV up and down. One decision a run, from a
* reset as long as the operating point: the converter rests five periods before
* decision 1, and a comparator fired every period decided decision 1 up to
* 0.47 mV lower. The search halves +-80 mV twelve times (39 uV), and CLKC stays
* low for 13 ns, since decision 1 takes up to 12.4 ns at ss_cold. Every other
* point first halves +-10 mV around decision 8's threshold, on the same grid,
* so each ends in the same step; the wide search runs only when one ends at
* that window's edge.
compose common values 0.651 0.5 0.725 0.6125 0.66875 0.640625 0.6546875 0.64765625 0.651 0.651
let grid = 0.16/2^12
let clipped = 0
let point = 0
while point < points
  let cm = common[point]
  let supply_step = 0.1*(point eq 8) - 0.1*(point eq 9)
  alterparam vcm = $&cm
  alterparam dvdd = $&supply_step
  if point = 0
    let wide = 1
    let low = -0.08
    let high = 0.08
    let halvings = 12
  else
    let wide = 0
    let low = final - 0.5*grid - 256*grid
    let high = final - 0.5*grid + 256*grid
    let halvings = 9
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
      tran 20p 16n
      meas tran qend find v(q) at=15.8n
      meas tran qbend find v(qb) at=15.8n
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
      let low = -0.08
      let high = 0.08
      let halvings = 12
    else
      let searching = 0
    end
  end
  if abs(middle) > 0.079
    echo error: the threshold at $&cm V lies at the edge of the +-80 mV search
    let clipped = 1
  end
  let threshold_mv = middle*1e3
  if point < 8
    let decision = point + 8*(point = 0)
    echo threshold_mv_$&decision = $&threshold_mv
  end
  if point = 8
    let supply_up_mv = threshold_mv
  end
  if point = 9
    let supply_mv_per_v = (supply_up_mv - threshold_mv)/0.2
    echo supply_mv_per_v = $&supply_mv_per_v
  end
  if point = 0
    let final = middle
  end
  if (point > 0) and (point < 5)
    let distance = (middle - final)*1e3
    echo distance_$&point = $&distance
    if point = 1
      let d1_mv = abs(distance)
    end
    if point = 2
      let d2_mv = abs(distance)
    end
    if point = 3
      let d3_mv = abs(distance)
    end
    if point = 4
      let d4_mv = abs(distance)
    end
  end
  let point = point + 1
end

* ---- report --------------------------------------------------------------------
if clipped = 0
  let offset_mv = abs(final)*1e3
  print offset_mv d1_mv d2_mv d3_mv d4_mv
end
.endc

.end
