* model_comparator: sar_comp memory and decision time at the final common mode, for the converter model
* ------------------------------------------------------------------------------
* model_comparator.sp  comparator memory and decision time for the model
* ------------------------------------------------------------------------------
* One transient tracks the threshold at the final common mode in three segments,
* one comparator decision a period. The first halves a step of 40 mV thirteen
* times (10 uV at the end). The others start where the one before ended and
* halve 1.25 mV eight times (+-2.5 mV, 10 uV at the end), with a decision forced
* by 50 mV ahead of each search decision, high and then low, for the threshold
* after a 1 and after a 0. The supply sensitivity is each sample's own, from
* comp_offset.sp. The tracking transient's step cap is 50 ps: memory is the
* difference of two thresholds of the same run, and at tt it read 0 at 50 and
* at 20 ps, the decision time 1.4450 and 1.4462 ns. The decision-time runs keep
* 20 ps.

.param vdd=1.2 vref=0.9
.param tr2=0 tr1=0 tr0=0
.param tper=62.5n tfirst=20n wide=40m narrow=1.25m force=50m
.param tracking=1 vfirst=-50m vsecond=0

* ---- segment schedule ------------------------------------------------------------
* segment   0           1             2
* mode      nominal     after a 1     after a 0
* periods   14          17            17
.func segment(k)  {(k >= 14) + (k >= 31)}
.func first(g)    {g < 0.5 ? 0 : g < 1.5 ? 14 : 31}
.func forced(g)   {abs(g - 1) < 0.5 ? 1 : abs(g - 2) < 0.5 ? -1 : 0}
.func odd(p)      {p - 2*floor(p/2) > 0.5}

* Bench-only bookkeeping nodes: the period, the time into it, the decision the
* input is set up for (the next one once this period's step is done), their
* segments and their places in them.
bperiod period  0       v = time > tfirst ? floor((time - tfirst)/tper) : -1
bphase  phase   0       v = time > tfirst ? (time - tfirst - v(period)*tper)*1e9 : -1
bnext   next    0       v = v(phase) > 40 ? v(period) + 1 : v(period)
bsegnow segnow  0       v = segment(v(period))
bsegnxt segnext 0       v = segment(v(next))
bplace  place   0       v = v(period) - first(v(segnow))
bplnext placenx 0       v = v(next) - first(v(segnext))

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
* 0. In segments 1 and 2 the odd places are the forced decisions and take no
* step.
bstep   0       search  i = tracking > 0.5 && v(phase) > 34 && v(phase) < 40 &&
+                           (v(segnow) < 0.5 ? v(place) >= 1 : v(place) >= 2 && odd(v(place)) < 0.5) ?
+                           -tanh((v(q) - v(qb))/0.1)*(v(segnow) < 0.5 ? wide : narrow)
+                            *pow(2, 1 - (v(segnow) > 0.5 ? v(place)/2 : v(place)))/6n : 0
csearch search  0       1
rsearch search  0       1e9

* ---- inputs on the CDAC top plates ---------------------------------------------
bdiff   vdiff   0       v = tracking > 0.5 ? v(search) + (v(segnext) > 0.5 && odd(v(placenx)) ? forced(v(segnext))*force : 0)
+                           : (time < 60n ? vfirst : vsecond)
binp    inps    0       v = 0.651 + 0.5*v(vdiff)
binn    inns    0       v = 0.651 - 0.5*v(vdiff)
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
save search clkc q qb vdiff
let missed = 0

* ---- threshold in each segment -----------------------------------------------------
* read 45 ns into the last period of the segment, after its last step
tran 50p 3.02u
let ends = vector(3)
let ends[0] = 14
let ends[1] = 31
let ends[2] = 48
let thresholds = vector(3)
let index = 0
repeat 3
  let t_read = 20n + (ends[index] - 1)*62.5n + 45n
  meas tran found find v(search) at=$&t_read
  let thresholds[index] = found*1e3
  let index = index + 1
end
if abs(thresholds[0]) > 79
  echo error: the nominal segment ends at the edge of the +-80 mV search
  let missed = 1
end
let index = 1
repeat 2
  if abs(thresholds[index] - thresholds[index - 1]) > 2.45
    echo error: segment $&index ends at the edge of its +-2.5 mV search
    let missed = 1
  end
  let index = index + 1
end
let memory_mv = thresholds[1] - thresholds[2]
let value = thresholds[0]
echo threshold_nominal_mv = $&value
let value = thresholds[1]
echo threshold_after_one_mv = $&value
let value = thresholds[2]
echo threshold_after_zero_mv = $&value
print memory_mv

* the tran plot goes below, so the nominal threshold is kept as a string
let value = thresholds[0]/1e3
set final = "$&value"
setplot const
destroy all

* ---- decision time -------------------------------------------------------------
* 1 mV and 10 mV either side of the nominal threshold, after a decision of the
* other sign, timed from CLKC to the output at half supply
alterparam tracking = 0
let slowest_1 = 0
let slowest_10 = 0
let case = 0
repeat 4
  let overdrive = 0.001*(case lt 1.5) + 0.01*(case gt 1.5)
  let sign = 1 - 2*(case eq 1) - 2*(case eq 3)
  let first = $final - 0.05*sign
  let second = $final + overdrive*sign
  alterparam vfirst = $&first
  alterparam vsecond = $&second
  reset
  tran 20p 115n
  let half = 0.5*v(clkc)[0]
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
    echo error: no decision at $&overdrive V overdrive
    let missed = 1
  end
  if case lt 1.5
    let slowest_1 = max(slowest_1, $t_ns)
  else
    let slowest_10 = max(slowest_10, $t_ns)
  end
  let case = case + 1
end

* ---- report --------------------------------------------------------------------
if missed = 0
  let t_decide_ns = slowest_1
  let tau_ns = (slowest_1 - slowest_10)/ln(10)
  print t_decide_ns tau_ns
end
.endc

.end
