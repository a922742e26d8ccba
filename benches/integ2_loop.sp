* ==============================================================================
* integ2_loop.sp    OTA2 loop gain in place by double injection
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

* speed pin from a logic driver
vslow   slow_src 0     0
rslow   slow_src slow  1k

* clock held low, StrongARM precharged
vclk    clk_src  0     0
rclk    clk_src  clk   50

* ------------------------------------------------------------------------------
* Bias, DAC reference and the modulator around OTA2
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xdacref vdd   vss   ib_servo vref sg sg ng pg dac_bias

xint1   vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm x1p x1n x1p x1n integ1
xint2   vdd   vss   slow vcm x2p x2n ib_ota2 o2p o2n y2p y2n integ2
xcomp   vdd   vss   clk y2p y2n ib_comp cdp cdn dout comp

* pad and logic load on dout
cdout   dout  vss   50f

* ------------------------------------------------------------------------------
* Held decision
* ------------------------------------------------------------------------------

* The DAC switches take the held decision from the bench, since no DC
* solution puts the SR latch in a defined state. The comparator stays on y2
* as its load, with its own drivers left on cdp and cdn.
vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Input with DC servo
* ------------------------------------------------------------------------------

* The held DAC is balanced by -vref at the input, which is fed forward. The
* servos of held_servo.inc trim the input until x1 sits at its balance and
* the offset into integ2 until y2 does, so both integrators sit at their
* running operating point.
einp    inp_src  ffp   xs 0 1
einn    inn_src  ffn   xs 0 -1
.include held_servo.inc

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* No nodesets. With the servos of held_servo.inc, a nodeset on xs sent
* integ2_loop at ss_cold in fast speed into the transient fallback.

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------

vmap    o2p   ap    0
vinjp   bp    ap    0 ac 0
iinjp   0     bp    0 ac 0
vmbp    bp    y2p   0

vman    o2n   an    0
vinjn   bn    an    0 ac 0
iinjn   0     bn    0 ac 0
vmbn    bn    y2n   0

.control
set num_threads=1
let vdd_v = @vdd[dc]

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

alter vslow dc = 0
op
let y2p_mv = 1000 * (v(y2p) - v(vcm))
let y2n_mv = 1000 * (v(y2n) - v(vcm))
let x1_mv = 1000 * (v(x1p) - v(x1n))
let in_mv = 1000 * (v(inp) - v(inn))
echo "y2p_op_fast_mv = $&y2p_mv"
echo "y2n_op_fast_mv = $&y2n_mv"
echo "x1_op_fast_mv = $&x1_mv"
echo "vin_op_fast_mv = $&in_mv"

* differential
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 50 10 1g
let va_v = (v(o2p) - v(o2n)) / 2
let vb_v = (v(y2p) - v(y2n)) / 2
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
let va_v = (v(o2p) + v(o2n)) / 2
let vb_v = (v(y2p) + v(y2n)) / 2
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

alter vslow dc = $&vdd_v
op
let y2p_mv = 1000 * (v(y2p) - v(vcm))
let y2n_mv = 1000 * (v(y2n) - v(vcm))
let x1_mv = 1000 * (v(x1p) - v(x1n))
let in_mv = 1000 * (v(inp) - v(inn))
echo "y2p_op_slow_mv = $&y2p_mv"
echo "y2n_op_slow_mv = $&y2n_mv"
echo "x1_op_slow_mv = $&x1_mv"
echo "vin_op_slow_mv = $&in_mv"
* differential
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 50 10 1g
let va_v = (v(o2p) - v(o2n)) / 2
let vb_v = (v(y2p) - v(y2n)) / 2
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
let va_v = (v(o2p) + v(o2n)) / 2
let vb_v = (v(y2p) + v(y2n)) / 2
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

rusage time

.endc
.end
