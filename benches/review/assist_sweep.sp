* ==============================================================================
* assist_sweep.sp    Gm assist current against input current, DC sweep
* ==============================================================================

.include corner.spice
.include ../../cells/integ1.spice
.include ../../cells/dac_bias.spice
.include ../../cells/bias.spice

* ------------------------------------------------------------------------------
* Supplies, references and speed
* ------------------------------------------------------------------------------

vdd     vdd      0     {vdd}
vss     vss      0     0
vcm     vcm      0     {vcm}
vref    vref     0     {vref}
vslow   slow_src 0     0
rslow   slow_src slow  1k

* ------------------------------------------------------------------------------
* Master bias and DAC reference
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 vdd ib_gm vdd ib_servo bias
xservo  vdd   vss   ib_servo vref sg sg ng pg dac_bias

* Start the bias core near its running point. From a zero start the
* operating point of the whole bench does not converge at ss_cold.
.nodeset v(xbias.pg)={vdd-0.75} v(xbias.nd)=0.6

* ------------------------------------------------------------------------------
* Differential input, 1 kOhm per side
* ------------------------------------------------------------------------------

vind    ind      0     0
einp    inp_src  vcm   ind 0 0.5
einn    inn_src  vcm   ind 0 -0.5
rsrcp   inp_src  inp   1k
rsrcn   inn_src  inn   1k

* ------------------------------------------------------------------------------
* DAC steering servo
* ------------------------------------------------------------------------------

* A held decision leaves C1 to integrate the full DAC current. Instead the
* servo steers each DAC tail between its two switches with analog gate
* levels, so that the DAC average balances the input as in the running loop
* and x1 settles at vcm. The main and copy cells share dp and dn.
exd     xd       0     x1p x1n 0.5
gsv     0        xs    xd 0 1m
rsv     xs       0     1g
csv     xs       0     1k
vgate   gate     0     {vcm/4}
edp     dp_src   gate  xs 0 -1
edn     dn_src   gate  xs 0 1
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Device under test, OTA1 output through probes
* ------------------------------------------------------------------------------

xint    vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm o1p o1n x1p x1n integ1
vo1p    o1p   x1p   0
vo1n    o1n   x1n   0

* R2 of integ2 into its virtual ground
xr2p    x1p   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}
xr2n    x1n   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}

* ------------------------------------------------------------------------------
* R_in at the corner
* ------------------------------------------------------------------------------

vrt     rtop  0     1
xrt     rtop  0     vss  sky130_fd_pr__res_high_po w={rin_w} l={rin_l}

.control
set num_threads=1
let pass = 1
let worst_pct = 0
let worst_ota_na = 0
let err_pct = 0
let ota_max = 0
let ota_min = 0
let x1_dev_mv = 0
let x1_cm_mv = 0
let rin = 0

save all @m.xint.xgm.xconvp.xmpm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xint.xgm.xconvp.xmnm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xint.xgm.xconvn.xmpm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xint.xgm.xconvn.xmnm2.msky130_fd_pr__nfet_01v8[id]

op
let rin = -1 / i(vrt)
let rin_kohm = rin / 1000
echo "rin_kohm = $&rin_kohm"

* ------------------------------------------------------------------------------
* Both speeds
* ------------------------------------------------------------------------------

foreach speed 0 1
  alter vslow dc = $speed
  let err_pct = 0
  let ota_max = -1
  let ota_min = 1
  let x1_dev_mv = 0
  let x1_cm_mv = 0

  * Each half starts from the balanced point at zero input; a cold start at
  * full input does not converge at ss_cold.
  foreach limit 0.72 -0.72
    if $limit > 0
      set step = 0.04
    else
      set step = -0.04
    end
    dc vind 0 $limit $step

    * a failed expression below leaves the half failed
    let half_pct = 1e9
    let sinkp = @m.xint.xgm.xconvp.xmnm2.msky130_fd_pr__nfet_01v8[id] - @m.xint.xgm.xconvp.xmpm2.msky130_fd_pr__pfet_01v8_lvt[id]
    let sinkn = @m.xint.xgm.xconvn.xmnm2.msky130_fd_pr__nfet_01v8[id] - @m.xint.xgm.xconvn.xmpm2.msky130_fd_pr__pfet_01v8_lvt[id]
    let assist = (sinkp - sinkn) / 2
    let ideal = (v(inp) - v(inn)) / (2 * rin)
    let half_pct = 100 * maximum(abs(assist - ideal)) / maximum(abs(ideal))
    let ota_out = (i(vo1p) - i(vo1n)) / 2
    let half_dm_mv = 1000 * maximum(abs(v(x1p) - v(x1n)) / 2)
    let half_cm_mv = 1000 * maximum(abs((v(x1p) + v(x1n)) / 2 - v(vcm)))

    if half_pct > err_pct
      let err_pct = half_pct
    end
    if maximum(ota_out) > ota_max
      let ota_max = maximum(ota_out)
    end
    if minimum(ota_out) < ota_min
      let ota_min = minimum(ota_out)
    end
    if half_dm_mv > x1_dev_mv
      let x1_dev_mv = half_dm_mv
    end
    if half_cm_mv > x1_cm_mv
      let x1_cm_mv = half_cm_mv
    end
  end

  let ota_change_na = 1e9 * (ota_max - ota_min)
  if $speed = 0
    set name = fast
  else
    set name = slow
  end
  echo "assist_err_pct_$name = $&err_pct"
  echo "ota1_out_change_na_$name = $&ota_change_na"
  echo "x1_dm_dev_mv_$name = $&x1_dev_mv"
  echo "x1_cm_dev_mv_$name = $&x1_cm_mv"

  if err_pct > worst_pct
    let worst_pct = err_pct
  end
  if ota_change_na > worst_ota_na
    let worst_ota_na = ota_change_na
  end

  * A sweep point where the steering runs out leaves x1 off vcm and voids it.
  if err_pct > 10 or x1_dev_mv > 50 or x1_cm_mv > 50
    let pass = 0
  end
end

echo "assist_err_pct = $&worst_pct"
echo "ota1_out_change_na = $&worst_ota_na"
echo "pass = $&pass"
.endc
.end
