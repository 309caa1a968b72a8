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
* less the drift of the 10 ns before the edge carried over the same time, and
* signed by its plate's direction (bits 6, 4, 2 and 0 rise). The moves are P
* bits 6 to 0, then N bits 6 to 0. The unit step of a side is the least squares
* fit of its seven steps to 1, 2, ... 64 units, so the gain error stays with
* gain_error_pct and each bit's error from binary is what remains.
let steps = vector(14)
let crosses = vector(14)
let move = 0
while move < 14
  let bit = 6 - move + 7*(move gt 6)
  let direction = 1 - 2*(bit - 2*floor(bit/2))
  let t_edge = 437.5n*(move eq 0) + (562.5n + (move - 1)*62.5n)*(move gt 0)
  let t_a = t_edge - 10.5n
  let t_b = t_edge - 0.5n
  let t_c = t_edge + 55n
  if move < 7
    meas tran own_a find v(topp) at=$&t_a
    meas tran own_b find v(topp) at=$&t_b
    meas tran own_c find v(topp) at=$&t_c
    meas tran other_a find v(topn) at=$&t_a
    meas tran other_b find v(topn) at=$&t_b
    meas tran other_c find v(topn) at=$&t_c
  else
    meas tran own_a find v(topn) at=$&t_a
    meas tran own_b find v(topn) at=$&t_b
    meas tran own_c find v(topn) at=$&t_c
    meas tran other_a find v(topp) at=$&t_a
    meas tran other_b find v(topp) at=$&t_b
    meas tran other_c find v(topp) at=$&t_c
  end
  let steps[move] = direction*((own_c - own_b) - (own_b - own_a)*5.55)
  let crosses[move] = direction*((other_c - other_b) - (other_b - other_a)*5.55)
  let move = move + 1
end

let unit_p = 0
let unit_n = 0
let move = 0
while move < 7
  let weight = 2^(6 - move)
  let unit_p = unit_p + weight*steps[move]/5461
  let unit_n = unit_n + weight*steps[move + 7]/5461
  let move = move + 1
end

* A bottom plate that moves shifts the other side's top plate by its coupling
* over that plate's whole capacitance; in units, that is the shift over the
* other side's unit step.
let step_error_lsb8 = 0
let coupling_cu = 0
let move = 0
while move < 14
  let bit = 6 - move + 7*(move gt 6)
  if move < 7
    set side = p
    let unit = unit_p
    let other_unit = unit_n
  else
    set side = n
    let unit = unit_n
    let other_unit = unit_p
  end
  let step_lsb8 = steps[move]/lsb8
  let error_lsb8 = (steps[move] - 2^bit*unit)/lsb8
  echo step_lsb8_$side$&bit = $&step_lsb8
  echo error_lsb8_$side$&bit = $&error_lsb8
  let step_error_lsb8 = max(step_error_lsb8, abs(error_lsb8))
  let coupling_cu = max(coupling_cu, abs(crosses[move])/other_unit)
  let move = move + 1
end
echo step_error_lsb8 = $&step_error_lsb8
echo coupling_cu = $&coupling_cu

* Each top plate's total in units: the plate's whole capacitance over the
* fitted unit's, which is 128 when Cp equals one unit
let total_p_cu = v(vref_src)[0] / unit_p
let total_n_cu = v(vref_src)[0] / unit_n
echo total_p_cu = $&total_p_cu
echo total_n_cu = $&total_n_cu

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
