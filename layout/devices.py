# ==============================================================================
# devices.py    sky130 device shapes for the integ1 layout
# ==============================================================================

import math
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "polyres":   (66, 13),
    "licon1":    (66, 44),
    "li1":       (67, 20),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "via":       (68, 44),
    "met2":      (69, 20),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "via3":      (70, 44),
    "met4":      (71, 20),
    "via4":      (71, 44),
    "met5":      (72, 20),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "lvtn":      (125, 44),
    "hvtp":      (78, 44),
    "npc":       (95, 20),
    "rpm":       (86, 20),
    "capm":      (89, 44),
    "boundary":  (235, 4),
    "li1.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "met5.label": (72, 5),
    "li1.pin":   (67, 16),
    "met1.pin":  (68, 16),
    "met2.pin":  (69, 16),
    "met3.pin":  (70, 16),
    "met4.pin":  (71, 16),
    "met5.pin":  (72, 16),
}

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]

# cut between METALS[i] and METALS[i + 1]: size, space, enclosure by both metals
CUTS = [
    ("mcon", 0.17, 0.19, 0.06),
    ("via",  0.15, 0.17, 0.085),
    ("via2", 0.20, 0.20, 0.085),
    ("via3", 0.20, 0.20, 0.09),
    ("via4", 0.80, 0.80, 0.31),
]
CUTS_BY_NAME = {entry[0]: entry for entry in CUTS}

MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24,
            "met4": 0.24, "met5": 4.0}

DBU  = 0.001
GRID = 5

