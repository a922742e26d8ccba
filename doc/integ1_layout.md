<!-- ============================================================================
     integ1_layout.md    drawn first integrator, floorplan and results
     ============================================================================ -->

# integ1 layout

The top cell `integ1` places the drawn blocks of the first integrator and
wires them with explicit met2 and met3 paths (`layout/integ1.py`, klayout.db
only). Every block is placed about one vertical axis at x = 0.

![integ1 layout](integ1_layout.png)

## Floorplan

From the bottom up:

| Block | Instance | Placement |
|---|---|---|
| ota | xota | on the axis, its own axis at x = 0 |
| rin_array | xrinp, xrinn and both R_g | over OTA1, mirrored about 45 degrees so that the outputs sp, xp, sn and xn leave upward on the axis |
| cap_bank | xc1p, xc1n | side by side over the resistors, xc1n mirrored, summing-node and output ports facing across a 16 um channel on the axis |
| gm_assist_core | the two conveyors and their bias | over the banks, centred, so that its mirrored conveyors sit about the axis |
| integ1_dac | xdacm, xcbias, xdacc, xdacx | over the assist, centred |

The two C1 banks are mirrored and adjacent rather than interleaved in common
centroid, because each cap_bank cell holds its eight units on one shared
bottom plate.

## Routing

Vertical lanes on met2 and horizontal tracks on met3 run in the channels
between the blocks, 0.4 um wide on a 2 um pitch, with a via at every join.
Each block port leaves its cell by a stub of 1 um. Lanes come in groups: beside
OTA1, on the axis between the banks, outside the stack for the DAC and assist
ports, and outermost for slow, vcm, xp and xn. Partner nets take mirrored
lanes. The DAC brings all its ports out on its left edge, so the shorter
track of each pair (x1p, sp, xn) runs on past the axis until both have the same
length. The dp and dn wires leave the DAC on adjacent tracks of equal length.

The supplies form two rings 3 um wide, vdd inside vss, with met1 along the
top and bottom and met2 up the sides. Every block ties its substrate taps to
vss, which is the only net that taps the substrate.

## Ports

Every port of `integ1` is labelled on metal in the top cell. o1p and o1n are
separate from x1p and x1n, so the loop can be broken at the layout level.

| Port | Metal | Place |
|---|---|---|
| vdd | met2 | inner ring, left side |
| vss | met2 | outer ring, left side |
| slow, dp, dn, pg, ng | met3 | left edge, level with the DAC |
| vcm, ib_gm | met3 | left edge, level with the Gm assist |
| ib_ota1, o1p, x1p | met3 | left edge, between the resistors and the banks |
| o1n, x1n | met3 | right edge, between the resistors and the banks |
| inp | met3 | left edge, between OTA1 and the resistors |
| inn | met3 | right edge, between OTA1 and the resistors |

## Building and checking

```
$PYTHON_EXE layout/integ1.py       # build/gds/integ1.gds
$PYTHON_EXE layout/plot.py         # doc/integ1_layout.png
```

The layout is checked against `cells/integ1.spice` without its four wire
loads (cw_sp, cw_sn, cw_x1p, cw_x1n), which stand for the wiring of the
undrawn block and must be removed once the drawn cell is used. The
configuration is of kind `analog` with `layout = "build/gds/{cell}.gds"`, run
by `signoff run CONFIG --only drc,lvs,pex` and `signoff extract CONFIG integ1`.

## Results

| Check | Result |
|---|---|
| Size | 363.9 um x 586.2 um, 0.213 mm2 |
| DRC, kit KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS | 174 devices and 16 ports match |
| Extracted wiring | 6354 fF in all |

Extracted capacitance of the paired nets, summed over every other net:

| Net | Total (fF) | To vss (fF) | Net | Total (fF) | To vss (fF) | Between them (fF) |
|---|---|---|---|---|---|---|
| sp | 264.8 | 52.8 | sn | 258.5 | 59.4 | 20.2 |
| x1p | 326.9 | 68.2 | x1n | 331.0 | 69.0 | 36.1 |
| o1p | 130.1 | 27.0 | o1n | 126.2 | 29.6 | 1.9 |
| dp | 52.9 | 2.9 | dn | 51.6 | 4.1 | 21.3 |

The 96 fF from sp to x1p (and 95 fF from sn to x1n) lies in parallel with
C1, about 5 % of the fast-speed unit of 31.1 um x 31.1 um. Nearly all of it
is inside cap_bank, where the sum and out tracks run side by side and the
met4 plate edges face the bottom plate. The wiring drawn in the top cell has
the same length on both nets of each pair within 2 %. The remaining differences come from inside the blocks:

| Coupling | p side (fF) | n side (fF) | Where |
|---|---|---|---|
| sp to dn, sn to dp | 9.9 | 0.2 | integ1_dac, the dn track runs beside sp |
| x1p to vdd, x1n to vdd | 7.2 | 28.6 | integ1_dac, x1n runs beside vdd |
| o1p to vdd, o1n to vdd | 22.1 | 19.5 | ota |
| x of the p and n conveyors to vcm | 11.3 | 0.8 | gm_assist_core, the vcm track beside xp |
