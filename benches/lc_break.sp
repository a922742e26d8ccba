* ==============================================================================
* lc_break.sp    OTA1 loop by L-C break against double injection
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/comp.spice

* ------------------------------------------------------------------------------
* Supplies, references and logic pins
* ------------------------------------------------------------------------------

vdd     vdd      0     {vdd}
vss     vss      0     0
vcm     vcm      0     {vcm}
vref    vref     0     {vref}

* fast speed from a logic driver
vslow   slow_src 0     0
rslow   slow_src slow  1k

* clock held low, StrongARM precharged
vclk    clk_src  0     0
rclk    clk_src  clk   50

* ------------------------------------------------------------------------------
* Bias, DAC reference and the modulator around OTA1
* ------------------------------------------------------------------------------

xbias   vdd   vss   slow ib_ota1 ib_ota2 ib_gm ib_comp ib_servo bias
xdacref vdd   vss   ib_servo vref sg sg ng pg dac_bias

xint1   vdd   vss   slow vcm inp inn dp dn ng pg ib_ota1 ib_gm o1p o1n x1p x1n integ1
xint2   vdd   vss   slow vcm x2p x2n ib_ota2 y2p y2n y2p y2n integ2
xcomp   vdd   vss   clk y2p y2n ib_comp cdp cdn dout comp

* pad and logic load on dout
cdout   dout  vss   50f

* ------------------------------------------------------------------------------
* Held decision
* ------------------------------------------------------------------------------

* The DAC switches take the held decision from the bench, since no DC
* solution puts the SR latch in a defined state. The comparator stays on y2
* as its load, with its own drivers left on cdp and cdn.
vdps    dp_src   0     0
vdns    dn_src   0     {vdd}
rdp     dp_src   dp    1k
rdn     dn_src   dn    1k

* ------------------------------------------------------------------------------
* Input with DC servo
* ------------------------------------------------------------------------------

* The held DAC is balanced by -vref at the input, which is fed forward. The
* servos of held_servo.inc trim the input until x1 sits at its balance and
* the offset into integ2 until y2 does, so both integrators sit at their
* running operating point.
einp    inp_src  ffp   xs 0 1
einn    inn_src  ffn   xs 0 -1
.include held_servo.inc

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* No nodesets. With the servos of held_servo.inc, a nodeset on xs sent
* integ2_loop at ss_cold in fast speed into the transient fallback.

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
let meas_ok = 0
let readings = 0
let pm_tian_deg = 0
let pm_lc_deg = 0
let ph_tian = -1e9

op
let x1_mv = 1000 * (v(x1p) - v(x1n)) / 2
let in_mv = 1000 * (v(inp) - v(inn))
echo "x1_dm_op_mv = $&x1_mv"
echo "vin_op_mv = $&in_mv"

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
* the last downward unity crossing. Both readings start from values that
* no measurement gives, because a failed meas keeps its old value.
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let f_unity = -1
let ph_unity = -1e9
meas ac f_unity when loop_mag=1 fall=last
if f_unity > 0
  meas ac ph_unity find loop_deg at=f_unity
end
if f_unity > 0 and ph_unity > -1e9
  let pm_tian_deg = ph_unity - 360 * floor(ph_unity / 360) - 180
  let f_tian_mhz = f_unity / 1e6
  echo "f_tian_mhz = $&f_tian_mhz"
  let readings = readings + 1
end
echo "pm_tian_deg = $&pm_tian_deg"
let ph_tian = ph_unity

* ------------------------------------------------------------------------------
* L-C break, differential
* ------------------------------------------------------------------------------

alter lbrkp = 1e9
alter lbrkn = 1e9
alter cbrkp = 1
alter cbrkn = 1
alter @vlcp[acmag] = 0.5
alter @vlcn[acmag] = -0.5
* The L-C loop gain stays near one far above OTA1's crossover, past 1 GHz
* at ff_hot, so this sweep runs a decade further.
ac dec 50 10 10g
let loop = -(v(o1p) - v(o1n)) / (v(x1p) - v(x1n))

let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let f_unity = -1
let ph_unity = -1e9
meas ac f_unity when loop_mag=1 fall=last
if f_unity > 0
  meas ac ph_unity find loop_deg at=f_unity
end
if f_unity > 0 and ph_unity > -1e9 and ph_unity <> ph_tian
  let pm_lc_deg = ph_unity - 360 * floor(ph_unity / 360) - 180
  let f_lc_mhz = f_unity / 1e6
  echo "f_lc_mhz = $&f_lc_mhz"
  let readings = readings + 1
end
echo "pm_lc_deg = $&pm_lc_deg"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Every figure starts failed, and only both readings set meas_ok.
if readings = 2
  let meas_ok = 1
end
echo "meas_ok = $&meas_ok"
rusage time
.endc
.end
