* ==============================================================================
* comp_timing.sp    comparator delay, edge spread, overlap and hold window
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/dac_bias.spice
.include ../cells/integ2.spice
.include ../cells/comp.spice

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------

* Each run holds one overdrive on y2 and starts both latches at the opposite
* bit, so every resolved decision moves the DAC at the first clock edge.
.param tclk    = 488.28125n
.param slowsel = 0
.param od      = 1u
.param bit0    = 0

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* Ideal supply. A 2 Ohm source resistance couples every block through vdd
* and the operating point then fails at ss_cold.
vsup   vdd 0      {vdd}
* comparator supply current
vicomp vdd vddc   0
vrefs  vref 0     {vref}
vcms   vcm 0      {vcm}

* ------------------------------------------------------------------------------
* Clock and speed pin
* ------------------------------------------------------------------------------

* 50 Ohm source with 5 ns edges, first rising edge at T/4
vclk   clk_src 0  pulse(0 {vdd} {tclk/4} 5n 5n {tclk/2-5n} {tclk})
rclk   clk_src clk 50

* Time-step guards. A trapezoidal step longer than about twice the
* StrongARM's regeneration constant flips a microvolt decision, and at
* ss_cold the error control alone let a 1 uV decision through wrong. The
* first train caps the step at 25 ps for 10 ns from the clock edge. The
* second caps it at 50 ps up to 30 ns, so the clkd and DAC edges are
* resolved alike in every run.
vtick1 tick1 0    pulse(0 1 {tclk/4} 25p 25p 25p 100p 100)
rtick1 tick1 0    1meg
vtick2 tick2 0    pulse(0 1 {tclk/4+10n} 50p 50p 50p 200p 100)
rtick2 tick2 0    1meg

* speed pin from a logic driver
vslow  slow_src 0 {slowsel*vdd}
rslow  slow_src slow 1k

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------

* first-integrator sinks return to the supply
xbias  vdd 0 slow vdd ib_ota2 vdd ib_comp ib_servo bias

* ------------------------------------------------------------------------------
* y2 from the second integrator
* ------------------------------------------------------------------------------

* A bench servo sets integ2's input so that y2p - y2n sits at od in the
* operating point, within 1e-3 of it since OTA2 adds its own DC gain. Its
* gain is only ten, because a stiffer loop fails the operating point. The
* gate turns it off 1 ns into the run, and x1 then stays on the 1 pF hold
* node, so OTA2 alone takes the comparator's kickback.
vgate  gate 0     pwl(0 1 1n 1 2n 0)
bsrv   0 srv      i = v(gate)*(1e-5*(v(y2p) - v(y2n) - {od}) - 1e-6*v(srv))
csrv   srv 0      1p
ex1p   x1p_src vcm srv 0  0.5
ex1n   x1n_src vcm srv 0 -0.5
rx1p   x1p_src x1p 10k
rx1n   x1n_src x1n 10k

xinteg2 vdd 0 slow vcm x1p x1n ib_ota2 y2p y2n y2p y2n integ2

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xcomp  vddc 0 clk y2p y2n ib_comp dp dn dout comp

* next stage: pad and logic load on dout
cdout  dout 0 50f

* ------------------------------------------------------------------------------
* DAC cells on dp and dn
* ------------------------------------------------------------------------------

* Main, copy and Miller copy cells with their own gate bias, outputs at the
* first integrator's virtual ground and x1, both held at vcm here.
xdacref vdd 0 ib_servo vref sg sg ng pg dac_bias
xdacm   vdd 0 pg  ng  dp dn vcm vcm dac_cell
xcbias  vdd 0 pg  ng  pgc ngc pcb dac_copy_bias
xdacc   vdd 0 pgc ngc pcb dp dn vcm vcm dac_copy_cell
xdacx   vdd 0 slow pgc ngc pcb dp dn vcm vcm dac_miller_cell

* Defined start of both latches. .ic on these nets fails the operating point
* at ss_cold, and the transient operating point that ngspice falls back on
* ignores it. A 1 kOhm pull on each latch net, gated like the servo, sets the
* start bit instead and is gone long before the first clock edge.
bpcq   0 xcomp.cq  i = v(gate)*1m*({bit0*vdd} - v(xcomp.cq))
bpcqb  0 xcomp.cqb i = v(gate)*1m*({(1-bit0)*vdd} - v(xcomp.cqb))
bpq    0 xcomp.q   i = v(gate)*1m*({bit0*vdd} - v(xcomp.q))
bpqb   0 xcomp.qb  i = v(gate)*1m*({(1-bit0)*vdd} - v(xcomp.qb))

