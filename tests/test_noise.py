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
    result = run_post("noise", tmp_path, SIGNOFF_TEMP=temp_c)
    assert figures(result) == [("hg_nf_db", pytest.approx(6.0206, abs=0.05))]


def test_attenuator_reading_does_not_move_with_temperature(tmp_path):
    readings = []
    for temp_c in (27, 85):
        folder = tmp_path / str(temp_c)
        folder.mkdir()
        run_ngspice("attenuator_noise.sp", folder, tcirc=temp_c)
        readings.append(figures(run_post("noise", folder, SIGNOFF_TEMP=temp_c))[0][1])
    assert readings[0] == pytest.approx(readings[1], abs=0.05)
    assert readings[1] == pytest.approx(20 * math.log10(2), abs=0.05)


# POST FAILURES

def write_noise(folder, frequencies, density):
    write_wrdata(folder / "noise.dat", "frequency", frequencies, [("inoise_spectrum", density)])


def test_post_reads_f0_among_other_frequencies(tmp_path):
    density = math.sqrt(source_density(27.0) ** 2 + 4 * BOLTZMANN * 290 * RS)
    write_noise(tmp_path, [1.5e9, F0_HZ, 1.65e9], [1e-9, density, 1e-9])
    assert figures(run_post("noise", tmp_path, SIGNOFF_TEMP=27)) == [
        ("hg_nf_db", pytest.approx(3.0103, abs=1e-4))]


@pytest.mark.parametrize("case", ["missing", "garbled", "off grid", "no temperature", "complex"])
def test_post_refuses(tmp_path, case):
    environment = {"SIGNOFF_TEMP": 27}
    if case == "garbled":
        write_noise(tmp_path, [F0_HZ], [1e-9])
        text = (tmp_path / "noise.dat").read_text()
        (tmp_path / "noise.dat").write_text(text.replace("1.00000000e-09", "nan"))
    elif case == "off grid":
        write_noise(tmp_path, [F0_HZ + 5e3], [1e-9])
    elif case == "no temperature":
        write_noise(tmp_path, [F0_HZ], [1e-9])
        environment = {}
    elif case == "complex":
        write_noise(tmp_path, [F0_HZ], np.array([1e-9 + 0j]))
    result = run_post("noise", tmp_path, **environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
