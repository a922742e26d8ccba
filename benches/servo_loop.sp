* ==============================================================================
* servo_loop.sp    DAC bias servo loop gain, Tian injection
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* speed pin held low by a logic driver, ib_servo is never divided
vslow slowsrc 0 0
rslow slowsrc slow 1k

* The other sinks draw from vdd, as their consumers would.
xbias vdd 0 slow vdd vdd vdd vdd ib bias

* ------------------------------------------------------------------------------
* Servo with its break
* ------------------------------------------------------------------------------
xservo vdd 0 ib vref so sg ng pg  dac_bias

vsa   so  brka  0
vinj  brkb brka dc 0 ac 1
vsb   brkb sg   0
iinj  0   brkb  dc 0 ac 0

* ------------------------------------------------------------------------------
* DAC cells of integ1 as gate load
* ------------------------------------------------------------------------------
vdp   dpsrc 0  0
vdn   dnsrc 0  {vdd}
rdp   dpsrc dp 1k
rdn   dnsrc dn 1k

xcopybias vdd 0 pg ng pgc ngc pcb  dac_copy_bias
xmain vdd 0 pg  ng  dp dn sp sn  dac_cell
xcopy vdd 0 pgc ngc pcb dp dn xn xp  dac_copy_cell
xmill vdd 0 slow pgc ngc pcb dp dn xn xp  dac_miller_cell
vsp   sp 0  {vcm}
vsn   sn 0  {vcm}
vxp   xp 0  {vcm}
vxn   xn 0  {vcm}

.control
set num_threads=1
op
echo "servo_so_v = $&v(so)"
echo "servo_ref_v = $&v(xservo.ref)"
let ib_ua = 1e6 * @m.xbias.xmo5.msky130_fd_pr__nfet_01v8[id]
echo "ib_servo_ua = $&ib_ua"

* voltage injection
ac dec 50 10 1G
let va_v = v(so)
let vb_v = v(sg)
setplot ac1

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10 1G
let va_v = ac1.va_v
let vb_v = ac1.vb_v
let ia_i = i(vsa)
let ib_i = i(vsb)
wrdata loop_servo.txt va_v vb_v ia_i ib_i
.endc

.end
