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
near 450 kHz) was cancelled too late by the lead zero at 1.5 MHz. The
nulling resistor is now 84 kOhm and the lead capacitor 0.2 pF. The lowest
margin is 62 degrees over tt, ss_cold and ff_hot.

2.4 The first capacitor-bank switches gave R_on times 7 C of 35 ns, 0.9 % of
the slow clock period. They were widened to nfet_01v8_lvt 10/0.15 and
pfet_01v8_lvt 24/0.35, which gives 21.6 ns at ss_cold.

## 3. Measurement

3.1 The phase-margin reader first required the loop gain to exceed one at the
lowest frequency. An integrator's loop in place has its capacitor in the
path, so the differential loop gain of OTA2 rises through one near 10 Hz
before it falls through one at crossover. Only downward crossings are judged
now, and the worst of them is reported.
