* ==============================================================================
* dac_op.sp    DAC servo headroom and cell currents at the operating point
* ==============================================================================

.include corner.spice
.include ../../cells/integ1.spice
.include ../../cells/dac_bias.spice
.include ../../cells/bias.spice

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
* Held decision
* ------------------------------------------------------------------------------

vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Input with DC servo
* ------------------------------------------------------------------------------

* The servo sets the input that balances the held DAC, so that the summing
* nodes and x1 sit near vcm as in the running loop. I_DAC R_in is vref / 2
* by design, so that level is fed forward and the servo only trims it.
exd     xd       0     x1p x1n 0.5
gsv     0        xs    xd 0 1m
rsv     xs       0     1g
csv     xs       0     1k
vffp    ffp      vcm   {-vref/2}
vffn    ffn      vcm   {vref/2}
einp    inp_src  ffp   xs 0 1
einn    inn_src  ffn   xs 0 -1
rsrcp   inp_src  inp   1k
rsrcn   inn_src  inn   1k

* ------------------------------------------------------------------------------
* Device under test and next stage
* ------------------------------------------------------------------------------

xint    vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm x1p x1n x1p x1n integ1

* R2 of integ2 into its virtual ground
xr2p    x1p   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}
xr2n    x1n   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}

.control
set num_threads=1
let pass = 1
let headroom_mv = 1e6
let main_pct = 0
let copy_pct = 0
let vdd_v = 0
let high_v = 0
let low_v = 0

* ------------------------------------------------------------------------------
* Both decisions
* ------------------------------------------------------------------------------

op
let vdd_v = v(vdd)
let high_v = v(vref) / 2
let low_v = -v(vref) / 2

foreach state 0 1
  if $state = 0
    alter vdps dc = 0
    alter vdns dc = $&vdd_v
    alter vffp dc = $&low_v
    alter vffn dc = $&high_v
  else
    alter vdps dc = $&vdd_v
    alter vdns dc = 0
    alter vffp dc = $&high_v
    alter vffn dc = $&low_v
  end
  op

  * servo output
  let so_room = -1
  let so_room = 1000 * v(sg)
  if 1000 * (v(vdd) - v(sg)) < so_room
    let so_room = 1000 * (v(vdd) - v(sg))
  end
  if so_room < headroom_mv
    let headroom_mv = so_room
  end
  echo "servo_so_v_dp$state = $&v(sg)"
  echo "inp_v_dp$state = $&v(inp)"

  * reference leg, 2 I_DAC
  let iref = @m.xservo.xpref.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  let iref_ua = 1e6 * iref
  echo "iref_ua_dp$state = $&iref_ua"

  * main cell against the reference leg, a failed expression counts as out
  let worst = 1e9
  let ep = abs(@m.xint.xdacm.xsource.xm1.msky130_fd_pr__pfet_01v8_lvt[id] / iref - 1)
  let ea = abs(@m.xint.xdacm.xsinka.xm1.msky130_fd_pr__nfet_01v8_lvt[id] / (iref / 2) - 1)
  let eb = abs(@m.xint.xdacm.xsinkb.xm1.msky130_fd_pr__nfet_01v8_lvt[id] / (iref / 2) - 1)
  let worst = 100 * ep
  if 100 * ea > worst
    let worst = 100 * ea
  end
  if 100 * eb > worst
    let worst = 100 * eb
  end
  echo "dac_main_err_pct_dp$state = $&worst"
  if worst > main_pct
    let main_pct = worst
  end

  * copy cell against the reference leg
  let worst = 1e9
  let ep = abs(@m.xint.xdacc.xsource.xm1.msky130_fd_pr__pfet_01v8_lvt[id] / iref - 1)
  let ea = abs(@m.xint.xdacc.xsinka.xm1.msky130_fd_pr__nfet_01v8_lvt[id] / (iref / 2) - 1)
  let eb = abs(@m.xint.xdacc.xsinkb.xm1.msky130_fd_pr__nfet_01v8_lvt[id] / (iref / 2) - 1)
  let worst = 100 * ep
  if 100 * ea > worst
    let worst = 100 * ea
  end
  if 100 * eb > worst
    let worst = 100 * eb
  end
  echo "dac_copy_err_pct_dp$state = $&worst"
  if worst > copy_pct
    let copy_pct = worst
  end

  * operating point of x1
  let x1_mv = 1000 * abs(v(x1p) - v(vcm))
  if abs(v(x1n) - v(vcm)) * 1000 > x1_mv
    let x1_mv = 1000 * abs(v(x1n) - v(vcm))
  end
  echo "x1_op_mv_dp$state = $&x1_mv"
  if x1_mv > 50
    let pass = 0
  end
end

echo "servo_headroom_mv = $&headroom_mv"
echo "dac_cell_err_pct = $&main_pct"
echo "dac_copy_err_pct = $&copy_pct"
if headroom_mv < 100 or main_pct > 1
  let pass = 0
end
echo "pass = $&pass"
.endc
.end
