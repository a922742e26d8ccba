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

* The OTA and assist sinks feed bias diodes, but ib_comp feeds the preamp's
* tail directly, so its drain follows y2. With the clock held low both
* integrators settle within 1 mV of vcm at tt in either speed.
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
set fastplot = $curplot
foreach line ota1 ota2 gm comp servo
  let fast_$line = abs(i(v$line))
end

* ------------------------------------------------------------------------------
* Slow speed, currents and ratios
* ------------------------------------------------------------------------------

* A dead line reads 0 A in both speeds, so its ratio prints 0.
alter vslow dc = $&vdd_v
op
foreach line ota1 ota2 gm comp servo
  let fast = {$fastplot}.fast_$line
  let slow = abs(i(v$line))
  let fast_ua = 1e6 * fast
  let slow_ua = 1e6 * slow
  let ratio = 0
  if slow > 1n
    let ratio = fast / slow
  end
  echo "fast_ua_$line = $&fast_ua"
  echo "slow_ua_$line = $&slow_ua"
  echo "ratio_$line = $&ratio"
end
.endc

.end
