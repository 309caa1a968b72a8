* comp_noise: sar_comp input noise, a .noise estimate at the integration-phase operating point, every trim setting
* ------------------------------------------------------------------------------
* comp_noise.sp  comparator input noise estimate and trim rule
* ------------------------------------------------------------------------------
* ngspice devices are silent in transient, so the noise is estimated from .noise.
* A transient finds the integration phase, from the X nodes leaving VDD to the
* outputs leaving it. The cell is then held at the operating point of its middle,
* and the output noise of the X nodes is referred to the pair gates and integrated
* from 1 MHz to 1/(2 t_int), the noise bandwidth of an integrator that runs for
* t_int. The input RC in front of each pair gate is a low-pass for noise and signal
* alike, but a static input reaches the gate whole, so referring the noise to the
* outer input would divide out that filter and overstate the noise.

.param vdd=1.2 vref=0.9
.param vcm=0.651 vdiff=0 dvdd=0
.param tr2=0 tr1=0 tr0=0
.param rhold=1e12 vxhold=0 vohold=0 vtailhold=0 clkhigh=1
* The eight settings, then the chosen one at -20, 25 and 85 C. A bench that
* needs only the trim rule's choice sets temperature_runs=0 after this line.
.param temperature_runs=1
.csparam runs={8+3*temperature_runs}
* One trim setting (0 to 7) alone, with no temperature runs and no choice, for a
* bench that runs the settings side by side.
.param trim_setting=-1
.csparam pick={trim_setting}

* ---- supply and clock ----------------------------------------------------------
vsup    vsup    0       {vdd+dvdd}
rsup    vsup    vdd     1
vclk    clks    0       dc {clkhigh*vdd} pulse({clkhigh*vdd} 0 3n 0.2n 0.2n 100n 200n)
rclk    clks    clkd    50
xbclk   clkc    clkd    vdd 0   sg13g2_buf_1

* ---- trim setting --------------------------------------------------------------
vtr2    tr2s    0       {tr2*(vdd+dvdd)}
vtr1    tr1s    0       {tr1*(vdd+dvdd)}
vtr0    tr0s    0       {tr0*(vdd+dvdd)}
rtr2    tr2s    ntrim2  1k
rtr1    tr1s    ntrim1  1k
rtr0    tr0s    ntrim0  1k

* ---- inputs on the CDAC top plates ---------------------------------------------
* The source resistors are noiseless, because their kT/C is frozen on the top
* plates at sampling and is no part of the comparator noise.
vinp    inps    0       {vcm+vdiff/2}
vinn    inns    0       {vcm-vdiff/2}
rinp    inps    topp    1k      noisy=0
rinn    inns    topn    1k      noisy=0
xcp     topp    0       cap_cmim w=36.5u l=36.5u m=1
xcn     topn    0       cap_cmim w=36.5u l=36.5u m=1
vnoise  topp    inp     dc 0 ac 1
vnref   topn    inn     dc 0

* ---- comparator and its loads --------------------------------------------------
xdut    clkc ntrim2 ntrim1 ntrim0 inp inn q qb vdd 0 sar_comp
xlq     qo      q       vdd     0       sg13g2_buf_1
xlqb    qbo     qb      vdd     0       sg13g2_buf_1


* ---- integration-phase hold ------------------------------------------------------
* Open (1 TOhm) in the transient. For .noise the inductors pin the X nodes, the
* outputs and the tail at their mid-integration values and leave them free above
* a few MHz. The 1 pF at each inductor's far end gives that node a capacitance
* of its own: with only 1 TOhm and 1 H on it, the transient fails on a time step
* below 1e-22 s (seen on the extracted netlist at tt). In .noise the 1 mOhm hold
* shorts it, and in the transient it lies behind 1 H, a 6 GOhm reactance at 1 GHz.
vhxa    hxa     0       {vxhold}
rhxa    hxa     lxa     {rhold} noisy=0
lhxa    lxa     xdut.xa 1
chxa    lxa     0       1p
vhxb    hxb     0       {vxhold}
rhxb    hxb     lxb     {rhold} noisy=0
lhxb    lxb     xdut.xb 1
chxb    lxb     0       1p
vhoa    hoa     0       {vohold}
rhoa    hoa     loa     {rhold} noisy=0
lhoa    loa     xdut.outa 1
choa    loa     0       1p
vhob    hob     0       {vohold}
rhob    hob     lob     {rhold} noisy=0
lhob    lob     xdut.outb 1
chob    lob     0       1p
vhtl    htl     0       {vtailhold}
rhtl    htl     ltl     {rhold} noisy=0
lhtl    ltl     xdut.tail 1
chtl    ltl     0       1p

