* ==============================================================================
* bias_speed.sp    bias line currents in both speeds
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
rinp    vcm      inp   1k
rinn    vcm      inn   1k

* ------------------------------------------------------------------------------
* Bias and its consumers
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias

* ammeters on every bias line, since an extracted block has no device names
vota1   ib_ota1  ota1_in  0
vota2   ib_ota2  ota2_in  0
vgm     ib_gm    gm_in    0
vcomp   ib_comp  comp_in  0
vservo  ib_servo servo_in 0

* With the clock stopped the integrators drift to a rail, which moves none
* of the bias diodes that the sinks feed.
xdacref vdd   vss   servo_in vref sg sg ng pg dac_bias
xint1   vdd   vss   slow vcm inp inn dp dn ng pg ota1_in gm_in x1p x1n x1p x1n integ1
xint2   vdd   vss   slow vcm x1p x1n ota2_in y2p y2n y2p y2n integ2
xcomp   vdd   vss   clk y2p y2n comp_in dp dn dout comp
* pad and logic load on dout
cdout   dout  vss   50f

.control
set num_threads=1
let vdd_v = @vdd[dc]

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

alter vslow dc = 0
op
let ota1_fast = abs(i(vota1))
let ota2_fast = abs(i(vota2))
let gm_fast = abs(i(vgm))
let comp_fast = abs(i(vcomp))
let servo_fast = abs(i(vservo))
set fastplot = $curplot

* ------------------------------------------------------------------------------
* Slow speed
* ------------------------------------------------------------------------------

alter vslow dc = $&vdd_v
op
let ota1_slow = abs(i(vota1))
let ota2_slow = abs(i(vota2))
let gm_slow = abs(i(vgm))
let comp_slow = abs(i(vcomp))
let servo_slow = abs(i(vservo))
let ota1_fast = {$fastplot}.ota1_fast
let ota2_fast = {$fastplot}.ota2_fast
let gm_fast = {$fastplot}.gm_fast
let comp_fast = {$fastplot}.comp_fast
let servo_fast = {$fastplot}.servo_fast

* ------------------------------------------------------------------------------
* Currents and ratios
* ------------------------------------------------------------------------------

let ua = 1e6
let ib_ota1_fast_ua = ua * ota1_fast
let ib_ota1_slow_ua = ua * ota1_slow
let ib_ota2_fast_ua = ua * ota2_fast
let ib_ota2_slow_ua = ua * ota2_slow
let ib_gm_fast_ua = ua * gm_fast
let ib_gm_slow_ua = ua * gm_slow
let ib_comp_fast_ua = ua * comp_fast
let ib_comp_slow_ua = ua * comp_slow
let ib_servo_fast_ua = ua * servo_fast
let ib_servo_slow_ua = ua * servo_slow
echo "ib_ota1_fast_ua = $&ib_ota1_fast_ua"
echo "ib_ota1_slow_ua = $&ib_ota1_slow_ua"
echo "ib_ota2_fast_ua = $&ib_ota2_fast_ua"
echo "ib_ota2_slow_ua = $&ib_ota2_slow_ua"
echo "ib_gm_fast_ua = $&ib_gm_fast_ua"
echo "ib_gm_slow_ua = $&ib_gm_slow_ua"
echo "ib_comp_fast_ua = $&ib_comp_fast_ua"
echo "ib_comp_slow_ua = $&ib_comp_slow_ua"
echo "ib_servo_fast_ua = $&ib_servo_fast_ua"
echo "ib_servo_slow_ua = $&ib_servo_slow_ua"

* A dead line reads 0 A in both speeds, so its ratio prints 0.
let ota1_ratio = 0
let ota2_ratio = 0
let gm_ratio = 0
let comp_ratio = 0
let servo_ratio = 0
if ota1_slow > 1n
  let ota1_ratio = ota1_fast / ota1_slow
end
if ota2_slow > 1n
  let ota2_ratio = ota2_fast / ota2_slow
end
if gm_slow > 1n
  let gm_ratio = gm_fast / gm_slow
end
if comp_slow > 1n
  let comp_ratio = comp_fast / comp_slow
end
if servo_slow > 1n
  let servo_ratio = servo_fast / servo_slow
end
echo "ota1_ratio = $&ota1_ratio"
echo "ota2_ratio = $&ota2_ratio"
echo "gm_ratio = $&gm_ratio"
echo "comp_ratio = $&comp_ratio"
echo "servo_ratio = $&servo_ratio"
.endc

.end
