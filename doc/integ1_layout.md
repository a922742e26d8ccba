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
Over the banks the tracks run x1p, sp, sn and x1n from the bottom, and the
left lanes beside the stack take the same order, so that no summing node runs
beside the opposite output. The right vcm lane rises as far as the left one,
so that xp and xn run beside the same length of vcm.

Inside the blocks, partner nets lie on adjacent tracks with like neighbours.
The channel of the DAC cells begins with dp and dn, then sp and sn, then x1p
and x1n, each pair between vss shields that join the vss bus line, and each
pair runs to equal ends. The drives come first, so their drops stay short and
every other drop crosses both of them. The assist channel begins with vcm,
away from the x nodes, and every net shared by the two conveyors is drawn
symmetric about the axis.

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
| Size | 363.9 um x 596.7 um, 0.217 mm2 |
| DRC, kit KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS | 174 devices and 16 ports match |
| Extracted wiring | 6724 fF in all |

Extracted capacitance of the paired nets, summed over every other net:

| Net | Total (fF) | To vss (fF) | Net | Total (fF) | To vss (fF) | Between them (fF) |
|---|---|---|---|---|---|---|
| sp | 265.6 | 62.5 | sn | 262.9 | 65.8 | 21.0 |
| x1p | 332.6 | 94.6 | x1n | 333.5 | 96.4 | 25.1 |
| o1p | 130.1 | 27.0 | o1n | 126.2 | 29.6 | 1.9 |
| dp | 51.8 | 22.6 | dn | 51.9 | 22.3 | 21.5 |

The 104 fF from sp to x1p (and from sn to x1n) lies in parallel with C1,
about 5 % of the fast-speed unit of 31.1 um x 31.1 um. Nearly all of it is
inside cap_bank, where the sum and out tracks run side by side and the met4
plate edges face the bottom plate. The couplings between the partner nets
and their neighbours match within 0.15 fF or 10 %:

| Coupling | p side (fF) | n side (fF) |
|---|---|---|
| sp to dp, sn to dn | 0.65 | 0.76 |
| sp to dn, sn to dp | 0.32 | 0.17 |
| sp to x1n, sn to x1p | 0.38 | 0.41 |
| x1p to vss, x1n to vss | 94.6 | 96.4 |
| x1p to ngc, x1n to ngc | 6.0 | 6.2 |
| x1p to pcb, x1n to pcb | 5.4 | 5.5 |
| x of the p and n conveyors to vcm | 2.0 | 1.9 |
| mp to vss, mn to vss | 63.9 | 63.9 |

The remaining differences lie outside the DAC and the assist:

| Coupling | p side (fF) | n side (fF) | Where |
|---|---|---|---|
| o1p to vdd, o1n to vdd | 22.1 | 19.5 | ota |
| x1p to vdd, x1n to vdd | 6.7 | 8.0 | ota, senp 1.2 and senn 2.7 |
| x of the p and n conveyors to vdd | 4.7 | 9.6 | top cell, the xn track runs beside vdd between the resistors and the banks |
| x of the p conveyor to sn, of the n conveyor to sp | 1.1 | 0.1 | top cell, the xp track runs between sp and sn there |
