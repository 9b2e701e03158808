import json
import math
import os
import subprocess
import sys

import klayout.db as db

# CASCODE SPLIT
SPLIT_UNIT_WIDTH = 100.0
SPLIT_FINGERS = 20
SPLIT_LENGTH = 0.25
SPLIT_MAIN = 2
SPLIT_STEERING = 6
STOPPERS_PER_MAIN = 2
STOPPER_WIDTH = 5.73
STOPPER_LENGTH = 1.9
SPLIT_STRIPE_METAL = (2.7, 3.0)  # metal 1 of source stripes below, of drain stripes above, um up the finger
SPLIT_GAP = 1.7  # between units, so that the stopper row clears the steering drains
STOPPER_SPACE = 1.24  # rpm spacing of 0.84 plus the 0.2 um that rpm reaches past the poly

# DECAP
DECAP_COUNT = 4
DECAP_SIDE = 50.0
DECAP_RESISTOR_WIDTH = 5.73
DECAP_RESISTOR_LENGTH = 0.51

# INPUT AND BIAS
M1_WIDTH = 420.0
M1_FINGERS = 42
M1_LENGTH = 0.25
M1_STRIPE_METAL = (7.5, 7.8)
M1_TAP_SPACE = 0.3  # diffusion to tie, room for both implants
M1_TAP_WIDTH = 0.45
M1_WELL_MARGIN = (0.13, 0.34)  # p-well past the ties, and past the diffusion's ends
M1_GATE_GAP = 1.2  # gate strips outside the ties, over the n-well
MB_WIDTH = 10.0
MB_LENGTH = 0.25
PULLDOWN_LENGTH = 0.15  # mirror pull-down, one finger as wide as Mb's
RB_WIDTH = 0.69
RB_LENGTH = 16.0
CEX_SIDE = 5.5
DAMPER_WIDTH = 5.73
DAMPER_LENGTH = 0.51
DAMPER_SPACE = 1.24  # between the two bars' poly, as the stoppers'
SNUBBER_SIDE = 6.3
SNUBBER_RESISTOR_WIDTH = 5.73
SNUBBER_RESISTOR_LENGTH = 0.51
CDC_SIDE = 63.0
CM_SIDE = 45.0

# DIVIDER AND MODE DRIVER
DIVIDER_TOP = 2
DIVIDER_BOTTOM = 8
DIVIDER_WIDTH = 2.85
DIVIDER_LENGTH = 4.0
DIVIDER_TOP_LENGTH = 2.86  # vcas at 0.83 vdd with the switch's resistance at tt
SWITCH_FINGER = 10.0
SWITCH_FINGERS = 12
SWITCH_LENGTH = 0.25
BYPASS_COUNT = 4
BYPASS_SIDE = 70.0
CG3_SIDE = 77.0
MODE_DEVICES = [  # name, type, finger width, fingers
    ("n1", "nfet", 1.0, 1), ("p1", "pfet", 2.0, 1),
    ("n2", "nfet", 2.0, 1), ("p2", "pfet", 4.0, 1),
    ("n3", "nfet", 2.0, 2), ("p3", "pfet", 6.0, 2),
    ("n5", "nfet", 2.0, 2),
    ("n4", "nfet", 2.0, 1), ("p4", "pfet", 4.0, 1),
]
# gain buffer, g3 driver, g3 hold, enable inverter
MODE_COLUMNS = [("n1", "p1"), ("n2", "p2"), ("n3", "p3"), ("n5", None), ("n4", "p4")]
GAIN_PULLUP_WIDTH = 0.42  # gain pull-up from tap_high
GAIN_PULLUP_LENGTH = 4.0
EN_PULLDOWN_WIDTH = 0.35  # en pull-down
EN_PULLDOWN_LENGTH = 54.0
EN_PULLDOWN_DEPTH = 3.1  # its centre line under the mode driver's lower edge

MIM_LARGEST = 30.0
MAGIC_WELL_OVERLAP = 0.12  # fF/um2, p-well over deep n-well in Magic's extraction
KIT_WELL_AREA = 0.38  # fF/um2, pw2dn junction at zero bias
KIT_WELL_PERIMETER = 0.37  # fF/um
PORTS = ["rfin", "src", "drain", "iref", "gain", "en", "vdd", "vss"]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "via4": (71, 44), "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PINS = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {  # cut layer, size, pitch, margin inside both metals
    ("li", "m1"): ("mcon", 0.17, 0.4, 0.07),
    ("m1", "m2"): ("via1", 0.15, 0.4, 0.09),
    ("m2", "m3"): ("via2", 0.2, 0.45, 0.09),
    ("m3", "m4"): ("via3", 0.2, 0.45, 0.1),
    ("m4", "m5"): ("via4", 0.8, 1.7, 0.32),
}


def mim_array(side):
    """Units per side, and the unit's side, for a square MIM capacitor built from the kit's largest unit or less."""
    per_side = math.ceil(side / MIM_LARGEST - 1e-9)
    unit = round(side / per_side, 2)
    return per_side, unit


def split_pattern():
    left = SPLIT_STEERING // 2
    return "B" * left + "A" * SPLIT_MAIN + "B" * (SPLIT_STEERING - left)


def resistor(width):
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


def device_list():
    """Lines for layout/devices.tcl: cell name, generator, parameters."""
    finger = SPLIT_UNIT_WIDTH / SPLIT_FINGERS
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    lines = [
        f"m1 {nfet} w {M1_WIDTH / M1_FINGERS:.3f} l {M1_LENGTH} nf {M1_FINGERS} guard 0",
        f"mb {nfet} w {MB_WIDTH:.3f} l {MB_LENGTH} nf 1 guard 0",
        f"pulldown {nfet} w {MB_WIDTH:.3f} l {PULLDOWN_LENGTH} nf 1 guard 0",
        f"switch {pfet} w {SWITCH_FINGER:.3f} l {SWITCH_LENGTH} nf {SWITCH_FINGERS} guard 0",
        f"unit {nfet} w {finger:.3f} l {SPLIT_LENGTH} nf {SPLIT_FINGERS} guard 0",
        f"unit_dummy {nfet} w {finger:.3f} l {SPLIT_LENGTH} nf 1 guard 0",
        f"rb {resistor(RB_WIDTH)} l {RB_LENGTH} guard 0",
        f"stopper {resistor(STOPPER_WIDTH)} l {STOPPER_LENGTH} guard 0",
        f"divider {resistor(DIVIDER_WIDTH)} l {DIVIDER_LENGTH} guard 0",
        f"divider_top {resistor(DIVIDER_WIDTH)} l {DIVIDER_TOP_LENGTH} guard 0",
        f"damper {resistor(DAMPER_WIDTH)} l {DAMPER_LENGTH} guard 0",
        f"pgain {pfet} w {GAIN_PULLUP_WIDTH:.3f} l {GAIN_PULLUP_LENGTH} nf 1 guard 0",
        f"ren {resistor(EN_PULLDOWN_WIDTH)} l {EN_PULLDOWN_LENGTH} guard 0",
        f"decap_resistor {resistor(DECAP_RESISTOR_WIDTH)} l {DECAP_RESISTOR_LENGTH} guard 0",
        f"snubber_resistor {resistor(SNUBBER_RESISTOR_WIDTH)} l {SNUBBER_RESISTOR_LENGTH} guard 0",
    ]
    for name, kind, width, fingers in MODE_DEVICES:
        lines.append(f"{name} {nfet if kind == 'nfet' else pfet} w {width:.3f} l 0.15 nf {fingers} guard 0")
    for name, side in (("cdc", CDC_SIDE), ("cex", CEX_SIDE), ("cm", CM_SIDE), ("cb", BYPASS_SIDE),
                       ("cg3", CG3_SIDE), ("cdecap", DECAP_SIDE), ("csnub", SNUBBER_SIDE)):
        unit = mim_array(side)[1]
        lines.append(f"{name} sky130_fd_pr__cap_mim_m3_1 w {unit:.2f} l {unit:.2f} nx 1 ny 1")
    return lines


# DRAWING HELPERS

class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.labelled = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def cuts(self, name, box, size, pitch, margin, aligned=False):
        across, along = margin if isinstance(margin, tuple) else (margin, margin)
        x1, y1, x2, y2 = box
        x1, y1, x2, y2 = x1 + across, y1 + along, x2 - across, y2 - along
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            raise ValueError(f"{name} does not fit in {box}")

        def places(low, high):
            if aligned:
                grid = [k * pitch for k in range(math.ceil(low / pitch - 1e-6), math.floor((high - size) / pitch + 1e-6) + 1)]
                if grid:
                    return grid
            count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
            start = low + (high - low - size - (count - 1) * pitch) / 2
            return [start + k * pitch for k in range(count)]

        for x in places(x1, x2):
            for y in places(y1, y2):
                self.box(name, snap(x), snap(y), snap(x) + size, snap(y) + size)

    def stack(self, box, low, high):
        """Metal on every level from low to high over box, with cuts between them.

        The cuts sit on a grid of their pitch, so two stacks that overlap on one net share their cuts."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, *box)
        for lower, upper in zip(levels, levels[1:]):
            self.cuts(*CUTS[(lower, upper)][:1], box, *CUTS[(lower, upper)][1:], aligned=True)

    def tap_ring(self, outer, width, kind):
        """Tap ring with contacts up to metal 1; kind p sits in a p-well, n in an n-well."""
        x1, y1, x2, y2 = outer
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
        implant = "psdm" if kind == "p" else "nsdm"
        for side in sides:
            self.box("tap", *side)
            self.box("li", *side)
            self.box("m1", *side)
            self.cuts("licon", side, 0.17, 0.4, 0.15)
            self.cuts("mcon", side, 0.17, 0.4, 0.15)
        grow = 0.125
        for side in sides[:2]:
            self.box(implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)
        for side in sides[2:]:
            self.box(implant, side[0] - grow, side[1], side[2] + grow, side[3])

    def label(self, metal, text, box):
        self.labelled.append(text)
        x1, y1, x2, y2 = box
        self.cell.shapes(self.layout.layer(*PINS[metal])).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def name(self, metal, text, box):
        """A text on an inner net, with no pin, so that the extraction keeps the net's name for probes."""
        x1, y1, x2, y2 = box
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def place(self, child, x, y, turns=0):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(turns, False, x, y)))


