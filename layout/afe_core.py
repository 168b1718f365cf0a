# ============================================================================
#  afe_core.py    drawn layout of the analog core
# ============================================================================

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "layout")
OUTPUT = os.path.join(ROOT, "build", "gds", "afe_core.gds")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# ----------------------------------------------------------------------------
#  Device sizes
# ----------------------------------------------------------------------------
# Transistors: total W, L and nf as in the schematic, and the fingers of one
# drawn unit. Resistors: body length. MIM capacitors: w and l.

MOS = {
    #  name      model                 w      l     nf   unit
    "m1":     ("nfet_01v8_lvt",      60.0,  0.15, 12,  12),
    "load":   ("pfet_01v8_lvt",      21.0,  1.0,  21,  1),
    "sink":   ("nfet_01v8",          45.0,  2.0,  30,  2),
    "ni":     ("nfet_01v8_lvt",      40.0,  0.15, 8,   2),
    "pi":     ("pfet_01v8_lvt",      80.0,  0.7,  20,  2),
    "pd":     ("nfet_01v8",          1.0,   0.15, 1,   1),
    "pdin":   ("nfet_01v8",          1.0,   0.15, 1,   1),
    "rbs":    ("pfet_01v8_lvt",      1.5,   0.35, 1,   1),
    "clamp":  ("pfet_01v8_lvt",      140.0, 0.5,  14,  14),
    "pair":   ("nfet_01v8",          16.0,  0.5,  8,   4),
    "tail":   ("nfet_01v8",          40.0,  0.5,  20,  20),
}

RES = {
    #  name      model                 l
    "rdeg":   ("res_high_po_5p73",   5.73),
    "rb":     ("res_high_po_0p35",   19.5),
    "rload":  ("res_high_po_2p85",   30.5),
    "rdd":    ("res_high_po_5p73",   0.51),
}

MIM = {
    #  name      w      l
    "cc":     (16.0,  16.0),
    "cband":  (3.0,   3.0),
    "cdd":    (22.0,  22.0),
}

# ----------------------------------------------------------------------------
#  Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "met4pin": (71, 16),
}

COLUMN = 0.28          # metal2 column width
TRACK = 0.40           # metal3 track width
TRACK_PITCH = 1.00
TRUNK = 0.40           # metal4 trunk width
TRUNK_PITCH = 1.60
CHANNEL_GAP = 0.80     # unit edge to first track
ROW_GAP = 1.00
UNIT_GAP = 1.50        # between units that keep their own guard ring
WELL_GAP = 4.00        # between the two isolated p-wells of M1
DNW_MARGIN = 1.80
DNW_CLEAR = 1.00       # deep n-well to the rows above and below
MIM_CLEAR = 1.40       # bottom plate and capm to unrelated metal3


def um(value):
    return int(round(value * 1000))


# ----------------------------------------------------------------------------
#  Device generation in Magic
# ----------------------------------------------------------------------------

def mos_cell(name):
    model, width, length, fingers, unit = MOS[name]
    per_finger = width / fingers
    params = {"w": per_finger, "l": length, "nf": unit,
              "viagb": 100, "viagt": 100}
    if unit == 1 or length >= 0.26:
        params.update(topc=1, botc=0)
    return "sky130_fd_pr__" + model, params


def res_cell(name):
    model, length = RES[name]
    return "sky130_fd_pr__" + model, {"l": length, "viagb": 100, "viagt": 100}


def mim_cell(name):
    width, length = MIM[name]
    return "sky130_fd_pr__cap_mim_m3_1", {"w": width, "l": length}


def run_magic(script_name, body):
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, script_name)
    with open(path, "w") as handle:
        handle.write(body + "quit -noprompt\n")
    log = os.path.join(WORK, script_name.replace(".tcl", ".log"))
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                        script_name], cwd=WORK, stdout=handle,
                       stderr=subprocess.STDOUT, check=True)


def generate_devices():
    lines = ["proc make {cell device params} {",
             "    load $cell -force",
             "    box 0 0 0 0",
             "    set p [sky130::${device}_defaults]",
             "    foreach {key value} $params { dict set p $key $value }",
             "    sky130::${device}_draw $p",
             "    gds write $cell.gds",
             "}"]
    for table, maker, prefix in ((MOS, mos_cell, "mos_"),
                                 (RES, res_cell, "res_"),
                                 (MIM, mim_cell, "mim_")):
        for name in table:
            device, params = maker(name)
            values = " ".join("%s %s" % item for item in params.items())
            lines.append("make %s%s %s {%s}" % (prefix, name, device, values))
    run_magic("devices.tcl", "\n".join(lines) + "\n")


