import math

import numpy as np
import pytest

from bairo import BOLTZMANN, MeasurementError
from bairo.noise import noise_figure_db
from bench_files import F0_HZ, figures, run_ngspice, run_post, write_wrdata

RS = 50.0


def source_density(temp_c):
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * RS)


# FORMULA

@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_source_noise_alone_reads_zero_db(temp_c):
    assert noise_figure_db(source_density(temp_c), temp_c) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_excess_of_one_source_at_t0_reads_three_db(temp_c):
    density = math.sqrt(source_density(temp_c) ** 2 + 4 * BOLTZMANN * 290 * RS)
    assert noise_figure_db(density, temp_c) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_excess_of_three_sources_at_t0_reads_six_db():
    density = math.sqrt(source_density(85.0) ** 2 + 3 * 4 * BOLTZMANN * 290 * RS)
    assert noise_figure_db(density, 85.0) == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_noise_below_the_source_is_refused():
    with pytest.raises(MeasurementError, match="below the source"):
        noise_figure_db(0.9 * source_density(27.0), 27.0)


# ATTENUATOR IN NGSPICE

@pytest.mark.parametrize("temp_c", [27, 85])
def test_matched_attenuator_reads_its_loss(tmp_path, temp_c):
    run_ngspice("attenuator_noise.sp", tmp_path, tcirc=temp_c)
    result = dict(figures(run_post("noise_breakdown", tmp_path, SIGNOFF_TEMP=temp_c)))
    assert result["hg_nf_db"] == pytest.approx(6.0206, abs=0.05)

    # The source at Tc against three more sources' worth at 290 K from the attenuator
    source_kelvin = temp_c + 273.15
    assert result["share_source"] == pytest.approx(source_kelvin / (source_kelvin + 3 * 290), abs=2e-3)
    assert result["share_rest"] == pytest.approx(1 - result["share_source"], abs=1e-4)


def test_attenuator_reading_does_not_move_with_temperature(tmp_path):
    readings = []
    for temp_c in (27, 85):
        folder = tmp_path / str(temp_c)
        folder.mkdir()
        run_ngspice("attenuator_noise.sp", folder, tcirc=temp_c)
        readings.append(figures(run_post("noise", folder, SIGNOFF_TEMP=temp_c))[0][1])
    assert readings[0] == pytest.approx(readings[1], abs=0.05)
    assert readings[1] == pytest.approx(20 * math.log10(2), abs=0.05)


# CONTRIBUTOR SHARES

M1 = "onoise.m.xlna.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8"
MAIN = "onoise.m.xlna.xcore.xcascode.xm2a.msky130_fd_pr__nfet_01v8"
STOPPER = "onoise_r.xlna.xcore.xcascode.xrda1.rbody"
STEERING = "onoise.m.xlna.xcore.xcascode.xm3a.msky130_fd_pr__nfet_01v8"
FEED = "onoise_r.xlna.xcore.xbias.xrb.rbody"
GATE_COIL = "onoise_r.xfix.rlg"
DIVIDER = "onoise_r.xlna.xcore.xvcas.xrb1.rbody"

# Generator powers in units of 1e-18 V^2/Hz: 16 in all, so every share is
# exact and a density read as a power would move each of them.
POWERS = {
    "onoise_rsrc_thermal": 8.0,
    M1 + ".id": 3.0,
    M1 + ".1overf": 1.0,
    MAIN + ".id": 1.5,
    STOPPER + "_thermal": 0.5,
    STEERING + ".id": 0.25,
    FEED + "_thermal": 0.25,
    GATE_COIL + "_thermal": 1.0,
    DIVIDER + "_thermal": 0.5,
}
SHARES = [
    ("share_source", 0.5),
    ("share_m1", 0.25),
    ("share_main_cascode", 0.125),
    ("share_steering", 0.015625),
    ("share_bias_feed", 0.015625),
    ("share_coils", 0.0625),
    ("share_rest", 0.03125),
]


def write_sources(folder, powers=POWERS, output_power=None, frequencies=(F0_HZ,)):
    """noise_sources.dat as `wrdata all` writes it, device totals beside their generators."""
    count = len(frequencies)
    totals = {}
    for name, power in powers.items():
        device = name.rsplit("_" if name.startswith("onoise_") else ".", 1)[0]
        totals[device] = totals.get(device, 0.0) + power
    if output_power is None:
        output_power = sum(powers.values())
    vectors = [("frequency", list(frequencies)), ("inoise_spectrum", [1e-9] * count)]
    for name, power in {**totals, **powers}.items():
        vectors.append((name, [math.sqrt(power * 1e-18)] * count))
    vectors.append(("onoise_spectrum", [math.sqrt(output_power * 1e-18)] * count))
    write_wrdata(folder / "noise_sources.dat", "frequency", list(frequencies), vectors)


BAND = np.linspace(1559e6, 1610e6, 52)


def write_band(folder, density, frequencies=BAND):
    density = np.broadcast_to(np.asarray(density, dtype=float), np.shape(frequencies))
    write_wrdata(folder / "noise_band.dat", "frequency", frequencies, [("inoise_spectrum", density)])


def write_noise(folder, frequencies, density):
    write_wrdata(folder / "noise.dat", "frequency", frequencies, [("inoise_spectrum", density)])
    write_sources(folder, frequencies=frequencies)
    write_band(folder, source_density(27.0))


def excess_density(factor, temp_c=27.0):
    """Input noise density of a noise factor `factor` at circuit temperature temp_c."""
    return math.sqrt(source_density(temp_c) ** 2 + (factor - 1) * 4 * BOLTZMANN * 290 * RS)


