cdac: MSB step over VREF/2, every bit's step, coupling, bit 6 settling and top-plate tracking
* ------------------------------------------------------------------------------
* cdac.sp  CDAC steps, coupling, settling and tracking
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9
.param ntrim2=0 ntrim1=1 ntrim0=1

* ---- supplies ----------------------------------------------------------------
vvdd    vdd_src  0        {vdd}
rvdd    vdd_src  vdd      1
vvref   vref_src 0        {vref}
rvref   vref_src vref     10
cvref   vref     0        100p

* ---- inputs ------------------------------------------------------------------
* Both inputs hold the previous sample (0.95 V and 0.05 V) until 60 ns, then
* move to mid-rail before tracking starts, where both gate devices are weakest.
vinp    vinp_src 0        pwl(0 0.95 60n 0.95 61n 0.5)
vinn    vinn_src 0        pwl(0 0.05 60n 0.05 61n 0.5)
rinp    vinp_src vinp     1k
rinn    vinn_src vinn     1k

* ---- sampling clock ----------------------------------------------------------
* SAMP is high at t = 0 for the operating point, low from 50 ns to hold the old
* sample, high for five periods from 62.5 ns, and falls at 375 ns.
vsamp   samp_src 0        pwl(0 {vdd} 50n {vdd} 51n 0 62.5n 0 63.5n {vdd} 375n {vdd} 376n 0)
rsamp   samp_src samp_in  50
xbufs   samp     samp_in  vdd 0  sg13g2_buf_1
xinvs   sampb    samp_in  vdd 0  sg13g2_inv_1

* ---- driver inputs -----------------------------------------------------------
* Every bit holds its start value (6, 4, 2 and 0 high with the plate on VSS,
* 5, 3 and 1 low with the plate on VREF) until its own edge. P bit 6 moves at
* the first CLK edge after sampling, and the rest follow one a period from
* 562.5 ns, P bits 5 to 0 and then N bits 6 to 0, so that every plate moves
* once and in its own direction, as in the search.
vp6     p6_src  0  pwl(0 {vdd} 437.5n {vdd} 438.5n 0)
vp5     p5_src  0  pwl(0 0 562.5n 0 563.5n {vdd})
vp4     p4_src  0  pwl(0 {vdd} 625n {vdd} 626n 0)
vp3     p3_src  0  pwl(0 0 687.5n 0 688.5n {vdd})
vp2     p2_src  0  pwl(0 {vdd} 750n {vdd} 751n 0)
vp1     p1_src  0  pwl(0 0 812.5n 0 813.5n {vdd})
vp0     p0_src  0  pwl(0 {vdd} 875n {vdd} 876n 0)
vn6     n6_src  0  pwl(0 {vdd} 937.5n {vdd} 938.5n 0)
vn5     n5_src  0  pwl(0 0 1000n 0 1001n {vdd})
vn4     n4_src  0  pwl(0 {vdd} 1062.5n {vdd} 1063.5n 0)
vn3     n3_src  0  pwl(0 0 1125n 0 1126n {vdd})
vn2     n2_src  0  pwl(0 {vdd} 1187.5n {vdd} 1188.5n 0)
vn1     n1_src  0  pwl(0 0 1250n 0 1251n {vdd})
vn0     n0_src  0  pwl(0 {vdd} 1312.5n {vdd} 1313.5n 0)

rp6     p6_src  p6_in  50
rp5     p5_src  p5_in  50
rp4     p4_src  p4_in  50
rp3     p3_src  p3_in  50
rp2     p2_src  p2_in  50
rp1     p1_src  p1_in  50
rp0     p0_src  p0_in  50
rn6     n6_src  n6_in  50
rn5     n5_src  n5_in  50
rn4     n4_src  n4_in  50
rn3     n3_src  n3_in  50
rn2     n2_src  n2_in  50
rn1     n1_src  n1_in  50
rn0     n0_src  n0_in  50

