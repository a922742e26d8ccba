# ==============================================================================
# ota.py    two-stage Miller OTA of the first integrator
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices
from devices import add, ROOT

CELL  = "ota"
PORTS = ["vdd", "vss", "slow", "ib", "vcm", "inp", "inn", "outp", "outn",
         "senp", "senn"]
# inn leaves on the left, beside outp and senp, so that the integrating
# capacitor of each side finds its summing node and output on one side
LEFT_PORTS = ["vdd", "slow", "ib", "vcm", "inn", "outp", "senp"]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def ota_devices():
    overrides = devices.instance_params(os.path.join(ROOT, "cells", "integ1.spice"),
                                "xota")
    return devices.subckt_devices(os.path.join(ROOT, "cells", "ota.spice"), CELL,
                          overrides)


# ------------------------------------------------------------------------------
# Block record
# ------------------------------------------------------------------------------
# Every placed block hands its nets up as straps: met2 bars (or met3 for the
# MIM plates) from which a met3 riser is run to the net's track in the bus.

class Block:
    def __init__(self, cell, straps):
        self.cell = cell
        self.straps = straps

    def bbox(self):
        return self.cell.dbbox()


def rect(cell, layer_name, x1, y1, x2, y2):
    return add(cell, layer_name, db.DBox(x1, y1, x2, y2))


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


# ------------------------------------------------------------------------------
# MOS strip
# ------------------------------------------------------------------------------
# Fingers share one diffusion, so the fingers of several devices can be
# interleaved, and an end dummy on another net stands on an island of its
# own. Source and drain columns drop on met1 to met2 straps under the
# diffusion, and gates rise on met1 to straps above it. Body taps stand at
# both ends of the diffusion.

SD_WIDTH     = 0.5
TAP_WIDTH    = 0.41
TAP_GAP      = 0.6
TAP_BAR      = -0.95
STRAP_HEIGHT = 0.32
STRAP_PITCH  = 0.6
RISER_PITCH  = 0.8
DIFF_BREAK   = 0.3
SHORT_MARGIN = 1.0