def test_shares_of_known_generators(tmp_path):
    write_noise(tmp_path, [F0_HZ], [source_density(27.0)])
    result = figures(run_post("noise_breakdown", tmp_path, SIGNOFF_TEMP=27))
    assert result[0] == ("hg_nf_db", pytest.approx(0.0, abs=1e-4))
    assert result[5:] == [(name, pytest.approx(share, abs=1e-4)) for name, share in SHARES]


def test_shares_are_taken_at_f0(tmp_path):
    write_noise(tmp_path, [F0_HZ], [source_density(27.0)])
    write_sources(tmp_path, frequencies=[1.5e9, F0_HZ, 1.65e9])
    shares = dict(figures(run_post("noise_breakdown", tmp_path, SIGNOFF_TEMP=27)))
    assert shares["share_m1"] == pytest.approx(0.25, abs=1e-4)


# POST FAILURES

def test_noise_bench_prints_its_figures_alone(tmp_path):
    write_noise(tmp_path, [F0_HZ], [source_density(27.0)])
    assert [name for name, _ in figures(run_post("noise", tmp_path, SIGNOFF_TEMP=27))] == [
        "hg_nf_db", "band_hg_nf_db", "band_hg_nf_mhz", "hg_nf_min_db", "hg_nf_min_mhz"]


# BAND AND MINIMUM

@pytest.mark.parametrize("worst", [0, 51])
def test_band_worst_is_found_at_either_edge(tmp_path, worst):
    write_noise(tmp_path, [F0_HZ], [excess_density(2.0)])
    density = [excess_density(3.0 if number == worst else 1.5) for number in range(52)]
    write_band(tmp_path, density)
    result = dict(figures(run_post("noise", tmp_path, SIGNOFF_TEMP=27)))
    assert result["hg_nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert result["band_hg_nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert result["band_hg_nf_mhz"] == pytest.approx(BAND[worst] / 1e6, abs=0.01)


def test_band_worst_may_be_the_carrier(tmp_path):
    # the band grid misses 1575.42 MHz, so the carrier's own point is judged too
    write_noise(tmp_path, [F0_HZ], [excess_density(4.0)])
    write_band(tmp_path, excess_density(2.0))
    result = dict(figures(run_post("noise", tmp_path, SIGNOFF_TEMP=27)))
    assert result["band_hg_nf_db"] == pytest.approx(10 * math.log10(4), abs=1e-4)
    assert result["band_hg_nf_mhz"] == pytest.approx(1575.42, abs=0.01)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_noise_minimum_and_its_frequency(tmp_path, order):
    frequencies = [1.2e9, 1.3e9, F0_HZ, 1.8e9]
    factors = [2.5, 1.6, 2.0, 2.2] if order == "rising" else [2.2, 2.0, 2.1, 1.6]
    write_noise(tmp_path, frequencies, [excess_density(factor) for factor in factors])
    result = dict(figures(run_post("noise", tmp_path, SIGNOFF_TEMP=27)))
    assert result["hg_nf_min_db"] == pytest.approx(10 * math.log10(1.6), abs=1e-4)
    assert result["hg_nf_min_mhz"] == pytest.approx(1300.0 if order == "rising" else 1800.0, abs=0.01)


def test_post_reads_f0_among_other_frequencies(tmp_path):
    density = math.sqrt(source_density(27.0) ** 2 + 4 * BOLTZMANN * 290 * RS)
    write_noise(tmp_path, [1.5e9, F0_HZ, 1.65e9], [1e-9, density, 1e-9])
    assert figures(run_post("noise", tmp_path, SIGNOFF_TEMP=27))[0] == (
        "hg_nf_db", pytest.approx(3.0103, abs=1e-4))


@pytest.mark.parametrize("case", [
    "missing", "garbled", "off grid", "no temperature", "complex",
    "no breakdown", "garbled breakdown", "breakdown short of the output", "scale not repeated",
    "no band", "band short of an edge", "band too coarse",
])
def test_post_refuses(tmp_path, case):
    environment = {"SIGNOFF_TEMP": 27}
    if case != "missing":
        write_noise(tmp_path, [F0_HZ], [1e-9])
    sources = tmp_path / "noise_sources.dat"
    if case == "garbled":
        text = (tmp_path / "noise.dat").read_text()
        (tmp_path / "noise.dat").write_text(text.replace("1.00000000e-09", "nan"))
    elif case == "off grid":
        write_noise(tmp_path, [F0_HZ + 5e3], [1e-9])
    elif case == "no temperature":
        environment = {}
    elif case == "complex":
        write_wrdata(tmp_path / "noise.dat", "frequency", [F0_HZ], [("inoise_spectrum", np.array([1e-9 + 0j]))])
    elif case == "no breakdown":
        sources.unlink()
    elif case == "garbled breakdown":
        lines = sources.read_text().splitlines()
        lines[1] = lines[1].rsplit(" ", 1)[0] + " abc"
        sources.write_text("\n".join(lines) + "\n")
    elif case == "breakdown short of the output":
        write_sources(tmp_path, output_power=2 * sum(POWERS.values()))
    elif case == "scale not repeated":
        text = sources.read_text().splitlines()
        header = text[0].split()
        text[0] = " ".join([header[0], "freq_copy"] + header[2:])
        sources.write_text("\n".join(text) + "\n")
    elif case == "no band":
        (tmp_path / "noise_band.dat").unlink()
    elif case == "band short of an edge":
        write_band(tmp_path, 1e-9, np.linspace(1559e6, 1605e6, 47))
    elif case == "band too coarse":
        write_band(tmp_path, 1e-9, np.array([1559e6, 1565e6, 1575e6, 1585e6, 1595e6, 1605e6, 1610e6]))
    bench = "noise_breakdown" if "breakdown" in case or case == "scale not repeated" else "noise"
    result = run_post(bench, tmp_path, **environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
