import argparse
import csv
import io
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
from matplotlib import pyplot

from bairo import F0_HZ, MeasurementError
from bairo import convergence, noise, post, rf, spectrum
from bairo.ngspice_data import parse_number, read_lines, read_wrdata

RUN_DIR = Path("build/signoff/bairo")
LIMITS = Path("signoff/bairo.limits.toml")
PROJECT = Path("signoff/bairo.toml")
TOUCHSTONE = Path("build/datasheet")
FIGURES = Path("doc/figures")
ROWS = Path("doc/datasheet_rows.rst")
INPUT_LIMITS = Path("doc/datasheet_input_limits.rst")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
SAMPLE = re.compile(r"(\S+) sample (\d+)")
CONDITION = re.compile(r"[a-z_]+=[-+0-9.eE]+[a-zA-Z]*")
MODEL_BENCH = "model"
NOT_MEASURED = "not measured"
MODES = {"hg": "high gain", "lg": "low gain"}
TYPICAL = "tt"

FIGURE_INCHES = (8, 5)
FIGURE_DPI = 100
FOOTER_POINTS = 7
PALETTE_COLOURS = 64
CORNER_COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:gray", "tab:olive")


# RUN AND LIMITS

@dataclass
class Limits:
    corners: dict  # name to the corner table of the limits file
    specs: list


@dataclass
class Value:
    row: str
    corner: str
    sample: int  # 0 for a corner run
    number: float
    text: str
    condition: str = ""  # the row's at-values, such as temp=85


@dataclass
class TableRow:
    limit: str
    worst: str
    unit: str
    where: str
    status: str


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: cannot read the TOML ({error})") from error

    corners = {}
    for corner in data.get("corner", []):
        if "name" not in corner or "temp" not in corner:
            raise MeasurementError(f"{path}: a [[corner]] lacks its name or temp")
        corners[corner["name"]] = corner
    if not corners:
        raise MeasurementError(f"{path}: no [[corner]] tables")

    specs = data.get("spec", [])
    for spec in specs:
        figure = spec.get("figure", "")
        if "name" not in spec or figure.count(".") != 1:
            raise MeasurementError(f"{path}: [[spec]] '{spec.get('name', '?')}' needs a name and figure = \"BENCH.NAME\"")
    if not specs:
        raise MeasurementError(f"{path}: no [[spec]] tables")
    return Limits(corners, specs)


