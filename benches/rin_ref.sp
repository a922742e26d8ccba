* ==============================================================================
* rin_ref.sp    drawn R_in against the DAC reference resistor
* ==============================================================================

.include ../cells/integ1.spice
.include ../cells/dac_bias.spice

* ------------------------------------------------------------------------------
* R_in, integrator unpowered
* ------------------------------------------------------------------------------

* With vdd at 0 V the only DC path from inp is R_in into sp and on through
* the main DAC sinks, whose gate ng is driven. The P switches and sources
* are held off by their gates, and R_g ends on unpowered followers. The
* inputs stay at 0.1 V because at 0.3 V the conveyor's P follower conducts
* about 0.3 nA from the end of R_g into its mirror diode, which read R_in
* 0.1 % low.
vzero   vz       0     0
vinp    inp      0     0.1
vinn    inn      0     0.1
vng     ngi      0     1.8
vpg     pgi      0     1.8
vdp     dpi      0     1.8
vdn     dni      0     1.8

xint1   vz    0     vz   vz  inp inn dpi dni ngi pgi vz vz o1p o1n x1p x1n integ1
vo1p    o1p      0     0
vo1n    o1n      0     0
vx1p    x1p      0     0
vx1n    x1n      0     0

* ------------------------------------------------------------------------------
* R_ref, servo running
* ------------------------------------------------------------------------------

vdd     vdd      0     {vdd}
vref    vref     0     {vref}
iserv   ib       0     1u
xdacref vdd   0     ib   vref sg sg ng pg dac_bias

.control
set num_threads=1
save all @r.xdacref.xrref.xr1.rbody[i]
op

let rin_p = (v(inp) - v(xint1.sp)) / (-i(vinp))
let rin_n = (v(inn) - v(xint1.sn)) / (-i(vinn))
let rref = v(xdacref.ref) / @r.xdacref.xrref.xr1.rbody[i]
let err_p = 100 * abs(rin_p / rref - 1)
let err_n = 100 * abs(rin_n / rref - 1)
let err = err_p
if err_n > err_p
  let err = err_n
end

let rin_p_k = rin_p / 1000
let rin_n_k = rin_n / 1000
let rref_k = rref / 1000
let ref_v = v(xdacref.ref)
echo "rin_p_kohm = $&rin_p_k"
echo "rin_n_kohm = $&rin_n_k"
echo "rref_kohm = $&rref_k"
echo "ref_v = $&ref_v"
echo "rin_ref_err_pct = $&err"
.endc

.end
