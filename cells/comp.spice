* ==============================================================================
* comp.spice    StrongARM comparator with retimed non-overlapping DAC drive
* ==============================================================================

* ------------------------------------------------------------------------------
* Logic gates
* ------------------------------------------------------------------------------

* Gate PMOS are 0.25 um long, because at minimum length pfet_01v8 leaks
* about 45 nA per um at ff_hot, as much as the whole slow-speed bias.
.subckt comp_inv a y vdd vss wn=0.42 wp=0.84 lenn=0.15 lenp=0.25
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comp_inv

.subckt comp_nand2 a b y vdd vss wn=0.84 wp=0.84
xmna y   a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comp_nand2

.subckt comp_nand3 a b c y vdd vss wn=0.84 wp=0.84
xmna y    a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc mid2 c vss  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y    a vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y    b vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc y    c vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comp_nand3

.subckt comp_nor2 a b y vdd vss wn=0.42 wp=1.68
xmna y   a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb y   b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comp_nor2

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------

* The pair runs on the ib_comp sink itself, 1 uA fast and 0.25 uA slow.
.subckt comp_preamp vdd vss inp inn ib outp outn
* weak inversion pair, fits vcm = 0.81 V
xma1 outn inp ib   vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
xma2 outp inn ib   vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
* strong inversion diode loads set the gain, twice the width for twice the
* current keeps the output level
xma3 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xma4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The StrongARM's precharge drives its pair's channel charge into these
* nets, and the diode loads cannot pull them down. Each capacitor (about
* 35 fF) takes that charge under the rail while the pair current carries it
* away. Without them ap reached 1.96 V in the whole loop at tt.
xcka outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xckb outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* A fully steered pair leaves the off side's load without current, at vdd,
* and the kick then lifted it 63 mV above vdd at ff_hot. These clamps hold
* that side about one PMOS threshold above the other, so that the kick
* starts below the rail. Near balance each still conducts through its
* channel at zero bias, so they are narrow and long: at w = 1, l = 0.5
* they cut the slow-speed gain at fs, 85 C from 7.1 to 2.3 dB.
xcl1 outn outn outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl2 outp outp outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comp_preamp

.subckt comp vdd vss clk y2p y2n ib_comp dp dn dout

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* long first stage limits crowbar current on the 5 ns pin edges
xclk1 clk  clkb vdd vss comp_inv wn=0.42 wp=0.84 lenn=0.5 lenp=0.5
* drives the tail, precharge and delay-line gates
xclk2 clkb clki vdd vss comp_inv wn=0.84 wp=1.68
* estimated wire load
cw_clk clki vss 10f
* The latch clock lags clki by two stages. On the falling edge the capture
* gates close before precharge starts, because precharge pulls the losing
* output down for a moment through the cross pair and would flip the latch.
xclk3 clki clkm vdd vss comp_inv
xclk4 clkm clks vdd vss comp_inv wn=0.84 wp=1.68

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------

xpre vdd vss y2p y2n ib_comp ap an comp_preamp

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* clocked tail, strong for fast regeneration
xms0  stail clks vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
* lvt input pair, the preamp output sits at 0.75 V at ss_cold
xms1  sd1   ap   stail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2  sd2   an   stail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt NMOS pair starts regeneration early at ss_cold; an lvt PMOS pair
* gains little and leaks 0.2 uA at ff_hot
xms3  outn  outp sd1   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4  outp  outn sd2   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5  outn  outp vdd   vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6  outp  outn vdd   vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge while clk is low, long against leakage
xms7  outn  clks vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms8  outp  clks vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms9  sd1   clks vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms10 sd2   clks vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The weak pull-up puts the trip point 120 mV or more below the StrongARM's
* metastable level at every corner, so an unresolved StrongARM sets neither
* side of the capture latch. Equal loads on both outputs.
xdec1 outn dec1 vdd vss comp_inv wn=1 wp=0.42 lenp=1
xdec0 outp dec0 vdd vss comp_inv wn=1 wp=0.42 lenp=1

* ------------------------------------------------------------------------------
* Retiming delay line
* ------------------------------------------------------------------------------

* The dly node is discharged through a poly resistor while clk is high, so
* t_r is about 0.7 RC and follows neither vdd nor the MOS corner.
* Fast reset while clk is low. A reset ten times weaker (l = 2) cost 13
* more time points a clock in the whole loop, not fewer.
xmd1 dly  clki vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.65 MOhm sets t_r with the receiver gate
xrd  dly  dmid vss  sky130_fd_pr__res_high_po w=0.35 l=700
* gates the discharge with clk
xmd2 dmid clki vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long receiver limits crowbar on the slow ramp
xdly1 dly  dlyb vdd vss comp_inv wn=0.42 wp=0.42 lenn=1 lenp=1
* minimum size edge restore
xdly2 dlyb dlyr vdd vss comp_inv
xdly3 dlyr clkd vdd vss comp_inv

* ------------------------------------------------------------------------------
* Capture latch, open from clk to clkd
* ------------------------------------------------------------------------------

* The capture latch takes the decision only while clki is high and dlyr has
* not yet fallen, one gate ahead of the clkd edge. A decision that arrives
* later is dropped and the previous bit stays. On the falling edge clki
* closes it before precharge, which dips the losing output for a moment.
* minimum size, light loads
xcset  clki  dlyr dec1 cset_b vdd vss comp_nand3
xcrst  clki  dlyr dec0 crst_b vdd vss comp_nand3
xcq    cset_b cqb  cq   vdd vss comp_nand2
xcqb   crst_b cq   cqb  vdd vss comp_nand2

* ------------------------------------------------------------------------------
* Output latch, loaded at the clkd edge
* ------------------------------------------------------------------------------

* The output latch copies the closed capture latch while clkd is high, so
* every DAC edge starts at the clkd edge whatever the overdrive.
* Neither latch has a reset. Benches start both with .ic on cq, cqb, q and
* qb, since a failed operating point would leave them metastable.
* minimum size, light loads
xset  clkd  cq    set_b vdd vss comp_nand2
xrst  clkd  cqb   rst_b vdd vss comp_nand2
xsrq  set_b qb    q     vdd vss comp_nand2
xsrqb rst_b q     qb    vdd vss comp_nand2

* ------------------------------------------------------------------------------
* DAC drivers
* ------------------------------------------------------------------------------

* Each NOR waits for the other driver's output to fall, so dp and dn are
* never high together at the DAC switches.
* minimum size, delay only sets the non-overlap gap
xnorp qb    dn   dpg vdd vss comp_nor2
xnorn q     dp   dng vdd vss comp_nor2
xdpb  dpg   dpb  vdd vss comp_inv
xdnb  dng   dnb  vdd vss comp_inv
* about 100 fF of PMOS switch gates and wire
xdpo  dpb   dp   vdd vss comp_inv wn=1 wp=2
xdno  dnb   dn   vdd vss comp_inv wn=1 wp=2
* estimated wire load
cw_dp dp vss 20f
* estimated wire load
cw_dn dn vss 20f

* ------------------------------------------------------------------------------
* Logic output
* ------------------------------------------------------------------------------

* One minimum stage drives the 50 fF pad and logic load. A weaker one
* gave slower dout edges that cost more time points, not fewer. The dummy
* gives q the same load as qb, so dp and dn switch alike.
xdo1 qb    dout   vdd vss comp_inv
xdo0 q     qdummy vdd vss comp_inv

.ends comp
