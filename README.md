<!-- ============================================================================
     README.md    CTDSM2 second-order CT delta-sigma modulator in SKY130
     ============================================================================ -->

# CTDSM2

CTDSM2 is a second-order, single-bit, continuous-time delta-sigma modulator
in SKY130 for bridge-sensor and photodiode front ends. Two active-RC
integrators form the loop filter, a StrongARM comparator decides at the
rising clock edge, a capture latch and an output latch retime its decision
to a fixed delay, and one NRZ current-steering DAC closes the loop at the
first integrator's virtual ground. The first OTA is assisted: a class-AB Gm copy of the input
current and a copy of the DAC current are injected at its output, so OTA1
supplies only the error current through C1. The `slow` pin moves the
modulator from a 2.048 MHz clock (8 kHz band) to 256 kHz (1 kHz band) by
multiplying the capacitor banks by eight and dividing the OTA, assist and
comparator bias currents by four. Every block
is a hand-written SPICE subcircuit of kit transistors, res_high_po
resistors and cap_mim_m3_1 capacitors. Every resistor is written as the
series pieces of at most 250 um in which it is drawn, sized by
`loop/ntf_map.py` with the pieces' contact heads included.

## 1. Block diagram

```
            R_in                  R2        C2 + R_z
 inp/inn ---/\/\---+--[OTA1]--x1--/\/\---+--[OTA2]--y2--[preamp]-[StrongARM]-[SR]--+-- dout
   |               |  C1 bank ||  |      |  C2 bank             clk ^     clkd ^   |
   |  R_g          |              |      |                                         |
   +--/\/\--[conveyor at vcm]-----+      |                                         |
                   +--[DAC main]<-------------------------------------- dp/dn ------+
                      [DAC copy]-> x1          (same dp/dn)
   vref --[DAC servo, R_ref]--> DAC gates     bias --> OTA1, OTA2, Gm, preamp, servo
```

The pins of the top level `ctdsm` are listed below.

| Pin | Kind | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | differential input, full scale +-0.9 V (1.8 Vppd), common mode vcm, resistive, 0.25 MOhm per side by design (R_in, 0.5 MOhm into OTA1's virtual ground, in parallel with its copy R_g into the assist's conveyor at vcm), so a source resistance R_s per side adds a gain error of R_s / 0.25 MOhm |
| vref | analog in | DAC reference, 0.900 V, gate load only |
| vcm | analog in | common-mode reference, vdd / 2, gate load only |
| clk | digital in | 2.048 MHz or 256 kHz, 50 % duty |
| slow | digital in | 1 selects the 256 kHz speed |
| dout | digital out | bitstream, 1 is positive, valid at the falling edge of clk |

## 2. Results

Every figure of the first table comes from ngspice in the `signoff run
signoff/ctdsm.toml` that `.ci/run` made in a clean clone on 23 December 2026 at
commit 8b4d59b (Section 3). The whole-loop benches drive each input
through 1 kOhm. That configuration simulates every block as its schematic
(kit devices with junction areas), integ1 included. The first
integrator is drawn and checked (Section 2.1), but its extracted netlist
makes a whole-loop clock about 1.5 times as dear as the first cut's
schematic clock (Section 3), which CI's time limit cannot carry yet.
integ1's schematic has no wire loads, because LVS refuses ideal elements in
it. integ2 carries wire loads estimated from the like nets of integ1's
extraction and comp its earlier estimates, while bias and dac_bias have
none yet. The table is written by `doc/results.py` from that
run's `spec/values.csv`. Noise figures are estimates from `.noise`, because
ngspice has no periodic noise analysis. "Worst" is the value nearest to its
limit over the corners tt, ss_cold and ff_hot and the temperatures,
supplies or mismatch samples that the row names. Rows of the model and the
decimator have no figure, because those parts are not built yet.

