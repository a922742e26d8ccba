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

RESULTS_TABLE

## 3. Use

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

## 4. Files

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
