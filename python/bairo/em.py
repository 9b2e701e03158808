import argparse
import json
import math
import re
import sys
from pathlib import Path

from bairo import MeasurementError

SOURCE = "SkyWater sky130_fd_sc_hd technology LEF, DCCURRENTDENSITY AVERAGE, Iavg_max at Tj 90 C"

# DC LIMITS
CUT_LIMITS = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}  # mA a cut
METAL_LIMITS = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17}  # mA/um
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}  # ohm/sq, same file

# GDS LAYERS
DRAWN = {"li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
         "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20)}
CAPM = (89, 44)
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
STACK = ["li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]

FIGURE = re.compile(r"^(hg|lg)_(\w+)_ma = (\S+)$")


# OPERATING POINT

def read_currents(folder, corners):
    """Largest current of each path over the corners and both gain modes, from the em bench's run logs.

    Returns {path: (mA, corner, mode)}; every corner must have printed every figure in both modes."""
    folder = Path(folder)
    found = {}
    names = None
    for corner in corners:
        log = folder / corner / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no operating point for corner {corner}")
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[(match.group(1), match.group(2))] = float(match.group(3))
                except ValueError:
                    raise MeasurementError(f"{log}: unreadable figure: {line.strip()}") from None
        paths = {path for _, path in figures}
        missing = [f"{mode}_{path}_ma" for path in paths for mode in ("hg", "lg") if (mode, path) not in figures]
        if not figures or missing:
            raise MeasurementError(f"{log}: operating point incomplete ({' '.join(missing) or 'no figures'})")
        if names is not None and paths != names:
            raise MeasurementError(f"{log}: figures differ from the other corners'")
        names = paths
        for (mode, path), value in figures.items():
            if math.isnan(value):
                raise MeasurementError(f"{log}: {mode}_{path}_ma is not a number")
            value = abs(value)
            if path not in found or value > found[path][0]:
                found[path] = (value, corner, mode)
    return found


# DRAWN GEOMETRY

class Drawn:
    """A flat GDS cell with its nets traced from metal 1 to metal 5 and named by the labels of its top cell."""

    def __init__(self, gds, top):
        import klayout.db as db

        self.db = db
        if not Path(gds).is_file():
            raise MeasurementError(f"{gds}: file is missing")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        cell = self.layout.cell(top)
        if cell is None:
            raise MeasurementError(f"{gds}: no cell {top}")
        cell.flatten(True)
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, cell, []))
        self.regions = {name: self.l2n.make_layer(self.layout.layer(*DRAWN[name]), name) for name in STACK}
        # A via 3 on a MIM top plate joins the plate to metal 4, not metal 3 to metal 4.
        plate = self.l2n.make_layer(self.layout.layer(*CAPM), "capm")
        on_plate = self.regions["via3"] & plate
        self.regions["via3"] = self.regions["via3"] - plate
        self.l2n.register(on_plate, "via3_on_capm")
        self.l2n.register(self.regions["via3"], "via3_on_m3")
        for name in STACK:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.connect(plate)
        self.l2n.connect(plate, on_plate)
        self.l2n.connect(on_plate, self.regions["m4"])
        for metal, number in TEXT.items():
            label = self.l2n.make_text_layer(self.layout.layer(*number), metal + "_label")
            self.l2n.connect(self.regions[metal], label)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top)
        self.nets = {}
        self.cache = {}

    def shapes(self, layer, net=None):
        if (layer, net) in self.cache:
            return self.cache[(layer, net)]
        if net is None:
            found = self.regions[layer].merged().flatten()
        else:
            if net not in self.nets:
                named = [n for n in self.circuit.each_net() if net in n.name.split(",")] if self.circuit else []
                if len(named) != 1:
                    raise MeasurementError(f"net {net}: {len(named)} nets carry that label")
                self.nets[net] = named[0]
            found = self.l2n.shapes_of_net(self.nets[net], self.regions[layer], True).merged()
        self.cache[(layer, net)] = found
        return found

    def box(self, box):
        return self.db.Region(self.db.DBox(*box).to_itype(self.dbu))

    def cuts(self, layer, box, net=None):
        """Cuts of layer that lie wholly inside box."""
        return self.shapes(layer, net).inside(self.box(box)).count()

    def widths(self, layer, box, flow, net=None):
        """Width of each piece of metal that crosses box along flow ('x' or 'y'), in um."""
        window = self.box(box).bbox()
        length = window.width() if flow == "x" else window.height()
        found = []
        for piece in (self.shapes(layer, net) & self.box(box)).each():
            extent = piece.bbox()
            if (extent.width() if flow == "x" else extent.height()) == length:
                found.append(piece.area() / length * self.dbu)
        return found


# SECTIONS

