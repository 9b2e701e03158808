import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bairo import F0_HZ, MeasurementError, model, spectrum
from bairo.convergence import read_figures
from bairo.ngspice_data import read_number_rows, read_steps

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
BLOCKERS_HZ = (0.9e9, 1.71e9, 1.85e9, 2.44e9)
SWEEP_START_DBM = -40.0
SWEEP_STOP_DBM = 10.0
COARSE_DB = 1.0
FINE_DB = 0.1  # across the last coarse step, where the 1 dB point lies
DESENSE_DB = 1.0
SPACING_HZ = 1e6

# Two levels a tone, the record at the upper one. At -40 dBm the high-gain
# IM3 already rises 3.2 dB a dB on the model, so high gain is taken 5 dB lower.
IIP3_LEVELS_DBM = {"hg": (-50.0, -45.0), "lg": (-45.0, -40.0)}
SLOPE_TOLERANCE = 0.1

MOVE_LIMIT_DB = 0.1
TRANSISTOR_VARIANTS = ("trap", "gear", "half", "tight")  # as in records-transistor
TRANSISTOR_MODE = "lg"
PLOT_DROP_DB = 3.0
PLOT_STEP_DB = 0.5


# MODEL RECORDS

@dataclass
class Desense:
    gain_db: float = None         # wanted gain with the blocker at the start of the sweep
    point_dbm: float = None       # blocker at 1 dB desense, interpolated
    top_dbm: float = None         # last blocker level that settled
    unsettled_dbm: float = None   # level at which the harmonic balance gave up
    levels: list = field(default_factory=list)
    gains: list = field(default_factory=list)

    def text(self):
        if self.point_dbm is not None:
            return f"{self.point_dbm:.2f}"
        if self.unsettled_dbm is not None:
            return f"did not settle at {self.unsettled_dbm:+.1f} dBm"
        return f"not reached by {self.top_dbm:+.0f} dBm"


def settled_gain(parameters, mode, blocker_hz, level_dbm, signal_dbm):
    """Wanted gain at one blocker level, or None where the harmonic balance does not settle."""
    try:
        return float(model.desense_curve(parameters, mode, blocker_hz, [level_dbm], signal_dbm)[0])
    except MeasurementError as error:
        if "did not settle" not in str(error):
            raise
        return None


def desense_record(parameters, mode, blocker_hz, signal_dbm=-60.0, start_dbm=SWEEP_START_DBM,
                   stop_dbm=SWEEP_STOP_DBM, drop_db=DESENSE_DB):
    """Blocker sweep in coarse steps until the gain falls `drop_db`, then fine steps across the last one."""
    record = Desense()
    coarse = np.arange(start_dbm, stop_dbm + COARSE_DB / 2, COARSE_DB)
    for level in coarse:
        gain = settled_gain(parameters, mode, blocker_hz, level, signal_dbm)
        if gain is None:
            record.unsettled_dbm = float(level)
            break
        record.levels.append(float(level))
        record.gains.append(gain)
        record.top_dbm = float(level)
        if gain <= record.gains[0] - drop_db:
            break
    if not record.gains:
        return record
    record.gain_db = record.gains[0]
    if record.unsettled_dbm is not None or record.gains[-1] > record.gains[0] - drop_db:
        return record

    low, high = record.levels[-2], record.levels[-1]
    levels, gains = record.levels[:-1], record.gains[:-1]
    for level in np.arange(low + FINE_DB, high - FINE_DB / 2, FINE_DB):
        gain = settled_gain(parameters, mode, blocker_hz, level, signal_dbm)
        if gain is None:
            record.unsettled_dbm = float(level)
            return record
        levels.append(float(level))
        gains.append(gain)
    record.levels = levels + [high]
    record.gains = gains + [record.gains[-1]]
    record.point_dbm = spectrum.drop_point(record.levels, record.gains, drop_db)
    return record


def third_order_dbm(parameters, mode, level_dbm, spacing_hz=SPACING_HZ):
    """Load power of 2 f1 - f2 for two tones of `level_dbm` each, spaced about f0."""
    tones = model.Tones(parameters, mode, F0_HZ - spacing_hz / 2, F0_HZ + spacing_hz / 2)
    emf = model.dbm_to_emf(level_dbm)
    return float(model.load_power_dbm(2 * tones.solve(emf, emf)[2, -1]))