xbp6    ap6      p6_in   vdd 0  sg13g2_buf_1
xbp5    ap5      p5_in   vdd 0  sg13g2_buf_1
xbp4    ap4      p4_in   vdd 0  sg13g2_buf_1
xbp3    ap3      p3_in   vdd 0  sg13g2_buf_1
xbp2    ap2      p2_in   vdd 0  sg13g2_buf_1
xbp1    ap1      p1_in   vdd 0  sg13g2_buf_1
xbp0    ap0      p0_in   vdd 0  sg13g2_buf_1
xbn6    an6      n6_in   vdd 0  sg13g2_buf_1
xbn5    an5      n5_in   vdd 0  sg13g2_buf_1
xbn4    an4      n4_in   vdd 0  sg13g2_buf_1
xbn3    an3      n3_in   vdd 0  sg13g2_buf_1
xbn2    an2      n2_in   vdd 0  sg13g2_buf_1
xbn1    an1      n1_in   vdd 0  sg13g2_buf_1
xbn0    an0      n0_in   vdd 0  sg13g2_buf_1

* ---- converter analog path ---------------------------------------------------
xswp    vinp topp samp sampb vdd 0  sar_tgsw
xswn    vinn topn samp sampb vdd 0  sar_tgsw

xdrvp   ap6 ap5 ap4 ap3 ap2 ap1 ap0 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0  sar_drv
xdrvn   an6 an5 an4 an3 an2 an1 an0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0  sar_drv

xdac    topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0  sar_cdac

* ---- comparator input --------------------------------------------------------
* The comparator held in reset loads the top plates, as it does while the
* CDAC settles.
vtrim2  trim2_src 0       {ntrim2*vdd}
vtrim1  trim1_src 0       {ntrim1*vdd}
vtrim0  trim0_src 0       {ntrim0*vdd}
rtrim2  trim2_src ntrim2  1k
rtrim1  trim1_src ntrim1  1k
rtrim0  trim0_src ntrim0  1k

xcomp   vdd ntrim2 ntrim1 ntrim0 topp topn q qb vdd 0  sar_comp

* n-well of the comparator's input RC, which the kit's Magic extraction leaves out
xwellp  topp 0  cparasitic C=9f
xwelln  topn 0  cparasitic C=9f

xbq     qo  q   vdd 0  sg13g2_buf_1
xbqb    qbo qb  vdd 0  sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(ap6) v(vinp_src) v(vinn_src) v(vref_src) v(vdd_src)
tran 0.05n 1375n 0 0.1n

* ---- tracking ----------------------------------------------------------------
let lsb8 = 2 * v(vref_src)[0] / 256
meas tran track_p find v(topp) at=374.5n
meas tran track_n find v(topn) at=374.5n
meas tran in_p    find v(vinp_src) at=374.5n
meas tran in_n    find v(vinn_src) at=374.5n
let track_worst = max(abs(track_p - in_p), abs(track_n - in_n))
let track_error_lsb8 = track_worst / lsb8
echo track_error_lsb8 = $&track_error_lsb8

* ---- MSB step ----------------------------------------------------------------
* bit 6 rises, so the step is the top plate's rise
meas tran top_before find v(topp) at=437n
meas tran top_final  find v(topp) at=500n
let msb_step_mv = (top_final - top_before) * 1000
let gain_error_pct = ((top_final - top_before) / (v(vref_src)[0] * 64 / 128) - 1) * 100
echo msb_step_mv = $&msb_step_mv
echo gain_error_pct = $&gain_error_pct

