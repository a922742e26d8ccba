* ==============================================================================
* startup.sp    bias and DAC reference settling after a supply ramp
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/comp.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* each ramp source holds its final value as DC value for the operating point
vsupply vsrc  0     dc {vdd} pwl(0 0 10u {vdd})
rsupply vsrc  vdd   10
vss     vss   0     0
* vref present from the start, or arriving at tlate after the supply
.param tlate = 0
vvref   vrsrc 0     dc {vref} pwl(0 0 {tlate} 0 {tlate+1u} {vref})
rvref   vrsrc vref  1k
* vcm follows the supply ramp
vvcm    vcsrc 0     dc {vcm} pwl(0 0 10u {vcm})
rvcm    vcsrc vcm   1k

* ------------------------------------------------------------------------------
* Logic pins and inputs
* ------------------------------------------------------------------------------

* fast speed, clock held low, inputs at vcm
rslow   slow  vss   1k
rclk    clk   vss   50
rinp    vcm   inp   1k
rinn    vcm   inn   1k

* ------------------------------------------------------------------------------
* Device under test and its consumers
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow  ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xdacref vdd   vss   ib_servo vref sg sg ng pg dac_bias

* Every bias output and both DAC gate nets carry the blocks that use them.
* With the clock stopped the integrators drift to a rail, which moves
* neither the bias diodes nor the DAC gates.
xint1   vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1m ib_gm x1p x1n x1p x1n integ1
* ammeter on OTA1's bias sink, since the extracted integ1 has no device names
vib1    ib_ota1m ib_ota1 0
xint2   vdd   vss   slow vcm x1p x1n ib_ota2 y2p y2n y2p y2n integ2
xcomp   vdd   vss   clk y2p y2n ib_comp dp dn dout comp
* pad and logic load on dout
cdout   dout  vss   50f

* transient deck
.option klu

.control
set num_threads=1
* gmin a decade under the default, chosen by trial: at 1e-12 the operating
* point fell back at ss, -20 C, 1.62 V, integ1 extracted (notes 13.4)
option gmin=1e-13

* ------------------------------------------------------------------------------
* Operating point with the supplies at their final values
* ------------------------------------------------------------------------------

op
set opplot = $curplot
let ibias_op = abs(i(vib1))
let iref_op = abs(@m.xdacref.xpref.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let ibias_op_ua = 1e6 * ibias_op
let iref_op_ua = 1e6 * iref_op
echo "ibias_op_ua = $&ibias_op_ua"
echo "iref_op_ua = $&iref_op_ua"

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------

save vib1#branch @m.xdacref.xpref.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xdacref.ref) v(vdd)
tran 5n 60u 0 20n
let iota1 = abs(i(vib1))
let iref = abs(@m.xdacref.xpref.xm1.msky130_fd_pr__pfet_01v8_lvt[id])

* settled currents against the operating point
let iref_end = iref[length(iref) - 1]
let iref_end_ua = 1e6 * iref_end
let ibias_err = 100 * abs(iota1[length(iota1) - 1] / {$opplot}.ibias_op - 1)
let iref_err = 100 * abs(iref_end / {$opplot}.iref_op - 1)
echo "iref_end_ua = $&iref_end_ua"
echo "ibias_op_err_pct = $&ibias_err"
echo "iref_op_err_pct = $&iref_err"

* ------------------------------------------------------------------------------
* Settling of the master bias and the DAC reference
* ------------------------------------------------------------------------------

* The master bias is read in OTA1's bias sink, and the R_ref voltage
* stands for the DAC reference current, since R_ref is linear. A reference
* that never started prints 1000 us.
let settle = 1000
let ibias_end = iota1[length(iota1) - 1]
let vref_end = v(xdacref.ref)[length(v(xdacref.ref)) - 1]
let ibias_end_ua = 1e6 * ibias_end
echo "ibias_end_ua = $&ibias_end_ua"
echo "vref_leg_end_v = $&vref_end"
if ibias_end > 0.3u and vref_end > 0.3
  let ebias = abs(iota1 / ibias_end - 1) - 0.01
  let eref = abs(v(xdacref.ref) / vref_end - 1) - 0.01
  let tbias = -1
  let tref = -1
  meas tran tbias when ebias = 0 fall = last
  meas tran tref when eref = 0 fall = last
  if tbias > 0 and tref > 0
    let settle = 1e6 * tbias
    if tref > tbias
      let settle = 1e6 * tref
    end
    let tbias_us = 1e6 * tbias
    let tref_us = 1e6 * tref
    echo "bias_settle_us = $&tbias_us"
    echo "dacref_settle_us = $&tref_us"
  end
end
echo "settle_us = $&settle"

* ------------------------------------------------------------------------------
* DAC reference when vref arrives 30 us after the supply
* ------------------------------------------------------------------------------

* The servo's tail comes from the master bias, so a late vref must still
* bring the DAC up. Time counts from vref reaching its final value.
alterparam tlate = 30u
reset
save v(xdacref.ref)
tran 5n 90u 0 20n
let late = 1000
let vlate_end = v(xdacref.ref)[length(v(xdacref.ref)) - 1]
if vlate_end > 0.3
  let elate = abs(v(xdacref.ref) / vlate_end - 1) - 0.01
  let tlate_ref = -1
  meas tran tlate_ref when elate = 0 fall = last
  if tlate_ref > 31u
    let late = 1e6 * (tlate_ref - 31u)
  end
end
echo "late_vref_settle_us = $&late"

.endc
.end