def read_project_rows(path, limits):
    """The project's own [[spec]] rows, beside the specification's, marked as such."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: cannot read the TOML ({error})") from error
    names = {spec["name"] for spec in limits.specs}
    specs = []
    for spec in data.get("spec", []):
        figure = spec.get("figure", "")
        if "name" not in spec or figure.count(".") != 1:
            raise MeasurementError(f"{path}: [[spec]] '{spec.get('name', '?')}' needs a name and figure = \"BENCH.NAME\"")
        if spec["name"] in names:
            raise MeasurementError(f"{path}: row {spec['name']} is already a row of the specification")
        specs.append(dict(spec, project=True))
    return Limits(limits.corners, limits.specs + specs)


def bench_of(spec):
    return spec["figure"].split(".")[0]


def read_values(path, limits):
    path = Path(path)
    lines = read_lines(path)
    names = {spec["name"] for spec in limits.specs}
    header = next(csv.reader([lines[0]]))
    if header != VALUES_HEADER:
        raise MeasurementError(f"{path}:1: header is '{lines[0]}', expected '{','.join(VALUES_HEADER)}'")

    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = next(csv.reader([line]))
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(
                f"{path}:{line_number}: {len(fields)} fields in '{line}', expected {len(VALUES_HEADER)}")
        row, where, text = fields[0], fields[1], fields[2]
        if row not in names:
            raise MeasurementError(f"{path}:{line_number}: row '{row}' is not in the limits file")
        number = parse_number(text.strip(), path, line_number)
        match = SAMPLE.fullmatch(where)
        corner, sample = (match.group(1), int(match.group(2))) if match else (where, 0)
        corner, _, condition = corner.partition(" ")
        if corner not in limits.corners or not all(CONDITION.fullmatch(word) for word in condition.split()):
            raise MeasurementError(f"{path}:{line_number}: corner '{where}' is not in the limits file")
        values.append(Value(row, corner, sample, number, text.strip(), condition))
    return values


def check_coverage(values, limits, path):
    """A row that has any value must have one at each corner or sample that it covers."""
    for spec in limits.specs:
        found = [value for value in values if value.row == spec["name"]]
        if not found:
            continue
        if spec.get("samples"):
            counted = {value.sample for value in found if value.sample}
            if len(counted) != spec["samples"] or len(counted) != len(found):
                raise MeasurementError(
                    f"{path}: row {spec['name']} has {len(counted)} samples, the limits file asks for {spec['samples']}")
            continue
        covered = spec.get("corners", list(limits.corners))
        for corner in covered:
            if not any(value.corner == corner and not value.sample for value in found):
                raise MeasurementError(f"{path}: row {spec['name']} has no value at corner {corner}")


def read_table(path, limits):
    """Limit, worst value and status of each row, as the sign-off wrote them in table.md."""
    path = Path(path)
    lines = [line.strip() for line in read_lines(path)]
    rows = [(number, [cell.strip() for cell in line.strip("|").split("|")])
            for number, line in enumerate(lines, start=1) if line.startswith("|")]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no table")
    header = rows[0][1]
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path}:{rows[0][0]}: no column {', '.join(missing)}")
    column = {name: header.index(name) for name in TABLE_COLUMNS}

    by_label = {spec.get("about", spec["name"]): spec["name"] for spec in limits.specs}
    table = {}
    for line_number, cells in rows[2:]:
        if len(cells) != len(header):
            raise MeasurementError(f"{path}:{line_number}: {len(cells)} cells, header has {len(header)}")
        label = cells[column["Row"]]
        if label not in by_label:
            raise MeasurementError(f"{path}:{line_number}: row '{label}' is not in the limits file")
        table[by_label[label]] = TableRow(*(cells[column[name]] for name in TABLE_COLUMNS[1:]))
    for spec in limits.specs:
        if spec["name"] not in table:
            raise MeasurementError(f"{path}: no line for row {spec['name']}")
    return table


def run_label(run_dir):
    report = Path(run_dir) / "report.json"
    if not report.is_file():
        return f"signoff sim run in {run_dir}"
    try:
        name = json.loads(report.read_text())["name"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{report}: cannot read the configuration name ({error})") from error
    return f"signoff run signoff/{name}.toml"


# WORST CORNERS

def worst_corner(values, row, pick):
    """Corner of the least (pick=min) or greatest (pick=max) value of a row; the earlier line of values.csv wins a tie."""
    found = [value for value in values if value.row == row and not value.sample]
    if not found:
        raise MeasurementError(f"values.csv has no value of row {row}")
    return pick(found, key=lambda value: value.number).corner


def corner_pair(typical, worst):
    return [typical] if worst == typical else [typical, worst]


# BENCH DATA

def bench_folder(run_dir, bench, corner):
    folder = Path(run_dir) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run of bench {bench} at corner {corner}")
    return folder


def read_networks(run_dir, corners):
    networks = {}
    for corner in corners:
        folder = bench_folder(run_dir, "sparam", corner)
        for mode in MODES:
            network = rf.read_touchstone(folder / f"{mode}.s2p")
            rf.grid_index(network.f)
            networks[corner, mode] = network
    return networks


def read_wide_networks(run_dir, corners):
    """The sparam bench's 10 to 30 GHz sweeps, for the stability plot."""
    return {(corner, mode): rf.read_touchstone(bench_folder(run_dir, "sparam", corner) / f"{mode}_wide.s2p")
            for corner in corners for mode in MODES}


def read_noise_figure(run_dir, corner, temp_c):
    data = read_wrdata(bench_folder(run_dir, "noise", corner) / "noise.dat")
    frequency = post.frequency_scale(data)
    rf.grid_index(frequency)
    return frequency, noise.noise_figure_db(data.real("inoise_spectrum"), temp_c)


def read_band(run_dir, corners, limits):
    """Band sweeps of both modes and the band noise figure, at each corner."""
    band = {}
    for corner in corners:
        folder = bench_folder(run_dir, "sparam", corner)
        for mode in MODES:
            network = rf.read_touchstone(folder / f"{mode}_band.s2p")
            rf.check_band_grid(network.f)
            band[corner, mode] = network
        data = read_wrdata(bench_folder(run_dir, "noise", corner) / "noise_band.dat")
        frequency = rf.check_band_grid(post.frequency_scale(data))
        band[corner, "nf"] = (frequency, noise.noise_figure_db(data.real("inoise_spectrum"),
                                                                limits.corners[corner]["temp"]))
    return band


