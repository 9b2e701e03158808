import math

import numpy as np
import pytest

from bairo import MeasurementError
from bairo import spectrum
from bench_files import F0_HZ, STEP_S, tone

PERIOD_S = 1 / F0_HZ


def grid(periods):
    return np.arange(32 * periods) * STEP_S


# FUNDAMENTAL

def test_fundamental_ignores_dc_and_harmonics():
    time = grid(8)
    signal = 0.25 + tone(time, 0.37, 0.6) + tone(time, 0.1, 1.1, 2 * F0_HZ) + tone(time, 0.05, 0, 3 * F0_HZ)
    phasor = spectrum.fundamental_in_window(time, signal, 0, time[-1] + STEP_S)
    assert abs(phasor) == pytest.approx(0.37, rel=1e-12)
    assert np.angle(phasor) == pytest.approx(0.6, abs=1e-12)


def test_phase_is_referred_to_time_zero():
    time = grid(8)
    signal = tone(time, 1.0, -0.4)
    phasor = spectrum.fundamental_in_window(time, signal, 3 * PERIOD_S, 7.25 * PERIOD_S)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-9)


def test_record_of_broken_periods_is_refused():
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.fundamental_phasor(np.zeros(32 * 3 + 5), 32)


def test_window_is_cut_to_whole_periods_at_its_start():
    time = grid(12)
    # amplitude 2 for the first half period of the window, then amplitude 1
    start = 1.5 * PERIOD_S
    amplitude = np.where(time < 2 * PERIOD_S, 2.0, 1.0)
    signal = tone(time, amplitude)
    window = spectrum.window_slice(time, start, 12 * PERIOD_S, 32)
    assert (window.start, window.stop) == (64, 384)
    phasor = spectrum.fundamental_in_window(time, signal, start, 12 * PERIOD_S)
    assert abs(phasor) == pytest.approx(1.0, rel=1e-12)


def test_window_shorter_than_a_period_is_refused():
    time = grid(4)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        spectrum.fundamental_in_window(time, tone(time, 1.0), 0, 0.9 * PERIOD_S)


@pytest.mark.parametrize("start, stop", [(-PERIOD_S, 2 * PERIOD_S), (2 * PERIOD_S, 5 * PERIOD_S)])
def test_window_outside_the_data_is_refused(start, stop):
    time = grid(4)
    with pytest.raises(MeasurementError, match="outside the data"):
        spectrum.fundamental_in_window(time, tone(time, 1.0), start, stop)


def test_uneven_grid_is_refused():
    time = grid(4)
    time[10] += 0.3 * STEP_S
    with pytest.raises(MeasurementError, match="not uniform"):
        spectrum.samples_per_period(time)


def test_grid_of_broken_samples_per_period_is_refused():
    time = np.arange(400) * 1.01 * STEP_S
    with pytest.raises(MeasurementError, match="samples per period"):
        spectrum.samples_per_period(time)


# GAIN

def test_transducer_gain_of_a_matched_thru_is_zero_db():
    assert spectrum.transducer_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert spectrum.transducer_gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-12)


def test_available_power_of_a_known_emf():
    # 0 dBm available from 50 ohm needs an EMF of sqrt(0.4) V peak
    assert spectrum.dbm(spectrum.available_power(math.sqrt(0.4))) == pytest.approx(0.0, abs=1e-12)
    assert spectrum.dbm(spectrum.load_power(math.sqrt(0.1))) == pytest.approx(0.0, abs=1e-12)


# 1 DB POINT

def test_tabulated_gain():
    pin = [-40, -30, -20, -10, 0]
    gain = [20.0, 20.0, 19.5, 18.5, 17.0]
    assert spectrum.compression_point(pin, gain) == pytest.approx(-15.0, abs=1e-12)


def test_gain_expansion_before_compression():
    pin = [-40, -30, -20, -10]
    gain = [10.0, 10.4, 9.6, 8.0]
    # falls through 9 dB between -20 and -10 dBm
    assert spectrum.compression_point(pin, gain) == pytest.approx(-20 + 10 * 0.6 / 1.6, abs=1e-12)


def test_cubic_limiter_matches_its_closed_form():
    a1, a3 = 10.0, 1450.0
    c = 0.75 * a3 / a1
    pin = np.concatenate(([-40.0], np.arange(-30.0, -15.0, 1.0)))
    swing = 100 * 1e-3 * 10 ** (pin / 10)  # squared input amplitude at a matched input
    gain = 20 * np.log10(1 - c * swing)
    target = (1 - 10 ** (-1 / 20) * (1 - c * swing[0])) / c
    expected = 10 * math.log10(target / 100 / 1e-3)
    assert spectrum.compression_point(pin, gain) == pytest.approx(expected, abs=0.05)


def test_no_compression_is_refused():
    with pytest.raises(MeasurementError, match="never falls"):
        spectrum.compression_point([-40, -30, -20], [15.0, 14.8, 14.1])


def test_sweep_out_of_order_is_refused():
    with pytest.raises(MeasurementError, match="does not rise"):
        spectrum.compression_point([-40, -20, -30, -10], [15.0, 14.5, 14.8, 13.0])
