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

3.5 With cascodes added to the copy cells but the copy replica still
diode-connected, the copy currents were 6.5 to 12 % low at the x1 peaks.
The L = 2 um copy source ran at 0.135 V of Vds while its replica sat at its
Vgs. The replica now sits under a matching cascode and takes its gate from
the cascode drain (2.3 to 3.7 %).

3.6 The cascode-gate leg at the full 1.8 uA added 3.2 uW and left slow-speed
power at 41.1 of 45 uW. It runs at half current (half width, twice the
resistor); power_slow reads 42.7 uW at tt.

3.7 The copy cascode alone moved OTA1's share of the C1 current only from
0.475 to 0.460 at tt in fast speed. The rest was the Miller current
(0.23 of C1), R2 (0.13) and the CMFB sense network (0.08). Assist and copy
scaled by a fixed 1.12 gave 0.369 fast but 0.151 slow, so the Miller legs of
the conveyors and the Miller copy cell are switched on in fast speed only.

3.8 The first Miller gating used pass gates with pull-ups on pg, ng and the
mirror gates. At ff_hot the lvt pull-up leakage reached pgc and cut the copy
current by 6 %. The switches now sit at the resistor and source ends.

3.9 The DC decks drove slow to 1 V, which left the new pass gates half on
(assist error 50 % in slow speed). The pin is driven to vdd through 1 kOhm.

3.10 The cascoded copy no longer steers under the analog dp and dn levels
that the assist sweep used, because its switches sit in triode between
fixed nodes, and OTA1 then read 98 % of the input current. The sweep reads
the assist on its own instance; OTA1's share is read in the running loop.

3.11 The balancing input of the held DAC spread by 3.67 mV (0.41 % of FS,
one sigma, ten samples at tt). Enlarging one group at a time by four in area
gave 3.69 mV for R_in and R_ref, 2.84 mV for the DAC degeneration resistors,
3.40 mV for the DAC transistors, 3.66 mV for OTA1's loads and 3.16 mV for
OTA1's input pair, so the degeneration resistors (about 2.7 mV) and OTA1's
pair (about 2.2 mV) dominate. Both are now four times the area. With both
states of the held DAC, the static error under mismatch at +0.5 FS went from
0.20 % +- 3 x 0.32 % to 0.17 % +- 3 x 0.15 % (dac_op, ten samples, scratch
row). The DAC transistors were left as they are, because four times their
gate area would put about 40 pF on the servo's gate net.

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

4.6 The SR latch's NAND3 gates of clki, clkd and the decision passed any
decision that arrived while clk was high, so a late decision moved the DAC
edge. A capture latch now closes one gate before clkd and an output latch
is loaded at clkd, so a later decision is dropped and the bit held.

4.7 The decision inverters tripped within 10 to 30 mV of the StrongARM's
metastable level, so an unresolved StrongARM could set both sides of the
capture latch. A 0.42/1 um pull-up puts the trip point 120 mV or more below
that level.

4.8 Most of the 61.6 ps slow-speed edge spread was numerical. The timing
bench without step limits still read 24 to 35 ps at ss_cold, with no trend
against overdrive, and 2.7 to 3.0 ps with the step capped at 50 ps around
the clkd and DAC edges. The same cap (25 ps for 10 ns after the clock edge)
was needed for right 1 uV decisions at ss_cold in the timing bench.

4.9 The timing bench's operating point failed at ss_cold and the transient
fallback left its servo where it started (y2 at 1.77 times its target). A 2
Ohm supply resistance, a servo stiffer than needed and `.ic` on the latch
nets were the causes. The bench now gates its servo off 1 ns into the run
and holds the latches through gated 1 kOhm pulls. Its operating point at
ss_cold still comes from the fallback, which the sign-off notes in every
run, and the bench has no operating-point row yet.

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

5.4 With the real bias every operating point of the loop benches first went
through ngspice's transient fallback, whose 10 us could not settle the bench
servo, so x1 railed and the balancing input read -340 mV. Nodesets near the
expected values made ss_cold worse, since direct Newton needs x1 and y2
within about 1 mV of their common mode. The benches now keep only the
nodesets that avoid the fallback at every corner (gmin stepping remains),
and a `*_dc` row fails any fallback.

5.5 A frozen comparator driving the DAC in an operating point leaves its SR
latch metastable (q = qb = 0.757 V), and the DAC took the opposite decision.
The loop and DAC benches drive the DAC switches from the bench through
1 kOhm and keep the comparator on y2 as a load only.

5.6 `.option bypass=1` cut the whole-loop CPU by 15 %, but changed 15 of 40
bits at ss_cold in fast speed against the tight reference of loop_options,
from the first decision on. It is not used.

5.7 KLU saved only about 7 % on a 20-clock whole-loop run at tt (52 s
against 56 s with Sparse); the decks keep it. A 10-clock whole-loop run at
tt takes 15.9 s alone with the first comparator and copy DAC, and 19.9 s
with the present circuit, whose cascodes and Miller cells add time points
and iterations. Eight such runs side by side take 25.6 to 29.1 s each, and
`Total analysis time` is elapsed time, so the machine's throughput is
about 2.8 clocks a second with eight runs. A first whole CI run in which
the DC benches ran their levels as two processes each, 14 processes on
8 cores, reached only about 2 clocks a second and would have taken over
two hours. The DC benches now run one process a job; the staircase runs
five levels at a time, and the error-control bench, dispatched last, two.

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

6.3 In lc_break a vector defined after an `.ac` belonged to that plot and
was gone in the next. It is defined before the first analysis, and both
readings are reset to sentinels before each measurement.

6.4 The copy-change charge, read against the mean of the following window,
counted x1's ramp in slow speed (9 to 18 fC). It is read against a straight
trend, at OTA1's output stage, because the o1 to x1 ammeter also carries the
Miller charge once the Miller legs are in.

## 7. Crossed corners and summing-node load

7.1 `make crossed` ran the block benches startup, servo_loop, dac_op,
integ1_loop, integ2_loop, gm_loop and comp_timing once at the twelve
crossings of `benches/crossed.toml` (schematic, 20 December 2026, 16 minutes
on 8 cores). The startup bench ran each crossing at both temperature ends and
both supply ends, as its rows do. Every project and locked row that these
benches carry was met at every crossing except the two cases below. The
worst figures are listed in the following table.

| Row | Worst at the crossings | Where | Limit |
|---|---|---|---|
| integ1_pm_cm_slow | 61.1 deg | tt, low R and C, 1.62 V | at least 55 |
| integ2_pm_dm_slow | 64.6 deg | tt, low R and C, 1.62 V | at least 55 |
| dac_servo_pm | 59.1 deg | tt, low R and C, 1.98 V | at least 55 |
| gm_pm_fast | 90.8 deg | tt, low R and C, 1.98 V | at least 55 |
| bias_startup | 17.7 us | sf, -20 C, 1.62 V | at most 20 |
| dac_late_vref | 10.3 us | sf, -20 C, 1.62 V | at most 20 |
| comp_delay | 22.1 ns | tt, high R and C, 1.62 V | at most 40 |
| comp_edge_spread_slow | 2.7 ps | ss, -20 C, nominal R and C | at most 50 |
| dac_main_match | 0.20 % | ss, -20 C, nominal R and C | at most 1 |
| dac_copy_match | 1.017 % | fs, 85 C, 1.8 V | at most 1 |