The assist is shown by ota1_share_fast and ota1_share_slow: the rms current
of OTA1's output stage over the rms current through C1, in the running loop
at +0.5 FS. The mismatch margin rows (`*_3sigma`) hold the mean of the ten
samples' signed errors, plus and minus three standard deviations. The rows
integ2_int and integ2_prop compare integ2's y2/x1, read in place with the
loop held, with the mapping's a2/sT + b: the integrating coefficient at
fclk/128, scaled by the corner's R2 C product, and the proportional one at
fclk/8. The bias_speed rows hold each bias line's current in fast speed over
its current in slow speed, with every consumer in place.

The rows of the specification and of the project, with their limits and
status, are listed below.

<!-- results: begin -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| dc_fast_p50 | <= 1 % of FS | 0.1575 | ss_cold | schematic | met |
| dc_fast_m30 | <= 1 % of FS | 0.1066 | tt | schematic | met |
| dc_slow_p50 | <= 1 % of FS | 0.1453 | ff_hot | schematic | met |
| dc_fast_p50_mismatch | <= 1 % of FS | 0.5208 | tt sample 1 | schematic | met |
| dc_fast_m30_mismatch | <= 1 % of FS | 0.3731 | tt sample 8 | schematic | met |
| dc_slow_p50_mismatch | <= 1 % of FS | 0.6056 | tt sample 1 | schematic | met |
| transfer_fast | <= 1 % of FS | 0.1841 | tt | schematic | met |
| transfer_slow | <= 1 % of FS | 0.1599 | tt | schematic | met |
| agree_fast | <= 0.5 % of FS | none | | | not measured |
| agree_slow | <= 0.5 % of FS | none | | | not measured |
| sndr_fast | >= 72 dB | none | | | not measured |
| sndr_slow | >= 72 dB | none | | | not measured |
| sndr_fast_stretch | >= 78 dB | none | | | not measured |
| sndr_slow_stretch | >= 78 dB | none | | | not measured |
| noise_fast | <= 40 uVrms | 32.19 | ss_cold temp=85 | schematic | met |
| noise_slow | <= 40 uVrms | 16.66 | ss_cold temp=85 | schematic | met |
| power_fast | <= 150 uW | 74.32 | tt | schematic | met |
| power_slow | <= 45 uW | 39.64 | tt | schematic | met |
| power_slow_stretch | <= 30 uW | 39.64 | tt | schematic | missed (stretch) |
| integ1_pm_dm_fast | >= 55 deg | 87.83 | ff_hot | schematic | met |
| integ1_pm_cm_fast | >= 55 deg | 80.2 | ff_hot | schematic | met |
| integ1_pm_dm_slow | >= 55 deg | 70.35 | ff_hot | schematic | met |
| integ1_pm_cm_slow | >= 55 deg | 68.93 | ff_hot | schematic | met |
| integ2_pm_dm_fast | >= 55 deg | 72.1 | ff_hot | schematic | met |
| integ2_pm_cm_fast | >= 55 deg | 82.89 | ff_hot | schematic | met |
| integ2_pm_dm_slow | >= 55 deg | 68.74 | ff_hot | schematic | met |
| integ2_pm_cm_slow | >= 55 deg | 68.3 | ff_hot | schematic | met |
| dac_servo_pm | >= 55 deg | 61.87 | ff_hot | schematic | met |
| bias_startup | <= 20 us | 16.48 | ss_cold temp=-20 vdd=1.62 | schematic | met |
| decimator_mismatches | <= 0 words | none | | | not measured |
| decimator_words | >= 1000 words | none | | | not measured |
| decimator_reset | <= 0 bits | none | | | not measured |
| decimator_route | <= 0 | none | | | not measured |
| decimator_setup_slow | >= 0 ns | none | | | not measured |
| decimator_hold_slow | >= 0 ns | none | | | not measured |
| decimator_setup_fast | >= 0 ns | none | | | not measured |
| decimator_hold_fast | >= 0 ns | none | | | not measured |
| integ1_loop_op | >= 1 | 1 | tt | schematic | met |
| noise_op | >= 1 | 1 | tt temp=-20 | schematic | met |
| integ2_loop_op | >= 1 | 1 | tt | schematic | met |
| integ1_loop_vin | <= 5 % of FS | 0.1747 | ff_hot | schematic | met |
| noise_vin | <= 5 % of FS | 0.201 | ff_hot temp=-20 | schematic | met |
| integ1_loop_dc | <= 0 | 0 | tt | schematic | met |
| integ2_loop_dc | <= 0 | 0 | tt | schematic | met |
| servo_loop_dc | <= 0 | 0 | tt | schematic | met |
| noise_dc | <= 0 | 0 | tt temp=-20 | schematic | met |
| startup_dc | <= 0 | 0 | tt temp=-20 vdd=1.62 | schematic | met |
| dac_op_dc | <= 0 | 0 | tt | schematic | met |
| lc_break_dc | <= 0 | 0 | tt | schematic | met |
| startup_op_match | <= 1 % | 0.02666 | ff_hot temp=-20 vdd=1.98 | schematic | met |
| dac_servo_headroom | >= 100 mV | 492 | ss_cold | schematic | met |
| dac_main_match | <= 1 % | 0.1877 | ss_cold | schematic | met |
| dac_copy_match | <= 1 % | 0.852 | ff_hot | schematic | met |
| dac_op_x1 | <= 50 mV | 3.787 | ss_cold | schematic | met |
| dac_op_vin | <= 5 % of FS | 0.1748 | ff_hot | schematic | met |
| lc_break_tian | >= 55 deg | 87.83 | ff_hot | schematic | met |
| lc_break_lc | >= 55 deg | -99.02 | ff_hot | schematic | missed (stretch) |
| lc_break_measured | >= 1 | 1 | tt | schematic | met |
| bias_speed_ota1 | >= 3.6 and <= 4.4 | 3.981 | tt | schematic | met |
| bias_speed_ota2 | >= 3.6 and <= 4.4 | 3.981 | tt | schematic | met |
| bias_speed_gm | >= 3.6 and <= 4.4 | 3.977 | tt | schematic | met |
| bias_speed_comp | >= 3.6 and <= 4.4 | 3.986 | tt | schematic | met |
| bias_speed_servo | >= 0.9 and <= 1.1 | 1 | tt | schematic | met |
| bias_speed_dc | <= 0 | 0 | tt | schematic | met |
| dac_late_vref | <= 20 us | 9.234 | ss_cold temp=-20 vdd=1.62 | schematic | met |
| comp_edge_spread | <= 50 ps | 5.9 | ss_cold | schematic | met |
| comp_edge_spread_slow | <= 50 ps | 6 | ss_cold | schematic | met |
| comp_overlap | <= 0 ns | 0 | tt | schematic | met |
| comp_delay | <= 40 ns | 24.45 | ss_cold | schematic | met |
| comp_decisions_fast | <= 0 | 0 | tt | schematic | met |
| comp_decisions_slow | <= 0 | 0 | tt | schematic | met |
| comp_meta_window_fast | <= 1 uV | 6.612e-79 | ss_cold | schematic | met |
| comp_meta_window_slow | <= 1 uV | 4.654e-88 | ss_cold | schematic | met |
| comp_window_noise_fast | <= 1 | 2.666e-81 | ss_cold | schematic | met |
| comp_window_noise_slow | <= 1 | 1.52e-90 | ss_cold | schematic | met |
| comp_preamp_high | <= 0 mV | -136.6 | ff_hot | schematic | met |
| comp_preamp_low | <= 0 mV | -671.8 | ss_cold | schematic | met |
| comp_start | <= 0 | 0 | tt | schematic | met |
| dc_fast_p50_3sigma | >= -1 and <= 1 % of FS | -0.7949 | tt, 3sigma of 10 samples | schematic | met |
| dc_fast_m30_3sigma | >= -1 and <= 1 % of FS | 0.6831 | tt, 3sigma of 10 samples | schematic | met |
| dc_slow_p50_3sigma | >= -1 and <= 1 % of FS | -0.8606 | tt, 3sigma of 10 samples | schematic | met |
| loop_options_fast | <= 0 bits | 0 | ss_cold | schematic | met |
| loop_options_slow | <= 0 bits | 0 | ss_cold | schematic | met |
| integ2_int_fast | >= 0.9 and <= 1.1 | 0.9887 | ss_cold | schematic | met |
| integ2_int_slow | >= 0.9 and <= 1.1 | 0.9933 | ss_cold | schematic | met |
| integ2_prop_fast | >= 0.9 and <= 1.1 | 0.9679 | ss_cold | schematic | met |
| integ2_prop_slow | >= 0.9 and <= 1.1 | 0.9792 | ss_cold | schematic | met |
| integ2_map_op | >= 1 | 1 | tt | schematic | met |
| integ2_map_dc | <= 0 | 0 | tt | schematic | met |
| ota1_share_fast | <= 0.4 | 0.3398 | tt | schematic | met |
| ota1_share_slow | <= 0.2 | 0.1691 | ff_hot | schematic | met |
| copy_change_charge_fast | <= 6 fC | 6.453 | ss_cold | schematic | missed |
| copy_change_charge_slow | <= 18 fC | 26.91 | ff_hot | schematic | missed |
| copy_tail_step_fast | <= 50 mV | 11.3 | tt | schematic | met |
| copy_tail_step_slow | <= 50 mV | 9.2 | ff_hot | schematic | met |
| sum_excursion_fast | <= 10 mV | 40.96 | ss_cold | schematic | missed |
| sum_excursion_slow | <= 10 mV | 27.44 | ss_cold | schematic | missed |
| copy_swing_err | <= 5 % | 2.984 | ff_hot | schematic | met |
| assist_err | <= 10 % | 3.908 | ff_hot | schematic | met |
| gm_pm_fast | >= 55 deg | 90.63 | ff_hot | schematic | met |
| gm_pm_slow | >= 55 deg | 91.3 | ff_hot | schematic | met |
| gm_loop_op | >= 1 | 1 | tt | schematic | met |
| gm_loop_dc | <= 0 | 0 | tt | schematic | met |
| copy_swing_dc | <= 0 | 0 | tt | schematic | met |
| assist_sweep_dc | <= 0 | 0 | tt | schematic | met |
<!-- results: end -->

