* ==============================================================================
* cap_bank.spice    integrating capacitor, one unit plus seven for slow
* ==============================================================================

.subckt cap_bank vdd vss slow vcm sum out w=10 l=10

* ------------------------------------------------------------------------------
* Fixed unit
* ------------------------------------------------------------------------------

xcu0    out   sum   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}

* ------------------------------------------------------------------------------
* Slow-speed units
* ------------------------------------------------------------------------------

xcu1    top   bot   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xcu2    top   bot   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xcu3    top   bot   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xcu4    top   bot   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xcu5    top   bot   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xcu6    top   bot   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xcu7    top   bot   sky130_fd_pr__cap_mim_m3_1 w={w} l={l}

* ------------------------------------------------------------------------------
* Series switches
* ------------------------------------------------------------------------------

* out side, under 1 kOhm across the +-0.5 V swing
xmston  out   slow  top  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmstop  out   slowb top  vdd  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58
* sum side, at vcm
xmsbn   sum   slow  bot  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmsbp   sum   slowb bot  vdd  sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Hold switches
* ------------------------------------------------------------------------------

* minimum size, DC only
xmhtn   vcm   slowb top  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhtp   vcm   slow  top  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhbn   vcm   slowb bot  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhbp   vcm   slow  bot  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Speed inverter
* ------------------------------------------------------------------------------

xminvn  slowb slow  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp  slowb slow  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends cap_bank