MOS_KINDS = {
    "nfet_01v8":     ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8":     ("p", False),
    "pfet_01v8_lvt": ("p", True),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    for layer_number, datatype in LAYERS.values():
        layout.layer(layer_number, datatype)
    return layout


def layer(layout, name):
    layer_number, datatype = LAYERS[name]
    return layout.layer(layer_number, datatype)


# ------------------------------------------------------------------------------
# Coordinates
# ------------------------------------------------------------------------------
# Shapes are built in integer database units on the 5 nm grid; terminals are
# returned as db.DBox in um.

def units(value):
    return int(round(value / DBU))


def snap(value, down=False):
    if down:
        return (value // GRID) * GRID
    return int(round(value / GRID)) * GRID


def box(x1, y1, x2, y2):
    return db.Box(units(x1), units(y1), units(x2), units(y2))


def dbox(shape):
    return db.DBox(shape.left * DBU, shape.bottom * DBU, shape.right * DBU,
                   shape.top * DBU)


def ibox(shape):
    if isinstance(shape, db.DBox):
        return db.Box(units(shape.left), units(shape.bottom),
                      units(shape.right), units(shape.top))
    return shape


def add(cell, name, shape):
    shape = ibox(shape)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def spread(start, stop, size, space, count=None):
    """Lower edges of cuts of one size centred in [start, stop] (integers)."""
    pitch = size + space
    if count is None:
        count = max(1, (stop - start + space) // pitch)
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) // 2, down=True)
    return [first + index * pitch for index in range(count)]


# ------------------------------------------------------------------------------
# Vias, wires and labels
# ------------------------------------------------------------------------------

def cut_array(cell, cut, area, enclosure=None):
    name, size, space, default = CUTS_BY_NAME[cut]
    enclosure = units(default if enclosure is None else enclosure)
    size, space = units(size), units(space)
    area = ibox(area)
    xs = spread(area.left + enclosure, area.right - enclosure, size, space)
    ys = spread(area.bottom + enclosure, area.top - enclosure, size, space)
    for x in xs:
        for y in ys:
            add(cell, name, db.Box(x, y, x + size, y + size))


def grown(area, metal):
    """area stretched along its longer side to the metal's minimum area."""
    need = units(math.sqrt(MIN_AREA[metal])) ** 2
    if area.width() * area.height() >= need:
        return area
    if area.width() >= area.height():
        extra = snap((need // area.height() - area.width()) // 2 + GRID)
        return area.enlarged(extra, 0)
    extra = snap((need // area.width() - area.height()) // 2 + GRID)
    return area.enlarged(0, extra)


def via(cell, layer_from, layer_to, area):
    """Metal pads on every level from layer_from to layer_to over area, with
    cut arrays between them. area must hold one cut of each level."""
    area = ibox(area)
    low, high = sorted((METALS.index(layer_from), METALS.index(layer_to)))
    for level in range(low, high + 1):
        add(cell, METALS[level], grown(area, METALS[level]))
    for level in range(low, high):
        cut_array(cell, CUTS[level][0], area)
    return dbox(area)


def wire(cell, layer_name, points, width):
    """Manhattan path with square ends through points (um)."""
    half = units(width) // 2
    pts = [db.Point(units(x), units(y)) for x, y in points]
    path = db.Path(pts, 2 * half, half, half)
    cell.shapes(layer(cell.layout(), layer_name)).insert(path)
    return path


path = wire


def label(cell, layer_name, point, text, size=0.1):
    """Port label on the pin purpose of a metal, as Magic reads it, with a
    small pin box so that the KLayout deck sees it over drawn metal."""
    x, y = units(point[0]), units(point[1])
    half = units(size) // 2
    layout = cell.layout()
    trans = db.Trans(db.Point(x, y))
    cell.shapes(layer(layout, layer_name + ".pin")).insert(
        db.Box(x - half, y - half, x + half, y + half))
    cell.shapes(layer(layout, layer_name + ".pin")).insert(db.Text(text, trans))
    cell.shapes(layer(layout, layer_name + ".label")).insert(db.Text(text, trans))


def label_box(cell, layer_name, area, text):
    area = dbox(ibox(area))
    label(cell, layer_name, (snap(units(area.center().x)) * DBU,
                             snap(units(area.center().y)) * DBU), text)


# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------

def spice_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def instance_params(path, instance):
    for line in spice_lines(path):
        tokens = line.split()
        if tokens[0].lower() == instance:
            return {k: float(v) for k, v in
                    re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    raise KeyError(instance)


def subckt_devices(path, name, overrides, known=None):
    """Devices of one subcircuit with their nets, model and sizes, evaluated
    over known (.param values), the subcircuit's defaults and overrides."""
    found, params, result = False, {}, {}
    for line in spice_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1] == name:
            found = True
            params = dict(known or {})
            params.update({k: float(v) for k, v in
                           re.findall(r"(\w+)=([-+0-9.eE]+)", line)})
            params.update(overrides)
            continue
        if not found:
            continue
        if head == ".ends":
            break
        values = {}
        for key, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            text = value.strip("{}")
            values[key] = float(eval(text, {"__builtins__": {}}, dict(params)))
        positional = [t for t in tokens[1:] if "=" not in t]
        model = positional[-1].replace("sky130_fd_pr__", "")
        result[tokens[0].lower()] = {"nets": positional[:-1], "model": model,
                                     **values}
    return result


def flat_devices(path, instance, known=None):
    """Primitive devices under an instance record of subckt_devices, keyed by
    instance path (xsource.xm1). Subcircuits defined in path are expanded
    with the instance's parameters, and any other model is a primitive. Nets
    stay as named inside each subcircuit."""
    names = {line.split()[1] for line in spice_lines(path)
             if line.lower().startswith(".subckt")}
    overrides = {k: v for k, v in instance.items() if k not in ("nets", "model")}
    result = {}
    for key, device in subckt_devices(path, instance["model"], overrides,
                                      known).items():
        if device["model"] in names:
            for inner, leaf in flat_devices(path, device, known).items():
                result[f"{key}.{inner}"] = leaf
        else:
            result[key] = device
    return result


def params(path, known=None):
    """.param values of a file, expressions evaluated over the earlier ones."""
    values = dict(known or {})
    for line in spice_lines(path):
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", line):
            values[name] = float(eval(value.strip("{}"), {"__builtins__": {}}, values))
    return values


def loop_values(path=None):
    return params(path or os.path.join(ROOT, "cells", "loop_values.spice"))


def res_chain(device):
    """Width and piece lengths of a resistor record: a res_NAME subcircuit of
    loop_values.spice (NAME_pw, NAME_pieces, NAME_piece_l) or one kit
    res_high_po."""
    model = device["model"]
    if model == "res_high_po":
        return device["w"], [device["l"]]
    if not model.startswith("res_"):
        raise ValueError(f"{model} is no resistor")
    name = model[len("res_"):]
    values = loop_values()
    count = int(round(values[name + "_pieces"]))
    return values[name + "_pw"], [values[name + "_piece_l"]] * count


# ------------------------------------------------------------------------------
# MOS transistor
# ------------------------------------------------------------------------------
# Fingers alternate source and drain columns, source first. Sources are joined
# by a met1 bar below the diffusion, drains by a met2 bar across its middle,
# and gates by a poly bar above it with a met1 bar on top.

LICON = 170
LICON_SPACE = 170
LICON_GATE = 60
DIFF_LICON = 60
MCON = 170
MCON_SPACE = 190


def mos(layout, name, kind, w, l, fingers=1):
    """Returns the cell and its terminals in um: g (met1), s (met1), d (met2),
    diff, nwell (P devices) and bbox. The body is left to a tap."""
    polarity, lvt = MOS_KINDS[kind]
    cell = layout.create_cell(name)
    width = units(w / fingers)
    if width % GRID or width < 420:
        raise ValueError(f"{name}: finger width {w / fingers} um")
    length = units(l)
    column = LICON + 2 * LICON_GATE
    pitch = length + column
    centres = [index * pitch for index in range(fingers + 1)]

    # diffusion and gates
    diff = db.Box(-column // 2, 0, centres[-1] + column // 2, width)
    add(cell, "diff", diff)
    head_bottom = width + 250
    head_top = head_bottom + 330
    gates = []
    for index in range(fingers):
        left = centres[index] + column // 2
        gates.append(db.Box(left, -130, left + length, head_bottom))
        add(cell, "poly", gates[-1])

    # gate bar
    bar_left = min(gates[0].left, gates[0].center().x - 165)
    bar_right = max(gates[-1].right, gates[-1].center().x + 165)
    add(cell, "poly", db.Box(bar_left, head_bottom, bar_right, head_top))
    licon_y = head_bottom + 80
    xs = spread(bar_left + 80, bar_right - 80, LICON, LICON_SPACE)
    for x in xs:
        add(cell, "licon1", db.Box(x, licon_y, x + LICON, licon_y + LICON))
    add(cell, "npc", db.Box(xs[0] - 100, licon_y - 100, xs[-1] + LICON + 100,
                            licon_y + LICON + 100))
    li_bar = db.Box(xs[0] - 80, licon_y, xs[-1] + LICON + 80, licon_y + LICON)
    add(cell, "li1", li_bar)
    for x in spread(li_bar.left, li_bar.right, MCON, MCON_SPACE):
        add(cell, "mcon", db.Box(x, licon_y, x + MCON, licon_y + MCON))
    gate_bar = db.Box(li_bar.left - 60, licon_y - 60, li_bar.right + 60,
                      licon_y + LICON + 60)
    add(cell, "met1", gate_bar)

    # source and drain columns
    count = max(1, (width - 2 * DIFF_LICON + LICON_SPACE) // (LICON + LICON_SPACE))
    licon_ys = spread(0, width, LICON, LICON_SPACE, count)
    li_bottom, li_top = licon_ys[0] - 80, licon_ys[-1] + LICON + 80
    mcon_count = max(1, (li_top - li_bottom + MCON_SPACE) // (MCON + MCON_SPACE))
    mcon_ys = spread(li_bottom, li_top, MCON, MCON_SPACE, mcon_count)
    middle = snap(width // 2)
    m1_bottom = min(mcon_ys[0] - 60, middle - 160)
    m1_top = max(mcon_ys[-1] + MCON + 60, middle + 160)
    source_bar = db.Box(centres[0] - 130, -600, centres[-1] + 130, -300)
    add(cell, "met1", source_bar)
    drains = []
    for index, x in enumerate(centres):
        for y in licon_ys:
            add(cell, "licon1", db.Box(x - 85, y, x + 85, y + LICON))
        add(cell, "li1", db.Box(x - 85, li_bottom, x + 85, li_top))
        for y in mcon_ys:
            add(cell, "mcon", db.Box(x - 85, y, x + 85, y + MCON))
        if index % 2 == 0:
            add(cell, "met1", db.Box(x - 130, source_bar.bottom, x + 130, m1_top))
        else:
            add(cell, "met1", db.Box(x - 130, m1_bottom, x + 130, m1_top))
            add(cell, "via", db.Box(x - 75, middle - 75, x + 75, middle + 75))
            drains.append(x)
    drain_bar = db.Box(drains[0] - 160, middle - 130, drains[-1] + 160,
                       middle + 130)
    add(cell, "met2", drain_bar)

    # implants and well
    gate_area = db.Box(gates[0].left, 0, gates[-1].right, width)
    if lvt:
        add(cell, "lvtn", gate_area.enlarged(180, 180))
    add(cell, "nsdm" if polarity == "n" else "psdm", diff.enlarged(125, 125))
    outline = cell.bbox()
    terminals = {"g": dbox(gate_bar), "s": dbox(source_bar),
                 "d": dbox(drain_bar), "diff": dbox(diff)}
    if polarity == "p":
        nwell = diff.enlarged(180, 180) + outline
        add(cell, "nwell", nwell)
        terminals["nwell"] = dbox(nwell)
        outline = cell.bbox()
    terminals["bbox"] = dbox(outline)
    return cell, terminals


# ------------------------------------------------------------------------------
# Body taps
# ------------------------------------------------------------------------------

def tap(layout, name, kind, length, vertical=False):
    """Tap strip with met1 on top. kind is "ptap" (substrate) or "ntap"
    (n-well, drawn with its own well to overlap a P device's well). Every
    diffusion must lie within 15 um of a tap of its own well (LU.2, LU.3)."""
    cell = layout.create_cell(name)
    size = units(length)
    strip = db.Box(0, 0, size, 410)
    if vertical:
        strip = db.Box(0, 0, 410, size)
    add(cell, "tap", strip)
    along = (strip.left + 120, strip.right - 120) if not vertical else \
        (strip.bottom + 120, strip.top - 120)
    positions = spread(along[0], along[1], LICON, LICON_SPACE)
    for p in positions:
        cut = db.Box(p, 120, p + LICON, 290)
        add(cell, "licon1", cut if not vertical else cut.transformed(db.Trans.M45))
    li = db.Box(positions[0] - 80, 120, positions[-1] + LICON + 80, 290)
    mcons = spread(li.left, li.right, MCON, MCON_SPACE)
    for p in mcons:
        cut = db.Box(p, 120, p + MCON, 290)
        add(cell, "mcon", cut if not vertical else cut.transformed(db.Trans.M45))
    met1 = db.Box(mcons[0] - 60, 60, mcons[-1] + MCON + 60, 350)
    if vertical:
        li, met1 = li.transformed(db.Trans.M45), met1.transformed(db.Trans.M45)
    add(cell, "li1", li)
    add(cell, "met1", met1)
    if kind == "ptap":
        add(cell, "psdm", strip.enlarged(125, 125))
    else:
        add(cell, "nsdm", strip.enlarged(125, 125))
        add(cell, "nwell", strip.enlarged(180, 180))
    return cell, {"t": dbox(met1), "bbox": dbox(cell.bbox())}


def tap_ring(layout, name, kind, inner):
    """Tap ring 0.41 um wide around the db.DBox inner (um). An ntap ring
    fills its inside with n-well."""
    cell = layout.create_cell(name)
    band = 410
    inside = ibox(inner)
    outer = inside.enlarged(band, band)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inside.bottom),
             db.Box(outer.left, inside.top, outer.right, outer.top),
             db.Box(outer.left, inside.bottom, inside.left, inside.top),
             db.Box(inside.right, inside.bottom, outer.right, inside.top)]
    for side in sides:
        add(cell, "tap", side)

    # contacts along each side, the vertical ones clear of the corners
    rows = [outer.bottom + 120, inside.top + 120]
    columns = [outer.left + 120, inside.right + 120]
    for y in rows:
        add(cell, "li1", db.Box(outer.left + 120, y, outer.right - 120, y + LICON))
        add(cell, "met1", db.Box(outer.left + 60, y - 60, outer.right - 60,
                                 y + LICON + 60))
        for x in spread(outer.left + 200, outer.right - 200, LICON, LICON_SPACE):
            add(cell, "licon1", db.Box(x, y, x + LICON, y + LICON))
        for x in spread(outer.left + 120, outer.right - 120, MCON, MCON_SPACE):
            add(cell, "mcon", db.Box(x, y, x + MCON, y + MCON))
    for x in columns:
        add(cell, "li1", db.Box(x, outer.bottom + 120, x + LICON, outer.top - 120))
        add(cell, "met1", db.Box(x - 60, outer.bottom + 60, x + LICON + 60,
                                 outer.top - 60))
        for y in spread(inside.bottom + 170, inside.top - 170, LICON, LICON_SPACE):
            add(cell, "licon1", db.Box(x, y, x + LICON, y + LICON))
        for y in spread(inside.bottom + 190, inside.top - 190, MCON, MCON_SPACE):
            add(cell, "mcon", db.Box(x, y, x + MCON, y + MCON))

    # implant and well
    implant = db.Region(outer.enlarged(125, 125)) - \
        db.Region(inside.enlarged(-125, -125))
    cell.shapes(layer(layout, "psdm" if kind == "ptap" else "nsdm")).insert(implant)
    if kind == "ntap":
        add(cell, "nwell", outer.enlarged(180, 180))
    met1 = db.Box(outer.left + 60, outer.bottom + 60, outer.right - 60,
                  outer.bottom + 350)
    return cell, {"t": dbox(met1), "bbox": dbox(cell.bbox())}


# ------------------------------------------------------------------------------
# High-resistance poly resistor
# ------------------------------------------------------------------------------
# Each strip has a body of exactly its length (the polyres marker), which
# Magic extracts as l, and a 2.08 um head at each end holding one 0.19 um
# wide slot contact. Strips sit at a pitch of w + 0.48 um.

RES_HEAD = 2080
RES_SLOT = (190, 2000)
RES_SPACE = 480


def res_strip(cell, x, w, piece_l):
    """One strip with its left edge at x (um) and its body from y = 0 up.
    Returns the met1 boxes of its bottom and top heads."""
    left, width, length = units(x), units(w), units(piece_l)
    right = left + width
    centre = left + width // 2
    add(cell, "poly", db.Box(left, -RES_HEAD, right, length + RES_HEAD))
    add(cell, "polyres", db.Box(left, 0, right, length))
    slot_w, slot_l = RES_SLOT
    slots = spread(left + 80, right - 80, slot_w, 350)
    heads = []
    for bottom in (-slot_l, length):
        for sx in slots:
            add(cell, "licon1", db.Box(sx, bottom, sx + slot_w, bottom + slot_l))
        li_bottom = -RES_HEAD if bottom < 0 else length - 80
        li_top = 80 if bottom < 0 else length + RES_HEAD
        add(cell, "li1", db.Box(left, li_bottom, right, li_top))
        mcons = spread(bottom, bottom + slot_l, MCON, MCON_SPACE)
        for y in mcons:
            add(cell, "mcon", db.Box(centre - 85, y, centre + 85, y + MCON))
        head = db.Box(min(left + 50, centre - 125), mcons[0] - 65,
                      max(right - 50, centre + 125), mcons[-1] + MCON + 65)
        add(cell, "met1", head)
        heads.append(dbox(head))
    return heads


def res_implants(cell, left, right, piece_l):
    """Marker and implant layers over strips spanning [left, right] (um)."""
    lo, hi, length = units(left), units(right), units(piece_l)
    add(cell, "rpm", db.Box(lo - 460, -RES_HEAD - 200, hi + 460,
                            length + RES_HEAD + 200))
    add(cell, "psdm", db.Box(lo - 110, -RES_HEAD - 110, hi + 110,
                             length + RES_HEAD + 110))
    add(cell, "npc", db.Box(lo - 95, -RES_HEAD - 95, hi + 95,
                            length + RES_HEAD + 95))


def resistor(layout, name, w, piece_l, pieces, dummy=False):
    """res_high_po of `pieces` strips in series, joined on met1 at alternate
    ends. piece_l is one length or a list of `pieces` lengths. With dummy,
    one more strip is added on each side, and its heads are returned for
    tying to the substrate net."""
    cell = layout.create_cell(name)
    lengths = list(piece_l) if isinstance(piece_l, (list, tuple)) \
        else [piece_l] * pieces
    longest = max(lengths)
    pitch = (units(w) + RES_SPACE) * DBU
    offset = 1 if dummy else 0
    lengths = [longest] * offset + lengths + [longest] * offset
    heads = []
    for index, length in enumerate(lengths):
        heads.append(res_strip(cell, index * pitch, w, length))
    res_implants(cell, 0, (len(lengths) - 1) * pitch + w, longest)
    chain = heads[offset:offset + pieces]
    for index in range(pieces - 1):
        end = (index + 1) % 2
        a, b = chain[index][end], chain[index + 1][end]
        add(cell, "met1", db.DBox(a.left, min(a.bottom, b.bottom), b.right,
                                  max(a.top, b.top)))
    terminals = {"a": chain[0][0], "b": chain[-1][pieces % 2],
                 "heads": chain, "bbox": dbox(cell.bbox())}
    if dummy:
        terminals["dummy"] = heads[0] + heads[-1]
    return cell, terminals


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
# cap_mim_m3_1: met3 bottom plate, capm and a met4 top plate over a via3
# array. The bottom plate reaches 1.5 um past the capm on the right as the
# contact ledge; any other met3 must stay 1.34 um from the capm.

def mim(layout, name, w, l):
    cell = layout.create_cell(name)
    width, length = units(w), units(l)
    capm = db.Box(0, 0, width, length)
    add(cell, "capm", capm)
    bottom = db.Box(-200, -200, width + 1500, length + 200)
    add(cell, "met3", bottom)
    top = capm.enlarged(-100, -100)
    add(cell, "met4", top)
    xs = spread(200, width - 200, 200, 200)
    ys = spread(200, length - 200, 200, 200)
    for x in xs:
        for y in ys:
            add(cell, "via3", db.Box(x, y, x + 200, y + 200))
    ledge = db.Box(width + 340, -200, width + 1500, length + 200)
    return cell, {"top": dbox(top), "bot": dbox(ledge), "plate": dbox(bottom),
                  "bbox": dbox(cell.bbox())}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(layout, cell, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)
