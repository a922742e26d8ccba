# ==============================================================================
# integ1.py    first integrator top cell from its blocks
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
import assist
import dac
import ota
import passives

CELL = "integ1"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# OTA1 sits on the axis x = 0 with the input resistors over it, their outputs
# up and centred on the axis. The capacitor pair, which holds the C1 units of
# both sides in common centroid, sits on the axis over the resistors with sp
# and x1p leaving on its left edge and sn and x1n on its right. The Gm assist
# and the DAC are stacked over the pair.
#
# Vertical lanes on met2 and horizontal tracks on met3 run in the channels
# between the blocks, so two nets only ever share a lane x or a track y where
# their spans are apart. Block ports leave their cells by a short stub to a
# via just outside.

LANE      = 2.0      # lane and track pitch
WIRE      = 0.4
SUPPLY    = 1.0
PAD       = 0.5      # via landing on either metal
STUB      = 1.0      # port stub past the block outline
CLEAR     = 3.0      # block outline to the first lane or track
RING_W    = 3.0
RING_GAP  = 2.0
EDGE_STUB = 2.0      # port wire past the outer ring

# lanes by group and side, counted away from the blocks that they serve;
# partners mirror
LANES = {
    ("inner", "left"):  ["x1p", "o1p", "sp", None, "ib_ota1", "vcm", "slow", "vdd"],
    ("inner", "right"): ["x1n", "o1n", "sn", None, "vss", None, None, "vdd"],
    ("pair", "left"):   ["sp", None, "x1p"],
    ("pair", "right"):  ["sn", None, "x1n"],
    ("upper", "left"):  ["x1p", "sp", "sn", "x1n"],
    ("upper", "right"): ["x1n", "sn", "sp", "x1p"],
    ("outer", "left"):  ["slow", "vcm", None, "xp"],
    ("outer", "right"): ["slow", "vcm", None, "xn"],
}

# tracks between the resistors and the pair (lowest first) and over the
# pair, with the lane groups that each joins. The resistor outputs take the
# lowest tracks, so that their risers stay short.
RESISTOR_OUTPUTS = ["sp", "xp", "sn", "xn"]
MIDDLE_TRACKS = RESISTOR_OUTPUTS + ["vdd", "vss", "slow", "vcm", "ib_ota1",
                                    "o1p", "o1n", "x1p", "x1n"]
UPPER_TRACKS  = ["x1p", None, "sp", "sn", None, "x1n"]
CHANNELS = {"middle": {"inner", "pair", "outer"}, "upper": {"upper", "pair"}}

# edge that each port on a middle track leaves by
MIDDLE_PORTS = {"ib_ota1": "left", "o1p": "left", "o1n": "right",
                "x1p": "left", "x1n": "right"}

# Partners get tracks of one length. The DAC brings all its ports out on its
# left, so the shorter track of a pair runs on past the axis to match.
PARTNERS = [("x1p", "x1n"), ("sp", "sn"), ("xp", "xn")]

# tracks between OTA1 and the resistors, highest first, and the edge that
# each leaves by
FEED_TRACKS = {"vss": None, "inp": "left", "inn": "right"}

# ports leaving a block toward another edge than the nearest, and the DAC's
# bus lines, which are reached from inside
ESCAPES = {("rin_array", "vss"): "left",
           ("cap_pair", "vdd"): "left",
           ("cap_pair", "vss"): "left"}
ESCAPES.update({("integ1_dac", net): "inside"
                for net in ("vdd", "vss", "pg", "ng")})


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer_name, x1, y1, x2, y2):
    return dv.add(cell, layer_name, db.DBox(grid(min(x1, x2)), grid(min(y1, y2)),
                                            grid(max(x1, x2)), grid(max(y1, y2))))


# ------------------------------------------------------------------------------
# Wires and vias
# ------------------------------------------------------------------------------