def read_turnon(run_dir):
    """Gain against time after en rises in both gain states, from the turnon bench at the typical corner."""
    return post.read_turnon_curve(bench_folder(run_dir, "turnon", TYPICAL) / post.TURNON_CURVE)


def read_compression(run_dir, corners):
    sweeps = {}
    for corner in corners:
        folder = bench_folder(run_dir, "compression", corner)
        for mode in MODES:
            input_dbm, gain_db = post.compression_sweep(
                folder / f"{mode}_compression.dat", folder / f"{mode}_compression_steps.dat")
            point = spectrum.compression_point(input_dbm, gain_db)
            sweeps[corner, mode] = (input_dbm, gain_db, point)
    return sweeps


def read_input_limits(run_dir, corners):
    """Peak device voltage at the rows' levels and the largest input within the limit, per corner and mode."""
    table = {}
    for corner in corners:
        path = bench_folder(run_dir, "compression", corner) / "post.log"
        found = {name: values[0] for name, values in convergence.read_figures(path).items()}
        for name in ["device_limit_v", "sweep_top_dbm"] + [f"{mode}_peak_v" for mode in MODES]:
            if name not in found:
                raise MeasurementError(f"{path}: no figure {name}")
        table[corner] = found
    return table


def input_limit_cell(found, mode):
    limit = found.get(f"{mode}_input_limit_dbm")
    if limit is None:
        return "below -40"
    if limit >= found["sweep_top_dbm"]:
        return f"{limit:.1f} or more"
    return f"{limit:.1f}"


