* ==============================================================================
* ota.spice    two-stage Miller OTA with resistor-sensed CMFB
* ==============================================================================

.include loop_values.spice

.subckt ota vdd vss slow ib vcm inp inn outp outn senp senn params: pair_w=36 pair_l=2

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------

* 1 uA unit, moderate inversion for headroom at 1.62 V
xmref   ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58
* tail, 2 units
xmtail  tail  ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* weak inversion, area for flicker and offset; 36/2 by default, because the
* summing-node pole in integ2 caps the width there
xmin1   d1    inp   tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
xmin2   d2    inn   tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
* long and degenerated, low gm against the pair for flicker
xmld1   d1    cmfb  s1   vss  sky130_fd_pr__nfet_01v8     w=2  l=5   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmld2   d2    cmfb  s2   vss  sky130_fd_pr__nfet_01v8     w=2  l=5   ad=0.58  as=0.58  pd=4.58  ps=4.58
* about 250 kOhm, 0.25 V drop at the fast current
xrs1    s1    vss   vss  res_ota_deg
xrs2    s2    vss   vss  res_ota_deg

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* 2.5 units, source headroom at vcm + 0.5 V
xmsrcp  outp  ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
xmsrcn  outn  ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
* short L, small gate load on d1 and d2
xmdrvp  outp  d1    vss  vss  sky130_fd_pr__nfet_01v8     w=3  l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
xmdrvn  outn  d2    vss  vss  sky130_fd_pr__nfet_01v8     w=3  l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------

* about 84 kOhm, above 1/gm2 in both speeds
xrzp    d1    mp    vss  res_ota_zero
xrzn    d2    mn    vss  res_ota_zero
* 0.46 pF
xccp    mp    outp  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccn    mn    outn  sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Slow speed adds 0.4 Cc. When off, each added capacitor is shorted to its
* own output, so it neither floats nor loads the output.
xccxp   bp    outp  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xccxn   bn    outn  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
* on at the low-voltage node
xmswp   mp    slow  bp   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmswn   mn    slow  bn   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* hold gates, DC only
xmhnp   bp    slowb outp vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhpp   bp    slow  outp vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhnn   bn    slowb outn vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhpn   bn    slow  outn vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Speed inverter
* ------------------------------------------------------------------------------

xminvn  slowb slow  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp  slowb slow  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* about 3.4 MOhm, light load on the network
xrsp    senp  mid   vss  res_ota_sense
xrsn    senn  mid   vss  res_ota_sense
* 0.2 pF bypass, keeps the sense pole off the slow CM loop
xcsp    senp  mid   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn    senn  mid   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail, 2 units
xmctail ctail ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58
xmcm1   cmfb  mid   ctail vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xmcm2   cref  vcm   ctail vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
* Copies of a load, mirroring 1:1. At the load's current and degeneration
* the cmfb node is half the impedance of a half-size diode, which keeps its
* pole above the common-mode crossover once drawn.
xmcd1   cmfb  cmfb  sc1  vss  sky130_fd_pr__nfet_01v8     w=2  l=5   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcd2   cref  cref  sc2  vss  sky130_fd_pr__nfet_01v8     w=2  l=5   ad=0.58  as=0.58  pd=4.58  ps=4.58
xrsc1   sc1   vss   vss  res_ota_deg
xrsc2   sc2   vss   vss  res_ota_deg

.ends ota