* ------------------------------------------------------------------------------
* Preamp copy for .noise
* ------------------------------------------------------------------------------

* Own bias block and inputs at vcm. The StrongARM pair with its channel on,
* as during a decision, loads each output.
xbiasn vdd 0 slow vdd vdd vdd ib_noise vdd bias
vnip   nip vcm    dc 0 ac 1
vnin   nin vcm    0
xpren  vdd 0 nip nin ib_noise apn ann comp_preamp
xnlp   0 apn 0 0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnln   0 ann 0 0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Error control of the loop benches. The default charge tolerance leaves the
* latch nodes outside it. KLU is left off, because .noise cannot run with it
* and the solver can't be changed within a run.
.option trtol=0.5 chgtol=1e-15
.option noinit

.control
set num_threads=1
* transient operating point long enough for the bias start-up at ss_cold
optran 1 1 1 100n 50u 0
compose level values 1e-6 1e-5 1e-4 1e-3 1e-2 0.1 0.3
let nlevel = length(level)

* Worst-of figures start at a value that fails and count what they have
* taken, so a figure that no run reached stays failing.
let td_worst = 1
let ntd = 0
let overlap_worst = 1
let noverlap = 0
let above_worst = 1e9
let below_worst = 1e9
let nextreme = 0
let start_faults = 0

* Preamp input noise of each speed, an estimate: ngspice has no periodic
* noise analysis. The output noise from 10 Hz to 1 GHz is referred to the
* input by the preamp's gain at 10 Hz. Spectra and totals are in V/rtHz and
* V. Both speeds run ahead of every transient, so that their plots are
* noise1 to noise4, and each result passes to the const plot as text.
alterparam slowsel = 0
reset
noise v(apn, ann) vnip dec 20 10 1g
alterparam slowsel = 1
reset
noise v(apn, ann) vnip dec 20 10 1g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain_fast_text = "$&gain"
setplot noise2
let out_rms = onoise_total
set out_fast_text = "$&out_rms"
setplot noise3
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain_slow_text = "$&gain"
setplot noise4
let out_rms = onoise_total
set out_slow_text = "$&out_rms"
setplot const
let noise_fast_uv = 1e6*$out_fast_text/$gain_fast_text
let noise_slow_uv = 1e6*$out_slow_text/$gain_slow_text
let gain_fast_db = 20*log10($gain_fast_text)
let gain_slow_db = 20*log10($gain_slow_text)

