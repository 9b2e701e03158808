import sys

import klayout.db as db

# A 0.5 um x 0.15 um nfet whose gate runs into 2.5 um x 200 um of local
# interconnect and reaches no diffusion: about 1,000 times Magic's limit for
# local interconnect, so the antenna check must report it.
LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "nsdm": (93, 44),
          "npc": (95, 20), "pwell_label": (64, 59)}


def main(out_gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("antenna_case")

    def box(name, left, bottom, right, top_edge):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top_edge))

    # DEVICE
    box("diff", 0.0, 0.0, 0.5, 0.5)
    box("nsdm", -0.125, -0.125, 0.625, 0.625)
    box("poly", 0.175, -0.13, 0.325, 0.8)

    # GATE CONTACT AND ANTENNA
    box("poly", 0.085, 0.8, 0.415, 1.13)
    box("licon", 0.165, 0.88, 0.335, 1.05)
    box("npc", 0.065, 0.78, 0.435, 1.15)
    box("li", 0.085, 0.8, 2.585, 200.8)
    layout.write(out_gds)


if __name__ == "__main__":
    main(sys.argv[1])
