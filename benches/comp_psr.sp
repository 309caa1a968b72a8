* comp_psr: sar_comp threshold at VDD and VDD +-100 mV, both modes, 0.05 V common mode
* ------------------------------------------------------------------------------
* comp_psr.sp  comparator threshold against supply
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param vcm=0.05 quiet=0 vdiff=0 dvdd=0

* ---- supply and clocks -------------------------------------------------------
vsup    vsup    0       {vdd+dvdd}
rsup    vsup    vdd     1

vclk    clks    0       pulse({vdd+dvdd} 0 3n 1n 1n 100n 200n)
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

vqt     qts     0       {quiet*(vdd+dvdd)}
rqt     qts     qtd     50
xbqt    quiet   qtd     vdd 0   sg13g2_buf_1

* ---- inputs on the CDAC top plates -------------------------------------------
vinp    inps    0       {vcm+vdiff/2}
vinn    inns    0       {vcm-vdiff/2}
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

* One decision a run, from a reset that starts at the operating point. The
* search at the nominal supply halves a +-32 mV window 11 times, to 31 uV. The
* searches at the stepped supplies start from +-4 mV around it, so a shift that
* large reads as 4 mV.

* ---- noisy mode, nom supply --------------------------------------------------
alterparam quiet=0
alterparam dvdd=0
set low = -0.032
set high = 0.032
repeat 11
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 12n
  meas tran qend find v(q) at=11.5n
  meas tran qbend find v(qb) at=11.5n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_noisy_nom = "$&middle"

* ---- noisy mode, up supply ---------------------------------------------------
alterparam quiet=0
alterparam dvdd=0.1
let low = $thr_noisy_nom - 0.004
set low = "$&low"
let high = $thr_noisy_nom + 0.004
set high = "$&high"
repeat 8
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 12n
  meas tran qend find v(q) at=11.5n
  meas tran qbend find v(qb) at=11.5n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_noisy_up = "$&middle"

* ---- noisy mode, down supply -------------------------------------------------
alterparam quiet=0
alterparam dvdd=-0.1
let low = $thr_noisy_nom - 0.004
set low = "$&low"
let high = $thr_noisy_nom + 0.004
set high = "$&high"
repeat 8
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 12n
  meas tran qend find v(q) at=11.5n
  meas tran qbend find v(qb) at=11.5n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_noisy_down = "$&middle"

* ---- quiet mode, nom supply --------------------------------------------------
alterparam quiet=1
alterparam dvdd=0
set low = -0.032
set high = 0.032
repeat 11
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 12n
  meas tran qend find v(q) at=11.5n
  meas tran qbend find v(qb) at=11.5n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_quiet_nom = "$&middle"

* ---- quiet mode, up supply ---------------------------------------------------
alterparam quiet=1
alterparam dvdd=0.1
let low = $thr_quiet_nom - 0.004
set low = "$&low"
let high = $thr_quiet_nom + 0.004
set high = "$&high"
repeat 8
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 12n
  meas tran qend find v(q) at=11.5n
  meas tran qbend find v(qb) at=11.5n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_quiet_up = "$&middle"

* ---- quiet mode, down supply -------------------------------------------------
alterparam quiet=1
alterparam dvdd=-0.1
let low = $thr_quiet_nom - 0.004
set low = "$&low"
let high = $thr_quiet_nom + 0.004
set high = "$&high"
repeat 8
  let middle = ($low+$high)/2
  alterparam vdiff=$&middle
  reset
  tran 20p 12n
  meas tran qend find v(q) at=11.5n
  meas tran qbend find v(qb) at=11.5n
  if qend > qbend
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
set thr_quiet_down = "$&middle"

* ---- report ------------------------------------------------------------------
let thr_noisy_nom_mv = $thr_noisy_nom*1e3
let thr_noisy_up_mv = $thr_noisy_up*1e3
let thr_noisy_down_mv = $thr_noisy_down*1e3
let thr_quiet_nom_mv = $thr_quiet_nom*1e3
let thr_quiet_up_mv = $thr_quiet_up*1e3
let thr_quiet_down_mv = $thr_quiet_down*1e3
let shift_noisy = max(abs(thr_noisy_up_mv-thr_noisy_nom_mv), abs(thr_noisy_down_mv-thr_noisy_nom_mv))
let shift_quiet = max(abs(thr_quiet_up_mv-thr_quiet_nom_mv), abs(thr_quiet_down_mv-thr_quiet_nom_mv))
let shift_mv = max(shift_noisy, shift_quiet)
print thr_noisy_nom_mv thr_noisy_up_mv thr_noisy_down_mv
print thr_quiet_nom_mv thr_quiet_up_mv thr_quiet_down_mv
print shift_mv
.endc

.end
