import shutil

import numpy as np
import pytest

from bench_files import STEP_S, emf_amplitude, figures, run_post, tone, write_wrdata

FALLING_S = 100e-9
RISING_S = 700e-9
WINDOW_S = 50e-9
END_S = 1.3e-6
HIGH_FIRST_DB, LOW_DB, HIGH_SECOND_DB = 20.0, 8.0, 19.0
HIGH_STACK_A, LOW_STACK_A = 3e-3, 1e-3
VCAS_V = 1.44
VCAS_DIPS = ((FALLING_S, 0.1, 100e-9), (RISING_S, -0.05, 200e-9))  # edge, step (V), time constant
VCAS_WINDOW_S = 10 / 1575.42e6


def vcas_trace(time):
    vcas = np.full(time.shape, VCAS_V)
    for edge, step, tau in VCAS_DIPS:
        vcas -= np.where(time >= edge, step * np.exp(-(time - edge) / tau), 0.0)
    return vcas


def vcas_distance_mv(edge):
    """Mean distance from VCAS_V, in closed form, over the ten periods that start 500 ns after the edge."""
    start, stop = edge + 500e-9, edge + 500e-9 + VCAS_WINDOW_S
    total = sum(step * tau * (np.exp(-(start - begin) / tau) - np.exp(-(stop - begin) / tau))
                for begin, step, tau in VCAS_DIPS if begin <= edge)
    return abs(total) / (stop - start) * 1e3


def settle(time, edge, before, after, span=300e-9):
    """Linear move from `before` to `after` over `span` following `edge`."""
    fraction = np.clip((time - edge) / span, 0, 1)
    return before + (after - before) * fraction


@pytest.fixture(scope="module")
def recording(tmp_path_factory):
    """One recording of the three gain regions, shared by the tests of this file."""
    time = np.arange(round(END_S / STEP_S)) * STEP_S
    gain_db = np.where(time < RISING_S,
                       settle(time, FALLING_S, HIGH_FIRST_DB, LOW_DB),
                       settle(time, RISING_S, LOW_DB, HIGH_SECOND_DB))
    stack = np.where(time < RISING_S,
                     settle(time, FALLING_S, HIGH_STACK_A, LOW_STACK_A),
                     settle(time, RISING_S, LOW_STACK_A, HIGH_STACK_A))
    emf_peak = emf_amplitude(-40)
    emf = tone(time, emf_peak, 0.2)
    load = tone(time, emf_peak / 2 * 10 ** (gain_db / 20), 1.4) + 0.01 * tone(time, emf_peak, 0, 2 * 1575.42e6)
    stack = stack + 0.2e-3 * tone(time, 1.0, 0.7)
    path = tmp_path_factory.mktemp("recording") / "function.dat"
    vcas = vcas_trace(time) + 2e-3 * tone(time, 1.0, 0.3)
    write_wrdata(path, "time", time,
                 [("v(rfout_load)", load), ("v(source_emf)", emf), ("i(vstack)", stack), ("v(xlna.xcore.vcas)", vcas)])
    return path


def write_function(folder, recording, edges_text=None):
    shutil.copy(recording, folder / "function.dat")
    text = edges_text or f"{FALLING_S:g} {RISING_S:g} {WINDOW_S:g}\n"
    (folder / "function_edges.dat").write_text(text)


def test_gains_and_steps_of_both_edges(tmp_path, recording):
    write_function(tmp_path, recording)
    assert figures(run_post("function", tmp_path)) == [
        ("hg_gain_db", pytest.approx(HIGH_FIRST_DB, abs=1e-4)),
        ("hg_gain_db", pytest.approx(HIGH_SECOND_DB, abs=1e-4)),
        ("lg_step_db", pytest.approx(HIGH_FIRST_DB - LOW_DB, abs=1e-4)),
        ("lg_step_db", pytest.approx(HIGH_SECOND_DB - LOW_DB, abs=1e-4)),
        ("stack_ma", pytest.approx(3.0, abs=1e-4)),
        ("vcas_settle_mv", pytest.approx(vcas_distance_mv(FALLING_S), abs=1e-3)),
        ("vcas_settle_mv", pytest.approx(vcas_distance_mv(RISING_S), abs=1e-3)),
    ]


def test_vcas_distances_are_those_of_a_slow_and_a_fast_edge():
    # 100 mV with 100 ns leaves 0.67 mV, 50 mV with 200 ns leaves 4.1 mV, before the first edge's rest
    assert vcas_distance_mv(FALLING_S) == pytest.approx(100 * np.exp(-5), rel=0.05)
    assert vcas_distance_mv(RISING_S) == pytest.approx(50 * np.exp(-2.5), rel=0.05)


@pytest.mark.parametrize("edges, message", [
    (f"{RISING_S:g} {FALLING_S:g} {WINDOW_S:g}\n", "not after falling"),
    (f"{FALLING_S:g} {FALLING_S + 520e-9:g} {WINDOW_S:g}\n", "after the rising edge"),
    (f"{30e-9:g} {RISING_S:g} {WINDOW_S:g}\n", "outside the data"),
    (f"{FALLING_S:g} {RISING_S + 100e-9:g} {WINDOW_S:g}\n", "outside the data"),
    (f"{FALLING_S:g} {RISING_S:g}\n", "expected 3 numbers"),
])
def test_bad_edges_are_refused(tmp_path, recording, edges, message):
    write_function(tmp_path, recording, edges)
    result = run_post("function", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_recording_without_vcas_is_refused(tmp_path, recording):
    write_function(tmp_path, recording)
    columns = np.loadtxt(tmp_path / "function.dat", skiprows=1)
    write_wrdata(tmp_path / "function.dat", "time", columns[:, 0],
                 [("v(rfout_load)", columns[:, 1]), ("v(source_emf)", columns[:, 2]), ("i(vstack)", columns[:, 3])])
    result = run_post("function", tmp_path)
    assert result.returncode != 0
    assert "v(xlna.xcore.vcas)" in result.stderr


@pytest.mark.parametrize("name", ["function.dat", "function_edges.dat"])
def test_missing_file_is_refused(tmp_path, recording, name):
    write_function(tmp_path, recording)
    (tmp_path / name).unlink()
    result = run_post("function", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
