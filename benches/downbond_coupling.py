import argparse
import math
import sys
from pathlib import Path

BEGIN = "* BEGIN COUPLING, typed out by benches/downbond_coupling.py"
END = "* END COUPLING"

# Each bond is (inductor, position along its side in mm, wire length in mm,
# inductance expression, lead_first). Lead pitch 0.5 mm; the two rfgnd
# bonds and the down-bonds sit 0.1 mm apart. lead_first tells which end of
# the wire the inductor's first node is on, which signs its K lines.
SIDES = {
    # leads 1 to 4: rfin alone on lead 2
    "input": [
        ("lrfin", 0.5, 1.0, "1n*bond_scale", True),
    ],
    # leads 5 to 8
    "control": [
        ("liref", 0.0, 1.0, "1n*bond_scale", True),
        ("lgain", 0.5, 1.0, "1n*bond_scale", True),
        ("len", 1.0, 1.0, "1n*bond_scale", True),
    ],
    # leads 9 to 12: two rfgnd bonds on lead 9, lead 11 unbonded
    "output": [
        ("lrfgnd1", -0.05, 1.0, "1n*bond_scale", True),
        ("lrfgnd2", 0.05, 1.0, "1n*bond_scale", True),
        ("lrfout", 0.5, 1.0, "1n*bond_scale", True),
        ("ldrain", 1.5, 1.0, "1n*bond_scale", True),
    ],
    # leads 13 to 16: vdd on 13 and 14, src on 16 beside rfin's corner
    "supply": [
        ("lvdd1", 0.0, 1.0, "1n*bond_scale", True),
        ("lvdd2", 0.5, 1.0, "1n*bond_scale", True),
        ("lls", 1.5, 1.0, "ls*ls_scale + 1n*bond_scale", False),
    ],
    # eight down-bonds to the paddle
    "paddle": [(f"lvss{index}", 0.1 * (index - 1), 0.5, "0.5n*bond_scale", True) for index in range(1, 9)],
}


# parallel straight filaments of equal length (F. W. Grover, Inductance
# Calculations, chapter on parallel straight filaments of equal length),
# nH for lengths in mm
def mutual_nh(length, distance):
    ratio = length / distance
    return 0.2 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


FUNCTION = (".func bond_mutual(length, distance) {0.2n*length*(log(length/distance + sqrt(1 + (length/distance)**2))"
            " - sqrt(1 + (distance/length)**2) + distance/length)}")


def pairs():
    """Every pair of bonds on one side, with the side's name."""
    for side, bonds in SIDES.items():
        for first_index, first in enumerate(bonds):
            for second in bonds[first_index + 1:]:
                yield side, first, second


def coupling_lines():
    lines = []
    for _, first, second in pairs():
        name_a, position_a, length_a, inductance_a, lead_first_a = first
        name_b, position_b, length_b, inductance_b, lead_first_b = second
        if length_a != length_b:
            raise ValueError(f"{name_a} and {name_b}: the formula is for equal lengths")
        distance = abs(position_b - position_a)
        # Currents into the die in both wires aid. ngspice signs K by each
        # inductor's first node, so a wire written pad to lead flips the sign.
        sign = "" if lead_first_a == lead_first_b else "-"
        lines.append(f"k{name_a[1:]}_{name_b[1:]} {name_a} {name_b} "
                     f"{{{sign}bond_mutual({length_a:g}*bond_scale, {distance:g})"
                     f"/sqrt(({inductance_a})*({inductance_b}))}}")
    return lines


def block():
    return "\n".join([BEGIN, *coupling_lines(), END])


def fixture_block(path, text):
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path}: no coupling block")
    start = text.index(BEGIN)
    return text[start:text.index(END, start) + len(END)]


def main():
    parser = argparse.ArgumentParser(description="K lines of the fixture's bond wires")
    parser.add_argument("--check", metavar="FIXTURE", help="exit 1 unless FIXTURE holds exactly these lines")
    parser.add_argument("--table", action="store_true", help="print each pair's mutual inductance at nominal length")
    arguments = parser.parse_args()
    if arguments.table:
        for side, (name_a, position_a, length, _, _), (name_b, position_b, _, _, _) in pairs():
            print(f"{side} {name_a} {name_b} {mutual_nh(length, abs(position_b - position_a)):.4f} nH")
        return
    if arguments.check:
        text = Path(arguments.check).read_text()
        if FUNCTION not in text.splitlines() or fixture_block(arguments.check, text) != block():
            print(f"{arguments.check}: coupling block differs from benches/downbond_coupling.py", file=sys.stderr)
            sys.exit(1)
        return
    print(FUNCTION)
    print(block())


if __name__ == "__main__":
    main()
