# ==============================================================================
# dac.py    integ1 feedback DAC, copy bias and Miller copy
# ==============================================================================

import os

import klayout.db as db

import devices as dv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Routing rules
# ------------------------------------------------------------------------------

STUB        = 0.32    # met2 drop from a terminal to its track
STUB_PITCH  = 0.50
CUT1        = 0.32    # met1/met2 pad around one via
CUT2        = 0.37    # met2/met3 pad around one via2
TRACK       = 0.40    # met3 track
TRACK_PITCH = 0.80
TRACK_GAP   = 0.90    # end to end on one met3 row
EDGE        = 0.60    # channel margin above and below its tracks
SIDE        = 0.50    # source and gate drops beside the diffusion
GROUP_GAP   = 2.60
RES_GAP     = 2.00


def grid(value):
    return round(value / 0.005) * 0.005


def dbox(x1, y1, x2, y2):
    return db.DBox(grid(x1), grid(y1), grid(x2), grid(y2))


def square(x, y, size):
    return dbox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A block is two rows of devices facing one routing channel: transistors and
# capacitors above it with their terminals dropping down, resistors below it
# with their terminals rising up. Every net is one met3 track in the channel,
# reached by met2 drops, so rows hold no other met2 across a drop.


class Pin:
    def __init__(self, net, x, y, metal):
        self.net, self.x, self.y, self.metal = net, grid(x), grid(y), metal