def generate_deep_nwell(width, height):
    run_magic("deep_nwell.tcl",
              "load dnw_m1 -force\n"
              "box values 0um 0um %.3fum %.3fum\n" % (width, height) +
              "sky130::deep_nwell_draw\n"
              "gds write dnw_m1.gds\n")


# ----------------------------------------------------------------------------
#  Layout helpers
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("afe_core")
        self.index = {key: self.layout.layer(*value)
                      for key, value in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)),
                   um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def import_cell(self, name):
        source = db.Layout()
        source.read(os.path.join(WORK, name + ".gds"))
        cell = source.cell(name)
        target = self.layout.create_cell(name)
        target.copy_tree(cell)
        # The generator's boundary layer makes Magic redefine the flat cell's
        # boundary once for every device, so it is dropped.
        boundary = self.layout.find_layer(235, 4)
        if boundary is not None:
            self.layout.clear_layer(boundary)
        return target

    def via1(self, x, y, horizontal=False):
        self.square("via1", x, y, 0.15)
        if horizontal:
            self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        else:
            self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - COLUMN / 2, y - 0.16, x + COLUMN / 2, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.20)
        self.box("met2", x - COLUMN / 2, y - 0.185, x + COLUMN / 2, y + 0.185)
        self.box("met3", x - 0.20, y - 0.20, x + 0.20, y + 0.20)

    def via3(self, x, y):
        self.square("via3", x, y, 0.20)
        self.box("met3", x - 0.20, y - 0.20, x + 0.20, y + 0.20)
        self.box("met4", x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def shapes_of(cell, layout, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    found = []
    for shape in cell.begin_shapes_rec(index):
        box = shape.shape().bbox().transformed(shape.trans())
        found.append(db.DBox(box.left / 1000, box.bottom / 1000,
                             box.right / 1000, box.top / 1000))
    return found


def union(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


# ----------------------------------------------------------------------------
#  Terminals of generated devices
# ----------------------------------------------------------------------------
# A terminal is (x, y, side, role): a via1 at (x, y) and a metal2 column to
# the north or south channel. The metal1 needed under the via is part of it.

class Unit:
    def __init__(self, cell, ring, bbox):
        self.cell = cell
        self.ring = ring
        self.bbox = bbox
        self.terminals = []
        self.metal1 = []
        self.extra = []
        self.ties = {}
        self.cover = None


def ring_of(cell, layout):
    taps = shapes_of(cell, layout, "tap")
    outer = union(taps)
    side = min([box for box in taps if box.height() > box.width()],
               key=lambda box: box.left)
    metal = shapes_of(cell, layout, "met1")
    top = max(metal, key=lambda box: box.center().y)
    bottom = min(metal, key=lambda box: box.center().y)
    return {"outer": outer, "side": side.width(), "top": top, "bottom": bottom,
            "left": side.center().x, "right": 2 * outer.center().x - side.center().x}


def inner_metal(cell, layout, ring):
    outer = ring["outer"]
    return [box for box in shapes_of(cell, layout, "met1")
            if box.top < outer.top - 0.3 and box.bottom > outer.bottom + 0.3]


def mos_unit(cell, layout):
    ring = ring_of(cell, layout)
    diff = union(shapes_of(cell, layout, "diff"))
    metal = inner_metal(cell, layout, ring)
    strips = sorted([box for box in metal
                     if box.bottom < diff.top and box.top > diff.bottom],
                    key=lambda box: box.center().x)
    pads = [box for box in metal if box not in strips]
    unit = Unit(cell, ring, union(shapes_of(cell, layout, "tap")))

    # strips, alternately north and south
    for count, strip in enumerate(strips):
        x = strip.center().x
        if count % 2 == 0:
            unit.terminals.append((x, strip.top - 0.16, "N", "d"))
        else:
            unit.terminals.append((x, strip.bottom + 0.16, "S", "s"))

    # gate bars, joined over the strips of the other side
    drains = [strip.center().x for count, strip in enumerate(strips) if count % 2 == 0]
    sources = [strip.center().x for count, strip in enumerate(strips) if count % 2 == 1]
    for side, row in (("N", [p for p in pads if p.center().y > diff.top]),
                      ("S", [p for p in pads if p.center().y < diff.bottom])):
        if not row:
            continue
        free = sources if side == "N" else drains
        y = row[0].center().y
        left = min(p.left for p in row)
        right = max(p.right for p in row)
        inside = [x for x in free if left - 0.6 < x < right + 0.6] or free
        x = min(inside, key=lambda value: abs(value - (left + right) / 2))
        left = min(left, x - 0.16)
        right = max(right, x + 0.16)
        unit.metal1.append(db.DBox(left, y - 0.115, right, y + 0.115))
        unit.terminals.append((x, y, side, "g", "gate"))

    # a drain strip clear of the gate pads may go straight up to the ring
    top_bar = ring["top"]
    for strip in strips[::2]:
        clear = [pad for pad in pads if pad.center().y > diff.top]
        right = min([pad.left - 0.16 for pad in clear if pad.left > strip.left] + [strip.right])
        left = strip.left - 0.25
        if right - left >= 0.3 and strip.right > right:
            unit.ties.setdefault("d", []).append(
                db.DBox(left, strip.top - 0.1, right, top_bar.top))
        else:
            unit.ties.pop("d", None)
            break

    # a dummy is shorted to its ring under one metal1 sheet
    unit.cover = db.DBox(ring["left"], ring["bottom"].bottom, ring["right"], top_bar.top)
    return unit


def clear_ring_corners(unit, layout):
    # Neighbours in a matched row share one ring side, where the contacts
    # of the two ring bars would sit closer than 0.19 um.
    ring = unit.ring
    index = layout.find_layer(*LAYERS["mcon"])
    doomed = []
    for shape in unit.cell.shapes(index).each():
        centre = shape.bbox().center()
        x, y = centre.x / 1000, centre.y / 1000
        on_bar = any(bar.bottom <= y <= bar.top for bar in (ring["top"], ring["bottom"]))
        if on_bar and min(abs(x - ring["left"]), abs(x - ring["right"])) < 0.4:
            doomed.append(shape)
    for shape in doomed:
        unit.cell.shapes(index).erase(shape)


def res_unit(cell, layout):
    ring = ring_of(cell, layout)
    metal = inner_metal(cell, layout, ring)
    top = max(metal, key=lambda box: box.center().y)
    bottom = min(metal, key=lambda box: box.center().y)
    unit = Unit(cell, ring, union(shapes_of(cell, layout, "tap")))
    unit.terminals.append((top.center().x, top.top - 0.16, "N", "a"))
    unit.terminals.append((bottom.center().x, bottom.bottom + 0.16, "S", "b"))
    return unit


def mim_unit(cell, layout):
    plate = union(shapes_of(cell, layout, "met3"))
    metal4 = shapes_of(cell, layout, "met4")
    top_plate = max(metal4, key=lambda box: box.width())
    strip = min(metal4, key=lambda box: box.width())
    unit = Unit(cell, None, plate)

    # both plates leave north in metal4, clear of the bottom plate
    landing = plate.top + MIM_CLEAR + 0.25
    for role, x, half, start in (("top", top_plate.center().x, 0.5, top_plate.top - 0.5),
                                 ("bottom", strip.center().x, strip.width() / 2, strip.top - 0.5)):
        unit.extra.append(("met4", db.DBox(x - half, start, x + half, landing + 0.25)))
        unit.extra.append(("via3", db.DBox(x - 0.1, landing - 0.1, x + 0.1, landing + 0.1)))
        unit.extra.append(("met3", db.DBox(x - 0.25, landing - 0.25, x + 0.25, landing + 0.25)))
        unit.terminals.append((x, landing, "N", role, "via2"))
    unit.bbox = db.DBox(plate.left, plate.bottom, plate.right,
                        landing + MIM_CLEAR - CHANNEL_GAP)
    return unit


# ----------------------------------------------------------------------------
#  Rows and channels
# ----------------------------------------------------------------------------
# A row is a list of (unit, nets, mirror). Units of one matched row share the
# sides of their guard rings, so the ring bars form one body bus along the
# row. The body is taken north at the two ends of that bus.

def track_order(present, quiet_first=True):
    groups = [sorted(present & MAIN_NETS), sorted(present - MAIN_NETS - REPLICA_NETS),
              sorted(present & REPLICA_NETS)]
    if groups[0] and groups[2] and not groups[1]:
        groups[1] = [None]
    order = [net for group in groups for net in group]

    # signal nets on the side of the channel nearest the row they serve
    quiet = [net for net in order if net in QUIET_NETS]
    rest = [net for net in order if net not in QUIET_NETS]
    while rest and rest[0] is None:
        rest.pop(0)
    while rest and rest[-1] is None:
        rest.pop()
    order = quiet + rest if quiet_first else rest + quiet

    # an empty track on each side of a signal net
    spaced = []
    for net in order:
        if spaced and spaced[-1] is not None and (net in QUIET_NETS or spaced[-1] in QUIET_NETS):
            spaced.append(None)
        spaced.append(net)
    if spaced and spaced[-1] in QUIET_NETS:
        spaced.append(None)
    if spaced and spaced[0] in QUIET_NETS:
        spaced.insert(0, None)
    return spaced


class Router:
    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}      # (channel, net): [y, left, right]
        self.channels = 0
        self.labels = {}

    def add_row(self, y, x, placements, shared, body, gap=UNIT_GAP):
        north, south, placed_boxes = [], [], []
        cursor = x
        origin = None
        for count, (unit, nets, mirror) in enumerate(placements):
            box, ring = unit.bbox, unit.ring
            sign = -1 if mirror else 1
            row_y = y + lift(placements, count, shared)
            if shared and count:
                origin += ring["right"] - ring["left"]
                joint = origin + ring["left"]
                for bar in (ring["top"], ring["bottom"]):
                    self.drawing.box("met1", joint - 0.3, y + bar.bottom,
                                     joint + 0.3, y + bar.top)
            else:
                origin = cursor - (-box.right if mirror else box.left)
            trans = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, origin, row_y)
            self.drawing.top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
            unit_body = nets.get("body", body)
            shapes = unit.extra + [("met1", shape) for shape in unit.metal1]
            local = set(role for role in unit.ties if nets.get(role) == unit_body)
            if unit.cover is not None and set(nets.values()) == {unit_body}:
                shapes = [("met1", unit.cover)]
                local = set(nets)
            shapes += [("met1", shape) for role in local & set(unit.ties) for shape in unit.ties[role]]
            for layer, shape in shapes:
                self.drawing.box(layer, origin + sign * shape.left, row_y + shape.bottom,
                                 origin + sign * shape.right, row_y + shape.top)
            for terminal in unit.terminals:
                tx, ty, side, role = terminal[:4]
                if role in local:
                    continue
                kind = terminal[4] if len(terminal) > 4 else "via1"
                point = (origin + sign * tx, row_y + ty, nets[role], kind)
                (north if side == "N" else south).append(point)
            if ring is not None:
                ring_y = row_y + ring["top"].center().y
                if not shared and quiet_north(unit, nets):
                    south.append((origin + sign * ring["left"], row_y + ring["bottom"].center().y,
                                  unit_body, "ring"))
                elif not shared:
                    north.append((origin + sign * ring["left"], ring_y, unit_body, "ring"))
                elif count == 0:
                    north.append((origin + ring["left"], ring_y, unit_body, "ring"))
                if shared and count == len(placements) - 1:
                    north.append((origin + ring["right"], ring_y, unit_body, "ring"))
            placed = db.DBox(origin + min(sign * box.left, sign * box.right), row_y + box.bottom,
                             origin + max(sign * box.left, sign * box.right), row_y + box.top)
            placed_boxes.append(placed)
            cursor = placed.right + gap
        extent = union(placed_boxes)
        capacitors = [placed for placed, (unit, nets, mirror) in zip(placed_boxes, placements)
                      if unit.ring is None]
        return north, south, extent, capacitors

    def channel(self, points, base, direction):
        # main nets, then shared ones, then replica nets, so that no main
        # track runs beside its replica
        nets = track_order(set(point[2] for point in points), direction < 0)
        ys = {}
        for count, net in enumerate(nets):
            if net is None:
                continue
            ys[net] = base + direction * (CHANNEL_GAP + TRACK / 2 + count * TRACK_PITCH)
        key = self.channels
        self.channels += 1
        for x, y, net, kind in points:
            track_y = ys[net]
            if kind == "via1":
                self.drawing.via1(x, y)
            elif kind in ("ring", "gate"):
                self.drawing.via1(x, y, horizontal=True)
            else:
                self.drawing.via2(x, y)
            self.drawing.box("met2", x - COLUMN / 2, min(y, track_y) - 0.16,
                             x + COLUMN / 2, max(y, track_y) + 0.16)
            self.drawing.via2(x, track_y)
            entry = self.tracks.setdefault((key, net), [track_y, x, x])
            entry[1] = min(entry[1], x)
            entry[2] = max(entry[2], x)
        extent = CHANNEL_GAP + len(nets) * TRACK_PITCH
        return base + direction * extent

    def trunks(self, blocked):
        # one metal4 trunk a net, on the free slot that adds the least track
        spans = {}
        for (key, net), (y, left, right) in self.tracks.items():
            span = spans.setdefault(net, [y, y, left])
            span[0] = min(span[0], y)
            span[1] = max(span[1], y)
            span[2] = min(span[2], left)
        taken = []
        positions = {}
        for net in sorted(spans, key=lambda name: spans[name][2]):
            low, high, left = spans[net]
            reach = [(left, right) for (key, name), (y, left, right) in self.tracks.items()
                     if name == net]
            slots = sorted((sum(max(0.0, left - x, x - right) for left, right in reach), x)
                           for x in (TRUNK_PITCH * step for step in range(100)))
            for cost, x in slots:
                if not any(abs(x - other) < pitch(net, name) - 0.01 and low - 1.5 < top and high + 1.5 > bottom
                           for other, bottom, top, name in taken) and \
                        not any(box.left - 1 < x < box.right + 1 and low - 1 < box.top and high + 1 > box.bottom
                                for box in blocked):
                    break
            taken.append((x, low, high, net))
            positions[net] = x
            self.drawing.box("met4", x - TRUNK / 2, low - 0.4, x + TRUNK / 2, high + 0.4)
            self.labels[net] = (x, high + 0.4)
        for (key, net), (y, left, right) in self.tracks.items():
            x = positions[net]
            self.drawing.box("met3", min(x, left) - 0.4, y - TRACK / 2,
                             max(x, right) + 0.4, y + TRACK / 2)
            self.drawing.via3(x, y)
        return positions


# ----------------------------------------------------------------------------
#  Floorplan
# ----------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "IN", "INR", "VP", "VN", "NSINK", "PINV", "VLOAD",
         "VCLAMP", "NTAIL", "PD", "HYST_EN", "OUTM", "OUTR"]
