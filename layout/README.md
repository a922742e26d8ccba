<!-- ============================================================================
     README.md    drawn layout of the first integrator
     ============================================================================ -->

# integ1 layout

The first integrator is drawn by short Python scripts that use only
`klayout.db`, run by `$PYTHON_EXE`. Every block module has a function that
builds its cell, named as its subcircuit, and a `__main__` that writes
`build/gds/<cell>.gds`. Sizes that the netlists give as parameters are read
from `cells/loop_values.spice` by `devices.loop_values()`, and other
netlist values by `devices.params()` and `devices.subckt_devices()`. The
OTA and the DAC take every device's model, w and l from the schematic
(`devices.flat_devices()` expands the DAC's subcircuits under each
instance of integ1), so a size is written once, in `cells/`.

```
$PYTHON_EXE layout/passives.py     # build/gds/cap_pair.gds, build/gds/rin_array.gds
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
tap of its own well. Every resistor is drawn as the series pieces that its
schematic names. A resistor written as `res_NAME` (a subcircuit of
`cells/loop_values.spice`) is looked up by `res_chain(device)`, which
returns the piece width and the NAME_pieces lengths of NAME_piece_l that
`loop/ntf_map.py` sized, and a plain res_high_po is one piece. Each piece has
its own heads (about 0.96 kOhm at 0.35 um and 0.52 kOhm at 0.7 um), so a
drawing in other pieces would read differently from the schematic, and LVS,
which does not compare resistor bodies, would not see it. Magic extracts a
strip's length from the poly resistor marker (66/13), so each piece is
extracted at its drawn length. Any met3 that is not a MIM's own bottom plate
must stay 1.34 um from its capm.

The series switches of the banks and the OTA bias strip need no matching, so
they are drawn with few fingers, which keeps the extracted netlist small.

## Passive blocks

| Cell | Contents | Ports |
|---|---|---|
| cap_pair | both C1 banks (xc1p, xc1n): sixteen MIM units c1_w x c1_l in common centroid, and for each side its series and hold switches and speed inverter | vdd vss slow vcm sp x1p (met3, left edge), sn x1n (met3, right edge) |
| rin_array | R_in and R_g of both sides, rin_pieces pieces each of rin_piece_l (4 of 124.475 um at 0.35 um), interleaved ABCD DCBA with a dummy at each end | inp inn sp sn xp xn vss (met2) |

The pair stands in for the two cap_bank instances of the schematic, which
LVS flattens, so the pair only has to give the same devices and nets. Its
units form a 4 x 4 checkerboard about the axis, p where column + row is even,
so that the mirror image of every p unit is an n unit and both sides share one
centroid. The fixed units (out over sum) take the two centre places of the
second row from the bottom, and the seven switched units of each side (top
over bot) the rest. Every unit has its own met3 bottom plate. The two
left columns have their bottom contact on a met3 ledge on the right and their
top contact on the left edge, and the two right columns are their mirror
image.

Each unit reaches its own met4 lane in the column gap beside it, with the
lanes of higher rows farther out, so that no two lanes cross. The lanes drop
to met3 collector tracks under the array, which run in this order from the
top: out, slow, top (p, n), bot (p, n), vcm, sum. The out and sum tracks of
the two sides share one height, each in its own half, and an empty track
separates them from their neighbours. Each side has its own row of switches
under the collector, the n row mirrored, with the sum devices next to each
other in the middle of the row and the out devices at its two ends. The vdd
rails of the two rows meet on the axis, and the vss rails are joined by a
met3 strap under the rows.

The top plate of a unit is contacted by a met4 pad 2 um high at the capm
edge, not by a met4 plate over the whole capm. Magic's extraction counts met4
over met3 as coupling (84 aF/um2 and 71 aF/um of edge) even inside the capm
outline, where the capm plate screens it in silicon, so a full met4 plate
would add about 89 fF from out to sum to every unit.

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
| resistors | load degeneration, sense MIMs, Miller zeros, CMFB degeneration |
| sense | the two sense resistors, their mid ends joined on the axis |

The node cmfb has about 0.3 MOhm in fast speed, and its pole stays above the
common-mode crossover only while its wiring is kept short. The CMFB pair
(BAAB, one shared cmfb drain) sits between the loads, the cmfb and cref
straps cover only their own contacts, and the cmfb track is the lowest in
the bus, beside the load sources and away from cref and mid. The four units
of the CMFB tail take the centre of the bias strip, on the axis, so the
ctail strap spans them alone.