class Row:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []
        self.x = 0.0
        self.count = 0

    def unique(self, stem):
        self.count += 1
        return f"{self.cell.name}_{stem}_{self.count}"

    def place(self, child, x, y):
        trans = db.DCplxTrans(1.0, 0, False, grid(x), grid(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def box(self, layer, area):
        dv.add(self.cell, layer, area)

    def pin(self, net, x, y, metal):
        if metal == "met1":
            dv.via(self.cell, "met1", "met2", square(x, y, CUT1))
        self.pins.append(Pin(net, x, y, metal))


def combine(layout, name, parts):
    """One row from (row, x, mirrored) parts; a mirrored part is flipped
    about its own left edge and so spans x - width to x."""
    whole = Row(layout, name)
    for part, x, mirrored in parts:
        if mirrored:
            trans = db.DCplxTrans(1.0, 180, True, grid(x), 0)
        else:
            trans = db.DCplxTrans(1.0, 0, False, grid(x), 0)
        whole.cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        for pin in part.pins:
            whole.pins.append(Pin(pin.net, x - pin.x if mirrored else x + pin.x,
                                  pin.y, pin.metal))
    return whole


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def mos(row, kind, w, l, nets, fingers=1):
    """One device at row.x with its diffusion from y = 0 up. nets is
    (drain, gate, source). The source bar and gate bar reach past the
    diffusion to drops on the left and the right."""
    drain, gate, source = nets
    cell, term = dv.mos(row.layout, row.unique(kind), kind, w, l, fingers)
    diff = term["diff"]
    x0 = row.x + SIDE + STUB / 2 + 0.2 - diff.left
    row.place(cell, x0, 0)
    left, right = diff.left + x0, diff.right + x0

    s, g, d = term["s"], term["g"], term["d"]
    xs = left - SIDE
    ys = (s.bottom + s.top) / 2
    row.box("met1", dbox(xs - CUT1 / 2, s.bottom, s.left + x0 + 0.1, s.top))
    row.pin(source, xs, ys, "met1")

    xg = right + SIDE
    yg = (g.bottom + g.top) / 2
    row.box("met1", dbox(g.right + x0 - 0.1, g.bottom, xg + CUT1 / 2, g.top))
    row.pin(gate, xg, yg, "met1")

    xd = d.left + x0 + 0.16
    row.pin(drain, xd, (d.bottom + d.top) / 2, "met2")

    top = max(term["bbox"].top, g.top + 0.1)
    row.x = xg + STUB / 2 + 0.2
    return {"left": left, "right": right, "x0": x0, "top": top,
            "source": dbox(s.left + x0, s.bottom, s.right + x0, s.top),
            "nwell": term.get("nwell")}


def transistor(row, device, nets, fingers=1, parts=1):
    """A netlist device drawn by mos(), or one of `parts` equal parts of its
    width."""
    return mos(row, device["model"], device["w"] / parts, device["l"], nets,
               fingers)


def group(row, polarity, body, build):
    """Devices drawn by build() over one tap strip. A P group shares one
    n-well; body "source" ties the tap to the one device's source bar."""
    start = row.x
    row.x += 1.2
    placed = build()
    left, right = placed[0]["left"], placed[-1]["right"]
    tap_left, tap_right = start + 0.2, row.x - 0.2
    kind = "ptap" if polarity == "n" else "ntap"
    cell, term = dv.tap(row.layout, row.unique(kind), kind, tap_right - tap_left)
    tap_y = -1.45
    row.place(cell, tap_left, tap_y)
    strip = term["t"]
    met_bottom, met_top = strip.bottom + tap_y, strip.top + tap_y
    if body == "source":
        bar = placed[0]["source"]
        xb = (bar.left + bar.right) / 2
        row.box("met1", dbox(xb - 0.15, met_top - 0.05, xb + 0.15, bar.bottom + 0.05))
    else:
        row.pin(body, start + 0.2 + CUT1 / 2 + 0.1, (met_bottom + met_top) / 2, "met1")
    if polarity == "p":
        top = max(p["top"] for p in placed)
        row.box("nwell", dbox(min(left - 0.6, tap_left - 0.4), tap_y - 0.4,
                              max(right + 0.6, tap_right + 0.4), top + 0.2))
    row.x += GROUP_GAP
    return placed


def mim(row, w, l, top_net, bottom_net):
    """MIM with its bottom plate 1 um over the row base; the top plate drops
    on met4 to a met3 pad kept 1.6 um clear of the capm."""
    cell, term = dv.mim(row.layout, row.unique("mim"), w, l)
    x0, y0 = row.x + 1.0, 1.2
    row.place(cell, x0, y0)
    xt = x0 + 2.0
    pad = dbox(xt - 0.3, y0 - 2.2, xt + 0.3, y0 - 1.6)
    dv.via(row.cell, "met3", "met4", pad)
    row.box("met4", dbox(xt - 0.5, pad.bottom, xt + 0.5, y0 + 1.0))
    row.pin(top_net, xt, (pad.bottom + pad.top) / 2, "met3")
    ledge = term["bot"]
    xb = x0 + (ledge.left + ledge.right) / 2
    row.pin(bottom_net, xb, y0 + ledge.bottom + 0.35, "met3")
    row.x = x0 + term["plate"].right + 2.0


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Strings of equal strips, the pieces of the schematic, joined on met1 at
# alternate heads. A chain may leave a gap, which it crosses on a met1 link under the
# bottom heads; pairs use it to split one string around the other.

def strips(row, w, pieces, chains, dummy=None):
    """chains: list of (slots, (start_net, end_net)). Slots index strip
    positions from row.x. All top heads line up at y = 0 of the row. With a
    dummy net, one more strip at each end is shorted to it."""
    if max(pieces) - min(pieces) > 1e-6:
        raise ValueError("unequal pieces in one string")
    piece_l = pieces[0]
    if dummy:
        chains = [([slot + 1 for slot in slots], nets) for slots, nets in chains]
    count = max(max(slots) for slots, _ in chains) + 1 + (1 if dummy else 0)
    pitch = grid(w + dv.RES_SPACE * dv.DBU)
    cell = row.layout.create_cell(row.unique("res"))
    heads = [dv.res_strip(cell, index * pitch, w, piece_l) for index in range(count)]
    dv.res_implants(cell, 0, (count - 1) * pitch + w, piece_l)
    y0 = -piece_l
    row.place(cell, row.x, y0)

    def head(slot, side):
        h = heads[slot][side]
        return dbox(h.left + row.x, h.bottom + y0, h.right + row.x, h.top + y0)

    if dummy:
        for slot in (0, count - 1):
            low, high = head(slot, 0), head(slot, 1)
            x = (high.left + high.right) / 2
            row.box("met1", dbox(x - 0.15, low.bottom, x + 0.15, high.top))
            row.pin(dummy, x, (high.bottom + high.top) / 2, "met1")

    link_y = y0 - dv.RES_HEAD * dv.DBU - 0.6
    for slots, (start_net, end_net) in chains:
        if len(slots) != len(pieces):
            raise ValueError("chain length differs from the piece count")
        entry = 1 if _first_top(slots) else 0
        h = head(slots[0], entry)
        row.pin(start_net, (h.left + h.right) / 2, (h.bottom + h.top) / 2, "met1")
        for index, slot in enumerate(slots):
            leave = 1 - entry
            if index + 1 == len(slots):
                h = head(slot, leave)
                row.pin(end_net, (h.left + h.right) / 2, (h.bottom + h.top) / 2, "met1")
                break
            a, b = head(slot, leave), head(slots[index + 1], leave)
            if slots[index + 1] == slot + 1:
                row.box("met1", dbox(a.left, a.bottom, b.right, a.top))
            elif leave == 0:
                xa, xb = (a.left + a.right) / 2, (b.left + b.right) / 2
                for x in (xa, xb):
                    row.box("met1", dbox(x - 0.15, link_y - 0.15, x + 0.15, a.bottom + 0.2))
                row.box("met1", dbox(xa - 0.15, link_y - 0.15, xb + 0.15, link_y + 0.15))
            else:
                raise ValueError("a gap in a chain must be crossed below")
            entry = leave
    row.x += (count - 1) * pitch + w + RES_GAP
    return piece_l


def _first_top(slots):
    """Start at the top unless the chain must reach its gap at the bottom."""
    for index in range(len(slots) - 1):
        if slots[index + 1] != slots[index] + 1:
            return index % 2 == 0
    return True


def string(row, device, nets, dummy=None):
    w, pieces = dv.res_chain(device)
    return strips(row, w, pieces, [(list(range(len(pieces))), nets)], dummy)


def pair(row, first, second, nets_a, nets_b):
    """Two equal strings in common centroid between dummies: half of A, all
    of B, rest of A."""
    w, pieces = dv.res_chain(first)
    if (w, pieces) != dv.res_chain(second):
        raise ValueError("a resistor pair needs two equal strings")
    n = len(pieces)
    k = n // 2
    a = list(range(k)) + list(range(k + n, 2 * n))
    b = list(range(k, k + n))
    return strips(row, w, pieces, [(a, nets_a), (b, nets_b)], "vss")


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def assign_tracks(top, bottom, reach, twins=None, head=(), matched=(), axis=None):
    """Left-edge track assignment with vertical constraints: where a drop from
    above and a drop from below nearly share an x, the upper net's track must
    lie above the lower net's. A net in reach runs out to the given x. Twins
    (mirror nets) share one track height where their spans allow. Returns
    {net: track index from the top}, the spans and the track count.

    The units in head take the first tracks in their order, one track each.
    A head entry "~net" is a shield of that net over the whole head span.
    Matched pairs run to the same ends, and with an axis every net without a
    twin is drawn symmetric about it."""
    span = {}
    for pin in top.pins + bottom.pins:
        lo, hi = span.get(pin.net, (pin.x, pin.x))
        span[pin.net] = (min(lo, pin.x), max(hi, pin.x))
    for net, x in reach.items():
        lo, hi = span.get(net, (x, x))
        span[net] = (min(lo, x), max(hi, x))

    for a, b in matched:
        ends = span[a] + span[b]
        span[a] = span[b] = (min(ends), max(ends))
    if axis is not None:
        mirrored = set(twins or {}) | set((twins or {}).values())
        for net, (lo, hi) in span.items():
            if net not in mirrored:
                span[net] = (min(lo, 2 * axis - hi), max(hi, 2 * axis - lo))

    above = {net: set() for net in span}
    for upper in top.pins:
        for lower in bottom.pins:
            if upper.net != lower.net and abs(upper.x - lower.x) < STUB_PITCH:
                above[lower.net].add(upper.net)

    def apart(a, b):
        return a[0] >= b[1] + TRACK_GAP or b[0] >= a[1] + TRACK_GAP

    tracks, index = {}, 0
    units = [entry if isinstance(entry, tuple) else (entry,) for entry in head]
    nets = [net for unit in units for net in unit if not net.startswith("~")]
    if nets:
        reserved = (min(span[net][0] for net in nets), max(span[net][1] for net in nets))
    for unit in units:
        for net in unit:
            if net.startswith("~"):
                net = f"{net}:{index}"
                span[net] = reserved
            elif not above[net] <= set(tracks):
                raise RuntimeError(f"{net} cannot lead the channel")
            tracks[net] = index
        index += 1

    units, paired = [], set(tracks)
    for net, twin in (twins or {}).items():
        if net in paired or twin in paired:
            continue
        if net in span and twin in span and apart(span[net], span[twin]):
            units.append((net, twin))
            paired.update((net, twin))
    units += [(net,) for net in span if net not in paired]

    order = {net: index for index, net in enumerate(reach)}
    while units:
        ready = [unit for unit in units
                 if all(above[net] <= set(tracks) for net in unit)]
        if not ready:
            raise RuntimeError("cyclic track constraints: "
                               + " ".join(sorted(n for u in units for n in u)))
        ready.sort(key=lambda unit: (min(span[n][0] for n in unit),
                                     min(order.get(n, len(order)) for n in unit),
                                     unit))
        taken = []
        for unit in ready:
            if all(apart(span[net], span[other])
                   for net in unit for other in taken):
                taken.extend(unit)
                units.remove(unit)
        for net in taken:
            tracks[net] = index
        index += 1
    return tracks, span, index


def check_drops(row):
    pins = sorted(row.pins, key=lambda p: p.x)
    for a, b in zip(pins, pins[1:]):
        if a.net != b.net and b.x - a.x < STUB_PITCH:
            raise RuntimeError(f"{row.cell.name}: drops of {a.net} and {b.net} "
                               f"at x = {a.x:.3f} and {b.x:.3f}")


def assemble(layout, name, top, bottom, reach, labels, twins=None, head=(),
             matched=(), axis=None):
    """Places both rows about the channel and draws tracks, drops and the
    labels of nets in labels, each at the x its track reaches. Returns the
    flat cell and the track heights, shields under "~net:index" keys."""
    check_drops(top)
    check_drops(bottom)
    tracks, span, count = assign_tracks(top, bottom, reach, twins, head,
                                        matched, axis)
    height = 2 * EDGE + (count - 1) * TRACK_PITCH + TRACK
    cell = layout.create_cell(name)

    top_low = min([p.y for p in top.pins] + [top.cell.dbbox().bottom])
    top_y = height + 1.0 - top_low
    bottom_y = 0.0
    if bottom.pins:
        bottom_high = max([p.y for p in bottom.pins] + [bottom.cell.dbbox().top])
        bottom_y = -1.0 - bottom_high
    for row, y in ((top, top_y), (bottom, bottom_y)):
        trans = db.DCplxTrans(1.0, 0, False, 0, grid(y))
        cell.insert(db.DCellInstArray(row.cell.cell_index(), trans))

    def track_y(net):
        return grid(height - EDGE - TRACK / 2 - tracks[net] * TRACK_PITCH)

    for net, (lo, hi) in span.items():
        y = track_y(net)
        dv.add(cell, "met3", dbox(lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2))
        if net in labels:
            dv.label(cell, "met3", (reach[net], y), net)

    landings = {}
    for row, offset, down in ((top, top_y, True), (bottom, bottom_y, False)):
        for pin in row.pins:
            y_pin = pin.y + offset
            y = track_y(pin.net)
            if pin.metal == "met3":
                dv.via(cell, "met2", "met3", square(pin.x, y_pin, CUT2))
            end = y - CUT2 / 2 if down else y + CUT2 / 2
            pad = {"met1": CUT1 / 2, "met2": 0.0, "met3": CUT2 / 2}[pin.metal]
            start = y_pin + pad if down else y_pin - pad
            lo, hi = sorted((end, start))
            dv.add(cell, "met2", dbox(pin.x - STUB / 2, lo, pin.x + STUB / 2, hi))
            landings.setdefault(pin.net, []).append(pin.x)

    # one via2 per landing; drops of one net from both sides that nearly
    # meet share a via and a met2 bridge
    for net, xs in landings.items():
        y = track_y(net)
        xs.sort()
        last = None
        for x in xs:
            if last is not None and x - last < STUB_PITCH + 0.1:
                dv.add(cell, "met2", dbox(last, y - CUT2 / 2, x, y + CUT2 / 2))
                if x - last < 0.45:
                    continue
            dv.via(cell, "met2", "met3", square(x, y, CUT2))
            last = x

    cell.flatten(True)
    return cell, {net: track_y(net) for net in span}


# ------------------------------------------------------------------------------
# DAC cells
# ------------------------------------------------------------------------------

PORTS = ["vdd", "vss", "slow", "pg", "ng", "dp", "dn", "sp", "sn", "x1p", "x1n"]
BUS   = ["vdd", "vss", "pg", "ng", "pgc", "ngc", "pcb"]

# The switch drives, the summing nodes and the copy outputs lead the cells'
# channel as adjacent pairs between vss shields, so that both nets of a pair
# see the same neighbours and cross the same tracks. The drives come first to
# keep their drops short beside the tail drops. Two shields part them from
# sp and sn, whose port wires continue unshielded outside the cell.
SIGNAL_TRACKS = ["~vss", "dp", "dn", "~vss", "~vss", "sp", "sn", "~vss", "x1p", "x1n", "~vss"]
PARTNERS      = [("x1p", "x1n"), ("sp", "sn"), ("dp", "dn")]

BUS_WIDTH = 8.0
EDGE_X    = 0.3
HALF_GAP  = 3.0

# kinds drawn by the assist core
N_LVT = "nfet_01v8_lvt"
P_LVT = "pfet_01v8_lvt"

INSTANCES = ["xdacm", "xcbias", "xdacc", "xdacx"]


def netlist():
    """Devices under each DAC instance of integ1, sizes evaluated over the
    .param values of dac_cell.spice and loop_values.spice."""
    library = os.path.join(ROOT, "cells", "dac_cell.spice")
    known = dv.params(library, dv.loop_values())
    placed = dv.subckt_devices(os.path.join(ROOT, "cells", "integ1.spice"),
                               "integ1", {}, known)
    return {name: dv.flat_devices(library, placed[name], known)
            for name in INSTANCES}


def sink_pair(row, a, b, gate, nets_a, nets_b):
    """Two sinks in ABBA, each in two halves, nets as (drain, source)."""
    return [transistor(row, a, (nets_a[0], gate, nets_a[1]), parts=2),
            transistor(row, b, (nets_b[0], gate, nets_b[1]), parts=2),
            transistor(row, b, (nets_b[0], gate, nets_b[1]), parts=2),
            transistor(row, a, (nets_a[0], gate, nets_a[1]), parts=2)]


def main_cell(top, bottom, dev):
    group(top, "p", "source", lambda: [
        transistor(top, dev["xsource.xm1"], ("m_tail", "pg", "m_s"), fingers=4)])
    group(top, "p", "vdd", lambda: [
        transistor(top, dev["xswa"], ("sp", "dp", "m_tail")),
        transistor(top, dev["xswb"], ("sn", "dn", "m_tail"))])
    group(top, "n", "vss", lambda: sink_pair(
        top, dev["xsinka.xm1"], dev["xsinkb.xm1"], "ng", ("sp", "m_sa"), ("sn", "m_sb")))

    string(bottom, dev["xsource.xr1"], ("m_s", "vdd"), "vss")
    pair(bottom, dev["xsinka.xr1"], dev["xsinkb.xr1"], ("m_sa", "vss"), ("m_sb", "vss"))


def copy_bias(top, bottom, dev):
    group(top, "p", "source", lambda: [
        transistor(top, dev["xpmain.xm1"], ("ngc", "pg", "b_pm"), fingers=4)])
    group(top, "p", "source", lambda: [
        transistor(top, dev["xpdio.xm1"], ("pct", "pgc", "b_pd"), fingers=4)])
    group(top, "p", "vdd", lambda: [
        transistor(top, dev["xmpdc"], ("pgc", "pcb", "pct"), fingers=2),
        transistor(top, dev["xmcas"], ("pcb", "pcb", "b_rc"))])
    group(top, "n", "vss", lambda: (
        sink_pair(top, dev["xndioa.xm1"], dev["xndiob.xm1"], "ngc",
                  ("ngc", "b_da"), ("ngc", "b_db"))
        + sink_pair(top, dev["xnmaina.xm1"], dev["xnmainb.xm1"], "ng",
                    ("pgc", "b_ma"), ("pgc", "b_mb"))
        + [transistor(top, dev["xncas.xm1"], ("pcb", "ng", "b_nc"), fingers=2)]))

    string(bottom, dev["xpmain.xr1"], ("b_pm", "vdd"))
    string(bottom, dev["xpdio.xr1"], ("b_pd", "vdd"))
    string(bottom, dev["xrcas"], ("b_rc", "vdd"))
    pair(bottom, dev["xndioa.xr1"], dev["xndiob.xr1"], ("b_da", "vss"), ("b_db", "vss"))
    pair(bottom, dev["xnmaina.xr1"], dev["xnmainb.xr1"], ("b_ma", "vss"), ("b_mb", "vss"))
    string(bottom, dev["xncas.xr1"], ("b_nc", "vss"))


def copy_cell(top, bottom, dev):
    group(top, "p", "source", lambda: [
        transistor(top, dev["xsource.xm1"], ("c_tail", "pgc", "c_s"), fingers=4)])
    group(top, "p", "vdd", lambda: [
        transistor(top, dev["xswa"], ("c_ca", "dp", "c_tail")),
        transistor(top, dev["xswb"], ("c_cb", "dn", "c_tail")),
        transistor(top, dev["xmca"], ("x1n", "pcb", "c_ca"), parts=2),
        transistor(top, dev["xmcb"], ("x1p", "pcb", "c_cb"), parts=2),
        transistor(top, dev["xmcb"], ("x1p", "pcb", "c_cb"), parts=2),
        transistor(top, dev["xmca"], ("x1n", "pcb", "c_ca"), parts=2)])
    group(top, "n", "vss", lambda: sink_pair(
        top, dev["xsinka.xm1"], dev["xsinkb.xm1"], "ngc", ("x1n", "c_sa"), ("x1p", "c_sb")))

    string(bottom, dev["xsource.xr1"], ("c_s", "vdd"))
    pair(bottom, dev["xsinka.xr1"], dev["xsinkb.xr1"], ("c_sa", "vss"), ("c_sb", "vss"))


def miller_cell(top, bottom, dev):
    group(top, "p", "source", lambda: [
        transistor(top, dev["xmp"], ("x_tail", "pgc", "x_s"))])
    group(top, "p", "vdd", lambda: [
        transistor(top, dev["xswa"], ("x_ca", "dp", "x_tail")),
        transistor(top, dev["xswb"], ("x_cb", "dn", "x_tail")),
        transistor(top, dev["xmca"], ("x1n", "pcb", "x_ca")),
        transistor(top, dev["xmcb"], ("x1p", "pcb", "x_cb")),
        transistor(top, dev["xsp"], ("x_vx", "slow", "vdd")),
        transistor(top, dev["xminvp"], ("slowb", "slow", "vdd"))])
    group(top, "n", "vss", lambda: [
        transistor(top, dev["xmna"], ("x1n", "ngc", "x_sa")),
        transistor(top, dev["xmnb"], ("x1p", "ngc", "x_sb")),
        transistor(top, dev["xsn"], ("x_nx", "slowb", "vss")),
        transistor(top, dev["xminvn"], ("slowb", "slow", "vss"))])

    string(bottom, dev["xrp"], ("x_s", "x_vx"))
    pair(bottom, dev["xrna"], dev["xrnb"], ("x_sa", "x_nx"), ("x_sb", "x_nx"))


# ------------------------------------------------------------------------------
# Stacked halves
# ------------------------------------------------------------------------------

def outline(cell):
    """Bounding boxes of the cell's shapes, in 2 um columns."""
    region = db.Region()
    for index in cell.layout().layer_indexes():
        region.insert(cell.begin_shapes_rec(index))
    box = region.bbox()
    columns = db.Region()
    step = dv.units(2.0)
    for left in range(box.left, box.right, step):
        part = region & db.Region(db.Box(left, box.bottom, left + step, box.top))
        if not part.is_empty():
            edge = part.bbox()
            columns.insert(db.Box(left, edge.bottom, left + step, edge.top))
    return columns


def clearance(below, part):
    """Lowest offset that keeps part HALF_GAP above every column of below."""
    above = outline(part)
    lift = -1e9
    for upper in above.each():
        lower = below & db.Region(db.Box(upper.bbox().left, -10**9,
                                         upper.bbox().right, 10**9))
        if not lower.is_empty():
            lift = max(lift, lower.bbox().top - upper.bbox().bottom)
    return grid(lift * dv.DBU + HALF_GAP)


def half(layout, name, cells, filters):
    top = Row(layout, f"{name}_devices")
    bottom = Row(layout, f"{name}_resistors")
    top.x = bottom.x = BUS_WIDTH
    for cell, dev in cells:
        cell(top, bottom, dev)

    # gate filters
    for device, top_net, bottom_net in filters:
        mim(top, device["w"], device["l"], top_net, bottom_net)
    return top, bottom


def draw(layout):
    """The DAC cells and the Miller copy share a channel; the copy bias has its
    own above it. Nets common to both rise on a met2 bus at the left edge."""
    instances = netlist()
    bias = instances["xcbias"]
    halves = [half(layout, "integ1_dac_cells",
                   [(main_cell, instances["xdacm"]), (copy_cell, instances["xdacc"]),
                    (miller_cell, instances["xdacx"])],
                   [(bias["xcng"], "ngc", "vss"), (bias["xcpcb"], "pcb", "vdd")]),
              half(layout, "integ1_dac_bias", [(copy_bias, bias)],
                   [(bias["xcpg"], "pgc", "vdd")])]
    nets = [{pin.net for pin in top.pins + bottom.pins} for top, bottom in halves]
    shared = [net for net in BUS if net in nets[0] and net in nets[1]]
    bus = {net: grid(0.6 + index * TRACK_PITCH) for index, net in enumerate(shared)}
    if bus and max(bus.values()) > BUS_WIDTH - 2.0:
        raise RuntimeError("bus wider than its margin")

    cell = layout.create_cell("integ1_dac")
    heights, below = [], None
    for index, (top, bottom) in enumerate(halves):
        ports = [net for net in PORTS if net in nets[index] and net not in bus]
        reach = {net: EDGE_X for net in ports}
        reach.update(bus)
        head = SIGNAL_TRACKS if index == 0 else ()
        part, ys = assemble(layout, f"{cell.name}_{index}", top, bottom, reach, ports,
                            head=head, matched=PARTNERS if head else ())
        y = -part.dbbox().bottom if below is None else clearance(below, part)
        cell.insert(db.DCellInstArray(part.cell_index(),
                                      db.DCplxTrans(1.0, 0, False, 0, grid(y))))
        heights.append({net: grid(value + y) for net, value in ys.items()})
        below = outline(part).moved(0, dv.units(grid(y))) + (below or db.Region())

    for index, (net, x) in enumerate(bus.items()):
        low, high = heights[0][net], heights[1][net]
        dv.add(cell, "met2", dbox(x - STUB / 2, low - CUT2 / 2, x + STUB / 2, high + CUT2 / 2))
        levels = [low, high] + [y for key, y in heights[0].items()
                                if key.startswith(f"~{net}:")]
        for level in levels:
            if not low <= level <= high:
                raise RuntimeError(f"{net} shield off its bus line")
            dv.via(cell, "met2", "met3", square(x, level, CUT2))
        # Each label is where the top cell's met3 reaches its line, so the
        # labels take heights of their own.
        dv.label(cell, "met2", (x, grid((low + high) / 2 + 2 * index * TRACK_PITCH)), net)
    cell.flatten(True)
    return cell


if __name__ == "__main__":
    layout = dv.new_layout()
    cell = draw(layout)
    dv.write(layout, cell, os.path.join(ROOT, "build", "gds", "integ1_dac.gds"))
