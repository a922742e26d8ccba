<!-- ============================================================================
     README.md    drawn layout of the first integrator
     ============================================================================ -->

# integ1 layout

The first integrator is drawn by short Python scripts that use only
`klayout.db`, run by `$PYTHON_EXE`. Every block module has a function that
builds its cell, named as its subcircuit, and a `__main__` that writes
`build/gds/<cell>.gds`. Sizes that the netlists give as parameters are read
from `cells/loop_values.spice` by `devices.loop_values()`.

```
$PYTHON_EXE layout/passives.py     # build/gds/cap_bank.gds, build/gds/rin_array.gds
```

## Device shapes

`devices.py` holds the sky130 layer map and the shapes that every block
uses. Coordinates are in um on the 5 nm grid (database unit 1 nm). Each device
function returns the new cell and a dictionary of terminal boxes in the
cell's own coordinates.

| Function | Draws | Terminals |
|---|---|---|
| `mos(layout, name, kind, w, l, fingers)` | nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, w split over the fingers | `g` met1 bar above, `s` met1 bar below, `d` met2 bar across the middle, `diff`, `nwell` (P), `bbox` |
| `tap(layout, name, kind, length, vertical)` | ptap or ntap strip 0.41 um wide | `t` met1 |
| `tap_ring(layout, name, kind, inner)` | tap ring around a box; an ntap ring fills it with n-well | `t` met1 of the bottom side |
| `resistor(layout, name, w, piece_l, pieces, dummy)` | res_high_po strips in series on met1 | `a`, `b`, `heads`, `dummy` |
| `res_strip(cell, x, w, piece_l)` | one res_high_po strip, body from y = 0 | met1 bottom and top heads |
| `mim(layout, name, w, l)` | cap_mim_m3_1, met3 bottom plate with a 1.5 um ledge on the right | `top` met4, `bot` met3 ledge, `plate` |
| `via(cell, from, to, box)` | metal pads and cut arrays on every level between | |
| `wire(cell, layer, points, width)` | Manhattan path with square ends | |
| `label(cell, layer, point, text)` | port text on the pin and label purposes, with a pin box | |

A P device's body is its n-well, which must be joined to a tap of the right
net by drawing n-well over both. Every diffusion must lie within 15 um of a
tap of its own well. A resistor longer than 25 um is split by
`res_pieces(total)` into equal pieces on the 5 nm grid. Magic extracts a
strip's length from the poly resistor marker (66/13), so the pieces add up
to the drawn total exactly. Any met3 that is not a MIM's own bottom plate
must stay 1.34 um from its capm.

## Passive blocks

| Cell | Contents | Ports |
|---|---|---|
| cap_bank | one fixed unit c1_w x c1_l (out over sum), seven switched units on one met3 plate, series and hold switches, speed inverter | vdd vss slow vcm sum out (met2) |
| rin_array | R_in and R_g of both sides, 20 pieces each at rin_w, rin_l / 20, interleaved ABCD DCBA with a dummy at each end | inp inn sp sn xp xn vss (met2) |

In rin_array, A and B are R_in and R_g of the positive side (inp to sp and
inp to xp), and C and D those of the negative side. The dummy strips are
tied to vss at both ends, so the match drops them.

## OTA

`ota.py` draws OTA1 as rows of strips about the axis, with a met2 bus
between the P rows above and the N rows below. Every strap sends one met3
riser to its net's track in the bus, and mirrored straps take mirrored
columns. A strip may break its diffusion, so the end dummies stand on their
own islands with every terminal on vdd (P) and LVS drops them as shorted.

| Row | Contents |
|---|---|
| P, over the bus | input pair, bias mirror strip, then Miller and slow-speed MIMs (one n-well) |
| N, under the bus | CMFB pair in its own n-well on the axis, loads, diodes, drivers, switches, holds |
| resistors | load and CMFB degeneration, sense MIMs, Miller zeros |
| sense | the two sense resistors, their mid ends joined on the axis |

The node cmfb has about 0.6 MOhm, so its pole sits near the common-mode
crossover and its wiring is kept short. The CMFB pair (BAAB, one shared cmfb
drain) sits between the loads, the cmfb and cref straps cover only their own
contacts, and the cmfb track is the lowest in the bus, beside the load
sources and away from cref and mid.