### 2.1 Drawn first integrator

The first integrator is drawn by `layout/integ1.py` (klayout.db only; `make
layout` writes `build/gds/integ1.gds`), and `signoff/integ1.toml` checks it
with the kit's KLayout deck and Magic's full rules, LVS against
`cells/integ1.spice`, and a capacitance extraction, then runs integ1_loop,
rin_ref (the drawn R_in against R_ref of dac_bias) and the noise bench on
the extracted netlist. Every resistor is drawn in the pieces that the
schematics name. The block is 363.9 x 1546.4 um as `make layout` drew it
in the CI run of Section 3. That is far more than the 65,000 to 75,000 um2
that its devices need by the estimate of design review L27, and the block
is to be redrawn once the whole specification is built. The floorplan, the matching and
the extracted couplings are described in `doc/integ1_layout.md`. The layout
is shown below.

![integ1 layout](doc/integ1_layout.png)

The rows of `signoff/integ1.toml`, from that configuration's run in the same
CI (commit 8b4d59b; integ1 from its extracted layout, the benches' other blocks
from their schematics), are listed below. The configuration ended
`SIGNOFF PASS`.

<!-- drawn: begin -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| integ1_pm_dm_fast | >= 55 deg | 75.4 | ff_hot | extracted layout | met |
| integ1_pm_cm_fast | >= 55 deg | 72.06 | ff_hot | extracted layout | met |
| integ1_pm_dm_slow | >= 55 deg | 56.96 | ff_hot | extracted layout | met |
| integ1_pm_cm_slow | >= 55 deg | 62.35 | ff_hot | extracted layout | met |
| integ1_rin_ref | <= 0.1 % | 0.00238 | tt | extracted layout | met |
| integ1_loop_op | >= 1 | 1 | tt | extracted layout | met |
| integ1_loop_vin | <= 5 % of FS | 0.557 | ss_cold | extracted layout | met |
| integ1_loop_dc | <= 0 | 0 | tt | extracted layout | met |
| noise_fast | <= 40 uVrms | 32.22 | ss_cold temp=85 | extracted layout | met |
| noise_slow | <= 40 uVrms | 16.85 | ss_cold temp=85 | extracted layout | met |
| noise_op | >= 1 | 1 | tt temp=-20 | extracted layout | met |
| noise_vin | <= 5 % of FS | 0.557 | ss_cold temp=-20 | extracted layout | met |
| noise_dc | <= 0 | 0 | tt temp=-20 | extracted layout | met |
<!-- drawn: end -->

