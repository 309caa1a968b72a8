cdac: MSB step over VREF/2, bit 6 settling and top-plate tracking
* ------------------------------------------------------------------------------
* cdac.sp  CDAC MSB step, settling and tracking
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
* 5, 3 and 1 low with the plate on VREF) until P bit 6 falls at the first CLK
* edge after sampling and its plate rises to VREF.
vmsb    msb_src  0        pwl(0 {vdd} 437.5n {vdd} 438.5n 0)
rmsb    msb_src  msb_in   50
vhigh   high_src 0        {vdd}
rhigh   high_src high_in  50
vlow    low_src  0        0
rlow    low_src  low_in   50

xbp6    ap6      msb_in   vdd 0  sg13g2_buf_1
xbp5    ap5      low_in   vdd 0  sg13g2_buf_1
xbp4    ap4      high_in  vdd 0  sg13g2_buf_1
xbp3    ap3      low_in   vdd 0  sg13g2_buf_1
xbp2    ap2      high_in  vdd 0  sg13g2_buf_1
xbp1    ap1      low_in   vdd 0  sg13g2_buf_1
xbp0    ap0      high_in  vdd 0  sg13g2_buf_1
xbn6    an6      high_in  vdd 0  sg13g2_buf_1
xbn5    an5      low_in   vdd 0  sg13g2_buf_1
xbn4    an4      high_in  vdd 0  sg13g2_buf_1
xbn3    an3      low_in   vdd 0  sg13g2_buf_1
xbn2    an2      high_in  vdd 0  sg13g2_buf_1
xbn1    an1      low_in   vdd 0  sg13g2_buf_1
xbn0    an0      high_in  vdd 0  sg13g2_buf_1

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
tran 0.05n 500n 0 0.1n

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

* ---- bit 6 settling ----------------------------------------------------------
* The last time the top plate is outside 0.1 LSB8 of its final value, counted
* from the driver input's edge.
let t_edge = 0
let half_vdd = v(vdd_src)[0] / 2
meas tran t_edge when v(ap6)=$&half_vdd fall=1 from=430n
let error = abs(v(topp) - top_final)
let outside = (error gt 0.1 * lsb8) * time
let t_last = vecmax(outside)
if t_edge > 437n
  let settle_ns = (t_last - t_edge) * 1e9
  echo settle_ns = $&settle_ns
else
  echo error: bit 6 driver input edge not found
end
.endc

.end
