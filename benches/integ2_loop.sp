* ==============================================================================
* integ2_loop.sp    OTA2 loop gain by double injection
* ==============================================================================

.include ../cells/integ2.spice

* ------------------------------------------------------------------------------
* Supplies and speed
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vss     vss   0     0
vcm     vcm   0     {vcm}
vspeed  speed 0     0
eslow   slow  0     speed 0 {vdd}
iib     ib_ota2 0   1u

* ------------------------------------------------------------------------------
* First integrator stand-in with DC servo
* ------------------------------------------------------------------------------

* The servo pole sits near 1e-10 Hz, so the loop above 10 Hz is the
* integrator's alone while y2 is held at vcm for the operating point.
eyd     yd    0     y2p y2n 0.5
rlp     yd    ylp   1g
clp     ylp   0     1
ex1p    x1sp  vcm   ylp 0 1
ex1n    x1sn  vcm   ylp 0 -1
rs1p    x1sp  x1p   1k
rs1n    x1sn  x1n   1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xint    vdd   vss   slow vcm x1p x1n ib_ota2 o2p o2n y2p y2n integ2

* comparator preamp gate and kickback
cpre_p  y2p   vss   30f
cpre_n  y2n   vss   30f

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
let op_ok = 1

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

alter vspeed dc = 0
alter iib dc = 1u
op
let y2p_mv = 1000 * (v(y2p) - v(vcm))
let y2n_mv = 1000 * (v(y2n) - v(vcm))
echo "y2p_op_fast_mv = $&y2p_mv"
echo "y2n_op_fast_mv = $&y2n_mv"
if abs(y2p_mv) > 50 or abs(y2n_mv) > 50
  let op_ok = 0
end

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

alter vspeed dc = 1
alter iib dc = 0.25u
op
let y2p_mv = 1000 * (v(y2p) - v(vcm))
let y2n_mv = 1000 * (v(y2n) - v(vcm))
echo "y2p_op_slow_mv = $&y2p_mv"
echo "y2n_op_slow_mv = $&y2n_mv"
if abs(y2p_mv) > 50 or abs(y2n_mv) > 50
  let op_ok = 0
end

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

* ------------------------------------------------------------------------------
* Operating point check
* ------------------------------------------------------------------------------

* A y2 more than 50 mV from vcm means a saturated OTA, whose loop gain is void.
echo "y2_op_ok = $&op_ok"

.endc
.end
