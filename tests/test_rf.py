import numpy as np
import pytest

from bairo import MeasurementError
from bairo import rf
from bench_files import F0_HZ, write_touchstone


def two_port(s11, s21, s12, s22):
    s = np.zeros((np.size(s11), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def amplifier(path, s12, frequencies=(1e9, F0_HZ, 2e9)):
    """S11 = 0.2, S22 = 0.3, S21 = 10 and the given S12 at every point."""
    count = len(frequencies)
    s = two_port([0.2] * count, [10.0] * count, s12, [0.3] * count)
    write_touchstone(path, frequencies, s)
    return rf.read_touchstone(path)


# KNOWN ANSWERS

def test_amplifier_of_known_k(tmp_path):
    network = amplifier(tmp_path / "amp.s2p", [0.05] * 3)
    assert rf.s_db_at(network, 1, 0) == pytest.approx(20.0, abs=1e-6)
    assert rf.s_db_at(network, 0, 0) == pytest.approx(-13.9794, abs=1e-4)
    assert rf.s_db_at(network, 0, 1) == pytest.approx(-26.0206, abs=1e-4)
    # delta = 0.2 * 0.3 - 0.05 * 10 = -0.44, K = (1 - 0.04 - 0.09 + 0.1936) / (2 * 0.5)
    assert rf.largest_delta(network) == pytest.approx(0.44, abs=1e-7)
    assert rf.least_k(network) == pytest.approx(1.0636, abs=1e-6)


def test_complex_entries(tmp_path):
    s = two_port([0.1j], [-2.0], [0.1j], [-0.2])
    write_touchstone(tmp_path / "phase.s2p", [F0_HZ], s)
    network = rf.read_touchstone(tmp_path / "phase.s2p")
    # delta = 0.1j * -0.2 - 0.1j * -2 = 0.18j, K = (1 - 0.01 - 0.04 + 0.0324) / 0.4
    assert rf.largest_delta(network) == pytest.approx(0.18, abs=1e-7)
    assert rf.least_k(network) == pytest.approx(2.456, abs=1e-6)
    assert rf.s_db_at(network, 1, 0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("s12, k_min, k_hz, delta_max", [
    # delta = 0.06 - 10 S12; K = (0.87 + delta^2) / (20 S12)
    ([0.08, 0.05, 0.03], 1.4176 / 1.6, 1e9, 0.74),
    ([0.03, 0.05, 0.08], 1.4176 / 1.6, 2e9, 0.74),
])
def test_worst_point_in_either_order(tmp_path, s12, k_min, k_hz, delta_max):
    network = amplifier(tmp_path / "amp.s2p", s12)
    k = rf.rollett_k(network.s)
    assert len(set(np.round(k, 6))) == 3
    assert rf.least_k(network) == pytest.approx(k_min, abs=1e-6)
    assert rf.least_k_point(network) == (pytest.approx(k_min, abs=1e-6), pytest.approx(k_hz, abs=1.0))
    assert rf.largest_delta(network) == pytest.approx(delta_max, abs=1e-7)


def test_least_k_of_a_unilateral_amplifier_is_refused(tmp_path):
    network = amplifier(tmp_path / "amp.s2p", [0.0] * 3)
    with pytest.raises(MeasurementError, match="not finite"):
        rf.least_k_point(network)


def test_worst_points_at_opposite_ends(tmp_path):
    frequencies = [1e9, F0_HZ, 2e9]
    s = two_port([0.5, 0.2, 0.2], [10.0] * 3, [0.05, 0.05, 0.09], [0.3] * 3)
    write_touchstone(tmp_path / "ends.s2p", frequencies, s)
    network = rf.read_touchstone(tmp_path / "ends.s2p")
    # K = 0.7825, 1.0636, 0.8753 and abs(delta) = 0.35, 0.44, 0.84
    assert rf.least_k(network) == pytest.approx(0.7825, abs=1e-6)
    assert rf.largest_delta(network) == pytest.approx(0.84, abs=1e-7)


# GRID

def test_f0_within_one_kilohertz_is_taken(tmp_path):
    network = amplifier(tmp_path / "amp.s2p", [0.05] * 3, frequencies=(1e9, F0_HZ + 600, 2e9))
    assert rf.grid_index(network.f) == 1


@pytest.mark.parametrize("frequencies, message", [
    (np.linspace(10e9, 30e9, 1001), None),
    (np.linspace(10e9, 29.98e9, 1000), "wide sweep runs from 10000.000000 to 29980.000000 MHz"),
    (np.linspace(10.02e9, 30e9, 1000), "wide sweep runs from 10020.000000"),
    (np.linspace(10e9, 30e9, 501), "wide sweep steps 40.000 MHz, more than 20 MHz"),
    ([10e9], "wide sweep has 1 point"),
])
def test_grid_of_another_span(frequencies, message):
    if message is None:
        assert rf.check_band_grid(frequencies, (10e9, 30e9), 20e6, name="wide").size == 1001
    else:
        with pytest.raises(MeasurementError, match=message):
            rf.check_band_grid(frequencies, (10e9, 30e9), 20e6, name="wide")


def test_f0_off_the_grid_is_refused(tmp_path):
    network = amplifier(tmp_path / "amp.s2p", [0.05] * 3, frequencies=(1e9, F0_HZ + 2e3, 2e9))
    with pytest.raises(MeasurementError, match="not on the frequency grid"):
        rf.s_db_at(network, 1, 0)


# GARBLED FILES

GOOD = (
    "! test\n"
    "# Hz S RI R 50\n"
    " 1.0e9 0.2 0 10 0 0.05 0 0.3 0\n"
    " 2.0e9 0.2 0 10 0 0.05 0 0.3 0\n"
)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(" 0.3 0\n 2.0e9", " 0.3\n 2.0e9"), "expected 9 numbers"),
    (GOOD.replace(" 10 0 0.05", " ten 0 0.05", 1), "cannot read"),
    (GOOD.replace(" 10 0 0.05", " NaN 0 0.05", 1), "not finite"),
    (GOOD.replace("# Hz S RI R 50\n", ""), "before the option line"),
    (GOOD.replace("R 50", "R 75"), "reference impedance"),
    (GOOD.replace("# Hz S RI", "# Hz Y RI"), "not an S-parameter"),
    (GOOD.replace(" 2.0e9", " 0.5e9"), "strictly increasing"),
    (GOOD + "# Hz S RI R 50\n", "option line"),
    ("! only a comment\n# Hz S RI R 50\n", "no data"),
    ("", "empty"),
])
def test_garbled_touchstone_is_refused(tmp_path, text, message):
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        rf.read_touchstone(path)


def test_missing_touchstone_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        rf.read_touchstone(tmp_path / "hg.s2p")
