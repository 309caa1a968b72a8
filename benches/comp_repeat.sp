* comp_repeat: sar_comp on a held residue with a fresh noise sample each period, at the trimmed setting
* ------------------------------------------------------------------------------
* comp_repeat.sp  repeated decisions on a held residue
* ------------------------------------------------------------------------------
* ngspice devices are silent in transient, so the comparator's own noise is
* added at its input: a seeded Gaussian sample, held for one clock period, of the
* rms that comp_noise gives at the chosen setting (noise_chosen, in LSB8).

.param vdd=1.2 vref=0.9
.param vcm=0.651 vdiff=0 dvdd=0
.param tr2=0 tr1=0 tr0=0
.param noise_chosen=0 noise_on=0
.param tclk=62.5n groups=18
.csparam noise_run={noise_chosen}
.csparam groups={groups}

* ---- supply and clock ----------------------------------------------------------
* CLKC high resets and low decides, half a period each as in the converter
vsup    vsup    0       {vdd+dvdd}
rsup    vsup    vdd     1
vclk    clks    0       pulse({vdd+dvdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

* ---- trim setting --------------------------------------------------------------
vtr2    tr2s    0       {tr2*(vdd+dvdd)}
vtr1    tr1s    0       {tr1*(vdd+dvdd)}
vtr0    tr0s    0       {tr0*(vdd+dvdd)}
rtr2    tr2s    ntrim2  1k
rtr1    tr1s    ntrim1  1k
rtr0    tr0s    ntrim0  1k

* ---- held residue and noise on the CDAC top plates -----------------------------
* A new sample starts 5 ns into each reset phase, and the 1k and 2 pF settle it
* to 1e-5 of its step before CLKC falls.
vinp    inpc    0       {vcm+vdiff/2}
vnoise  inps    inpc    dc 0 trrandom(2 {tclk} 5n {noise_on*noise_chosen*vref/128} 0)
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
set failed = 0
save q qb inp inn
let lsb8 = 0.9/128
let periods = 4*groups
let t_stop = periods*62.5e-9
if noise_run <= 0
  echo error: noise_chosen is not set, so the bench must run through dabsar.trimmed
  set failed = 1
end

* ---- threshold without noise ---------------------------------------------------
* One period a run, 12 halvings of +-40 mV (20 uV). A step of 1 ns gave the same
* decisions as 50 ps in a fifth of the time, but a reltol of 1e-3 moved them, so
* the project's 1e-4 must stay.
let low = -0.04
let high = 0.04
let pass = 0
while pass < 12
  let middle = (low+high)/2
  alterparam vdiff = $&middle
  reset
  tran 1n 62.5n
  meas tran qend find v(q) at=59n
  meas tran qbend find v(qb) at=59n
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
if abs(threshold) > 0.0399
  echo error: the threshold lies at the edge of the +-40 mV search
  set failed = 1
end
let threshold_mv = threshold*1e3
echo threshold_mv = $&threshold_mv
echo noise_rms_lsb8 = $&noise_run
echo groups = $&groups

* ---- repeated decisions --------------------------------------------------------
* Each decision is read 25 ns after CLKC falls, and every four periods form one
* count n. A decision against the sign of the noisy input about the threshold is
* counted with its distance from the threshold: one farther out than the search's
* resolution means that the comparator carries something over between periods.
alterparam noise_on = 1
let residue = 0
while residue < 3
  let offset = threshold + residue*0.25*lsb8
  let label = residue*25
  set label = "$&label"
  alterparam vdiff = $&offset
  reset
  tran 1n $&t_stop

  let histogram = vector(5)*0
  let levels = vector(5)
  let ones = 0
  let count = 0
  let against = 0
  let against_largest = 0
  let undecided = 0
  let period = 0
  while period < periods
    let t_read = period*62.5e-9 + 56.25e-9
    meas tran qnow find v(q) at=$&t_read
    meas tran qbnow find v(qb) at=$&t_read
    meas tran pnow find v(inp) at=$&t_read
    meas tran nnow find v(inn) at=$&t_read
    if abs(qnow - qbnow) < 0.6
      let undecided = undecided + 1
    end
    let bit = qnow gt qbnow
    let count = count + bit
    let above = (pnow - nnow) gt threshold
    if bit <> above
      let against = against + 1
      let distance = abs(pnow - nnow - threshold)
      if distance > against_largest
        let against_largest = distance
      end
    end
    let period = period + 1
    if period - 4*floor(period/4) = 0
      let histogram = histogram + (levels eq count)
      let ones = ones + count
      let count = 0
    end
  end

  * histogram against the binomial of the measured p
  let p = ones/periods
  let binomial = vector(5)
  let binomial[0] = (1-p)^4
  let binomial[1] = 4*p*(1-p)^3
  let binomial[2] = 6*p^2*(1-p)^2
  let binomial[3] = 4*p^3*(1-p)
  let binomial[4] = p^4
  let fraction = histogram/groups
  let worst = vecmax(abs(fraction - binomial))
  let residue_lsb8 = residue*0.25
  echo residue_lsb8_res$label = $&residue_lsb8
  echo p_res$label = $&p

  * p expected from the injected rms alone (erf after Abramowitz and Stegun 7.1.26)
  let z = residue_lsb8/noise_run/sqrt(2)
  let t = 1/(1 + 0.3275911*z)
  let tail = t*(0.254829592 + t*(-0.284496736 + t*(1.421413741 + t*(-1.453152027 + t*1.061405429))))
  let p_expected = 0.5*(1 + (1 - tail*exp(-z^2)))
  echo p_expected_res$label = $&p_expected
  let k = 0
  while k < 5
    let fraction_now = fraction[k]
    let binomial_now = binomial[k]
    echo n{$&k}_res$label = $&fraction_now
    echo binomial_n{$&k}_res$label = $&binomial_now
    let k = k + 1
  end
  echo max_binomial_error_res$label = $&worst
  let against_largest_mv = against_largest*1e3
  echo against_res$label = $&against
  echo against_largest_mv_res$label = $&against_largest_mv
  if undecided > 0
    echo error: $&undecided decisions at residue $&residue_lsb8 LSB8 were not resolved
    set failed = 1
  end
  setplot const
  destroy all
  let residue = residue + 1
end

* ---- report --------------------------------------------------------------------
if $failed = 0
  echo comp_repeat_done = 1
end
.endc

.end
