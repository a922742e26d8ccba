* ==============================================================================
* bias.spice    beta-multiplier reference with start-up and sinks
* ==============================================================================

.subckt bias vdd vss slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* mirror, 1 uA a branch
xmp1    nd    pg    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58
xmp2    pg    pg    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58
* four output units as one array, drawn alike for the narrow-width shift
xmn1    nd    nd    vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=4   m=4 mult=4 ad=0.29  as=0.29  pd=2.58  ps=2.58
* K = 4 against xmn1
xmn2    pg    nd    ns   vss  sky130_fd_pr__nfet_01v8     w=16 l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58
* about 73 kOhm, 1.0 uA a branch at tt
xrs     ns    vss   vss  sky130_fd_pr__res_high_po w=0.35 l=79

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Only the weak pull-up draws current once the core runs. The kick device
* then sits at zero gate drive and leaks picoamperes into pg.
* four at the longest binned L, about 0.3 uA
xmsu1   kick  vss   su1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2   su1   vss   su2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu3   su2   vss   su3  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu4   su3   vss   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low threshold, turns off the kick well below the operating point
xmsd    kick  nd    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2  l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmsk    pg    kick  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Speed gate switch
* ------------------------------------------------------------------------------

* Three of each divided sink's four units hang on ng_fast, which follows nd
* in fast speed and is held at vss in slow speed.
xmgs    nd    slowb ng_fast vss sky130_fd_pr__nfet_01v8   w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmgh    ng_fast slow vss vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

xminvn  slowb slow  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp  slowb slow  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------

* 0.25 uA units, one always on, three as one array on ng_fast
xmo1a   ib_ota1  nd      vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1b   ib_ota1  ng_fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmo2a   ib_ota2  nd      vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2b   ib_ota2  ng_fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmo3a   ib_gm    nd      vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3b   ib_gm    ng_fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmo4a   ib_comp  nd      vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo4b   ib_comp  ng_fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* servo tail, never divided
xmo5    ib_servo nd      vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