7.2 dac_copy_match missed at fs, 85 C (1.017 %). The copy P source runs
0.135 V under its cascode, about 4.4 thermal voltages when hot, so its current
still depends on its Vds by about 0.4 % a millivolt. The replica's cascode
drains into pgc, about 0.2 V above x1, where the cell's cascodes drain, and
the cascodes' drain-induced shift of Vgs moves the two sources apart by a few
millivolts. With the copy and replica cascodes at twice the length and width
the error fell to 0.63 %, but the copy-change charge in fast speed rose from
3.6 to 7.0 fC to 9.8 to 12.2 fC at the locked corners, so the cascodes stay
at l = 1 and the case is listed in `signoff/pending`. A replica switch in
the reference leg made the error larger (1.71 %).

7.3 integ1_loop found no direct operating point in fast speed at ss, -20 C,
1.62 V with nominal R and C. Gmin and source stepping failed and the
transient fallback left x1 at +-0.77 V, so the bench's op, vin and dc rows
missed there. dac_op and gm_loop, which hold the same integ1 at DC at that
crossing, converged directly with x1 within 1.7 mV of vcm, and integ1_loop
converged in slow speed. `.option itl1=1000`, `.option rshunt` of 1e10 and
1e12 Ohm, and the bench-servo nodeset that dac_op takes did not help, and the
nodeset sent the locked ss_cold corner into the fallback in slow speed.
Solving an operating point in slow speed before the fast-speed one did not
help either. With the bench servo's DC gain lowered to 50 (8.7),
integ1_loop and dac_op converge at this crossing and integ2_loop falls back
instead; that case is listed in `signoff/pending`. The dac_op rerun with the
lower gain gives dac_copy_match 1.023 % at fs, 85 C (1.017 % in the table
above, from the first run).

7.4 The summing-node capacitance of both integrators was swept once, by
setting the estimated wire loads cw_sp, cw_sn, cw_s2p and cw_s2n to 0.2, 0.4
and 0.6 pF in scratch copies of the cells, and integ1_loop and integ2_loop
were run at ss_cold and ff_hot. integ1 keeps its margins, while integ2's
differential margin in slow speed at ff_hot falls below 55 degrees above
about 0.27 pF, as the following table shows.

| Added summing-node capacitance | integ1, lowest margin | integ2 dm slow, ff_hot | integ2, lowest other margin |
|---|---|---|---|
| 20 fF (estimate, CI run) | 62.8 deg | 63.9 deg | 67.9 deg |
| 0.2 pF | 61.5 deg | 57.7 deg | 65.2 deg |
| 0.4 pF | 60.0 deg | 52.7 deg | 59.7 deg |
| 0.6 pF | 58.7 deg | 48.9 deg | 55.5 deg |

The extracted summing-node wiring of integ2 must therefore stay under about
0.25 pF when it is drawn.

7.5 The copy-change charge rows were analysed on the assist bench's
waveforms at tt. In slow speed the excess that the row reads is not a charge
dumped at the edge. It is the step of OTA1's Miller current, Cc times the
change of x1's slope (about 80 nA, since slow speed has no Miller copy),
followed by OTA1's closed-loop settling (about 180 ns). A Miller copy cell
for slow speed at 0.040 of the DAC current removed the step but left 20.9 fC
of settling charge (from 22.9 fC), because the larger input pair drawn for
mismatch slows OTA1's loop. Twice longer cascodes gave 13.4 to 16.4 fC in
slow speed but 9.8 to 12.2 fC in fast speed (7.2). Neither is kept, and both
rows stay in `signoff/pending`.

## 8. Drawn first integrator

8.1 The first extraction of integ1 showed 96 fF from sp to x1p (and from sn
to x1n), about 5 % of the fast-speed C1 unit in parallel with it. Nearly all
of it lay inside the capacitor banks: Magic counts a met4 top plate over the
met3 bottom plate as wiring even inside the capm outline (84 aF/um2), on top
of the MIM device. The interleaved capacitor pair reaches each top plate by
a small met4 pad at the capm edge instead, and the coupling fell to 12 fF,
most of it where the sp and x1p lanes run side by side.

8.2 On the extracted integ1 the common-mode margins of OTA1 fell from 63.7
and 62.8 degrees to 44.1 and 42.6 at ff_hot (fast and slow), while the
differential margins stayed at 76.7 and 57.7 degrees. The cmfb node is the
gate of the first-stage loads and of the degenerated diode xmcd1, about
0.6 MOhm in fast speed and four times that in slow speed, so its pole lies
near the common-mode crossover (1.6 MHz fast, 0.4 MHz slow). The loop gain
in place shows the extracted loop 6 degrees behind the schematic's at
100 kHz and 25 degrees behind at 1.5 MHz in fast speed. Runs of the extracted
integ1_loop deck at ff_hot with parts of the extraction removed or changed
gave the following margins.

| Change to the extracted netlist | pm_cm_fast | pm_cm_slow |
|---|---|---|
| none | 44.2 deg | 43.2 deg |
| every wiring capacitor removed | 57.2 deg | 56.0 deg |
| wiring on x1p, x1n, o1p, o1n, sp, sn removed | 47.0 deg | 42.5 deg |
| wiring on OTA1's inner nets removed | 56.9 deg | 51.3 deg |
| wiring on mid, cmfb, cref and ctail removed | 57.3 deg | 51.3 deg |
| the two dummies tied to cmfb removed | 48.5 deg | 45.6 deg |
| sense capacitors xcsp and xcsn doubled | 38.5 deg | 47.0 deg |
| CMFB pair at w = 1, l = 2 for each finger | 47.0 deg | 45.5 deg |
| CMFB pair at w = 1, l = 4 for each finger | 49.0 deg | 46.5 deg |
| CMFB pair with 100 kOhm source degeneration | 51.5 deg | 45.7 deg |
| CMFB pair with 250 kOhm source degeneration | 54.9 deg | 48.7 deg |

The wiring and dummies on the CMFB nodes carry most of the loss, and the
rest lies in the drawn devices. Less CMFB gain helps in fast speed only:
in slow speed every current is a quarter, so the cmfb pole sits four times
lower and stays at the crossover. The cmfb node was drawn short with its
dummies moved to vdd, which gave 64.2 and 54.9 degrees at ff_hot, and its
impedance was then halved in the circuit (8.4).

8.3 The extracted integ1 and the resistor pieces make a whole-loop clock
two to three times dearer. The cost was measured on scratch decks (not
committed benches) of the whole loop, 20 clocks at tt in fast speed from the
defined start, four runs side by side, made from the schematics and the
extracted integ1 of the CI run at commit 3775876. The time points stay the same in
every case, so the cost is the load of the added elements at each Newton
iteration. The table below gives one set of runs. Other sets, two to four
side by side, gave 1.6 for the pieces (1.8 in slow speed) and 2.4 for the
extracted integ1, since the time of a run moves by about 20 % with what else
the machine runs.

| Modulator netlist | Equations | CPU time | Against the schematic |
|---|---|---|---|
| schematic, as simulated in CI | 1,785 | 46.8 s | 1 |
| schematic, every res_high_po as pieces of about 25 um (1,140 pieces) | 4,217 | 93.8 s | 2.0 |
| extracted integ1 (835 pieces, 243 transistors, 3,358 wiring capacitors) | 3,996 | 146.6 s | 3.1 |
| the same, parallel fingers on the same nets merged (148 transistors) | 3,521 | 116.9 s | 2.5 |

