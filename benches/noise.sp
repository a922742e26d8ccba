* ==============================================================================
* noise.sp    first integrator input noise with DAC and bias
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice

* ------------------------------------------------------------------------------
* Supplies, references and speed
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vss     vss   0     0
vcm     vcm   0     {vcm}
vref    vref  0     {vref}
vspeed  speed 0     0
eslow   slow  0     speed 0 {vdd}

* ------------------------------------------------------------------------------
* Bias and DAC reference
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
* sinks of other blocks
vota2   vdd   ib_ota2 0
vcomp   vdd   ib_comp 0

xservo  vdd   vss   ib_servo vref sg sg ng pg dac_bias

* ------------------------------------------------------------------------------
* Held decision
* ------------------------------------------------------------------------------

vdps    dp_src 0    0
vdns    dn_src 0    {vdd}
rdp     dp_src dp   1k
rdn     dn_src dn   1k

* ------------------------------------------------------------------------------
* Differential input with DC servo
* ------------------------------------------------------------------------------

* The servo integrates x1 into the input level that balances the held DAC.
* Its controlled sources are noiseless and its unity gain sits near 1e-7 Hz.
vdiff   vd    0     dc 0 ac 1
exd     xd    0     x1p x1n 0.5
gsv     0     xs    xd 0 1m
rsv     xs    0     1g
csv     xs    0     1k
einp    inp_src vcm poly(2) xs 0 vd 0 0 1 0.5
einn    inn_src vcm poly(2) xs 0 vd 0 0 -1 -0.5
rsrcp   inp_src inp 1k
rsrcn   inn_src inn 1k

* ------------------------------------------------------------------------------
* Device under test and next stage
* ------------------------------------------------------------------------------

xint    vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm x1p x1n x1p x1n integ1

* R2 of integ2 into its virtual ground
xr2p    x1p   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}
xr2n    x1n   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}

.control
set num_threads=1
let op_ok = 1

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

alter vspeed dc = 0
op
let x1p_mv = 1000 * (v(x1p) - v(vcm))
let x1n_mv = 1000 * (v(x1n) - v(vcm))
echo "x1p_op_fast_mv = $&x1p_mv"
echo "x1n_op_fast_mv = $&x1n_mv"
if abs(x1p_mv) > 50 or abs(x1n_mv) > 50
  let op_ok = 0
end
noise v(x1p, x1n) vdiff dec 20 1 100k
setplot noise1
wrdata noise_fast.txt inoise_spectrum

* ------------------------------------------------------------------------------
* Slow speed
* ------------------------------------------------------------------------------

alter vspeed dc = 1
op
let x1p_mv = 1000 * (v(x1p) - v(vcm))
let x1n_mv = 1000 * (v(x1n) - v(vcm))
echo "x1p_op_slow_mv = $&x1p_mv"
echo "x1n_op_slow_mv = $&x1n_mv"
if abs(x1p_mv) > 50 or abs(x1n_mv) > 50
  let op_ok = 0
end
noise v(x1p, x1n) vdiff dec 20 1 100k
setplot noise3
wrdata noise_slow.txt inoise_spectrum

* ------------------------------------------------------------------------------
* Operating point check
* ------------------------------------------------------------------------------

* An x1 more than 50 mV from vcm means a saturated OTA, whose noise gain is void.
echo "x1_op_ok = $&op_ok"

.endc
.end
