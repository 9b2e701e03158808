import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F0_HZ = 1575.42e6
STEP_S = 1 / (32 * F0_HZ)


# SYNTHETIC FILES

def write_wrdata(path, scale_name, scale, vectors):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="% .8e", delimiter=" ")


def write_touchstone(path, frequencies, s):
    """Write a 2-port in the single-line layout of ngspice wrs2p."""
    lines = [
        "!2-port S-parameter file",
        "# Hz S RI R 50",
        "!freq           ReS11          ImS11          ReS21          ImS21"
        "          ReS12          ImS12          ReS22          ImS22",
    ]
    for frequency, matrix in zip(frequencies, s):
        values = [frequency]
        for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
            values += [matrix[row, column].real, matrix[row, column].imag]
        lines.append("".join(f" {value: .9e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def tone(time, amplitude, phase=0.0, frequency=F0_HZ):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def emf_amplitude(pin_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


# RUNNING

def run_post(bench, folder, **environment):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPO / "python"), env.get("PYTHONPATH")]))
    for name in [name for name in env if name.startswith("SIGNOFF_")]:
        del env[name]
    env.update({name: str(value) for name, value in environment.items()})
    return subprocess.run(
        [sys.executable, "-m", "bairo.post", bench, "--dir", str(folder)],
        capture_output=True, text=True, env=env, timeout=120)


def figures(result):
    """Figures of a post run as a list of (name, value), in printed order."""
    assert result.returncode == 0, result.stderr
    found = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found.append((name, float(value)))
    return found


def run_ngspice(deck, folder, **variables):
    """Run a deck from tests/cases in `folder` on one thread."""
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    command = ["ngspice", "-b", "-D", "num_threads=1"]
    for name, value in variables.items():
        command += ["-D", f"{name}={value}"]
    result = subprocess.run(command + [deck], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result