The planted faults are applied to copies of the project by the same run:
the bias start-up kick device disconnected (`tests/faults/bias_startup_open.patch`,
must fail bias_startup) and the DAC reference replica's degeneration 5 %
short in dac_bias (`tests/faults/dac_replica_short.patch`, must fail
dac_main_match). Both were caught in the timed run (Section 3). The layout
fault (`tests/faults/c1_plates_swapped.patch`) wires one C1 unit of the drawn
integ1 with its plates swapped and must fail lvs of `signoff/integ1.toml`,
and it did.

The open items are kept in `signoff/pending`: the real-number model, the
decimator, the extracted integ1 in the benches of `signoff/ctdsm.toml`, the
copy-change charge rows, the summing-node excursion rows, and the copy
match at one crossed corner (design notes Sections 7.2, 12 and 13).

## 3. Verification time

`.ci/run` was timed in a clean clone of this repository with an empty HOME
on 8 cores on 23 December 2026, at commit 8b4d59b, with no other simulation
running on the machine: 1806 s (30 minutes) in all. `signoff/ctdsm.toml`
took 1712 s for its benches and 37 s for its planted faults (both caught),
and ended `SIGNOFF OPEN`: every row that failed is listed in
`signoff/pending`. `signoff/integ1.toml`, which runs beside it, took about
50 s (DRC 13 s, LVS 3 s, extraction 3 s, its benches 26 s, the layout fault
5 s, caught) and ended `SIGNOFF PASS`. The tables above come from this run.
The same CI took 1972 s at commit 6beec30 on 22 December 2026, 6406 s at
commit b744413 earlier that day, 7315 s at commit e62d972 the day before,
and 3380 s at commit 6f8e0e1 on another day. The
machines' speed varies by up to a factor of three, so one run's time is no
bound. From commit 63b97a5 on, the whole-loop decks use trtol = 1 in place
of 0.5, which gave the same bits in the three DC runs at tt at about 0.8 of
the CPU (scratch runs on the schematic, design notes 11.2), and the
staircase runs its ten levels at once (design notes 11).