def spread_um(start, stop, size, space):
    count = max(1, int((stop - start + space + 1e-9) // (size + space)))
    span = count * size + (count - 1) * space
    first = grid(start + (stop - start - span) / 2)
    return [grid(first + index * (size + space)) for index in range(count)]


def column(cell, x, y1, y2, enclosure):
    """Contacts from diffusion to met1 in a column centred at x over
    [y1, y2]. Returns the bottom and top of the met1 cover."""
    licons = spread_um(y1 + enclosure, y2 - enclosure, 0.17, 0.17)
    for y in licons:
        rect(cell, "licon1", x - 0.085, y, x + 0.085, y + 0.17)
    li_bottom, li_top = licons[0] - 0.09, licons[-1] + 0.26
    rect(cell, "li1", x - 0.085, li_bottom, x + 0.085, li_top)
    mcons = spread_um(li_bottom, li_top, 0.17, 0.19)
    for y in mcons:
        rect(cell, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
    return mcons[0] - 0.06, mcons[-1] + 0.23


def strip(layout, name, kind, finger_w, l, fingers, body, gate_order=None,
          sd_order=None, short=()):
    """fingers: (gate, left, right) nets of each finger, left to right;
    gate_order and sd_order set the order of the straps, nearest the
    diffusion first. A net may take more than one source or drain strap.
    The straps of the nets in short cover only their own contacts."""
    polarity, lvt = devices.MOS_KINDS[kind]
    cell = layout.create_cell(name)

    # Fingers that do not share their left region with the previous right
    # one start a new diffusion island, so a dummy can sit on its own net.
    regions, islands, gate_x = [], [], []
    cursor = start = 0.0
    regions.append((grid(SD_WIDTH / 2), fingers[0][1]))
    for index, (_, left, right) in enumerate(fingers):
        if index and left != fingers[index - 1][2]:
            islands.append((start, grid(cursor + SD_WIDTH)))
            start = cursor = grid(cursor + SD_WIDTH + DIFF_BREAK)
            regions.append((grid(cursor + SD_WIDTH / 2), left))
        gate_x.append(grid(cursor + SD_WIDTH + l / 2))
        cursor = grid(cursor + SD_WIDTH + l)
        regions.append((grid(cursor + SD_WIDTH / 2), right))
    islands.append((start, grid(cursor + SD_WIDTH)))
    width = grid(cursor + SD_WIDTH)

    # diffusion and gates
    for x1, x2 in islands:
        add(cell, "diff", db.DBox(x1, 0, x2, finger_w))
    head_bottom, head_top = grid(finger_w + 0.22), grid(finger_w + 0.55)
    for centre in gate_x:
        left = grid(centre - l / 2)
        if l > 0.33:
            # long gates rise to their contact by a narrow neck, to keep
            # field poly off the gate net
            rect(cell, "poly", left, -0.13, left + l, grid(finger_w + 0.13))
            rect(cell, "poly", centre - 0.165, finger_w, centre + 0.165,
                 head_top)
        else:
            rect(cell, "poly", left, -0.13, left + l, head_bottom)
            half = max(l / 2, 0.165)
            rect(cell, "poly", centre - half, head_bottom, centre + half,
                 head_top)
        cut = db.DBox(centre - 0.085, finger_w + 0.3, centre + 0.085,
                      finger_w + 0.47)
        add(cell, "licon1", cut)
        rect(cell, "li1", centre - 0.085, head_bottom, centre + 0.085,
             head_top)
        add(cell, "mcon", cut)
    rect(cell, "npc", gate_x[0] - 0.185, finger_w + 0.2, gate_x[-1] + 0.185,
         finger_w + 0.57)

    # columns
    columns = []
    for x, net in regions:
        columns.append((x, net) + column(cell, x, 0, finger_w, 0.06))
    tap_left = grid(-TAP_GAP - TAP_WIDTH)
    tap_right = grid(width + TAP_GAP)
    tap_top = max(finger_w, TAP_WIDTH)
    tap_implant = "psdm" if polarity == "n" else "nsdm"
    for x0 in (tap_left, tap_right):
        rect(cell, "tap", x0, TAP_BAR, x0 + TAP_WIDTH, tap_top)
        x = grid(x0 + TAP_WIDTH / 2)
        columns.append((x, body) + column(cell, x, TAP_BAR, tap_top, 0.12))
        rect(cell, tap_implant, x0 - 0.125, TAP_BAR - 0.125,
             x0 + TAP_WIDTH + 0.125, tap_top + 0.125)

    # tap bar under the diffusion, reached through the end columns' li; the
    # source and drain met1 pass over it, which keeps every diffusion within
    # the 15 um latch-up distance of a tap
    bar_top = grid(TAP_BAR + TAP_WIDTH)
    rect(cell, "tap", tap_left, TAP_BAR, tap_right + TAP_WIDTH, bar_top)
    rect(cell, tap_implant, tap_left - 0.125, TAP_BAR - 0.125,
         tap_right + TAP_WIDTH + 0.125, bar_top + 0.125)
    licon_y = grid(TAP_BAR + 0.12)
    for x in spread_um(tap_left + TAP_WIDTH + 0.2, tap_right - 0.2, 0.17,
                       0.17):
        rect(cell, "licon1", x, licon_y, x + 0.17, licon_y + 0.17)
    rect(cell, "li1", tap_left + 0.12, licon_y, tap_right + TAP_WIDTH - 0.12,
         licon_y + 0.17)

    # straps
    sd_nets = list(sd_order or [])
    for _, net, _, _ in columns:
        if net not in sd_nets:
            sd_nets.append(net)
    gate_nets = list(gate_order or [])
    for gate, _, _ in fingers:
        if gate not in gate_nets:
            gate_nets.append(gate)
    strap_left = tap_left - 0.1
    strap_right = tap_right + TAP_WIDTH + 0.1
    need = (len(sd_nets) + len(gate_nets)) * RISER_PITCH + 0.6
    if strap_right - strap_left < need:
        grow = grid((need - (strap_right - strap_left)) / 2)
        strap_left, strap_right = strap_left - grow, strap_right + grow

    def span(net, xs):
        if net not in short:
            return strap_left, strap_right
        return grid(min(xs) - SHORT_MARGIN), grid(max(xs) + SHORT_MARGIN)

    straps = []
    for index, net in enumerate(sd_nets):
        y = grid(-1.5 - index * STRAP_PITCH)
        x1, x2 = span(net, [x for x, n, _, _ in columns if n == net])
        strap = rect(cell, "met2", x1, y - STRAP_HEIGHT / 2, x2,
                     y + STRAP_HEIGHT / 2)
        straps.append((net, devices.dbox(strap), "met2"))
        for x, column_net, bottom, top in columns:
            if column_net == net:
                rect(cell, "met1", x - 0.145, y - 0.16, x + 0.145, top)
                rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for index, net in enumerate(gate_nets):
        y = grid(finger_w + 1.0 + index * STRAP_PITCH)
        x1, x2 = span(net, [x for x, (g, _, _) in zip(gate_x, fingers)
                            if g == net])
        strap = rect(cell, "met2", x1, y - STRAP_HEIGHT / 2, x2,
                     y + STRAP_HEIGHT / 2)
        straps.append((net, devices.dbox(strap), "met2"))
        for x, (gate, _, _) in zip(gate_x, fingers):
            if gate == net:
                rect(cell, "met1", x - 0.145, finger_w + 0.24, x + 0.145,
                     y + 0.16)
                rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # implants and well
    rect(cell, "nsdm" if polarity == "n" else "psdm", -0.125, -0.125,
         width + 0.125, finger_w + 0.125)
    if lvt:
        rect(cell, "lvtn", -0.18, -0.18, width + 0.18, finger_w + 0.18)
    if polarity == "p":
        rect(cell, "nwell", tap_left - 0.2, TAP_BAR - 0.2,
             tap_right + TAP_WIDTH + 0.2,
             tap_top + 0.2)
    return Block(cell, straps)


def device_fingers(device, parts):
    """Fingers of one device split in `parts`, drains shared in pairs."""
    drain, gate, source = device["nets"][:3]
    fingers = []
    for index in range(parts):
        if index % 2 == 0:
            fingers.append((gate, source, drain))
        else:
            fingers.append((gate, drain, source))
    return fingers


def single(layout, netlist, name, parts=1, short=()):
    device = netlist[name]
    body = device["nets"][3]
    fingers = device_fingers(device, parts)
    return strip(layout, name, device["model"], grid(device["w"] / parts),
                 device["l"], fingers, body, short=short)


# ------------------------------------------------------------------------------
# Matched strips
# ------------------------------------------------------------------------------

def pair_strip(layout, netlist):
    """Input pair in units of two fingers with a dummy at each end."""
    a, b = netlist["xmin1"], netlist["xmin2"]

    # Common centroid with an A at one end and a B at the other, so that each
    # side of the pair has one dummy beside it.
    units = "ABBABAAB"
    finger_w = grid(a["w"] / 8)
    body = a["nets"][3]

    # Each dummy has gate, source and drain on the well's own vdd, apart on
    # its own diffusion, so LVS drops it as a shorted device and no tail
    # capacitance is added.
    fingers = [(body, body, body)]
    for unit in units:
        device = a if unit == "A" else b
        fingers += device_fingers(device, 2)
    fingers.append((body, body, body))

    # the dummies' gate strap between the two gate straps, so that it lies
    # beside both
    order = [a["nets"][1], body, b["nets"][1]]
    return strip(layout, "pair", a["model"], finger_w, a["l"], fingers, body,
                 order)


def bias_strip(layout, netlist):
    """Every ib mirror device in single 4 um fingers, mirrored about the
    centre so that outp and outn sources swap sides. Neighbours share a
    source column in pairs, and the diffusion breaks between unlike drains.
    The mirror needs no close matching, so few fingers keep the extracted
    netlist small."""
    names = {"P": "xmsrcp", "N": "xmsrcn", "T": "xmtail", "R": "xmref",
             "C": "xmctail"}
    # CMFB tail units at the centre, on the axis, to keep ctail short
    left = "PNTRTPNPCC"
    right = "".join({"P": "N", "N": "P"}.get(c, c) for c in reversed(left))
    unit_w = 4.0
    order = left + right
    for code, name in names.items():
        if abs(order.count(code) * unit_w - netlist[name]["w"]) > 1e-6:
            raise ValueError(f"bias strip: {name} does not fit its units")
    ref = netlist["xmref"]
    body, source = ref["nets"][3], ref["nets"][2]
    fingers = [(body, source, source)]
    for position, code in enumerate(order):
        drain, gate, own_source = netlist[names[code]]["nets"][:3]
        if position % 2 == 0:
            fingers.append((gate, own_source, drain))
        else:
            fingers.append((gate, drain, own_source))
    fingers.append((body, source, source))

    # outp and outn straps each between a vdd strap and an ib strap
    straps = [ref["nets"][0], "outp", source, "outn", ref["nets"][0]]
    return strip(layout, "bias", ref["model"], unit_w, ref["l"], fingers, body,
                 sd_order=straps, short=("ctail",))


def cmfb_strip(layout, netlist):
    """xmcm1 and xmcm2 in single fingers around the shared ctail."""
    a, b = netlist["xmcm1"], netlist["xmcm2"]
    body = a["nets"][3]
    finger_w = grid(a["w"] / 2)
    drain_a, drain_b, source = a["nets"][0], b["nets"][0], a["nets"][2]
    gate_a, gate_b = a["nets"][1], b["nets"][1]
    # BAAB, so that the two cmfb drains are one region in the middle
    fingers = [(body, body, body),
               (gate_b, drain_b, source), (gate_a, source, drain_a),
               (gate_a, drain_a, source), (gate_b, source, drain_b),
               (body, body, body)]

    # cmfb strap nearest the diffusion, with vdd between it and ctail
    return strip(layout, "cmfb", a["model"], finger_w, a["l"], fingers, body,
                 sd_order=[drain_a, body, source, drain_b],
                 short=(drain_a, drain_b, source))


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Chains come from devices.resistor with both ends on the same side (an even
# number of pieces). A met1 stub carries each end to a met2 strap.

RES_ROW_GAP = 3.0


def res_terminal(cell, head, strap_y, strap_left, strap_right, net):
    x = grid(head.center().x)
    low, high = sorted((head.center().y, strap_y))
    rect(cell, "met1", x - 0.145, min(low, strap_y - 0.16), x + 0.145,
         max(high, strap_y + 0.16))
    rect(cell, "via", x - 0.075, strap_y - 0.075, x + 0.075, strap_y + 0.075)
    strap = rect(cell, "met2", strap_left, strap_y - STRAP_HEIGHT / 2,
                 strap_right, strap_y + STRAP_HEIGHT / 2)
    return (net, devices.dbox(strap), "met2")


def res_block(layout, netlist, name, rows=1):
    device = netlist[name]
    net_a, net_b = device["nets"][:2]
    width, pieces = devices.res_chain(device)
    if len(set(pieces)) != 1 or len(pieces) % (2 * rows):
        raise ValueError(f"{name}: {len(pieces)} pieces in {rows} rows")
    per_row = len(pieces) // rows
    cell = layout.create_cell(name)
    chain, terms = devices.resistor(layout, name + "_row", width,
                                    pieces[0], per_row, dummy=rows == 1)
    span = terms["heads"][-1][0].center().x - terms["heads"][0][0].center().x

    if rows == 1:
        # flipped so that both ends face up
        trans = db.DCplxTrans(1, 0, True, 0, 0)
        cell.insert(db.DCellInstArray(chain.cell_index(), trans))
        head_a = terms["a"].transformed(trans)
        head_b = terms["b"].transformed(trans)
        top = grid(head_a.top + 1.0)
        left, right = cell.dbbox().left, cell.dbbox().right
        right = max(right, left + 3 * RISER_PITCH + 0.6)
        straps = [res_terminal(cell, head_a, top, left, right, net_a),
                  res_terminal(cell, head_b, grid(top + STRAP_PITCH), left,
                               right, net_b)]

        # end dummies shorted over their bodies and tied to the body net
        dummy = [head.transformed(trans) for head in terms["dummy"]]
        for low, high in (dummy[0:2], dummy[2:4]):
            low, high = sorted((low, high), key=lambda head: head.bottom)
            x = grid(high.center().x)
            rect(cell, "met1", x - 0.125, low.center().y, x + 0.125,
                 high.center().y)
            body = res_terminal(cell, high, grid(top + 2 * STRAP_PITCH), left,
                                right, device["nets"][2])
        straps.append(body)
        return Block(cell, straps)

    if rows != 2:
        raise ValueError(f"{name}: {rows} rows")

    # upper row ends face down; lower row turned by 180 degrees so that its
    # first head sits right under the upper row's last
    upper = db.DCplxTrans(1, 0, False, 0, 0)
    cell.insert(db.DCellInstArray(chain.cell_index(), upper))
    head_len = devices.RES_HEAD * devices.DBU
    shift = grid(-2 * head_len - RES_ROW_GAP)
    x0 = terms["heads"][0][0].center().x
    lower = db.DCplxTrans(1, 180, False, grid(2 * x0 + span), shift)
    cell.insert(db.DCellInstArray(chain.cell_index(), lower))
    join_top = terms["b"].transformed(upper)
    join_bottom = terms["a"].transformed(lower)
    x = grid(join_top.center().x)
    rect(cell, "met1", x - 0.125, join_bottom.center().y, x + 0.125,
         join_top.center().y)
    head_a = terms["a"].transformed(upper)
    head_b = terms["b"].transformed(lower)
    left = cell.dbbox().left
    strap_right = grid(left + 2 * RISER_PITCH + 2.0)
    ya = grid(-head_len - 0.9)
    yb = grid(ya - 1.0)
    straps = [res_terminal(cell, head_a, ya, left, strap_right, net_a),
              res_terminal(cell, head_b, yb, left, strap_right, net_b)]
    return Block(cell, straps)


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# The bottom plate's contact ledge runs straight down as its riser. The top
# plate leaves on met4 and lands on met3 well clear of the capm.

def mim_block(layout, netlist, name):
    device = netlist[name]
    net_top, net_bottom = device["nets"][:2]
    cell = layout.create_cell(name)
    cap, terms = devices.mim(layout, name + "_cap", device["w"], device["l"])
    cell.insert(db.DCellInstArray(cap.cell_index(), db.DCplxTrans()))
    ledge = terms["bot"]
    x = grid(ledge.center().x)
    bottom = (net_bottom, db.DBox(x - 0.2, -0.2, x + 0.2, 0.2), "met3")
    rect(cell, "met4", 0.8, -2.3, 1.4, 1.0)
    rect(cell, "met3", 0.8, -2.3, 1.4, -1.7)
    rect(cell, "via3", 1.0, -2.1, 1.2, -1.9)
    top = (net_top, db.DBox(0.9, -2.2, 1.3, -1.8), "met3")
    return Block(cell, [bottom, top])


def turned(layout, block, trans, suffix):
    """block redrawn under trans in a cell of its own."""
    cell = layout.create_cell(block.cell.name + suffix)
    cell.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    return Block(cell, [(net, box.transformed(trans), kind)
                        for net, box, kind in block.straps])


def facing_axis(layout, block):
    return turned(layout, block, db.DCplxTrans(1, 180, True, 0, 0), "_left")


def facing_up(layout, block):
    return turned(layout, block, db.DCplxTrans(1, 0, True, 0, 0), "_up")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

BLOCK_GAP = 1.5


class Placed:
    def __init__(self, block, trans):
        self.block = block
        self.trans = trans
        self.straps = [(net, box.transformed(trans), kind)
                       for net, box, kind in block.straps]
        self.box = block.bbox().transformed(trans)


def place_row(top, centre, left, right, y, above):
    """Blocks about x = 0: one centred, others outward from it on each side,
    the right side mirrored. Returns the placed blocks and the row's far
    edge."""
    placed = []

    def put(block, x_left, mirror):
        box = block.bbox()
        if mirror:
            trans = db.DCplxTrans(1, 180, True, grid(x_left + box.right), 0)
        else:
            trans = db.DCplxTrans(1, 0, False, grid(x_left - box.left), 0)
        moved = box.transformed(trans)
        dy = grid(y - moved.bottom) if above else grid(y - moved.top)
        trans = db.DCplxTrans(0, dy) * trans
        top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
        placed.append(Placed(block, trans))
        return placed[-1].box

    half = 0.0
    if centre is not None:
        width = centre.bbox().width()
        half = width / 2
        put(centre, grid(-half), False)
    x = -half
    for block in left:
        x = grid(x - BLOCK_GAP - block.bbox().width())
        put(block, x, False)
    x = half
    for block in right:
        mirror = not getattr(block, "asymmetric", False)
        put(block, grid(x + BLOCK_GAP), mirror)
        x = grid(x + BLOCK_GAP + block.bbox().width())
    if above:
        edge = max(p.box.top for p in placed)
    else:
        edge = min(p.box.bottom for p in placed)
    return placed, edge


# ------------------------------------------------------------------------------
# Bus and risers
# ------------------------------------------------------------------------------
# Each net owns one met2 track in a bus between the P and N rows. Every strap
# sends one met3 riser to its track; risers take free columns at a 0.75 um
# pitch wherever they overlap in height.

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
RISER_WIDTH = 0.4
RISER_SPACE = 0.75


PARTNERS = {"d1": "d2", "inp": "inn", "outp": "outn", "mp": "mn",
            "bp": "bn", "senp": "senn", "s1": "s2", "sc1": "sc2",
            "cmfb": "cref", "mid": "vcm"}
PARTNERS.update({b: a for a, b in list(PARTNERS.items())})


class Risers:
    def __init__(self):
        self.columns = []

    def free(self, x, y1, y2):
        for cx, c1, c2 in self.columns:
            if abs(cx - x) < RISER_SPACE and y1 < c2 + 0.5 and c1 < y2 + 0.5:
                return False
        return True

    def take(self, x1, x2, spans, prefer):
        """First column in [x1, x2] nearest prefer where each (sign, y1, y2)
        of spans is free at sign * x."""
        steps = int((x2 - x1) / 0.05) + 1
        candidates = sorted((grid(x1 + i * 0.05) for i in range(steps)),
                            key=lambda x: abs(x - prefer))
        for x in candidates:
            if len(spans) == 2 and abs(2 * x) < RISER_SPACE:
                continue
            if all(self.free(sign * x, y1, y2) for sign, y1, y2 in spans):
                for sign, y1, y2 in spans:
                    self.columns.append((grid(sign * x), y1, y2))
                return x
        return None


def mirror_of(request, others):
    """The strap that mirrors request about x = 0 in the same row."""
    rank, net, box, kind = request
    for other in others:
        o_rank, o_net, o_box, o_kind = other
        if other is request or o_rank != rank or o_kind != kind:
            continue
        if o_net not in (net, PARTNERS.get(net)):
            continue
        if abs(box.left + o_box.right) < 0.01 and \
                abs(box.right + o_box.left) < 0.01:
            if o_net == net and abs(box.center().y - o_box.center().y) > 0.01:
                continue
            return other
    return None


def draw_risers(top, placed_rows, bus_y, nets_order):
    track_y = {net: grid(bus_y + 0.6 + index * TRACK_PITCH)
               for index, net in enumerate(nets_order)}
    risers = Risers()
    ends = {net: [] for net in nets_order}
    failures = []
    requests = []
    for rank, placed in enumerate(placed_rows):
        for item in placed:
            for net, box, kind in item.straps:
                requests.append((rank, net, box, kind))
    fixed = [r for r in requests if r[3] == "met3"]
    loose = sorted((r for r in requests if r[3] != "met3"),
                   key=lambda r: r[2].width())

    def span(request):
        y_strap = request[2].center().y
        return sorted((y_strap, track_y[request[1]]))

    def draw(request, x):
        net, box, kind = request[1:]
        y_strap = box.center().y
        y1, y2 = span(request)
        if kind != "met3":
            rect(top, "via2", x - 0.1, y_strap - 0.1, x + 0.1, y_strap + 0.1)
        rect(top, "met3", x - RISER_WIDTH / 2, y1 - 0.2, x + RISER_WIDTH / 2,
             y2 + 0.2)
        rect(top, "via2", x - 0.1, track_y[net] - 0.1, x + 0.1,
             track_y[net] + 0.1)
        ends[net].append(x)

    for request in fixed:
        x = grid(request[2].center().x)
        y1, y2 = span(request)
        if not risers.free(x, y1, y2):
            failures.append(request[1:3])
        risers.columns.append((x, y1, y2))
        draw(request, x)

    # mirrored straps take mirrored columns, so both halves see the same
    # wiring
    done = set()
    for request in loose:
        if id(request) in done:
            continue
        box = request[2]
        partner = mirror_of(request, [r for r in loose if id(r) not in done])
        spans = [(1,) + tuple(span(request))]
        if partner is not None:
            spans.append((-1,) + tuple(span(partner)))
        x = risers.take(box.left + 0.25, box.right - 0.25, spans,
                        box.center().x)
        if x is None and partner is not None:
            partner = None
            x = risers.take(box.left + 0.25, box.right - 0.25, spans[:1],
                            box.center().x)
        if x is None:
            failures.append(request[1:3])
            continue
        draw(request, x)
        done.add(id(request))
        if partner is not None:
            draw(partner, grid(-x))
            done.add(id(partner))
    return track_y, ends, failures


def draw_bus(top, track_y, ends, x_min, x_max):
    for net, y in track_y.items():
        xs = ends[net]
        if net in PORTS:
            left = x_min if net in LEFT_PORTS else min(xs) - 0.3
            right = x_max if net not in LEFT_PORTS else max(xs) + 0.3
        else:
            left, right = min(xs) - 0.3, max(xs) + 0.3
        rect(top, "met2", left, y - TRACK_WIDTH / 2, right,
             y + TRACK_WIDTH / 2)
        if net in PORTS:
            x = grid(left + 0.3) if net in LEFT_PORTS else grid(right - 0.3)
            devices.label(top, "met2", (x, y), net)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(layout):
    netlist = ota_devices()
    top = layout.create_cell(CELL)

    # P rows and MIM row over the bus, N rows and resistors under it
    pair = pair_strip(layout, netlist)
    bias = bias_strip(layout, netlist)
    cmfb = cmfb_strip(layout, netlist)
    hold_p = [single(layout, netlist, n) for n in ("xmhpp", "xmhpn")]
    invp = single(layout, netlist, "xminvp")
    invp.asymmetric = True

    # Straps of cmfb and cref cover only their contacts, because every fF on
    # cmfb costs phase margin in the CMFB loop.
    loads = [single(layout, netlist, n, parts=2, short=("cmfb",))
             for n in ("xmld1", "xmld2")]
    diodes = [single(layout, netlist, n, short=("cmfb", "cref"))
              for n in ("xmcd1", "xmcd2")]
    drivers = [single(layout, netlist, n, parts=2)
               for n in ("xmdrvp", "xmdrvn")]
    switches = [single(layout, netlist, n) for n in ("xmswp", "xmswn")]
    holds = [single(layout, netlist, n) for n in ("xmhnp", "xmhnn")]
    invn = single(layout, netlist, "xminvn")
    invn.asymmetric = True

    degens = [res_block(layout, netlist, n) for n in ("xrs1", "xrs2")]
    cmfb_degens = [res_block(layout, netlist, n) for n in ("xrsc1", "xrsc2")]
    zeros = [res_block(layout, netlist, n) for n in ("xrzp", "xrzn")]
    senses = [facing_axis(layout, res_block(layout, netlist, n, rows=2))
              for n in ("xrsp", "xrsn")]

    sense_caps = [facing_up(layout, mim_block(layout, netlist, n))
                  for n in ("xcsp", "xcsn")]
    extra_caps = [mim_block(layout, netlist, n) for n in ("xccxp", "xccxn")]
    miller_caps = [mim_block(layout, netlist, n) for n in ("xccp", "xccn")]

    nets = []
    for device in netlist.values():
        for net in device["nets"]:
            if net not in nets:
                nets.append(net)
    bus_height = grid(0.6 + len(nets) * TRACK_PITCH)

    # The CMFB loop is kept in one place below the bus: its P strip (in its
    # own n-well) between the loads and diodes, the sense capacitors beside
    # the degeneration resistors under it, and the sense resistors' mid ends
    # on the axis under both.
    rows_p = []
    y = grid(bus_height + 1.5)
    placed, y = place_row(top, pair, [hold_p[0]], [hold_p[1], invp], y, True)
    rows_p.append(placed)
    placed, y = place_row(top, bias, [], [], grid(y + 1.5), True)
    rows_p.append(placed)
    well_top = y
    placed, y = place_row(top, None, [extra_caps[0], miller_caps[0]],
                          [extra_caps[1], miller_caps[1]], grid(y + 4.0),
                          True)
    rows_p.append(placed)

    rows_n = []
    placed, y = place_row(top, cmfb,
                          [loads[0], diodes[0], drivers[0], switches[0],
                           holds[0], invn],
                          [loads[1], diodes[1], drivers[1], switches[1],
                           holds[1]], -1.5, False)
    rows_n.append(placed)
    # The Miller zeros stand inside the CMFB degeneration, because under the
    # switches at the row's end they find no free riser column.
    placed, y = place_row(top, None,
                          [degens[0], sense_caps[0], zeros[0], cmfb_degens[0]],
                          [degens[1], sense_caps[1], zeros[1], cmfb_degens[1]],
                          grid(y - 2.0), False)
    rows_n.append(placed)
    placed, y = place_row(top, None, [senses[0]], [senses[1]],
                          grid(y - 2.0), False)
    rows_n.append(placed)

    # mid ends of the sense resistors joined across the axis, one riser
    mids = [(item, strap) for item in placed for strap in item.straps
            if strap[0] == "mid"]
    for item, strap in mids:
        item.straps.remove(strap)
    boxes = [strap[1] for _, strap in mids]
    bridge = rect(top, "met2", min(b.left for b in boxes), boxes[0].bottom,
                  max(b.right for b in boxes), boxes[0].top)
    mids[0][0].straps.append(("mid", devices.dbox(bridge), "met2"))

    # one n-well over every P row, so every P body must be the same net
    bodies = {d["nets"][3] for d in netlist.values()
              if d["model"].startswith("pfet")}
    if len(bodies) != 1:
        raise ValueError(f"P bodies on {sorted(bodies)} share one well")

    boxes = [p.box for row in rows_p[:2] for p in row]
    rect(top, "nwell", min(b.left for b in boxes) - 0.5,
         grid(bus_height + 1.0), max(b.right for b in boxes) + 0.5,
         grid(well_top + 0.5))

    # tracks from the nets used only below up to those used only above
    share = {}
    for rows, weight in ((rows_p, 1), (rows_n, 0)):
        for row in rows:
            for item in row:
                for net, _, _ in item.straps:
                    share.setdefault(net, []).append(weight)
    order = []
    above = {net: sum(marks) / len(marks) for net, marks in share.items()}
    for net in sorted(share, key=above.get):
        for name in (net, PARTNERS.get(net)):
            if name in share and name not in order:
                order.append(name)

    # cmfb beside the load sources, which follow it, and away from cref and
    # mid, which move against it
    lowest = ["cmfb", "s1", "s2", "cref", "vcm", "mid"]
    order = lowest + [net for net in order if net not in lowest]
    track_y, ends, failures = draw_risers(top, rows_p[::-1] + rows_n[::-1],
                                          0.0, order)
    if failures:
        raise RuntimeError(f"no riser column for {failures}")

    outline = top.dbbox()
    draw_bus(top, track_y, ends, grid(outline.left), grid(outline.right))
    top.flatten(-1, True)
    return top


def main():
    layout = devices.new_layout()
    cell = draw(layout)
    path = os.path.join(ROOT, "build", "gds", CELL + ".gds")
    devices.write(layout, cell, path)
    size = cell.dbbox()
    print(f"{path}: {size.width():.1f} x {size.height():.1f} um")


if __name__ == "__main__":
    main()
