import argparse
import sys
from pathlib import Path

from bairo import MeasurementError
from bairo.convergence import read_figures
from bairo.records import rst_table


def variant_figures(run, corner):
    """First value of every figure that the sparam and noise posts printed at one corner."""
    figures = {}
    for bench in ("sparam", "noise"):
        for name, values in read_figures(run / "spec" / bench / corner / "post.log").items():
            figures[name] = values[0]
    return figures


def table(folder, corners, names, variants):
    """One row a variant and corner, each figure beside its move from the first variant."""
    folder = Path(folder)
    reference = {corner: variant_figures(folder / variants[0] / "run", corner) for corner in corners}
    rows = []
    for variant in variants:
        for corner in corners:
            figures = variant_figures(folder / variant / "run", corner)
            row = [variant.replace("_", " "), corner]
            for name in names:
                if name not in figures:
                    raise MeasurementError(f"{variant} at {corner}: no figure {name}")
                move = figures[name] - reference[corner][name]
                row.append(f"{figures[name]:.2f} ({move:+.2f})")
            rows.append(row)
    return rst_table("", ["variant", "corner"] + list(names), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of circuit variants against the first")
    parser.add_argument("folder")
    parser.add_argument("corners", help="comma-separated")
    parser.add_argument("names", help="comma-separated figure names")
    parser.add_argument("variants", nargs="+", help="run folders under FOLDER, the reference first")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.folder, arguments.corners.split(","), arguments.names.split(","),
                    arguments.variants))
    except MeasurementError as error:
        print(f"variants: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
