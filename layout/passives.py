# ==============================================================================
# passives.py    capacitor bank and input resistor array of integ1
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

# ------------------------------------------------------------------------------
# Routing helpers
# ------------------------------------------------------------------------------

PAD = 0.4
TRACK_W = 0.4
TRACK_PITCH = 1.0


def rect(cell, layer_name, x1, y1, x2, y2):
    return dv.add(cell, layer_name, db.DBox(min(x1, x2), min(y1, y2),
                                            max(x1, x2), max(y1, y2)))


def pad(cell, low, high, x, y):
    """Via stack of one PAD square centred at (x, y)."""
    half = PAD / 2
    return dv.via(cell, low, high, db.DBox(x - half, y - half, x + half, y + half))


def shifted(box, x, y):
    return db.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)


def place(top, cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


# ------------------------------------------------------------------------------
# Capacitor bank
# ------------------------------------------------------------------------------
# Units 1 to 7 share one met3 bottom plate (net bot) and join their met4 top
# plates (net top) by met4 bridges. Unit 0 (out over sum) sits apart in the
# bottom right corner, more than 1.34 um from the other plates. The switches
# form one row below a channel of met2 tracks; every terminal rises to its
# track on met3.

SWITCHES = [
    # name     kind              w     l     fingers  s       d        g
    ("mston", "nfet_01v8_lvt",  10,   0.15, 4,       "top",  "out",   "slow"),
    ("msbn",  "nfet_01v8_lvt",  10,   0.15, 4,       "bot",  "sum",   "slow"),
    ("mhtn",  "nfet_01v8_lvt",  0.42, 0.15, 1,       "top",  "vcm",   "slowb"),
    ("mhbn",  "nfet_01v8_lvt",  0.42, 0.15, 1,       "bot",  "vcm",   "slowb"),
    ("minvn", "nfet_01v8",      0.42, 0.15, 1,       "vss",  "slowb", "slow"),
    ("minvp", "pfet_01v8",      0.84, 0.15, 1,       "vdd",  "slowb", "slow"),
    ("mhtp",  "pfet_01v8_lvt",  0.42, 0.35, 1,       "top",  "vcm",   "slow"),
    ("mhbp",  "pfet_01v8_lvt",  0.42, 0.35, 1,       "bot",  "vcm",   "slow"),
    ("mstop", "pfet_01v8_lvt",  24,   0.35, 8,       "top",  "out",   "slowb"),
    ("msbp",  "pfet_01v8_lvt",  24,   0.35, 8,       "bot",  "sum",   "slowb"),
]

TRACKS = ["slow", "slowb", "vcm", "sum", "out", "bot", "top"]

GAP = 1.0              # terminal pads beside a device's diffusion
DEVICE_SPACE = 2.8
GROUP_SPACE = 4.0
RAIL_Y = -1.6
CHANNEL_Y = 5.0
UNIT_SPACE = 1.9       # capm to capm within the shared plate
UNIT0_SHIFT = 2.0      # unit 0 apart from the shared plate


def draw_cap_bank(layout, w=None, l=None):
    values = dv.loop_values()
    w = values["c1_w"] if w is None else w
    l = values["c1_l"] if l is None else l
    top = layout.create_cell("cap_bank")

    # switch row
    x = 2.0
    pads = {}
    groups = {"n": [], "p": []}
    previous = None
    for name, kind, width, length, fingers, source, drain, gate in SWITCHES:
        polarity = kind[0]
        if previous is not None and previous != polarity:
            x += GROUP_SPACE
        previous = polarity
        cell, t = dv.mos(layout, "cap_bank_" + name, kind, width, length, fingers)
        origin = x + GAP + 0.4 - t["diff"].left
        place(top, cell, origin, 0)
        t = {key: shifted(value, origin, 0) for key, value in t.items()}
        groups[polarity].append(t)

        # source: rail or pad on the left
        s = t["s"]
        if source in ("vss", "vdd"):
            rect(top, "met1", s.left, s.top, s.left + 0.6, RAIL_Y)
        else:
            xs = t["diff"].left - GAP
            rect(top, "met1", xs - PAD / 2, s.bottom, s.right, s.top)
            pads.setdefault(source, []).append(
                pad(top, "met1", "met3", xs, s.top - PAD / 2))

        # drain: pad on the met2 bar
        d = t["d"]
        pads.setdefault(drain, []).append(
            pad(top, "met2", "met3", d.center().x, d.center().y))

        # gate: bar runs right to a pad
        g = t["g"]
        xg = t["diff"].right + GAP
        rect(top, "met1", g.left, g.bottom, xg + PAD / 2, g.top)
        pads.setdefault(gate, []).append(
            pad(top, "met1", "met3", xg, g.bottom + PAD / 2))

        x = xg + PAD / 2 + DEVICE_SPACE - GAP - 0.4
    row_right = x

    # taps and rails
    rails = {}
    for polarity, kind, net in (("n", "ptap", "vss"), ("p", "ntap", "vdd")):
        devices = groups[polarity]
        left = min(t["diff"].left for t in devices) - GAP - PAD
        right = max(t["diff"].right for t in devices) + GAP + PAD
        length = round((right - left) / 0.01) * 0.01
        cell, t = dv.tap(layout, "cap_bank_" + kind, kind, length)
        place(top, cell, left, RAIL_Y - 0.35)
        rails[net] = shifted(t["t"], left, RAIL_Y - 0.35)
        if polarity == "p":
            wells = [t2["nwell"] for t2 in devices]
            body = shifted(t["bbox"], left, RAIL_Y - 0.35)
            rect(top, "nwell", min(b.left for b in wells + [body]),
                 body.bottom, max(b.right for b in wells + [body]),
                 max(b.top for b in wells))

    # array of units
    unit, ut = dv.mim(layout, "cap_bank_unit", w, l)
    pitch_x = ut["plate"].width() + 0.2
    pitch_y = l + UNIT_SPACE
    array_y = CHANNEL_Y + len(TRACKS) * TRACK_PITCH + 3.0 + UNIT0_SHIFT
    spots = [(0, 0), (1, 0), (2, 0), (0, 1), (1, 1), (2, 1), (3, 1)]
    tops = []
    for column, row in spots:
        ux, uy = column * pitch_x, array_y + row * pitch_y
        place(top, unit, ux, uy)
        tops.append(shifted(ut["top"], ux, uy))
    unit0 = (3 * pitch_x + UNIT0_SHIFT, array_y - UNIT0_SHIFT)
    place(top, unit, *unit0)
    out_plate = shifted(ut["top"], *unit0)
    sum_plate = shifted(ut["plate"], *unit0)

    # shared bottom plate and top bridges
    plate = ut["plate"]
    rect(top, "met3", plate.left, array_y + plate.bottom,
         2 * pitch_x + plate.right, array_y + pitch_y + plate.top)
    rect(top, "met3", plate.left, array_y + pitch_y + plate.bottom,
         3 * pitch_x + plate.right, array_y + pitch_y + plate.top)
    middle = l / 2
    for index in (0, 1, 3, 4, 5):
        a, b = tops[index], tops[index + 1]
        rect(top, "met4", a.right - 1, a.bottom + middle - 1, b.left + 1,
             a.bottom + middle + 1)
    a, b = tops[0], tops[3]
    rect(top, "met4", a.left + middle - 1, a.top - 1, a.left + middle + 1,
         b.bottom + 1)

    # channel tracks
    track_y = {net: CHANNEL_Y + index * TRACK_PITCH
               for index, net in enumerate(TRACKS)}
    right_edge = unit0[0] + plate.right
    spans = {net: [box.center().x for box in pads.get(net, [])] for net in TRACKS}

    # drops from the array, clear of the switch row
    strap_x = {"top": row_right + 6, "bot": row_right + 10,
               "out": unit0[0] + 8, "sum": unit0[0] + 14}
    strap_x["top"] = max(strap_x["top"], tops[1].left + 4)
    strap_x["bot"] = max(strap_x["bot"], tops[1].left + 8)
    for net, layer_name, start in (("top", "met4", tops[1].bottom + 1),
                                   ("bot", "met3", array_y + plate.bottom + 0.5),
                                   ("out", "met4", out_plate.bottom + 1),
                                   ("sum", "met3", unit0[1] + plate.bottom + 0.5)):
        sx, ty = strap_x[net], track_y[net]
        rect(top, layer_name, sx - 1, ty - PAD / 2, sx + 1, start)
        pad(top, "met2", layer_name, sx, ty)
        spans[net].append(sx)

    # rises from switch pads
    for net, entries in pads.items():
        if net not in track_y:
            continue
        for box in entries:
            cx = box.center().x
            rect(top, "met3", box.left, box.bottom, box.right, track_y[net] + PAD / 2)
            pad(top, "met2", "met3", cx, track_y[net])

    for net in TRACKS:
        xs = spans[net]
        left, right = min(xs) - PAD / 2, max(xs) + PAD / 2
        if net in ("slow", "vcm"):
            left = 0
        if net in ("out", "sum"):
            right = right_edge
        rect(top, "met2", left, track_y[net] - TRACK_W / 2, right,
             track_y[net] + TRACK_W / 2)

    # ports
    for net in ("slow", "vcm"):
        dv.label(top, "met2", (0.2, track_y[net]), net)
    for net in ("out", "sum"):
        dv.label(top, "met2", (right_edge - 0.2, track_y[net]), net)
    vss, vdd = rails["vss"], rails["vdd"]
    rect(top, "met1", 0, vss.bottom, vss.right, vss.top)
    rect(top, "met1", vdd.left, vdd.bottom, right_edge, vdd.top)
    ry = vss.center().y
    pad(top, "met1", "met2", 0.2 + PAD / 2, ry)
    dv.label(top, "met2", (0.2 + PAD / 2, ry), "vss")
    pad(top, "met1", "met2", right_edge - 0.2 - PAD / 2, ry)
    dv.label(top, "met2", (right_edge - 0.2 - PAD / 2, ry), "vdd")
    return top


# ------------------------------------------------------------------------------
# Input resistor array
# ------------------------------------------------------------------------------
# R_in and R_g of each side share their input end. The strips repeat the
# pattern below, so that every R_in piece lies beside an R_g piece of its own
# side, with a dummy strip tied to vss at each end. Pieces join in series
# over met2 tracks above and below the strips; the ports leave on the bottom
# tracks at the left (inputs) and right (outputs) edges.

RESISTORS = {
    # key  start  end
    "A":  ("inp", "sp"),
    "B":  ("inp", "xp"),
    "C":  ("inn", "sn"),
    "D":  ("inn", "xn"),
}
PATTERN = "ABCDDCBA"
PIECES = 20
STUB_W = 0.4
TRACK_GAP = 1.0
RAIL_GAP = 3.0


def assign_tracks(intervals):
    """Greedy track numbers for (left, right, ...) intervals of strip
    indices; intervals on one track never share a strip."""
    last = []
    tracks = []
    for interval in sorted(intervals, key=lambda item: item[0]):
        for number, right in enumerate(last):
            if right < interval[0]:
                last[number] = interval[1]
                tracks.append((number, interval))
                break
        else:
            last.append(interval[1])
            tracks.append((len(last) - 1, interval))
    return tracks, len(last)


def draw_rin_array(layout):
    values = dv.loop_values()
    w, total = values["rin_w"], values["rin_l"]
    lengths = dv.res_pieces(total, count=PIECES)
    longest = max(lengths)
    top = layout.create_cell("rin_array")
    pitch = (dv.units(w) + dv.RES_SPACE) * dv.DBU

    # strips
    owners = [None] + [PATTERN[index % len(PATTERN)]
                       for index in range(PIECES * len(RESISTORS))] + [None]
    used = {key: 0 for key in RESISTORS}
    heads, centres = [], []
    for index, owner in enumerate(owners):
        if owner is None:
            length = longest
        else:
            length = lengths[used[owner]]
            used[owner] += 1
        heads.append(dv.res_strip(top, index * pitch, w, length))
        centres.append(index * pitch + w / 2)
    count = len(owners)
    dv.res_implants(top, 0, (count - 1) * pitch + w, longest)

    # series joints per side (0 bottom, 1 top) as (left, right, net, strips)
    joints = {0: [], 1: []}
    ends = {}
    for key, (start, end) in RESISTORS.items():
        strips = [index for index, owner in enumerate(owners) if owner == key]
        for piece in range(len(strips) - 1):
            pair = strips[piece:piece + 2]
            joints[(piece + 1) % 2].append((pair[0], pair[1], None, pair))
        ends.setdefault(start, []).append(strips[0])
        ends.setdefault(end, []).append(strips[-1])

    # ports run on bottom tracks to the left (inputs) or right edge
    for net, strips in ends.items():
        if net in ("inp", "inn"):
            joints[0].append((-1, max(strips), net, strips))
        else:
            joints[0].append((min(strips), count, net, strips))

    head_low = min(h[0].bottom for h in heads)
    head_high = max(h[1].top for h in heads)
    edges = (centres[0] - 2.0, centres[-1] + 2.0)
    port_y = {}
    lowest = head_low
    for side in (0, 1):
        direct = [j for j in joints[side] if j[2] is None and j[1] - j[0] == 1]
        for left, right, _, _ in direct:
            a, b = heads[left][side], heads[right][side]
            rect(top, "met1", a.left, min(a.bottom, b.bottom), b.right,
                 max(a.top, b.top))
        tracks, _ = assign_tracks([j for j in joints[side] if j not in direct])
        for number, (left, right, net, strips) in tracks:
            if side == 0:
                y = head_low - TRACK_GAP - number * TRACK_PITCH
                lowest = min(lowest, y)
            else:
                y = head_high + TRACK_GAP + number * TRACK_PITCH
            for index in strips:
                x = centres[index]
                rect(top, "met1", x - STUB_W / 2, heads[index][side].center().y,
                     x + STUB_W / 2, y)
                pad(top, "met1", "met2", x, y)
            x1 = edges[0] if left < 0 else centres[left]
            x2 = edges[1] if right >= count else centres[right]
            rect(top, "met2", x1 - PAD / 2, y - TRACK_W / 2, x2 + PAD / 2,
                 y + TRACK_W / 2)
            if net is not None:
                port_y[net] = (x1 if left < 0 else x2, y)

    # substrate tap and dummies
    rail_y = lowest - RAIL_GAP
    length = round((edges[1] - edges[0]) / 0.01) * 0.01
    cell, t = dv.tap(layout, "rin_array_ptap", "ptap", length)
    place(top, cell, edges[0], rail_y - 0.35)
    rail = shifted(t["t"], edges[0], rail_y - 0.35)
    for index in (0, count - 1):
        low, high = heads[index]
        x = centres[index]
        rect(top, "met1", x - STUB_W / 2, low.center().y, x + STUB_W / 2, rail.top)
        pad(top, "met1", "met3", x, low.center().y)
        pad(top, "met1", "met3", x, high.center().y)
        rect(top, "met3", x - PAD / 2, low.center().y, x + PAD / 2, high.center().y)

    # ports
    for net, (x, y) in port_y.items():
        dv.label(top, "met2", (x, y), net)
    pad(top, "met1", "met2", edges[0] + PAD / 2, rail.center().y)
    dv.label(top, "met2", (edges[0] + PAD / 2, rail.center().y), "vss")
    return top


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

CELLS = {"cap_bank": draw_cap_bank, "rin_array": draw_rin_array}


def main():
    for name, draw in CELLS.items():
        layout = dv.new_layout()
        cell = draw(layout)
        dv.write(layout, cell, os.path.join(dv.ROOT, "build", "gds", name + ".gds"))


if __name__ == "__main__":
    main()