Magic writes every finger as its own transistor, so the drawn integ1 has
243 BSIM4 instances where the schematic has one for each device. In the
second set, removing the wiring capacitors saved about a sixth of the
extracted run and merging the fingers about a quarter; the resistor pieces
and the extra devices carry the rest. An earlier scratch run had given 2.7
times for the pieces over 40 clocks; that was not reproduced, and its deck
was not kept. The whole-loop
benches are about 87 of the 100 minutes of CI (5,985 s in the last recorded
run), so either change would take CI past its 120-minute limit. The
whole-loop benches therefore still simulate integ1's schematic without
wire loads, and the schematics keep one res_high_po per resistor. Both are
listed in `signoff/pending` until a whole-loop clock costs about half of
what it does now.

8.4 The CMFB diodes xmcd1 and xmcd2 were then made copies of a load (w = 2,
l = 5, over 250 kOhm), on a tail of two units, so that they mirror 1:1. Both
the diode's gm and its current double while its degeneration halves, so the
cmfb node has half the impedance and its pole moves above the common-mode
crossover. The drawn OTA places the CMFB tail units at the centre of the bias
strip and the Miller zeros inside the shorter CMFB degeneration chains. In
`signoff run signoff/integ1.toml` on the extracted integ1 every margin is now
at least 55 degrees, and both common-mode rows have left `signoff/pending`.
The change costs one more unit of bias current in each OTA, about 3.5 uW in
fast speed and 0.9 uW in slow speed at tt, and raised the schematic's
common-mode margins to at least 75.9 degrees (fast) and 69.0 degrees (slow)
in integ1 and 83.3 and 74.0 degrees in integ2 at tt, ss_cold and ff_hot
(`signoff sim` of integ1_loop, integ2_loop and assist, schematic).

The margins of each corner stand in the README's table of the drawn integ1.
The wiring on the CMFB nodes is 21.3 fF on cmfb, 16.4 fF on cref, 54.0 fF on
mid and 20.4 fF on ctail.

8.5 At ss_cold, integ1_loop finds no direct operating point of the extracted
integ1 in fast speed, as it found none for the schematic at ss, -20 C with
nominal R and C (7.3). ngspice's transient fallback leaves x1 at about
+-0.57 V, so the fast-speed margins that the run prints at ss_cold are read
at that point, and the rows integ1_loop_op and integ1_loop_dc of
`signoff/integ1.toml` fail there. Solving the slow-speed operating point
first let the fast one converge with an earlier extraction, but not with the
final one. With the bench servo's DC gain lowered to 50 (8.7), the extracted
integ1 converges directly at ss_cold, tt and ff_hot, and both rows are met.

8.6 In the CI run after the CMFB change, the noise bench fell back to a
transient at ss_cold and -20 C in fast speed, with x1 at about +-0.69 V, so
noise_op, noise_vin and noise_dc failed. Its only nodeset, on the bench
servo, had been kept because it helped before; with the 1:1 CMFB mirror it
led gmin stepping astray. The nodeset is removed, as in integ1_loop, and the
noise bench then met the three rows at tt, ss_cold and ff_hot at both
temperatures (`signoff sim signoff/ctdsm.toml noise`, schematic). Why the
fast-speed operating point at ss, -20 C is so sensitive is taken up in 8.7.

8.7 The fast-speed operating point at ss, -20 C was taken apart on scratch
copies of the extracted integ1_loop deck at ss_cold. The same deck
converges by true gmin stepping when ngspice starts without
`ngbehavior=hsa`, which the sign-off's start-up file sets, and falls back
with it. With a nodeset on each of its 1,842 nodes at that solution, direct
Newton still failed, and dynamic gmin stepping then converged at each of the
five fast-speed operating points. vntol of 1e-5 and 1e-4, reltol of 1e-4,
50 gmin and source steps, itl1 of 1000 and removing the comparator did not
help. The start is therefore not what is wrong. The held loop of these
benches runs through both integrators, open at DC, and the bench servo,
whose DC gain was 5e5, so the input must be found to a tiny fraction of a
microvolt before x1 and y2 leave their rails, and Newton's basin around the
solution is that narrow. Whether gmin stepping lands in it turns on
rounding-level differences, which is why every nodeset, corner or option
change moved the failure from bench to bench.

The servo's DC gain (rsv) is the one element of the bench inside that loop.
The five benches that hold the loop were run with each gain below, by
`signoff sim` at tt, ss_cold and ff_hot (schematic), by `signoff sim` of
`signoff/integ1.toml` (extracted integ1), and at the crossing ss, -20 C,
1.62 V with nominal R and C. The table gives the runs that fell back to a
transient.

| Servo DC gain (rsv) | Schematic, five benches, locked corners | Extracted integ1_loop | Crossing: integ1_loop, integ2_loop, dac_op |
|---|---|---|---|
| 5e5 (1 GOhm) | none | ss_cold | integ1_loop |
| 5e3 (10 MOhm) | none | ss_cold | integ2_loop, dac_op |
| 500 (1 MOhm) | noise at ss_cold, -20 C | none | all three |
| 50 (100 kOhm) | none | none | integ2_loop |
| 5 (10 kOhm) | none | ss_cold | integ1_loop, dac_op |

Lower gain should widen the basin, but the outcome is not monotonic, so
the narrow basin is not the whole story. A gain of 50 leaves the fewest
failures and still holds y2 within 51 uV of its balance (the largest
printed). The margins, DAC matches and noise figures at the locked corners
are unchanged to the printed digits wherever the old gain had found the
operating point directly. The five benches now take it from one include,
`benches/held_servo.inc`, and the one case left, integ2_loop at the
crossing, is listed in `signoff/pending`. A cure that does not depend on
the gain would start each operating point from nodesets on every node of a
solved one, in two passes. It was tried once by hand on integ2_loop at that
crossing: the operating point solved with a servo gain of 5 gave 256
nodesets (every node that `print all` listed), and with them the deck at a
gain of 50 found all ten of its operating points
without the fallback. The benches do not work in two passes yet.

## 9. A leaner modulator with its first integrator drawn as simulated

9.1 The bias block's unit arrays were separate instances. The three ng_fast
units of each divided sink, the servo sink's four units and the core's four
xmn1 units are now one instance each, with `m` and `mult` both set to the
count, since `mult` alone scales only the mismatch in the kit's models. The
bias block draws 2.18 uA as before (scratch whole-loop deck, tt, fast).

9.2 The servo took its tail through a PMOS diode, a unit mirror and an NMOS
diode, and dac_bias drew 6.58 uA at tt in fast speed at +0.5 FS (scratch
whole-loop deck, schematic). The NMOS pair now sits on the ib_servo sink,
and dac_bias draws 4.54 uA (the servo 1 uA, the reference leg 1.8 uA and the
ng leg 1.8 uA). The sink reads 0.94 uA at tt because it runs at the pair's
source voltage. The servo's margin is 64.1 degrees at tt (63.2 before), 66.3
at ss_cold and 61.8 at ff_hot, its headroom at ss_cold 492 mV, and start-up
settles in 16.5 us at ss_cold, -20 C and 1.62 V (`signoff sim` of
servo_loop, dac_op and startup, schematic). The ng leg stays at 2 I_DAC.

9.3 The preamp's pair runs on the ib_comp sink itself, which removes its
diode, mirror and 0.1 uA leg. The pair current doubles to 1 uA in fast
speed and the loads are twice as wide, so the output level and the gain
(10.3 dB at tt) are unchanged. The comparator draws 1.46 uA in the whole
loop at tt in fast speed, against 2.12 uA before. On the extracted integ1,
power_slow reads 39.6 uW and power_fast 74.1 uW at tt (`signoff sim` of
dc_slow and dc_fast), against 43.6 and 79.1 uW before, so the 36 uW aim of
the plan is not reached.

