# ==============================================================================
# passives.py    capacitor pair and input resistor array of integ1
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


def place_mirrored(top, cell, x, y):
    """Places cell mirrored about its own y axis, x to -x."""
    trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


# ------------------------------------------------------------------------------
# Capacitor pair
# ------------------------------------------------------------------------------
# The sixteen units of xc1p and xc1n form a 4 x 4 checkerboard about the
# axis x = 0, p where column + row is even, so that the mirror image of the
# p units is the n units and both sides share one centroid. The fixed units
# take the two centre places of row 1. Columns 0 and 1 have their met3 ledge
# on the right and their top contact on the left, columns 2 and 3 are their
# mirror image. Every unit reaches its own met4 lane in the gap beside it,
# higher rows farther out, and the lanes drop to met3 collector tracks under
# the array. Each side has its own switch row below the collector, the n row
# mirrored.
#
# Magic counts met4 over met3 as coupling even inside the capm outline, where
# the capm plate screens it in silicon. The top plate is therefore contacted
# by a small met4 pad at the capm edge rather than by a met4 plate, which
# keeps the sum to out coupling outside the device under 2 fF a side.

# The series switches need no matching, so they take few fingers, which
# keeps the extracted netlist small. The P switches keep two, so that sum
# and out see one shared drain.
SWITCHES = [
    # name     kind              w     l     fingers  s       d        g
    ("mston", "nfet_01v8_lvt",  10,   0.15, 1,       "top",  "out",   "slow"),
    ("mhtn",  "nfet_01v8_lvt",  0.42, 0.15, 1,       "top",  "vcm",   "slowb"),
    ("mhbn",  "nfet_01v8_lvt",  0.42, 0.15, 1,       "bot",  "vcm",   "slowb"),
    ("minvn", "nfet_01v8",      0.42, 0.15, 1,       "vss",  "slowb", "slow"),
    ("msbn",  "nfet_01v8_lvt",  10,   0.15, 1,       "bot",  "sum",   "slow"),
    ("msbp",  "pfet_01v8_lvt",  24,   0.35, 2,       "bot",  "sum",   "slowb"),
    ("minvp", "pfet_01v8",      0.84, 0.15, 1,       "vdd",  "slowb", "slow"),
    ("mhtp",  "pfet_01v8_lvt",  0.42, 0.35, 1,       "top",  "vcm",   "slow"),
    ("mhbp",  "pfet_01v8_lvt",  0.42, 0.35, 1,       "bot",  "vcm",   "slow"),
    ("mstop", "pfet_01v8_lvt",  24,   0.35, 2,       "top",  "out",   "slowb"),
]

TRACKS = ["sum", "slow", "slowb", "vcm", "bot", "top", "out"]
DROPS  = ["sum", "slow", "vcm", "bot", "top", "out"]

GAP          = 1.0      # terminal pads beside a device's diffusion
DEVICE_SPACE = 2.8
GROUP_SPACE  = 4.0
RAIL_Y       = -1.6
CHANNEL_GAP  = 1.0      # tallest device to the lowest channel track
DROP_PITCH   = 1.2

LEDGE        = 1.5      # bottom plate past the capm on the contact side
UNIT_GAP     = 12.0     # plate to plate between columns
ROW_SPACE    = 2.0      # capm to capm between rows
LANE_W       = 0.5
LANE_PITCH   = 1.2
LANE_CLEAR   = 1.6      # plate edge to the nearest lane
INNER        = 6.0      # axis to each switch row
COLLECT_W    = 0.4
COLLECT_PITCH = 1.2

# collector tracks from the top, None for a free track
COLLECTOR    = [("out", None), None, ("slow", None), ("top", "p"), ("top", "n"),
                ("bot", "p"), ("bot", "n"), ("vcm", None), None, ("sum", None)]