* ---- bit steps ---------------------------------------------------------------
* Each step is read on both top plates 55 ns after its driver input's edge,
* less the drift of the 10 ns before the edge carried over the same time. A
* step is signed by its plate's direction. The unit step of a side is the least
* squares fit of its seven steps to 1, 2, ... 64 units, so the gain error stays
* with gain_error_pct and each bit's error from binary is what remains.
meas tran p6_oa find v(topp) at=427n
meas tran p6_ob find v(topp) at=437n
meas tran p6_oc find v(topp) at=492.5n
meas tran p6_xa find v(topn) at=427n
meas tran p6_xb find v(topn) at=437n
meas tran p6_xc find v(topn) at=492.5n
let step_p6 = ((p6_oc - p6_ob) - (p6_ob - p6_oa) * 5.55)
let cross_p6 = ((p6_xc - p6_xb) - (p6_xb - p6_xa) * 5.55)
meas tran p5_oa find v(topp) at=552n
meas tran p5_ob find v(topp) at=562n
meas tran p5_oc find v(topp) at=617.5n
meas tran p5_xa find v(topn) at=552n
meas tran p5_xb find v(topn) at=562n
meas tran p5_xc find v(topn) at=617.5n
let step_p5 = -((p5_oc - p5_ob) - (p5_ob - p5_oa) * 5.55)
let cross_p5 = -((p5_xc - p5_xb) - (p5_xb - p5_xa) * 5.55)
meas tran p4_oa find v(topp) at=614.5n
meas tran p4_ob find v(topp) at=624.5n
meas tran p4_oc find v(topp) at=680n
meas tran p4_xa find v(topn) at=614.5n
meas tran p4_xb find v(topn) at=624.5n
meas tran p4_xc find v(topn) at=680n
let step_p4 = ((p4_oc - p4_ob) - (p4_ob - p4_oa) * 5.55)
let cross_p4 = ((p4_xc - p4_xb) - (p4_xb - p4_xa) * 5.55)
meas tran p3_oa find v(topp) at=677n
meas tran p3_ob find v(topp) at=687n
meas tran p3_oc find v(topp) at=742.5n
meas tran p3_xa find v(topn) at=677n
meas tran p3_xb find v(topn) at=687n
meas tran p3_xc find v(topn) at=742.5n
let step_p3 = -((p3_oc - p3_ob) - (p3_ob - p3_oa) * 5.55)
let cross_p3 = -((p3_xc - p3_xb) - (p3_xb - p3_xa) * 5.55)
meas tran p2_oa find v(topp) at=739.5n
meas tran p2_ob find v(topp) at=749.5n
meas tran p2_oc find v(topp) at=805n
meas tran p2_xa find v(topn) at=739.5n
meas tran p2_xb find v(topn) at=749.5n
meas tran p2_xc find v(topn) at=805n
let step_p2 = ((p2_oc - p2_ob) - (p2_ob - p2_oa) * 5.55)
let cross_p2 = ((p2_xc - p2_xb) - (p2_xb - p2_xa) * 5.55)
meas tran p1_oa find v(topp) at=802n
meas tran p1_ob find v(topp) at=812n
meas tran p1_oc find v(topp) at=867.5n
meas tran p1_xa find v(topn) at=802n
meas tran p1_xb find v(topn) at=812n
meas tran p1_xc find v(topn) at=867.5n
let step_p1 = -((p1_oc - p1_ob) - (p1_ob - p1_oa) * 5.55)
let cross_p1 = -((p1_xc - p1_xb) - (p1_xb - p1_xa) * 5.55)
meas tran p0_oa find v(topp) at=864.5n
meas tran p0_ob find v(topp) at=874.5n
meas tran p0_oc find v(topp) at=930n
meas tran p0_xa find v(topn) at=864.5n
meas tran p0_xb find v(topn) at=874.5n
meas tran p0_xc find v(topn) at=930n
let step_p0 = ((p0_oc - p0_ob) - (p0_ob - p0_oa) * 5.55)
let cross_p0 = ((p0_xc - p0_xb) - (p0_xb - p0_xa) * 5.55)
meas tran n6_oa find v(topn) at=927n
meas tran n6_ob find v(topn) at=937n
meas tran n6_oc find v(topn) at=992.5n
meas tran n6_xa find v(topp) at=927n
meas tran n6_xb find v(topp) at=937n
meas tran n6_xc find v(topp) at=992.5n
let step_n6 = ((n6_oc - n6_ob) - (n6_ob - n6_oa) * 5.55)
let cross_n6 = ((n6_xc - n6_xb) - (n6_xb - n6_xa) * 5.55)
meas tran n5_oa find v(topn) at=989.5n
meas tran n5_ob find v(topn) at=999.5n
meas tran n5_oc find v(topn) at=1055n
meas tran n5_xa find v(topp) at=989.5n
meas tran n5_xb find v(topp) at=999.5n
meas tran n5_xc find v(topp) at=1055n
let step_n5 = -((n5_oc - n5_ob) - (n5_ob - n5_oa) * 5.55)
let cross_n5 = -((n5_xc - n5_xb) - (n5_xb - n5_xa) * 5.55)
meas tran n4_oa find v(topn) at=1052n
meas tran n4_ob find v(topn) at=1062n
meas tran n4_oc find v(topn) at=1117.5n
meas tran n4_xa find v(topp) at=1052n
meas tran n4_xb find v(topp) at=1062n
meas tran n4_xc find v(topp) at=1117.5n
let step_n4 = ((n4_oc - n4_ob) - (n4_ob - n4_oa) * 5.55)
let cross_n4 = ((n4_xc - n4_xb) - (n4_xb - n4_xa) * 5.55)
meas tran n3_oa find v(topn) at=1114.5n
meas tran n3_ob find v(topn) at=1124.5n
meas tran n3_oc find v(topn) at=1180n
meas tran n3_xa find v(topp) at=1114.5n
meas tran n3_xb find v(topp) at=1124.5n
meas tran n3_xc find v(topp) at=1180n
let step_n3 = -((n3_oc - n3_ob) - (n3_ob - n3_oa) * 5.55)
let cross_n3 = -((n3_xc - n3_xb) - (n3_xb - n3_xa) * 5.55)
meas tran n2_oa find v(topn) at=1177n
meas tran n2_ob find v(topn) at=1187n
meas tran n2_oc find v(topn) at=1242.5n
meas tran n2_xa find v(topp) at=1177n
meas tran n2_xb find v(topp) at=1187n
meas tran n2_xc find v(topp) at=1242.5n
let step_n2 = ((n2_oc - n2_ob) - (n2_ob - n2_oa) * 5.55)
let cross_n2 = ((n2_xc - n2_xb) - (n2_xb - n2_xa) * 5.55)
meas tran n1_oa find v(topn) at=1239.5n
meas tran n1_ob find v(topn) at=1249.5n
meas tran n1_oc find v(topn) at=1305n
meas tran n1_xa find v(topp) at=1239.5n
meas tran n1_xb find v(topp) at=1249.5n
meas tran n1_xc find v(topp) at=1305n
let step_n1 = -((n1_oc - n1_ob) - (n1_ob - n1_oa) * 5.55)
let cross_n1 = -((n1_xc - n1_xb) - (n1_xb - n1_xa) * 5.55)
meas tran n0_oa find v(topn) at=1302n
meas tran n0_ob find v(topn) at=1312n
meas tran n0_oc find v(topn) at=1367.5n
meas tran n0_xa find v(topp) at=1302n
meas tran n0_xb find v(topp) at=1312n
meas tran n0_xc find v(topp) at=1367.5n
let step_n0 = ((n0_oc - n0_ob) - (n0_ob - n0_oa) * 5.55)
let cross_n0 = ((n0_xc - n0_xb) - (n0_xb - n0_xa) * 5.55)

