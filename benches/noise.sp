* ==============================================================================
* noise.sp    first integrator input noise with DAC and bias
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
* Bias, DAC reference and the modulator around integ1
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

* The DAC switches take the held decision from the bench, since no DC
* solution puts the SR latch in a defined state. The comparator stays on y2
* as its load, with its own drivers left on cdp and cdn.
vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Differential input with DC servo
* ------------------------------------------------------------------------------

* The held DAC is balanced by -vref at the input, which is fed forward. The
* servos of held_servo.inc trim the input until x1 sits at its balance and
* the offset into integ2 until y2 does, so both integrators sit at their
* running operating point.
vdiff   vd       0     dc 0 ac 1
einp    inp_src  ffp   poly(2) xs 0 vd 0 0 1 0.5
einn    inn_src  ffn   poly(2) xs 0 vd 0 0 -1 -0.5
.include held_servo.inc

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* No nodesets. With the servos of held_servo.inc, a nodeset on xs sent
* integ2_loop at ss_cold in fast speed into the transient fallback.

.control
set num_threads=1
let vdd_v = @vdd[dc]
let vref_v = @vref[dc]

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

alter vslow dc = 0
op
let x1p_mv = 1000 * (v(x1p) - v(vcm))
let x1n_mv = 1000 * (v(x1n) - v(vcm))
let in_mv = 1000 * (v(inp) - v(inn))
let in_err = 100 * abs(v(inp) - v(inn) + vref_v) / vref_v
echo "x1p_op_fast_mv = $&x1p_mv"
echo "x1n_op_fast_mv = $&x1n_mv"
echo "vin_op_fast_mv = $&in_mv"
echo "vin_err_fast_pct = $&in_err"
* A noise analysis leaves its integrated plot current, so the spectrum is
* read from the plot before it.
noise v(x1p, x1n) vdiff dec 20 1 100k
setplot previous
wrdata noise_fast.txt inoise_spectrum

* ------------------------------------------------------------------------------
* Slow speed
* ------------------------------------------------------------------------------

alter vslow dc = $&vdd_v
op
let x1p_mv = 1000 * (v(x1p) - v(vcm))
let x1n_mv = 1000 * (v(x1n) - v(vcm))
let in_mv = 1000 * (v(inp) - v(inn))
let in_err = 100 * abs(v(inp) - v(inn) + vref_v) / vref_v
echo "x1p_op_slow_mv = $&x1p_mv"
echo "x1n_op_slow_mv = $&x1n_mv"
echo "vin_op_slow_mv = $&in_mv"
echo "vin_err_slow_pct = $&in_err"
noise v(x1p, x1n) vdiff dec 20 1 100k
setplot previous
wrdata noise_slow.txt inoise_spectrum

rusage time

.endc
.end