9.4 The copy DAC bias at a quarter of the main cell's current was tried
twice and not kept. With its devices scaled to a quarter of the width, the
copy match read 3.44 % and copy_swing 9.45 % at tt, because the kit's
threshold depends on the finger width. With every DAC device written as its
drawn unit and the legs at a quarter of the units, one version with 4 um
units sent the extracted integ1_loop into the transient fallback at ss_cold
(the narrow basin of 8.7), and one with 8 um units passed the integ1
sign-off but read a copy match of 1.119 % at ss_cold (limit 1 %) and a
copy_swing of 4.74 % at ff_hot. Leg by leg at ss_cold, against 0.54 % with
full-current legs, the copy match was 3.35 % with only the P leg at a
quarter, 0.91 % with only the pgc leg and 0.65 % with only the pcb leg. In
the P-leg run the replica carried exactly a quarter of the current, but
with one half-current copy sink as its diode ngc sat 7 mV lower and the
copy sinks ran 3.6 % low. The cause was not found. The copy bias and the ng
leg (together about 6.3 uA) are what is left of the power budget.

9.5 The StrongARM's precharge lifted the preamp output ap to 2.095 V at tt
in the whole loop, because the diode loads cannot pull an output down. A
slower precharge alone still left 1.96 V, and 35 fF MIM capacitors on ap
and an held it to 1.59 V. comp_timing then read 62.9 mV above vdd at ff_hot
in slow speed at +-300 mV, where the steered-off load carries no current and
its output sits at vdd. PMOS clamps between ap and an hold that side about
one threshold above the other, and the preamp's highest output is now 298
mV below vdd at tt, 385 mV at ss_cold and 214 mV at ff_hot. The clamps stay
off near balance.

9.6 Comparator edges that fall together share their time points, so a
slower edge costs more points unless it stays inside another edge's
cluster. In the whole loop at tt in fast speed, 76 time points a clock fall
within 1 ns of the decision, 62 at the clkd and DAC edges and 75 within 1 ns
of precharge. The accepted and rejected time points over 20 clocks of
scratch whole-loop decks, run side by side with the new bias in each, are
listed below.

| Comparator variant | Accepted | Rejected |
|---|---|---|
| as before | 7918 | 2965 |
| weak clks fall, 1 um precharge, 2 um delay-line reset, weak dout | 8352 | 3201 |
| as above with the original precharge | 8242 | 3186 |
| as above with a minimum dout inverter | 8240 | 3185 |
| as above with the fast delay-line reset | 7966 | 2996 |
| kept, with the preamp clamps | 7950 | 3005 |

The slow reset moved the delay line's crossing out of the precharge cluster
into a new one, 6 to 10 ns after the falling edge, at about 44 points a
clock, so the reset is fast again. The kept comparator costs the same as the
old one (45.0 s against 44.4 s of analysis CPU side by side).

9.7 comp_timing forced a transient operating point with no row. The row
comp_start now counts the runs whose capture latch, output latch or DAC
gates were not at the forced bit 2 ns before the first clock edge (0 at
every corner). The hold window, 1 uV times exp(-margin/tau), was below 1 uV
whenever the decision rows passed. It is now also compared with the
preamp's rms input noise, a `.noise` estimate from 10 Hz to 1 GHz divided
by the gain at 10 Hz (278 uV at tt in fast speed), and it stays more than 80
decades below that noise at every corner. The deck runs without KLU,
because `.noise` cannot use it and the solver can't be switched within a
run.

9.8 Every res_high_po is now written as the pieces that are drawn.
`ntf_map.res_pieces` picks the fewest equal pieces of at most 250 um whose
sum, heads included, equals the one-piece value (R_in is 4 x 124.475 um).
R_ref and the DAC replicas use the same subcircuits. In a scratch operating
point at tt, `res_rin` read 499.235 kOhm against 499.240 kOhm for one piece
of 500.81 um, and the row integ1_rin_ref reads 0.0024 % on the extracted
integ1. The OTA zero resistor (2 x 44.5 um) and the copy P degeneration
(2 x 55.03 um) stay under 100 um, because a drawn string must end on the
side where it starts.

9.9 With the taller DAC, LVS reported vdd shorted to vss while both DRC
decks were clean. The DAC's bus labels sat at the midpoints of their lines,
and the vdd and vss lines had equal spans, so the top cell's met3 stubs to
the two rings landed on one track. A KLayout check for labels on merged met3
polygons found it, and the labels are now offset per net.

9.10 rin_ref first read R_in 0.0955 % low on both the schematic and the
extracted netlist, with 0.3 V on the unpowered integrator. The conveyor's P
follower passed about 0.3 nA from the end of R_g into its mirror diode. At
0.1 V the bench reads 0.0024 %.

9.11 The bank switches drop from 48 to 12 instances and the OTA bias strip
from 40 to 20. The extracted integ1 falls from 835 resistor pieces, 243
transistors and 3,358 capacitors to 134, 187 and 1,195. On scratch
whole-loop decks (tt, fast, 20 clocks, side by side) the old and new
extractions cost 126.9 s and 57.3 s of CPU, and the schematic and the new
extraction 39.2 s and 44.7 s. The resistor strips now stand up to 230 um
tall beside their transistor rows, so the drawn column grew from 363.9 x
675.2 um to 363.9 x 1546.4 um. The floorplan is left for the redrawing.

9.12 With integ1's layout key in `signoff/ctdsm.toml` (tried and taken out
again, 9.18), two benches that read integ1's devices by name stopped with
"no such device": startup read the master bias in OTA1's reference device,
and dac_op each DAC cell's transistors. The extracted netlist keeps the
schematic's inner net names (flattened, as xota_d1 and xdacm_xsource_s) but
not its device names, and signoff maps a hierarchical probe such as
v(xint1.xdacm.xsource.s) onto the flattened net, as the crossed run of 9.19
showed with dac_op on the extracted integ1. startup now reads the master
bias through an ammeter on OTA1's bias sink, and dac_op reads each cell's
current as the drop across its own degeneration over the value of the same
pieces, measured in the bench off the circuit at 1 uA. On the schematic the
drops give the same main-cell match as the device currents did (0.0132 % at
tt). copy_swing read its cells the same way but over one-piece copies of the
degenerations, which differ from the drawn pieces by their contact heads,
and now takes the drawn pieces too (copy_swing_err 2.98 % at ff_hot, as
before). The DAC replica fault had to keep the replica's instance name, so
that dac_op still reads the short replica (4.24 % at tt with the patch,
limit 1 %).

9.13 integ2's wire loads were 20 fF on its summing nodes and outputs. They
now take the totals of the like nets in integ1's extraction (215 fF on each
summing node, 290 fF on y2 and 117 fF on o2), and integ2_loop's slow-speed
differential margin at ff_hot fell to 52.6 degrees. Its lead capacitor from
y2 to the summing node compensates the divider of R2 and R_z against the
summing-node capacitance, which asks for R_z Cl = R2 Cs, about 0.4 pF with
the new load. The margin at ff_hot was 42.3 degrees at 0.1 pF, 58.5 at
0.26 pF, 61.8 at 0.31 pF and 65.6 at 0.39 pF (`signoff sim` of integ2_loop
at ff_hot, extracted integ1). The larger lead raised OTA1's share of the C1
current in the running loop at tt in fast speed, from 0.345 at 0.2 pF to
0.362 at 0.31 pF and 0.409 at 0.39 pF (assist, schematic integ1), and to
0.444 at 0.39 pF on the extracted integ1, against a row limit of 0.4. The
cause was not isolated. xclp and xcln are now 0.31 pF (12.5 um square), with which
the share reads 0.392 at ss_cold and 0.386 at ff_hot on the schematic. Section 10
replaces this lead.

