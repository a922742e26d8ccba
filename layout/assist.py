# ==============================================================================
# assist.py    integ1 Gm assist core without its R_g resistors
# ==============================================================================

import os

import devices as dv
from dac import (EDGE_X, N_LVT, P_LVT, ROOT, Row, assemble, combine, grid,
                 group, mim, mos)

PORTS = ["vdd", "vss", "slow", "ib", "vcm", "xp", "xn", "x1p", "x1n"]

N_SVT = "nfet_01v8"
P_SVT = "pfet_01v8"


# ------------------------------------------------------------------------------
# Conveyor
# ------------------------------------------------------------------------------
# One side, from the outer edge to the axis. The other side is the same row
# mirrored, so the pairs of both sides sit at equal distances from the axis.

def conveyor(layout, side, x, out, amp):
    row = Row(layout, f"gm_assist_conveyor_{side}")
    row.x = 1.0

    def net(name):
        return f"{side}_{name}"

    mim(row, 22, 22, amp, "vss")

    # follower pair and its stack, P devices in their own wells
    group(row, "p", "source", lambda: [
        mos(row, P_LVT, 8, 1, (net("dp"), net("gp"), x))])
    group(row, "p", "source", lambda: [
        mos(row, P_LVT, 8, 1, (net("gp"), net("gp"), amp))])
    group(row, "n", "vss", lambda: [
        mos(row, N_LVT, 4, 1, (net("dn"), net("gn"), x)),
        mos(row, N_LVT, 4, 1, (net("gn"), net("gn"), amp)),
        mos(row, N_SVT, 1, 2, (net("gp"), "nbias", "vss")),

        # regulation amplifier
        mos(row, N_SVT, 2, 1, (net("d1"), "vcm", net("tail"))),
        mos(row, N_SVT, 2, 1, (amp, x, net("tail"))),
        mos(row, N_SVT, 1, 2, (net("tail"), "nbias", "vss")),

        # output mirror and Miller leg
        mos(row, N_SVT, 2, 2, (net("dp"), net("dp"), "vss")),
        mos(row, N_SVT, 2, 2, (out, net("dp"), "vss")),
        mos(row, N_SVT, 0.46, 2, (out, net("dp"), net("nx"))),
        mos(row, N_SVT, 1, 0.15, (net("nx"), "slowb", "vss"))])
    group(row, "p", "vdd", lambda: [
        mos(row, P_LVT, 1, 2, (net("gn"), "ib", "vdd")),
        mos(row, P_LVT, 1, 2, (net("d1"), net("d1"), "vdd")),
        mos(row, P_LVT, 1, 2, (amp, net("d1"), "vdd")),
        mos(row, P_LVT, 8, 2, (net("dn"), net("dn"), "vdd")),
        mos(row, P_LVT, 8, 2, (out, net("dn"), "vdd")),
        mos(row, P_LVT, 1.84, 2, (out, net("dn"), net("vx"))),
        mos(row, P_LVT, 1, 0.35, (net("vx"), "slow", "vdd"))])
    return row


# ------------------------------------------------------------------------------
# Shared bias
# ------------------------------------------------------------------------------

def bias(layout):
    row = Row(layout, "gm_assist_bias")
    row.x = 0.0
    group(row, "p", "vdd", lambda: [
        mos(row, P_LVT, 4, 2, ("ib", "ib", "vdd")),
        mos(row, P_LVT, 1, 2, ("nbias", "ib", "vdd")),
        mos(row, P_SVT, 0.84, 0.15, ("slowb", "slow", "vdd"))])
    group(row, "n", "vss", lambda: [
        mos(row, N_SVT, 1, 2, ("nbias", "nbias", "vss")),
        mos(row, N_SVT, 0.42, 0.15, ("slowb", "slow", "vss"))])
    return row


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def draw(layout):
    left = conveyor(layout, "p", "xp", "x1p", "mp")
    right = conveyor(layout, "n", "xn", "x1n", "mn")
    middle = bias(layout)
    axis = left.x + middle.x / 2
    top = combine(layout, "gm_assist_core_devices", [
        (left, 0.0, False),
        (middle, left.x, False),
        (right, 2 * axis, True)])
    bottom = Row(layout, "gm_assist_core_none")

    # each side's own ports leave at its own edge, the shared ones on the left
    twins = {"xp": "xn", "x1p": "x1n", "mp": "mn"}
    twins.update({pin.net: "n" + pin.net[1:] for pin in left.pins
                  if pin.net.startswith("p_")})
    reach = {net: EDGE_X for net in PORTS if net not in twins.values()}
    reach.update({twins[net]: grid(2 * axis - EDGE_X) for net in PORTS if net in twins})

    # vcm leads, far from x, and vss lies over the amplifier outputs. The
    # shared nets span both sides alike, so that the two x nodes see the same
    # neighbours in and out of the cell.
    head = ["vcm", "vdd", "slow", "ib", "vss", ("mp", "mn"), ("x1p", "x1n"), ("xp", "xn")]
    cell, _ = assemble(layout, "gm_assist_core", top, bottom, reach, PORTS, twins,
                       head=head, axis=axis)
    return cell


if __name__ == "__main__":
    layout = dv.new_layout()
    cell = draw(layout)
    dv.write(layout, cell, os.path.join(ROOT, "build", "gds", "gm_assist_core.gds"))
