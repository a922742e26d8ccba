* ==============================================================================
* lc_break.sp    OTA1 loop by L-C break against double injection
* ==============================================================================

.include corner.spice
.include ../../cells/integ1.spice
.include ../../cells/dac_bias.spice

* ------------------------------------------------------------------------------
* Supplies, references and speed
* ------------------------------------------------------------------------------

vdd     vdd      0     {vdd}
vss     vss      0     0
vcm     vcm      0     {vcm}
vref    vref     0     {vref}
vslow   slow_src 0     0
rslow   slow_src slow  1k
iota1   ib_ota1  0     1u
igm     ib_gm    0     1u
iservo  ib_servo 0     1u

* ------------------------------------------------------------------------------
* DAC reference and held decision
* ------------------------------------------------------------------------------

xservo  vdd   vss   ib_servo vref sg sg ng pg dac_bias

vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Input with DC servo
* ------------------------------------------------------------------------------

* The servo integrates x1 into the input level that balances the held DAC.
* Its unity gain sits near 1e-7 Hz, so it adds nothing to the loop above 10 Hz.
exd     xd       0     x1p x1n 0.5
gsv     0        xs    xd 0 1m
rsv     xs       0     1g
csv     xs       0     1k
einp    inp_src  vcm   xs 0 1
einn    inn_src  vcm   xs 0 -1
rsrcp   inp_src  inp   1k
rsrcn   inn_src  inn   1k

* ------------------------------------------------------------------------------
* Device under test and next stage
* ------------------------------------------------------------------------------

xint    vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm o1p o1n x1p x1n integ1

* R2 of integ2 into its virtual ground
xr2p    x1p   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}
xr2n    x1n   vcm   vss  sky130_fd_pr__res_high_po w={r2_w} l={r2_l}

* ------------------------------------------------------------------------------
* Loop break, both methods in series
* ------------------------------------------------------------------------------

* Double injection
vmap    o1p   ap    0
vinjp   bp    ap    0 ac 0
iinjp   0     bp    0 ac 0
vmbp    bp    cp    0

vman    o1n   an    0
vinjn   bn    an    0 ac 0
iinjn   0     bn    0 ac 0
vmbn    bn    cn    0

* L-C break. It stays shorted and disconnected while the injections run,
* then takes 1 GH and 1 F: 1 H would still load the OTA output below 100 kHz.
lbrkp   cp    x1p   1e-15
lbrkn   cn    x1n   1e-15
cbrkp   x1p   lcp   1e-24
cbrkn   x1n   lcn   1e-24
vlcp    lcp   vcm   0 ac 0
vlcn    lcn   vcm   0 ac 0

.control
set num_threads=1
let pass = 1
let pm_tian_deg = 0
let pm_lc_deg = 0

op
let x1_mv = 1000 * (v(x1p) - v(x1n)) / 2
echo "x1_dm_op_mv = $&x1_mv"

* ------------------------------------------------------------------------------
* Double injection, differential
* ------------------------------------------------------------------------------

alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 50 10 1g
let va_v = (v(ap) - v(an)) / 2
let vb_v = (v(bp) - v(bn)) / 2
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0

alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 50 10 1g
let ia_i = (i(vmap) - i(vman)) / 2
let ib_i = (i(vmbp) - i(vmbn)) / 2
let tv = -ac1.va_v / ac1.vb_v
let ti = -ia_i / ib_i
let loop = (tv * ti - 1) / (tv + ti + 2)
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* The loop gain starts below one (C1 blocks DC), so the margin is read at
* the last downward unity crossing.
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let f_unity = -1
meas ac f_unity when loop_mag=1 fall=last
if f_unity > 0
  meas ac ph_unity find loop_deg at=f_unity
  let pm_tian_deg = ph_unity - 360 * floor(ph_unity / 360) - 180
  let f_tian_mhz = f_unity / 1e6
  echo "f_tian_mhz = $&f_tian_mhz"
else
  let pass = 0
end
echo "pm_tian_deg = $&pm_tian_deg"

* ------------------------------------------------------------------------------
* L-C break, differential
* ------------------------------------------------------------------------------

alter lbrkp = 1e9
alter lbrkn = 1e9
alter cbrkp = 1
alter cbrkn = 1
alter @vlcp[acmag] = 0.5
alter @vlcn[acmag] = -0.5
ac dec 50 10 1g
let loop = -(v(o1p) - v(o1n)) / (v(x1p) - v(x1n))

let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let f_unity = -1
meas ac f_unity when loop_mag=1 fall=last
if f_unity > 0
  meas ac ph_unity find loop_deg at=f_unity
  let pm_lc_deg = ph_unity - 360 * floor(ph_unity / 360) - 180
  let f_lc_mhz = f_unity / 1e6
  echo "f_lc_mhz = $&f_lc_mhz"
else
  let pass = 0
end
echo "pm_lc_deg = $&pm_lc_deg"

echo "pass = $&pass"
.endc
.end
