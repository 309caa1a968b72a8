drv_settle: bit 6 bottom-plate settling on the VREF rail
* ------------------------------------------------------------------------------
* drv_settle.sp  MSB bottom-plate settling of one driver cell
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9

* ---- supplies ----------------------------------------------------------------
vvdd    vdd_src  0        {vdd}
rvdd    vdd_src  vdd      1
vvref   vref_src 0        {vref}
rvref   vref_src vref     10
cvref   vref     0        100p

* ---- driver inputs -----------------------------------------------------------
* The other bits hold their start values (6, 4, 2 and 0 high with the plate on
* VSS, 5, 3 and 1 low with the plate on VREF). A6 falls at 20 ns, so Y6 rises
* to VREF, and rises again at 82.5 ns, one period later, so Y6 falls to VSS.
vmsb    msb_src  0        pwl(0 {vdd} 20n {vdd} 21n 0 82.5n 0 83.5n {vdd})
rmsb    msb_src  msb_in   50
vhigh   high_src 0        {vdd}
rhigh   high_src high_in  50
vlow    low_src  0        0
rlow    low_src  low_in   50

xb6     a6       msb_in   vdd 0  sg13g2_buf_1
xb5     a5       low_in   vdd 0  sg13g2_buf_1
xb4     a4       high_in  vdd 0  sg13g2_buf_1
xb3     a3       low_in   vdd 0  sg13g2_buf_1
xb2     a2       high_in  vdd 0  sg13g2_buf_1
xb1     a1       low_in   vdd 0  sg13g2_buf_1
xb0     a0       high_in  vdd 0  sg13g2_buf_1

* ---- driver ------------------------------------------------------------------
xdrv    a6 a5 a4 a3 a2 a1 a0 y6 y5 y4 y3 y2 y1 y0 vref 0  sar_drv

* ---- one side of the array ---------------------------------------------------
* Each output drives its bit's 2^k Cu of 6.6 um cap_cmim onto the floating top
* plate. The wiring comes from the Magic extraction of layout/sar_cdac.tcl
* (signoff extract signoff/sar_cdac.toml sar_cdac): the strap over each bit's
* units to its bottom plate (xtb), and each bottom plate's line, shield and
* neighbours taken to ground (xcb). The top plate carries the rest of Cp,
* 88.2 fF: array wiring 55.7 fF, sar_tgsw off 16.0 fF (.ac at tt on its
* extraction), comparator input 7.5 fF and its n-well 9 fF.
xcu6    top      y6       cap_cmim w=6.6u l=6.6u m=64
xcu5    top      y5       cap_cmim w=6.6u l=6.6u m=32
xcu4    top      y4       cap_cmim w=6.6u l=6.6u m=16
xcu3    top      y3       cap_cmim w=6.6u l=6.6u m=8
xcu2    top      y2       cap_cmim w=6.6u l=6.6u m=4
xcu1    top      y1       cap_cmim w=6.6u l=6.6u m=2
xcu0    top      y0       cap_cmim w=6.6u l=6.6u m=1
xcp     top      0        cparasitic c=88.2f

xtb6    top      y6       cparasitic c=20.69f
xtb5    top      y5       cparasitic c=10.33f
xtb4    top      y4       cparasitic c=5.23f
xtb3    top      y3       cparasitic c=2.88f
xtb2    top      y2       cparasitic c=1.34f
xtb1    top      y1       cparasitic c=0.69f
xtb0    top      y0       cparasitic c=0.33f

xcb6    y6       0        cparasitic c=588.7f
xcb5    y5       0        cparasitic c=505.0f
xcb4    y4       0        cparasitic c=328.5f
xcb3    y3       0        cparasitic c=205.4f
xcb2    y2       0        cparasitic c=86.1f
xcb1    y1       0        cparasitic c=45.1f
xcb0    y0       0        cparasitic c=11.3f

* The top plate has no DC path, so the operating point is given a shunt of
* 1 TOhm at every node (a 4.6 s time constant on the plate).
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(y6) v(top) v(a6) v(vref_src) v(vdd_src)
tran 0.02n 145n 0 0.1n

let lsb8 = 2 * v(vref_src)[0] / 256
let half_vdd = v(vdd_src)[0] / 2
let t_fall = 0
let t_rise = 0
meas tran t_fall when v(a6)=$&half_vdd fall=1 from=15n
meas tran t_rise when v(a6)=$&half_vdd rise=1 from=75n

if (t_fall > 20n) and (t_rise > 82.5n)

* ---- final values ------------------------------------------------------------
* Each is read just before the next input edge starts (82.5 ns at the source)
* or a period after the last.
  let t_high = 82n
  let t_low = t_rise + 61n
  meas tran y6_high find v(y6) at=$&t_high
  meas tran y6_low find v(y6) at=$&t_low
  meas tran top_high find v(top) at=$&t_high
  meas tran top_low find v(top) at=$&t_low
  let step_mv = (top_high - top_low) * 1000
  echo top_step_mv = $&step_mv

* ---- settling ----------------------------------------------------------------
* The last time each node lies outside 0.1 LSB8 of its final value, counted
* from the driver input's edge, rising plate first.
  let rising = (time ge t_fall) * (time le t_high)
  let falling = time ge t_rise
  let outside = rising * (abs(v(y6) - y6_high) gt 0.1 * lsb8) * time
  let y6_rise_ns = (vecmax(outside) - t_fall) * 1e9
  let outside = falling * (abs(v(y6) - y6_low) gt 0.1 * lsb8) * time
  let y6_fall_ns = (vecmax(outside) - t_rise) * 1e9
  let outside = rising * (abs(v(top) - top_high) gt 0.1 * lsb8) * time
  let top_rise_ns = (vecmax(outside) - t_fall) * 1e9
  let outside = falling * (abs(v(top) - top_low) gt 0.1 * lsb8) * time
  let top_fall_ns = (vecmax(outside) - t_rise) * 1e9
  let settle_ns = max(y6_rise_ns, y6_fall_ns)
  let top_settle_ns = max(top_rise_ns, top_fall_ns)
  echo y6_rise_ns = $&y6_rise_ns
  echo y6_fall_ns = $&y6_fall_ns
  echo top_rise_ns = $&top_rise_ns
  echo top_fall_ns = $&top_fall_ns
  echo settle_ns = $&settle_ns
  echo top_settle_ns = $&top_settle_ns
else
  echo error: A6 edges not found
end
.endc

.end