def generated_table(label):
    """The opening lines of a generated list-table, naming the run it comes from."""
    return [
        f".. Generated by make datasheet (python/bairo/datasheet.py) from {label}. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]


def input_limits_text(table, label):
    lines = generated_table(label) + [
        "   * - corner",
        "     - device limit (V)",
        f"     - high-gain peak at {post.PEAK_LEVEL_DBM['hg']:g} dBm (V)",
        "     - high-gain input limit (dBm)",
        f"     - low-gain peak at {post.PEAK_LEVEL_DBM['lg']:g} dBm (V)",
        "     - low-gain input limit (dBm)",
    ]
    for corner, found in table.items():
        lines += [
            f"   * - {corner}",
            f"     - {found['device_limit_v']:.2f}",
            f"     - {found['hg_peak_v']:.3f}",
            f"     - {input_limit_cell(found, 'hg')}",
            f"     - {found['lg_peak_v']:.3f}",
            f"     - {input_limit_cell(found, 'lg')}",
        ]
    return "\n".join(lines) + "\n"


# PLOTS

def new_figure(panels):
    figure, axes = pyplot.subplots(1, panels, figsize=FIGURE_INCHES, dpi=FIGURE_DPI, squeeze=False)
    return figure, list(axes[0])


def mark_carrier(axis):
    axis.axvline(F0_HZ / 1e9, color="0.5", linewidth=0.8, linestyle=":")


def finish(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=FOOTER_POINTS, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    pyplot.close(figure)

    # A palette of PALETTE_COLOURS keeps a plot of many curves under 100 kB.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    image.save(path, format="PNG", optimize=True)


def footer_text(label, bench, source, corners, carrier=True):
    if len(corners) == 1:
        where = f"corner {corners[0]}"
    else:
        where = "corners " + ", ".join(corners[:-1]) + " and " + corners[-1]
    text = f"{label}, bench {bench}, {source}, {where}"
    if carrier:
        text += f"; dotted line at {F0_HZ / 1e6:.2f} MHz"
    return text


def plot_sparameters(networks, corners, path, footer):
    figure, axes = new_figure(3)
    styles = ["-", "--"]
    colours = {"hg": "tab:blue", "lg": "tab:orange"}
    for axis, (title, row, column) in zip(axes, (("S21", 1, 0), ("S11", 0, 0), ("S22", 1, 1))):
        for corner, style in zip(corners, styles):
            for mode, name in MODES.items():
                network = networks[corner, mode]
                axis.semilogx(network.f / 1e9, rf.db20(network.s[:, row, column]), style,
                              color=colours[mode], linewidth=1.0, label=f"{name}, {corner}")
        mark_carrier(axis)
        axis.set_title(f"{title} (dB)", fontsize=10)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7)
    finish(figure, path, footer)


def plot_noise_figure(curves, path, footer):
    figure, axes = new_figure(1)
    axis = axes[0]
    for corner, (frequency, figure_db) in curves.items():
        axis.plot(frequency / 1e9, figure_db, linewidth=1.2, label=f"high gain, {corner}")
    mark_carrier(axis)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    finish(figure, path, footer)


def plot_stability(networks, wide, corners, path, footer):
    figure, axes = new_figure(2)
    styles = {"hg": "-", "lg": "--"}
    colours = dict(zip(corners, CORNER_COLOURS))
    for corner in corners:
        for mode, name in MODES.items():
            # the wide sweep takes over above the main sweep's last point
            network, above = networks[corner, mode], wide[corner, mode]
            keep = above.f > network.f[-1]
            frequency = np.concatenate([network.f, above.f[keep]]) / 1e9
            s = np.concatenate([network.s, above.s[keep]])
            label = f"{name}, {corner}"
            axes[0].loglog(frequency, rf.rollett_k(s), styles[mode],
                           color=colours.get(corner), linewidth=0.9, label=label)
            axes[1].semilogx(frequency, np.abs(rf.determinant(s)), styles[mode],
                             color=colours.get(corner), linewidth=0.9, label=label)
    axes[0].axhline(1.0, color="black", linewidth=0.8)
    axes[1].axhline(1.0, color="black", linewidth=0.8)
    axes[0].set_title("Rollett K", fontsize=10)
    axes[1].set_title("abs(delta)", fontsize=10)
    for axis in axes:
        mark_carrier(axis)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[1].set_ylim(0, 1.05)
    axes[1].legend(fontsize=6, ncol=2, loc="lower left")
    finish(figure, path, footer)


def plot_band(band, corners, path, footer):
    figure, axes = new_figure(3)
    styles = {"hg": "-", "lg": "--"}
    colours = dict(zip(corners, CORNER_COLOURS))
    for corner in corners:
        colour = colours.get(corner)
        for mode, name in MODES.items():
            network = band[corner, mode]
            frequency = network.f / 1e6
            axes[1].plot(frequency, rf.db20(network.s[:, 0, 0]), styles[mode], color=colour, linewidth=1.0,
                         label=f"{name}, {corner}")
            if mode == "hg":
                axes[0].plot(frequency, rf.db20(network.s[:, 1, 0]), color=colour, linewidth=1.0, label=corner)
        frequency, figure_db = band[corner, "nf"]
        axes[2].plot(frequency / 1e6, figure_db, color=colour, linewidth=1.0, label=corner)
    for axis, title in zip(axes, ("high-gain S21 (dB)", "S11 (dB)", "high-gain noise figure (dB)")):
        axis.axvline(F0_HZ / 1e6, color="0.5", linewidth=0.8, linestyle=":")
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=6, ncol=2)
    finish(figure, path, footer)