MAIN_NETS = {"IN", "OUTM", "G1M", "PGM", "PGAM", "PGBM", "PGCM", "SDEGM", "VN"}
REPLICA_NETS = {"INR", "OUTR", "G1R", "PGR", "PGAR", "PGBR", "PGCR", "SDEGR", "VP"}
QUIET_NETS = {"OUTM", "OUTR", "VP", "VN"}


def pitch(net, other):
    if net in QUIET_NETS or other in QUIET_NETS:
        return 2 * TRUNK_PITCH
    return TRUNK_PITCH


def tied(net):
    return {"d": net, "s": net, "g": net}


def interleave(main, replica, first):
    # ABBA groups, so that both devices share one centroid
    pattern = [first, 1 - first, 1 - first, first]
    left = [main, replica]
    order = []
    while left[0] + left[1]:
        wanted = pattern[len(order) % 4]
        if not left[wanted]:
            wanted = 1 - wanted
        left[wanted] -= 1
        order.append(wanted)
    return order


def matched_rows(unit, name, main, replica, dummy, rows):
    total = MOS[name][3] // MOS[name][4]
    if total * MOS[name][4] != MOS[name][3]:
        sys.exit("%s: %d fingers do not split into units of %d" % (name, MOS[name][3], MOS[name][4]))
    placed = []
    for row in range(rows):
        main_count = (total + row) // rows
        replica_count = (total + rows - 1 - row) // rows
        order = interleave(main_count, replica_count, row % 2)
        placed.append([(unit, dummy, False)] +
                      [(unit, (main, replica)[side], False) for side in order] +
                      [(unit, dummy, False)])
    return placed


