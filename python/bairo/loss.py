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


def summary(run, corners=CORNERS):
    """The sparam and noise rows of one run at each corner, with S22 at 1575.42 MHz beside them."""
    run = Path(run)
    names = ("hg_s21_db", "band_hg_s21_db", "band_hg_s11_db", "band_lg_s11_db", "gain_step_db")
    rows = []
    for corner in corners:
        folder = corner_folder(run, "sparam", corner)
        figures = read_figures(folder / "post.log")
        sparam = pick(figures, names + ("band_step_db",), folder / "post.log")
        steps = figures["band_step_db"]
        log = corner_folder(run, "noise", corner) / "post.log"
        noise = pick(read_figures(log), NOISE_FIGURES + ("band_hg_nf_db",), log)
        network = rf.read_touchstone(folder / "hg.s2p")
        s22 = rf.s_db_at(network, 1, 1)
        (hg_k, _), (hg_delta, _) = extremes(folder / "hg.s2p")
        (lg_k, _), (lg_delta, _) = extremes(folder / "lg.s2p")
        rows.append([corner, f"{sparam['hg_s21_db']:.2f}", f"{sparam['band_hg_s21_db']:.2f}", f"{s22:.1f}",
                     f"{sparam['band_hg_s11_db']:.1f} / {sparam['band_lg_s11_db']:.1f}",
                     f"{sparam['gain_step_db']:.2f}", f"{min(steps):.2f} to {max(steps):.2f}",
                     f"{noise['hg_nf_db']:.2f}", f"{noise['band_hg_nf_db']:.2f}",
                     f"{hg_k:.2f} / {lg_k:.2f}", f"{max(hg_delta, lg_delta):.4f}"])
    header = ["corner", "hg S21 (dB)", "band hg S21 (dB)", "hg S22 (dB)", "band S11 hg / lg (dB)",
              "gain step (dB)", "band gain step (dB)", "hg NF (dB)", "band hg NF (dB)", "least K hg / lg", "largest abs(delta)"]
    return rst_table("", header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the loss-element and match records")
    commands = parser.add_subparsers(dest="command", required=True)
    variants = commands.add_parser("table", help="with-and-without table of the loss elements")
    variants.add_argument("folder")
    variants.add_argument("variants", nargs="+", help="variant folders under FOLDER, the reference first")
    variants.add_argument("--run", default="run", help="run folder inside each variant")
    variants.add_argument("--no-noise", action="store_true", help="the runs hold sparam only")
    variants.add_argument("--caption", default="")
    one = commands.add_parser("summary", help="the sparam and noise rows of one run, with S22")
    one.add_argument("run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "table":
            print(table(arguments.folder, arguments.variants, arguments.run, not arguments.no_noise,
                        arguments.caption))
        else:
            print(summary(arguments.run))
    except MeasurementError as error:
        print(f"loss: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