def track(cell, y, x1, x2, width=WIRE):
    """Horizontal wire on met3."""
    x1, x2 = sorted((x1, x2))
    rect(cell, "met3", x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def lane(cell, x, y1, y2, width=WIRE):
    """Vertical wire on met2."""
    y1, y2 = sorted((y1, y2))
    rect(cell, "met2", x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def via(cell, x, y, low="met2", high="met3", size=PAD):
    half = size / 2
    dv.via(cell, low, high, db.DBox(grid(x - half), grid(y - half),
                                    grid(x + half), grid(y + half)))


# ------------------------------------------------------------------------------
# Placed blocks
# ------------------------------------------------------------------------------

PIN_LAYERS = {dv.LAYERS[name + ".pin"]: name for name in dv.METALS}


def labels(cell):
    """Pin texts of a cell: {name: (x, y, metal)} in the cell's own um."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = PIN_LAYERS.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y,
                                            metal)
    return found


class Block:
    def __init__(self, top, cell, trans):
        self.top, self.cell, self.trans = top, cell, trans
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.pins = labels(cell)
        self.box = cell.dbbox()
        self.ends = {}

    def outline(self):
        return self.box.transformed(self.trans)

    def stub(self, name):
        if name not in self.ends:
            self.ends[name] = self.draw_stub(name)
        return self.ends[name]

    def draw_stub(self, name):
        """Draws the port's stub past the outline and returns its end in the
        top cell, on met3 for a side port and on met2 for a top or bottom
        one."""
        x, y, metal = self.pins[name]
        b = self.box
        gaps = {"left": x - b.left, "right": b.right - x,
                "bottom": y - b.bottom, "top": b.top - y}
        side = ESCAPES.get((self.cell.name, name), min(gaps, key=gaps.get))
        if side == "inside":
            return self.inner_stub(name)
        end = {"left": (b.left - STUB, y), "right": (b.right + STUB, y),
               "bottom": (x, b.bottom - STUB), "top": (x, b.top + STUB)}[side]
        start = self.trans * db.DPoint(x, y)
        finish = self.trans * db.DPoint(*end)
        start, finish = (start.x, start.y), (finish.x, finish.y)
        horizontal = abs(start[1] - finish[1]) < 1e-6
        width = 0.3 if metal == "met2" else WIRE
        if horizontal:
            rect(self.top, metal, min(start[0], finish[0]), start[1] - width / 2,
                 max(start[0], finish[0]), start[1] + width / 2)
        else:
            rect(self.top, metal, start[0] - width / 2, min(start[1], finish[1]),
                 start[0] + width / 2, max(start[1], finish[1]))
        if horizontal and metal == "met2":
            via(self.top, *finish)
        return finish

    def inner_stub(self, name):
        """A port away from the edges (a bus line of the DAC) is reached by a
        via at its label and met3 out to the left edge, which must be free."""
        x, y, metal = self.pins[name]
        b = self.box
        if metal != "met2" or x - b.left > 6.0:
            raise ValueError(f"{self.cell.name}/{name}: no way out")
        region = db.Region(self.cell.begin_shapes_rec(dv.layer(self.cell.layout(),
                                                               "met3")))
        path = db.DBox(b.left - 1, y - 0.6, x + 0.6, y + 0.6)
        if not (region & db.Region(dv.ibox(path))).is_empty():
            raise ValueError(f"{self.cell.name}/{name}: met3 in the way")
        start = self.trans * db.DPoint(x, y)
        finish = self.trans * db.DPoint(b.left - STUB, y)
        via(self.top, start.x, start.y)
        track(self.top, start.y, start.x, finish.x)
        return (finish.x, finish.y)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def side_of(point):
    return "left" if point[0] < 0 else "right"


def sign_of(point):
    return -1 if point[0] < 0 else 1


def draw(layout):
    top = layout.create_cell(CELL)

    # OTA1 on the axis, input resistors over it, outputs up
    amp = Block(top, ota.draw(layout), db.DTrans(0.0, 0.0))
    amp_box = amp.outline()
    feed_top = grid(amp_box.top + CLEAR + (len(FEED_TRACKS) - 1) * LANE)
    feed_y = {net: grid(feed_top - index * LANE)
              for index, net in enumerate(FEED_TRACKS)}

    res_cell = passives.draw_rin_array(layout)
    res_pins = labels(res_cell)
    res_box = res_cell.dbbox()
    centre = (res_pins["xp"][1] + res_pins["sn"][1]) / 2
    res = Block(top, res_cell, db.DTrans(db.DTrans.M45, grid(-centre),
                                         grid(feed_top + CLEAR - res_box.left)))
    middle_y = {net: grid(res.outline().top + CLEAR + index * LANE)
                for index, net in enumerate(MIDDLE_TRACKS)}

    # capacitor pair over the resistors, on the axis
    pair_cell = passives.draw_cap_pair(layout)
    pair_box = pair_cell.dbbox()
    pair_y = grid(max(middle_y.values()) + CLEAR - pair_box.bottom)
    pair = Block(top, pair_cell, db.DTrans(0.0, pair_y))
    upper_y = {net: grid(pair.outline().top + CLEAR + index * LANE)
               for index, net in enumerate(UPPER_TRACKS) if net is not None}

    # Gm assist and DAC over the pair, centred on the axis
    core_cell = assist.draw(layout)
    core_box = core_cell.dbbox()
    core_y = grid(max(upper_y.values()) + CLEAR - core_box.bottom)
    core = Block(top, core_cell, db.DTrans(grid(-core_box.center().x), core_y))
    dac_cell = dac.draw(layout)
    dac_box = dac_cell.dbbox()
    dac_y = grid(core.outline().top + 2 * CLEAR - dac_box.bottom)
    dac_block = Block(top, dac_cell, db.DTrans(grid(-dac_box.center().x), dac_y))
    pair_half = max(-pair.outline().left, pair.outline().right)
    stack_half = max(-dac_block.outline().left, dac_block.outline().right,
                     -core.outline().left, core.outline().right,
                     pair_half + len(LANES[("pair", "left")]) * LANE)

    # lane positions
    lane_x = {}
    bases = {"inner": (amp_box.right, 0), "pair": (pair_half, 0),
             "upper": (stack_half, 0),
             "outer": (stack_half, len(LANES[("upper", "left")]) + 1)}
    for (group, side), nets in LANES.items():
        edge, skip = bases[group]
        sign = -1 if side == "left" else 1
        for index, net in enumerate(nets):
            if net is not None:
                lane_x[(group, side, net)] = grid(
                    sign * (edge + CLEAR + (skip + index) * LANE))
    spans = {}

    def reach(key, y):
        low, high = spans.get(key, (y, y))
        spans[key] = (min(low, y), max(high, y))

    def join(point, key, width=WIRE):
        if key not in lane_x:
            raise KeyError(f"no lane {key}")
        x = lane_x[key]
        track(top, point[1], point[0], x, width)
        via(top, x, point[1], size=max(PAD, width))
        reach(key, point[1])

    # supply rings, vdd inside vss
    lane_edge = max(abs(x) for x in lane_x.values()) + CLEAR
    ring_x = {"vdd": grid(lane_edge + RING_W / 2),
              "vss": grid(lane_edge + RING_W * 1.5 + RING_GAP)}
    bottom = amp_box.bottom - CLEAR
    ceiling = dac_block.outline().top + CLEAR
    ring_y = {"vdd": (grid(bottom - RING_W / 2), grid(ceiling + RING_W / 2)),
              "vss": (grid(bottom - RING_W * 1.5 - RING_GAP),
                      grid(ceiling + RING_W * 1.5 + RING_GAP))}
    for net in ("vdd", "vss"):
        x = ring_x[net]
        y1, y2 = ring_y[net]
        for sx in (-x, x):
            rect(top, "met2", sx - RING_W / 2, y1 - RING_W / 2, sx + RING_W / 2,
                 y2 + RING_W / 2)
        for sy in (y1, y2):
            rect(top, "met1", -x - RING_W / 2, sy - RING_W / 2, x + RING_W / 2,
                 sy + RING_W / 2)
            for sx in (-x, x):
                dv.via(top, "met1", "met2", db.DBox(grid(sx - RING_W / 2 + 0.1),
                       grid(sy - RING_W / 2 + 0.1), grid(sx + RING_W / 2 - 0.1),
                       grid(sy + RING_W / 2 - 0.1)))
    port_x = grid(ring_x["vss"] + RING_W / 2 + EDGE_STUB)

    # narrow landings, so that neighbouring port wires pass over the ring
    def ring_via(x, y, width):
        dv.via(top, "met2", "met3", db.DBox(grid(x - RING_W / 2 + 0.2),
               grid(y - width / 2), grid(x + RING_W / 2 - 0.2), grid(y + width / 2)))

    def to_ring(point, net, width=WIRE):
        x = sign_of(point) * ring_x[net]
        track(top, point[1], point[0], x, width)
        ring_via(x, point[1], width)

    def to_edge(point, net):
        x = sign_of(point) * port_x
        track(top, point[1], point[0], x)
        dv.label(top, "met3", (grid(x - sign_of(point) * 0.5), point[1]), net)

    # OTA1
    amp_nets = {"vdd": "vdd", "slow": "slow", "ib": "ib_ota1", "vcm": "vcm",
                "inn": "sp", "outp": "o1p", "senp": "x1p",
                "vss": "vss", "inp": "sn", "outn": "o1n", "senn": "x1n"}
    for pin, net in amp_nets.items():
        end = amp.stub(pin)
        join(end, ("inner", side_of(end), net),
             SUPPLY if net in ("vdd", "vss") else WIRE)

    # capacitor pair
    for pin in ("sp", "x1p", "sn", "x1n"):
        end = pair.stub(pin)
        join(end, ("pair", side_of(end), pin))
    for pin in ("slow", "vcm"):
        end = pair.stub(pin)
        join(end, ("outer", side_of(end), pin))
    to_ring(pair.stub("vdd"), "vdd", SUPPLY)
    to_ring(pair.stub("vss"), "vss", SUPPLY)

    # Gm assist
    for pin in ("x1p", "x1n"):
        end = core.stub(pin)
        join(end, ("upper", side_of(end), pin))
    for pin in ("xp", "xn", "slow", "vcm"):
        end = core.stub(pin)
        join(end, ("outer", side_of(end), pin))

    # The right vcm lane rises as far as the left one, which serves the
    # assist, so that xn runs beside as much vcm as xp.
    reach(("outer", "right", "vcm"), end[1])
    to_edge(core.stub("vcm"), "vcm")
    to_edge(core.stub("ib"), "ib_gm")
    to_ring(core.stub("vdd"), "vdd")
    to_ring(core.stub("vss"), "vss")

    # DAC, with dp and dn side by side out to the edge
    for pin in ("x1p", "x1n", "sp", "sn"):
        end = dac_block.stub(pin)
        join(end, ("upper", side_of(end), pin))
    end = dac_block.stub("slow")
    join(end, ("outer", side_of(end), "slow"))
    for pin in ("slow", "dp", "dn", "pg", "ng"):
        to_edge(dac_block.stub(pin), pin)
    to_ring(dac_block.stub("vdd"), "vdd")
    to_ring(dac_block.stub("vss"), "vss")

    # resistor outputs rise to their tracks
    risers = {}
    for pin in RESISTOR_OUTPUTS:
        end = res.stub(pin)
        lane(top, end[0], end[1], middle_y[pin])
        via(top, end[0], middle_y[pin])
        risers[pin] = end[0]

    # resistor inputs and ground drop to the feed tracks; the ground track
    # runs from ring to ring
    for pin, edge in FEED_TRACKS.items():
        end = res.stub(pin)
        y = feed_y[pin]
        width = SUPPLY if pin == "vss" else WIRE
        lane(top, end[0], y, end[1], width)
        via(top, end[0], y, size=max(PAD, width))
        if pin == "vss":
            track(top, y, -ring_x["vss"], ring_x["vss"], SUPPLY)
            for x in (-ring_x["vss"], ring_x["vss"]):
                ring_via(x, y, SUPPLY)
        else:
            sign = -1 if edge == "left" else 1
            track(top, y, end[0], sign * port_x)
            dv.label(top, "met3", (grid(sign * (port_x - 0.5)), y), pin)

    # tracks join every lane of their net in their channel
    for channel, tracks in (("middle", middle_y), ("upper", upper_y)):
        extents = {}
        for net in tracks:
            keys = [key for key in list(spans)
                    if key[2] == net and key[0] in CHANNELS[channel]]
            xs = [lane_x[key] for key in keys]
            if net in ("vdd", "vss"):
                xs += [-ring_x[net], ring_x[net]]
            port = MIDDLE_PORTS.get(net) if channel == "middle" else None
            if port:
                xs.append(port_x if port == "right" else -port_x)
            if channel == "middle" and net in risers:
                xs.append(risers[net])
            extents[net] = [min(xs), max(xs), keys, port]
        for net_p, net_n in PARTNERS:
            if net_p not in extents or net_n not in extents:
                continue
            a, b = extents[net_p], extents[net_n]
            excess = (b[1] - b[0]) - (a[1] - a[0])
            if excess > 0:
                a[1] += excess
            else:
                b[0] += excess
        for net, (low, high, keys, port) in extents.items():
            y = tracks[net]
            width = SUPPLY if net in ("vdd", "vss") else WIRE
            track(top, y, low, high, width)
            for key in keys:
                via(top, lane_x[key], y, size=max(PAD, width))
                reach(key, y)
            if net in ("vdd", "vss"):
                for x in (-ring_x[net], ring_x[net]):
                    ring_via(x, y, width)
            if port:
                x = port_x - 0.5 if port == "right" else -port_x + 0.5
                dv.label(top, "met3", (grid(x), y), net)

    # lanes between their lowest and highest taps
    for key, (low, high) in spans.items():
        width = SUPPLY if key[2] in ("vdd", "vss") else WIRE
        lane(top, lane_x[key], low, high, width)

    # supply ports on the rings
    for net in ("vdd", "vss"):
        dv.label(top, "met2", (-ring_x[net], grid(ring_y[net][0] + 10.0)), net)
    return top


def main():
    layout = dv.new_layout()
    cell = draw(layout)
    path = os.path.join(dv.ROOT, "build", "gds", CELL + ".gds")
    dv.write(layout, cell, path)
    size = cell.dbbox()
    print(f"{path}: {size.width():.1f} x {size.height():.1f} um")


if __name__ == "__main__":
    main()
