import math

import numpy as np
import pytest

from bench_files import STEP_S, emf_amplitude, figures, run_ngspice, run_post, tone, write_wrdata

LEVELS_DBM = [-40, -30, -25, -22, -21, -20.5, -20, -19.5, -19, -18, -16, -15, -14.5, -14,
              -13.5, -13, -12.5, -12]
DWELL_SAMPLES = 32 * 20
MODES = {"hg": (10.0, 1450.0), "lg": (3.0, 100.0)}  # a1, a3 of vout = a1 vin - a3 vin^3
BIAS_A = 7e-3
TRANSCONDUCTANCE_S = 0.05  # source current = BIAS_A + TRANSCONDUCTANCE_S vin


def expected_peak_ratio(transconductance=TRANSCONDUCTANCE_S):
    return transconductance * emf_amplitude([-16.0])[0] / 2 / BIAS_A


PROBE_BIAS_V = 1.0
PROBE_GAIN = 7.0  # drain of the probe device = PROBE_BIAS_V + PROBE_GAIN * emf
SUPPLY_V = 1.8


def expected_peak_v(level_dbm):
    return PROBE_BIAS_V + PROBE_GAIN * emf_amplitude([level_dbm])[0]


def expected_limit_dbm(limit_v=1.95):
    below = max(level for level in LEVELS_DBM if expected_peak_v(level) <= limit_v)
    above = min(level for level in LEVELS_DBM if expected_peak_v(level) > limit_v)
    low, high = expected_peak_v(below), expected_peak_v(above)
    return below + (above - below) * (limit_v - low) / (high - low)


def expected_figures(transconductance=TRANSCONDUCTANCE_S, peak_tolerance_v=0.002):
    found = []
    for mode, level in (("lg", -16.0), ("hg", -25.0)):
        found += [
            (f"{mode}_ip1db_dbm", pytest.approx(expected_p1db(*MODES[mode]), abs=0.05)),
            (f"{mode}_peak_v", pytest.approx(expected_peak_v(level), abs=peak_tolerance_v)),
            # a peak 2 to 5 mV off moves the interpolated crossing by up to 0.1 dB
            (f"{mode}_input_limit_dbm", pytest.approx(expected_limit_dbm(), abs=0.1)),
        ]
    return found + [("lg_source_peak_ratio", pytest.approx(expected_peak_ratio(transconductance), rel=0.01)),
                    ("device_limit_v", pytest.approx(1.95)), ("sweep_top_dbm", max(LEVELS_DBM))]


def post(folder, vdd=SUPPLY_V):
    return run_post("compression", folder, SIGNOFF_VDD=vdd)


def expected_p1db(a1, a3, first_dbm=-40.0):
    """1 dB point of the cubic at a matched input, against its gain at the first step."""
    c = 0.75 * a3 / a1
    swing = 100 * 1e-3 * 10 ** (first_dbm / 10)
    target = (1 - 10 ** (-1 / 20) * (1 - c * swing)) / c
    return 10 * math.log10(target / 100 / 1e-3)


def write_sweep(folder, mode, a1, a3, levels=LEVELS_DBM, listed=None):
    time = np.arange(DWELL_SAMPLES * len(levels)) * STEP_S
    amplitude = np.repeat(emf_amplitude(levels), DWELL_SAMPLES)
    emf = tone(time, amplitude, 0.3)
    rfin = emf / 2
    load = a1 * rfin - a3 * rfin ** 3
    write_wrdata(folder / f"{mode}_compression.dat", "time", time,
                 [("v(rfout_load)", load), ("v(source_emf)", emf)])
    write_wrdata(folder / f"{mode}_terminals.dat", "time", time,
                 [("v(d)", PROBE_BIAS_V + PROBE_GAIN * emf), ("v(g)", 0.5 + 0 * time), ("v(s)", 0 * time)])
    (folder / "devices.dat").write_text("probe d g s\n")
    if mode == "lg":
        write_wrdata(folder / "lg_source_current.dat", "time", time,
                     [("i(vstack)", BIAS_A + TRANSCONDUCTANCE_S * rfin)])
    dwell_s = DWELL_SAMPLES * STEP_S
    lines = [f"{number * dwell_s!r} {(number + 1) * dwell_s!r} {level}"
             for number, level in enumerate(listed or levels)]
    (folder / f"{mode}_compression_steps.dat").write_text("\n".join(lines) + "\n")


def write_both(folder):
    for mode, (a1, a3) in MODES.items():
        write_sweep(folder, mode, a1, a3)


def test_cubic_amplifier(tmp_path):
    write_both(tmp_path)
    assert figures(post(tmp_path)) == expected_figures()


def test_cubic_amplifier_in_ngspice(tmp_path):
    run_ngspice("cubic_compression.sp", tmp_path)
    # linearize at 32 points a period takes up to 0.5% off the swing
    assert figures(post(tmp_path)) == expected_figures(peak_tolerance_v=0.005)


def test_peak_ratio_is_taken_at_minus_16_dbm(tmp_path):
    write_both(tmp_path)
    write_wrdata(tmp_path / "lg_source_current.dat", "time",
                 np.arange(DWELL_SAMPLES * len(LEVELS_DBM)) * STEP_S,
                 [("i(vstack)", np.repeat([BIAS_A if level != -16 else 2 * BIAS_A for level in LEVELS_DBM],
                                          DWELL_SAMPLES))])
    assert dict(figures(post(tmp_path)))["lg_source_peak_ratio"] == pytest.approx(1.0)