def em_section(path, current, what, box, layers, flow=None, share=1.0, net=None):
    """A section for make em: the cuts of layers inside box, or with a flow ('x' or 'y') the metal of layers across box.

    current names a figure of the em bench, of which the section carries share; net, a label, keeps other nets out."""
    section = {"path": path, "what": what, "current": current, "share": round(share, 6),
               "box": [round(value, 4) for value in box], ("metals" if flow else "cuts"): list(layers)}
    if flow:
        section["flow"] = flow
    if net:
        section["net"] = net
    return section


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def turn(box, turns):
    """A box turned by quarter turns about the origin, counter-clockwise."""
    x1, y1, x2, y2 = box
    for _ in range(turns % 4):
        x1, y1, x2, y2 = -y2, x1, -y1, x2
    return (x1, y1, x2, y2)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def layer_boxes(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    dbu = layout.dbu
    return [(p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu, p.bbox().top * dbu) for p in region.merged().each()]


def extent(layout, cell, name):
    boxes = layer_boxes(layout, cell, name)
    return union(*boxes) if boxes else None


# MOS PLACEMENT AND WIRING

class Mos:
    """A generated MOS with its diffusion's lower-left corner at (x, y); even stripes are terminal a, odd ones b."""

    def __init__(self, drawing, device, x, y, side=0.4, drawn=None, gap=0.2):
        layout = drawing.layout
        diff = extent(layout, device, "diff")
        dx, dy = x - diff[0], y - diff[1]
        drawing.place(drawn or device, snap(dx), snap(dy))
        self.diff = shift(diff, dx, dy)
        metal = [shift(b, dx, dy) for b in layer_boxes(layout, device, "m1")]
        height = self.diff[3] - self.diff[1]
        self.stripes = sorted((b for b in metal if b[3] - b[1] > height - 0.01), key=lambda b: b[0])
        pads = [b for b in metal if b[3] - b[1] <= height - 0.01]
        x1, y1, x2, y2 = self.diff
        self.bottom_bar = drawing.box("m1", x1 - gap - side, y1 - 0.7, x2 + gap + side, y1 - 0.16)
        self.top_bar = drawing.box("m1", x1 - gap - side, y2 + 0.16, x2 + gap + side, y2 + 0.7)
        if not any(p[1] > y2 for p in pads):
            self.top_bar = None
            top = y1 - 0.16
        else:
            top = y2 + 0.7
        self.left_strip = drawing.box("m1", x1 - gap - side, y1 - 0.7, x1 - gap, top)
        self.right_strip = drawing.box("m1", x2 + gap, y1 - 0.7, x2 + gap + side, top)
        self.drawing = drawing
        self.outline = union(self.bottom_bar, self.left_strip, self.right_strip, *(x for x in [self.top_bar] if x))
        half = (y2 - y1) / 2
        gap = 0.25 if height >= 2 else 0.1
        if height >= 2:
            self.region = {"a": (y1 + 0.3, min(y1 + half - gap, y1 + 1.9)),
                           "b": (max(y1 + half + gap, y2 - 1.9), y2 - 0.3)}
        else:
            self.region = {"a": (y1, y1 + half - gap), "b": (y1 + half + gap, y2)}

    def terminal(self, which):
        return self.stripes[0::2] if which == "a" else self.stripes[1::2]

    def drop(self, stripes, which):
        """Via 1 from each stripe to a metal 2 bus in the region of terminal which."""
        low, high = self.region[which]
        for stripe in stripes:
            centre = (stripe[0] + stripe[2]) / 2
            patch = (centre - 0.13, low, centre + 0.13, high)
            self.drawing.box("m1", *patch)
            self.drawing.cuts("via1", (centre - 0.075, low, centre + 0.075, high), 0.15, 0.4, (0.0, 0.09))

    def bus(self, which, x1=None, x2=None, stripes=None):
        low, high = self.region[which]
        self.drop(self.terminal(which) if stripes is None else stripes, which)
        x1 = self.diff[0] - 0.1 if x1 is None else x1
        x2 = self.diff[2] + 0.1 if x2 is None else x2
        return self.drawing.box("m2", x1, low - 0.02, x2, high + 0.02)

    def gate_via(self, bar, metal2_box):
        """Via 1 from a gate bar to a metal 2 box over it."""
        box = (max(bar[0], metal2_box[0]), max(bar[1], metal2_box[1]), min(bar[2], metal2_box[2]), min(bar[3], metal2_box[3]))
        self.drawing.cuts("via1", box, 0.15, 0.4, 0.09)


def trim_stripes(layout, device, split, name):
    """A flat copy of a generated MOS whose a stripes keep metal 1 and its contacts only below split[0] up the finger,
    and whose b stripes keep them only above split[1]."""
    cell = layout.create_cell(name)
    cell.copy_tree(device)
    cell.flatten(True)
    diff = extent(layout, device, "diff")
    height = diff[3] - diff[1]
    stripes = sorted((b for b in layer_boxes(layout, device, "m1") if b[3] - b[1] > height - 0.01), key=lambda b: b[0])
    cut = db.Region()
    for k, stripe in enumerate(stripes):
        low, high = (diff[1] + split[0], stripe[3] + 0.01) if k % 2 == 0 else (stripe[1] - 0.01, diff[1] + split[1])
        cut.insert(db.DBox(stripe[0] - 0.01, low, stripe[2] + 0.01, high).to_itype(layout.dbu))
    metal, contacts = cell.shapes(layout.layer(*LAYERS["m1"])), cell.shapes(layout.layer(*LAYERS["mcon"]))
    kept_metal = db.Region(metal) - cut
    kept_contacts = db.Region(contacts).not_overlapping(cut.sized(round(0.06 / layout.dbu)))
    metal.clear()
    metal.insert(kept_metal)
    contacts.clear()
    contacts.insert(kept_contacts)
    return cell


def mim_stub(side):
    """Width of the metal 4 stub that joins a MIM top plate of the given side to its bar, on a 10 nm grid so that
    its half width stays on the manufacturing grid."""
    return snap(min(4.0, side / 3), 0.01)


def trim_top_plate(layout, device, name):
    """A flat copy of a generated MIM capacitor whose top plate keeps metal 4 and its contacts only under its stub;
    the bottom plate's own metal 4 stays."""
    cell = layout.create_cell(name)
    cell.copy_tree(device)
    cell.flatten(True)
    dbu = layout.dbu
    capm = extent(layout, device, "capm")
    centre = (capm[0] + capm[2]) / 2
    width = mim_stub(capm[2] - capm[0])
    plate = db.Region(db.DBox(*capm).to_itype(dbu))
    strip = db.Region(db.DBox(centre - width / 2, capm[1], centre + width / 2, capm[3]).to_itype(dbu))
    metal, contacts = cell.shapes(layout.layer(*LAYERS["m4"])), cell.shapes(layout.layer(*LAYERS["via3"]))
    kept_metal = (db.Region(metal) - plate) + (db.Region(metal) & strip)
    kept_contacts = db.Region(contacts).not_inside(plate) + db.Region(contacts).inside(strip.sized(round(-0.1 / dbu)))
    metal.clear()
    metal.insert(kept_metal)
    contacts.clear()
    contacts.insert(kept_contacts)
    return cell


# BLOCKS

def isolated_rings(drawing, content, well=None):
    """P-well tie ring, n-well ring with its tap and deep n-well, and the substrate ring around content.

    Given a p-well box, the n-well ring reaches in to it and no tie ring is drawn."""
    ring = {}
    tie = grow(content, 0.9)
    if well is None:
        drawing.tap_ring(tie, 0.6, "p")
    ring["tie"] = tie
    inner = well or grow(content, 1.3)
    deep = grow(content, 2.4)
    well = grow(content, 2.9)
    drawing.box("dnwell", *deep)
    for box in [(well[0], well[1], well[2], inner[1]), (well[0], inner[3], well[2], well[3]),
                (well[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], well[2], inner[3])]:
        drawing.box("nwell", *box)
    ntap = grow(content, 2.2)
    drawing.tap_ring(ntap, 0.6, "n")
    ring["ntap"] = ntap
    substrate = grow(content, 4.1)
    drawing.tap_ring(substrate, 0.6, "p")
    ring["substrate"] = substrate
    ring["outline"] = grow(content, 4.225)
    return ring


def block_input(layout, devices):
    cell = layout.create_cell("bairo_input_m1")
    d = Drawing(layout, cell)
    m1 = Mos(d, devices["m1"], 0, 0, drawn=devices["m1_trimmed"], gap=M1_GATE_GAP)
    x1, y1, x2, y2 = m1.diff

    # well ties at both ends of the diffusion, p implant up to the edge of the n implant
    taps = [(x1 - M1_TAP_SPACE - M1_TAP_WIDTH, y1, x1 - M1_TAP_SPACE, y2),
            (x2 + M1_TAP_SPACE, y1, x2 + M1_TAP_SPACE + M1_TAP_WIDTH, y2)]
    implants = [(taps[0][0] - 0.125, y1 - 0.125, x1 - 0.125, y2 + 0.125),
                (x2 + 0.125, y1 - 0.125, taps[1][2] + 0.125, y2 + 0.125)]
    for tap, implant in zip(taps, implants):
        d.box("tap", *tap)
        d.box("psdm", *implant)
        d.box("li", *tap)
        d.box("m1", *tap)
        d.cuts("licon", tap, 0.17, 0.4, (0.14, 0.15))
        d.cuts("mcon", tap, 0.17, 0.4, (0.14, 0.15))
    margin_x, margin_y = M1_WELL_MARGIN
    well = (taps[0][0] - margin_x, y1 - margin_y, taps[1][2] + margin_x, y2 + margin_y)

    # The outer rings stand where they would around a tie ring, so the rest of the core keeps its place.
    frame = (x1 - 0.6, y1 - 0.7, x2 + 0.6, y2 + 0.7)
    ring = isolated_rings(d, frame, well)
    tie = ring["tie"]

    # source bus over both ties, drain bus under the x plate
    src = m1.bus("a", taps[0][0], tie[2])
    for tap in taps:
        d.cuts("via1", (tap[0], src[1], tap[2], src[3]), 0.15, 0.4, (0.15, 0.12))
    drain = m1.bus("b", x1, x2)
    outline = ring["outline"]
    x_plate = d.box("m3", x1, drain[1], x2, outline[3])
    d.cuts("via2", (drain[0], drain[1], drain[2], drain[3]), 0.2, 0.45, 0.09)

    # gate down through the rings
    gate_pad = d.box("m2", m1.bottom_bar[0], m1.bottom_bar[1], m1.bottom_bar[2], m1.bottom_bar[3])
    m1.gate_via(m1.bottom_bar, gate_pad)
    gate = d.box("m3", x1 + 2, outline[1], x2 - 2, m1.bottom_bar[3])
    d.cuts("via2", (gate[0], m1.bottom_bar[1], gate[2], m1.bottom_bar[3]), 0.2, 0.45, 0.09)

    # source up to metal 4 along the whole bus, and out well above the n-well and substrate rings
    # Via rows along the whole bus let each stripe's current rise beside it. A single stack at the bus's end put
    # about 2.4 mA through each via 2 and via 3, five times their DC limit.
    d.stack(src, "m2", "m4")
    src_out = d.box("m4", tie[2] - 0.6, src[1] - 0.8, outline[2] + 4.0, src[3] + 2.0)
    return cell, {"x": x_plate, "gate": gate, "src": src_out, "ntap": ring["ntap"], "substrate": ring["substrate"],
                  "outline": outline, "diff": m1.diff, "src_bus": src, "drain_bus": drain,
                  "src_stripe": m1.terminal("a")[len(m1.terminal("a")) // 2]}


def tie_bus(d, parts, tie):
    """Terminal a of every device on one metal 2 bus out to the tie ring, dummies whole with their gates on it."""
    bus = None
    for kind, mos in parts:
        bus = mos.bus("a", tie[0], tie[2], mos.stripes if kind == "D" else None)
    for side in (tie[0], tie[2] - 0.6):
        d.cuts("via1", (side, bus[1], side + 0.6, bus[3]), 0.15, 0.4, 0.12)
    for kind, mos in parts:
        if kind == "D":
            for strip in (mos.left_strip, mos.right_strip):
                d.cuts("via1", (strip[0], bus[1], strip[2], bus[3]), 0.15, 0.4, 0.09)
    return bus


def block_split(layout, devices):
    cell = layout.create_cell("bairo_cascode_split")
    d = Drawing(layout, cell)
    pattern = "D" + split_pattern() + "D"
    units, x = [], 0.0
    for kind in pattern:
        if kind == "D":
            mos = Mos(d, devices["unit_dummy"], x, 0)
        else:
            mos = Mos(d, devices["unit"], x, 0, drawn=devices["unit_trimmed"])
        units.append((kind, mos))
        x = mos.diff[2] + SPLIT_GAP
    content = union(*(mos.outline for _, mos in units))
    ring = isolated_rings(d, content)
    tie = ring["tie"]
    x_bus = tie_bus(d, units, tie)
    # gate rails: vcas below, g3 above
    y1 = min(mos.bottom_bar[1] for _, mos in units)
    y2 = max(mos.top_bar[3] for _, mos in units if mos.top_bar)
    vcas = d.box("m2", ring["outline"][0], y1, ring["outline"][2], y1 + 0.54)
    g3 = d.box("m2", ring["outline"][0], y2 - 0.54, ring["outline"][2], y2)
    outline = ring["outline"]
    drains, buses = [], []
    for kind, mos in units:
        if kind == "A":
            mos.gate_via(mos.bottom_bar, vcas)
        elif kind == "B":
            mos.gate_via(mos.top_bar, g3)
        if kind in "AB":
            bus = mos.bus("b")
            strip = d.box("m3", bus[0] + 0.3, bus[1], bus[2] - 0.3, outline[3])
            d.cuts("via2", (strip[0], bus[1], strip[2], bus[3]), 0.2, 0.45, 0.09)
            drains.append((kind, strip))
            buses.append((kind, mos.diff, bus))
            if kind == "B":
                ntap = ring["ntap"]
                d.stack((strip[0], ntap[3] - 0.6, strip[2], ntap[3]), "m1", "m3")
    return cell, {"x": x_bus, "vcas": vcas, "g3": g3, "drains": drains, "ntap": ring["ntap"],
                  "substrate": ring["substrate"], "outline": outline, "buses": buses}


def block_bias(layout, devices):
    """Mb and the mirror pull-down in one row with dummies, in a p-tap ring."""
    cell = layout.create_cell("bairo_bias_mirror")
    d = Drawing(layout, cell)
    parts, x = [], 0.0
    for kind in "DMDPD":
        mos = Mos(d, devices["pulldown" if kind == "P" else "mb"], x, 0)
        parts.append((kind, mos))
        x = mos.diff[2] + 1.6
    content = union(*(mos.outline for _, mos in parts))
    tie = grow(content, 1.1)
    d.tap_ring(tie, 0.6, "p")
    mirror, pulldown = parts[1][1], parts[3][1]
    source = tie_bus(d, parts, tie)
    iref = mirror.bus("b", mirror.left_strip[0], mirror.right_strip[2])
    for strip in (mirror.left_strip, mirror.right_strip):
        d.cuts("via1", (strip[0], iref[1], strip[2], iref[3]), 0.15, 0.4, 0.09)
    # the pull-down's drain joins the mirror's across the dummy between them
    pulldown.bus("b", iref[2] - 0.1, pulldown.diff[2] + 0.1)
    bar = pulldown.top_bar
    gate = (bar[0] + 0.2, bar[1], bar[2] - 0.2, bar[3])
    d.stack(gate, "m1", "m4")
    outline = grow(tie, 0.125)
    centre = (mirror.diff[0] + mirror.diff[2]) / 2
    strip = d.box("m3", centre - 1.0, iref[1], centre + 1.0, iref[3])
    d.cuts("via2", strip, 0.2, 0.45, 0.09)
    return cell, {"iref": strip, "enb": gate, "tie": tie, "outline": outline, "mirror": mirror.diff,
                  "mirror_drain": iref, "mirror_source": (mirror.diff[0], source[1], mirror.diff[2], source[3])}


def block_divider(layout, devices):
    """Unit resistors in one row with a dummy at each end; the two strings interleave about the centre.

    The top string starts at nsw, the divider switch's drain. The node under the first top unit and the one a unit
    above vss are the mode driver's rails, tap_high and tap_low."""
    cell = layout.create_cell("bairo_vcas_divider")
    d = Drawing(layout, cell)
    count = DIVIDER_TOP + DIVIDER_BOTTOM
    nets = ["nsw"] + [f"nt{k}" for k in range(1, DIVIDER_TOP)] + ["vcas"] + [f"nb{k}" for k in range(1, DIVIDER_BOTTOM)] + ["vss"]
    nets[1], nets[-2] = "tap_high", "tap_low"
    top_places = [round((k + 0.5) * count / DIVIDER_TOP - 0.5) for k in range(DIVIDER_TOP)]
    order = [None] * count
    for k, place in enumerate(top_places):
        order[place] = k
    bottom = iter(range(DIVIDER_TOP, count))
    order = [k if k is not None else next(bottom) for k in order]
    pitch = DIVIDER_WIDTH + 1.5
    pads = {name: sorted(layer_boxes(layout, devices[name], "m1"), key=lambda b: b[1]) for name in ("divider", "divider_top")}
    terminals = []  # (x centre, top or bottom, net, edge of the unit's own pad)
    heads = []
    for place, unit in enumerate([None] + order + [None]):
        x = place * pitch
        name = "divider_top" if unit is not None and unit < DIVIDER_TOP else "divider"
        d.place(devices[name], x, 0)
        low, high = shift(pads[name][0], x, 0), shift(pads[name][1], x, 0)
        centre = (low[0] + low[2]) / 2
        if unit is None:
            d.box("m1", low[0], low[1], low[2], high[3])
            terminals.append((centre, "top", "vss", high[3]))
            continue
        upper, lower = nets[unit], nets[unit + 1]
        a, b = (upper, lower) if unit % 2 == 0 else (lower, upper)
        terminals += [(centre, "top", a, high[3]), (centre, "bottom", b, low[1])]
        heads += [low, high]
    top_edge, bottom_edge = pads["divider"][1][3], pads["divider"][0][1]
    tracks = {}
    for channel in ("top", "bottom"):
        names = []
        for _, where, net, _ in terminals:
            if where == channel and net not in names:
                names.append(net)
        for k, net in enumerate(names):
            if channel == "top":
                y1 = top_edge + 0.6 + k * 1.0
            else:
                y1 = bottom_edge - 1.1 - k * 1.0
            xs = [x for x, where, name, _ in terminals if where == channel and name == net]
            tracks[(channel, net)] = (min(xs) - 0.4, y1, max(xs) + 0.4, y1 + 0.5)
    # two via 1 a terminal, since the divider's 0.4 mA is over one cut's DC limit
    windows = []
    for x, where, net, edge in terminals:
        track = tracks[(where, net)]
        if where == "top":
            d.box("m1", x - 0.4, edge - 0.5, x + 0.4, track[3])
        else:
            d.box("m1", x - 0.4, track[1], x + 0.4, edge + 0.5)
        window = (x - 0.4, track[1], x + 0.4, track[3])
        d.cuts("via1", window, 0.15, 0.4, 0.09)
        windows.append(window)
    for track in tracks.values():
        d.box("m2", *track)
    outline = (-0.2, min(t[1] for t in tracks.values()), (count + 2) * pitch - 1.5 + 0.2,
               max(t[3] for t in tracks.values()))
    exported = {net: track for (_, net), track in tracks.items() if net in ("vss", "nsw", "vcas", "tap_high", "tap_low")}
    return cell, exported | {"outline": outline, "terminals": windows, "heads": heads}


def block_switch(layout, devices):
    """The divider switch in its own n-well, with its n-tap ring."""
    cell = layout.create_cell("bairo_vcas_switch")
    d = Drawing(layout, cell)
    switch = Mos(d, devices["switch"], 0, 0)
    ring = grow(switch.outline, 0.9)
    d.tap_ring(ring, 0.6, "n")
    d.box("nwell", *grow(ring, 0.4))
    # source out over the ring's east side, tied to it there, drain out to the west
    source = switch.bus("a", switch.diff[0] - 0.1, ring[2] + 3.0)
    d.cuts("via1", (ring[2] - 0.6, source[1], ring[2], source[3]), 0.15, 0.4, 0.12)
    drain = switch.bus("b")
    # gate from the top bar
    bar = switch.top_bar
    gate = (bar[0] + 0.3, bar[1], bar[0] + 2.3, bar[3])
    d.stack(gate, "m1", "m3")
    outline = grow(ring, 0.4)
    return cell, {"vdd": (ring[2] + 0.5, source[1], ring[2] + 3.0, source[3]), "nsw": drain, "gate": gate,
                  "outline": (outline[0], outline[1], ring[2] + 3.0, outline[3]), "diff": switch.diff,
                  "source": source}


def block_mode(layout, devices):
    """Gain pull-up, gain buffer, g3 driver, g3 hold and enable inverter in columns, n-channel below and p-channel
    above in one n-well."""
    cell = layout.create_cell("bairo_mode_driver")
    d = Drawing(layout, cell)
    n_height = max(m[2] for m in MODE_DEVICES if m[1] == "nfet")
    p_y = n_height + 3.2
    pullup = Mos(d, devices["pgain"], 1.6, p_y)
    columns, x = [], pullup.diff[2] + 5.2
    for n_name, p_name in MODE_COLUMNS:
        n = Mos(d, devices[n_name], x, 0)
        p = Mos(d, devices[p_name], x, p_y) if p_name else None
        columns.append((n, p))
        x = max(n.diff[2], p.diff[2] if p else 0) + 5.2
    driver = columns[2]
    pfets = [pullup] + [p for _, p in columns if p]
    p_top = max(p.outline[3] for p in pfets)
    p_bottom = min(p.diff[1] for p in pfets)
    right = max(max(n.outline[2], p.outline[2] if p else 0) for n, p in columns) + 2.0

    # rails
    tap_low_rail = d.box("m3", -2.0, -3.2, right, -2.2)
    driver_out = driver[0].right_strip[2] + 1.0
    enable_out = columns[-1][0].right_strip[2] + 1.0
    rail_y = (p_top + 1.6, p_top + 3.4)
    tap_high_rail = d.box("m3", -2.0, rail_y[0], driver[1].outline[0] - 2.0, rail_y[1])
    vcas_rail = d.box("m3", driver[1].outline[0] - 1.4, rail_y[0], driver_out + 1.6, rail_y[1])
    vdd_rail = d.box("m3", vcas_rail[2] + 1.0, rail_y[0], enable_out - 0.6, rail_y[1])

    # body ties, vss and vdd
    ptap = (0, -1.9, right, -1.3)
    d.box("tap", *ptap)
    d.box("psdm", *grow(ptap, 0.125))
    d.stack(ptap, "li", "m1")
    d.cuts("licon", ptap, 0.17, 0.4, 0.15)
    vss = d.box("m1", 0, -3.2, right, -1.3)
    ntap = (0, p_top + 0.4, right, p_top + 1.0)
    d.box("tap", *ntap)
    d.box("nsdm", *grow(ntap, 0.125))
    d.stack(ntap, "li", "m1")
    d.cuts("licon", ntap, 0.17, 0.4, 0.15)
    d.box("m1", vdd_rail[0], ntap[1], vdd_rail[2], vdd_rail[3])
    d.stack((vdd_rail[0] + 0.3, vdd_rail[1], vdd_rail[2] - 0.3, vdd_rail[3]), "m1", "m3")
    d.box("nwell", -0.4, p_bottom - 1.4, right + 0.4, p_top + 1.4)

    jog_y = (n_height + 0.9, n_height + 1.5)
    enb_y = (jog_y[1] + 0.25, jog_y[1] + 0.75)  # second track, enable inverter back to the g3 hold and the pull-up
    outputs = []
    for k, (n, p) in enumerate(columns):
        left = n.left_strip[0] - 1.6
        source_n = n.bus("a", left - 0.2, n.diff[2] + 0.1)
        if p is None:
            # g3 hold: source down to the p-tap, drain onto the driver's n-channel drain bus, gate up to the
            # second track
            d.box("m2", left, ptap[1], left + 0.6, source_n[3])
            d.cuts("via1", (left, ptap[1], left + 0.6, ptap[3]), 0.15, 0.4, 0.12)
            n.bus("b", outputs[-1][0], n.diff[2] + 0.1)
            d.box("m1", n.left_strip[0], n.left_strip[3] - 0.1, n.left_strip[2], enb_y[1])
            hold_gate = n.left_strip
            outputs.append(outputs[-1])
            continue
        d.box("m3", left, tap_low_rail[1], left + 0.6, source_n[3])
        d.cuts("via2", (left, source_n[1], left + 0.6, source_n[3]), 0.2, 0.45, 0.09)
        d.box("m1", n.left_strip[0], n.left_strip[3] - 0.1, n.left_strip[2], p.left_strip[1] + 0.1)
        d.box("m1", n.right_strip[0], n.right_strip[3] - 0.1, n.right_strip[2], p.right_strip[1] + 0.1)
        source_p = p.bus("a", left - 0.2, p.diff[2] + 0.1)
        d.box("m3", left, source_p[1], left + 0.6, rail_y[1])
        d.cuts("via2", (left, source_p[1], left + 0.6, source_p[3]), 0.2, 0.45, 0.09)
        out = n.right_strip[2] + 1.0
        drain_n = n.bus("b", n.diff[0] - 0.1, out + 0.6)
        drain_p = p.bus("b", p.diff[0] - 0.1, out + 0.6)
        output = d.box("m3", out, drain_n[1], out + 0.6, drain_p[3])
        for bus in (drain_n, drain_p):
            d.cuts("via2", (out, bus[1], out + 0.6, bus[3]), 0.2, 0.45, 0.09)
        if k == 0:
            gain = d.box("m2", -2.0, jog_y[0], n.left_strip[2], jog_y[1])
            first_source = source_p
        elif k == len(columns) - 1:
            en = d.box("m2", left - 0.2, jog_y[0], n.left_strip[2], jog_y[1])
        else:
            previous = outputs[-1]
            d.box("m2", previous[0], jog_y[0], n.left_strip[2], jog_y[1])
            d.cuts("via2", (previous[0], jog_y[0], previous[2], jog_y[1]), 0.2, 0.45, 0.09)
        d.cuts("via1", (n.left_strip[0], jog_y[0], n.left_strip[2], jog_y[1]), 0.15, 0.4, 0.09)
        outputs.append(output)

    # gain pull-up
    # Its diffusion is too short for a bus, so each stripe takes a single via 1. The right stripe reaches tap_high
    # through the gain buffer's p-channel source bus.
    drain, source = [], []
    for stripe, pads in zip(pullup.stripes, (drain, source)):
        centre, middle = (stripe[0] + stripe[2]) / 2, (stripe[1] + stripe[3]) / 2
        d.box("m1", centre - 0.13, stripe[1], centre + 0.13, stripe[3])
        d.box("via1", centre - 0.075, middle - 0.075, centre + 0.075, middle + 0.075)
        pads.append((centre - 0.15, middle - 0.16, centre + 0.15, middle + 0.16))
    d.box("m2", drain[0][0], gain[1], drain[0][2], drain[0][3])
    d.box("m2", source[0][0], source[0][1], first_source[0] + 0.6, first_source[3])

    # enb to the hold and the pull-up
    enb = outputs[-1]
    gate_x = (pullup.diff[0] + pullup.diff[2]) / 2
    gate = d.box("m2", gate_x - 0.3, enb_y[0], gate_x + 0.3, pullup.bottom_bar[3])
    pullup.gate_via(pullup.bottom_bar, gate)
    d.box("m2", gate[0], enb_y[0], enb[2], enb_y[1])
    d.cuts("via1", (hold_gate[0], enb_y[0], hold_gate[2], enb_y[1]), 0.15, 0.4, 0.09)
    d.cuts("via2", (enb[0], enb_y[0], enb[2], enb_y[1]), 0.2, 0.45, 0.09)
    outline = (-2.0, -3.2, right + 0.4, p_top + 3.4)
    return cell, {"gain": gain, "en": en, "enb": enb, "gainb": outputs[0], "gainbuf": outputs[1], "g3": outputs[2],
                  "vss": vss, "vdd": vdd_rail, "vcas": vcas_rail, "tap_low": tap_low_rail, "tap_high": tap_high_rail,
                  "outline": outline}


def block_mim(layout, device, columns, rows, top_side, name):
    """An array of unit MIM capacitors: bottom plates joined in metal 3, top plates by metal 4 to one bar."""
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    plate = extent(layout, device, "m3")
    capm = extent(layout, device, "capm")
    width, height = plate[2] - plate[0], plate[3] - plate[1]
    pitch_x, pitch_y = width + 1.0, height + 1.2
    for column in range(columns):
        for row in range(rows):
            d.place(device, column * pitch_x - plate[0], row * pitch_y - plate[1])
    fill = (0, 0, columns * pitch_x - 1.0, rows * pitch_y - 1.2)
    d.box("m3", *fill)
    side = capm[2] - capm[0]
    stub = mim_stub(side)
    centres = [column * pitch_x + (capm[0] + capm[2]) / 2 - plate[0] for column in range(columns)]
    if top_side == "north":
        bar = (centres[0] - stub / 2, fill[3] + 1.4, centres[-1] + stub / 2, fill[3] + 3.4)
    else:
        bar = (centres[0] - stub / 2, fill[1] - 3.4, centres[-1] + stub / 2, fill[1] - 1.4)
    d.box("m4", *bar)
    inset = capm[1] - plate[1] + 1.0
    for centre in centres:
        d.box("m4", centre - stub / 2, min(bar[1], fill[1] + inset), centre + stub / 2, max(bar[3], fill[3] - inset))
    return cell, {"top": bar, "bottom": fill, "outline": union(fill, bar)}


def block_rc(layout, devices, capacitor, side, resistor_name, name):
    """A MIM array with its top plates to the south, and its series resistor to the north (decap, snubber)."""
    per_side, _ = mim_array(side)
    mim_cell, mim = block_mim(layout, devices[capacitor], per_side, per_side, "south", "mim_" + capacitor)
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    d.place(mim_cell, 0, 0)
    resistor = devices[resistor_name]
    pads = sorted(layer_boxes(layout, resistor, "m1"), key=lambda b: b[1])
    plate = mim["bottom"]
    x = snap((plate[0] + plate[2]) / 2 - (pads[0][0] + pads[0][2]) / 2)
    y = snap(plate[3] + 1.5 - pads[0][1])
    d.place(resistor, x, y)
    low, high = shift(pads[0], x, y), shift(pads[1], x, y)
    d.stack(low, "m1", "m3")
    d.box("m3", low[0], plate[3] - 1.0, low[2], low[3])
    d.stack(high, "m1", "m3")
    return cell, {"top": mim["top"], "vss": high, "outline": union(mim["outline"], high)}


def place(drawing, cell, terminals, dx, dy):
    dx, dy = snap(dx), snap(dy)
    drawing.place(cell, dx, dy)

    def moved(value):
        if isinstance(value, tuple) and len(value) == 4 and all(isinstance(v, float) or isinstance(v, int) for v in value):
            return shift(value, dx, dy)
        if isinstance(value, (list, tuple)):
            return type(value)(moved(v) for v in value)
        return value

    return {key: moved(value) for key, value in terminals.items()}


def build(devices_folder, out_gds):
    layout = db.Layout()
    layout.dbu = 0.001
    devices = {}
    for line in device_list():
        name = line.split()[0]
        source = db.Layout()
        source.read(os.path.join(devices_folder, name + ".gds"))
        devices[name] = layout.create_cell(name + "_cell")
        devices[name].copy_tree(source.cell(name))
    # Source and drain stripes keep their metal 1 at opposite ends of the finger, which halves the drain-source
    # coupling. Local interconnect carries the current over the rest of the finger and adds about 6 ohm to M1's
    # drain and 1 to 3 ohm to each split unit, which the C-only extraction leaves out.
    devices["unit_trimmed"] = trim_stripes(layout, devices["unit"], SPLIT_STRIPE_METAL, "unit_trimmed_cell")
    devices["m1_trimmed"] = trim_stripes(layout, devices["m1"], M1_STRIPE_METAL, "m1_trimmed_cell")
    # Magic takes metal 4 over a MIM top plate as coupling to the bottom plate, as if the plate did not shield it,
    # so Cex keeps metal 4 only on the strip that joins its top plate to src.
    devices["cex_trimmed"] = trim_top_plate(layout, devices["cex"], "cex_trimmed_cell")
    top = layout.create_cell("bairo_core")
    d = Drawing(layout, top)

    # INPUT DEVICE AND SPLIT
    m1_cell, m1 = block_input(layout, devices)
    m1 = place(d, m1_cell, m1, 0, 0)
    split_cell, split = block_split(layout, devices)
    box = split["outline"]
    split = place(d, split_cell, split, (m1["outline"][0] + m1["outline"][2]) / 2 - (box[0] + box[2]) / 2,
                  m1["outline"][3] + 3.0 - box[1])
    plate = m1["x"]
    d.box("m3", plate[0], plate[3] - 1, plate[2], split["x"][3] - 0.05)
    d.cuts("via2", (plate[0], split["x"][1], plate[2], split["x"][3]), 0.2, 0.45, 0.09)

    # substrate and n-well rings of the two deep n-wells
    for x in (m1["substrate"][0], m1["substrate"][2] - 0.6):
        d.box("m1", x, m1["substrate"][3] - 0.6, x + 0.6, split["substrate"][1] + 0.6)
    for x in (m1["ntap"][0], m1["ntap"][2] - 0.6):
        d.box("m2", x, m1["ntap"][3] - 0.6, x + 0.6, split["ntap"][1] + 0.6)
        d.cuts("via1", (x, m1["ntap"][3] - 0.6, x + 0.6, m1["ntap"][3]), 0.15, 0.4, 0.09)
        d.cuts("via1", (x, split["ntap"][1], x + 0.6, split["ntap"][1] + 0.6), 0.15, 0.4, 0.09)

    # STOPPERS AND DRAIN
    stopper = devices["stopper"]
    pads = sorted(layer_boxes(layout, stopper, "m1"), key=lambda b: b[1])
    poly = extent(layout, stopper, "poly")
    # The stoppers sit in one row centred over the main units, each unit's own group in the same order.
    base = split["outline"][3] + 1.0
    mains = [strip for kind, strip in split["drains"] if kind == "A"]
    pitch = poly[2] + STOPPER_SPACE
    row = len(mains) * STOPPERS_PER_MAIN * pitch - STOPPER_SPACE
    left = (mains[0][0] + mains[-1][2]) / 2 - row / 2
    drain_pads, stopper_pads = [], []
    for k, strip in enumerate(mains):
        bottoms = []
        for j in range(STOPPERS_PER_MAIN):
            x = snap(left + (k * STOPPERS_PER_MAIN + j) * pitch)
            d.place(stopper, x, base)
            low, high = shift(pads[0], x, base), shift(pads[1], x, base)
            d.stack(low, "m1", "m3")
            d.stack(high, "m1", "m3")
            bottoms.append(low)
            drain_pads.append(high)
            stopper_pads += [low, high]
        group = union(*bottoms)
        d.box("m3", strip[0], strip[1], strip[2], group[3])
        d.name("m3", "d" + "ab"[k], strip)
        d.box("m3", min(strip[0], group[0]), group[1], max(strip[2], group[2]), group[3])
    drain = union(*drain_pads)
    d.box("m3", *drain)
    d.box("m4", *drain)
    d.cuts("via3", drain, 0.2, 0.45, 0.1)
    d.label("m4", "drain", drain)

    # steering drains to vdd
    vdd_y = (drain[3] + 1.0, drain[3] + 3.0)
    steering = [strip for kind, strip in split["drains"] if kind == "B"]
    centre = (drain[0] + drain[2]) / 2
    vdd_bars = []
    for group in ([s for s in steering if s[2] < centre], [s for s in steering if s[0] > centre]):
        if not group:
            continue
        for strip in group:
            d.box("m3", strip[0], strip[3] - 0.5, strip[2], vdd_y[1])
        bar = d.box("m3", group[0][0], vdd_y[0], group[-1][2], vdd_y[1])
        vdd_bars.append(bar)

    # BIAS MIRROR AND GATE FEED
    bias_cell, bias = block_bias(layout, devices)
    rb = devices["rb"]
    rb_pads = sorted(layer_boxes(layout, rb, "m1"), key=lambda b: b[1])
    rb_x = snap(m1["outline"][0] - 4.0)
    rb_y = snap(m1["outline"][1] - 0.2)
    d.place(rb, rb_x, rb_y)
    rb_low, rb_high = shift(rb_pads[0], rb_x, rb_y), shift(rb_pads[1], rb_x, rb_y)
    box = bias["outline"]
    bias = place(d, bias_cell, bias, rb_x - 2.5 - box[2], m1["outline"][1] - box[1])
    # iref: mirror drain and gate up to the feed's top end
    iref_strip = d.box("m3", bias["iref"][0], bias["iref"][1] - 14.0, bias["iref"][2], rb_high[3] + 1.5)
    d.stack(rb_high, "m1", "m3")
    d.box("m3", bias["iref"][0], rb_high[3] + 0.5, rb_high[2], rb_high[3] + 1.5)
    d.box("m3", rb_high[0], rb_high[1], rb_high[2], rb_high[3] + 1.5)
    # bias ring to the input's substrate ring, across the feed's body
    middle = (rb_low[3] + rb_high[1]) / 2
    d.box("m1", bias["tie"][2] - 0.6, middle - 0.5, m1["substrate"][0] + 0.6, middle + 0.5)
    # gate feed's lower end to the gate strip
    d.stack(rb_low, "m1", "m3")
    gate_route = (rb_low[0], m1["outline"][1] - 1.6, m1["gate"][2], m1["outline"][1] - 0.6)
    d.box("m3", *gate_route)
    d.box("m3", rb_low[0], gate_route[1], rb_low[2], rb_low[3])

    # DIVIDER
    divider_cell, divider = block_divider(layout, devices)
    box = divider["outline"]
    divider = place(d, divider_cell, divider, m1["outline"][2] + 4.0 - box[0], m1["outline"][1] + 1.5 - box[1])
    end = max(divider["outline"][2], split["outline"][2])
    lanes = {"vss": (end + 0.5, end + 3.0), "nsw": (end + 4.7, end + 7.2), "vcas": (end + 8.0, end + 10.0),
             "g3": (end + 11.0, end + 13.0)}

    # MODE DRIVER
    mode_cell, mode = block_mode(layout, devices)
    box = mode["outline"]
    mode = place(d, mode_cell, mode, lanes["g3"][1] + 4.0 - box[0], m1["outline"][1] + 1.5 - box[1])

    # CAPACITORS
    def array(name, side, count, top_side, columns=None, device=None):
        per_side, _ = mim_array(side)
        units = per_side * per_side * count
        columns = columns or per_side * math.ceil(math.sqrt(count))
        rows = math.ceil(units / columns)
        return block_mim(layout, device or devices[name], columns, rows, top_side, "mim_" + name)

    cex_cell, cex = array("cex", CEX_SIDE, 1, "north", device=devices["cex_trimmed"])
    cdc_cell, cdc = array("cdc", CDC_SIDE, 1, "north")
    cm_cell, cm = array("cm", CM_SIDE, 1, "south")
    cg3_cell, cg3 = array("cg3", CG3_SIDE, 1, "north")
    decap_cell, decap = block_rc(layout, devices, "cdecap", DECAP_SIDE, "decap_resistor", "bairo_decap_section")
    snubber_cell, snubber = block_rc(layout, devices, "csnub", SNUBBER_SIDE, "snubber_resistor", "bairo_input_snubber")
    per_side = mim_array(BYPASS_SIDE)[0]
    cb_cell, cb = array("cb", BYPASS_SIDE, BYPASS_COUNT, "south", per_side * BYPASS_COUNT)

    band = m1["outline"][1] - 8.0  # top of the lower capacitor row, bars included
    gate = m1["gate"]
    box = cex["outline"]
    cex = place(d, cex_cell, cex, gate[0] + 3.0 - box[0], band - box[3])
    box = cdc["outline"]
    cdc = place(d, cdc_cell, cdc, gate[0] - 3.0 - box[2], band - box[3])
    box = snubber["outline"]
    snubber = place(d, snubber_cell, snubber, cdc["outline"][0] - 6.0 - box[2], band - box[3])
    # Cg3's top bar keeps clear of the src bar from Cex to the src lane.
    box = cg3["outline"]
    cg3 = place(d, cg3_cell, cg3, m1["src"][2] + 3.0 - cg3["top"][0], band - box[3])
    decaps, x = [], cg3["outline"][2] + 6.0
    for _ in range(DECAP_COUNT):
        box = decap["outline"]
        decaps.append(place(d, decap_cell, decap, x - box[0], band - box[3]))
        x = decaps[-1]["outline"][2] + 3.0
    box = cm["outline"]
    cm = place(d, cm_cell, cm, min(bias["outline"][0], split["outline"][0]) - 4.0 - box[2],
               m1["outline"][1] - 1.0 - box[1])
    box = cb["outline"]
    cb = place(d, cb_cell, cb, cm["outline"][0] - box[0], vdd_y[1] + 8.0 - box[1])

    # gate: M1 down to Cex's bottom plate, and across to Cdc's top bar
    # Beside Cex's top bar the strip keeps to the left of it, so the src bar crosses no gate metal on its way out.
    d.box("m3", gate[0], cex["top"][3] + 1.0, gate[2], gate[3])
    d.box("m3", gate[0], cex["bottom"][3] - 1.0, cex["top"][0] - 1.0, cex["top"][3] + 1.0)
    bar = cdc["top"]
    d.box("m3", bar[0], bar[1], gate[0] + 1.0, bar[3])
    d.cuts("via3", bar, 0.2, 0.45, 0.1)

    # src: source bus out to Cex's top bar
    src = m1["src"]
    src_lane = (src[2] - 4.0, src[1], src[2], src[3])
    d.box("m4", src_lane[0], cex["top"][1], src_lane[2], src_lane[3])
    d.box("m4", cex["top"][0], cex["top"][1], src_lane[2], cex["top"][3])
    d.label("m4", "src", (src_lane[0], cex["top"][3] + 0.5, src_lane[2], src_lane[1] - 0.5))

    # src dampers across the band under M1, the first with its src end flush with the src lane's right edge,
    # so that its vss end's metal 4 clears the lane, and both vss ends under the vss strap
    damper = devices["damper"]
    turned = sorted((turn(pad, 3) for pad in layer_boxes(layout, damper, "m1")), key=lambda b: b[0])
    x = snap(src_lane[2] - turned[0][2])
    y = snap(m1["outline"][1] - 1.2 - turned[0][3])
    d.place(damper, x, y, 3)
    damper_src, damper_vss = shift(turned[0], x, y), shift(turned[1], x, y)
    d.stack(damper_src, "m1", "m4")
    # The second bar is turned the other way and sits left of the first, so both src ends meet the lane. Only a
    # narrow strip of its src end is stacked up to the lane, to keep metal off src.
    body = extent(layout, damper, "poly")
    mirrored = sorted((turn(pad, 1) for pad in layer_boxes(layout, damper, "m1")), key=lambda b: b[0])
    x = snap(x + turn(body, 3)[0] - DAMPER_SPACE - turn(body, 1)[2])
    y = snap(y + turned[0][1] - mirrored[1][1])
    d.place(damper, x, y, 1)
    second_vss, second_src = shift(mirrored[0], x, y), shift(mirrored[1], x, y)
    d.stack((second_src[2] - 1.0, second_src[1], second_src[2], second_src[3]), "m1", "m4")

    # rfin: Cdc's bottom plate to the lower edge
    rfin = d.box("m3", cdc["bottom"][0], cdc["bottom"][1] - 4.0, cdc["bottom"][2], cdc["bottom"][1])
    d.label("m3", "rfin", (rfin[0], rfin[1], rfin[2], rfin[1] + 2.0))

    # rfin snubber: its top bar down the left of Cdc and across to the rfin strip in metal 4
    bar = snubber["top"]
    d.box("m4", bar[0], rfin[1], bar[2], bar[3])
    d.box("m4", bar[0], rfin[1], rfin[0] + 4.0, rfin[1] + 2.0)
    d.cuts("via3", (rfin[0], rfin[1], rfin[0] + 4.0, rfin[1] + 2.0), 0.2, 0.45, 0.1)

    # iref: Cm's top bar to the mirror
    strip = iref_strip
    d.box("m4", cm["top"][0], cm["top"][1], strip[2], cm["top"][3])
    d.box("m3", strip[0], cm["top"][1], strip[2], strip[3])
    d.cuts("via3", (strip[0], cm["top"][1], strip[2], cm["top"][3]), 0.2, 0.45, 0.1)
    d.label("m4", "iref", cm["top"])

    def to_lane(track, lane):
        """A metal 2 track out to a vertical lane, and up to metal 4 there."""
        d.box("m2", track[2] - 1.0, track[1], lane[1], track[3])
        d.stack((lane[0], track[1], lane[1], track[3]), "m2", "m4")

    # vcas lane: split rail, divider tap, mode driver, bypass bar
    lane = lanes["vcas"]
    rail = split["vcas"]
    to_lane(rail, lane)
    tap = divider["vcas"]
    to_lane(tap, lane)
    # The mode driver's supply runs over the top end of the g3 lane, which lies between it and this lane.
    supply = mode["vcas"]
    above = split["g3"][3] + 2.5
    riser = (supply[2] - 1.0, supply[1], supply[2], above + 1.0)
    d.box("m4", *riser)
    d.cuts("via3", (riser[0], supply[1], riser[2], supply[3]), 0.2, 0.45, 0.1)
    d.box("m4", lane[0], above, riser[2], above + 1.0)
    d.box("m4", lane[0], tap[1], lane[1], cb["top"][3])
    d.box("m4", cb["top"][0], cb["top"][1], lane[1], cb["top"][3])

    # g3 lane: split rail, mode output, Cg3's top bar
    lane = lanes["g3"]
    rail = split["g3"]
    to_lane(rail, lane)
    output = mode["g3"]
    jog = d.box("m4", lane[0], output[3] - 1.0, output[2], output[3])
    d.cuts("via3", (output[0], jog[1], output[2], jog[3]), 0.2, 0.45, 0.1)
    d.box("m4", lane[0], cg3["top"][1], lane[1], rail[3])
    d.box("m4", cg3["top"][0], cg3["top"][1], lane[1], cg3["top"][3])

    # logic rails from the divider
    track, rail = divider["tap_low"], mode["tap_low"]
    run = d.box("m2", track[2] - 1.0, track[1], rail[0] + 1.0, track[3])
    d.box("m3", rail[0], min(track[1], rail[1]), rail[0] + 1.0, max(track[3], rail[3]))
    d.cuts("via2", (rail[0], track[1], rail[0] + 1.0, track[3]), 0.2, 0.45, 0.09)
    d.name("m2", "tap_low", run)
    track, rail = divider["tap_high"], mode["tap_high"]
    riser = d.box("m3", rail[0], track[1], rail[0] + 1.0, rail[3])
    d.box("m2", track[2] - 1.0, track[1], riser[2], track[3])
    d.cuts("via2", (riser[0], track[1], riser[2], track[3]), 0.2, 0.45, 0.09)
    d.name("m3", "tap_high", riser)

    # gain and en
    d.label("m2", "gain", mode["gain"])
    d.label("m2", "en", mode["en"])
    d.name("m3", "gainb", mode["gainb"])
    d.name("m3", "gainbuf", mode["gainbuf"])

    # en pull-down bar
    bar = devices["ren"]
    heads = sorted((turn(pad, 3) for pad in layer_boxes(layout, bar, "m1")), key=lambda b: b[0])
    lane = lanes["vss"]
    bar_x = snap((lane[0] + lane[1]) / 2 - (heads[0][0] + heads[0][2]) / 2)
    bar_y = snap(mode["outline"][1] - EN_PULLDOWN_DEPTH - (heads[0][1] + heads[0][3]) / 2)
    d.place(bar, bar_x, bar_y, 3)
    vss_end, en_end = [grow(shift(head, bar_x, bar_y), 0.175) for head in heads]
    for end in (vss_end, en_end):
        d.stack((end[0] + 0.175, end[1], end[2] - 0.175, end[3]), "m1", "m4")
    pin = mode["en"]
    en_drop = d.box("m4", pin[0], en_end[1], pin[0] + 1.2, pin[3])
    d.stack((en_drop[0], pin[1], en_drop[2], pin[3]), "m2", "m4")
    d.box("m4", min(en_drop[0], en_end[0]), en_end[1], max(en_drop[2], en_end[2]), en_end[3])

    # DIVIDER SWITCH
    # The switch sits right of the mode driver. Its drain runs back to the nsw lane in metal 3 above the split's
    # vcas rail, and enb runs in metal 3 above the divider and in metal 4 above M1 to the mirror pull-down.
    switch_cell, switch = block_switch(layout, devices)
    box = switch["outline"]
    switch = place(d, switch_cell, switch, mode["outline"][2] + 3.0 - box[0], mode["outline"][1] - box[1])
    enb_y = (16.3, 16.8)
    nsw_y = (19.5, 20.3)
    lane = lanes["nsw"]
    to_lane(divider["nsw"], lane)
    drain = switch["nsw"]
    riser = (drain[2] - 2.6, drain[1], drain[2] - 0.6, nsw_y[1])
    d.box("m3", *riser)
    d.cuts("via2", (riser[0], drain[1], riser[2], drain[3]), 0.2, 0.45, 0.09)
    d.box("m3", lane[0], nsw_y[0], riser[2], nsw_y[1])
    d.box("m4", lane[0], divider["nsw"][1], lane[1], nsw_y[1])
    d.name("m3", "nsw", riser)
    d.cuts("via3", (lane[0], nsw_y[0], lane[1], nsw_y[1]), 0.2, 0.45, 0.1)

    enb = mode["enb"]
    gate = switch["gate"]
    d.box("m3", enb[0], enb[3] - 0.5, enb[2], enb_y[1])
    d.box("m3", gate[0], gate[1], gate[2], enb_y[1])
    bend = m1["outline"][2] + 3.0
    d.box("m3", bend, enb_y[0], gate[2], enb_y[1])
    pulldown = bias["enb"]
    d.box("m4", pulldown[0], enb_y[0], bend + 1.0, enb_y[1])
    d.cuts("via3", (bend, enb_y[0], bend + 1.0, enb_y[1]), 0.2, 0.45, 0.1)
    d.box("m4", pulldown[0], pulldown[1], pulldown[2], enb_y[1])

    # SUPPLIES
    # Both supplies are metal 5 straps. vss runs under the devices, over the bypass row and up the left
    # edge, and vdd runs between the devices and the bypass row and down the right edge to the decap.
    left = cm["bottom"][0]
    right = decaps[-1]["outline"][2]
    s1 = (left, band + 1.0, decaps[-1]["vss"][2], band + 4.0)
    s3 = (left, cb["bottom"][3] + 1.5, cb["bottom"][2], cb["bottom"][3] + 4.5)
    v2 = (left + 5.0, vdd_y[0], right, vdd_y[1] + 4.0)
    d.box("m5", *s1)
    d.box("m5", *s3)
    d.box("m5", left, s1[1], left + 3.0, s3[3])
    d.box("m5", *v2)
    d.label("m5", "vss", (left, s1[1], left + 3.0, s1[3]))
    d.label("m5", "vdd", (v2[2] - 3.0, v2[1], v2[2], v2[3]))

    def down_to(box, metal, strap):
        """Extend box in metal to the strap and stack up to metal 5 there."""
        d.box(metal, box[0], min(box[1], strap[1]), box[2], max(box[3], strap[3]))
        d.stack((box[0], strap[1], box[2], strap[3]), metal, "m5")

    # vss
    # M1's substrate ring drops to the strap over the second damper's vss end, so one stack serves both.
    ring = m1["substrate"]
    down_to((second_vss[2] - 3.0, s1[1], second_vss[2], ring[1] + 0.6), "m1", s1)
    plate = cm["bottom"]
    down_to((plate[0], s1[1], plate[0] + 3.0, plate[1]), "m3", s1)
    plate = cg3["bottom"]
    down_to((plate[2] - 3.0, plate[3], plate[2], s1[3]), "m3", s1)
    for section in decaps + [snubber]:
        down_to((section["vss"][0], section["vss"][1], section["vss"][2], s1[3]), "m3", s1)
    d.stack((damper_vss[0], max(damper_vss[1], s1[1]), damper_vss[2], min(damper_vss[3], s1[3])), "m1", "m5")
    plate = cb["bottom"]
    for x in (plate[0], (plate[0] + plate[2]) / 2, plate[2] - 3.0):
        down_to((x, plate[3], x + 3.0, s3[3]), "m3", s3)
    track = divider["vss"]
    lane = lanes["vss"]
    to_lane(track, lane)
    down_to((lane[0], s1[1], lane[1], track[3]), "m4", s1)
    rail = mode["vss"]
    down_to((rail[0], s1[1], rail[0] + 2.0, rail[3]), "m1", s1)

    # vdd
    for bar in vdd_bars:
        d.stack(bar, "m3", "m5")
    source = switch["vdd"]
    d.stack(source, "m2", "m5")
    d.box("m5", source[0], source[1], source[2], v2[3])
    rail = mode["vdd"]
    d.stack((rail[0], rail[1], rail[0] + 2.0, rail[3]), "m3", "m5")
    d.box("m5", rail[0], rail[1], rail[0] + 2.0, v2[3])
    bar = decaps[0]["top"]
    d.box("m4", bar[0], bar[1], right, bar[3])
    d.stack((right - 3.0, bar[1], right, bar[3]), "m4", "m5")
    d.box("m5", right - 3.0, bar[1], right, v2[3])

    # CURRENT-DENSITY SECTIONS
    # Each names where make em counts cuts or measures metal in the GDS, and which operating-point current
    # passes there; the counts and widths themselves are taken from the drawing.
    sections = []
    add = sections.append

    # src: M1's source stripes, the bus and its via rows, out to the src lane
    bus, stripe, diff = m1["src_bus"], m1["src_stripe"], m1["diff"]
    out = m1["src"]
    add(em_section("src", "src", "one inner source stripe, li to metal 1", grow(stripe, 0.05), ["mcon"],
                   share=2 / M1_FINGERS))
    add(em_section("src", "src", "one inner source stripe above the bus",
                   (stripe[0] - 0.05, bus[3] + 0.05, stripe[2] + 0.05, bus[3] + 0.25), ["m1"], "y",
                   share=2 / M1_FINGERS, net="src"))
    add(em_section("src", "src", "source stripes to the bus", (diff[0], bus[1], diff[2], bus[3]), ["via1"]))
    add(em_section("src", "src", "bus up to metal 4", bus, ["via2", "via3"], net="src"))
    add(em_section("src", "src", "bus past the last stripe", (diff[2] + 0.05, bus[1], diff[2] + 0.25, bus[3]),
                   ["m2", "m3", "m4"], "x", net="src"))
    edge = m1["outline"][2]
    add(em_section("src", "src", "metal 4 out of M1's rings", (edge, out[1], edge + 0.2, out[3]), ["m4"], "x",
                   net="src"))
    add(em_section("src", "src", "src lane", (src_lane[0] - 0.5, out[1] - 1.2, src_lane[2] + 0.5, out[1] - 1.0),
                   ["m4"], "y", net="src"))

    # x: M1's drain up the plate to the split's source bus
    drain_bus, plate, x_bus = m1["drain_bus"], m1["x"], split["x"]
    units = split["buses"]
    add(em_section("x", "input", "M1 drain stripes to the bus", (diff[0], drain_bus[1], diff[2], drain_bus[3]), ["via1"]))
    add(em_section("x", "input", "M1 drain bus to the plate", drain_bus, ["via2"]))
    y = m1["outline"][3] + 0.5
    add(em_section("x", "input", "plate between M1 and the split", (plate[0] - 0.5, y, plate[2] + 0.5, y + 0.2), ["m3"], "y"))
    add(em_section("x", "input", "plate to the split's bus", (plate[0], x_bus[1], plate[2], x_bus[3]), ["via2"]))
    for side, x, step in (("left", plate[0], -1), ("right", plate[2], 1)):
        beyond = [unit for unit in units if (unit[1][0] + unit[1][2]) / 2 * step > x * step]
        if beyond:
            box = (x + step * 0.5, x_bus[1], x + step * 0.7, x_bus[3])
            add(em_section("x", "input", f"split bus {side} of the plate", box, ["m2"], "x", share=len(beyond) / len(units)))

    # main units and stoppers to drain, steering units to vdd
    top_edge = split["outline"][3]
    for kind, unit, bus in units:
        path, current = ("drain", "main") if kind == "A" else ("steering", "steering")
        strip = next(strip for _, strip in split["drains"] if strip[0] >= unit[0] and strip[2] <= unit[2])
        add(em_section(path, current, "unit source stripes", (unit[0], x_bus[1], unit[2], x_bus[3]), ["via1"]))
        add(em_section(path, current, "unit drain stripes", (unit[0], bus[1], unit[2], bus[3]), ["via1"]))
        add(em_section(path, current, "unit drain bus to its strip", (strip[0], bus[1], strip[2], bus[3]), ["via2"]))
        add(em_section(path, current, "unit strip above the split",
                       (strip[0] - 0.3, top_edge + 0.3, strip[2] + 0.3, top_edge + 0.5), ["m3"], "y"))
    for pad in stopper_pads:
        add(em_section("drain", "main", "stopper head", grow(pad, 0.05), ["mcon", "via1", "via2"],
                       share=1 / STOPPERS_PER_MAIN))
    add(em_section("drain", "drain", "stopper row up to the drain pin", union(*drain_pads), ["via3"], net="drain"))
    for bar in vdd_bars:
        count = sum(1 for kind, strip in split["drains"] if kind == "B" and strip[0] >= bar[0] and strip[2] <= bar[2])
        add(em_section("steering", "steering", "vdd bar up to metal 5", bar, ["via3", "via4"], share=count, net="vdd"))

    # vdd strap and the divider switch's source
    add(em_section("vdd", "vdd", "vdd strap at its pin", (v2[2] - 3.2, v2[1], v2[2] - 3.0, v2[3]), ["m5"], "x",
                   net="vdd"))
    unit, source = switch["diff"], switch["source"]
    add(em_section("divider", "divider", "switch source stripes", (unit[0], source[1], unit[2], source[3]), ["via1"]))
    add(em_section("divider", "divider", "switch source bus", (unit[2] + 0.05, source[1], unit[2] + 0.25, source[3]),
                   ["m2"], "x", net="vdd"))
    add(em_section("divider", "divider", "switch source up to the vdd strap", switch["vdd"], ["via2", "via3", "via4"],
                   net="vdd"))

    # divider: switch drain, nsw lane, resistor string, vss lane
    nsw = switch["nsw"]
    lane = lanes["nsw"]
    add(em_section("divider", "divider", "switch drain stripes", (unit[0], nsw[1], unit[2], nsw[3]), ["via1"]))
    add(em_section("divider", "divider", "switch drain to metal 3", (riser[0], nsw[1], riser[2], nsw[3]), ["via2"]))
    add(em_section("divider", "divider", "nsw run in metal 3", (riser[0] - 1.2, nsw_y[0], riser[0] - 1.0, nsw_y[1]),
                   ["m3"], "x"))
    add(em_section("divider", "divider", "nsw run to its lane", (lane[0], nsw_y[0], lane[1], nsw_y[1]), ["via3"]))
    y = (divider["nsw"][3] + nsw_y[0]) / 2
    add(em_section("divider", "divider", "nsw lane", (lane[0] - 0.2, y, lane[1] + 0.2, y + 0.2), ["m4"], "y"))
    track = divider["nsw"]
    add(em_section("divider", "divider", "nsw lane to the divider", (lane[0], track[1], lane[1], track[3]),
                   ["via2", "via3"]))
    for window in divider["terminals"]:
        add(em_section("divider", "divider", "resistor terminal", window, ["via1"]))
    for head in divider["heads"]:
        add(em_section("divider", "divider", "resistor head", grow(head, 0.05), ["mcon"]))
    track, lane = divider["vss"], lanes["vss"]
    add(em_section("divider", "divider", "vss track", (track[2] - 0.6, track[1], track[2] - 0.4, track[3]), ["m2"], "x",
                   net="vss"))
    add(em_section("divider", "divider", "vss track to its lane", (lane[0], track[1], lane[1], track[3]),
                   ["via2", "via3"], net="vss"))
    add(em_section("divider", "divider", "vss lane to the strap", (lane[0], s1[1], lane[1], s1[3]), ["via4"], net="vss"))

    # bias: iref pin to the mirror, its source round the rings to the vss strap
    add(em_section("bias", "mirror", "iref pin to its strip", (iref_strip[0], cm["top"][1], iref_strip[2], cm["top"][3]),
                   ["via3"], net="iref"))
    add(em_section("bias", "mirror", "iref strip to the mirror", bias["iref"], ["via2"], net="iref"))
    unit = bias["mirror"]
    add(em_section("bias", "mirror", "mirror drain", (unit[0], bias["mirror_drain"][1], unit[2],
                                                      bias["mirror_drain"][3]), ["via1"], net="iref"))
    source = bias["mirror_source"]
    add(em_section("bias", "mirror", "mirror source", source, ["via1"], net="vss"))
    tie = bias["tie"]
    add(em_section("bias", "mirror", "mirror source bus to its ring", (tie[2] - 0.6, source[1], tie[2], source[3]),
                   ["via1"], net="vss"))
    x = (tie[2] + m1["substrate"][0]) / 2
    add(em_section("bias", "mirror", "ring to M1's ring", (x, middle - 0.6, x + 0.2, middle + 0.6), ["m1"], "x", net="vss"))
    add(em_section("bias", "mirror", "M1's ring down to the vss strap", (second_vss[2] - 3.0, s1[1], second_vss[2], s1[3]),
                   ["via1", "via2", "via3", "via4"], net="vss"))
    add(em_section("vss", "vss", "vss strap at its pin", (left + 3.0, s1[1], left + 3.2, s1[3]), ["m5"], "x", net="vss"))

    missing = [port for port in PORTS if port not in d.labelled]
    if missing:
        raise SystemExit(f"ports without a label: {' '.join(missing)}")
    # the generated cells that the trimmed copies replaced
    for cell in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.prune_cell(cell.cell_index(), -1)
    layout.write(out_gds)
    with open(os.path.splitext(out_gds)[0] + ".em.json", "w") as file:
        json.dump({"cell": "bairo_core", "sections": sections}, file, indent=1)


def generate(folder):
    """Run Magic's generators, one device a process."""
    os.makedirs(folder, exist_ok=True)
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    for line in device_list():
        with open(os.path.join(folder, line.split()[0] + ".log"), "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "layout/devices.tcl"],
                           env=dict(os.environ, DEVICE=line, DEVICE_FOLDER=folder), stdout=log, stderr=subprocess.STDOUT, check=True)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 600)


def report(gds, netlist):
    """Capacitance on src and x in the extracted netlist, and the p-well to deep n-well junctions as drawn."""
    totals = {"src": {}, "x": {}}
    with open(netlist) as text:
        lines = [line.split() for line in text]
    # the main units' drains are the unnamed nets that the stoppers join to drain
    stopper = resistor(STOPPER_WIDTH)
    mains = {next(net for net in words[1:3] if net != "drain") for words in lines
             if len(words) > 4 and words[4] == stopper and "drain" in words[1:3]}
    for words in lines:
        if not words or not words[0].startswith("C") or len(words) < 4:
            continue
        for net, other in ((words[1], words[2]), (words[2], words[1])):
            if net in totals:
                other = "main drains" if other in mains else other
                totals[net][other] = totals[net].get(other, 0.0) + float(words[3]) * 1e15
    print("| net | total (fF) | largest parts (fF) |\n|---|---|---|")
    for net, parts in totals.items():
        largest = sorted(parts.items(), key=lambda part: -part[1])[:4]
        print(f"| {net} | {sum(parts.values()):.1f} | " + ", ".join(f"{other} {value:.1f}" for other, value in largest) + " |")
    coupling = totals["x"].get("main drains", 0.0)
    print(f"\nx to the drains of the {len(mains)} main units: {coupling:.1f} fF, {coupling / max(len(mains), 1):.1f} fF each")

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("bairo_core")
    deep = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["dnwell"]))).merged()
    well = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    print("\n| p-well | size (um) | area (um2) | perimeter (um) | Magic overlap (fF) | kit junction at 0 V (fF) |")
    print("|---|---|---|---|---|---|")
    for polygon in sorted(deep.each(), key=lambda p: p.bbox().width()):
        inside = (db.Region(polygon) - well).merged()
        box = inside.bbox().to_dtype(layout.dbu)
        area, perimeter = inside.area() * layout.dbu ** 2, inside.perimeter() * layout.dbu
        name = "M1" if box.width() < 100 else "split"
        print(f"| {name} | {box.width():.2f} x {box.height():.2f} | {area:.1f} | {perimeter:.1f} | "
              f"{area * MAGIC_WELL_OVERLAP:.1f} | {area * KIT_WELL_AREA + perimeter * KIT_WELL_PERIMETER:.1f} |")
        if name == "M1":
            src_wiring = sum(totals["src"].values()) - area * MAGIC_WELL_OVERLAP
    # the src total of the design review adds make junction's m1_well_ff to this
    print(f"\nsrc without the overlap of M1's well: {src_wiring:.1f} fF")


def main():
    if sys.argv[1] == "devices":
        generate(sys.argv[2])
    elif sys.argv[1] == "png":
        picture(sys.argv[2], sys.argv[3])
    elif sys.argv[1] == "report":
        report(sys.argv[2], sys.argv[3])
    else:
        build(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
