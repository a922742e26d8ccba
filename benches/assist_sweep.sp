* ==============================================================================
* assist_sweep.sp    Gm assist current against input current, DC sweep
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/integ1.spice

* ------------------------------------------------------------------------------
* Supplies, references and speed
* ------------------------------------------------------------------------------

vdd     vdd      0     {vdd}
vss     vss      0     0
vcm     vcm      0     {vcm}
vslow   slow_src 0     0
rslow   slow_src slow  1k

* ------------------------------------------------------------------------------
* Master bias, other users as diodes like their own
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xld1    ib_ota1  ib_ota1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld2    ib_ota2  ib_ota2  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld4    ib_comp  ib_comp  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld5    ib_servo ib_servo vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start the bias core and the conveyors near their running point, so that
* the operating point converges by itself at every corner.
.nodeset v(xbias.pg)={vdd-0.6} v(xbias.nd)=0.63
.nodeset v(xgm.xcore.xconvp.x)={vcm} v(xgm.xcore.xconvn.x)={vcm}
.nodeset v(xgm.mp)={vcm} v(xgm.mn)={vcm}
.nodeset v(xgm.xcore.xconvp.gn)={vcm+0.55} v(xgm.xcore.xconvn.gn)={vcm+0.55}
.nodeset v(xgm.xcore.xconvp.gp)={vcm-0.4} v(xgm.xcore.xconvn.gp)={vcm-0.4}

* ------------------------------------------------------------------------------
* Differential input, 1 kOhm per side, R_in into OTA1's virtual ground
* ------------------------------------------------------------------------------

vind    ind      0     0
einp    inp_src  vcm   ind 0 0.5
einn    inn_src  vcm   ind 0 -0.5
rsrcp   inp_src  inp   1k
rsrcn   inn_src  inn   1k
xrinp   inp   vcm   vss  sky130_fd_pr__res_high_po w={rin_w} l={rin_l}
xrinn   inn   vcm   vss  sky130_fd_pr__res_high_po w={rin_w} l={rin_l}

* ------------------------------------------------------------------------------
* Device under test, outputs into x1 held at vcm by OTA1
* ------------------------------------------------------------------------------

xgm     vdd   vss   slow ib_gm vcm inp inn gmp gmn gxp gxn gm_assist
vgmp    gmp   vcm   0
vgmn    gmn   vcm   0
vgxp    gxp   vcm   0
vgxn    gxn   vcm   0

* ------------------------------------------------------------------------------
* R_in at the corner
* ------------------------------------------------------------------------------

vrt     rtop  0     1
xrt     rtop  0     vss  sky130_fd_pr__res_high_po w={rin_w} l={rin_l}

.control
set num_threads=1
let rin = 0
let ideal_max = 0
let slow_v = 0

op
let rin = 1 / abs(i(vrt))
let rin_kohm = rin / 1000
echo "rin_kohm = $&rin_kohm"

* ------------------------------------------------------------------------------
* Both speeds
* ------------------------------------------------------------------------------

foreach speed 0 1
  * the speed pin at a full logic level
  let slow_v = $speed * v(vdd)
  alter vslow dc = $&slow_v
  if $speed = 0
    set name = fast
  else
    set name = slow
  end
  alter vind dc = 0
  op

  * Each half starts from the balanced point at zero input; a cold start at
  * full input does not converge at ss_cold.
  foreach limit 0.72 -0.72
    if $limit > 0
      set step = 0.04
      set half = pos
    else
      set step = -0.04
      set half = neg
    end
    dc vind 0 $limit $step

    * the assist sinks from x1, so its current into vgmp is negative
    let assist = -(i(vgmp) - i(vgmn)) / 2
    let ideal = (v(inp) - v(inn)) / (2 * rin)
    let ideal_max = maximum(abs(ideal))
    let half_pct = 100 * maximum(abs(assist - ideal)) / ideal_max
    echo "assist_err_pct_{$name}_{$half} = $&half_pct"

    * Miller legs against the input current, 23 % in fast speed, none in slow
    let legs = -(i(vgxp) - i(vgxn)) / 2
    let half_legs_pct = 100 * maximum(legs) / ideal_max
    if $limit < 0
      let half_legs_pct = 100 * maximum(-legs) / ideal_max
    end
    echo "miller_legs_pct_{$name}_{$half} = $&half_legs_pct"
  end
end
.endc
.end
