import argparse
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "pad_diode.sp"

# name, the kit's device, the fixture's copy, which end is the pad, biases in V
KINDS = (
    ("pw2nd", "sky130_fd_pr__diode_pw2nd_11v0", "bairo_pw2nd_11v0", "cathode", (3, 1, 0.3, 0, -0.1, -0.3, -0.5)),
    ("pd2nw", "sky130_fd_pr__diode_pd2nw_11v0", "bairo_pd2nw_11v0", "anode", (-3, -1, 0, 0.3, 0.5, 0.6, 0.7)),
)


def device(kind, name, model, node, pad):
    if pad == "cathode":
        return f"x{kind}_{name} 0 {node} {model} area=50 perim=102"
    return f"x{kind}_{name} {node} 0 {model} area=50 perim=102"


def pair(kind, kit, copy, pad, index, source):
    return [source,
            f"v{kind}_kit{index} {kind}_{'sweep' if index == 0 else f'bias{index}'} {kind}_kit{index} 0",
            f"v{kind}_copy{index} {kind}_{'sweep' if index == 0 else f'bias{index}'} {kind}_copy{index} 0",
            device(kind, f"kit{index}", kit, f"{kind}_kit{index}", pad),
            device(kind, f"copy{index}", copy, f"{kind}_copy{index}", pad)]


def deck():
    lines = ["bairo pad diode",
             "* typed out by benches/pad_diode.py",
             ".include $ROOT/benches/fixture.spice", "",
             "* KIT DEVICES AND THE TWO-PART COPIES",
             "* The pw2nd diode runs from vssio to the pad, so the pad is its cathode,",
             "* and the pd2nw diode runs from the pad to vddio, so the pad is its anode.",
             "* Each pair is driven by one source through an ammeter a device. The",
             "* biases run from 3 V reverse to past each sidewall's forward-bias knee",
             "* (0.15 V for pw2nd, 0.5 V for pd2nw)."]
    for kind, kit, copy, pad, biases in KINDS:
        lines += ["", f"* {kind.upper()}"]
        lines += pair(kind, kit, copy, pad, 0, f"v{kind}_sweep {kind}_sweep 0 dc 0")
        for index, bias in enumerate(biases, 1):
            lines += pair(kind, kit, copy, pad, index, f"v{kind}_bias{index} {kind}_bias{index} 0 dc {bias} ac 1")
    lines += ["", "* LARGE SWING",
              "* 1 V peak at 1575.42 MHz from 50 ohm, so the pw2nd copy passes its",
              "* sidewall's forward-bias knee every period.",
              "vswing swing 0 sin(0 2 1575.42e6)", "rswing swing pad 50", "rload pad 0 50",
              "xswing 0 pad bairo_pw2nd_11v0 area=50 perim=102", "",
              ".control",
              "* A copy carries gmin twice, 3 pA more at 3 V reverse, so the difference",
              "* is taken over a floor of 10 nA.",
              "dc vpw2nd_sweep -0.75 3 0.01",
              "let pw2nd_error = maximum(abs(i(vpw2nd_kit0) - i(vpw2nd_copy0))/(abs(i(vpw2nd_kit0)) + 1e-8))",
              "dc vpd2nw_sweep -3 0.75 0.01",
              "let pd2nw_error = maximum(abs(i(vpd2nw_kit0) - i(vpd2nw_copy0))/(abs(i(vpd2nw_kit0)) + 1e-8))",
              "let current_error = max(dc1.pw2nd_error, pd2nw_error)", "print current_error", "",
              "ac lin 1 1575.42e6 1575.42e6"]
    count = sum(len(biases) for *_, biases in KINDS)
    lines += [f"let kit_c = vector({count})", f"let copy_c = vector({count})"]
    slot = 0
    for kind, *_, biases in KINDS:
        for index in range(1, len(biases) + 1):
            lines += [f"let kit_c[{slot}] = imag(i(v{kind}_kit{index}))",
                      f"let copy_c[{slot}] = imag(i(v{kind}_copy{index}))"]
            slot += 1
    lines += ["let capacitance_error = maximum(abs(kit_c - copy_c)/abs(kit_c))", "print capacitance_error", "",
              "tran 5p 10n 0 5p", "let swing_peak = maximum(abs(v(pad)))", "print swing_peak",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the pad_diode bench's deck")
    parser.add_argument("--check", action="store_true", help="exit 1 unless benches/pad_diode.sp is this deck")
    arguments = parser.parse_args()
    if arguments.check:
        if DECK.read_text() != deck():
            print(f"{DECK}: differs from benches/pad_diode.py", file=sys.stderr)
            sys.exit(1)
        return
    sys.stdout.write(deck())


if __name__ == "__main__":
    main()
