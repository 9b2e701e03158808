import math

import numpy as np

from bairo import F0_HZ, Z0, MeasurementError

MIN_SAMPLES_PER_PERIOD = 16
GRID_JITTER = 0.05  # of one step, covers the printed digits of the time column


def samples_per_period(time, frequency=F0_HZ):
    """Whole number of samples per period of a uniform time grid.

    Harmonic h folds onto the fundamental bin when h = m P +- 1, so a grid
    coarser than MIN_SAMPLES_PER_PERIOD is refused.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError("time grid has fewer than two points")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0:
        raise MeasurementError("time grid does not increase")
    if np.max(np.abs(np.diff(time) - step)) > GRID_JITTER * step:
        raise MeasurementError("time grid is not uniform (run linearize before wrdata)")
    exact = 1 / (frequency * step)
    count = round(exact)
    if abs(exact - count) > 1e-4 or count < MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(
            f"time step {step:.6g} s gives {exact:.6f} samples per period of "
            f"{frequency / 1e6:.2f} MHz, a whole number >= {MIN_SAMPLES_PER_PERIOD} is needed")
    return count


def fundamental_phasor(samples, period_samples):
    """Peak phasor of the first harmonic, relative to the first sample.

    The record must span a whole number of periods, so no window is applied.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or samples.size % period_samples:
        raise MeasurementError(
            f"{samples.size} samples is not a whole number of {period_samples}-sample periods")
    phase = 2 * np.pi * np.arange(samples.size) / period_samples
    return 2 / samples.size * np.sum(samples * np.exp(-1j * phase))


def window_slice(time, start, stop, period_samples):
    """Samples with start <= t < stop, cut to whole periods.

    Surplus samples are dropped at the start of the window, so the most
    settled part is kept.  A window that reaches outside the record, or is
    shorter than one period, is refused.
    """
    time = np.asarray(time, dtype=float)
    step = (time[-1] - time[0]) / (time.size - 1)
    tolerance = 1e-3
    first = math.ceil((start - time[0]) / step - tolerance)
    end = math.ceil((stop - time[0]) / step - tolerance)
    if first < 0 or end > time.size:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is outside the data "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    periods = (end - first) // period_samples
    if periods < 1:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s is shorter than one period")
    return slice(end - periods * period_samples, end)


def fundamental_in_window(time, values, start, stop, frequency=F0_HZ):
    """Peak phasor at `frequency` over a window, phase referred to t = 0."""
    period_samples = samples_per_period(time, frequency)
    window = window_slice(time, start, stop, period_samples)
    phasor = fundamental_phasor(np.asarray(values)[window], period_samples)
    return phasor * np.exp(-2j * np.pi * frequency * time[window.start])


def mean_in_window(time, values, start, stop, frequency=F0_HZ):
    period_samples = samples_per_period(time, frequency)
    window = window_slice(time, start, stop, period_samples)
    return float(np.mean(np.asarray(values)[window]))


# POWER AND GAIN

def load_power(load_phasor, load_resistance=Z0):
    return abs(load_phasor) ** 2 / (2 * load_resistance)


def available_power(emf_phasor, source_resistance=Z0):
    return abs(emf_phasor) ** 2 / (8 * source_resistance)


def dbm(power):
    if not power > 0:
        raise MeasurementError(f"power {power:g} W has no dBm value")
    return 10 * math.log10(power / 1e-3)


def transducer_gain_db(load_phasor, emf_phasor, resistance=Z0):
    delivered = load_power(load_phasor, resistance)
    available = available_power(emf_phasor, resistance)
    if not (delivered > 0 and available > 0):
        raise MeasurementError("zero fundamental at the load or at the source, gain is undefined")
    return 10 * math.log10(delivered / available)


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain has fallen `drop_db` below the first point.

    The input powers must rise strictly; a sweep out of order is refused
    rather than sorted.  The first crossing is interpolated linearly in dB
    between the two points around it.  A sweep that never drops that far
    is refused.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.shape != gain_db.shape or input_dbm.ndim != 1 or input_dbm.size < 2:
        raise MeasurementError("compression sweep needs at least two points of input power and gain")
    if not np.all(np.isfinite(input_dbm)) or not np.all(np.isfinite(gain_db)):
        raise MeasurementError("compression sweep holds values that are not finite")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input power of the compression sweep does not rise step by step")

    target = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"gain never falls {drop_db:g} dB below {gain_db[0]:.4f} dB up to {input_dbm[-1]:.4f} dBm")
    after = below[0]
    before = after - 1
    fraction = (target - gain_db[before]) / (gain_db[after] - gain_db[before])
    return float(input_dbm[before] + fraction * (input_dbm[after] - input_dbm[before]))



def drop_point(level_dbm, gain_db, drop_db=1.0):
    """Level at which the gain has fallen `drop_db` below the first point, or None if it never does.

    The same interpolation as compression_point, for sweeps such as a
    blocker's, where not reaching the drop within the sweep is a result.
    """
    gain_db = np.asarray(gain_db, dtype=float)
    if gain_db.ndim == 1 and gain_db.size >= 2 and np.all(gain_db > gain_db[0] - drop_db):
        return None
    return compression_point(level_dbm, gain_db, drop_db)

# TONES OF UNRELATED FREQUENCIES

def fit_tones(time, values, frequencies, start, stop):
    """Peak phasors at `frequencies` by least squares over start <= t < stop, phase referred to t = 0.

    Tones whose common period is far longer than any window cannot be cut
    to whole periods, so each is fitted as a cosine and a sine together with
    a constant and a straight line. The line takes up the slow settling of
    the bias after a level step. Tones closer than one bin of the window
    (one over its length) to each other or to zero are refused, because
    their fit would trade amplitude between them.
    Components left out of `frequencies` leak into the result, so every
    product that carries power must be listed.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(frequencies <= 0):
        raise MeasurementError("fitted tones must have positive frequencies")
    if time.size < 2 or start < time[0] or stop > time[-1] + (time[-1] - time[0]) / (time.size - 1):
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is outside the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time >= start) & (time < stop)
    span = stop - start
    ordered = np.concatenate(([0.0], np.sort(frequencies)))
    closest = np.min(np.diff(ordered))
    if closest * span < 1 - 1e-6:
        raise MeasurementError(
            f"tones {closest / 1e6:.4g} MHz apart cannot be told apart in {span * 1e9:.4g} ns")
    if 2 * ordered[-1] * (time[1] - time[0]) >= 1:
        raise MeasurementError(f"tone at {ordered[-1] / 1e9:.4g} GHz is above half the sample rate")

    centre = 0.5 * (start + stop)
    offset = time[inside] - centre
    phase = 2 * np.pi * np.outer(offset, frequencies)
    basis = np.column_stack([np.ones_like(offset), offset / span, np.cos(phase), np.sin(phase)])
    solution = np.linalg.lstsq(basis, values[inside], rcond=None)[0]
    count = frequencies.size
    cosine = solution[2:2 + count]
    sine = solution[2 + count:]
    return (cosine - 1j * sine) * np.exp(-2j * np.pi * frequencies * centre)