def draw_switch_row(layout, name):
    """One side's switches, rails and channel. Returns the cell and the
    places that the pair joins: the drop of each channel net on met4 and the
    two rail ends."""
    cell = layout.create_cell(name)

    # switch row
    x = 2.0
    pads = {}
    groups = {"n": [], "p": []}
    previous = None
    for device, kind, width, length, fingers, source, drain, gate in SWITCHES:
        polarity = kind[0]
        if previous is not None and previous != polarity:
            x += GROUP_SPACE
        previous = polarity
        mos, t = dv.mos(layout, name + "_" + device, kind, width, length, fingers)
        origin = x + GAP + 0.4 - t["diff"].left
        place(cell, mos, origin, 0)
        t = {key: shifted(value, origin, 0) for key, value in t.items()}
        groups[polarity].append(t)

        # source to its rail or a pad on the left
        s = t["s"]
        if source in ("vss", "vdd"):
            rect(cell, "met1", s.left, s.top, s.left + 0.6, RAIL_Y)
        else:
            xs = t["diff"].left - GAP
            rect(cell, "met1", xs - PAD / 2, s.bottom, s.right, s.top)
            pads.setdefault(source, []).append(
                pad(cell, "met1", "met3", xs, s.top - PAD / 2))

        # drain pad on the met2 bar
        d = t["d"]
        pads.setdefault(drain, []).append(
            pad(cell, "met2", "met3", d.center().x, d.center().y))

        # gate bar out to a pad on the right
        g = t["g"]
        xg = t["diff"].right + GAP
        rect(cell, "met1", g.left, g.bottom, xg + PAD / 2, g.top)
        pads.setdefault(gate, []).append(
            pad(cell, "met1", "met3", xg, g.bottom + PAD / 2))

        x = xg + PAD / 2 + DEVICE_SPACE - GAP - 0.4
    row_right = x

    # taps and rails
    rails = {}
    for polarity, kind, net in (("n", "ptap", "vss"), ("p", "ntap", "vdd")):
        devices = groups[polarity]
        left = min(t["diff"].left for t in devices) - GAP - PAD
        right = max(t["diff"].right for t in devices) + GAP + PAD
        length = round((right - left) / 0.01) * 0.01
        tap, t = dv.tap(layout, name + "_" + kind, kind, length)
        place(cell, tap, left, RAIL_Y - 0.35)
        rails[net] = shifted(t["t"], left, RAIL_Y - 0.35)
        if polarity == "p":
            wells = [t2["nwell"] for t2 in devices]
            body = shifted(t["bbox"], left, RAIL_Y - 0.35)
            rect(cell, "nwell", min(b.left for b in wells + [body]),
                 body.bottom, max(b.right for b in wells + [body]),
                 max(b.top for b in wells))

    # channel tracks, joined by risers from the pads
    tallest = max(t["bbox"].top for t in groups["n"] + groups["p"])
    channel = dv.snap(dv.units(tallest + CHANNEL_GAP)) * dv.DBU
    track_y = {net: channel + index * TRACK_PITCH
               for index, net in enumerate(TRACKS)}
    spans = {net: [box.center().x for box in pads.get(net, [])] for net in TRACKS}
    for net, entries in pads.items():
        if net not in track_y:
            continue
        for box in entries:
            cx = box.center().x
            rect(cell, "met3", box.left, box.bottom, box.right, track_y[net] + PAD / 2)
            pad(cell, "met2", "met3", cx, track_y[net])

    # drops to the collector, past the end of the row
    drops = {}
    for index, net in enumerate(DROPS):
        dx = row_right + 1.0 + index * DROP_PITCH
        pad(cell, "met2", "met4", dx, track_y[net])
        spans[net].append(dx)
        drops[net] = (dx, track_y[net])
    right_edge = max(x for x, _ in drops.values()) + 1.0
    for net in TRACKS:
        xs = spans[net]
        rect(cell, "met2", min(xs) - PAD / 2, track_y[net] - TRACK_W / 2,
             max(xs) + PAD / 2, track_y[net] + TRACK_W / 2)

    # rail ends: vss out past the left end, vdd to the right edge
    vss, vdd = rails["vss"], rails["vdd"]
    rect(cell, "met1", vss.left - 1.6, vss.bottom, vss.right, vss.top)
    rect(cell, "met1", vdd.left, vdd.bottom, right_edge, vdd.top)
    ends = {"vss": (vss.left - 0.9, vss.center().y),
            "vdd": (right_edge, vdd.center().y)}
    pad(cell, "met1", "met3", *ends["vss"])
    return cell, drops, ends


