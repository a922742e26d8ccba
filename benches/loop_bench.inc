* ==============================================================================
* loop_bench.inc    whole-loop surroundings of the modulator
* ==============================================================================
* Needs the params tclk, slowsel, lev1, lev2 and tstep (the input step time).

* supplies and references
vsup   vdd_src 0  {vdd}
rsup   vdd_src vdd 2
vrefs  vref 0     {vref}
vcms   vcm 0      {vcm}

* differential input, 1 kOhm per side, 1 us edge
vinp   inp_src 0  pwl(0 {vcm+0.45*lev1} {tstep} {vcm+0.45*lev1} {tstep+1u} {vcm+0.45*lev2})
vinn   inn_src 0  pwl(0 {vcm-0.45*lev1} {tstep} {vcm-0.45*lev1} {tstep+1u} {vcm-0.45*lev2})
rinp   inp_src inp 1k
rinn   inn_src inn 1k

* clock, 50 Ohm source with 5 ns edges; first rising edge at T/4
* Tight error control. A trapezoidal step longer than about twice the
* StrongARM's regeneration constant flips the sign of its decision, and the
* default charge tolerance (10 fC) leaves the femtofarad latch nodes outside
* the error control, so a held decision can jump at the next breakpoint.
* trtol = 1 costs about 0.8 of the CPU of 0.5, with the same DC errors at
* tt. 1.4 and looser, or a looser chgtol, change bits against the tight
* reference of loop_options.
.option trtol=1 chgtol=1e-15
* KLU gives the same time points and bits here with a little less CPU.
.option klu
vclk   clk_src 0  pulse(0 {vdd} {tclk/4} 5n 5n {tclk/2-5n} {tclk})
rclk   clk_src clk 50

* speed pin from a logic driver
vslow  slow_src 0 {slowsel*vdd}
rslow  slow_src slow 1k

* next stage: pad and logic load on dout
cdout  dout 0 50f

xdut   vdd 0 clk slow vref vcm inp inn dout ctdsm

* defined start: integrators empty at vcm, retiming latch at 0
.ic v(xdut.x1p)={vcm} v(xdut.x1n)={vcm} v(xdut.y2p)={vcm} v(xdut.y2n)={vcm}
.ic v(xdut.xinteg1.sp)={vcm} v(xdut.xinteg1.sn)={vcm}
.ic v(xdut.xinteg2.s2p)={vcm} v(xdut.xinteg2.s2n)={vcm}
.ic v(xdut.xcomp.q)=0 v(xdut.xcomp.qb)={vdd}
