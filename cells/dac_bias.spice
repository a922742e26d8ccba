* ==============================================================================
* dac_bias.spice    resistor servo setting the DAC cell gates
* ==============================================================================

.include dac_cell.spice

.subckt dac_bias vdd vss ib vref so sg ng pg

* ------------------------------------------------------------------------------
* Servo amplifier
* ------------------------------------------------------------------------------
* The pair's flicker reaches the input one to one, so it gets a large area.
* Its tail is the ib_servo sink itself.
xmin1 d1 ref  ib   vss  sky130_fd_pr__nfet_01v8      w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmin2 so vref ib   vss  sky130_fd_pr__nfet_01v8      w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long L for gain and flicker
xmld1 d1 d1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmld2 so d1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Dominant pole on the gate net, split between the rails so that sg powers
* up near mid-supply and the 1 uA tail slews it only about 0.45 V.
xcca  sg vdd  sky130_fd_pr__cap_mim_m3_1  w=56.9 l=56.9
xccb  sg vss  sky130_fd_pr__cap_mim_m3_1  w=56.9 l=56.9

* ------------------------------------------------------------------------------
* Reference leg, replica of a main P source
* ------------------------------------------------------------------------------
xpref vdd vss sg ref  dac_psource
* R_in's own pieces, so the full-scale ratio holds once R_in is drawn
xrref ref vss vss  res_rin

* ------------------------------------------------------------------------------
* N sink gate
* ------------------------------------------------------------------------------
xpng  vdd vss sg ng  dac_psource
xndia vss ng  ng     dac_nsink
xndib vss ng  ng     dac_nsink
* kickback filter, corner near 250 kHz
xcng  ng vss  sky130_fd_pr__cap_mim_m3_1  w=38 l=38

* ------------------------------------------------------------------------------
* P source gate
* ------------------------------------------------------------------------------
* A series filter resistor here would put its full thermal noise on every
* P source, so pg only takes a short link and rides on the 10 pF at sg.
xrpg  sg pg vss  sky130_fd_pr__res_high_po  w=2 l=2

.ends dac_bias
