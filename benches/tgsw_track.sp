tgsw_track: sampling switch tracking onto the top plate at mid-rail
* ------------------------------------------------------------------------------
* tgsw_track.sp  sampling switch tracking error
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9

* ---- supplies ----------------------------------------------------------------
vvdd    vdd_src  0        {vdd}
rvdd    vdd_src  vdd      1

* VREF drives nothing here and only sets LSB8
vvref   vref_src 0        {vref}

* ---- inputs ------------------------------------------------------------------
* Each side holds its previous sample (0.95 V on P, 0.05 V on N) until 60 ns,
* then moves to mid-rail, where both gate devices are weakest.
vinp    vinp_src 0        pwl(0 0.95 60n 0.95 61n 0.5)
vinn    vinn_src 0        pwl(0 0.05 60n 0.05 61n 0.5)
rinp    vinp_src vinp     1k
rinn    vinn_src vinn     1k

* ---- sampling clock ----------------------------------------------------------
* SAMP is high at t = 0 for the operating point, low from 50 ns to hold the old
* sample, high for five periods from 62.5 ns, and falls at 375 ns. The switch
* gates are driven as in sar_analog, buf_4 for S and inv_4 from S for SB.
vsamp   samp_src 0        pwl(0 {vdd} 50n {vdd} 51n 0 62.5n 0 63.5n {vdd} 375n {vdd} 376n 0)
rsamp   samp_src samp_in  50
xbufs   s        samp_in  vdd 0  sg13g2_buf_4
xinvs   sb       s        vdd 0  sg13g2_inv_4

* ---- switches ----------------------------------------------------------------
xswp    vinp     topp     s sb vdd 0  sar_tgsw
xswn    vinn     topn     s sb vdd 0  sar_tgsw

* ---- top plates --------------------------------------------------------------
* One side of sar_cdac as drawn, 128 Cu of 6.6 um cap_cmim with the bottom
* plates held, and the rest of the plate's load beside them. The wiring is the
* Magic extraction of layout/sar_cdac.tcl (signoff extract signoff/sar_cdac.toml
* sar_cdac), 55.7 fF to VSS and substrate plus 41.5 fF to the held bottom
* plates. The comparator input (7.5 fF extracted) and its n-well (9 fF, in
* sar_analog.spice) follow. The switch brings its own capacitance.
xarrayp topp     0        cap_cmim w=6.6u l=6.6u m=128
xarrayn topn     0        cap_cmim w=6.6u l=6.6u m=128
xwirep  topp     0        cparasitic c=97.2f
xwiren  topn     0        cparasitic c=97.2f
xcompp  topp     0        cparasitic c=16.5f
xcompn  topn     0        cparasitic c=16.5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(s) v(vinp_src) v(vinn_src) v(vref_src) v(vdd_src)
tran 0.05n 400n 0 0.2n

* ---- tracking window ---------------------------------------------------------
* The error is read 0.5 ns before S falls through 90 % of the supply, so that
* no gate edge has reached the plate yet. The held error 15 ns after S has
* fallen adds the pedestal of both devices and is printed beside it.
let lsb8 = 2 * v(vref_src)[0] / 256
let half_vdd = v(vdd_src)[0] / 2
let high_vdd = 0.9 * v(vdd_src)[0]
let t_close = 0
let t_open = 0
let t_edge = 0
meas tran t_close when v(s)=$&half_vdd rise=1 from=55n
meas tran t_open when v(s)=$&half_vdd fall=1 from=300n
meas tran t_edge when v(s)=$&high_vdd fall=1 from=300n

if (t_close > 60n) and (t_edge > 370n) and (t_open > t_edge)
  let track_ns = (t_open - t_close) * 1e9
  let t_end = t_edge - 0.5n
  let t_held = t_open + 15n
  echo track_ns = $&track_ns

* ---- tracking error ----------------------------------------------------------
  meas tran top_p find v(topp) at=$&t_end
  meas tran top_n find v(topn) at=$&t_end
  meas tran in_p find v(vinp_src) at=$&t_end
  meas tran in_n find v(vinn_src) at=$&t_end
  let error_p = abs(top_p - in_p) / lsb8
  let error_n = abs(top_n - in_n) / lsb8
  let track_error_lsb8 = max(error_p, error_n)
  echo track_error_p_lsb8 = $&error_p
  echo track_error_n_lsb8 = $&error_n
  echo track_error_lsb8 = $&track_error_lsb8

* ---- held sample -------------------------------------------------------------
  meas tran held_p find v(topp) at=$&t_held
  meas tran held_n find v(topn) at=$&t_held
  let held_p_lsb8 = (held_p - in_p) / lsb8
  let held_n_lsb8 = (held_n - in_n) / lsb8
  echo held_error_p_lsb8 = $&held_p_lsb8
  echo held_error_n_lsb8 = $&held_n_lsb8
else
  echo error: S edges not found
end
.endc

.end