The whole-loop benches dominate: the locked rows need about 13,000 clocks
of the whole loop (three corners and ten mismatch samples of the DC benches,
and the ten runs of the staircase). The cost of a whole-loop clock was
measured on scratch decks of 20 clocks at tt in fast speed, run side by
side at the same time on an otherwise idle machine (design notes 9.18 and
10.6). The CPU seconds of one such set are listed below.

| Modulator netlist | CPU | Against the first cut |
|---|---|---|
| first cut, as landed at commit 5444690 (schematic) | 33.5 s | 1 |
| before integ2's feed-forward, integ1's schematic (as in CI) | 30.7 s | 0.92 |
| before integ2's feed-forward, integ1 extracted | 48.4 s | 1.44 |

A second pair of the first and last alone gave 37.4 s and 60.0 s (1.60).
A later set of two decks of that circuit (commit db296b7) and two of
this circuit (integ2 with its feed-forward and slow-lead bank, integ1's
schematic) gave 48.9 and 46.6 s against 51.7 and 51.7 s, so this circuit's
clock costs about 1.08 times that one's, about 0.99 of the first cut's.
With integ1 extracted the clock misses the 0.8 of the first cut that it must
meet by about 0.65 of a first-cut clock, because the drawn integ1 holds 187
transistors where its schematic has 118 and each costs a device evaluation
at every iteration. Its 1,195 wiring capacitors cost nothing measurable. CI
on the schematic is over the 30 minutes aimed at in every run above and
over the 45 minutes targeted in all but the two newest, and it stayed within its
120-minute limit by 13 minutes in the slowest, at b744413. With the
extracted integ1 the whole-loop benches would take about 1.5 times as long,
so `signoff/ctdsm.toml` keeps integ1's schematic.

