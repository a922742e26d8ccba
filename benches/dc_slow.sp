* ==============================================================================
* dc_slow.sp    whole-loop DC accuracy and power, slow speed
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/comp.spice
.include ../cells/ctdsm.spice

* 64 settling and 256 measured clocks
.param tclk    = 3.90625u
.param slowsel = 1
.param lev1    = 0.5
.param lev2    = 0.5
.param tstep   = {320*tclk}
.include loop_bench.inc

.control
save clk dout vdd_src vsup#branch
tran 80n 1251.2u 0 78n
let supply = -v(vdd_src)*vsup#branch
meas tran power_w avg supply from=250u to=1250u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
wrdata dout.txt v(clk) v(dout)
rusage time
.endc

.end
