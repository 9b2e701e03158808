import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bairo import MeasurementError

SCRIPT = Path(__file__).resolve().parents[2] / "layout" / "antenna.tcl"
VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)")
STARTED = "Running antenna checks."
FINISHED = "antennacheck finished."


def violations(log):
    """(plane, ratio, limit) of each violation in the output of layout/antenna.tcl.

    Magic prints the violations on its error stream and the rest on its
    output, so the two may interleave: only the ratio line must follow its
    violation line."""
    lines = [line.strip() for line in log.splitlines()]
    if STARTED not in lines or FINISHED not in lines:
        raise MeasurementError("Magic's antenna check did not run to its end")
    found = []
    for number, line in enumerate(lines):
        match = VIOLATION.match(line)
        if not match:
            continue
        ratio = RATIO.match(lines[number + 1]) if number + 1 < len(lines) else None
        if not ratio:
            raise MeasurementError(f"violation at plane {match.group(1)} without its ratio line")
        found.append((match.group(1), float(ratio.group(1)), float(ratio.group(2))))
    return found


def check(gds, top, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(gds).is_file():
        raise MeasurementError(f"{gds}: file is missing")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)],
                            cwd=folder, env=dict(os.environ, ANTENNA_GDS=str(Path(gds).resolve()), ANTENNA_TOP=top),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    (folder / f"{top}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"Magic exited with {result.returncode} on {gds}; see {folder / (top + '.log')}")
    return violations(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bairo.antenna",
        description="Magic's antenna check on drawn cells, after it has caught the made-up case.")
    parser.add_argument("--case", nargs=2, metavar=("GDS", "TOP"), required=True,
                        help="a cell that must show at least one violation")
    parser.add_argument("--cell", nargs=2, metavar=("GDS", "TOP"), action="append", default=[],
                        help="a drawn cell that must show none")
    parser.add_argument("--folder", default="build/antenna")
    arguments = parser.parse_args(argv)

    try:
        caught = check(*arguments.case, arguments.folder)
        if not caught:
            raise MeasurementError(f"the check found nothing on its case {arguments.case[0]}, so its silence counts for nothing")
        print(f"{arguments.case[1]}: {len(caught)} violation, as it must (ratio {caught[0][1]:g} against {caught[0][2]:g} on {caught[0][0]})")
        failed = 0
        for gds, top in arguments.cell:
            found = check(gds, top, arguments.folder)
            print(f"{top}: {len(found)} violations")
            for plane, ratio, limit in found:
                print(f"  {plane}: ratio {ratio:g} against {limit:g}")
            failed += len(found)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bairo.antenna: error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