## 4. Use

The machine must provide the sign-off command `signoff`, ngspice 45, the
SKY130 kit under `$PDK_ROOT`, Magic and netgen, and KLayout's Python with
`klayout.db`, named by `$PYTHON_EXE`. `make setup` creates a Python virtual
environment in `build/venv` from Debian's Python (python3-venv) with the
packages pinned in `requirements.txt` (numpy, scipy, pytest); every other
target depends on it. `.ci/run` installs make, patch, python3 and
python3-venv with apt first. Only the last line `SIGNOFF PASS` of
`signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make setup` | creates `build/venv` and installs the Python packages |
| `make` | checks the generated loop values and runs the whole modulator at the typical corner in both speeds through `signoff sim`, printing the bitstream means, errors and power |
| `make test` | checks the generated loop values and runs the measurement tests (`pytest`), planted measurement bugs included |
| `make layout` | draws the first integrator into `build/gds/integ1.gds` with `$PYTHON_EXE` |
| `make signoff` | runs `signoff run` on the configuration |
| `make crossed` | runs each block's shortest bench at the crossed corners of `benches/crossed.toml` (outside CI) |
| `make values` | regenerates `cells/loop_values.spice` with `loop/ntf_map.py`, which also prints the NTF of the loop as built (integ2's network with its lag from integ2_map) at each corner over the RC spread, and its ideal peak SQNR |

`.ci/run` runs `make setup`, `make check-values`, `make test` and `make
layout`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending` and its own time.

## 5. Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `bias`, `dac_bias`, `integ1`, `integ2`, `comp` (leaf cells), their sub-blocks `ota`, `cap_bank`, `integ2_bank`, `dac_cell`, `gm_assist`, the top level `ctdsm` and the generated `loop_values` |
| `benches/` | ngspice decks of the block benches; `loop_run.py` (whole-loop decks and runs), `dc.py` (DC levels), `transfer.py` (five-level staircase) and `loop_options.py` (error control against a tight reference), the whole-loop surroundings `loop_bench.inc`, the two DC servos of the held-loop benches `held_servo.inc`, `rin_ref.sp` (the drawn R_in against R_ref) and `crossed.toml` (crossed corners) |
| `loop/ntf_map.py` | NTF synthesis, impulse-invariant mapping with the loop delay, integ2's network sized around OTA2's lead, kit sizes and resistor pieces |
| `meas/` | bitstream means, phase margin by double injection, noise integration, assist share and change charge, integ2's coefficients against the mapping, worst cases of the block benches (`worst.py`), operating-point log reader |
| `tests/` | tests of the measurement code and the loop mapping, written logs in `tests/cases/`; planted faults and planted measurement bugs in `tests/faults/` |
| `layout/` | klayout.db scripts of the drawn first integrator: device shapes (`devices.py`), the C1 pair and the input resistor array (`passives.py`), `ota.py`, `dac.py`, `assist.py`, the top cell `integ1.py` and the picture `plot.py` |
| `signoff/` | `ctdsm.toml` (the modulator), `integ1.toml` (the drawn first integrator), the locked limits files and `pending` |
| `doc/` | `design_review.rst` (review findings and their runs), `design_notes.md` (design failures met), `integ1_layout.md` (the drawn first integrator), `results.py` (the results tables of this README) |
