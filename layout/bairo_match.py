import os
import re
import subprocess
import sys

import klayout.db as db

from bairo_core import MIM_LARGEST, Drawing, extent, grow, layer_boxes, picture, resistor, shift, snap, union

SCHEMATIC = "spice/bairo_match.spice"
PORTS = ["drain", "rfout", "rfgnd"]
RESISTOR_SPACE = 1.24  # rpm spacing of 0.84 plus the 0.2 um that rpm reaches past the poly
PLATE_CLEARANCE = 1.5  # either side of the load, in the gap between the plates
RETURN_GAP = 1.0  # between C2's plate and the heads of its return bars
BAND = 3.0  # width of the rfgnd strap and of the drain strap outside C1
RING_MARGIN = 1.5


# SCHEMATIC

def read_schematic(path=SCHEMATIC):
    """The match's devices from its subcircuit: C1, C2, C2's return bars and the output load."""
    lines, inside = [], False
    with open(path) as text:
        for raw in text:
            line = re.split(r"\s[$;]", raw.strip())[0]
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "bairo_match":
            inside = True
            if words[2:] != PORTS:
                raise SystemExit(f"{path}: ports {' '.join(words[2:])}, the layout draws {' '.join(PORTS)}")
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            values = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append({"name": words[0], "nets": plain[:-1], "model": plain[-1],
                            "w": float(values["w"]), "l": float(values["l"])})

    capacitors = [d for d in devices if d["model"] == "sky130_fd_pr__cap_mim_m3_1"]
    resistors = [d for d in devices if d["model"] == "sky130_fd_pr__res_high_po"]
    if len(capacitors) + len(resistors) != len(devices):
        raise SystemExit(f"{path}: only cap_mim_m3_1 and res_high_po are drawn")
    # A MIM's top plate is its first net. The floor plan puts C1's top plate on the drain and C2's on rfout.
    c1 = [c for c in capacitors if c["nets"] == ["drain", "rfout"]]
    c2 = [c for c in capacitors if c["nets"][0] == "rfout" and c["nets"][1] not in PORTS]
    if len(c1) != 1 or len(c2) != 1 or len(capacitors) != 2:
        raise SystemExit(f"{path}: expected C1 from the drain (top) to rfout and C2 from rfout (top) to an inner node")
    c1, c2 = c1[0], c2[0]
    inner = c2["nets"][1]
    bars = [r for r in resistors if sorted(r["nets"][:2]) == sorted([inner, "rfgnd"])]
    loads = [r for r in resistors if sorted(r["nets"][:2]) == ["rfgnd", "rfout"]]
    if not bars or len(loads) != 1 or len(bars) + 1 != len(resistors):
        raise SystemExit(f"{path}: expected bars from {inner} to rfgnd and one load from rfout to rfgnd")
    if len({(b["w"], b["l"]) for b in bars}) != 1:
        raise SystemExit(f"{path}: the return bars differ in size")
    if any(r["nets"][2:] != ["rfgnd"] for r in resistors):
        raise SystemExit(f"{path}: every resistor body goes to rfgnd, the substrate ring's net")
    for c in (c1, c2):
        if max(c["w"], c["l"]) > MIM_LARGEST:
            raise SystemExit(f"{path}: {c['name']} is larger than the kit's largest MIM unit")
    return {"c1": c1, "c2": c2, "bars": bars, "load": loads[0]}


def device_list(match):
    """Lines for layout/devices.tcl."""
    bar, load = match["bars"][0], match["load"]
    lines = [f"{key} sky130_fd_pr__cap_mim_m3_1 w {match[key]['w']:.2f} l {match[key]['l']:.2f} nx 1 ny 1"
             for key in ("c1", "c2")]
    lines.append(f"bar {resistor(bar['w'])} l {bar['l']} guard 0")
    lines.append(f"load {resistor(load['w'])} l {load['l']} guard 0")
    return lines


# LAYOUT