def plot_compression(sweeps, corners, path, footer):
    figure, axes = new_figure(1)
    axis = axes[0]
    styles = {"hg": "-", "lg": "--"}
    colours = dict(zip(corners, CORNER_COLOURS))
    for corner in corners:
        for mode, name in MODES.items():
            input_dbm, gain_db, point = sweeps[corner, mode]
            axis.plot(input_dbm, gain_db, styles[mode], color=colours.get(corner), linewidth=1.0,
                      marker=".", markersize=3, label=f"{name}, {corner}")
            axis.plot([point], [np.interp(point, input_dbm, gain_db)], "o", color=colours.get(corner),
                      markerfacecolor="none", markersize=6)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("transducer gain (dB)")
    axis.set_title("circles mark the input P1dB", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    finish(figure, path, footer)


def plot_turnon(curve, path, footer):
    """Gain from its settled value after en rises, whole and near the settled gain.

    The bench's absolute gain is not plotted: at its 32 points a period it
    moves with the integration method, while the difference does not.
    """
    settled, time_ns, gains = curve
    figure, axes = new_figure(2)
    colours = {"hg": "tab:blue", "lg": "tab:orange"}
    for mode, name in MODES.items():
        for axis in axes:
            axis.plot(time_ns, gains[mode] - settled[mode], color=colours[mode], linewidth=1.0, label=name)
    band = post.TURNON_BAND_DB
    for level in (-band, band):
        axes[1].axhline(level, color="black", linewidth=0.8, linestyle="--")
    axes[1].set_ylim(-4 * band, 2 * band)
    axes[0].set_title("gain from its settled value (dB)", fontsize=10)
    axes[1].set_title(f"near the settled gain, dashed: {band:g} dB either side", fontsize=10)
    for axis in axes:
        axis.axvline(0, color="0.5", linewidth=0.8, linestyle=":")
        axis.set_xlabel("time after en rises (ns)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8, loc="lower right")
    finish(figure, path, footer)


# TABLE

def corner_cell(values):
    if not values:
        return ""
    samples = [value for value in values if value.sample]
    if samples:
        least = min(samples, key=lambda value: value.number)
        greatest = max(samples, key=lambda value: value.number)
        return f"{least.text} to {greatest.text} ({len(samples)} samples)"
    return ", ".join(f"{value.text} ({value.condition})" if value.condition else value.text for value in values)


def rows_text(limits, values, table, label):
    corners = list(limits.corners)
    header = ["row", "figure", "limit", "unit", *corners, "worst", "status", "source", "bench", "set"]
    lines = generated_table(label)
    body = [header]
    for spec in limits.specs:
        name = spec["name"]
        own = [value for value in values if value.row == name]
        line = table[name]
        bench = bench_of(spec)
        source = "model" if bench == MODEL_BENCH else "extracted core"
        if own:
            cells = [corner_cell([value for value in own if value.corner == corner]) for corner in corners]
            worst = f"{line.worst} at {line.where}" if line.where else line.worst
        else:
            cells = [NOT_MEASURED] * len(corners)
            worst = ""
        owner = "project" if spec.get("project") else "specification"
        body.append([name, spec.get("about", ""), line.limit, line.unit, *cells, worst, line.status, source, bench,
                     owner])
    for cells in body:
        lines.append(f"   * - {cells[0]}" if cells[0] else "   * -")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    lines += [
        "",
        "Every row that is not the model's is measured on the extracted core and the extracted output",
        "match (the drawn leaf cells bairo_core and bairo_match). Rows of the set \"specification\" hold",
        "the locked limits, and rows of the set \"project\" are the project's own, which never ease a",
        "locked row. A blank cell is a corner that the row does not cover, a cell with two values holds",
        "both figures that the bench prints under one name (the function bench measures after each",
        "edge of the gain pin, the band rows give the least and the largest step), and a value in",
        "parentheses names the condition that the row adds to its corner.",
    ]
    return "\n".join(lines) + "\n"


# DATASHEET

def write_touchstone_files(run_dir, corners, folder, label):
    """Both modes' S-parameters at each corner, with a comment line naming their run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        source = bench_folder(run_dir, "sparam", corner)
        for mode, name in MODES.items():
            rf.read_touchstone(source / f"{mode}.s2p")
            path = folder / f"bairo_{mode}_{corner}.s2p"
            path.write_text(f"! Bairo, {name}, corner {corner}, from {label}, bench sparam\n"
                            + (source / f"{mode}.s2p").read_text())
            written.append(path)
    return written


def turnon_footer(label):
    return footer_text(label, "turnon", "extracted core", [TYPICAL], carrier=False) + ", -40 dBm at 1575.42 MHz"


def build_turnon(run_dir, figure_dir=FIGURES):
    """The turn-on plot alone, from a run that need hold only the turnon bench at the typical corner."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise MeasurementError(f"run folder {run_dir} does not exist")
    turnon = read_turnon(run_dir)
    figure_dir = Path(figure_dir)
    figure_dir.mkdir(parents=True, exist_ok=True)
    label = run_label(run_dir)
    plot_turnon(turnon, figure_dir / "turnon.png", turnon_footer(label))
    return label


def build(run_dir, limits_path=LIMITS, figure_dir=FIGURES, rows=ROWS, project_path=PROJECT,
          touchstone_dir=TOUCHSTONE, input_limits=INPUT_LIMITS):
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise MeasurementError(f"run folder {run_dir} does not exist")
    limits = read_limits(limits_path)
    if project_path:
        limits = read_project_rows(project_path, limits)
    values_path = run_dir / "spec" / "values.csv"
    values = read_values(values_path, limits)
    check_coverage(values, limits, values_path)
    table = read_table(run_dir / "spec" / "table.md", limits)
    for spec in limits.specs:
        status = table[spec["name"]].status
        if not status.startswith(NOT_MEASURED) and not any(value.row == spec["name"] for value in values):
            raise MeasurementError(f"{values_path}: no value of row {spec['name']}, which table.md marks '{status}'")
    label = run_label(run_dir)
    corners = list(limits.corners)
    if TYPICAL not in corners:
        raise MeasurementError(f"{limits_path}: no corner {TYPICAL}")

    # Read every file before drawing, so a bad input leaves no plot behind.
    gain_corner = worst_corner(values, "hg_s21", min)
    noise_corner = worst_corner(values, "hg_nf", max)
    networks = read_networks(run_dir, corners)
    wide = read_wide_networks(run_dir, corners)
    noise_corners = corner_pair(TYPICAL, noise_corner)
    curves = {corner: read_noise_figure(run_dir, corner, limits.corners[corner]["temp"])
              for corner in noise_corners}
    sweeps = read_compression(run_dir, corners)
    peaks = read_input_limits(run_dir, corners)
    band = read_band(run_dir, corners, limits)
    turnon = read_turnon(run_dir)

    figure_dir = Path(figure_dir)
    figure_dir.mkdir(parents=True, exist_ok=True)
    source = "extracted core"
    gain_corners = corner_pair(TYPICAL, gain_corner)
    plot_sparameters(networks, gain_corners, figure_dir / "sparameters.png",
                     footer_text(label, "sparam", source, gain_corners))
    plot_noise_figure(curves, figure_dir / "noise_figure.png", footer_text(label, "noise", source, noise_corners))
    plot_stability(networks, wide, corners, figure_dir / "stability.png", footer_text(label, "sparam", source, corners))
    plot_band(band, corners, figure_dir / "band.png", footer_text(label, "sparam and noise", source, corners)
              + ", 1559 to 1610 MHz")
    plot_compression(sweeps, corners, figure_dir / "compression.png",
                     footer_text(label, "compression", source, corners, carrier=False))
    plot_turnon(turnon, figure_dir / "turnon.png", turnon_footer(label))
    Path(rows).write_text(rows_text(limits, values, table, label))
    Path(input_limits).write_text(input_limits_text(peaks, label))
    write_touchstone_files(run_dir, corners, touchstone_dir, label)
    return {"label": label, "gain_corner": gain_corner, "noise_corner": noise_corner}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bairo.datasheet",
        description="Plots and the table of rows of the Bairo datasheet, from one sign-off run.")
    parser.add_argument("run_dir", nargs="?", default=str(RUN_DIR), help=f"run folder (default {RUN_DIR})")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--figures", default=str(FIGURES), help="folder of the plots")
    parser.add_argument("--rows", default=str(ROWS), help="reStructuredText table of the rows")
    parser.add_argument("--project", default=str(PROJECT), help="configuration with the project's own rows ('' for none)")
    parser.add_argument("--touchstone", default=str(TOUCHSTONE), help="folder of the Touchstone files")
    parser.add_argument("--input-limits", default=str(INPUT_LIMITS), help="table of input limits to write")
    parser.add_argument("--turnon-only", action="store_true",
                        help="draw only the turn-on plot, from a run of the turnon bench at tt")
    arguments = parser.parse_args(argv)

    if arguments.turnon_only:
        try:
            label = build_turnon(arguments.run_dir, arguments.figures)
        except (MeasurementError, OSError) as error:
            print(f"bairo.datasheet: error: {error}", file=sys.stderr)
            return 1
        print(f"{label}: turn-on plot")
        return 0

    try:
        chosen = build(arguments.run_dir, arguments.limits, arguments.figures, arguments.rows, arguments.project,
                       arguments.touchstone, arguments.input_limits)
    except (MeasurementError, OSError) as error:
        print(f"bairo.datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"{chosen['label']}: least hg_s21 at {chosen['gain_corner']}, "
          f"greatest hg_nf at {chosen['noise_corner']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
