import importlib.util
import math
import subprocess
import sys

import pytest

from bench_files import REPO

SCRIPT = REPO / "benches" / "downbond_coupling.py"
FIXTURE = REPO / "benches" / "fixture.spice"

spec = importlib.util.spec_from_file_location("downbond_coupling", SCRIPT)
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def check(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", str(path)], capture_output=True, text=True)


# GROVER'S FORMULA
# M = 0.2 l (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l) nH, l and d in mm

@pytest.mark.parametrize("length, distance, expected", [
    (1.0, 0.5, 0.16512),
    (1.0, 1.0, 0.09343),
    (0.5, 0.1, 0.14926),
])
def test_mutual_inductance(length, distance, expected):
    assert coupling.mutual_nh(length, distance) == pytest.approx(expected, abs=2e-5)


def test_mutual_inductance_falls_with_distance():
    assert coupling.mutual_nh(1.0, 0.5) > coupling.mutual_nh(1.0, 1.0) > coupling.mutual_nh(1.0, 1.5)


def test_far_filaments_follow_the_dipole_limit():
    # for d >> l, M -> 0.1 l^2 / d nH
    assert coupling.mutual_nh(0.1, 50.0) == pytest.approx(0.1 * 0.01 / 50.0, rel=1e-3)


# SIGNS

def test_src_written_pad_to_lead_takes_the_opposite_sign():
    lines = coupling.coupling_lines()
    line = next(line for line in lines if line.startswith("kvdd2_ls "))
    assert "{-bond_mutual(1*bond_scale, 1)" in line


def test_bonds_written_alike_are_coupled_with_positive_sign():
    lines = [line for line in coupling.coupling_lines() if line.startswith("kvss")]
    assert len(lines) == 28
    assert all("{bond_mutual(" in line for line in lines)


def test_bonds_on_different_sides_are_not_coupled():
    lines = coupling.coupling_lines()
    assert not any(" lrfin " in line and " ldrain" in line for line in lines)
    assert not any(" lls " in line and " liref" in line for line in lines)
    assert not any(" lrfin " in line and " lls" in line for line in lines)


def test_unequal_lengths_are_refused(monkeypatch):
    monkeypatch.setitem(coupling.SIDES, "input", [("la", 0.0, 1.0, "1n", True), ("lb", 0.5, 0.5, "0.5n", True)])
    with pytest.raises(ValueError):
        coupling.coupling_lines()


# FIXTURE

def test_fixture_holds_the_typed_lines():
    result = check(FIXTURE)
    assert result.returncode == 0, result.stderr


def test_changed_coupling_line_fails(tmp_path):
    text = FIXTURE.read_text().replace("{-bond_mutual(1*bond_scale, 1)", "{bond_mutual(1*bond_scale, 1)")
    assert text != FIXTURE.read_text()
    changed = tmp_path / "fixture.spice"
    changed.write_text(text)
    assert check(changed).returncode == 1


def test_fixture_without_a_block_fails(tmp_path):
    changed = tmp_path / "fixture.spice"
    changed.write_text(FIXTURE.read_text().replace("* BEGIN COUPLING", "* COUPLING"))
    result = check(changed)
    assert result.returncode != 0 and "no coupling block" in (result.stdout + result.stderr)


def test_missing_formula_fails(tmp_path):
    changed = tmp_path / "fixture.spice"
    changed.write_text(FIXTURE.read_text().replace(".func bond_mutual", "* .func bond_mutual"))
    assert check(changed).returncode == 1


def test_coupling_factor_at_nominal_length():
    # src two leads from vdd's second bond: 0.0934 nH over sqrt(1 nH x 1.45 nH)
    assert coupling.mutual_nh(1.0, 1.0) / math.sqrt(1.0 * 1.45) == pytest.approx(0.0776, abs=2e-4)
