<!-- ============================================================================
     README.md    CTDSM2 second-order CT delta-sigma modulator in SKY130
     ============================================================================ -->

# CTDSM2

CTDSM2 is a second-order, single-bit, continuous-time delta-sigma modulator
in SKY130 for bridge-sensor and photodiode front ends. Two active-RC
integrators form the loop filter, a StrongARM comparator decides at the
rising clock edge and an SR latch retimes its decision at a fixed delay, and
one NRZ current-steering DAC closes the loop at the first integrator's
virtual ground. The first OTA is assisted: a class-AB Gm copy of the input
current and a copy of the DAC current are injected at its output, so OTA1
supplies only the error current through C1. The `slow` pin moves the
modulator from a 2.048 MHz clock (8 kHz band) to 256 kHz (1 kHz band) by
multiplying the capacitor banks by eight and dividing the OTA, assist and
comparator bias currents by four. Every block is a hand-written SPICE
subcircuit of kit transistors, res_high_po resistors and cap_mim_m3_1
capacitors.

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
| inp, inn | analog in | differential input, full scale +-0.9 V (1.8 Vppd), common mode vcm |
| vref | analog in | DAC reference, 0.900 V, gate load only |
| vcm | analog in | common-mode reference, vdd / 2, gate load only |
| clk | digital in | 2.048 MHz or 256 kHz, 50 % duty |
| slow | digital in | 1 selects the 256 kHz speed |
| dout | digital out | bitstream, 1 is positive, valid at the falling edge of clk |

## 2. Results

Every figure below comes from ngspice on the schematic netlists (kit
devices with junction areas and estimated wire loads; no layout is drawn
yet), in the `signoff run signoff/ctdsm.toml` that `.ci/run` made in a clean
clone on 19 December 2026 (Section 3). Noise figures are estimates from
`.noise`, because ngspice has no periodic noise analysis. "Worst" is the
worst value over the corners tt, ss_cold and ff_hot (and the temperatures,
supplies or mismatch samples that the row names).

The rows of the specification, with their limits and status, are listed
below.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| dc_fast_p50, +0.5 FS fast | <= 1 % FS | 0.158 % | tt | schematic | met |
| dc_fast_m30, -0.3 FS fast | <= 1 % FS | 0.131 % | ss_cold | schematic | met |
| dc_slow_p50, +0.5 FS slow | <= 1 % FS | 0.145 % | ff_hot | schematic | met |
| dc_fast_p50_mismatch, 10 samples | <= 1 % FS | 0.533 % | tt, sample 3 | schematic | met |
| dc_fast_m30_mismatch, 10 samples | <= 1 % FS | 0.688 % | tt, sample 3 | schematic | met |
| dc_slow_p50_mismatch, 10 samples | <= 1 % FS | 0.642 % | tt, sample 3 | schematic | met |
| transfer_fast, five levels | <= 1 % FS | 0.196 % (at -0.7 FS) | tt | schematic | met |
| transfer_slow, five levels | <= 1 % FS | 0.172 % | tt | schematic | met |
| agree_fast, agree_slow | <= 0.5 % FS | none | | model | pending: the model is not built |
| sndr_fast, sndr_slow | >= 72 dB | none | | model | pending: the model is not built |
| sndr stretch rows | >= 78 dB | none | | model | not measured (stretch) |
| noise_fast, 10 Hz to 8 kHz | <= 40 uVrms | 32.1 uVrms | ss_cold, 85 C | schematic, .noise estimate | met |
| noise_slow, 10 Hz to 1 kHz | <= 40 uVrms | 16.8 uVrms | ss_cold, 85 C | schematic, .noise estimate | met |
| power_fast | <= 150 uW | 72.4 uW | tt | schematic | met |
| power_slow | <= 45 uW | 41.1 uW | tt | schematic | met |
| power_slow_stretch | <= 30 uW | 41.1 uW | tt | schematic | missed (stretch) |
| integ1_pm_dm_fast / cm_fast | >= 55 deg | 104.9 / 68.5 deg | ff_hot | schematic | met on the schematic; the extracted layout is pending |
| integ1_pm_dm_slow / cm_slow | >= 55 deg | 75.1 / 64.9 deg | ff_hot | schematic | met on the schematic; the extracted layout is pending |
| integ2_pm_dm_fast / cm_fast | >= 55 deg | 97.1 / 70.3 deg | ff_hot | schematic | met |
| integ2_pm_dm_slow / cm_slow | >= 55 deg | 61.9 / 66.0 deg | ff_hot | schematic | met |
| dac_servo_pm | >= 55 deg | 63.6 deg | ss_cold | schematic | met |
| bias_startup | <= 20 us | 15.9 us | ss_cold, -20 C, 1.62 V | schematic | met |
| decimator rows (8) | | none | | logic | pending: the decimator is not built |

