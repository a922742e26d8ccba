* ==============================================================================
* integ2.spice    second integrator, R2 into C2 with R_z
* ==============================================================================

.include loop_values.spice
.include ota.spice
.include integ2_bank.spice

.subckt integ2 vdd vss slow vcm x1p x1n ib_ota2 o2p o2n y2p y2n

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------

xr2p    x1p   s2p   vss  res_r2
xr2n    x1n   s2n   vss  res_r2

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

xota    vdd   vss   slow ib_ota2 vcm s2n s2p o2p o2n y2p y2n ota

* ------------------------------------------------------------------------------
* Feedback networks
* ------------------------------------------------------------------------------

* C2 to R_z, OTA2's lead to y2 and the feed-forward from x1, per side
xbankp  vdd   vss   slow vcm s2p zp y2p x1p integ2_bank
xbankn  vdd   vss   slow vcm s2n zn y2n x1n integ2_bank
xrzp    zp    y2p   vss  res_rz
xrzn    zn    y2n   vss  res_rz

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Each net takes the total wiring of its like in the extracted integ1:
* summing node as sp, output as x1 and amplifier output as o1 (tt).
cw_s2p  s2p   vss   215f
cw_s2n  s2n   vss   215f
cw_y2p  y2p   vss   290f
cw_y2n  y2n   vss   290f
cw_o2p  o2p   vss   117f
cw_o2n  o2n   vss   117f

.ends integ2