let unit_p = (64 * step_p6 + 32 * step_p5 + 16 * step_p4 + 8 * step_p3 + 4 * step_p2 + 2 * step_p1 + 1 * step_p0) / 5461
let unit_n = (64 * step_n6 + 32 * step_n5 + 16 * step_n4 + 8 * step_n3 + 4 * step_n2 + 2 * step_n1 + 1 * step_n0) / 5461

let step_error_lsb8 = 0
let step_p6_lsb8 = step_p6 / lsb8
let error_p6_lsb8 = (step_p6 - 64 * unit_p) / lsb8
echo step_p6_lsb8 = $&step_p6_lsb8
echo error_p6_lsb8 = $&error_p6_lsb8
if abs(error_p6_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_p6_lsb8)
end
let step_p5_lsb8 = step_p5 / lsb8
let error_p5_lsb8 = (step_p5 - 32 * unit_p) / lsb8
echo step_p5_lsb8 = $&step_p5_lsb8
echo error_p5_lsb8 = $&error_p5_lsb8
if abs(error_p5_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_p5_lsb8)
end
let step_p4_lsb8 = step_p4 / lsb8
let error_p4_lsb8 = (step_p4 - 16 * unit_p) / lsb8
echo step_p4_lsb8 = $&step_p4_lsb8
echo error_p4_lsb8 = $&error_p4_lsb8
if abs(error_p4_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_p4_lsb8)
end
let step_p3_lsb8 = step_p3 / lsb8
let error_p3_lsb8 = (step_p3 - 8 * unit_p) / lsb8
echo step_p3_lsb8 = $&step_p3_lsb8
echo error_p3_lsb8 = $&error_p3_lsb8
if abs(error_p3_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_p3_lsb8)
end
let step_p2_lsb8 = step_p2 / lsb8
let error_p2_lsb8 = (step_p2 - 4 * unit_p) / lsb8
echo step_p2_lsb8 = $&step_p2_lsb8
echo error_p2_lsb8 = $&error_p2_lsb8
if abs(error_p2_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_p2_lsb8)
end
let step_p1_lsb8 = step_p1 / lsb8
let error_p1_lsb8 = (step_p1 - 2 * unit_p) / lsb8
echo step_p1_lsb8 = $&step_p1_lsb8
echo error_p1_lsb8 = $&error_p1_lsb8
if abs(error_p1_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_p1_lsb8)
end
let step_p0_lsb8 = step_p0 / lsb8
let error_p0_lsb8 = (step_p0 - 1 * unit_p) / lsb8
echo step_p0_lsb8 = $&step_p0_lsb8
echo error_p0_lsb8 = $&error_p0_lsb8
if abs(error_p0_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_p0_lsb8)
end
let step_n6_lsb8 = step_n6 / lsb8
let error_n6_lsb8 = (step_n6 - 64 * unit_n) / lsb8
echo step_n6_lsb8 = $&step_n6_lsb8
echo error_n6_lsb8 = $&error_n6_lsb8
if abs(error_n6_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_n6_lsb8)
end
let step_n5_lsb8 = step_n5 / lsb8
let error_n5_lsb8 = (step_n5 - 32 * unit_n) / lsb8
echo step_n5_lsb8 = $&step_n5_lsb8
echo error_n5_lsb8 = $&error_n5_lsb8
if abs(error_n5_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_n5_lsb8)
end
let step_n4_lsb8 = step_n4 / lsb8
let error_n4_lsb8 = (step_n4 - 16 * unit_n) / lsb8
echo step_n4_lsb8 = $&step_n4_lsb8
echo error_n4_lsb8 = $&error_n4_lsb8
if abs(error_n4_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_n4_lsb8)
end
let step_n3_lsb8 = step_n3 / lsb8
let error_n3_lsb8 = (step_n3 - 8 * unit_n) / lsb8
echo step_n3_lsb8 = $&step_n3_lsb8
echo error_n3_lsb8 = $&error_n3_lsb8
if abs(error_n3_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_n3_lsb8)
end
let step_n2_lsb8 = step_n2 / lsb8
let error_n2_lsb8 = (step_n2 - 4 * unit_n) / lsb8
echo step_n2_lsb8 = $&step_n2_lsb8
echo error_n2_lsb8 = $&error_n2_lsb8
if abs(error_n2_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_n2_lsb8)
end
let step_n1_lsb8 = step_n1 / lsb8
let error_n1_lsb8 = (step_n1 - 2 * unit_n) / lsb8
echo step_n1_lsb8 = $&step_n1_lsb8
echo error_n1_lsb8 = $&error_n1_lsb8
if abs(error_n1_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_n1_lsb8)
end
let step_n0_lsb8 = step_n0 / lsb8
let error_n0_lsb8 = (step_n0 - 1 * unit_n) / lsb8
echo step_n0_lsb8 = $&step_n0_lsb8
echo error_n0_lsb8 = $&error_n0_lsb8
if abs(error_n0_lsb8) > step_error_lsb8
  let step_error_lsb8 = abs(error_n0_lsb8)