9.14 With the extracted integ1 in every bench, integ2_loop fell back to a
transient at the locked corner ss_cold in fast speed (5 fallbacks, y2 at
-808 and +800 mV), while tt and ff_hot converged. The bench servo then
sensed y2 and trimmed the input, so its loop ran through both open
integrators. It is now split into one servo around each OTA
(`benches/held_servo.inc`): an input servo senses x1 and trims the input,
and an offset servo senses y2 and trims a DC offset between integ1's x1
pins and integ2's inputs. Both integrate far below 10 Hz through noiseless
controlled sources, so the offset is 0 V at AC. At tt every margin, noise
and balancing-input figure stayed the same to the printed digits, and
integ2_loop converged at ss_cold and at the crossing ss, -20 C, 1.62 V with
nominal R and C. integ1_loop (5 fallbacks) and dac_op (2) still fall back at
that crossing, as they did with the single servo. Scratch copies of the
decks, run with the sign-off's start-up settings, gave the fallbacks below
against the input servo's DC gain, with the offset servo an ideal
integrator.

| Input servo gain | integ2_loop, ss_cold | integ1_loop, ss_cold | integ1_loop, crossing |
|---|---|---|---|
| 0.5 | not run | not run | fell back |
| 5 (kept) | converged | converged | fell back |
| 50 | converged | fell back | converged |
| 500 | fell back | not run | fell back |
| ideal | converged | fell back | fell back |

In integ2_loop at ss_cold in fast speed the operating point converged with
both servos off (x1 and y2 railed) and with the input servo alone (y2 at
-97 mV), but fell back with x1's differential voltage pinned to zero by a
0 V source and no servo, also with the comparator removed. The hard state
is therefore integ2 at its own balance in fast speed with the extracted
integ1 in place, not the loop through both integrators. With the schematic
integ1 the same deck converged. A nodeset on xs, a tanh limit on both servo
outputs, and the gminsteps, srcsteps and gminfactor options made no
difference or made things worse, and ngspice offers no way to carry one
solution into the next analysis as nodesets.

9.15 The DC and AC benches took their worst figures inside `.control`
blocks, each starting from a value that passes, so a branch never taken
could go unnoticed. The decks now print each case, and `meas/worst.py` takes
each worst, fails on a missing, repeated, garbled or non-finite case, and
counts the operating points reached through the transient fallback.
gm_loop, copy_swing and assist_sweep got fallback rows of their own. At tt,
ss_cold and ff_hot there were no fallbacks in those three, and every row was
met (schematic): gm_loop's conveyor node within 6.2 mV of vcm, copy_swing
at most 2.98 % and assist_sweep at most 3.90 %.

9.16 The startup bench first solves the DC operating point with its
supplies at their final values, and the master bias and the DAC reference
leg at the end of the ramp must lie within 1 % of it (row
startup_op_match). The worst was 0.027 % at ff_hot, -20 C, 1.98 V
(schematic).

9.17 The assist bench prints the peak of sp - sn over 32 clocks at +0.5 FS.
Because OTA1's input pair carries the Miller capacitor's current, it reads
36.8 to 41.0 mV in fast speed and 23.4 to 27.4 mV in slow speed over tt,
ss_cold and ff_hot on the schematic, against a row limit of 10 mV, and 41.2
and 30.1 mV at tt on the extracted integ1. The peak is positive in every
run. Both rows stay in `signoff/pending` until the Miller-current copy at
the first stage's output comes with the redrawn integ1.

9.18 The cost of a whole-loop clock was measured on scratch decks written by
`benches/loop_run.py`, 20 clocks at tt in fast speed at +0.5 FS from the
defined start, the decks run side by side at the same time on an otherwise
idle machine. The table gives one set of three (CPU seconds of each
ngspice run).

| Modulator netlist | Equations | Accepted / rejected time points | CPU |
|---|---|---|---|
| as landed before the resistor pieces (commit 5444690), schematic | 1,785 | 7,893 / 2,954 | 33.5 s |
| this circuit, integ1's schematic | 1,970 | 7,841 / 2,918 | 30.7 s |
| this circuit, integ1 extracted | 2,341 | 7,729 / 2,872 | 48.4 s |

A pair of the first and last alone gave 37.4 s and 60.0 s, and a run of the
extracted deck with its 1,195 wiring capacitors removed was no cheaper (48.4
s against 43.0 s beside it), so the extra cost lies in the drawn devices,
187 transistors where the schematic has 118, and not in the wiring. The
extracted integ1 therefore costs about 1.45 to 1.6 times the first cut's
clock, against the 0.8 asked, and CI, which took 102 to 112 minutes on the
schematic, would pass its 120-minute limit. `signoff/ctdsm.toml` keeps
integ1's schematic, whose clock costs 0.92 of the first cut's, and
`signoff/integ1.toml` judges integ1_loop, rin_ref and the noise rows on the
extracted integ1. The schematic carries no wire loads, because LVS refuses
ideal elements in it, and its summing nodes are inner nets that no bench can
load.

9.19 The block benches startup, servo_loop, dac_op, integ1_loop,
integ2_loop, gm_loop and comp_timing were run once at the twelve crossings
of `benches/crossed.toml` with integ1 extracted (a scratch configuration
that includes it and gives integ1 its layout key, 16 minutes on 8 cores,
on the circuit of commit 098e1dd). Every row that these benches carry was
met at every crossing except the cases below, which stand in
`signoff/pending`. The worst figures of the rows that were met are listed
in the following table.

| Row | Worst at the crossings | Where | Limit |
|---|---|---|---|
| integ1_pm_dm_slow | 56.3 deg | tt, low R and C, 1.62 V | at least 55 |
| integ2_pm_dm_slow | 62.2 deg | tt, low R and C, 1.62 V | at least 55 |
| dac_servo_pm | 60.3 deg | tt, low R and C, 1.98 V | at least 55 |
| gm_pm_fast | 90.8 deg | tt, low R and C, 1.98 V | at least 55 |
| bias_startup | 17.7 us | sf, -20 C, 1.62 V | at most 20 |
| dac_late_vref | 10.4 us | sf, -20 C, 1.62 V | at most 20 |
| comp_delay | 22.1 ns | tt, high R and C, 1.62 V | at most 40 |
| comp_preamp_high | -216.6 mV | fs, 85 C | at most 0 |
| dac_main_match | 0.42 % | sf, -20 C | at most 1 |
| dac_copy_match | 0.92 % | fs, 85 C | at most 1 |

At ss, -20 C, 1.62 V with nominal R and C, integ1_loop and integ2_loop now
converge with the split bench servo (9.14), while dac_op and the operating
point that startup solves before its ramp (9.16) go through the transient
fallback, so their figures there are read at a railed point (x1 806 mV from
vcm in dac_op). startup's own settling (bias_startup, dac_late_vref) is met
there. At fs, 85 C, 1.8 V in slow speed the comparator left both 1 uV
overdrives undecided at the capture edge (comp_decisions_slow 6), where the
preamp on the ib_comp sink has only 3.2 dB of gain in slow speed (7.3 dB at
tt); every decision from 10 uV up was right, and fast speed passed. This
came with the preamp of 9.3, since the first cut met every comparator row
at every crossing (7.1). Neither case was mended in this change.

## 10. integ2's lead capacitor and the loop mapping

