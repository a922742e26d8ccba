* ==============================================================================
* copy_swing.sp    copy DAC currents at the x1 peaks, 0.8 FS
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice

* The x1 peak per side at 0.8 FS is largest at ff_hot (0.52 to 1.47 V), and
* every corner is held to it, since the copy cells must also fit at 1.62 V.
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

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xservo  vdd   vss   ib_servo vref sg sg ng pg dac_bias

* OTA2 and comparator bias into diodes like their own
xld2    ib_ota2 ib_ota2 vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld4    ib_comp ib_comp vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* ------------------------------------------------------------------------------
* Kit resistor values at the corner
* ------------------------------------------------------------------------------

* R_in, and the copy cell's P and N degeneration, each with 1 V across a copy
vrin    rin_top  0     1
xrin    rin_top  0     vss  sky130_fd_pr__res_high_po w={rin_w} l={rin_l}
vrp     rp_top   0     1
xrp     rp_top   0     vss  sky130_fd_pr__res_high_po w=0.35 l={dac_copy_pdeg_l}
vrn     rn_top   0     1
xrn     rn_top   0     vss  sky130_fd_pr__res_high_po w=0.35 l={dac_copy_ndeg_l}

.control
set num_threads=1
let worst_pct = 1e9
let least_vds_mv = 1e9
let vdd_v = 0
let vcm_v = 0
let peak_v = 0
let x1p_v = 0
let x1n_v = 0
let rin = 0
let rp = 0
let rn = 0

op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let peak_v = v(x1p) - v(vcm)
let rin = 1 / abs(i(vrin))
let rp = 1 / abs(i(vrp))
let rn = 1 / abs(i(vrn))
let worst_pct = 0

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
    if err > worst_pct
      let worst_pct = err
    end
    if vds_mv < least_vds_mv
      let least_vds_mv = vds_mv
    end
  end
end

let peak_mv = 1000 * peak_v
echo "x1_peak_mv = $&peak_mv"
echo "copy_least_vds_mv = $&least_vds_mv"
echo "copy_err_pct = $&worst_pct"
.endc
.end