def floorplan(units):
    rows = []

    # capacitors, every plate taken north, so no trunk may cross them
    rows.append(("mim", False, "VSS", [
        (units["mim_cc"], {"top": "PGM", "bottom": "IN"}, False),
        (units["mim_cc"], {"top": "PGR", "bottom": "INR"}, False),
        (units["mim_cdd"], {"top": "DDET", "bottom": "VSS"}, False)]))

    # postamp loads and band limit
    rows.append(("res", False, "VSS", [
        (units["mim_cband"], {"top": "VDD", "bottom": "VN"}, False),
        (units["res_rload"], {"a": "VN", "b": "VDD"}, False),
        (units["res_rload"], {"a": "VP", "b": "VDD"}, False),
        (units["mim_cband"], {"top": "VDD", "bottom": "VP"}, False)]))

    # postamp pair, common-centroid quad
    pair = units["mos_pair"]
    positive = {"d": "TAIL", "s": "VN", "g": "OUTM"}
    negative = {"d": "TAIL", "s": "VP", "g": "OUTR"}
    for first, second in ((positive, negative), (negative, positive)):
        rows.append(("pair", True, "VSS", [
            (pair, tied("VSS"), False), (pair, first, False),
            (pair, second, False), (pair, tied("VSS"), False)]))

    # TIA loads, M1 and booster
    for row in matched_rows(units["mos_load"], "load",
                            {"d": "VDD", "s": "OUTM", "g": "VLOAD"},
                            {"d": "VDD", "s": "OUTR", "g": "VLOAD"}, tied("VDD"), 2):
        rows.append(("load", True, "VDD", row))
    rows.append(("m1", False, "VSS", [
        (units["mos_m1"], {"d": "IN", "s": "OUTM", "g": "G1M", "body": "IN"}, False),
        (units["mos_m1"], {"d": "INR", "s": "OUTR", "g": "G1R", "body": "INR"}, True)]))
    for row in matched_rows(units["mos_ni"], "ni",
                            {"d": "G1M", "s": "VSS", "g": "IN"},
                            {"d": "G1R", "s": "VSS", "g": "INR"}, tied("VSS"), 1):
        rows.append(("ni", True, "VSS", row))
    for row in matched_rows(units["mos_pi"], "pi",
                            {"d": "G1M", "s": "VDD", "g": "PGM"},
                            {"d": "G1R", "s": "VDD", "g": "PGR"}, tied("VDD"), 1):
        rows.append(("pi", True, "VDD", row))

    # power-down switches, postamp tail and clamp
    rows.append(("misc", False, "VSS", [
        (units["mos_pd"], {"d": "G1M", "s": "VSS", "g": "PD"}, False),
        (units["mos_pdin"], {"d": "IN", "s": "VSS", "g": "PD"}, False),
        (units["mos_pd"], {"d": "G1R", "s": "VSS", "g": "PD"}, False),
        (units["mos_pdin"], {"d": "INR", "s": "VSS", "g": "PD"}, False),
        (units["mos_tail"], {"d": "TAIL", "s": "VSS", "g": "NTAIL"}, False),
        (units["mos_clamp"], {"d": "IN", "s": "VSS", "g": "VCLAMP", "body": "VDD"}, False)]))

    # input sinks
    for row in matched_rows(units["mos_sink"], "sink",
                            {"d": "IN", "s": "SDEGM", "g": "NSINK"},
                            {"d": "INR", "s": "SDEGR", "g": "NSINK"}, tied("VSS"), 2):
        rows.append(("sink", True, "VSS", row))

    # degeneration, booster bias and its switch, dummy detector resistor
    rows.append(("res", False, "VSS", [
        (units["res_rdeg"], {"a": "VSS", "b": "SDEGM"}, False),
        (units["res_rdeg"], {"a": "VSS", "b": "SDEGR"}, False),
        (units["res_rb"], {"a": "PINV", "b": "PGAM"}, False),
        (units["res_rb"], {"a": "PGAM", "b": "PGBM"}, False),
        (units["res_rb"], {"a": "PGBM", "b": "PGCM"}, False),
        (units["res_rb"], {"a": "PGCM", "b": "PGM"}, False),
        (units["mos_rbs"], {"d": "PGM", "s": "PINV", "g": "HYST_EN", "body": "VDD"}, False),
        (units["res_rb"], {"a": "PINV", "b": "PGAR"}, False),
        (units["res_rb"], {"a": "PGAR", "b": "PGBR"}, False),
        (units["res_rb"], {"a": "PGBR", "b": "PGCR"}, False),
        (units["res_rb"], {"a": "PGCR", "b": "PGR"}, False),
        (units["mos_rbs"], {"d": "PGR", "s": "PINV", "g": "HYST_EN", "body": "VDD"}, False),
        (units["res_rdd"], {"a": "DDET", "b": "INR"}, False)]))
    return rows