10.1 In fast speed the modulator did not realise the mapped NTF. integ2's
0.31 pF lead from y2 to its summing node (9.13) sat across a single 1.34 pF
C2 unit, so integ2's integrating coefficient fell to C2 / (C2 + C_l), 0.81
of the mapping's, and its proportional path took a pole at R_z C2 C_l /
(C2 + C_l), about fclk/3.5. `loop/ntf_map.py` had mapped A and B with
OTA2's lag alone. The bench `integ2_map` now reads y2/x1 in place, with the
loop held and balanced by the DC servos, and compares the integrating
coefficient at fclk/128 (scaled by the corner's R2 C) and the proportional
one at fclk/8 with the mapping's a2 and b (rows integ2_int_fast and _slow,
integ2_prop_fast and _slow, limits 0.9 to 1.1). On the old integ2 it read
0.80 for the fast integrating coefficient and 0.48, 0.42 and 0.53 for the
fast proportional one at tt, ss_cold and ff_hot, with 0.91 to 0.93 in slow
speed (`signoff sim` of integ2_map, schematic).

10.2 A fit of A and B that takes the pole in as a lag cannot mend it: with a
lag of 0.65 T the fitted loop's out-of-band gain stays at 3.3 in the
mapping's own pulse-response method. The pole has to be cancelled. A
feed-forward capacitor across R2 of R_z C2 C_l / ((C2 + C_l) R2), which is
b C_l once C2 and R_z are resized, places the matching zero, and with C2 =
C_t - C_l and R_z = b R2 C_t / C2 integ2's network is exactly -(a2/sT + b)
with an ideal amplifier. The mapping now takes OTA2's lead in, sizes C2, R_z
and the feed-forward around it, and prints the loop as built from the
network itself (`integ2_network`, `network_samples`).

10.3 Three ways of compensating OTA2 were tried and not kept, each with
`signoff sim` of integ2_loop, integ2_map and assist at tt, ss_cold and
ff_hot on scratch copies of the schematic.

| Attempt | Result |
|---|---|
| no lead, OTA2's Miller zero moved onto the summing-node pole (nulling resistor 84 to 500 kOhm) | differential margins met from 400 kOhm, but the common-mode loop crossed at 15 MHz with 13 to 18 degrees (400 kOhm); 300 kOhm left 49.9 degrees, differential, slow, ff_hot |
| lead and feed-forward switched with the bank (eight times each in slow speed) | exact in both speeds, margins 62 degrees or more, but copy_change_charge_slow rose from 25.6 to 39.7 fC (0.13 pF lead) and 50.9 fC (0.21 pF), because the 0.58 pF slow feed-forward loads x1 |
| one fixed 0.13 pF lead, slow margin from OTA2's added slow Miller capacitor | differential margin in slow speed at ff_hot 45.3 degrees, 54.0 with the added capacitor at 20 um square |

10.4 integ2 now has a 0.13 pF lead and a 0.071 pF feed-forward capacitor in
both speeds, C2 of 1.207 pF and R_z of 1.209 MOhm, so fast speed realises
the mapping exactly. The slow speed adds a 0.35 pF lead unit on the C2
bank's switched bottom node (`cells/integ2_bank.spice`), and its seven
added C2 units are sized so that C2 plus its lead is eight times the fast
total. The feed-forward is not scaled, so the slow network is close to the
mapping and not exact (out-of-band gain 1.63 against 1.51 with an ideal
amplifier in the mapping). In the CI run at commit e62d972 (schematic, tt,
ss_cold and ff_hot), integ2_map reads 0.989 to 0.992 and 0.993 to 0.994
for the integrating coefficients and 0.968 to 0.976 and 0.979 to 1.004 for
the proportional ones (fast, slow), integ2_loop's lowest margin is 68.3
degrees (common mode, slow, ff_hot), and ota1_share_fast reads 0.340 at tt
against 0.392 at ss_cold before. Of the listed misses, copy_change_charge
reads 6.08 fC fast and 26.0 fC slow (7.69 and 25.6 before) and
sum_excursion 41.0 and 27.4 mV (41.1 and 27.4 before). On the extracted
integ1, integ1_pm_dm_slow at ff_hot fell from 57.5 to 57.0 degrees, since
x1 now also drives the feed-forward.

10.5 OTA2's differential crossover in fast speed fell from 2.7 to 1.44 MHz at
tt (1.18 MHz at ss_cold, integ2_loop), because the smaller lead and the
feed-forward on the summing node give OTA2 less feedback at high
frequency. integ2's equivalent lag against its own network, from the phase
at fclk/8, is 10.6 to 19.0 % of T in fast speed and 4.1 to 8.3 % in slow
speed, and `make values` now prints the loop as built with these lags.

10.6 `cells/integ2_bank.spice` puts the slow C2 units and the added lead on
one switched bottom node, so integ2 has 28 bank transistors where two
C2 banks had 20. Four 20-clock decks at tt in fast speed, run side by side
as in 9.18, took 48.9 and 46.6 s for the circuit before this change
(commit db296b7) and 51.7 and 51.7 s for this one, about 1.08 times as
much. dc_fast at tt, the two circuits run side by side, took 1.64 and 2.01
CPU seconds a clock (+0.5 and -0.3 FS) against 1.79 and 2.13, with the same
bits at -0.3 FS and errors of 0.206 and 0.133 % of FS at +0.5 FS
(schematic). The same decks took 30.7 s in 9.18, so the machine was about
1.5 times slower on this day, and the CI run at e62d972 took 7315 s against
3380 s at 6f8e0e1.

## 11. CI time

11.1 The CI of commit 74b1628 did not finish within its 120 minutes on the
machine that judges a landing, and the clean-clone run at e62d972 on this
machine took 7315 s. The benches of `signoff/ctdsm.toml` took 7168 s of it.
Read from the file times of that run's folders, the whole-loop runs held
about 85 % of the process time (dc_fast 26,800 s, dc_slow 17,700 s, the
staircase 13,700 s, loop_options about 4,400 s). Runs side by side slow each
other down. A 20-clock deck at tt in fast speed took 53.6 s alone, about
67 s with four copies at once and 89 s with seven runs at once, so eight
cores give about 4.5 times the throughput of one.

11.2 The whole-loop decks now use trtol = 1 in place of 0.5, with chgtol
kept at 1e-15. Looser settings were tried on the 40-clock decks of
loop_options at ss_cold and ff_hot, against the tight reference runs of the
CI run at e62d972. The bits that differ from the reference are listed
below (limit 0).

| Options | ss_cold fast | ss_cold slow | ff_hot fast | ff_hot slow |
|---|---|---|---|---|
| trtol 1 | 0 | 0 | 0 | 0 |
| trtol 1, twice the maximum step | 0 | 0 | 0 | 0 |
| trtol 1, chgtol 3e-15 | 6 | 0 | 0 | 0 |
| trtol 1.4 | 4 | 0 | 0 | 0 |
| trtol 2 | 4 | 0 | 8 | 0 |
| trtol 4 | 18 | 14 | 24 | 24 |

