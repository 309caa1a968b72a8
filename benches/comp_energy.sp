* comp_energy: sar_comp energy a decision at 16 MHz, every trim setting
* ------------------------------------------------------------------------------
* comp_energy.sp  comparator supply charge a decision
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.651 vstep=20m
.param tr2=0 tr1=0 tr0=0

* ---- supplies and clock --------------------------------------------------------
* The comparator has a supply of its own, so that the clock buffer and the
* output loads stay out of its charge.
vcomp   vcomps  0       {vdd}
rcomp   vcomps  vdda    1
vsup    vsup    0       {vdd}
rsup    vsup    vdd     1
vclk    clks    0       pulse({vdd} 0 20n 1n 1n 30.25n 62.5n)
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

* ---- trim setting --------------------------------------------------------------
vtr2    tr2s    0       {tr2*vdd}
vtr1    tr1s    0       {tr1*vdd}
vtr0    tr0s    0       {tr0*vdd}
rtr2    tr2s    ntrim2  1k
rtr1    tr1s    ntrim1  1k
rtr0    tr0s    ntrim0  1k

* ---- inputs on the CDAC top plates ---------------------------------------------
* The input changes sign every second reset, so the SR latch flips on half the
* decisions, as it does on the random decisions of a busy input. A flip costs
* more than a repeated decision, since Q and QB and their loads swing.
vinp    inps    0       pulse({vcm-vstep/2} {vcm+vstep/2} 62.5n 1n 1n 124n 250n)
vinn    inns    0       pulse({vcm+vstep/2} {vcm-vstep/2} 62.5n 1n 1n 124n 250n)
rinp    inps    inp     1k
rinn    inns    inn     1k
xcp     inp     0       cap_cmim w=36.5u l=36.5u m=1
xcn     inn     0       cap_cmim w=36.5u l=36.5u m=1

* ---- comparator and its loads --------------------------------------------------
xdut    clkc ntrim2 ntrim1 ntrim0 inp inn q qb vdda 0 sar_comp
xlq     qo      q       vdd     0       sg13g2_buf_1
xlqb    qbo     qb      vdd     0       sg13g2_buf_1

.control
set num_threads=1
save q qb vcomps vcomp#branch

* Two periods settle the trim and the input RC. The charge is then taken over
* four whole periods, from one reset phase to the same phase four periods
* later, which hold two flips and two repeated decisions.
let start = 125e-9
let periods = 4
let stop = start + periods*62.5e-9
let before = stop - 125e-9
let largest = 0
let missed = 0
let setting = 0
repeat 8
  let bit2 = floor(setting/4)
  let bit1 = floor(setting/2) - 2*bit2
  let bit0 = setting - 2*floor(setting/2)
  alterparam tr2 = $&bit2
  alterparam tr1 = $&bit1
  alterparam tr0 = $&bit0
  reset
  tran 20p $&stop
  meas tran charge integ i(vcomp) from=$&start to=$&stop
  meas tran q_last find v(q) at=$&stop
  meas tran q_before find v(q) at=$&before
  let supply = v(vcomps)[0]
  let energy = -charge*supply/periods*1e12
  let followed = abs(q_last - q_before) gt 0.5*supply
  set energy = "$&energy"
  set followed = "$&followed"
  setplot const
  destroy all
  echo energy_{$&setting}_pj = $energy
  if $followed = 0
    echo error: trim setting $&setting did not follow the input
    let missed = 1
  end
  let largest = max(largest, $energy)
  let setting = setting + 1
end

* ---- report --------------------------------------------------------------------
if missed = 0
  let energy_pj = largest
  print energy_pj
end
.endc

.end
