cdac_block: MSB step of the CDAC alone, top plates loaded as in the converter
* ------------------------------------------------------------------------------
* cdac_block.sp  CDAC MSB gain error on its own
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.9

* ---- supplies ----------------------------------------------------------------
vvref   vref_src 0        {vref}

* ---- top-plate loads ---------------------------------------------------------
* What the converter hangs on each top plate: the off switch sar_tgsw
* (16.0 fF, .ac at tt on its extraction), the comparator's extracted input
* (7.5 fF, cdac bench at tt) and its input n-wells (9 fF, left out of the
* kit's extraction).
xloadp  topp 0  cparasitic C=32.5f
xloadn  topn 0  cparasitic C=32.5f

* The top plates start at mid-rail through 1 GOhm, so the operating point is
* defined while the 5 ns step sees no leak (tau near 5 ms).
vcm     cm  0  0.45
rbiasp  cm  topp  1G
rbiasn  cm  topn  1G

* ---- bottom plates -----------------------------------------------------------
* Every plate rests on VSS; BP6 and then BN6 rise to VREF through 50 Ohm with
* 0.2 ns edges.
vmsbp   msbp_src 0  pwl(0 0 10n 0 10.2n {vref})
vmsbn   msbn_src 0  pwl(0 0 30n 0 30.2n {vref})
rmsbp   msbp_src bp6  50
rmsbn   msbn_src bn6  50
vlow    low_src  0  0
rlow5p  low_src  bp5  50
rlow4p  low_src  bp4  50
rlow3p  low_src  bp3  50
rlow2p  low_src  bp2  50
rlow1p  low_src  bp1  50
rlow0p  low_src  bp0  50
rlow5n  low_src  bn5  50
rlow4n  low_src  bn4  50
rlow3n  low_src  bn3  50
rlow2n  low_src  bn2  50
rlow1n  low_src  bn1  50
rlow0n  low_src  bn0  50

xdac    topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0  sar_cdac

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(vref_src)
tran 0.01n 50n 0 0.05n

* ---- MSB steps ---------------------------------------------------------------
let ideal = v(vref_src)[0] * 64 / 128
meas tran p_before find v(topp) at=9n
meas tran p_after  find v(topp) at=29n
meas tran n_before find v(topn) at=29n
meas tran n_after  find v(topn) at=49n
let gain_p_pct = ((p_after - p_before) / ideal - 1) * 100
let gain_n_pct = ((n_after - n_before) / ideal - 1) * 100
let gain_error_pct = gain_p_pct
if abs(gain_n_pct) > abs(gain_p_pct)
  let gain_error_pct = gain_n_pct
end
echo gain_p_pct = $&gain_p_pct
echo gain_n_pct = $&gain_n_pct
echo gain_error_pct = $&gain_error_pct
.endc

.end
