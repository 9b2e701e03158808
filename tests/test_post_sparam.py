import re

import numpy as np
import pytest

from bench_files import F0_HZ, figures, run_ngspice, run_post, write_touchstone

FREQUENCIES = F0_HZ / 150 * np.array([9, 100, 150, 200, 953])


def amplifier(s11, s21, s12, s22):
    s = np.zeros((FREQUENCIES.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


BAND = np.linspace(1559e6, 1610e6, 52)


def band_pair(folder, hg_s21=10.0, hg_s11=0.2, lg_s21=2.5, lg_s11=0.2, frequencies=BAND, lg_frequencies=None):
    """Band sweeps of both modes; each argument is one value or one a point."""
    def network(s11, s21, count):
        s = np.zeros((count, 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, 0.05, 0.3
        return s
    lg_frequencies = frequencies if lg_frequencies is None else lg_frequencies
    write_touchstone(folder / "hg_band.s2p", frequencies, network(hg_s11, hg_s21, len(frequencies)))
    write_touchstone(folder / "lg_band.s2p", lg_frequencies, network(lg_s11, lg_s21, len(lg_frequencies)))


WIDE = np.linspace(10e9, 30e9, 1001)


def wide_pair(folder, hg_s12=0.05, lg_s12=0.05, frequencies=WIDE, lg_frequencies=None):
    """Wide sweeps of both modes; S12 is one value or one a point."""
    def network(s12, count):
        s = np.zeros((count, 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = 0.2, 2.0, s12, 0.3
        return s
    lg_frequencies = frequencies if lg_frequencies is None else lg_frequencies
    write_touchstone(folder / "hg_wide.s2p", frequencies, network(hg_s12, len(frequencies)))
    write_touchstone(folder / "lg_wide.s2p", lg_frequencies, network(lg_s12, len(lg_frequencies)))


def write_pair(folder):
    # high gain: S21 = 10 at f0, K least (0.7825) at the first point, delta largest (0.84) at the last
    high = amplifier([0.5, 0.2, 0.2, 0.2, 0.2], 10.0, [0.05, 0.05, 0.05, 0.05, 0.09], 0.3)
    # low gain: S21 = 2.5 at f0, K least at the last point, delta largest at the first
    low = amplifier(0.2, 2.5, [0.2, 0.1, 0.1, 0.1, 0.1], [0.1, 0.1, 0.1, 0.1, 0.8])
    write_touchstone(folder / "hg.s2p", FREQUENCIES, high)
    write_touchstone(folder / "lg.s2p", FREQUENCIES, low)
    band_pair(folder)
    wide_pair(folder)


def one_low(value, low, at, count=52):
    values = np.full(count, value)
    values[at] = low
    return values


def test_figures_of_two_known_amplifiers(tmp_path):
    write_pair(tmp_path)
    result = run_post("sparam", tmp_path)
    # low gain: delta = 0.02 - 0.5 at the first point, K = (1 - 0.04 - 0.64 + 0.09^2) / 0.5 at the last
    assert figures(result)[:9] == [
        ("hg_s21_db", pytest.approx(20.0, abs=1e-4)),
        ("lg_s21_db", pytest.approx(7.9588, abs=1e-4)),
        ("gain_step_db", pytest.approx(12.0412, abs=1e-4)),
        ("hg_s11_db", pytest.approx(-13.9794, abs=1e-4)),
        ("lg_s11_db", pytest.approx(-13.9794, abs=1e-4)),
        ("hg_k_min", pytest.approx(0.7825, abs=1e-6)),
        ("lg_k_min", pytest.approx(0.6562, abs=1e-6)),
        ("hg_delta_max", pytest.approx(0.84, abs=1e-6)),
        ("lg_delta_max", pytest.approx(0.48, abs=1e-6)),
    ]
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?[0-9.]+(e[+-][0-9]+)?", line) for line in lines)
    assert "hg_k_min = 0.7825" in lines
    assert "hg_s21_db = 20.0000" in lines


def test_series_resistor_from_ngspice(tmp_path):
    run_ngspice("series_resistor_sparam.sp", tmp_path)
    # 50 ohm in series: S11 = 1/3, S21 = 2/3, K = 1, delta = -1/3; 100 ohm: S11 = S21 = 1/2, delta = 0
    assert figures(run_post("sparam", tmp_path))[:9] == [
        ("hg_s21_db", pytest.approx(-3.5218, abs=1e-4)),
        ("lg_s21_db", pytest.approx(-6.0206, abs=1e-4)),
        ("gain_step_db", pytest.approx(2.4988, abs=1e-4)),
        ("hg_s11_db", pytest.approx(-9.5424, abs=1e-4)),
        ("lg_s11_db", pytest.approx(-6.0206, abs=1e-4)),
        ("hg_k_min", pytest.approx(1.0, abs=1e-5)),
        ("lg_k_min", pytest.approx(1.0, abs=1e-5)),
        ("hg_delta_max", pytest.approx(1 / 3, abs=1e-6)),
        ("lg_delta_max", pytest.approx(0.0, abs=1e-6)),
    ]


def test_band_of_flat_amplifiers(tmp_path):
    write_pair(tmp_path)
    assert figures(run_post("sparam", tmp_path))[9:19] == [
        ("band_hg_s21_db", pytest.approx(20.0, abs=1e-4)),
        ("band_hg_s21_mhz", pytest.approx(1559.0, abs=0.01)),
        ("band_hg_s11_db", pytest.approx(-13.9794, abs=1e-4)),
        ("band_hg_s11_mhz", pytest.approx(1559.0, abs=0.01)),
        ("band_lg_s11_db", pytest.approx(-13.9794, abs=1e-4)),
        ("band_lg_s11_mhz", pytest.approx(1559.0, abs=0.01)),
        ("band_step_db", pytest.approx(12.0412, abs=1e-4)),
        ("band_step_low_mhz", pytest.approx(1559.0, abs=0.01)),
        ("band_step_db", pytest.approx(12.0412, abs=1e-4)),
        ("band_step_high_mhz", pytest.approx(1559.0, abs=0.01)),
    ]


@pytest.mark.parametrize("at", [0, 51])
def test_band_worst_points_at_either_edge(tmp_path, at):
    write_pair(tmp_path)
    other = 51 - at
    # hg S21 5 at one edge, so the step there is 20 log(5/2.5); lg S11 0.5 at the other edge
    band_pair(tmp_path, hg_s21=one_low(10.0, 5.0, at), hg_s11=one_low(0.2, 0.4, at),
              lg_s11=one_low(0.2, 0.5, other), lg_s21=one_low(2.5, 2.0, other))
    result = figures(run_post("sparam", tmp_path))
    names = [name for name, _ in result]
    values = [value for _, value in result]
    edge, other_edge = BAND[at] / 1e6, BAND[other] / 1e6
    assert values[names.index("band_hg_s21_db")] == pytest.approx(13.9794, abs=1e-4)
    assert values[names.index("band_hg_s21_mhz")] == pytest.approx(edge, abs=0.01)
    assert values[names.index("band_hg_s11_db")] == pytest.approx(-7.9588, abs=1e-4)
    assert values[names.index("band_hg_s11_mhz")] == pytest.approx(edge, abs=0.01)
    assert values[names.index("band_lg_s11_db")] == pytest.approx(-6.0206, abs=1e-4)
    assert values[names.index("band_lg_s11_mhz")] == pytest.approx(other_edge, abs=0.01)
    steps = [value for name, value in result if name == "band_step_db"]
    assert steps == [pytest.approx(6.0206, abs=1e-4), pytest.approx(13.9794, abs=1e-4)]
    assert values[names.index("band_step_low_mhz")] == pytest.approx(edge, abs=0.01)
    assert values[names.index("band_step_high_mhz")] == pytest.approx(other_edge, abs=0.01)


def test_band_takes_the_carrier_point(tmp_path):
    # the band sweep misses 1575.42 MHz; a carrier worse than the whole band is still found
    write_pair(tmp_path)
    band_pair(tmp_path, hg_s21=12.0)
    result = dict(figures(run_post("sparam", tmp_path)))
    assert result["band_hg_s21_db"] == pytest.approx(20.0, abs=1e-4)
    assert result["band_hg_s21_mhz"] == pytest.approx(1575.42, abs=0.01)


def test_wide_figures_of_flat_amplifiers(tmp_path):
    write_pair(tmp_path)
    # delta = 0.06 - 0.1, K = (1 - 0.04 - 0.09 + 0.0016) / 0.2 at every point, so the first point is taken
    result = figures(run_post("sparam", tmp_path))
    assert result[19:] == [
        ("wide_hg_k_min", pytest.approx(4.358, abs=1e-6)),
        ("wide_hg_k_ghz", pytest.approx(10.0, abs=1e-3)),
        ("wide_lg_k_min", pytest.approx(4.358, abs=1e-6)),
        ("wide_lg_k_ghz", pytest.approx(10.0, abs=1e-3)),
        ("wide_hg_delta_max", pytest.approx(0.04, abs=1e-6)),
        ("wide_lg_delta_max", pytest.approx(0.04, abs=1e-6)),
    ]


@pytest.mark.parametrize("at", [0, 125, 1000])
def test_wide_worst_points(tmp_path, at):
    write_pair(tmp_path)
    other = 1000 - at
    # S12 = 0.4: delta = -0.74, K = 1.4176 / 1.6; S12 = 0.3: delta = -0.54, K = 1.1616 / 1.2
    wide_pair(tmp_path, hg_s12=one_low(0.05, 0.4, at, WIDE.size), lg_s12=one_low(0.05, 0.3, other, WIDE.size))
    result = run_post("sparam", tmp_path)
    assert figures(result)[19:] == [
        ("wide_hg_k_min", pytest.approx(0.886, abs=1e-6)),
        ("wide_hg_k_ghz", pytest.approx(WIDE[at] / 1e9, abs=1e-3)),
        ("wide_lg_k_min", pytest.approx(0.968, abs=1e-6)),
        ("wide_lg_k_ghz", pytest.approx(WIDE[other] / 1e9, abs=1e-3)),
        ("wide_hg_delta_max", pytest.approx(0.74, abs=1e-6)),
        ("wide_lg_delta_max", pytest.approx(0.54, abs=1e-6)),
    ]
    assert "wide_hg_k_min = 0.886" in result.stdout.splitlines()
    assert f"wide_hg_k_ghz = {WIDE[at] / 1e9:.3f}" in result.stdout.splitlines()


@pytest.mark.parametrize("case, message", [
    ("missing hg wide", "hg_wide.s2p: file is missing"),
    ("garbled lg wide", "expected 9 numbers"),
    ("wide short of 30 GHz", "wide sweep runs from 10000.000000 to 29980.000000 MHz"),
    ("wide above 10 GHz", "wide sweep runs from 10020.000000 to 30000.000000 MHz"),
    ("lg wide short of 30 GHz", "wide sweep runs from 10000.000000 to 29980.000000 MHz"),
    ("wide too coarse", "wide sweep steps 40.000 MHz"),
    ("wide not finite", "not finite"),
])
def test_wide_refusals(tmp_path, case, message):
    write_pair(tmp_path)
    if case == "missing hg wide":
        (tmp_path / "hg_wide.s2p").unlink()
    elif case == "garbled lg wide":
        text = (tmp_path / "lg_wide.s2p").read_text().splitlines()
        text[500] = text[500].rsplit(" ", 1)[0]
        (tmp_path / "lg_wide.s2p").write_text("\n".join(text) + "\n")
    elif case == "wide short of 30 GHz":
        wide_pair(tmp_path, frequencies=WIDE[:-1])
    elif case == "wide above 10 GHz":
        wide_pair(tmp_path, frequencies=WIDE[1:])
    elif case == "lg wide short of 30 GHz":
        wide_pair(tmp_path, lg_frequencies=WIDE[:-1])
    elif case == "wide too coarse":
        wide_pair(tmp_path, frequencies=WIDE[::2])
    else:
        wide_pair(tmp_path, hg_s12=one_low(0.05, np.nan, 300, WIDE.size))
    result = run_post("sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("case", ["missing lg", "garbled hg", "f0 off grid", "missing hg band",
                                  "band short of an edge", "band too coarse", "band grids differ"])
def test_refusals(tmp_path, case):
    write_pair(tmp_path)
    if case == "missing lg":
        (tmp_path / "lg.s2p").unlink()
    elif case == "garbled hg":
        text = (tmp_path / "hg.s2p").read_text().splitlines()
        text[4] = text[4].rsplit(" ", 1)[0]
        (tmp_path / "hg.s2p").write_text("\n".join(text) + "\n")
    elif case == "f0 off grid":
        s = amplifier(0.2, 10.0, 0.05, 0.3)
        write_touchstone(tmp_path / "hg.s2p", FREQUENCIES + 1.5e3, s)
    elif case == "missing hg band":
        (tmp_path / "hg_band.s2p").unlink()
    elif case == "band short of an edge":
        band_pair(tmp_path, frequencies=np.linspace(1560e6, 1610e6, 51))
    elif case == "band too coarse":
        band_pair(tmp_path, frequencies=np.linspace(1559e6, 1610e6, 9))
    else:
        band_pair(tmp_path, lg_frequencies=np.linspace(1559e6, 1610e6, 103))
    result = run_post("sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