end
echo step_error_lsb8 = $&step_error_lsb8

* Each top plate's total in units: the plate's whole capacitance over the
* fitted unit's, which is 128 when Cp equals one unit
let total_p_cu = v(vref_src)[0] / unit_p
let total_n_cu = v(vref_src)[0] / unit_n
echo total_p_cu = $&total_p_cu
echo total_n_cu = $&total_n_cu

* ---- coupling ----------------------------------------------------------------
* A bottom plate that moves shifts the other side's top plate by its coupling
* over that plate's whole capacitance; in units, that is the shift over the
* other side's unit step.
let coupling_cu = 0
let coupling_p6_cu = abs(cross_p6) / unit_n
if coupling_p6_cu > coupling_cu
  let coupling_cu = coupling_p6_cu
end
let coupling_p5_cu = abs(cross_p5) / unit_n
if coupling_p5_cu > coupling_cu
  let coupling_cu = coupling_p5_cu
end
let coupling_p4_cu = abs(cross_p4) / unit_n
if coupling_p4_cu > coupling_cu
  let coupling_cu = coupling_p4_cu
end
let coupling_p3_cu = abs(cross_p3) / unit_n
if coupling_p3_cu > coupling_cu
  let coupling_cu = coupling_p3_cu
end
let coupling_p2_cu = abs(cross_p2) / unit_n
if coupling_p2_cu > coupling_cu
  let coupling_cu = coupling_p2_cu
