* ==============================================================================
* integ1_loop.sp    OTA1 loop gain in place by double injection
* ==============================================================================

.include ../cells/integ1.spice
.include ../cells/dac_bias.spice

* ------------------------------------------------------------------------------
* Supplies, references and speed
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vss     vss   0     0
vcm     vcm   0     {vcm}
vref    vref  0     {vref}
vspeed  speed 0     0
eslow   slow  0     speed 0 {vdd}
iota1   ib_ota1 0   1u
igm     ib_gm 0     1u
iservo  ib_servo 0  1u

* ------------------------------------------------------------------------------
* DAC reference and held decision
* ------------------------------------------------------------------------------

xservo  vdd   vss   ib_servo vref sg sg ng pg dac_bias

vdps    dp_src 0    0
vdns    dn_src 0    {vdd}
rdp     dp_src dp   1k
rdn     dn_src dn   1k

* ------------------------------------------------------------------------------
* Input with DC servo
* ------------------------------------------------------------------------------

* The servo integrates x1 into the input level that balances the held DAC.
* Its unity gain sits near 1e-7 Hz, so it adds nothing to the loop above 10 Hz.
exd     xd    0     x1p x1n 0.5
gsv     0     xs    xd 0 1m
rsv     xs    0     1g
csv     xs    0     1k
einp    inp_src vcm xs 0 1
einn    inn_src vcm xs 0 -1
rsrcp   inp_src inp 1k
rsrcn   inn_src inn 1k

* ------------------------------------------------------------------------------
* Device under test and next stage
* ------------------------------------------------------------------------------

xint    vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm o1p o1n x1p x1n integ1

* R2 of integ2 into its virtual ground
xr2p    x1p   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}
xr2n    x1n   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------

vmap    o1p   ap    0
vinjp   bp    ap    0 ac 0
iinjp   0     bp    0 ac 0
vmbp    bp    x1p   0

vman    o1n   an    0
vinjn   bn    an    0 ac 0
iinjn   0     bn    0 ac 0
vmbn    bn    x1n   0

.control
set num_threads=1
let op_ok = 1

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

alter vspeed dc = 0
alter iota1 dc = 1u
alter igm dc = 1u
op
let x1p_mv = 1000 * (v(x1p) - v(vcm))
let x1n_mv = 1000 * (v(x1n) - v(vcm))
let in_mv = 1000 * (v(inp) - v(inn))
echo "x1p_op_fast_mv = $&x1p_mv"
echo "x1n_op_fast_mv = $&x1n_mv"
echo "vin_op_fast_mv = $&in_mv"
if abs(x1p_mv) > 50 or abs(x1n_mv) > 50
  let op_ok = 0
end

* differential
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 50 10 1g
let va_v = (v(o1p) - v(o1n)) / 2
let vb_v = (v(x1p) - v(x1n)) / 2
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 50 10 1g
let va_v = ac1.va_v
let vb_v = ac1.vb_v
let ia_i = (i(vmap) - i(vman)) / 2
let ib_i = (i(vmbp) - i(vmbn)) / 2
wrdata loop_dm_fast.txt va_v vb_v ia_i ib_i
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common mode
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 50 10 1g
let va_v = (v(o1p) + v(o1n)) / 2
let vb_v = (v(x1p) + v(x1n)) / 2
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 50 10 1g
let va_v = ac3.va_v
let vb_v = ac3.vb_v
let ia_i = (i(vmap) + i(vman)) / 2
let ib_i = (i(vmbp) + i(vmbn)) / 2
wrdata loop_cm_fast.txt va_v vb_v ia_i ib_i
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* ------------------------------------------------------------------------------
* Slow speed
* ------------------------------------------------------------------------------

alter vspeed dc = 1
alter iota1 dc = 0.25u
alter igm dc = 0.25u
op
let x1p_mv = 1000 * (v(x1p) - v(vcm))
let x1n_mv = 1000 * (v(x1n) - v(vcm))
let in_mv = 1000 * (v(inp) - v(inn))
echo "x1p_op_slow_mv = $&x1p_mv"
echo "x1n_op_slow_mv = $&x1n_mv"
echo "vin_op_slow_mv = $&in_mv"
if abs(x1p_mv) > 50 or abs(x1n_mv) > 50
  let op_ok = 0
end

* differential
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 50 10 1g
let va_v = (v(o1p) - v(o1n)) / 2
let vb_v = (v(x1p) - v(x1n)) / 2
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 50 10 1g
let va_v = ac5.va_v
let vb_v = ac5.vb_v
let ia_i = (i(vmap) - i(vman)) / 2
let ib_i = (i(vmbp) - i(vmbn)) / 2
wrdata loop_dm_slow.txt va_v vb_v ia_i ib_i
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common mode
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 50 10 1g
let va_v = (v(o1p) + v(o1n)) / 2
let vb_v = (v(x1p) + v(x1n)) / 2
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 50 10 1g
let va_v = ac7.va_v
let vb_v = ac7.vb_v
let ia_i = (i(vmap) + i(vman)) / 2
let ib_i = (i(vmbp) + i(vmbn)) / 2
wrdata loop_cm_slow.txt va_v vb_v ia_i ib_i
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* ------------------------------------------------------------------------------
* Operating point check
* ------------------------------------------------------------------------------

* An x1 more than 50 mV from vcm means a saturated OTA, whose loop gain is void.
echo "x1_op_ok = $&op_ok"

.endc
.end
