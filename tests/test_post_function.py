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
    write_wrdata(path, "time", time,
                 [("v(rfout_load)", load), ("v(source_emf)", emf), ("i(vstack)", stack)])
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
    ]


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


@pytest.mark.parametrize("name", ["function.dat", "function_edges.dat"])
def test_missing_file_is_refused(tmp_path, recording, name):
    write_function(tmp_path, recording)
    (tmp_path / name).unlink()
    result = run_post("function", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
