import math

import numpy as np
import pytest

from bairo import MeasurementError, model, records, spectrum
from bench_files import emf_amplitude, figures, run_ngspice, run_post, write_wrdata

WANTED_HZ = 1575.42e6
BLOCKER_HZ = 1.85e9
STEP_S = 1 / (64 * BLOCKER_HZ)
A1, A3 = 3.0, 100.0  # vout = a1 vin - a3 vin^3 in the cubic decks


# SINUSOID FIT

def test_fit_of_two_unrelated_tones_and_their_products():
    time = np.arange(round(150e-9 / STEP_S)) * STEP_S
    lines = {WANTED_HZ: (2e-3, 0.4), BLOCKER_HZ: (0.3, -1.1), 2 * BLOCKER_HZ - WANTED_HZ: (1e-4, 2.0),
             BLOCKER_HZ - WANTED_HZ: (5e-4, 0.3), 2 * BLOCKER_HZ: (0.02, 1.7)}
    signal = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                 for frequency, (amplitude, phase) in lines.items())
    # slow settling of the bias after a step, which the constant and the line take up
    signal = signal + 0.05 + 2e-3 * np.exp(-time / 500e-9)
    frequencies = sorted(lines)
    phasors = spectrum.fit_tones(time, signal, frequencies, 43.1e-9, 139.7e-9)
    for frequency, phasor in zip(frequencies, phasors):
        amplitude, phase = lines[frequency]
        assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
        assert np.angle(phasor) == pytest.approx(phase, abs=1e-3)


def test_wanted_tone_beside_a_blocker_41_db_larger():
    """A product left out of the fit at -60 dBc of the blocker moves the wanted tone by under 0.01 dB."""
    time = np.arange(round(200e-9 / STEP_S)) * STEP_S
    signal = (2e-3 * np.cos(2 * np.pi * WANTED_HZ * time) + 0.225 * np.cos(2 * np.pi * BLOCKER_HZ * time)
              + 0.225e-3 * np.cos(2 * np.pi * (3 * WANTED_HZ - 2 * BLOCKER_HZ) * time))
    phasor = spectrum.fit_tones(time, signal, [WANTED_HZ, BLOCKER_HZ], 99e-9, 199e-9)[0]
    assert abs(20 * math.log10(abs(phasor) / 2e-3)) < 0.01


def test_tones_within_one_bin_are_refused():
    time = np.arange(round(100e-9 / STEP_S)) * STEP_S
    with pytest.raises(MeasurementError, match="cannot be told apart"):
        spectrum.fit_tones(time, np.zeros_like(time), [WANTED_HZ, WANTED_HZ + 5e6], 0, 100e-9)


def test_fit_window_outside_the_data_is_refused():
    time = np.arange(round(100e-9 / STEP_S)) * STEP_S
    with pytest.raises(MeasurementError, match="outside the data"):
        spectrum.fit_tones(time, np.zeros_like(time), [WANTED_HZ], 50e-9, 150e-9)


def test_tone_above_half_the_sample_rate_is_refused():
    time = np.arange(round(100e-9 / STEP_S)) * STEP_S
    with pytest.raises(MeasurementError, match="half the sample rate"):
        spectrum.fit_tones(time, np.zeros_like(time), [0.6 / STEP_S], 0, 100e-9)


# 1 DB CROSSING

def test_crossing_is_interpolated_between_the_steps_around_it():
    levels = [-40, -12, -11, -10, -9]
    gains = [7.0, 6.8, 6.5, 5.8, 5.0]
    assert spectrum.drop_point(levels, gains) == pytest.approx(-11 + 0.5 / 0.7)


def test_crossing_not_reached_is_none():
    assert spectrum.drop_point([-40, -20, -10, 0, 10], [7.0, 6.9, 6.5, 6.2, 6.01]) is None


def test_crossing_on_levels_out_of_order_is_refused():
    with pytest.raises(MeasurementError, match="does not rise"):
        spectrum.drop_point([-40, -10, -12], [7.0, 6.0, 5.0])


# MODEL SWEEP

def synthetic_desense(point_dbm, unsettled_dbm=None, message="harmonic balance of M1 did not settle in 400 rounds"):
    """Stand-in for model.desense_curve: 1 dB of desense at `point_dbm`, failing from `unsettled_dbm` up."""
    calls = []

    def desense_curve(parameters, mode, blocker_hz, levels, signal_dbm=-60.0):
        level = float(levels[0])
        calls.append(level)
        if unsettled_dbm is not None and level >= unsettled_dbm - 1e-9:
            raise MeasurementError(message)
        return np.array([10.0 - 10 ** ((level - point_dbm) / 10)])
    return desense_curve, calls


def test_model_sweep_refines_the_last_step(monkeypatch):
    curve, calls = synthetic_desense(-8.63)
    monkeypatch.setattr(model, "desense_curve", curve)
    record = records.desense_record(None, "lg", BLOCKER_HZ)
    # the synthetic gain falls exactly 1 dB below its value at -40 dBm here
    exact = -8.63 + 10 * math.log10(1 + 10 ** ((-40 + 8.63) / 10))
    assert record.point_dbm == pytest.approx(exact, abs=0.005)
    assert max(calls) == pytest.approx(-8.0)
    assert np.allclose(np.diff(record.levels[-11:]), records.FINE_DB)
    assert record.text() == f"{record.point_dbm:.2f}"


def test_model_sweep_not_reached_by_the_top(monkeypatch):
    curve, _ = synthetic_desense(20.0)
    monkeypatch.setattr(model, "desense_curve", curve)
    record = records.desense_record(None, "lg", BLOCKER_HZ)
    assert record.point_dbm is None
    assert record.text() == "not reached by +10 dBm"