end
let coupling_p1_cu = abs(cross_p1) / unit_n
if coupling_p1_cu > coupling_cu
  let coupling_cu = coupling_p1_cu
end
let coupling_p0_cu = abs(cross_p0) / unit_n
if coupling_p0_cu > coupling_cu
  let coupling_cu = coupling_p0_cu
end
let coupling_n6_cu = abs(cross_n6) / unit_p
if coupling_n6_cu > coupling_cu
  let coupling_cu = coupling_n6_cu
end
let coupling_n5_cu = abs(cross_n5) / unit_p
if coupling_n5_cu > coupling_cu
  let coupling_cu = coupling_n5_cu
end
let coupling_n4_cu = abs(cross_n4) / unit_p
if coupling_n4_cu > coupling_cu
  let coupling_cu = coupling_n4_cu
end
let coupling_n3_cu = abs(cross_n3) / unit_p
if coupling_n3_cu > coupling_cu
  let coupling_cu = coupling_n3_cu
end
let coupling_n2_cu = abs(cross_n2) / unit_p
if coupling_n2_cu > coupling_cu
  let coupling_cu = coupling_n2_cu
end
let coupling_n1_cu = abs(cross_n1) / unit_p
if coupling_n1_cu > coupling_cu
  let coupling_cu = coupling_n1_cu
end
let coupling_n0_cu = abs(cross_n0) / unit_p
if coupling_n0_cu > coupling_cu
  let coupling_cu = coupling_n0_cu
end
echo coupling_cu = $&coupling_cu

* ---- bit 6 settling ----------------------------------------------------------
* The last time the top plate is outside 0.1 LSB8 of its final value, counted
* from the driver input's edge.
let t_edge = 0
let half_vdd = v(vdd_src)[0] / 2
meas tran t_edge when v(ap6)=$&half_vdd fall=1 from=430n
let error = abs(v(topp) - top_final)
let outside = (error gt 0.1 * lsb8) * (time lt 500n) * time
let t_last = vecmax(outside)
if t_edge > 437n
  let settle_ns = (t_last - t_edge) * 1e9
  echo settle_ns = $&settle_ns
else
  echo error: bit 6 driver input edge not found
end
.endc

.end
