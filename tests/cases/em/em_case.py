import json
import sys
from pathlib import Path

import klayout.db as db

# 1 mA down a metal 2 wire 0.3 um wide (3.3 mA/um against 2.8) and up through one via 2 (1 mA against 0.48)
# into a metal 3 strap 4 um wide, which holds. The check must report the wire and the via.
LAYERS = {"m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "m3_label": (70, 5)}
CURRENT_MA = 1.0


def main(out_gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("em_case")

    def box(name, left, bottom, right, top_edge):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top_edge))

    # WIRE, VIA AND STRAP
    box("m2", 0.0, 0.0, 10.0, 0.3)
    box("m2", 10.0, -0.1, 10.5, 0.4)
    box("via2", 10.15, 0.05, 10.35, 0.25)
    box("m3", 10.0, -2.0, 20.0, 2.0)
    top.shapes(layout.layer(*LAYERS["m3_label"])).insert(db.DText("case", db.DTrans(18.0, 0.0)))
    layout.write(out_gds)

    def section(what, area, layers, flow=None):
        entry = {"path": "case", "what": what, "current_ma": CURRENT_MA, "box": area,
                 ("metals" if flow else "cuts"): layers, "net": "case"}
        if flow:
            entry["flow"] = flow
        return entry

    sections = [section("narrow wire", [5.0, -0.5, 5.2, 0.8], ["m2"], "x"),
                section("single via", [10.0, -0.1, 10.5, 0.4], ["via2"]),
                section("wide strap", [15.0, -2.0, 15.2, 2.0], ["m3"], "x")]
    Path(out_gds).with_suffix(".em.json").write_text(json.dumps({"cell": "em_case", "sections": sections}, indent=1))


if __name__ == "__main__":
    main(sys.argv[1])
