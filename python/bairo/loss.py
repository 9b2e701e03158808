import argparse
import sys
from pathlib import Path

import numpy as np

from bairo import MeasurementError, rf
from bairo.convergence import read_figures
from bairo.records import rst_table

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
MODES = ("hg", "lg")
SPARAM_FIGURES = ("hg_s21_db", "hg_s11_db", "lg_s11_db")
NOISE_FIGURES = ("hg_nf_db",)


def corner_folder(run, bench, corner):
    """The one run folder of a corner, bare or with the suffix that --at bond_scale adds."""
    folders = [path for path in (run / "spec" / bench).glob(f"{corner}*")
               if path.name == corner or path.name.startswith(corner + "_bond_scale_")]
    if len(folders) != 1:
        raise MeasurementError(f"{run}: expected one {bench} folder for corner {corner}, found {len(folders)}")
    return folders[0]


def extremes(path):
    """Least Rollett K and largest abs(delta) over the sweep, each with its frequency in GHz."""
    network = rf.read_touchstone(path)
    k = rf.rollett_k(network.s)
    delta = np.abs(rf.determinant(network.s))
    if not np.all(np.isfinite(k)):
        raise MeasurementError(f"{path}: Rollett K is not finite (S12 S21 = 0)")
    least, largest = int(np.argmin(k)), int(np.argmax(delta))
    return (float(k[least]), float(network.f[least] / 1e9)), (float(delta[largest]), float(network.f[largest] / 1e9))


def pick(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name][0] for name in names}


def corner_figures(run, corner, noise=True):
    folder = corner_folder(run, "sparam", corner)
    figures = pick(read_figures(folder / "post.log"), SPARAM_FIGURES, folder / "post.log")
    if noise:
        log = corner_folder(run, "noise", corner) / "post.log"
        figures.update(pick(read_figures(log), NOISE_FIGURES, log))
    for mode in MODES:
        figures[f"{mode}_k"], figures[f"{mode}_delta"] = extremes(folder / f"{mode}.s2p")
    return figures


def at(pair, form):
    return f"{pair[0]:{form}} at {pair[1]:.2f}"


def table(folder, variants, run="run", noise=True, caption="", corners=CORNERS):
    """One row a variant and corner, with the moves of S21 and noise figure against the first variant."""
    folder = Path(folder)
    reference = {corner: corner_figures(folder / variants[0] / run, corner, noise) for corner in corners}
    rows = []
    for variant in variants:
        for corner in corners:
            figures = corner_figures(folder / variant / run, corner, noise)
            base = reference[corner]
            row = [variant.replace("_", " "), corner,
                   f"{figures['hg_s21_db']:.2f}", f"{figures['hg_s21_db'] - base['hg_s21_db']:+.2f}"]
            if noise:
                row += [f"{figures['hg_nf_db']:.2f}", f"{figures['hg_nf_db'] - base['hg_nf_db']:+.2f}"]
            row.append(f"{figures['hg_s11_db']:.1f} / {figures['lg_s11_db']:.1f}")
            row += [at(figures[f"{mode}_k"], ".2f") for mode in MODES]
            row += [at(figures[f"{mode}_delta"], ".4f") for mode in MODES]
            rows.append(row)
    header = ["variant", "corner", "hg S21 (dB)", "move (dB)"]
    if noise:
        header += ["hg NF (dB)", "move (dB)"]
    header += ["S11 hg / lg (dB)", "least K hg (at GHz)", "least K lg (at GHz)",
               "abs(delta) hg (at GHz)", "abs(delta) lg (at GHz)"]
    return rst_table(caption, header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="with-and-without table of the loss elements")
    parser.add_argument("folder")
    parser.add_argument("variants", nargs="+", help="variant folders under FOLDER, the reference first")
    parser.add_argument("--run", default="run", help="run folder inside each variant")
    parser.add_argument("--no-noise", action="store_true", help="the runs hold sparam only")
    parser.add_argument("--caption", default="")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.folder, arguments.variants, arguments.run, not arguments.no_noise, arguments.caption))
    except MeasurementError as error:
        print(f"loss: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
