* ==============================================================================
* dac_op.sp    DAC servo headroom and cell currents at the operating point
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/comp.spice

* ------------------------------------------------------------------------------
* Supplies, references and logic pins
* ------------------------------------------------------------------------------

vdd     vdd      0     {vdd}
vss     vss      0     0
vcm     vcm      0     {vcm}
vref    vref     0     {vref}

* fast speed from a logic driver
vslow   slow_src 0     0
rslow   slow_src slow  1k

* clock held low, StrongARM precharged
vclk    clk_src  0     0
rclk    clk_src  clk   50

* ------------------------------------------------------------------------------
* Bias, DAC reference and the modulator around the DAC
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xdacref vdd   vss   ib_servo vref sg sg ng pg dac_bias

xint1   vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm x1p x1n x1p x1n integ1
xint2   vdd   vss   slow vcm x2p x2n ib_ota2 y2p y2n y2p y2n integ2
xcomp   vdd   vss   clk y2p y2n ib_comp cdp cdn dout comp

* pad and logic load on dout
cdout   dout  vss   50f

* ------------------------------------------------------------------------------
* Held decision
* ------------------------------------------------------------------------------

* The DAC switches take each decision from the bench, since no DC solution
* puts the SR latch in a defined state. The comparator stays on y2 as its
* load, with its own drivers left on cdp and cdn.
vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Input with DC servo
* ------------------------------------------------------------------------------

* The held DAC is balanced by vref at the input, with the sign of the
* decision, which is fed forward. The servos of held_servo.inc trim the
* input until x1 sits at its balance and the offset into integ2 until y2
* does, so the summing nodes and x1 sit where the running loop holds them.
einp    inp_src  ffp   xs 0 1
einn    inn_src  ffn   xs 0 -1
.include held_servo.inc

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* No nodesets. With the servos of held_servo.inc, a nodeset on xs sent
* integ2_loop at ss_cold in fast speed into the transient fallback.

* ------------------------------------------------------------------------------
* Resistor meters
* ------------------------------------------------------------------------------

* Each cell current is read as the drop across its own degeneration over the
* value of the same pieces, measured here off the circuit at 1 uA, since an
* extracted integ1 keeps its inner net names but not its device names.
xmmp    rmp      0     0     res_dac_main_p
imrp    0        rmp   1u
xmmn    rmn      0     0     res_dac_main_n
imrn    0        rmn   1u
xmcp    rcp      0     0     res_dac_copy_p
imcp    0        rcp   1u
xmcn    rcn      0     0     res_dac_copy_n
imcn    0        rcn   1u

.control
set num_threads=1
* gmin a decade under the default, chosen by trial: at 1e-12 the first
* decision's operating point fell back at ss, -20 C, 1.62 V (notes 13.4)
option gmin=1e-13
let vdd_v = @vdd[dc]
let vref_v = @vref[dc]
let high_v = vref_v / 2
let low_v = -vref_v / 2

* ------------------------------------------------------------------------------
* Both decisions
* ------------------------------------------------------------------------------

* dp low steers the P source to the positive summing node, which the input
* balances at -vref.
foreach state 0 1
  if $state = 0
    alter vdps dc = 0
    alter vdns dc = $&vdd_v
    alter vffp dc = $&low_v
    alter vffn dc = $&high_v
    let vin_fs = -vref_v
  else
    alter vdps dc = $&vdd_v
    alter vdns dc = 0
    alter vffp dc = $&high_v
    alter vffn dc = $&low_v
    let vin_fs = vref_v
  end
  op

  * servo output from each rail
  let room_vss = 1000 * v(sg)
  let room_vdd = 1000 * (v(vdd) - v(sg))
  echo "servo_sg_v_dp$state = $&v(sg)"
  echo "servo_vss_room_mv_dp$state = $&room_vss"
  echo "servo_vdd_room_mv_dp$state = $&room_vdd"

  * reference leg, 2 I_DAC
  let iref = @m.xdacref.xpref.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  let iref_ua = 1e6 * iref
  echo "iref_ua_dp$state = $&iref_ua"

  * main cell against the reference leg
  let rmain_p = v(rmp) / 1u
  let rmain_n = v(rmn) / 1u
  let ep = 100 * abs((v(vdd) - v(xint1.xdacm.xsource.s)) / rmain_p / iref - 1)
  let ea = 100 * abs(v(xint1.xdacm.xsinka.s) / rmain_n / (iref / 2) - 1)
  let eb = 100 * abs(v(xint1.xdacm.xsinkb.s) / rmain_n / (iref / 2) - 1)
  echo "main_p_err_pct_dp$state = $&ep"
  echo "main_na_err_pct_dp$state = $&ea"
  echo "main_nb_err_pct_dp$state = $&eb"

  * copy cell against the reference leg
  let rcopy_p = v(rcp) / 1u
  let rcopy_n = v(rcn) / 1u
  let ep = 100 * abs((v(vdd) - v(xint1.xdacc.xsource.s)) / rcopy_p / iref - 1)
  let ea = 100 * abs(v(xint1.xdacc.xsinka.s) / rcopy_n / (iref / 2) - 1)
  let eb = 100 * abs(v(xint1.xdacc.xsinkb.s) / rcopy_n / (iref / 2) - 1)
  echo "copy_p_err_pct_dp$state = $&ep"
  echo "copy_na_err_pct_dp$state = $&ea"
  echo "copy_nb_err_pct_dp$state = $&eb"

  * x1 and the balancing input
  let x1p_mv = 1000 * (v(x1p) - v(vcm))
  let x1n_mv = 1000 * (v(x1n) - v(vcm))
  let in_err = 100 * abs((v(inp) - v(inn)) / vin_fs - 1)
  let in_mv = 1000 * (v(inp) - v(inn))
  echo "x1p_op_mv_dp$state = $&x1p_mv"
  echo "x1n_op_mv_dp$state = $&x1n_mv"
  echo "vin_op_mv_dp$state = $&in_mv"
  echo "vin_err_pct_dp$state = $&in_err"
end
rusage time
.endc
.end
