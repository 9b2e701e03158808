import shutil

import numpy as np
import pytest

from bairo import MeasurementError, post
from bench_files import CASES, STEP_S, emf_amplitude, figures, run_post, tone, write_wrdata

WINDOW_S = 100e-9
GAIN_FALLS_S = 150e-9
SETTLE_S = 500e-9
RISING_S = 50e-9
DELAY_S = 2e-6
SETTLED_END_S = 0.75e-6
TURNON_END_S = RISING_S + DELAY_S + WINDOW_S
SETTLED_DB = {"hg": 20.0, "lg": 7.0}
OFF_DB = -43.0
TAU_S = {"hg": 60e-9, "lg": 90e-9}  # time constant of the synthetic turn-on, on the voltage gain
CASE = CASES / "turnon" / "turnon_curve.dat"


def record(path, time, gain_db):
    emf_peak = emf_amplitude(-40)
    emf = tone(time, emf_peak, 0.3)
    load = tone(time, emf_peak / 2 * 10 ** (gain_db / 20), 1.1)
    write_wrdata(path, "time", time, [("v(rfout_load)", load), ("v(source_emf)", emf)])


def turnon_gain_db(time, mode):
    """Voltage gain from the off level to the settled one, exponentially after en rises."""
    off, on = 10 ** (OFF_DB / 20), 10 ** (SETTLED_DB[mode] / 20)
    rise = np.where(time >= RISING_S, 1 - np.exp(-(time - RISING_S) / TAU_S[mode]), 0.0)
    return 20 * np.log10(off + (on - off) * rise)


def crossing_ns(mode):
    """Time after en rises at which the synthetic gain comes within 0.5 dB of its settled value."""
    return -TAU_S[mode] * np.log(1 - 10 ** (-0.5 / 20)) * 1e9


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("turnon")
    time = np.arange(round(SETTLED_END_S / STEP_S) + 1) * STEP_S
    record(folder / "turnon_settled.dat", time,
           np.where(time < GAIN_FALLS_S, SETTLED_DB["hg"], SETTLED_DB["lg"]))
    time = np.arange(round(TURNON_END_S / STEP_S) + 1) * STEP_S
    for mode in post.MODES:
        record(folder / f"turnon_{mode}.dat", time, turnon_gain_db(time, mode))
    (folder / "turnon_times.dat").write_text(
        f"{WINDOW_S:g} {GAIN_FALLS_S:g} {SETTLE_S:g} {RISING_S:g} {DELAY_S:g}\n")
    return folder


def test_figures_and_curve_of_an_exponential_turn_on(tmp_path, run_folder):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    found = dict((name, value) for name, value in figures(run_post("turnon", folder)) if name != "on_error_db")
    assert found["hg_settled_db"] == pytest.approx(SETTLED_DB["hg"], abs=1e-4)
    assert found["lg_settled_db"] == pytest.approx(SETTLED_DB["lg"], abs=1e-4)
    assert found["hg_turnon_db"] == pytest.approx(SETTLED_DB["hg"], abs=1e-4)
    # A window's gain is that of its mean amplitude, so it settles within two windows of the crossing.
    for mode in post.MODES:
        assert crossing_ns(mode) <= found[f"{mode}_turnon_ns"] <= crossing_ns(mode) + 20

    settled, time_ns, gains = post.read_turnon_curve(folder / post.TURNON_CURVE)
    assert settled == pytest.approx(SETTLED_DB, abs=1e-4)
    assert time_ns[0] == pytest.approx(-RISING_S * 1e9 + 10)
    assert time_ns[-1] == pytest.approx((DELAY_S + WINDOW_S) * 1e9)
    assert np.allclose(np.diff(time_ns), 10)
    before = time_ns <= 0
    assert np.allclose(gains["hg"][before], OFF_DB, atol=1e-3)
    assert gains["lg"][-1] == pytest.approx(SETTLED_DB["lg"], abs=1e-4)
    assert np.all(np.diff(gains["hg"][~before]) >= -1e-6)


def test_on_error_is_read_at_the_delay(tmp_path, run_folder):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    errors = [value for name, value in figures(run_post("turnon", folder)) if name == "on_error_db"]
    assert errors == [pytest.approx(0, abs=1e-4), pytest.approx(0, abs=1e-4)]


def test_a_gain_that_never_settles_prints_no_settling_time(tmp_path, run_folder):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    time = np.arange(round(TURNON_END_S / STEP_S) + 1) * STEP_S
    record(folder / "turnon_lg.dat", time, turnon_gain_db(time, "lg") - 1.0)
    result = run_post("turnon", folder)
    names = [name for name, _ in figures(result)]
    assert "hg_turnon_ns" in names and "lg_turnon_ns" not in names
    assert "lg_turnon_ns is not printed" in result.stderr
    errors = [value for name, value in figures(result) if name == "on_error_db"]
    assert errors[1] == pytest.approx(1.0, abs=1e-3)


# THE CURVE FILE

def test_reads_the_made_up_curve():
    settled, time_ns, gains = post.read_turnon_curve(CASE)
    assert settled == {"hg": 20.0, "lg": 7.0}
    assert list(time_ns) == [-20, -10, 0, 100, 200, 300, 400, 500, 2000]
    assert gains["hg"][4] == 18.0 and gains["lg"][5] == 6.4
    after = time_ns > 0
    assert post.settling_time_ns(time_ns[after], gains["hg"][after], settled["hg"]) == 300
    assert post.settling_time_ns(time_ns[after], gains["lg"][after], settled["lg"]) == 400


@pytest.mark.parametrize("replaced, message", [
    (("settled_db 20.0000 7.0000", "settled 20.0000 7.0000"), ":1: expected 'settled_db HG LG'"),
    (("settled_db 20.0000 7.0000", "settled_db 20.0000"), ":1: expected 'settled_db HG LG'"),
    (("time_ns hg_gain_db lg_gain_db", "time_ns lg_gain_db hg_gain_db"), ":2: header is"),
    (("300.0 19.6000 6.4000", "300.0 19.6000"), ":8: 2 numbers, expected 3"),
    (("300.0 19.6000 6.4000", "300.0 19.6000 nan"), ":8: value 'nan' is not finite"),
    (("500.0 20.0000 7.0000", "400.0 20.0000 7.0000"), "time does not increase"),
])
def test_garbled_curve_fails(tmp_path, replaced, message):
    text = CASE.read_text()
    assert replaced[0] in text
    path = tmp_path / post.TURNON_CURVE
    path.write_text(text.replace(*replaced))
    with pytest.raises(MeasurementError, match=message):
        post.read_turnon_curve(path)


def test_curve_with_no_data_fails(tmp_path):
    path = tmp_path / post.TURNON_CURVE
    path.write_text("\n".join(CASE.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(MeasurementError, match="at least one line of data"):
        post.read_turnon_curve(path)