def lift(placements, count, shared):
    # Units of a mixed row are aligned at their tops, so that the north
    # columns of short units (band-limit capacitors beside the loads) stay short.
    if shared:
        return 0.0
    top = max(unit.bbox.top for unit, nets, mirror in placements)
    return top - placements[count][0].bbox.top


def quiet_north(unit, nets):
    # a ring beside a signal terminal is taken to the other channel
    return any(nets[terminal[3]] in QUIET_NETS for terminal in unit.terminals if terminal[2] == "N")


def side_nets(placements, side, body):
    nets = set()
    for unit, nets_of, mirror in placements:
        for terminal in unit.terminals:
            if terminal[2] == side:
                nets.add(nets_of[terminal[3]])
        if side == "S" and unit.ring is not None and quiet_north(unit, nets_of):
            nets.add(nets_of.get("body", body))
    return nets


def deep_nwell(drawing, extent, unit_width):
    # One deep n-well under both M1, split into two p-wells by an n-well bar
    # down the middle. Its n-tap ring comes in local interconnect only, so
    # the top side gets contacts and a metal1 bar for the VDD tie.
    well = extent.enlarged(DNW_MARGIN, DNW_MARGIN)
    generate_deep_nwell(well.width(), well.height())
    cell = drawing.import_cell("dnw_m1")
    drawing.top.insert(db.DCellInstArray(cell.cell_index(),
                                         db.DTrans(well.left, well.bottom)))
    drawing.box("nwell", extent.left + unit_width + 1.0, well.bottom,
                extent.right - unit_width - 1.0, well.top)

    tie = well.top + 0.03
    for count in range(8):
        drawing.square("mcon", well.left + 0.6 + 0.36 * count, tie, 0.17)
    drawing.box("met1", well.left + 0.455, tie - 0.115,
                well.left + 0.6 + 0.36 * 7 + 0.145, tie + 0.115)
    return well, (well.left + 0.96, tie, "VDD", "ring")