Twice the maximum step saved no CPU over trtol 1 alone, so the steps stay.
On the 20-clock deck at tt the Newton iterations fell from 37,207 to 30,580
with trtol 1 (0.82), and to 27,383 with chgtol 3e-15 as well. The three DC
levels at tt were then run whole, old and new options side by side, six
runs at once (schematic, commit 74b1628's circuit). The figures are listed
below.

| Level | CPU, trtol 0.5 | CPU, trtol 1 | Error, both (% of FS) |
|---|---|---|---|
| fast, +0.5 FS | 1021 s | 873 s | 0.1332 |
| fast, -0.3 FS | 1023 s | 838 s | 0.1066 |
| slow, +0.5 FS | 1127 s | 882 s | 0.1211 |

All 268 bits of each run are the same, and the power differs by less than
0.01 %. The accepted time points at +0.5 FS in fast speed fell from 105,774 to
84,038.

11.3 Three other trials saved nothing. Clock edges of 1 and 2 ns at the
bench gave 0.98 of the iterations of the 5 ns edge. Gear integration took
48,997 iterations against 37,207 for the same 20 bits. Transparent huge
pages for ngspice's heap (glibc's malloc tunable) made one deck slower
(104 s against 80 s beside it).

11.4 The staircase now runs its ten levels at once, and loop_options its
four decks at once. In the run at e62d972 signoff dispatched the staircase
after every DC job, and its second round of five, with the tight decks of
loop_options, ran alone on a few cores for the last 950 s. Each run's own
simulation is unchanged by this.

11.5 The CI run at commit 63b97a5, in a clean clone on the same machine,
took 5742 s, and the benches of `signoff/ctdsm.toml` 5542 s against 7168 s
at e62d972. signoff dispatched the staircase 3402 s into its benches, and
its ten levels took 1886 s together. The last job, assist at ff_hot, ended
at 5538 s. Every corner figure is as before. In 4 of the 30 mismatch runs
a bit went the other way, and their errors moved by at most 0.024 % of FS.
loop_options read 0 bits at both corners in both speeds.
A second clean-clone run at commit b744413, whose decks are the same, took
6406 s (6175 s for the benches) with a byte-identical values.csv, so the
machine's speed varied by about 10 % between the two runs.

## 12. Crossed corners after integ2's lead capacitor

12.1 The block benches startup, servo_loop, dac_op, integ1_loop,
integ2_loop, integ2_map, gm_loop and comp_timing were run at the twelve
crossings of `benches/crossed.toml` on the circuit of commit 80f0015, once
on the schematic (`make crossed`, which now holds integ2_map, 6.5 minutes on
8 cores) and once with integ1 extracted (a scratch configuration that lists
integ1 alone with its layout key, 7.7 minutes). Three cases failed on the
schematic: dac_op fell back to a transient operating point at ss, -20 C,
1.62 V with nominal R and C (dac_copy_match 97.2 %, x1 805 mV from vcm);
the comparator left both 1 uV overdrives undecided at fs, 85 C in slow
speed (comp_decisions_slow 6); and dac_copy_match read 1.023 % at fs, 85 C.
With integ1 extracted, dac_op and startup converged everywhere, the
comparator case failed alike and dac_copy_match read 0.916 %.

12.2 The comparator case came from the preamp. Its pair and diode loads ran
on the ib_comp sink, divided by four in slow speed, and at 0.25 uA it
gained 3.2 dB at fs, 85 C against 10.16 dB at 1 uA in fast speed. ib_comp
was then never divided, like ib_servo, and the preamp gained 10.16 dB in
both speeds at fs, 85 C (`make crossed`). This departed from the
specification's division of the comparator current, and Section 13 undoes
it. comp_timing
met every row at tt, ss_cold and ff_hot on the changed schematic, and at tt
`signoff sim` of dc_slow read 0.1211 % of FS (the same as before) and
40.91 uW against 39.64 uW. loop_options read 0 bits at ss_cold and ff_hot
in both speeds.

12.3 The dac_op case was Newton's basin, not the circuit: the second
decision of the same deck solved directly. With the default gmin of 1e-12,
Newton, dynamic and true gmin stepping and source stepping all failed for
the first decision. More Newton iterations (itl1 = 1000) and more gmin
steps did not help, and more source steps voided the run. A gmin of 1e-13
solved it on that circuit, with figures that agreed to four digits with the
CI run's (dac_copy_match 0.85204 % at ff_hot against 0.8521 %).

12.4 With the merged ib_comp sink, startup's first operating point on the
extracted integ1 fell back at ss and sf, -20 C, 1.62 V (4 of 48 runs, the
bias read at 0.024 uA there), and the CI run at commit 9960e4d failed
noise_op and noise_dc of `signoff/integ1.toml`: noise's slow-speed operating
point fell back at ss_cold, -20 C (x1p 177 mV from vcm). Each of these had
converged before the change. On the circuit with the merged sink, the three
benches were run with each gmin below at the twelve crossings and at tt,
ss_cold and ff_hot, on the schematic and with integ1 extracted (`signoff
sim`, scratch copies). The runs that fell back are listed in the following
table.

| gmin | dac_op | startup | noise |
|---|---|---|---|
| 1e-12 (default) | none | ss and sf, -20 C, 1.62 V, extracted | ss_cold, -20 C, extracted |
| 1e-13 | none | none | ss_cold, -20 C, extracted |
| 1e-14 | ss, -20 C, 1.62 V, schematic | none | none |
| 1e-15 | ss, -20 C, 1.62 V, extracted | none | none |

The merged sink alone moved dac_op's case of 12.3 into the basin, so dac_op
kept the default gmin. startup set 1e-13 and noise 1e-14, which solved
every run above (13.4 gives the settings of the current circuit). This is a solver setting chosen by trial, not a cure: the
held benches solve two OTAs that are open at DC inside the servos of
`benches/held_servo.inc`, their basin is narrow, and a change of the
circuit can move it again, as the merged sink did. The benches' fallback
rows count such a run, so a move fails CI rather than passing a railed
figure.

dac_copy_match at fs, 85 C on the schematic stays in `signoff/pending`.
The worst figures of the other rows at the crossings after these changes
are listed in the following table (schematic, and extracted integ1 where
its configuration judges the row).

| Row | Worst, schematic | Worst, integ1 extracted | Where | Limit |
|---|---|---|---|---|
| integ1_pm_dm_slow | 68.6 deg | 55.9 deg | sf, 85 C; tt, low R and C, 1.62 V | at least 55 |
| integ1_pm_cm_slow | 66.9 deg | 60.4 deg | tt, low R and C, 1.62 V | at least 55 |
| integ2_pm_dm_slow | 69.1 deg | not judged | tt, low R and C, 1.62 V | at least 55 |
| integ2_prop_fast | 0.965 | not judged | sf, -20 C | 0.9 to 1.1 |
| dac_servo_pm | 60.3 deg | not judged | tt, low R and C, 1.98 V | at least 55 |
| bias_startup | 17.7 us | not judged | sf, -20 C, 1.62 V | at most 20 |
| dac_late_vref | 10.3 us | not judged | sf, -20 C, 1.62 V | at most 20 |
| comp_delay | 22.1 ns | not judged | tt, high R and C, 1.62 V | at most 40 |
| dac_main_match | 0.20 % | not judged | ss, -20 C, nominal R and C | at most 1 |
| dac_copy_match | 1.023 % (missed) | 0.916 % | fs, 85 C | at most 1 |