def judge(drawn, section, current):
    """Rows (layer, current, limit, ratio, detail) of one section carrying current mA.

    A cut section shares its current evenly among its cuts. A metal section splits it between its layers by their
    conductance across the section, width over sheet resistance."""
    net = section.get("net")
    rows = []
    if "cuts" in section:
        for layer in section["cuts"]:
            count = drawn.cuts(layer, section["box"], net)
            if count == 0:
                raise MeasurementError(f"{section['path']}, {section['what']}: no {layer} inside the section")
            each = current / count
            cuts = "1 cut" if count == 1 else f"{count} cuts"
            rows.append((layer, current, CUT_LIMITS[layer], each / CUT_LIMITS[layer], f"{cuts}, {each:.3f} mA a cut"))
        return rows
    widths = {layer: sum(drawn.widths(layer, section["box"], section["flow"], net)) for layer in section["metals"]}
    conductance = sum(width / SHEET[layer] for layer, width in widths.items())
    if conductance == 0:
        raise MeasurementError(f"{section['path']}, {section['what']}: no metal crosses the section")
    for layer, width in widths.items():
        if width == 0:
            continue
        share = current * width / SHEET[layer] / conductance
        density = share / width
        rows.append((layer, share, METAL_LIMITS[layer], density / METAL_LIMITS[layer],
                     f"{width:.2f} um, {density:.2f} mA/um"))
    return rows


def section_current(section, currents):
    if "current_ma" in section:
        return float(section["current_ma"]), "given"
    key = section["current"]
    if key not in currents:
        raise MeasurementError(f"{section['path']}, {section['what']}: no operating-point current '{key}'")
    value, corner, mode = currents[key]
    return value * section.get("share", 1.0), f"{corner} {mode}"


def check(gds, sections_file, currents):
    """Every section of one drawn cell: rows of (path, what, layer, mA, limit, ratio, detail, where)."""
    path = Path(sections_file)
    if not path.is_file():
        raise MeasurementError(f"{sections_file}: file is missing")
    described = json.loads(path.read_text())
    if not described.get("sections"):
        raise MeasurementError(f"{sections_file}: no sections")
    drawn = Drawn(gds, described["cell"])
    rows = []
    for section in described["sections"]:
        current, where = section_current(section, currents)
        for layer, share, limit, ratio, detail in judge(drawn, section, current):
            rows.append((section["path"], section["what"], layer, share, limit, ratio, detail, where))
    return described["cell"], rows


def worst(rows):
    """The row of largest ratio for each path and layer, paths in the order they first appear."""
    kept, order = {}, {}
    for row in rows:
        order.setdefault(row[0], len(order))
        key = (row[0], row[2])
        if key not in kept or row[5] > kept[key][5]:
            kept[key] = row
    return sorted(kept.values(), key=lambda row: order[row[0]])


def table(cell, rows, every=False):
    lines = [f"{cell}", "", "| path | layer or cut | section | current (mA) | limit | ratio | measured | current from |",
             "|---|---|---|---|---|---|---|---|"]
    for path, what, layer, current, limit, ratio, detail, where in (rows if every else worst(rows)):
        unit = "mA a cut" if layer in CUT_LIMITS else "mA/um"
        flag = " over" if ratio > 1 else ""
        lines.append(f"| {path} | {layer} | {what} | {current:.3f} | {limit:g} {unit} | {ratio:.2f}{flag} | {detail} | {where} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bairo.em",
        description="Current density of the drawn stack and supply paths against the kit's DC limits, "
                    "after the check has caught its made-up case.")
    parser.add_argument("--case", nargs=2, metavar=("GDS", "SECTIONS"), required=True,
                        help="a cell with at least one section over its limit")
    parser.add_argument("--cell", nargs=2, metavar=("GDS", "SECTIONS"), action="append", default=[],
                        help="a drawn cell whose sections must all hold")
    parser.add_argument("--op", help="folder of the em bench's runs, one folder a corner")
    parser.add_argument("--corners", default="tt,slow_cold,slow_hot,fast_cold")
    parser.add_argument("--every", action="store_true", help="print every section, not the worst of each path")
    arguments = parser.parse_args(argv)

    try:
        _, caught = check(*arguments.case, {})
        over = [row for row in caught if row[5] > 1]
        if not over:
            raise MeasurementError(f"the check found nothing over its limit on its case {arguments.case[0]}, "
                                   "so its silence counts for nothing")
        first = max(over, key=lambda row: row[5])
        print(f"case: {len(over)} sections over the limit, as there must be "
              f"(worst {first[2]} of {first[0]}, ratio {first[5]:.2f})")
        currents = {}
        if arguments.cell:
            if not arguments.op:
                raise MeasurementError("no operating point given (--op)")
            currents = read_currents(arguments.op, arguments.corners.split(","))
            print("\nlargest current of each path over " + ", ".join(arguments.corners.split(",")) + ", both gain modes:")
            for name, (value, corner, mode) in currents.items():
                print(f"  {name}: {value:.3f} mA ({corner}, {mode})")
        failed = 0
        for gds, sections in arguments.cell:
            cell, rows = check(gds, sections, currents)
            print("\n" + table(cell, rows, arguments.every))
            over = [row for row in rows if row[5] > 1]
            print(f"\n{cell}: {len(rows)} measurements, worst ratio {max(row[5] for row in rows):.2f}, {len(over)} over")
            failed += len(over)
        print(f"\nlimits: {SOURCE}")
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"bairo.em: error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
