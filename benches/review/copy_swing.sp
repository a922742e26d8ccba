* ==============================================================================
* copy_swing.sp    copy DAC currents at the x1 peaks, 0.8 FS
* ==============================================================================

.include corner.spice
.include ../../cells/integ1.spice
.include ../../cells/dac_bias.spice
.include ../../cells/bias.spice

* x1 per side at 0.8 FS, ff_hot: 0.52 to 1.47 V
.param x1_peak = 0.48

* ------------------------------------------------------------------------------
* Supplies, references and speed
* ------------------------------------------------------------------------------

vdd     vdd      0     {vdd}
vss     vss      0     0
vcm     vcm      0     {vcm}
vref    vref     0     {vref}
vslow   slow_src 0     0
rslow   slow_src slow  1k

* ------------------------------------------------------------------------------
* Master bias and DAC reference, servo joined to its gate net
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 vdd ib_gm vdd ib_servo bias
xservo  vdd   vss   ib_servo vref sg sg ng pg dac_bias

* Start the bias core near its running point. From a zero start the
* operating point of the whole bench does not converge at ss_cold.
.nodeset v(xbias.pg)={vdd-0.75} v(xbias.nd)=0.6

* ------------------------------------------------------------------------------
* Input at 0.8 FS and held decision
* ------------------------------------------------------------------------------

vinp    inp_src  0     {vcm+0.36}
vinn    inn_src  0     {vcm-0.36}
rsrcp   inp_src  inp   1k
rsrcn   inn_src  inn   1k

vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Device under test, x1 held at its peaks
* ------------------------------------------------------------------------------

* OTA1's output is left open: x1 is forced, and only the cells that drive
* x1 matter here.
xint    vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm o1p o1n x1p x1n integ1
vx1p    x1p   0     {vcm+x1_peak}
vx1n    x1n   0     {vcm-x1_peak}

.control
set num_threads=1
let pass = 1
let worst_pct = 0
let vdd_v = 0
let vcm_v = 0
let peak_v = 0
let x1p_v = 0
let x1n_v = 0
let peak_mv = 0

op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let peak_v = v(x1p) - v(vcm)

* ------------------------------------------------------------------------------
* Both x1 polarities, both decisions
* ------------------------------------------------------------------------------

foreach polarity 1 -1
  let x1p_v = vcm_v + $polarity * peak_v
  let x1n_v = vcm_v - $polarity * peak_v
  alter vx1p dc = $&x1p_v
  alter vx1n dc = $&x1n_v

  foreach state 0 1
    if $state = 0
      alter vdps dc = 0
      alter vdns dc = $&vdd_v
    else
      alter vdps dc = $&vdd_v
      alter vdns dc = 0
    end
    op

    * nominal from the reference leg
    let unit = @m.xservo.xpref.xm1.msky130_fd_pr__pfet_01v8_lvt[id] / 2

    * dp low steers the copy source to x1n, dp high to x1p
    let err_n = 1e9
    let err_p = 1e9
    let into_x1n = @m.xint.xdacc.xswa.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xint.xdacc.xsinka.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let into_x1p = @m.xint.xdacc.xswb.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xint.xdacc.xsinkb.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    if $state = 0
      let err_n = 100 * abs(into_x1n / unit - 1)
      let err_p = 100 * abs(into_x1p / unit + 1)
    else
      let err_n = 100 * abs(into_x1n / unit + 1)
      let err_p = 100 * abs(into_x1p / unit - 1)
    end
    let err = err_p
    if err_n > err
      let err = err_n
    end
    if $polarity = 1
      set case = x1p_high_dp$state
    else
      set case = x1p_low_dp$state
    end
    echo "copy_err_pct_$case = $&err"
    if err > worst_pct
      let worst_pct = err
    end
  end
end

let peak_mv = 1000 * peak_v
echo "x1_peak_mv = $&peak_mv"
echo "copy_err_pct = $&worst_pct"
if worst_pct > 5
  let pass = 0
end
echo "pass = $&pass"
.endc
.end