@dataclass
class Intercept:
    levels_dbm: tuple
    iip3_dbm: tuple = None    # at each level
    slope: float = None       # of the IM3 output power between the levels
    failure: str = None

    def slope_holds(self):
        return self.slope is not None and abs(self.slope - 3) <= SLOPE_TOLERANCE


def intercept_record(parameters, mode, levels_dbm, spacing_hz=SPACING_HZ):
    record = Intercept(tuple(levels_dbm))
    try:
        record.iip3_dbm = tuple(float(model.input_ip3_dbm(parameters, mode, level, spacing_hz)[0])
                                for level in levels_dbm)
        low, high = (third_order_dbm(parameters, mode, level, spacing_hz) for level in levels_dbm)
    except MeasurementError as error:
        if "did not settle" not in str(error):
            raise
        record.failure = "did not settle"
        return record
    record.slope = (high - low) / (levels_dbm[1] - levels_dbm[0])
    return record


def corner_parameters(run_dir):
    """Parameter files of every corner of a model run, by corner name, in the configuration's order."""
    paths = Path(run_dir).glob("spec/model/*/model_parameters.json")
    paths = sorted(paths, key=lambda path: (CORNERS.index(path.parent.name) if path.parent.name in CORNERS
                                            else len(CORNERS), path.parent.name))
    if not paths:
        raise MeasurementError(f"{run_dir}: no spec/model/CORNER/model_parameters.json")
    return {path.parent.name: model.load(path) for path in paths}


def model_records(run_dir):
    results = {}
    for corner, parameters in corner_parameters(run_dir).items():
        for mode in model.MODES:
            intercept = intercept_record(parameters, mode, IIP3_LEVELS_DBM[mode])
            desense = {blocker: desense_record(parameters, mode, blocker) for blocker in BLOCKERS_HZ}
            results[corner, mode] = (intercept, desense)
    return results


# TABLES

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def rst_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines)


def intercept_rows(results):
    rows = []
    for (corner, mode), (intercept, _) in results.items():
        low, high = intercept.levels_dbm
        if intercept.failure:
            rows.append([corner, mode, f"{high:.0f}", intercept.failure, "", "", ""])
            continue
        rows.append([corner, mode, f"{high:.0f}", f"{intercept.iip3_dbm[1]:.2f}", f"{intercept.iip3_dbm[0]:.2f}",
                     f"{intercept.slope:.3f}", "yes" if intercept.slope_holds() else "no"])
    return rows


INTERCEPT_HEADER = ["corner", "mode", "level a tone (dBm)", "IIP3 (dBm)", "IIP3 5 dB lower (dBm)",
                    "IM3 slope (dB/dB)", "slope within 3 +- 0.1"]


def desense_rows(results):
    rows = []
    for (corner, mode), (_, desense) in results.items():
        reference = next((record.gain_db for record in desense.values() if record.gain_db is not None), None)
        rows.append([corner, mode, "" if reference is None else f"{reference:.2f}"]
                    + [desense[blocker].text() for blocker in BLOCKERS_HZ])
    return rows


DESENSE_HEADER = ["corner", "mode", "gain (dB)"] + [f"{blocker / 1e9:g} GHz (dBm)" for blocker in BLOCKERS_HZ]


def worst_rows(results):
    """Lowest 1 dB desense blocker over the corners, per mode and blocker."""
    rows = []
    for mode in model.MODES:
        for blocker in BLOCKERS_HZ:
            points = [(desense[blocker].point_dbm, corner) for (corner, each), (_, desense) in results.items()
                      if each == mode and desense[blocker].point_dbm is not None]
            if points:
                level, corner = min(points)
                rows.append([mode, f"{blocker / 1e9:g}", f"{level:.2f}", corner])
    return rows


def model_documents(results, run_dir):
    intercept = (INTERCEPT_HEADER, intercept_rows(results))
    desense = (DESENSE_HEADER, desense_rows(results))
    worst = (["mode", "blocker (GHz)", "lowest 1 dB desense blocker (dBm)", "corner"], worst_rows(results))
    markdown = "\n\n".join([
        f"Model records from {run_dir} (make records)",
        f"IIP3, two tones {SPACING_HZ / 1e6:g} MHz apart about {F0_HZ / 1e6:.2f} MHz",
        markdown_table(*intercept),
        f"Blocker at 1 dB desense of the wanted gain at {F0_HZ / 1e6:.2f} MHz, sweep from "
        f"{SWEEP_START_DBM:g} dBm to at most {SWEEP_STOP_DBM:+g} dBm",
        markdown_table(*desense),
        "Worst corner",
        markdown_table(*worst),
    ]) + "\n"
    rst = "\n\n".join([
        f".. Generated by make records (python/bairo/records.py) from the model run in {run_dir}.",
        rst_table(f"IIP3 on the model, tones {SPACING_HZ / 1e6:g} MHz apart", *intercept),
        rst_table("Blocker power at 1 dB desense on the model", *desense),
        rst_table("Lowest 1 dB desense blocker over the corners", *worst),
    ]) + "\n"
    return markdown, rst


