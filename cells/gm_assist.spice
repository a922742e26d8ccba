* ==============================================================================
* gm_assist.spice    class-AB input current copy onto x1
* ==============================================================================

.include loop_values.spice

* ------------------------------------------------------------------------------
* Conveyor, one side
* ------------------------------------------------------------------------------
* R_g feeds node x, which the amplifier holds at vcm through the class-AB
* follower pair. The pair's drain currents are mirrored to out so that out
* sinks (vin - vcm) / R_g. The stack from pbias to nbias sets the
* quiescent current of the pair by matching. The amplifier output ma and
* the stack node mb are ports so that a bench can break the loop there.
.subckt gm_conveyor vdd vss vcm in out outx slow slowb pbias nbias ma mb
xrg   in x vss  res_rin

* follower pair, sized as the stack, P wells at their sources for ss_cold headroom
xmn   dn gn x   vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp   dp gp x   x    sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-AB bias stack
xmsrc gn pbias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd  gn gn mb  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd  gp gp mb  mb   sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsnk gp nbias vss vss  sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulation amplifier, x on the inverting side
xma1  d1 vcm tail vss  sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2  ma x   tail vss  sky130_fd_pr__nfet_01v8      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3  d1 d1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4  ma d1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmat  tail nbias vss vss  sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm   mb vss  sky130_fd_pr__cap_mim_m3_1  w=22 l=22

* output mirrors, wide P for Vds headroom of xmn at ss_cold
xmpm1 dn  dn  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm2 out dn  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnm1 dp  dp  vss vss  sky130_fd_pr__nfet_01v8      w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm2 out dp  vss vss  sky130_fd_pr__nfet_01v8      w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller legs, fast speed only. They add about a quarter of the input
* current, the share that OTA1's Miller capacitor would draw from its
* output stage. The speed switches sit at the leg sources, so that no
* switch leakage reaches the mirror gates.
xmpm3 outx dn  vx  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.84 l=2 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmnm3 outx dp  nx  vss  sky130_fd_pr__nfet_01v8      w=0.46 l=2 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
* speed switches, on in fast speed
xslp  vx  slow  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsln  nx  slowb vss vss  sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gm_conveyor

* ------------------------------------------------------------------------------
* Assist with open regulation loops
* ------------------------------------------------------------------------------
.subckt gm_assist_open vdd vss slow ib vcm inp inn outp outn outxp outxn mpa mpb mna mnb

* bias split from ib, a quarter to each user
xmpdio ib    ib    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpmir nbias ib    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndio nbias nbias vss vss  sky130_fd_pr__nfet_01v8      w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xconvp vdd vss vcm inp outp outxp slow slowb ib nbias mpa mpb  gm_conveyor
xconvn vdd vss vcm inn outn outxn slow slowb ib nbias mna mnb  gm_conveyor

* speed inverter
xminvn slowb slow vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp slowb slow vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gm_assist_open

* ------------------------------------------------------------------------------
* Assist
* ------------------------------------------------------------------------------
.subckt gm_assist vdd vss slow ib vcm inp inn outp outn outxp outxn
xcore  vdd vss slow ib vcm inp inn outp outn outxp outxn mp mp mn mn  gm_assist_open
.ends gm_assist
