* ==============================================================================
* assist.sp    OTA1 current against C1 current in the running loop
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/comp.spice

* 44 clocks at +0.5 FS in each speed, slow after fast by alterparam
.param tclk    = 488.28125n
.param slowsel = 0
.param level   = 0.5

* ------------------------------------------------------------------------------
* Supplies, references and speed pin
* ------------------------------------------------------------------------------

vsup    vdd_src  0       {vdd}
rsup    vdd_src  vdd     2
vrefs   vref     0       {vref}
vcms    vcm      0       {vcm}
vslow   slow_src 0       {slowsel*vdd}
rslow   slow_src slow    1k

* ------------------------------------------------------------------------------
* Input and clock
* ------------------------------------------------------------------------------

vinp    inp_src  0       {vcm+0.45*level}
vinn    inn_src  0       {vcm-0.45*level}
rinp    inp_src  inp     1k
rinn    inn_src  inn     1k

* first rising edge at T/4
vclk    clk_src  0       pulse(0 {vdd} {tclk/4} 5n 5n {tclk/2-5n} {tclk})
rclk    clk_src  clk     50

* ------------------------------------------------------------------------------
* Error control of the whole-loop benches
* ------------------------------------------------------------------------------

* Tight charge and truncation control keeps the StrongARM's decisions right.
.option trtol=0.5 chgtol=1e-15
.option klu

* ------------------------------------------------------------------------------
* Top level from the leaf blocks, OTA1 output through ammeters
* ------------------------------------------------------------------------------

xbias   vdd vss slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xdacref vdd vss ib_servo vref sg sg ng pg dac_bias
xinteg1 vdd vss slow vcm inp inn dp dn ng pg ib_ota1 ib_gm o1p o1n x1p x1n integ1
xinteg2 vdd vss slow vcm x1p x1n ib_ota2 y2p y2n y2p y2n integ2
xcomp   vdd vss clk y2p y2n ib_comp dp dn dout comp
vss     vss      0       0

vo1p    o1p      x1p     0
vo1n    o1n      x1n     0

* pad and logic load on dout
cdout   dout     0       50f

* ------------------------------------------------------------------------------
* Kit element values at the corner
* ------------------------------------------------------------------------------

* R_in and OTA1's Miller resistor, each with 1 V across a copy
vrin    rin_top  0       1
xrin    rin_top  0       vss  res_rin
vrz     rz_top   0       1
xrz     rz_top   0       vss  res_ota_zero

* one C1 unit on a 10 V/ms ramp, its current read at the far plate
vcramp  c_top    0       pwl(0 0 1 1e4)
xcunit  c_top    c_bot   sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
vcbot   c_bot    0       0

* ------------------------------------------------------------------------------
* Defined start
* ------------------------------------------------------------------------------

.ic v(x1p)={vcm} v(x1n)={vcm} v(y2p)={vcm} v(y2n)={vcm}
.ic v(xinteg1.sp)={vcm} v(xinteg1.sn)={vcm}
.ic v(xinteg2.s2p)={vcm} v(xinteg2.s2n)={vcm}
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd}

.control
set num_threads=1
save vdd_src vsup#branch clk dp vo1p#branch vo1n#branch vrin#branch vrz#branch vcbot#branch
+ inp inn x1p x1n xinteg1.sp xinteg1.sn
+ xinteg1.xota.d1 xinteg1.xota.mp xinteg1.xota.d2 xinteg1.xota.mn
+ xinteg1.xdacc.tail

* ------------------------------------------------------------------------------
* Fast speed
* ------------------------------------------------------------------------------

tran 2n 21.48u 0 9.7n
wrdata assist_fast.txt v(clk) v(dp) i(vo1p) i(vo1n) i(vrin) i(vrz) i(vcbot)
+ v(inp) v(inn) v(x1p) v(x1n) v(xinteg1.sp) v(xinteg1.sn)
+ v(xinteg1.xota.d1) v(xinteg1.xota.mp) v(xinteg1.xota.d2) v(xinteg1.xota.mn)
+ v(xinteg1.xdacc.tail)
let supply = -v(vdd_src)*vsup#branch
meas tran power_fast_w avg supply from=5.86u to=21.48u
let power_uw = power_fast_w*1e6
echo "power_fast_uw = $&power_uw"
rusage time

* ------------------------------------------------------------------------------
* Slow speed
* ------------------------------------------------------------------------------

alterparam tclk = 3.90625u
alterparam slowsel = 1
reset
tran 16n 171.9u 0 78n
wrdata assist_slow.txt v(clk) v(dp) i(vo1p) i(vo1n) i(vrin) i(vrz) i(vcbot)
+ v(inp) v(inn) v(x1p) v(x1n) v(xinteg1.sp) v(xinteg1.sn)
+ v(xinteg1.xota.d1) v(xinteg1.xota.mp) v(xinteg1.xota.d2) v(xinteg1.xota.mn)
+ v(xinteg1.xdacc.tail)
let supply = -v(vdd_src)*vsup#branch
meas tran power_slow_w avg supply from=46.9u to=171.9u
let power_uw = power_slow_w*1e6
echo "power_slow_uw = $&power_uw"
rusage time
.endc

.end