def build(devices_folder, out_gds):
    match = read_schematic()
    layout = db.Layout()
    layout.dbu = 0.001
    devices = {}
    for line in device_list(match):
        name = line.split()[0]
        source = db.Layout()
        source.read(os.path.join(devices_folder, name + ".gds"))
        devices[name] = layout.create_cell("match_" + name)
        devices[name].copy_tree(source.cell(name))
    top = layout.create_cell("bairo_match")
    d = Drawing(layout, top)

    # CAPACITORS
    # A bottom plate has about five times its top plate's capacitance to the substrate, so C1's is on rfout
    # rather than on the drain's tank, and C2's is on the return side behind the bars. Each generated unit has
    # its bottom plate in metal 3, brought up to a metal 4 strip on its east side: C1's strip faces C2's top
    # plate across the gap, and C2's faces away from it.
    load = devices["load"]
    load_pads = sorted(layer_boxes(layout, load, "m1"), key=lambda b: b[1])
    load_poly = extent(layout, load, "poly")
    gap = (load_poly[2] - load_poly[0]) + 2 * PLATE_CLEARANCE + 1.0

    c1_plate = extent(layout, devices["c1"], "m3")
    c1_strip, c1_top = sorted(layer_boxes(layout, devices["c1"], "m4"), key=lambda b: b[2] - b[0])
    c1_x, c1_y = snap(-c1_plate[2]), snap(-c1_plate[1])
    d.place(devices["c1"], c1_x, c1_y)
    c1_plate, c1_top, c1_strip = (shift(box, c1_x, c1_y) for box in (c1_plate, c1_top, c1_strip))

    c2_plate = extent(layout, devices["c2"], "m3")
    c2_top = max(layer_boxes(layout, devices["c2"], "m4"), key=lambda b: b[2] - b[0])
    c2_x, c2_y = snap(gap - c2_plate[0]), snap(-c2_plate[1])
    d.place(devices["c2"], c2_x, c2_y)
    c2_plate, c2_top = shift(c2_plate, c2_x, c2_y), shift(c2_top, c2_x, c2_y)

    # LOAD
    # Upright in the gap between the plates, its upper head under the rfout bridge and its lower head level
    # with the return bars' lower heads.
    bar = devices["bar"]
    bar_pads = sorted(layer_boxes(layout, bar, "m1"), key=lambda b: b[1])
    bar_poly = extent(layout, bar, "poly")
    bar_y = snap(-RETURN_GAP - bar_pads[1][3])
    load_x = snap((c1_plate[2] + c2_plate[0]) / 2 - (load_poly[0] + load_poly[2]) / 2)
    load_y = snap(min(bar_y + bar_pads[0][1] - load_pads[0][1], c1_top[3] - 1.0 - load_pads[1][3]))
    d.place(load, load_x, load_y)
    load_low, load_high = shift(load_pads[0], load_x, load_y), shift(load_pads[1], load_x, load_y)
    d.stack(load_high, "m1", "m4")

    # rfout bridge from C1's bottom plate, in metal 3 and metal 4, over the load's upper head to C2's top plate
    right_of_load = load_x + load_poly[2]
    bridge = (c1_strip[0], c1_top[1], c2_top[0] + 2.0, c1_top[3])
    d.box("m4", *bridge)
    d.box("m3", c1_plate[2] - 1.0, bridge[1], load_high[2], bridge[3])
    d.cuts("via3", (c1_plate[2] + 0.3, bridge[1], load_high[0] - 0.3, bridge[3]), 0.2, 0.45, 0.1)

    # C2 RETURN
    # The bars stand in one row under C2, upper heads on C2's plate in metal 3 and lower heads on the rfgnd strap.
    pitch = (bar_poly[2] - bar_poly[0]) + RESISTOR_SPACE
    count = len(match["bars"])
    row = count * pitch - RESISTOR_SPACE
    centre = (c2_top[0] + c2_top[2]) / 2
    left = max(centre - row / 2, right_of_load + RESISTOR_SPACE)
    lows, highs = [], []
    for k in range(count):
        x = snap(left + k * pitch - bar_poly[0])
        d.place(bar, x, bar_y)
        low, high = shift(bar_pads[0], x, bar_y), shift(bar_pads[1], x, bar_y)
        d.stack(high, "m1", "m3")
        lows.append(low)
        highs.append(high)
    heads = union(*highs)
    d.box("m3", heads[0], heads[1], heads[2], c2_plate[1] + 1.0)

    # RFGND STRAP AND SUBSTRATE RING
    content = union(c1_plate, c2_plate, bridge, load_low, *lows)
    ring = grow(content, RING_MARGIN + 0.6)
    ring = (ring[0], ring[1] - BAND, ring[2], ring[3])
    d.tap_ring(ring, 0.6, "p")
    strap = (ring[0] + 0.6, ring[1] + 0.6, ring[2] - 0.6, ring[1] + 0.6 + BAND)
    d.stack(strap, "m1", "m4")
    d.box("m1", ring[0], ring[1], ring[2], strap[3])
    for head in lows + [load_low]:
        d.box("m1", head[0], strap[1], head[2], head[3])
    d.label("m4", "rfgnd", strap)

    # drain strap from the west edge onto C1's top plate
    drain = (ring[0] - 1.0, c1_top[1], c1_top[0] + 2.0, c1_top[3])
    d.box("m4", *drain)
    d.label("m4", "drain", (drain[0], drain[1], ring[0] + 0.6, drain[3]))

    # rfout out through the north edge
    rfout = (bridge[0], bridge[1], bridge[2], ring[3] + 1.0)
    d.box("m4", *rfout)
    d.label("m4", "rfout", (rfout[0], ring[3] - 0.6, rfout[2], rfout[3]))

    missing = [port for port in PORTS if port not in d.labelled]
    if missing:
        raise SystemExit(f"ports without a label: {' '.join(missing)}")
    for cell in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.prune_cell(cell.cell_index(), -1)
    os.makedirs(os.path.dirname(out_gds) or ".", exist_ok=True)
    layout.write(out_gds)


def generate(folder):
    """Run Magic's generators, one device a process."""
    os.makedirs(folder, exist_ok=True)
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    for line in device_list(read_schematic()):
        with open(os.path.join(folder, line.split()[0] + ".log"), "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "layout/devices.tcl"],
                           env=dict(os.environ, DEVICE=line, DEVICE_FOLDER=folder), stdout=log, stderr=subprocess.STDOUT, check=True)


def report(netlist):
    """Wiring capacitance of the extracted match, net by net."""
    parts = {}
    with open(netlist) as text:
        for words in (line.split() for line in text):
            if len(words) >= 4 and words[0].startswith("C"):
                pair = tuple(sorted(words[1:3]))
                parts[pair] = parts.get(pair, 0.0) + float(words[3]) * 1e15
    print("| between | capacitance (fF) |\n|---|---|")
    for pair, value in sorted(parts.items(), key=lambda part: -part[1]):
        print(f"| {pair[0]} and {pair[1]} | {value:.2f} |")


def main():
    if sys.argv[1] == "devices":
        generate(sys.argv[2])
    elif sys.argv[1] == "png":
        picture(sys.argv[2], sys.argv[3])
    elif sys.argv[1] == "report":
        report(sys.argv[2])
    else:
        build(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