def test_device_limit_follows_a_supply_above_the_rating(tmp_path):
    write_both(tmp_path)
    found = dict(figures(post(tmp_path, vdd=1.98)))
    assert found["device_limit_v"] == pytest.approx(1.98)
    assert found["hg_input_limit_dbm"] == pytest.approx(expected_limit_dbm(1.98), abs=0.1)


def test_gate_drain_voltage_of_another_device_is_found(tmp_path):
    write_both(tmp_path)
    (tmp_path / "devices.dat").write_text("probe d g s\nupside s d g\n")
    found = dict(figures(post(tmp_path)))
    # the second device's gate is the probe's drain and its drain the probe's source
    assert found["hg_peak_v"] == pytest.approx(expected_peak_v(-25.0), abs=0.002)


def test_sweep_that_never_reaches_the_limit_says_so(tmp_path):
    write_both(tmp_path)
    time = np.arange(DWELL_SAMPLES * len(LEVELS_DBM)) * STEP_S
    for mode in MODES:
        write_wrdata(tmp_path / f"{mode}_terminals.dat", "time", time,
                     [("v(d)", 1.0 + 0 * time), ("v(g)", 0.5 + 0 * time), ("v(s)", 0 * time)])
    found = dict(figures(post(tmp_path)))
    assert found["hg_input_limit_dbm"] == max(LEVELS_DBM)
    assert found["sweep_top_dbm"] == max(LEVELS_DBM)


def test_peaks_over_the_limit_at_the_first_step_give_no_input_limit(tmp_path):
    write_both(tmp_path)
    time = np.arange(DWELL_SAMPLES * len(LEVELS_DBM)) * STEP_S
    write_wrdata(tmp_path / "lg_terminals.dat", "time", time,
                 [("v(d)", 2.5 + 0 * time), ("v(g)", 0.5 + 0 * time), ("v(s)", 0 * time)])
    found = dict(figures(post(tmp_path)))
    assert found["lg_peak_v"] == pytest.approx(2.5)
    assert "lg_input_limit_dbm" not in found
    assert found["hg_input_limit_dbm"] == pytest.approx(expected_limit_dbm(), abs=0.1)


def test_missing_terminal_file_is_refused(tmp_path):
    write_both(tmp_path)
    (tmp_path / "hg_terminals.dat").unlink()
    refused(tmp_path, "missing")


def test_device_on_an_unsaved_net_is_refused(tmp_path):
    write_both(tmp_path)
    (tmp_path / "devices.dat").write_text("probe d g s\nother d g nowhere\n")
    refused(tmp_path, "no vector 'v(nowhere)'")


def test_garbled_device_line_is_refused(tmp_path):
    write_both(tmp_path)
    (tmp_path / "devices.dat").write_text("probe d g\n")
    refused(tmp_path, "expected 'name drain gate source'")


def test_missing_supply_is_refused(tmp_path):
    write_both(tmp_path)
    result = run_post("compression", tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def refused(folder, message):
    result = post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_no_compression_is_refused(tmp_path):
    write_both(tmp_path)
    write_sweep(tmp_path, "hg", 10.0, 0.0)
    refused(tmp_path, "never falls")


def test_listed_power_must_match_the_source(tmp_path):
    write_both(tmp_path)
    write_sweep(tmp_path, "lg", *MODES["lg"], listed=[level + 3 for level in LEVELS_DBM])
    refused(tmp_path, "available")


def test_steps_out_of_order_are_refused(tmp_path):
    write_both(tmp_path)
    levels = LEVELS_DBM[:3] + [LEVELS_DBM[4], LEVELS_DBM[3]] + LEVELS_DBM[5:]
    write_sweep(tmp_path, "hg", *MODES["hg"], levels=levels)
    refused(tmp_path, "does not rise")


def test_missing_steps_file_is_refused(tmp_path):
    write_both(tmp_path)
    (tmp_path / "lg_compression_steps.dat").unlink()
    refused(tmp_path, "missing")


def test_garbled_steps_line_is_refused(tmp_path):
    write_both(tmp_path)
    path = tmp_path / "hg_compression_steps.dat"
    path.write_text(path.read_text().replace(" -22\n", " -22 dBm\n"))
    refused(tmp_path, "expected 3 numbers")


def test_dwell_past_the_data_is_refused(tmp_path):
    write_both(tmp_path)
    path = tmp_path / "hg_compression_steps.dat"
    path.write_text(path.read_text() + "1e-6 1.1e-6 -11\n")
    refused(tmp_path, "outside the data")


def test_missing_source_current_is_refused(tmp_path):
    write_both(tmp_path)
    (tmp_path / "lg_source_current.dat").unlink()
    refused(tmp_path, "missing")


def test_sweep_without_a_minus_16_dbm_step_is_refused(tmp_path):
    levels = [level for level in LEVELS_DBM if level != -16]
    for mode, (a1, a3) in MODES.items():
        write_sweep(tmp_path, mode, a1, a3, levels=levels)
    refused(tmp_path, "one step at -16 dBm")


def test_source_current_without_bias_is_refused(tmp_path):
    write_both(tmp_path)
    time = np.arange(DWELL_SAMPLES * len(LEVELS_DBM)) * STEP_S
    write_wrdata(tmp_path / "lg_source_current.dat", "time", time, [("i(vstack)", -BIAS_A + 0 * time)])
    refused(tmp_path, "not positive")