let speed = 0
while speed lt 2

  * speed setting
  if speed = 0
    let tclk = 488.28125e-9
    alterparam tclk = 488.28125n
    alterparam slowsel = 0
  else
    let tclk = 3906.25e-9
    alterparam tclk = 3906.25n
    alterparam slowsel = 1
  end
  let tstop = 1.25*tclk
  let tmax = tclk/100

  let noise_uv = noise_fast_uv
  let gain_db = gain_fast_db
  if speed = 1
    let noise_uv = noise_slow_uv
    let gain_db = gain_slow_db
  end

  let rmin = 1e9
  let rmax = -1e9
  let fmin = 1e9
  let fmax = -1e9
  let nres = 0
  let failures = 0
  let held = 0
  let window = 1e9
  let nwindow = 0
  let tau_worst = 1e9
  let margin_worst = -1e9
  let isum = 0

  let sign = 1
  while sign gt -2
    let tdec1u = 0
    let tdec10u = 0
    let tclose1u = 0

    let n = 0
    while n lt nlevel
      let overdrive = sign*level[n]
      if sign gt 0
        alterparam bit0 = 0
      else
        alterparam bit0 = 1
      end
      alterparam od = $&overdrive
      reset
      save clk dp dn dout y2p y2n vicomp#branch vdd
      save xcomp.dec1 xcomp.dec0 xcomp.dlyr xcomp.ap xcomp.an
      save xcomp.cq xcomp.cqb xcomp.q xcomp.qb
      tran 0.1n $&tstop 0 $&tmax

      * nets that move for this sign
      let vh = v(vdd)[0]/2
      if sign gt 0
        let up = v(dp)
        let down = v(dn)
        let right = v(xcomp.dec1)
        let wrong = v(xcomp.dec0)
        let dout_goal = 1
      else
        let up = v(dn)
        let down = v(dp)
        let right = v(xcomp.dec0)
        let wrong = v(xcomp.dec1)
        let dout_goal = 0
      end
      let last = length(up) - 1
      let bad = 0

      * Defined start, 2 ns before the first clock edge. A failed meas keeps
      * its old value, so each starts at -1, which fails one net of each pair.
      let tstart = tclk/4 - 2n
      let cq_start = -1
      let cqb_start = -1
      let q_start = -1
      let qb_start = -1
      let up_start = -1
      let down_start = -1
      meas tran cq_start find v(xcomp.cq) at=$&tstart
      meas tran cqb_start find v(xcomp.cqb) at=$&tstart
      meas tran q_start find v(xcomp.q) at=$&tstart
      meas tran qb_start find v(xcomp.qb) at=$&tstart
      meas tran up_start find up at=$&tstart
      meas tran down_start find down at=$&tstart
      if sign gt 0
        let high_bit = 0
      else
        let high_bit = 1
      end
      let start_ok = ((cq_start gt vh) eq high_bit) and ((cqb_start gt vh) eq (1 - high_bit))
      let start_ok = start_ok and ((q_start gt vh) eq high_bit) and ((qb_start gt vh) eq (1 - high_bit))
      let start_ok = start_ok and (up_start lt vh) and (down_start gt vh)
      if start_ok = 0
        let start_faults = start_faults + 1
      end

      * preamp outputs against the rails
      let vtop = v(vdd)[0]
      let above = 1e3*(vecmax(v(xcomp.ap)) - vtop)
      if vecmax(v(xcomp.an)) - vtop gt above/1e3
        let above = 1e3*(vecmax(v(xcomp.an)) - vtop)
      end
      let below = -1e3*vecmin(v(xcomp.ap))
      if -vecmin(v(xcomp.an)) gt below/1e3
        let below = -1e3*vecmin(v(xcomp.an))
      end
      if (nextreme = 0) or (above gt above_worst)
        let above_worst = above
      end
      if (nextreme = 0) or (below gt below_worst)
        let below_worst = below
      end
      let nextreme = nextreme + 1

      * clock edge, close of the capture latch and y2 before the edge
      meas tran tc when v(clk)=$&vh rise=1
      meas tran tclose when v(xcomp.dlyr)=$&vh fall=1
      let tquiet = tclk/4
      let y2d = v(y2p) - v(y2n)
      meas tran y2at find y2d at=$&tquiet
      if abs(y2at - overdrive) gt 0.02*level[n]
        let bad = bad + 1
      end

      * decision, or a held bit
      let tr = 0
      let tf = 0
      let tdec = 0
      let started = (up[0] lt vh) and (down[0] gt vh) and (right[0] lt vh)
      let moved = (vecmax(up) gt vh) or (vecmin(down) lt vh)
      let settled = (up[last] gt vh) and (down[last] lt vh)
      let tsample = 0.75*tclk
      meas tran dout_sample find v(dout) at=$&tsample
      let dout_ok = (dout_sample gt vh) eq dout_goal
      let undecided = (vecmax(right) lt vh) and (vecmax(wrong) lt vh)
      if started = 0
        let bad = bad + 1
      else
        if moved = 0
          let bad = bad + 1
          if undecided
            let held = held + 1
          end
        end
      end
      if started and moved
        if settled and dout_ok and (vecmax(right) gt vh)
          meas tran tup when up=$&vh rise=1
          meas tran tdown when down=$&vh fall=1
          meas tran tright when right=$&vh rise=1
          let tr = tup - tc
          let tf = tdown - tc
          let tdec = tright - tc
          let after = tup + 1n
          meas tran upmin min up from=$&after to=$&tstop
          let after = tdown + 1n
          meas tran downmax max down from=$&after to=$&tstop
          if (upmin lt vh) or (downmax gt vh) or (tr gt tclk/4) or (tf gt tclk/4)
            let bad = bad + 1
          end
        else
          let bad = bad + 1
        end
      end
      if vecmax(wrong) gt vh
        let bad = bad + 1
      end

      * both DAC gates above vdd/2
      let both = (v(dp) + v(dn) - abs(v(dp) - v(dn)))/2
      let overlap = 0
      if vecmax(both) gt vh
        let tboth = 0
        if both[0] lt vh
          meas tran tboth when both=$&vh rise=1
        end
        let overlap = tstop - tboth
        if both[last] lt vh
          meas tran tsplit when both=$&vh fall=1
          let overlap = tsplit - tboth
        end
      end
      if (noverlap = 0) or (overlap gt overlap_worst)
        let overlap_worst = overlap
      end
      let noverlap = noverlap + 1

      * comparator supply current over one clock
      let tfrom = tclk/4
      meas tran icomp avg vicomp#branch from=$&tfrom to=$&tstop
      let isum = isum + icomp

      let overdrive_uv = 1e6*overdrive
      let rise_ns = 1e9*tr
      let fall_ns = 1e9*tf
      let dec_ns = 1e9*tdec
      let y2_uv = 1e6*y2at
      echo "run overdrive_uv $&overdrive_uv y2_uv $&y2_uv dec_ns $&dec_ns rise_ns $&rise_ns fall_ns $&fall_ns errors $&bad start_ok $&start_ok above_mv $&above below_mv $&below"

      * edge spread and delay over the resolved runs
      if bad = 0
        if (nres = 0) or (tr lt rmin)
          let rmin = tr
        end
        if (nres = 0) or (tr gt rmax)
          let rmax = tr
        end
        if (nres = 0) or (tf lt fmin)
          let fmin = tf
        end
        if (nres = 0) or (tf gt fmax)
          let fmax = tf
        end
        if (ntd = 0) or (tr gt td_worst)
          let td_worst = tr
        end
        if tf gt td_worst
          let td_worst = tf
        end
        let ntd = ntd + 1
        let nres = nres + 1
        if n = 0
          let tdec1u = tdec
          let tclose1u = tclose - tc
        end
        if n = 1
          let tdec10u = tdec
        end
      end
      let failures = failures + bad
      let n = n + 1
    end

    * Hold window. The decision time grows by tau for every factor e less
    * overdrive, so the overdrive whose decision reaches the capture edge is
    * extrapolated from the 1 and 10 uV runs.
    let tau = (tdec1u - tdec10u)/ln(10)
    let margin = tclose1u - tdec1u
    if (tau gt 0) and (tdec10u gt 0) and (margin gt 0)
      let side_window = 1e-6*exp(-margin/tau)
    else
      let side_window = 1
      let failures = failures + 1
    end
    if (nwindow = 0) or (side_window gt window)
      let window = side_window
      let tau_worst = tau
      let margin_worst = margin
    end
    let nwindow = nwindow + 1
    let sign = sign - 2
  end

  * figures
  let spread = 1
  if nres gt 0
    let spread = rmax - rmin
    if fmax - fmin gt spread
      let spread = fmax - fmin
    end
  end
  let spread_ps = 1e12*spread
  let window_uv = 1e6*window
  let window_noise = window_uv/noise_uv
  let tau_ns = 1e9*tau_worst
  let margin_ns = 1e9*margin_worst
  let idd_ua = 1e6*isum/(2*nlevel)
  if speed = 0
    echo "edge_spread_ps = $&spread_ps"
    echo "meta_window_fast_uv = $&window_uv"
    echo "regen_tau_fast_ns = $&tau_ns"
    echo "hold_margin_fast_ns = $&margin_ns"
    echo "preamp_gain_fast_db = $&gain_db"
    echo "preamp_noise_fast_uv = $&noise_uv"
    echo "window_noise_fast = $&window_noise"
    echo "held_fast = $&held"
    echo "idd_fast_ua = $&idd_ua"
    echo "failures_fast = $&failures"
  else
    echo "edge_spread_slow_ps = $&spread_ps"
    echo "meta_window_slow_uv = $&window_uv"
    echo "regen_tau_slow_ns = $&tau_ns"
    echo "hold_margin_slow_ns = $&margin_ns"
    echo "preamp_gain_slow_db = $&gain_db"
    echo "preamp_noise_slow_uv = $&noise_uv"
    echo "window_noise_slow = $&window_noise"
    echo "held_slow = $&held"
    echo "idd_slow_ua = $&idd_ua"
    echo "failures_slow = $&failures"
  end
  let speed = speed + 1
end

let td_max_ns = 1e9*td_worst
let overlap_ns = 1e9*overlap_worst
echo "td_max_ns = $&td_max_ns"
echo "overlap_ns = $&overlap_ns"
echo "preamp_above_vdd_mv = $&above_worst"
echo "preamp_below_vss_mv = $&below_worst"
echo "start_faults = $&start_faults"
rusage all
.endc

.end
