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
| cap_pair | xc1p, xc1n | on the axis over the resistors, sp and x1p leaving on its left edge, sn and x1n on its right |
| gm_assist_core | the two conveyors and their bias | over the pair, centred, so that its mirrored conveyors sit about the axis |
| integ1_dac | xdacm, xcbias, xdacc, xdacx | over the assist, centred |

The two C1 banks are drawn as one cell, cap_pair, whose sixteen units form a
4 x 4 checkerboard about the axis with the two fixed units side by side at its
centre, so that both sides share one centroid. The cell is mirror-symmetric
about the axis with p and n swapped, and each side has its own switch row
(`layout/README.md` describes it).

## Routing

Vertical lanes on met2 and horizontal tracks on met3 run in the channels
between the blocks, 0.4 um wide on a 2 um pitch, with a via at every join.
Each block port leaves its cell by a stub of 1 um. Lanes come in groups:
beside OTA1, beside the capacitor pair, outside the stack for the DAC and
assist ports, and outermost for slow, vcm, xp and xn. Partner nets take
mirrored lanes. A free lane separates the sp and x1p lanes beside the pair
(sn and x1n on the right), and a free track separates the x1 tracks from the
s tracks over the pair. The DAC brings all its ports out on its left edge, so
the shorter track of each pair runs on past the axis until both have the same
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
| ib_ota1, o1p, x1p | met3 | left edge, between the resistors and the pair |
| o1n, x1n | met3 | right edge, between the resistors and the pair |
| inp | met3 | left edge, between OTA1 and the resistors |
| inn | met3 | right edge, between OTA1 and the resistors |

## Building and checking

```
$PYTHON_EXE layout/integ1.py       # build/gds/integ1.gds
$PYTHON_EXE layout/plot.py         # doc/integ1_layout.png
```

`make layout` runs the first command. `signoff run signoff/integ1.toml`
checks the layout against `cells/integ1.spice`, which has lost its estimated
wire loads, extracts it and runs integ1_loop and rin_ref on the extracted
netlist. The figures below come from `signoff extract signoff/integ1.toml
integ1` of the layout that passed that run on 21 December 2026.

## Results

| Check | Result |
|---|---|
| Size | 363.9 um x 1546.4 um, 0.563 mm2 |
| DRC, kit KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS | 178 devices and 16 ports match |
| Extracted devices | 134 resistor pieces, 187 transistors, 27 MIM capacitors |
| Extracted wiring | 5578 fF in 1195 capacitors |
| Extracted R_in against R_ref (rin_ref, tt) | 0.0024 % |

Resistors are drawn in pieces of up to 250 um (four of 124.475 um for each
R_in and R_g), and the column is taller than the first drawing's 675 um
because the strips of the DAC and the OTA's sense and degeneration resistors
now stand up to 230 um tall beside their transistor rows. The first drawing,
in pieces of at most 25 um, extracted to 835 resistor pieces, 243
transistors and 3358 wiring capacitors (5533 fF).

Extracted capacitance of the paired nets, summed over every other net:

| Net | Total (fF) | To vss (fF) | Net | Total (fF) | To vss (fF) | Between them (fF) |
|---|---|---|---|---|---|---|
| sp | 216.3 | 82.5 | sn | 213.1 | 84.6 | 30.1 |
| x1p | 291.6 | 135.4 | x1n | 286.4 | 136.1 | 22.5 |
| o1p | 117.0 | 24.1 | o1n | 116.8 | 26.4 | 8.6 |
| dp | 51.8 | 22.6 | dn | 51.9 | 22.3 | 21.5 |

The coupling in parallel with C1 is 16.9 fF from sp to x1p and from sn to
x1n, about 0.9 % of the fast-speed unit, most of it where the summing-node
and output lanes run side by side over the pair and past the taller
resistor rows. Magic counts met4 over met3
inside the capm outline (84 aF/um2) and along met4 edges over the bottom
plate (71 aF/um), on top of the MIM device itself. A met4 plate over the
whole capm would therefore add about 90 fF from out to sum to each fixed
unit, so cap_pair contacts the top plate by a small met4 pad at the capm
edge instead, and keeps the sum and out switches, tracks and drops apart.

The DAC and the assist order their channel tracks so that each pair sees the
same neighbours, with vss shield tracks between dp/dn, sp/sn and x1p/x1n.
The couplings of the partner nets then match as the following table shows.

| Coupling | p side (fF) | n side (fF) |
|---|---|---|
| sp to dp, sn to dn | 0.65 | 0.76 |
| sp to dn, sn to dp | 0.32 | 0.17 |
| sp to x1n, sn to x1p | 0.21 | 0.35 |
| x1p to vdd, x1n to vdd | 7.1 | 5.2 |
| x1p to vss, x1n to vss | 135.4 | 136.1 |

The remaining differences are listed below.

| Coupling | p side (fF) | n side (fF) | Where |
|---|---|---|---|
| o1p to vdd, o1n to vdd | 15.5 | 18.7 | ota |
| x of the p and n conveyors to vdd | 6.4 | 11.1 | top cell, the xn track runs beside vdd between the resistors and the pair |
| x of the p conveyor to sn, of the n conveyor to sp | 1.1 | 0.1 | top cell, the xp track runs between sp and sn there |
