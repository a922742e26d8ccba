* ==============================================================================
* integ1.spice    assisted first integrator with DAC and Gm copy
* ==============================================================================

.include loop_values.spice
.include ota.spice
.include cap_bank.spice
.include dac_cell.spice
.include gm_assist.spice

.subckt integ1 vdd vss slow vcm inp inn dp dn ng pg ib_ota1 ib_gm o1p o1n x1p x1n

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------

xrinp   inp   sp    vss  res_rin
xrinn   inn   sn    vss  res_rin

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* input pair at four times the default area, for offset under mismatch
xota    vdd   vss   slow ib_ota1 vcm sn sp o1p o1n x1p x1n ota pair_w=72 pair_l=4

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------

xc1p    vdd   vss   slow vcm sp x1p cap_bank w={c1_w} l={c1_l}
xc1n    vdd   vss   slow vcm sn x1n cap_bank w={c1_w} l={c1_l}

* ------------------------------------------------------------------------------
* Feedback DAC and its copy
* ------------------------------------------------------------------------------

xdacm   vdd   vss   pg   ng   dp dn sp  sn  dac_cell

xcbias  vdd   vss   pg   ng   pgc ngc pcb  dac_copy_bias
xdacc   vdd   vss   pgc  ngc  pcb dp dn x1n x1p dac_copy_cell
* Miller copy, fast speed only
xdacx   vdd   vss   slow pgc  ngc pcb dp dn x1n x1p dac_miller_cell

* ------------------------------------------------------------------------------
* Input current copy
* ------------------------------------------------------------------------------

xgm     vdd   vss   slow ib_gm vcm inp inn x1p x1n x1p x1n gm_assist


.ends integ1
