* ==============================================================================
* integ2_map.sp    integ2's realised coefficients in place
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
* Bias, DAC reference and the modulator with its loops joined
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
* solution puts the SR latch in a defined state.
vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Input with DC servo and AC drive
* ------------------------------------------------------------------------------

* The AC drive sits at the input, so integ2 sees x1 from OTA1's own output
* with every load of x1 in place.
einp    inp_ac   ffp   xs 0 1
einn    inn_ac   ffn   xs 0 -1
vacp    inp_src  inp_ac 0 ac 0.5
vacn    inn_src  inn_ac 0 ac -0.5
.include held_servo.inc

* ------------------------------------------------------------------------------
* Mapping references
* ------------------------------------------------------------------------------

* R2 as written, biased at vcm as in the circuit, and one MIM reference
* unit. The report scales the mapping's a2 by this corner's R2 C product.
vr2ref  r2ref    vcm   0.05
xr2ref  r2ref    vcm   vss  res_r2
vcref   cref     0     0 ac 1
xcref   cref     0     sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.control
set num_threads=1
let vdd_v = @vdd[dc]
let two_pi = 2 * 3.14159265358979

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

alter vslow dc = 0
op
let r2_ohm = 0.05 / abs(i(vr2ref))
echo "r2_ohm = $&r2_ohm"
let y2p_mv = 1000 * (v(y2p) - v(vcm))
let y2n_mv = 1000 * (v(y2n) - v(vcm))
echo "y2p_op_fast_mv = $&y2p_mv"
echo "y2n_op_fast_mv = $&y2n_mv"

* integrating part at fclk/128, proportional part at fclk/8
ac lin 1 16e3 16e3
let h = (v(y2p) - v(y2n)) / (v(x2p) - v(x2n))
let h_re = real(h)
let h_im = imag(h)
let f_hz = real(frequency)
let c_ref = imag(-i(vcref)) / (two_pi * f_hz)
echo "f_fast_low_hz = $&f_hz"
echo "h_re_fast_low = $&h_re"
echo "h_im_fast_low = $&h_im"
echo "c_ref_farad = $&c_ref"
ac lin 1 256e3 256e3
let h = (v(y2p) - v(y2n)) / (v(x2p) - v(x2n))
let h_re = real(h)
let h_im = imag(h)
let f_hz = real(frequency)
echo "f_fast_high_hz = $&f_hz"
echo "h_re_fast_high = $&h_re"
echo "h_im_fast_high = $&h_im"

* ------------------------------------------------------------------------------
* Slow speed
* ------------------------------------------------------------------------------

alter vslow dc = $&vdd_v
op
let y2p_mv = 1000 * (v(y2p) - v(vcm))
let y2n_mv = 1000 * (v(y2n) - v(vcm))
echo "y2p_op_slow_mv = $&y2p_mv"
echo "y2n_op_slow_mv = $&y2n_mv"

ac lin 1 2e3 2e3
let h = (v(y2p) - v(y2n)) / (v(x2p) - v(x2n))
let h_re = real(h)
let h_im = imag(h)
let f_hz = real(frequency)
echo "f_slow_low_hz = $&f_hz"
echo "h_re_slow_low = $&h_re"
echo "h_im_slow_low = $&h_im"
ac lin 1 32e3 32e3
let h = (v(y2p) - v(y2n)) / (v(x2p) - v(x2n))
let h_re = real(h)
let h_im = imag(h)
let f_hz = real(frequency)
echo "f_slow_high_hz = $&f_hz"
echo "h_re_slow_high = $&h_re"
echo "h_im_slow_high = $&h_im"

rusage time

.endc
.end