* The SR latch is bistable, so the held operating point needs a hint.
.nodeset v(q)=0 v(qb)=1.2

.control
set num_threads=1
save clkc xdut.xa xdut.xb xdut.outa xdut.outb xdut.tail
let lsb8 = 0.9/128
let target = 0.39
let chosen = 0
let chosen_noise = 1
let failed = 0
let setting = 0
let last_run = runs - 1
if pick ge 0
  let setting = pick
  let last_run = pick
end
while setting le last_run
  if setting < 8
    let code = setting
  else
    let code = chosen
    let celsius = -20*(setting = 8) + 25*(setting = 9) + 85*(setting = 10)
  end
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  alterparam tr2 = $&bit2
  alterparam tr1 = $&bit1
  alterparam tr0 = $&bit0

  * integration phase
  alterparam rhold = 1e12
  alterparam clkhigh = 1
  reset
  if setting > 7
    option temp = $&celsius
  end
  tran 5p 25n
  let vd = v(vdd)[0]
  let xavg = (v(xdut.xa)+v(xdut.xb))/2
  let oavg = (v(xdut.outa)+v(xdut.outb))/2
  let x_start = vd - 0.02
  let o_end = vd - 0.05
  meas tran t_start when xavg=$&x_start fall=1
  meas tran t_end when oavg=$&o_end fall=1
  let t_mid = (t_start+t_end)/2
  meas tran x_mid find xavg at=$&t_mid
  meas tran o_mid find oavg at=$&t_mid
  meas tran tail_mid find v(xdut.tail) at=$&t_mid
  let t_int = t_end - t_start
  let f_stop = 1/(2*t_int)
  set f_stop = "$&f_stop"
  set t_int = "$&t_int"
  set x_mid = "$&x_mid"
  set o_mid = "$&o_mid"
  set tail_mid = "$&tail_mid"

  * held operating point
  alterparam rhold = 1e-3
  alterparam clkhigh = 0
  alterparam vxhold = $x_mid
  alterparam vohold = $o_mid
  alterparam vtailhold = $tail_mid
  reset
  if setting > 7
    option temp = $&celsius
  end
  noise v(xdut.xb,xdut.xa) vnoise dec 40 1meg $f_stop
  ac dec 40 1meg $f_stop
  let out_density = mag(noise1.onoise_spectrum)
  let frequency_hz = mag(noise1.frequency)
  let gate_gain = mag(v(xdut.xb)-v(xdut.xa))/mag(v(xdut.ga)-v(xdut.gb))
  let density = (out_density/gate_gain)^2
  let n = length(frequency_hz)
  let area = (density[0,n-2]+density[1,n-1])/2*(frequency_hz[1,n-1]-frequency_hz[0,n-2])
  let noise_now = sqrt(mean(area)*(n-1))/lsb8
  set noise_now = "$&noise_now"
  setplot const
  destroy all
  let t_int_ns = $t_int*1e9
  if setting < 8
    echo noise_setting_$&setting = $noise_now
    echo t_int_ns_$&setting = $&t_int_ns
    if abs($noise_now - target) < abs(chosen_noise - target)
      let chosen = setting
      let chosen_noise = $noise_now
    end
  else
    if setting = 8
      echo noise_cold = $noise_now
    end
    if setting = 9
      echo noise_room = $noise_now
    end
    if setting = 10
      echo noise_hot = $noise_now
    end
  end
  let setting = setting + 1
end

* ---- report --------------------------------------------------------------------
* The trim rule keeps the setting whose noise lies nearest 0.39 LSB8.
if pick lt 0
  let noise_lsb8 = chosen_noise
  let setting_chosen = chosen
  print setting_chosen
  print noise_lsb8
end
.endc

.end