def test_model_sweep_that_does_not_settle_is_a_result(monkeypatch):
    curve, _ = synthetic_desense(0.0, unsettled_dbm=-5.0)
    monkeypatch.setattr(model, "desense_curve", curve)
    record = records.desense_record(None, "hg", BLOCKER_HZ)
    assert record.point_dbm is None
    assert record.top_dbm == -6.0
    assert record.text() == "did not settle at -5.0 dBm"


def test_other_model_errors_stop_the_sweep(monkeypatch):
    curve, _ = synthetic_desense(0.0, unsettled_dbm=-40.0, message="M1 transfer fit misses the sweep")
    monkeypatch.setattr(model, "desense_curve", curve)
    with pytest.raises(MeasurementError, match="transfer fit"):
        records.desense_record(None, "hg", BLOCKER_HZ)


# BENCH POST-PROCESSING ON THE CUBIC AMPLIFIER

def cubic_gain_db(wanted_dbm, blocker_dbm):
    """Wanted-tone transducer gain of the cubic at a matched input with a blocker."""
    wanted = emf_amplitude(wanted_dbm) / 2
    blocker = emf_amplitude(blocker_dbm) / 2
    return 20 * math.log10(A1 - 0.75 * A3 * wanted ** 2 - 1.5 * A3 * blocker ** 2)


def cubic_iip3_dbm(level_dbm):
    """Pin + (P1 - P3)/2 of the cubic, with the fundamental's own compression."""
    amplitude = emf_amplitude(level_dbm) / 2
    first = A1 * amplitude - 2.25 * A3 * amplitude ** 3
    third = 0.75 * A3 * amplitude ** 3
    return level_dbm + 10 * math.log10(first / third)


def test_desense_of_the_cubic_in_ngspice(tmp_path):
    run_ngspice("cubic_desense.sp", tmp_path)
    levels = [-40] + list(range(-20, -12))
    expected = [cubic_gain_db(-50, level) for level in levels]
    found = figures(run_post("desense", tmp_path))
    assert found[:-1] == [("lg_gain_db", pytest.approx(gain, abs=0.005)) for gain in expected]
    assert found[-1] == ("lg_desense_1db_dbm", pytest.approx(spectrum.drop_point(levels, expected), abs=0.01))
    exact = 10 * math.log10((2 * math.sqrt(A1 * (1 - 10 ** -0.05) / (1.5 * A3))) ** 2 / 400 / 1e-3)
    assert found[-1][1] == pytest.approx(exact, abs=0.05)


def test_two_tone_of_the_cubic_in_ngspice(tmp_path):
    run_ngspice("cubic_two_tone.sp", tmp_path)
    found = dict()
    for name, value in figures(run_post("two_tone", tmp_path)):
        found.setdefault(name, []).append(value)
    assert found["lg_iip3_dbm"] == [pytest.approx(cubic_iip3_dbm(level), abs=0.005) for level in (-35, -30)]
    assert found["lg_im3_slope"] == [pytest.approx(3.0, abs=0.005)]


def write_desense(folder, listed_dbm, true_dbm, wanted_dbm=-50.0, dwell_s=120e-9):
    time = np.arange(round(dwell_s * len(true_dbm) / STEP_S)) * STEP_S
    blocker = np.repeat(emf_amplitude(true_dbm), round(dwell_s / STEP_S))[:time.size]
    wanted = emf_amplitude(wanted_dbm)
    emf = wanted * np.sin(2 * np.pi * WANTED_HZ * time) + blocker * np.sin(2 * np.pi * BLOCKER_HZ * time)
    write_wrdata(folder / "desense.dat", "time", time, [("v(rfout_load)", 1.5 * emf), ("v(source_emf)", emf)])
    (folder / "desense_tones.dat").write_text(f"{WANTED_HZ} {BLOCKER_HZ} {wanted_dbm}\n")
    (folder / "desense_steps.dat").write_text("".join(
        f"{index * dwell_s!r} {(index + 1) * dwell_s!r} {level}\n" for index, level in enumerate(listed_dbm)))


def test_linear_amplifier_has_no_crossing(tmp_path):
    write_desense(tmp_path, [-40, -10, -8], [-40, -10, -8])
    assert figures(run_post("desense", tmp_path)) == [("lg_gain_db", pytest.approx(20 * math.log10(3.0), abs=1e-4))] * 3


def test_listed_blocker_must_match_the_source(tmp_path):
    write_desense(tmp_path, [-40, -10, -8], [-40, -10, -7])
    result = run_post("desense", tmp_path)
    assert result.returncode != 0
    assert "step 3 lists -8.0000 dBm" in result.stderr


# TRANSISTOR TABLE

def test_moves_over_0p1_db_are_marked():
    check = records.Check("IIP3 at -30 dBm a tone (dBm)", (-0.80, -0.85, -0.81, -0.95), 0.88)
    assert check.move() == pytest.approx(0.15)
    assert not check.converged()
    row = records.transistor_rows([check])[0]
    assert row[5:] == ["0.150", "no", "0.880", "-1.680"]
    markdown, _ = records.transistor_documents([check], True, [-40, -10], (1.85e9, -40), "build/records/transistor")
    assert "so not counted: IIP3 at -30 dBm a tone (dBm)." in markdown


def test_slope_moves_are_not_judged_in_db():
    check = records.Check("IM3 slope", (3.04, 3.20, 3.05, 3.06), 3.03, in_db=False)
    assert check.converged()
