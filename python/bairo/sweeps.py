import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from bairo import MeasurementError
from bairo.records import rst_table

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")


def row_limits(config):
    """Each [[spec]] row of a configuration and its includes, as (min, max)."""
    config = Path(config)
    if not config.is_file():
        raise MeasurementError(f"{config}: configuration is missing")
    record = tomllib.loads(config.read_text())
    limits = {}
    for include in [record["include"]] if isinstance(record.get("include"), str) else record.get("include", []):
        limits.update(row_limits(Path(include)))
    for spec in record.get("spec", []):
        limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    return limits


def setting_of(where, path, line_number):
    """Corner and swept parameters of one 'where' field, such as 'tt lg_scale=0.9'."""
    corner, *pairs = where.split()
    if corner not in CORNERS:
        raise MeasurementError(f"{path}:{line_number}: unknown corner '{corner}'")
    parameters = []
    for pair in pairs:
        name, _, value = pair.partition("=")
        if not value:
            raise MeasurementError(f"{path}:{line_number}: '{pair}' is not NAME=VALUE")
        parameters.append((name, float(value)))
    return corner, tuple(sorted(parameters))


def read_values(path):
    """{setting: {row: {corner: [values]}}} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: values file is missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: expected the columns row, where and value")
        for line_number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{line_number}: value '{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{line_number}: value is not finite")
            corner, setting = setting_of(line["where"] or "", path, line_number)
            values.setdefault(setting, {}).setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def worst(row, limits, by_corner, setting):
    """Worst value over the corners against the row's own limit, and whether every corner meets it."""
    if row not in limits:
        raise MeasurementError(f"row {row} has no limit in the configuration")
    low, high = limits[row]
    if (low is None) == (high is None):
        raise MeasurementError(f"row {row} must have exactly one of min and max to pick a worst")
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise MeasurementError(f"{format_setting(setting)}: row {row} has no value at {', '.join(missing)}")
    every = [value for corner in CORNERS for value in by_corner[corner]]
    if high is not None:
        return max(every), max(every) <= high
    return min(every), min(every) >= low


def format_setting(setting):
    return ", ".join(f"{name} {value:g}" for name, value in setting) or "as frozen"


def table(values_path, config, rows):
    limits = row_limits(config)
    values = read_values(values_path)
    lines = []
    for setting in sorted(values):
        cells = [format_setting(setting)]
        for row in rows:
            figure, met = worst(row, limits, values[setting].get(row, {}), setting)
            cells.append(f"{figure:.2f}" + ("" if met else " (missed)"))
        lines.append(cells)
    return rst_table("", ["setting"] + list(rows), lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst figure over the corners of each setting of a swept run")
    parser.add_argument("values", help="spec/values.csv of a signoff sim run with --at sweeps")
    parser.add_argument("rows", help="comma-separated row names")
    parser.add_argument("--config", default="signoff/bairo.toml")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.values, arguments.config, arguments.rows.split(",")))
    except MeasurementError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
