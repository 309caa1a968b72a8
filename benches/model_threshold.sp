* model_threshold: sar_comp threshold at the common modes of decisions 1 to 8, tracked in one transient, for the converter model
* ------------------------------------------------------------------------------
* model_threshold.sp  comparator thresholds along the search for the model
* ------------------------------------------------------------------------------
* One transient tracks the threshold in eight segments, one for each decision's
* common mode, one comparator decision a period. The first segment halves a step
* of 40 mV nine times (156 uV at the end). Each later segment starts where the
* one before it ended and halves 10 mV seven times, so it reaches the same
* resolution over +-20 mV, which holds the spread along the search with
* mismatch (the path_decision rows allow 10 mV). The step is applied by the bench
* after each decision, while the latch holds Q through reset, and the input
* settles for 22 ns before the next decision.

.param vdd=1.2 vref=0.9
.param tr2=0 tr1=0 tr0=0
.param tper=62.5n tfirst=20n
.param wide=40m narrow=10m widelen=10 narrowlen=8

* ---- segment schedule ------------------------------------------------------------
.func segment(k)  {k < widelen ? 0 : 1 + floor((k - widelen)/narrowlen)}
.func first(g)    {g < 0.5 ? 0 : widelen + narrowlen*(g - 1)}
.func common(g)   {g < 0.5 ? 0.5 : g < 1.5 ? 0.725 : g < 2.5 ? 0.6125 : g < 3.5 ? 0.66875 : g < 4.5 ? 0.640625 : g < 5.5 ? 0.6546875 : g < 6.5 ? 0.64765625 : 0.651}

* Bench-only bookkeeping nodes: the period, the time into it, the decision the
* input is set up for (the next one once this period's step is done), their
* segments and the place in this one.
bperiod period  0       v = time > tfirst ? floor((time - tfirst)/tper) : -1
bphase  phase   0       v = time > tfirst ? (time - tfirst - v(period)*tper)*1e9 : -1
bnext   next    0       v = v(phase) > 40 ? v(period) + 1 : v(period)
bsegnow segnow  0       v = segment(v(period))
bsegnxt segnext 0       v = segment(v(next))
bplace  place   0       v = v(period) - first(v(segnow))

* ---- supply and clock ----------------------------------------------------------
vsup    vsup    0       {vdd}
rsup    vsup    vdd     1
* Without decoupling, the supply node stopped a few mismatch samples with
* "timestep too small"; 100 pF moved the thresholds by at most 0.06 mV.
cdec    vdd     0       100p
vclk    clks    0       pulse({vdd} 0 {tfirst} 1n 1n 30.25n {tper})
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

* ---- trim setting --------------------------------------------------------------
vtr2    tr2s    0       {tr2*vdd}
vtr1    tr1s    0       {tr1*vdd}
vtr0    tr0s    0       {tr0*vdd}
rtr2    tr2s    ntrim2  1k
rtr1    tr1s    ntrim1  1k
rtr0    tr0s    ntrim0  1k

* ---- search register -------------------------------------------------------------
* Bench only: search holds the differential input on 1 F. After a search
* decision a 6 ns current moves it by the step, down after a 1 and up after a
* 0. The first period of each segment decides nothing that is kept, while the
* common mode moves.
bstep   0       search  i = v(phase) > 34 && v(phase) < 40 && v(place) > 0.5 ?
+                           -tanh((v(q) - v(qb))/0.1)*(v(segnow) < 0.5 ? wide : narrow)*pow(2, 1 - v(place))/6n : 0
csearch search  0       1
rsearch search  0       1e9

* ---- inputs on the CDAC top plates ---------------------------------------------
bcm     vcm     0       v = time > tfirst ? common(v(segnext)) : 0.5
binp    inps    0       v = v(vcm) + 0.5*v(search)
binn    inns    0       v = v(vcm) - 0.5*v(search)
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
save search clkc q qb
let missed = 0

* ---- threshold in each segment -----------------------------------------------------
* read 45 ns into the last period of the segment, after its last step
tran 0.5n 4.145u
let widelen = 10
let narrowlen = 8
let thresholds = vector(8)
let index = 0
repeat 8
  let t_read = 20n + (widelen + narrowlen*index - 1)*62.5n + 45n
  meas tran found find v(search) at=$&t_read
  let thresholds[index] = found*1e3
  let index = index + 1
end
if abs(thresholds[0]) > 79
  echo error: decision 1 ends at the edge of the +-80 mV search
  let missed = 1
end
let index = 1
repeat 7
  if abs(thresholds[index] - thresholds[index - 1]) > 19.5
    echo error: segment $&index ends at the edge of its +-20 mV search
    let missed = 1
  end
  let index = index + 1
end

* ---- report --------------------------------------------------------------------
if missed = 0
  let index = 0
  repeat 8
    let number = index + 1
    let value = thresholds[index]
    echo threshold_mv_$&number = $&value
    let index = index + 1
  end
end
.endc

.end
