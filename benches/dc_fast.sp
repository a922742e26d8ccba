* ==============================================================================
* dc_fast.sp    whole-loop DC accuracy and power, fast speed
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/comp.spice
.include ../cells/ctdsm.spice

* 64 settling and 256 measured clocks per level
.param tclk    = 488.28125n
.param slowsel = 0
.param lev1    = 0.5
.param lev2    = -0.3
.param tstep   = {320*tclk}
.include loop_bench.inc

.control
save clk dout vdd_src vsup#branch
tran 10n 312.65u 0 9.7n
let supply = -v(vdd_src)*vsup#branch
meas tran power_w avg supply from=31.25u to=312.5u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
wrdata dout.txt v(clk) v(dout)
rusage time
.endc

.end