12.5 The CI run at commit 6484ba8, in a clean clone with an empty HOME,
took 2116 s and ended `SIGNOFF OPEN` for `signoff/ctdsm.toml` (every failure
in `signoff/pending`, both circuit faults caught) and `SIGNOFF PASS` for
`signoff/integ1.toml`. Against the run at b744413, the DC errors at the
three corners, power_fast and every slow-speed whole-loop figure
(copy_change_charge_slow, sum_excursion_slow) read the same; power_slow
rose from 39.64 to 40.91 uW, comp_preamp_high moved from -213.6 to -353 mV
at ff_hot, and copy_change_charge_fast at ss_cold rose from 6.08 to 6.75 fC
(still listed). The mismatch rows changed most: the lowest margin moved from
-0.86 to -0.46 % of FS and the worst sample from 0.61 to 0.27 % of FS. The
sink's four devices became one instance, which most likely gives the
devices after it other random draws from the fixed seed; this was not
checked, and the ten samples are not taken as a better circuit.
The CI run at commit 6beec30, where dac_op keeps the default gmin, took
1972 s with the same verdicts; its values differ from 6484ba8's only in the
dac_op rows, by at most 0.00013 percentage points of a match error or of FS
and 0.00006 mV of x1 (dac_copy_match 0.852111 % against 0.85204 % at
ff_hot).


## 13. The comparator's bias in slow speed

13.1 The merged ib_comp sink of 12.2 left the comparator's bias undivided
in slow speed, against the specification's division of the OTA, assist and
comparator currents by four. No bench compared a bias line between the
two speeds. `benches/bias_speed.sp` now reads each line of the bias block
at the operating point of each speed, with every consumer in place, and
the rows bias_speed_* hold each divided line's fast-over-slow ratio within
3.6 to 4.4 and the servo tail's within 0.9 to 1.1 at tt. On the circuit of
commit 6a9c14e, ib_comp read 0.941 uA in both speeds (ratio 0.99997)
against 3.98 for ib_ota1, ib_ota2 and ib_gm. The sink is split again, one
unit on `nd` and three on `ng_fast`, and reads 3.99.

13.2 With the division back, the comparator case of 12.1 returned at fs,
85 C in slow speed: both 1 uV overdrives left undecided (comp_decisions_slow
6) and a preamp gain of 3.15 dB against 10.16 dB in fast speed. The preamp
alone, with an ideal tail and the slow-speed 0.25 uA, gained 7.4 dB at tt
but 2.3 dB at fs, 85 C. The cause was the kick clamps between the preamp
outputs (pfet_01v8_lvt, w = 1, l = 0.5). At balance their gate, source and
drain sit at one voltage, yet at fs, 85 C their threshold falls to 0.11 V
and each conducts 0.25 uS through its channel. The pair between the outputs
loads each side with 1.0 uS in the differential half circuit, against the
diode load's 1.13 uS at 0.125 uA. At 1 uA the load's conductance is two to
four times larger, so the clamps cost little in fast speed.

13.3 The clamps are now w = 0.42, l = 1, about a fifth of the conductance.
The preamp alone gained the following at fs, 85 C (scratch deck, ideal
tail, 2 fF loads on each output), and comp_timing read the highest preamp
output at ff_hot as given.

| Clamps | Gain, 0.25 uA | Gain, 1 uA | comp_preamp_high at ff_hot |
|---|---|---|---|
| lvt, w = 1, l = 0.5 (before) | 2.3 dB | 9.7 dB | -213.6 mV (CI at b744413) |
| lvt, w = 0.42, l = 1 (now) | 7.1 dB | 10.9 dB | -136.6 mV |
| lvt, w = 0.42, l = 2 | 7.4 dB | 10.9 dB | -110.7 mV |
| pfet_01v8, w = 1, l = 0.5 | 7.6 dB | 11.0 dB | not run |

The scratch decks' clamps had no junction areas, and the l = 2 figure comes
from such a deck; the other comp_timing figures are of the final netlist.
A longer clamp lets the unloaded side climb further before it conducts, and
the kick then starts nearer the rail, so the shorter of the two lvt sizes
was kept. Cross-coupled PMOS beside the diode loads (half the diode's
width) raised the gain at tt by 9 dB but at fs, 85 C only to 6.4 dB,
because the clamps still loaded the outputs, and were not kept.
comp_timing at the twelve crossings and at tt, ss_cold and ff_hot (`signoff
sim benches/crossed.toml comp_timing`, schematic) met every row in both
speeds. The slow-speed preamp gain read 6.4 dB (sf, -20 C) to 8.1 dB (fs,
-20 C), and the fast one 9.1 to 11.2 dB. comp_preamp_high read -136.6 mV at ff_hot,
the least margin over the fifteen corners.

13.4 The solver settings of 12.3 and 12.4 were run again at the twelve
crossings and at tt, ss_cold and ff_hot, on the schematic and with integ1
extracted (`signoff sim`, scratch copies, 105 runs a view). On the
restored bias without the clamp change, dac_op at its default gmin fell
back at ss, -20 C, 1.62 V with nominal R and C on the schematic, as at
commit 80f0015 (12.1); startup at 1e-13 and noise at 1e-14 solved every
run. On the final circuit the runs that fell back are listed in the
following table.

| Bench | gmin | Runs that fell back |
|---|---|---|
| dac_op | 1e-12 (default) | ss, -20 C, 1.62 V, nominal R and C, schematic |
| dac_op | 1e-13 | none |
| startup | 1e-12 (default) | ss, -20 C, 1.62 V, nominal R and C, extracted (both crossings that reach that point) |
| startup | 1e-13 | none |
| noise | 1e-12 (default) | none |
| noise | 1e-14 | none |

dac_op and startup now set 1e-13, and noise keeps the default. The values
remain trial choices for the held benches' narrow basin (12.4), and the
fallback rows still count every fallback.

13.5 The assist bench was run at tt, ss_cold and ff_hot on the restored
bias with the former clamps and on the final circuit (`signoff sim`,
schematic), for the listed rows that a comparator change might move. Its
figures are listed in the following table. The sum-node rows and
ota1_share moved by at most 0.1 %.

| Row | Corner | Former clamps | Final circuit | Change |
|---|---|---|---|---|
| copy_change_charge_fast | ss_cold | 6.083 fC | 6.453 fC | +6.1 % |
| copy_change_charge_fast | tt | 3.444 fC | 3.481 fC | +1.1 % |
| copy_change_charge_slow | tt | 23.437 fC | 23.213 fC | -1.0 % |
| copy_change_charge_slow | ff_hot | 25.983 fC | 26.908 fC | +3.6 % |

No listed figure worsened by a tenth. Against the merged sink of 12.2
(6.75 fC in the CI run at 6beec30), copy_change_charge_fast fell.
dac_copy_match at fs, 85 C read 1.023 % on the schematic and 0.916 % with
integ1 extracted, as in 12.4, and stays in `signoff/pending`.

13.6 On the final circuit the block benches of `make crossed` were run at
the twelve crossings on the schematic and with integ1 extracted (scratch
configuration as in 12.1), side by side on four cores each, in 12
minutes. No
operating point fell back. Every row was met except dac_copy_match at fs,
85 C on the schematic (1.023 %, listed). The least margins of
integ1_pm_dm_slow (55.9 degrees, extracted, tt, low R and C, 1.62 V),
dac_servo_pm (60.3 degrees), bias_startup (17.7 us) and comp_delay
(22.1 ns) equal those in the table of 12.4. comp_preamp_high read
-143.0 mV at fs, 85 C.

13.7 The CI run at commit 8b4d59b, in a clean clone with an empty HOME, took
1806 s and ended `SIGNOFF OPEN` for `signoff/ctdsm.toml` (85 of 101 items,
every failure in `signoff/pending`, both circuit faults caught) and
`SIGNOFF PASS` for `signoff/integ1.toml`. power_slow read 39.64 uW, as at
b744413. The mismatch-margin rows read as at b744413 as well (lowest
-0.86 % of FS), so the merged sink had most likely changed the random draws
of the devices after it (12.5).
