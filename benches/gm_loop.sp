* ==============================================================================
* gm_loop.sp    conveyor regulation loops by double injection
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/integ1.spice

* ------------------------------------------------------------------------------
* Supplies, references and speed pin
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
.nodeset v(xgm.xconvp.x)={vcm} v(xgm.xconvn.x)={vcm}
.nodeset v(ap)={vcm} v(an)={vcm} v(bp)={vcm} v(bn)={vcm}
.nodeset v(xgm.xconvp.gn)={vcm+0.55} v(xgm.xconvn.gn)={vcm+0.55}
.nodeset v(xgm.xconvp.gp)={vcm-0.4} v(xgm.xconvn.gp)={vcm-0.4}

* ------------------------------------------------------------------------------
* Input through the source and R_in to OTA1's virtual ground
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

xgm     vdd   vss   slow ib_gm vcm inp inn outp outn outxp outxn mpa mpb mna mnb gm_assist_open
vx1p    outp  vcm   0
vx1n    outn  vcm   0
vx1xp   outxp vcm   0
vx1xn   outxn vcm   0

* ------------------------------------------------------------------------------
* Loop breaks between the regulation amplifier and its stack
* ------------------------------------------------------------------------------

vmap    mpa   ap    0
vinjp   bp    ap    0 ac 0
iinjp   0     bp    0 ac 0
vmbp    bp    mpb   0

vman    mna   an    0
vinjn   bn    an    0 ac 0
iinjn   0     bn    0 ac 0
vmbn    bn    mnb   0

.control
set num_threads=1
let slow_v = 0
let vdd_v = 0
op
let vdd_v = v(vdd)

foreach speed 0 1
  if $speed = 0
    set speedname = fast
  else
    set speedname = slow
  end
  * the speed pin at a full logic level
  let slow_v = $speed * vdd_v
  alter vslow dc = $&slow_v

  * ----------------------------------------------------------------------------
  * Zero input, then the largest input of the assist sweep
  * ----------------------------------------------------------------------------

  foreach level 0 0.72
    if $level = 0
      set levelname = zero
    else
      set levelname = full
    end
    alter vind dc = $level
    op
    let xp_mv = 1000 * (v(xgm.xconvp.x) - v(vcm))
    let xn_mv = 1000 * (v(xgm.xconvn.x) - v(vcm))
    let gm_na = 1e9 * (i(vx1p) - i(vx1n)) / 2
    echo "xp_op_{$speedname}_{$levelname}_mv = $&xp_mv"
    echo "xn_op_{$speedname}_{$levelname}_mv = $&xn_mv"
    echo "assist_op_{$speedname}_{$levelname}_na = $&gm_na"

    foreach side p n
      set tag = {$speedname}_{$side}_{$levelname}

      alter vinj$side acmag = 1
      ac dec 50 10 1g
      let va_v = v(a$side)
      let vb_v = v(b$side)
      set fname = gm_v_{$tag}.txt
      wrdata $fname va_v vb_v
      alter vinj$side acmag = 0

      alter iinj$side acmag = 1
      ac dec 50 10 1g
      let ia_i = i(vma$side)
      let ib_i = i(vmb$side)
      set fname = gm_i_{$tag}.txt
      wrdata $fname ia_i ib_i
      alter iinj$side acmag = 0
    end
  end
end
.endc
.end
