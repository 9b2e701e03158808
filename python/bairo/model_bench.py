import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from bairo import MeasurementError, model, model_fit, rf
from bairo.ngspice_data import parse_number, read_lines


# The kit's models need the same settings that signoff gives its own runs.
SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"environment variable {name} is not set (run through signoff)")
    return value


def write_deck(name, root, run_dir, header, netlist, parameters=""):
    """The bench deck with the corner's header, the netlist under test and any parameters above it."""
    source = root / "benches" / f"{name}.sp"
    lines = source.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{source}: deck is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{parameters}{body}\n")
    return deck


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasurementError(f"{deck.name}: ngspice failed ({first}), see {log}")


def pad_biases(run_dir):
    """Drain and src pad voltages of the amplifier in each mode, as the amplifier deck echoed them."""
    path = run_dir / "pad_bias.dat"
    biases = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in model.MODES or fields[0] in biases:
            raise MeasurementError(f"{path}:{line_number}: expected one 'MODE DRAIN_VOLTS SRC_VOLTS' line a mode")
        biases[fields[0]] = tuple(parse_number(field, path, line_number) for field in fields[1:])
    if set(biases) != set(model.MODES):
        raise MeasurementError(f"{path}: pad bias missing for {sorted(set(model.MODES) - set(biases))}")
    return biases


def transistor_s21(run_dir):
    return {mode: rf.s_db_at(rf.read_touchstone(run_dir / f"{mode}.s2p"), 1, 0) for mode in model.MODES}


def figures(parameters, transistor):
    rows = []
    for mode in model.MODES:
        s21 = float(rf.db20(model.s21(parameters, mode)))
        rows.append((f"model_{mode}_s21_db", s21))
        rows.append((f"transistor_{mode}_s21_db", transistor[mode]))
        rows.append((f"model_{mode}_nf_db", model.noise_figure_db(parameters, mode)))
        rows.append((f"model_{mode}_ip1db_dbm", model.input_p1db_dbm(parameters, mode)[0]))
        rows.append((f"{mode}_s21_error_db", abs(s21 - transistor[mode])))
        rows.append((f"{mode}_iip3_dbm", model.input_ip3_dbm(parameters, mode)[0]))
    return rows


def main():
    root = Path.cwd()
    run_dir = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    temperature = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddio = float(environment("SIGNOFF_VDDIO"))

    (run_dir / ".spiceinit").write_text(SPICEINIT)
    # The RF knee sweeps append line by line, so no earlier file may remain.
    for old in run_dir.glob("*.dat"):
        old.unlink()
    run_ngspice(write_deck("model_amplifier", root, run_dir, header, netlist))
    biases = pad_biases(run_dir)
    bias_parameters = "".join(f".param drain_{mode} = {drain:.6g}\n.param src_{mode} = {source:.6g}\n"
                              for mode, (drain, source) in biases.items())
    run_ngspice(write_deck("model_ports", root, run_dir, header, netlist, bias_parameters))

    parameters = model_fit.fit(run_dir, corner, temperature, vdd, vddio, biases)
    model.save(parameters, run_dir / "model_parameters.json")
    # Read back, so that every figure comes from the file that the records use.
    parameters = model.load(run_dir / "model_parameters.json")
    for name, value in figures(parameters, transistor_s21(run_dir)):
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
