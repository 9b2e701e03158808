import numpy as np
import pytest

from bench_files import figures, run_post, write_wrdata


def write_supply(folder, end_s=2e-6):
    """Start-up surge of 50 mA, then a ramp from 3.6 mA at 0.9 us that averages 6 mA over 1 us to 2 us."""
    generator = np.random.default_rng(7)
    inner = np.sort(generator.uniform(0, end_s, 300))
    time = np.unique(np.concatenate(([0, 0.5e-6, 0.8999e-6, 0.9e-6, end_s], inner)))
    ramp = 4e-3 + 4e-3 * (time - 1e-6) / 1e-6
    current = np.where(time < 0.9e-6, 50e-3, ramp)
    write_wrdata(folder / "supply.dat", "time", time, [("i(vdd)", -current)])


def test_average_power_after_one_microsecond(tmp_path):
    write_supply(tmp_path)
    assert figures(run_post("supply", tmp_path, SIGNOFF_VDD=1.8)) == [
        ("hg_power_mw", pytest.approx(1.8 * 6.0, abs=1e-4))]


def test_step_current(tmp_path):
    # 50 mA until 0.95 us, 5 mA until 1.5 us, then 7 mA
    time = np.array([0, 0.5e-6, 0.95e-6, 0.951e-6, 1.2e-6, 1.5e-6, 1.500001e-6, 1.7e-6, 2e-6])
    current = np.array([50, 50, 50, 5, 5, 5, 7, 7, 7]) * 1e-3
    write_wrdata(tmp_path / "supply.dat", "time", time, [("i(vdd)", -current)])
    assert figures(run_post("supply", tmp_path, SIGNOFF_VDD=1.8)) == [
        ("hg_power_mw", pytest.approx(1.8 * 6.0, abs=1e-4))]


def test_supply_voltage_scales_the_power(tmp_path):
    write_supply(tmp_path)
    assert figures(run_post("supply", tmp_path, SIGNOFF_VDD=1.62)) == [
        ("hg_power_mw", pytest.approx(1.62 * 6.0, abs=1e-4))]


@pytest.mark.parametrize("case, message", [
    ("short", "before 1.1e-06 s"),
    ("no vdd", "SIGNOFF_VDD"),
    ("bad vdd", "SIGNOFF_VDD"),
    ("missing", "missing"),
    ("wrong vector", "i(vdd)"),
    ("time backwards", "backwards"),
])
def test_refusals(tmp_path, case, message):
    environment = {"SIGNOFF_VDD": 1.8}
    if case == "short":
        write_supply(tmp_path, end_s=1.05e-6)
    else:
        write_supply(tmp_path)
    path = tmp_path / "supply.dat"
    if case == "no vdd":
        environment = {}
    elif case == "bad vdd":
        environment = {"SIGNOFF_VDD": "1.8V"}
    elif case == "missing":
        path.unlink()
    elif case == "wrong vector":
        path.write_text(path.read_text().replace("i(vdd)", "i(vss)", 1))
    elif case == "time backwards":
        lines = path.read_text().splitlines()
        lines[20], lines[21] = lines[21], lines[20]
        path.write_text("\n".join(lines) + "\n")
    result = run_post("supply", tmp_path, **environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
