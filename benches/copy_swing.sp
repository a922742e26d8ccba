* ==============================================================================
* copy_swing.sp    copy DAC currents at the x1 peaks, 0.8 FS
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice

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

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xservo  vdd   vss   ib_servo vref sg sg ng pg dac_bias

* OTA2 and comparator bias into diodes like their own
xld2    ib_ota2 ib_ota2 vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld4    ib_comp ib_comp vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start the bias core, the DAC gates and the conveyors near their running
* point, so that the operating point converges by itself at every corner.
.nodeset v(xbias.pg)={vdd-0.6} v(xbias.nd)=0.63
.nodeset v(sg)={vdd-1.0} v(ng)=0.93
.nodeset v(xint.pgc)={vdd-0.6} v(xint.ngc)=0.67 v(xint.pcb)={vdd-0.77}
.nodeset v(xint.xgm.xcore.xconvp.x)={vcm} v(xint.xgm.xcore.xconvn.x)={vcm}
.nodeset v(xint.xgm.mp)={vcm} v(xint.xgm.mn)={vcm}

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
vx1p    x1p   0     {vcm}
vx1n    x1n   0     {vcm}

* ------------------------------------------------------------------------------
* Kit resistor values at the corner
* ------------------------------------------------------------------------------

* R_in, and the copy and Miller cells' degenerations in their drawn pieces,
* each with 1 V across a copy
vrin    rin_top  0     1
xrin    rin_top  0     vss  res_rin
vrp     rp_top   0     1
xrp     rp_top   0     vss  res_dac_copy_p
vrn     rn_top   0     1
xrn     rn_top   0     vss  res_dac_copy_n
vrpx    rpx_top  0     1
xrpx    rpx_top  0     vss  res_dac_miller_p
vrnx    rnx_top  0     1
xrnx    rnx_top  0     vss  res_dac_miller_n

* one C1 unit, read by a 1 kHz AC run at its far plate
vcu     cu_top   0     0 ac 1
xcu     cu_top   cu_bot  sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
vcb     cu_bot   0     0

.control
set num_threads=1
let vdd_v = 0
let vcm_v = 0
let peak_v = 0
let x1p_v = 0
let x1n_v = 0
let rin = 0
let rp = 0
let rn = 0
let rpx = 0
let rnx = 0
let c1 = 0

* The x1 swing scales with 1 / (R_in C1). The largest swing per side in
* the running loop is 0.41 V at tt (+0.5 FS; 0.8 FS swings less), so the
* cells are held at 0.5 V scaled by the corner's R_in C1 against the
* typical 499.2 kOhm times 1.950 pF.
let x1_peak_typical = 0.5
let rc_typical      = 0.9735e-6

ac lin 1 1k 1k
let c1 = abs(imag(i(vcb))) / (2 * pi * 1k)

op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let rin = 1 / abs(i(vrin))
let rp = 1 / abs(i(vrp))
let rn = 1 / abs(i(vrn))
let rpx = 1 / abs(i(vrpx))
let rnx = 1 / abs(i(vrnx))
let peak_v = x1_peak_typical * rc_typical / (rin * c1)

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

    * Currents from the degeneration drops. The reference leg carries
    * 2 I_DAC through R_in.
    let unit = v(xservo.ref) / (2 * rin)
    let source = (v(vdd) - v(xint.xdacc.xsource.s)) / rp
    let sink_a = v(xint.xdacc.xsinka.s) / rn
    let sink_b = v(xint.xdacc.xsinkb.s) / rn

    * dp low steers the copy source to outa (x1n), dp high to outb (x1p)
    if $state = 0
      let into_x1n = source - sink_a
      let into_x1p = -sink_b
      let vds = v(xint.xdacc.ca) - v(x1n)
    else
      let into_x1n = -sink_a
      let into_x1p = source - sink_b
      let vds = v(xint.xdacc.cb) - v(x1p)
    end
    let err_n = 100 * abs(abs(into_x1n) / unit - 1)
    let err_p = 100 * abs(abs(into_x1p) / unit - 1)
    let err = err_p
    if err_n > err
      let err = err_n
    end

    * Miller copy cell, 0.23 of the DAC current in fast speed
    let source_x = (v(xint.xdacx.vx) - v(xint.xdacx.s)) / rpx
    let sink_xa = (v(xint.xdacx.sa) - v(xint.xdacx.nx)) / rnx
    let sink_xb = (v(xint.xdacx.sb) - v(xint.xdacx.nx)) / rnx
    if $state = 0
      let into_x1n = source_x - sink_xa
      let into_x1p = -sink_xb
    else
      let into_x1n = -sink_xa
      let into_x1p = source_x - sink_xb
    end
    let err_x = 100 * abs(abs(into_x1n) / (0.23 * unit) - 1)
    if 100 * abs(abs(into_x1p) / (0.23 * unit) - 1) > err_x
      let err_x = 100 * abs(abs(into_x1p) / (0.23 * unit) - 1)
    end
    let source_vds = v(xint.xdacc.xsource.s) - v(xint.xdacc.tail)
    if source_vds < vds
      let vds = source_vds
    end
    let vds_mv = 1000 * vds

    if $polarity = 1
      set case = x1p_high_dp$state
    else
      set case = x1p_low_dp$state
    end
    echo "copy_err_pct_$case = $&err"
    echo "copy_least_vds_mv_$case = $&vds_mv"
    echo "miller_copy_err_pct_$case = $&err_x"
  end
end

let peak_mv = 1000 * peak_v
echo "x1_peak_mv = $&peak_mv"
.endc
.end
