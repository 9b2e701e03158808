import shutil

import numpy as np
import pytest

from bairo import post
from bench_files import CASES, figures, run_post, write_wrdata

FALLING_S = 100e-9
END_S = 2.6e-6
OPEN_END_S = 40.1e-6
ON_A = 7e-3
OFF_A = {("on", "hg"): 0.7e-9, ("on", "lg"): -0.8e-9, ("off", "hg"): 0.5e-9, ("off", "lg"): 0.6e-9}
OPEN_A = {("off", "gain0"): 0.4e-9, ("off", "gain1"): 0.45e-9, ("off", "gain2"): -0.5e-9, ("off", "both"): 0.55e-9,
          ("on", "gain0"): 0.6e-9, ("on", "gain1"): 0.65e-9, ("on", "gain2"): 0.7e-9, ("on", "both"): 0.75e-9}
TAU_S = 50e-9  # supply current after en falls
EN_TAU_S = 3e-6  # en pulled down from vdd once the pins are let go
SUPPLY_V = 1.8
CASE = CASES / "powerdown"


def falling_current(time, standing):
    return np.where(time < FALLING_S, ON_A, standing + (ON_A - standing) * np.exp(-(time - FALLING_S) / TAU_S))


def en_level(time):
    return np.where(time < FALLING_S, SUPPLY_V, SUPPLY_V * np.exp(-(time - FALLING_S) / EN_TAU_S))


def write_open(path, time, standing):
    write_wrdata(path, "time", time, [("i(vip)", falling_current(time, standing)), ("v(en)", en_level(time)),
                                      ("v(gain)", np.full(time.shape, SUPPLY_V / 2))])


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("powerdown")
    for name in ("powerdown_times.dat", "open_times.dat", "pd_pulls.dat"):
        shutil.copy(CASE / name, folder / name)
    time = np.arange(round(END_S / 2e-9) + 1) * 2e-9
    for (reference, mode), standing in OFF_A.items():
        write_wrdata(folder / f"pd_ref_{reference}_{mode}.dat", "time", time,
                     [("i(vip)", falling_current(time, standing)), ("v(iref)", np.full(time.shape, 15e-3)),
                      ("v(xlna.xcore.g3)", np.full(time.shape, 1e-8))])
    time = np.arange(round(OPEN_END_S / 10e-9) + 1) * 10e-9
    for (reference, case), standing in OPEN_A.items():
        write_open(folder / f"pd_open_ref_{reference}_{case}.dat", time, standing)
    return folder


def copy(tmp_path, run_folder):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    return folder


def values(found, name):
    return [value for key, value in found if key == name]


def test_open_pin_currents_and_en_level(tmp_path, run_folder):
    found = figures(run_post("powerdown", copy(tmp_path, run_folder)))
    expected = [abs(OPEN_A[(reference, case)]) * 1e9 for reference in ("off", "on") for case in post.OPEN_CASES]
    assert values(found, "open_na") == pytest.approx(expected, rel=1e-4)
    # the highest en level in the window is at its start, 35 us after the pins are let go
    assert values(found, "open_en_mv") == pytest.approx([SUPPLY_V * np.exp(-35e-6 / EN_TAU_S) * 1e3] * 8, rel=1e-3)


def test_driven_figures_stay(tmp_path, run_folder):
    found = figures(run_post("powerdown", copy(tmp_path, run_folder)))
    assert values(found, "off_na") == pytest.approx([0.5, 0.6], rel=1e-4)
    assert values(found, "ref_on_na") == pytest.approx([0.7, 0.8], rel=1e-4)
    assert len(values(found, "turnoff_na")) == 2


def test_pull_currents_are_means_before_en_falls(tmp_path, run_folder):
    found = dict(figures(run_post("powerdown", copy(tmp_path, run_folder))))
    # trapezoidal means of the fixture from 50 to 100 ns
    assert found["en_pull_ua"] == pytest.approx(0.382, rel=1e-6)
    assert found["gain_pull_ua"] == pytest.approx(0.362, rel=1e-6)


def test_a_spike_in_the_window_counts(tmp_path, run_folder):
    folder = copy(tmp_path, run_folder)
    time = np.arange(round(OPEN_END_S / 10e-9) + 1) * 10e-9
    path = folder / "pd_open_ref_on_gain1.dat"
    write_open(path, time, OPEN_A[("on", "gain1")])
    data = np.loadtxt(path, skiprows=1)
    data[np.argmin(np.abs(data[:, 0] - 38e-6)), 1] = -2e-6
    header = path.read_text().splitlines()[0]
    np.savetxt(path, data, fmt="% .8e", header=header, comments="")
    assert max(values(figures(run_post("powerdown", folder)), "open_na")) == pytest.approx(2000, rel=1e-6)


def test_a_short_open_record_fails(tmp_path, run_folder):
    folder = copy(tmp_path, run_folder)
    time = np.arange(round(30e-6 / 10e-9) + 1) * 10e-9
    write_open(folder / "pd_open_ref_off_both.dat", time, 1e-9)
    result = run_post("powerdown", folder)
    assert result.returncode == 1 and result.stdout == ""
    assert "pd_open_ref_off_both.dat: data span" in result.stderr


def test_a_missing_open_record_fails(tmp_path, run_folder):
    folder = copy(tmp_path, run_folder)
    (folder / "pd_open_ref_on_gain0.dat").unlink()
    result = run_post("powerdown", folder)
    assert result.returncode == 1 and result.stdout == ""
    assert "pd_open_ref_on_gain0.dat" in result.stderr


def test_pulls_need_points_before_en_falls(tmp_path, run_folder):
    folder = copy(tmp_path, run_folder)
    write_wrdata(folder / "pd_pulls.dat", "time", np.array([0.0, 40e-9, 120e-9]),
                 [("i(ven_pin)", np.full(3, 1e-7)), ("i(vgain_pin)", np.full(3, 1e-7))])
    result = run_post("powerdown", folder)
    assert result.returncode == 1
    assert "fewer than two points before en falls" in result.stderr