def build():
    # generated devices, read back as units with their terminals
    generate_devices()
    drawing = Drawing()
    units = {}
    for table, maker, prefix in ((MOS, mos_unit, "mos_"), (RES, res_unit, "res_"),
                                 (MIM, mim_unit, "mim_")):
        for name in table:
            cell = drawing.import_cell(prefix + name)
            units[prefix + name] = maker(cell, drawing.layout)

    for name in ("mos_sink", "mos_ni", "mos_load", "mos_pi", "mos_pair"):
        clear_ring_corners(units[name], drawing.layout)

    # rows from the bottom, each between its south and north channel
    router = Router(drawing)
    rows = floorplan(units)
    cursor = 0.0
    blocked = []
    for name, shared, body, placements in rows:
        south = side_nets(placements, "S", body)
        low = min(unit.bbox.bottom + lift(placements, count, shared)
                  for count, (unit, nets_of, mirror) in enumerate(placements))
        margin = DNW_CLEAR if name == "m1" else 0.0
        y = cursor + margin + CHANNEL_GAP + len(track_order(south)) * TRACK_PITCH - low
        gap = WELL_GAP if name == "m1" else UNIT_GAP
        north, south, extent, capacitors = router.add_row(round(y, 2), 0.0, placements,
                                                          shared, body, gap)
        blocked += capacitors
        if name == "m1":
            well, tie = deep_nwell(drawing, extent, placements[0][0].bbox.width())
            north.append(tie)
            extent = well.enlarged(0.5, 0.5)
        router.channel(south, extent.bottom, -1)
        cursor = router.channel(north, extent.top, +1) + ROW_GAP + margin

    # trunks and port labels
    router.trunks(blocked)
    for net in PORTS:
        x, y = router.labels[net]
        drawing.box("met4pin", x - TRUNK / 2, y - 1.0, x + TRUNK / 2, y)
        drawing.top.shapes(drawing.index["met4pin"]).insert(
            db.Text(net, db.Trans(um(x), um(y - 0.5))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)


if __name__ == "__main__":
    build()
