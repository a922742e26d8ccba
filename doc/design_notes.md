<!-- ============================================================================
     design_notes.md    design failures met, with cause and fix
     ============================================================================ -->

# CTDSM2 design notes

Each design failure met while building the modulator is kept here with its
cause and its fix, in the order met. Figures come from schematic simulations
in ngspice unless a line says otherwise.

## 1. Loop mapping

1.1 The first NTF synthesis placed the poles by a generic flat-response
formula and gave 1 - 1.2251 z^-1 + 0.4415 z^-2, so A came out 5 % below the
planned 0.2287. The maximally flat response is the Butterworth high-pass,
normalised to a leading coefficient of one. `loop/ntf_map.py` now searches
its cutoff for an out-of-band gain of 1.5 and returns 1 - 1.2190 z^-1 +
0.4477 z^-2.

## 2. Bias and OTAs

2.1 The bias outputs sat about 20 % off the core current. The W = 4 um diode
and the W = 1 um output units fall in different narrow-width bins of the
model. The diode is now four W = 1 um units drawn like the outputs.

2.2 The start-up pull-up at L = 60 um did not simulate, because
pfet_01v8_lvt has no model bin above L = 20 um. It is now four L = 20 um
devices in series.

2.3 OTA2's differential phase margin in slow speed was 50 degrees at tt with
a 28 kOhm nulling resistor and a 0.1 pF lead capacitor. In slow speed 1/gm2
rises fourfold and moved the Miller zero into the right half-plane, and the
summing-node pole (input-pair gate and wire against R2 in parallel with R_z,
near 450 kHz) was cancelled too late by the phase-lead zero at 1.5 MHz. The
nulling resistor is now 84 kOhm and the phase-lead capacitor 0.2 pF. The lowest
margin is 62 degrees over tt, ss_cold and ff_hot.

2.4 The first capacitor-bank switches gave R_on times 7 C of 35 ns, 0.9 % of
the slow clock period. They were widened to nfet_01v8_lvt 10/0.15 and
pfet_01v8_lvt 24/0.35, which gives 21.6 ns at ss_cold.

2.5 The noise rows first read 51 to 55 uVrms in the fast band and 41 to 44
in the slow band, almost all flicker noise of OTA1's first-stage NMOS loads
(2/2 um). The loads are now 2/5 um with about 250 kOhm of source
degeneration each, and the CMFB diodes carry the same degeneration so the
1:2 mirror holds. OTA1's share, from a scratch breakdown of the noise run, fell to about
7.5 uV fast and 10.5 uV slow.

2.6 Loads at L = 8 um with 200 kOhm cut the noise further but put a pole at
the CMFB node, and the common-mode margin fell to 44 to 50 degrees. L = 5 um
with a 0.2 pF sense bypass (was 50 fF) restored 65 degrees or more.

2.7 The larger sense bypass loads y2 and took integ2's differential margin in
slow speed at ff_hot down to 60.2 degrees. A narrower input pair (36/2 um
instead of 48/2 um) lowers the summing-node capacitance and gives 61.9.

2.8 Degenerating the CMFB pair with split tails gave good margin but left x1
100 to 200 mV from vcm, because any error of the tail currents is divided by
the lowered CMFB gain. It was not kept.

## 3. DAC, servo and assist

3.1 At ss_cold the NMOS sinks at L = 4 um needed 0.78 V of Vgs and pushed the
reference leg into triode (2 % current error). The sinks are now
nfet_01v8_lvt, and each P source sits in its own well at its source.

3.2 The assist's PMOS follower at ss_cold drove its gate to 0.07 V because of
body effect. Its well is tied to its source.

3.3 A 100 kOhm filter on pg added its own thermal noise to every P source
(about 75 nV/rtHz at the input). It was removed; ng keeps a 250 kHz
kickback filter.

3.4 A larger servo pair (40/8 um) loaded the 500 kOhm reference node and cut
the servo margin to 39 degrees. It is 20/6 um with 13 pF of compensation,
split between the rails so that sg powers up near mid-supply. A
weak-inversion servo's slew rate is tied to its bandwidth, so the split
compensation also sets the start-up time.

## 4. Comparator

4.1 A 3 x 20 um NMOS stack as the retiming delay gave t_r of 60 ns and drew
about 0.4 uA, because its channel charge was cycled every period. The delay
is now a node discharged through a 0.65 MOhm poly resistor.

4.2 Minimum-length pfet_01v8 leaks about 45 nA/um at ff_hot, which doubled
the slow-speed current. Gate and precharge PMOS are 0.25 um long.

4.3 The dp and dn edges were skewed by 38 to 63 ps because only q carried the
dout buffer. A dummy inverter on qb balances the loads.

4.4 The StrongARM took 6.6 ns to resolve 1 mV at ss_cold with its input pair
nearly off at a preamp output of 0.75 V. lvt input and cross pairs bring it
to 3.7 ns. The regeneration constant at ss_cold is still about 0.2 ns
against the planned 0.1 ns; the retiming at clkd hides it (edge spread
11 ps above 1 mV).

4.5 In the whole loop the decision sometimes changed at the falling clock
edge. When precharge starts, the rising output turns on the opposite cross
NMOS while its source node is still low, so the losing output dips and
could reset the SR latch while clkd was still high. The StrongARM now runs
on a copy of the clock two inverters later, and the SR gates also take the
undelayed clock, so they close before precharge begins.

## 5. Simulation

5.1 Whole-loop runs gave wrong decisions and latches that changed state at
the next clock breakpoint. A trapezoidal step longer than about twice the
StrongARM's regeneration constant flips the sign of a microvolt imbalance,
and the default charge tolerance (10 fC) leaves femtofarad latch nodes
outside the truncation-error control. The loop benches set trtol = 0.5 and
chgtol = 1e-15. A scratch level test of the comparator over large and small
inputs (not a committed bench) gave no wrong decision at tt, ss_cold and
ff_hot with a 78 ns maximum step.
The cost is about 1.4 s of CPU per clock in fast speed and 1.6 s in slow
speed, against 0.3 s planned.

5.2 A slow-speed run started from an operating point with the integrators
held at vcm but the summing nodes free, and the 15.6 pF banks then carried
0.5 V each. x1 and y2 railed for the first 100 us. The loop benches now
start the summing nodes at vcm as well.

5.3 `rusage totaltime` printed nothing inside the sign-off decks; the decks
use `rusage time`.

## 6. Measurement

6.1 The phase-margin reader first required the loop gain to exceed one at the
lowest frequency. An integrator's loop in place has its capacitor in the
path, so the differential loop gain of OTA2 rises through one near 10 Hz
before it falls through one at crossover. Only downward crossings are judged
now, and the worst of them is reported.

6.2 One mismatch sample of dc_fast gave no figure: the bit reader refused the
data because ngspice repeats a time point where it cuts a step. Repeated
points are now dropped (the last one is kept), and only time that runs
backwards is an error.