The project adds rows of its own for the review cases; they are listed
below.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| integ1_loop_op, integ2_loop_op, noise_op | x1 or y2 within 50 mV of vcm | met | every corner | schematic | met |
| dac_late_vref, vref 30 us after the supply | <= 20 us | 8.5 us | ss_cold, -20 C, 1.62 V | schematic | met |
| comp_edge_spread, fast | <= 50 ps | 12.5 ps | ss_cold | schematic | met |
| comp_edge_spread_slow | <= 50 ps | 61.6 ps | ss_cold | schematic | missed, pending |
| comp_overlap | 0 ns | 0 ns | every corner | schematic | met |
| comp_delay | <= 40 ns | 24.5 ns | ss_cold | schematic | met |
| comp_decisions_fast, comp_decisions_slow | 0 | 0 | every corner | schematic | met |

The planted faults were planted in copies of the project by the same run;
their results are listed below.

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| bias start-up kick device disconnected | `tests/faults/bias_startup_open.patch` | bias_startup | caught: settle_us 1000 (no start) in 10 of 12 runs, 34.8 and 41.9 us in the other two (limit 20 us) |
| main DAC P source degeneration 5 % short | `tests/faults/dac_degeneration_short.patch` | dc_fast_p50 | caught: err_p50_pct 2.14 to 2.28 % FS at tt, ss_cold and ff_hot (limit 1 %) |

The open items are kept in `signoff/pending`: the real-number model, the
decimator, the integ1 layout with its planted layout fault, the slow-speed
edge spread of the comparator, and OTA2's closed-loop lag in the
coefficient fit.


## 3. Verification time

`.ci/run` was timed once in a clean clone of this repository with an empty
HOME on 8 cores, on 19 December 2026: 4664 s (78 minutes) in all, of which
3654 s for the benches, 959 s for the planted faults and under a minute for
the packages, `make test` and `make review`. That is over the 30 minutes
aimed at. Its verdict was `SIGNOFF OPEN`, with every failing item in
`signoff/pending`.

The whole-loop benches dominate. dc_fast runs 640 clocks of the whole loop
at about 1.6 s of CPU per clock (the slowest single run took 1132 s), 13
times (three corners and ten mismatch samples) plus three times for the DAC
fault. The transfer bench, one job of ten ngspice runs four at a time, took
25 minutes. The cost per clock is five times the planned 0.3 s because of
the tight error control that the comparator's latches need
(`doc/design_notes.md`, Section 5).

## 4. Use

The project needs the sign-off command `signoff` (on the PATH of this
machine), ngspice 45, the SKY130 kit under `$PDK_ROOT`, GNU make and
Python 3.11 with the packages pinned in `requirements.txt` (numpy, scipy,
pytest). Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off;
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Two commands do all the set-up and checking on a fresh machine.

| Command | What it does |
|---|---|
| `make` | checks the generated loop values and runs the whole modulator at the typical corner in both speeds through `signoff sim`, printing the bitstream means, errors and power |
| `make test` | checks the generated loop values and runs the measurement tests (`pytest`) |

`make values` regenerates `cells/loop_values.spice` with `loop/ntf_map.py`,
which also prints the realised NTF, its out-of-band gain and the ideal peak
SQNR at RC x0.78, x1.00 and x1.24. `make signoff` runs `signoff run` on the
configuration. `.ci/run` installs the packages, runs `make test` and runs
`signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`.

## 5. Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `bias`, `dac_bias`, `integ1`, `integ2`, `comp` (leaf cells), their sub-blocks `ota`, `cap_bank`, `dac_cell`, `gm_assist`, the top level `ctdsm` and the generated `loop_values` |
| `benches/` | ngspice decks of every bench, `loop_bench.inc` (the whole-loop surroundings) and `transfer.py` (the five-level staircase) |
| `loop/ntf_map.py` | NTF synthesis, impulse-invariant mapping with the loop delay, kit sizes |
| `meas/` | bitstream means, phase margin by double injection, noise integration |
| `tests/` | tests of the measurement code and the loop mapping; planted faults in `tests/faults/` |
| `signoff/` | `ctdsm.toml`, the locked `ctdsm.limits.toml` and `pending` |
| `doc/` | `design_review.rst` (review findings and their runs), `design_notes.md` (design failures met) |