def plot_desense(parameters, run_dir, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, mode in zip(axes, model.MODES):
        for blocker in BLOCKERS_HZ:
            levels, drops = [], []
            reference = None
            for level in np.arange(SWEEP_START_DBM, SWEEP_STOP_DBM + PLOT_STEP_DB / 2, PLOT_STEP_DB):
                gain = settled_gain(parameters, mode, blocker, level, -60.0)
                if gain is None:
                    break
                reference = gain if reference is None else reference
                levels.append(level)
                drops.append(reference - gain)
                if drops[-1] > PLOT_DROP_DB:
                    break
            axis.plot(levels, drops, label=f"{blocker / 1e9:g} GHz")
        axis.axhline(DESENSE_DB, color="gray", linewidth=0.8, linestyle=":")
        axis.set_title({"hg": "high gain", "lg": "low gain"}[mode])
        axis.set_xlabel("blocker available power (dBm)")
        axis.set_ylim(-0.1, PLOT_DROP_DB + 0.5)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("desense of the 1575.42 MHz gain (dB)")
    axes[1].legend(loc="upper left")
    figure.suptitle(f"Model at {parameters.corner}, make records, {run_dir}", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


# TRANSISTOR CHECK

def variant_figures(root, bench):
    logs = sorted(Path(root).glob(f"spec/{bench}/*/post.log"))
    if len(logs) != 1:
        raise MeasurementError(f"{root}: expected one run of bench {bench}, found {len(logs)}")
    return read_figures(logs[0]), logs[0].parent


@dataclass
class Check:
    figure: str
    values: tuple        # one a variant, trap first
    model: float = None
    in_db: bool = True   # moves judged against MOVE_LIMIT_DB

    def move(self):
        return max(abs(value - self.values[0]) for value in self.values[1:])

    def converged(self):
        return not self.in_db or self.move() <= MOVE_LIMIT_DB


def transistor_checks(folder, parameters):
    """Rows of the desense and two-tone checks, every variant of the transistor run beside the model."""
    runs = {variant: {bench: variant_figures(Path(folder) / variant, bench) for bench in ("desense", "two_tone")}
            for variant in TRANSISTOR_VARIANTS}
    steps = read_steps(runs["trap"]["desense"][1] / "desense_steps.dat")
    _, blocker_hz, wanted_dbm = read_number_rows(runs["trap"]["desense"][1] / "desense_tones.dat", 3)[0]
    windows = read_steps(runs["trap"]["two_tone"][1] / "two_tone_windows.dat")
    blocker_dbm = [step.pin_dbm for step in steps]
    levels_dbm = [window.pin_dbm for window in windows]

    def values(bench, name, count):
        found = [runs[variant][bench][0].get(name, []) for variant in TRANSISTOR_VARIANTS]
        if any(len(each) != count for each in found):
            raise MeasurementError(f"{folder}: {bench}.{name} does not hold {count} values in every variant")
        return [tuple(each[index] for each in found) for index in range(count)]

    mode = TRANSISTOR_MODE
    model_gains = [settled_gain(parameters, mode, blocker_hz, level, wanted_dbm) for level in blocker_dbm]
    gains = values("desense", "lg_gain_db", len(steps))
    checks = [Check(f"gain with the blocker at {blocker_dbm[0]:.0f} dBm (dB)", gains[0], model_gains[0])]
    for level, gain, model_gain in zip(blocker_dbm[1:], gains[1:], model_gains[1:]):
        drops = tuple(reference - each for reference, each in zip(gains[0], gain))
        model_drop = None if model_gain is None or model_gains[0] is None else model_gains[0] - model_gain
        checks.append(Check(f"desense at {level:.0f} dBm (dB)", drops, model_drop))

    points = [spectrum.drop_point(blocker_dbm, [gain[index] for gain in gains])
              for index in range(len(TRANSISTOR_VARIANTS))]
    model_point = desense_record(parameters, mode, blocker_hz, wanted_dbm).point_dbm
    if all(point is not None for point in points):
        checks.append(Check("blocker at 1 dB desense (dBm)", tuple(points), model_point))

    intercepts = values("two_tone", "lg_iip3_dbm", len(windows))
    model_intercept = intercept_record(parameters, mode, levels_dbm)
    for index, (level, iip3) in enumerate(zip(levels_dbm, intercepts)):
        model_value = None if model_intercept.iip3_dbm is None else model_intercept.iip3_dbm[index]
        checks.append(Check(f"IIP3 at {level:.0f} dBm a tone (dBm)", iip3, model_value))
    slope = values("two_tone", "lg_im3_slope", 1)[0]
    checks.append(Check(f"IM3 slope, {levels_dbm[0]:.0f} to {levels_dbm[-1]:.0f} dBm (dB/dB)", slope,
                        model_intercept.slope, in_db=False))
    reached = all(point is not None for point in points)
    return checks, reached, blocker_dbm, (blocker_hz, wanted_dbm)


TRANSISTOR_HEADER = ["figure", "trap", "gear", "trap, half step", "trap, reltol 1e-6", "largest move",
                     "converged", "model", "transistor - model"]


def transistor_rows(checks):
    rows = []
    for check in checks:
        model_text = "" if check.model is None else f"{check.model:.3f}"
        difference = "" if check.model is None else f"{check.values[0] - check.model:+.3f}"
        judged = ("yes" if check.converged() else "no") if check.in_db else ""
        rows.append([check.figure] + [f"{value:.3f}" for value in check.values]
                    + [f"{check.move():.3f}", judged, model_text, difference])
    return rows


def transistor_documents(checks, reached, blocker_dbm, tones, folder):
    rows = transistor_rows(checks)
    notes = []
    moved = [check.figure for check in checks if not check.converged()]
    if moved:
        notes.append(f"Moved by more than {MOVE_LIMIT_DB:g} dB between the variants, so not counted: "
                     + ", ".join(moved) + ".")
    if not reached:
        notes.append(f"The transistor gain did not fall {DESENSE_DB:g} dB by {blocker_dbm[-1]:+.0f} dBm "
                     "in every variant.")
    markdown = "\n\n".join([
        f"Transistor check from {folder} (make records-transistor), tt, low gain, "
        f"blocker {tones[0] / 1e9:g} GHz, wanted {tones[1]:g} dBm",
        markdown_table(TRANSISTOR_HEADER, rows)] + notes) + "\n"
    rst = "\n\n".join([
        f".. Generated by make records-transistor (python/bairo/records.py) from the runs in {folder}.",
        rst_table("Transistors against the model at tt in low gain", TRANSISTOR_HEADER, rows)] + notes) + "\n"
    return markdown, rst


# COMMAND LINE

def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bairo.records",
        description="Two-tone and blocker records on the model, and the transistor check beside them.")
    commands = parser.add_subparsers(dest="command", required=True)
    on_model = commands.add_parser("model", help="records of every corner of a model run")
    on_model.add_argument("run", help="folder of signoff sim ... model")
    on_model.add_argument("--markdown", default="build/records/records.md")
    on_model.add_argument("--rst", default="doc/records_model.rst")
    on_model.add_argument("--plot", default="doc/figures/records_desense.png")
    on_transistor = commands.add_parser("transistor", help="transistor runs against the model at tt")
    on_transistor.add_argument("folder", help="folder with model/ and the trap, gear and half runs")
    on_transistor.add_argument("--markdown", default="build/records/transistor.md")
    on_transistor.add_argument("--rst", default="doc/records_transistor.rst")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "model":
            results = model_records(arguments.run)
            markdown, rst = model_documents(results, arguments.run)
            parameters = corner_parameters(arguments.run)
            if "tt" in parameters:
                plot_desense(parameters["tt"], arguments.run, arguments.plot)
        else:
            folder = Path(arguments.folder)
            parameters = model.load(folder / "model" / "spec" / "model" / "tt" / "model_parameters.json")
            checks, reached, blocker_dbm, tones = transistor_checks(folder, parameters)
            markdown, rst = transistor_documents(checks, reached, blocker_dbm, tones, arguments.folder)
    except MeasurementError as error:
        print(f"bairo.records: error: {error}", file=sys.stderr)
        return 1

    write(arguments.markdown, markdown)
    write(arguments.rst, rst)
    print(markdown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
