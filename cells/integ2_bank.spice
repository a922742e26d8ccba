* ==============================================================================
* integ2_bank.spice    integ2's C2, lead and feed-forward capacitors
* ==============================================================================

.subckt integ2_bank vdd vss slow vcm sum zout yout xin

* ------------------------------------------------------------------------------
* Fixed units
* ------------------------------------------------------------------------------

xc2     zout  sum   sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l}
xlead   yout  sum   sky130_fd_pr__cap_mim_m3_1 w={lead_w} l={lead_l}
xfeed   xin   sum   sky130_fd_pr__cap_mim_m3_1 w={feed_w} l={feed_l}

* ------------------------------------------------------------------------------
* Slow-speed units
* ------------------------------------------------------------------------------

* seven C2 units and the added lead on one switched bottom node
xc2s    ctop  bot   sky130_fd_pr__cap_mim_m3_1 w={c2a_w} l={c2a_l} m=7 mult=7
xleads  ltop  bot   sky130_fd_pr__cap_mim_m3_1 w={leada_w} l={leada_l}

* ------------------------------------------------------------------------------
* Series switches
* ------------------------------------------------------------------------------

* zout side, under 1 kOhm across the +-0.5 V swing
xmcton  zout  slow  ctop vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmctop  zout  slowb ctop vdd  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58
* yout side, a few kOhm against 0.35 pF
xmlton  yout  slow  ltop vss  sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmltop  yout  slowb ltop vdd  sky130_fd_pr__pfet_01v8_lvt w=5  l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58
* sum side, at vcm
xmsbn   sum   slow  bot  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmsbp   sum   slowb bot  vdd  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Hold switches
* ------------------------------------------------------------------------------

* minimum size, DC only
xmhcn   vcm   slowb ctop vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhcp   vcm   slow  ctop vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhln   vcm   slowb ltop vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhlp   vcm   slow  ltop vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhbn   vcm   slowb bot  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhbp   vcm   slow  bot  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Speed inverter
* ------------------------------------------------------------------------------

xminvn  slowb slow  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp  slowb slow  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends integ2_bank