def draw_unit(layout, w, l):
    """MIM unit with its ledge on the right and its top contact pad on the
    left edge, both at half height."""
    cell = layout.create_cell("cap_pair_unit")
    width, length = dv.units(w), dv.units(l)
    middle = dv.snap(length / 2)
    dv.add(cell, "capm", db.Box(0, 0, width, length))
    dv.add(cell, "met3", db.Box(-200, -200, width + dv.units(LEDGE), length + 200))

    # top contact
    dv.add(cell, "met4", db.Box(-1000, middle - 1000, 1800, middle + 1000))
    for cx in dv.spread(200, 1600, 200, 200):
        for cy in dv.spread(middle - 800, middle + 800, 200, 200):
            dv.add(cell, "via3", db.Box(cx, cy, cx + 200, cy + 200))

    # bottom contact on the ledge
    lx = (width + 340 + width + dv.units(LEDGE)) / 2 * dv.DBU
    my = middle * dv.DBU
    pad(cell, "met3", "met4", lx, my)
    return cell, {"top": (-1.0, my), "bot": (lx + PAD / 2, my),
                  "left": -0.2, "right": w + LEDGE}


def draw_cap_pair(layout, w=None, l=None):
    values = dv.loop_values()
    w = values["c1_w"] if w is None else w
    l = values["c1_l"] if l is None else l
    top = layout.create_cell("cap_pair")
    unit, ut = draw_unit(layout, w, l)
    row, drops, ends = draw_switch_row(layout, "cap_pair_switches")
    row_box = row.dbbox()

    # switch rows, n mirrored
    row_x = -INNER - row_box.right
    place(top, row, row_x, 0)
    place_mirrored(top, row, -row_x, 0)

    def in_row(side, point):
        sign = 1 if side == "p" else -1
        return (sign * (row_x + point[0]), point[1])

    # collector tracks over the rows
    collect_base = row_box.top + 2.0
    collect_y = {}
    for index, entry in enumerate(reversed(COLLECTOR)):
        if entry is None:
            continue
        net, side = entry
        for s in ("p", "n"):
            if side in (None, s):
                collect_y[(net, s)] = collect_base + index * COLLECT_PITCH
    array_y = max(collect_y.values()) + 3.0 + 0.2

    # units, left half drawn and the right half mirrored
    capm_x = {1: -UNIT_GAP / 2 - ut["right"]}
    capm_x[0] = capm_x[1] + ut["left"] - UNIT_GAP - ut["right"]
    reach = {}
    for column in (0, 1):
        for row_index in range(4):
            side = "p" if (column + row_index) % 2 == 0 else "n"
            fixed = (column, row_index) == (1, 1)
            ux = capm_x[column]
            uy = array_y + row_index * (l + ROW_SPACE)
            for mirror, own in ((False, side), (True, "n" if side == "p" else "p")):
                sign = -1 if mirror else 1
                if mirror:
                    place_mirrored(top, unit, -ux, uy)
                else:
                    place(top, unit, ux, uy)
                for terminal, net, lane_x in (
                        ("top", "out" if fixed else "top",
                         ux + ut["left"] - LANE_CLEAR - row_index * LANE_PITCH),
                        ("bot", "sum" if fixed else "bot",
                         ux + ut["right"] + LANE_CLEAR + row_index * LANE_PITCH)):
                    px, py = ut[terminal]
                    start = sign * (ux + px)
                    y = uy + py
                    lx = sign * lane_x
                    rect(top, "met4", start, y - LANE_W / 2, lx, y + LANE_W / 2)
                    reach.setdefault((net, own), []).append((lx, y))

    # lanes down to the collector
    spans = {key: [x for x, _ in points] for key, points in reach.items()}
    for key, points in reach.items():
        cy = collect_y[key]
        for lx, y in points:
            rect(top, "met4", lx - LANE_W / 2, cy - LANE_W / 2, lx + LANE_W / 2,
                 y + LANE_W / 2)
            pad(top, "met3", "met4", lx, cy)

    # drops from the switch rows
    for side in ("p", "n"):
        for net in DROPS:
            dx, dy = in_row(side, drops[net])
            cy = collect_y[(net, side)]
            rect(top, "met4", dx - LANE_W / 2, dy, dx + LANE_W / 2, cy)
            pad(top, "met3", "met4", dx, cy)
            spans.setdefault((net, side), []).append(dx)

    # collector tracks, ports out to the edges
    edge = min(min(min(xs) for xs in spans.values()), row_x + row_box.left) - 2.0
    ports = {}
    for (net, side), xs in spans.items():
        sign = -1 if side == "p" else 1
        if net in ("out", "sum"):
            xs = xs + [sign * -edge]
            ports[{"out": "x1", "sum": "s"}[net] + side] = (sign * (-edge - 0.2),
                                                           collect_y[(net, side)])
        if net in ("slow", "vcm"):
            xs = xs + [edge, -edge]
            ports[net] = (edge + 0.2, collect_y[(net, side)])
        y = collect_y[(net, side)]
        rect(top, "met3", min(xs) - COLLECT_W / 2, y - COLLECT_W / 2,
             max(xs) + COLLECT_W / 2, y + COLLECT_W / 2)

    # supplies: vdd rails joined across the axis, vss strap below
    vdd_p, vdd_n = in_row("p", ends["vdd"]), in_row("n", ends["vdd"])
    rect(top, "met1", vdd_p[0], vdd_p[1] - 0.2, vdd_n[0], vdd_p[1] + 0.2)
    vss_y = row_box.bottom - 2.0
    vdd_y = vss_y - 2.0
    for side in ("p", "n"):
        vx, vy = in_row(side, ends["vss"])
        rect(top, "met3", vx - PAD / 2, vss_y, vx + PAD / 2, vy)
    rect(top, "met3", edge, vss_y - 0.5, -edge, vss_y + 0.5)
    pad(top, "met1", "met2", 0, vdd_p[1])
    rect(top, "met2", -PAD / 2, vdd_y, PAD / 2, vdd_p[1])
    pad(top, "met2", "met3", 0, vdd_y)
    rect(top, "met3", edge, vdd_y - 0.5, 0, vdd_y + 0.5)
    ports["vss"] = (edge + 0.2, vss_y)
    ports["vdd"] = (edge + 0.2, vdd_y)

    for net, point in ports.items():
        dv.label(top, "met3", point, net)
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
    w, lengths = dv.res_chain({"model": "res_rin"})
    count = len(lengths)
    if count % 2:
        raise ValueError(f"R_in in {count} pieces cannot interleave")
    longest = max(lengths)
    top = layout.create_cell("rin_array")
    pitch = (dv.units(w) + dv.RES_SPACE) * dv.DBU

    # strips
    owners = [None] + [PATTERN[index % len(PATTERN)]
                       for index in range(count * len(RESISTORS))] + [None]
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

CELLS = {"cap_pair": draw_cap_pair, "rin_array": draw_rin_array}


def main():
    for name, draw in CELLS.items():
        layout = dv.new_layout()
        cell = draw(layout)
        dv.write(layout, cell, os.path.join(dv.ROOT, "build", "gds", name + ".gds"))


if __name__ == "__main__":
    main()
