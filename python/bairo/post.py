import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from bairo import F0_HZ, MeasurementError
from bairo import noise, rf, spectrum
from bairo.ngspice_data import parse_number, read_edges, read_lines, read_number_rows, read_steps, read_wrdata

MODES = ("hg", "lg")
SETTLE_S = 500e-9  # wait after a gain-pin edge before the low-gain or second high-gain window
MEASURE_FRACTION = 0.5  # last part of each compression dwell used for the DFT
PIN_TOLERANCE_DB = 0.1
PEAK_CURRENT_PIN_DBM = -16.0  # the low-gain P1dB limit
PEAK_LEVEL_DBM = {"lg": -16.0, "hg": -25.0}  # low-gain P1dB limit, about the high-gain P1dB
DEVICE_RATING_V = 1.95  # the kit's 1.8 V MOS, VDS and VGS; the supply where it is higher
SUPPLY_START_S = 1e-6
VCAS_WINDOW_S = 10 / F0_HZ  # ten periods of the tone average the ripple out of vcas
VCAS_NODE = "v(xlna.xcore.vcas)"
SUPPLY_MIN_END_S = 1.1e-6

DB = "%.4f"
SHARE = "%.4f"
MV = "%.1f"
VOLT = "%.4f"
MHZ = "%.2f"
GHZ = "%.3f"
RATIO = "%.4f"
SIX_DIGITS = "%.6g"


def environment_number(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasurementError(f"environment variable {name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"environment variable {name}='{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"environment variable {name}='{text}' is not finite")
    return value


def time_scale(data):
    if data.scale_name != "time":
        raise MeasurementError(f"{data.path}: scale is '{data.scale_name}', expected time")
    return data.scale


def load_and_source(data):
    """Time, load voltage and source EMF of a transient bench's record."""
    return time_scale(data), data.real("v(rfout_load)"), data.real("v(source_emf)")


# S-PARAMETERS

WIDE_HZ = (10e9, 30e9)
WIDE_STEP_HZ = 20e6  # coarsest grid that the wide figures accept


def band_responses(run_dir, mode, network):
    """S21 and S11 (dB) over the band sweep with 1575.42 MHz added, and their frequencies."""
    band = rf.read_touchstone(run_dir / f"{mode}_band.s2p")
    frequencies = rf.check_band_grid(band.f)
    index = rf.grid_index(network.f)
    frequencies = np.append(frequencies, network.f[index])
    s = np.concatenate([band.s, network.s[index:index + 1]])
    return frequencies, rf.db20(s[:, 1, 0]), rf.db20(s[:, 0, 0])


def wide_stability(run_dir, mode):
    """Least Rollett K, its frequency in Hz and the largest abs(delta) from 10 to 30 GHz."""
    network = rf.read_touchstone(run_dir / f"{mode}_wide.s2p")
    rf.check_band_grid(network.f, WIDE_HZ, WIDE_STEP_HZ, name="wide")
    return (*rf.least_k_point(network), rf.largest_delta(network))


def sparam(run_dir):
    s21 = {}
    s11 = {}
    k_min = {}
    delta_max = {}
    band = {}
    wide = {}
    for mode in MODES:
        network = rf.read_touchstone(run_dir / f"{mode}.s2p")
        s21[mode] = rf.s_db_at(network, 1, 0)
        s11[mode] = rf.s_db_at(network, 0, 0)
        k_min[mode] = rf.least_k(network)
        delta_max[mode] = rf.largest_delta(network)
        band[mode] = band_responses(run_dir, mode, network)
        wide[mode] = wide_stability(run_dir, mode)

    # BAND
    frequencies = band["hg"][0]
    if not np.array_equal(frequencies, band["lg"][0]):
        raise MeasurementError("the band sweeps of the two modes have different grids")
    mhz = frequencies / 1e6
    band_s21 = rf.worst_point(mhz, band["hg"][1], np.argmin)
    hg_s11 = rf.worst_point(mhz, band["hg"][2], np.argmax)
    lg_s11 = rf.worst_point(mhz, band["lg"][2], np.argmax)
    step = band["hg"][1] - band["lg"][1]
    step_low = rf.worst_point(mhz, step, np.argmin)
    step_high = rf.worst_point(mhz, step, np.argmax)
    return [
        ("hg_s21_db", s21["hg"], DB),
        ("lg_s21_db", s21["lg"], DB),
        ("gain_step_db", s21["hg"] - s21["lg"], DB),
        ("hg_s11_db", s11["hg"], DB),
        ("lg_s11_db", s11["lg"], DB),
        ("hg_k_min", k_min["hg"], SIX_DIGITS),
        ("lg_k_min", k_min["lg"], SIX_DIGITS),
        ("hg_delta_max", delta_max["hg"], SIX_DIGITS),
        ("lg_delta_max", delta_max["lg"], SIX_DIGITS),
        ("band_hg_s21_db", band_s21[0], DB),
        ("band_hg_s21_mhz", band_s21[1], MHZ),
        ("band_hg_s11_db", hg_s11[0], DB),
        ("band_hg_s11_mhz", hg_s11[1], MHZ),
        ("band_lg_s11_db", lg_s11[0], DB),
        ("band_lg_s11_mhz", lg_s11[1], MHZ),
        # both ends of the step over the band, each judged against the row
        ("band_step_db", step_low[0], DB),
        ("band_step_low_mhz", step_low[1], MHZ),
        ("band_step_db", step_high[0], DB),
        ("band_step_high_mhz", step_high[1], MHZ),
        ("wide_hg_k_min", wide["hg"][0], SIX_DIGITS),
        ("wide_hg_k_ghz", wide["hg"][1] / 1e9, GHZ),
        ("wide_lg_k_min", wide["lg"][0], SIX_DIGITS),
        ("wide_lg_k_ghz", wide["lg"][1] / 1e9, GHZ),
        ("wide_hg_delta_max", wide["hg"][2], SIX_DIGITS),
        ("wide_lg_delta_max", wide["lg"][2], SIX_DIGITS),
    ]


# NOISE

def frequency_scale(data):
    if data.scale_name != "frequency":
        raise MeasurementError(f"{data.path}: scale is '{data.scale_name}', expected frequency")
    return data.scale


def noise_bench(run_dir):
    circuit_temp_c = environment_number("SIGNOFF_TEMP")
    data = read_wrdata(run_dir / "noise.dat")
    frequencies = frequency_scale(data)
    figure = noise.noise_figure_db(data.real("inoise_spectrum"), circuit_temp_c)
    index = rf.grid_index(frequencies)
    lowest = rf.worst_point(frequencies / 1e6, figure, np.argmin)

    # BAND
    band = read_wrdata(run_dir / "noise_band.dat")
    band_frequencies = np.append(rf.check_band_grid(frequency_scale(band)), frequencies[index])
    band_figure = np.append(noise.noise_figure_db(band.real("inoise_spectrum"), circuit_temp_c), figure[index])
    worst = rf.worst_point(band_frequencies / 1e6, band_figure, np.argmax)
    return [
        ("hg_nf_db", float(figure[index]), DB),
        ("band_hg_nf_db", worst[0], DB),
        ("band_hg_nf_mhz", worst[1], MHZ),
        ("hg_nf_min_db", lowest[0], DB),
        ("hg_nf_min_mhz", lowest[1], MHZ),
    ]


def noise_breakdown(run_dir):
    """Noise figure and each contributor's share, by the schematic's instance names."""
    figures = noise_bench(run_dir)
    sources = read_wrdata(run_dir / "noise_sources.dat", scale_repeated=True)
    index = rf.grid_index(frequency_scale(sources))
    output = sources.real("onoise_spectrum")[index]
    spectra = {name: sources.real(name)[index] for name in sources.vectors if name.startswith("onoise")}
    for group, share in noise.contributor_shares(output, spectra).items():
        figures.append((f"share_{group}", share, SHARE))
    return figures


# BUDGETS

def budgets(run_dir):
    """Figures that architecture budgets hold and no row judges.

    headroom.dat has Vds and Vdsat of M1 on its first line and of each main
    cascode unit on the others. signal.dat has one line: the peak signal
    current of M1 at -16 dBm over its bias, and w Cgs3 abs(Zg3).
    """
    path = run_dir / "headroom.dat"
    rows = read_number_rows(path, 2)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: expected M1 and at least one main cascode unit, found {len(rows)} line")
    margins = rows[:, 0] - rows[:, 1]

    path = run_dir / "signal.dat"
    ratios = read_number_rows(path, 2)
    if len(ratios) != 1:
        raise MeasurementError(f"{path}: expected one line, found {len(ratios)}")
    swing, ground = ratios[0]
    if not (swing > 0 and ground > 0):
        raise MeasurementError(f"{path}: signal ratios must be positive")
    return [
        ("m1_headroom_mv", margins[0] * 1e3, MV),
        ("main_headroom_mv", float(np.min(margins[1:])) * 1e3, MV),
        ("m1_swing_ratio", swing, RATIO),
        ("g3_ground_ratio", ground, RATIO),
    ]


# COMPRESSION

def compression_sweep(data_path, steps_path):
    """Listed available power (dBm) and measured transducer gain (dB) of every dwell.

    The gain takes the available power from the measured EMF, so the
    amplitude loss of linearize (up to 0.04 dB at 32 samples per period when
    the simulator steps fall between grid points) cancels in the ratio.  The
    same loss would bias a measured power axis, so P1dB is placed on the
    listed pin_dbm, which must agree with the EMF within PIN_TOLERANCE_DB.
    """
    data = read_wrdata(data_path)
    time, load, emf = load_and_source(data)
    steps = read_steps(steps_path)
    if len(steps) < 2:
        raise MeasurementError(f"{steps_path}: a compression sweep needs at least two steps")

    input_dbm = []
    gain_db = []
    for number, step in enumerate(steps, start=1):
        start, _ = measure_window(step)
        load_phasor = spectrum.fundamental_in_window(time, load, start, step.stop)
        emf_phasor = spectrum.fundamental_in_window(time, emf, start, step.stop)
        available_dbm = spectrum.dbm(spectrum.available_power(emf_phasor))
        if abs(available_dbm - step.pin_dbm) > PIN_TOLERANCE_DB:
            raise MeasurementError(
                f"{steps_path}: step {number} lists {step.pin_dbm:.4f} dBm but the source EMF "
                f"carries {available_dbm:.4f} dBm available")
        input_dbm.append(step.pin_dbm)
        gain_db.append(spectrum.transducer_gain_db(load_phasor, emf_phasor))
    return np.array(input_dbm), np.array(gain_db)


def measure_window(step):
    return step.stop - MEASURE_FRACTION * (step.stop - step.start), step.stop


def source_peak_ratio(data_path, steps_path):
    """Peak signal current of the source return at -16 dBm over its bias.

    The bias is the mean over the first dwell (-40 dBm). The source return
    also carries the gate current, which is near quadrature with the drain
    current, so the ratio bounds that of M1's drain current from above.
    """
    data = read_wrdata(data_path)
    time = time_scale(data)
    current = data.real("i(vstack)")
    steps = read_steps(steps_path)
    chosen = [step for step in steps if abs(step.pin_dbm - PEAK_CURRENT_PIN_DBM) < 1e-6]
    if len(chosen) != 1:
        raise MeasurementError(f"{steps_path}: expected one step at {PEAK_CURRENT_PIN_DBM:g} dBm, "
                               f"found {len(chosen)}")
    bias = spectrum.mean_in_window(time, current, *measure_window(steps[0]))
    if not bias > 0:
        raise MeasurementError(f"{data_path}: source current {bias:.6g} A at the first step is not positive")
    start, stop = measure_window(chosen[0])
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(current[inside] - bias)) / bias)


def read_devices(path):
    """MOS list of the compression bench: one `name drain gate source` line each, nets as ngspice names them."""
    devices = []
    for number, line in enumerate(read_lines(path), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise MeasurementError(f"{path}:{number}: expected 'name drain gate source', found '{line.strip()}'")
        devices.append(tuple(words))
    if not devices:
        raise MeasurementError(f"{path}: no devices listed")
    names = [device[0] for device in devices]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a device is listed twice")
    return devices


def sampled_peak(values):
    """Largest value of a sampled waveform, the top refined by a parabola through the largest sample and its neighbours.

    At 64 samples a period the largest sample of a sine lies up to 0.12% of its
    amplitude below the crest, about 1 mV on a volt of swing.
    """
    index = int(np.argmax(values))
    top = float(values[index])
    if 0 < index < len(values) - 1:
        before, after = float(values[index - 1]), float(values[index + 1])
        curvature = before - 2 * top + after
        if curvature < 0:
            top -= (after - before) ** 2 / (8 * curvature)
    return top


def terminal_peaks(data, devices, steps):
    """Largest abs(VDS), abs(VGS) and abs(VGD) of any device in the window of each dwell.

    Returns one (peak_v, device, quantity) for each step, the device and the
    quantity naming where the peak sits.
    """
    time = time_scale(data)
    net = {}
    for device in devices:
        for name in device[1:]:
            if name not in net:
                net[name] = data.real(f"v({name})")
    peaks = []
    for step in steps:
        start, stop = measure_window(step)
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"{data.path}: fewer than two points between {start:.6g} and {stop:.6g} s")
        worst = (-1.0, "", "")
        for name, drain, gate, source in devices:
            pairs = {"vds": (drain, source), "vgs": (gate, source), "vgd": (gate, drain)}
            for quantity, (high, low) in pairs.items():
                difference = net[high][inside] - net[low][inside]
                peak = max(sampled_peak(difference), sampled_peak(-difference))
                if peak > worst[0]:
                    worst = (peak, name, quantity)
        peaks.append(worst)
    return peaks


def input_limit_dbm(input_dbm, peak_v, limit_v):
    """Largest input at and below which every peak stays within limit_v, or None if the first level fails.

    Between the last level within the limit and the first beyond it the
    crossing is placed by linear interpolation of the peak, so the figure
    does not jump by a whole step of the sweep. A sweep that never reaches
    the limit gives its top level.
    """
    order = np.argsort(input_dbm)
    best = None
    for index in order:
        if peak_v[index] > limit_v:
            if best is None:
                return None
            below, level = peak_v[best], input_dbm[best]
            return float(level + (input_dbm[index] - level) * (limit_v - below) / (peak_v[index] - below))
        best = index
    return float(input_dbm[best])


def device_voltages(run_dir, mode, steps_path, limit_v):
    devices = read_devices(run_dir / "devices.dat")
    steps = read_steps(steps_path)
    peaks = terminal_peaks(read_wrdata(run_dir / f"{mode}_terminals.dat"), devices, steps)
    input_dbm = np.array([step.pin_dbm for step in steps])
    peak_v = np.array([peak[0] for peak in peaks])
    with open(run_dir / f"{mode}_peaks.txt", "w") as table:
        table.write("input_dbm peak_v device quantity\n")
        for step, (peak, name, quantity) in zip(steps, peaks):
            table.write(f"{step.pin_dbm:.1f} {peak:.4f} {name} {quantity}\n")
    chosen = [k for k, step in enumerate(steps) if abs(step.pin_dbm - PEAK_LEVEL_DBM[mode]) < 1e-6]
    if len(chosen) != 1:
        raise MeasurementError(f"{steps_path}: expected one step at {PEAK_LEVEL_DBM[mode]:g} dBm, found {len(chosen)}")
    figures = [(f"{mode}_peak_v", peak_v[chosen[0]], VOLT)]
    # no input limit is printed where the lowest level already passes the limit
    limit_dbm = input_limit_dbm(input_dbm, peak_v, limit_v)
    if limit_dbm is not None:
        figures.append((f"{mode}_input_limit_dbm", limit_dbm, "%.2f"))
    return figures


def compression(run_dir):
    figures = []
    limit_v = max(DEVICE_RATING_V, environment_number("SIGNOFF_VDD"))
    top_dbm = {}
    for mode in ("lg", "hg"):
        steps_path = run_dir / f"{mode}_compression_steps.dat"
        input_dbm, gain_db = compression_sweep(run_dir / f"{mode}_compression.dat", steps_path)
        top_dbm[mode] = float(np.max(input_dbm))
        figures.append((f"{mode}_ip1db_dbm", spectrum.compression_point(input_dbm, gain_db), DB))
        figures.extend(device_voltages(run_dir, mode, steps_path, limit_v))
    ratio = source_peak_ratio(run_dir / "lg_source_current.dat", run_dir / "lg_compression_steps.dat")
    figures.append(("lg_source_peak_ratio", ratio, DB))
    figures.append(("device_limit_v", limit_v, VOLT))
    figures.append(("sweep_top_dbm", top_dbm["lg"], "%.1f"))
    return figures


# SUPPLY

def average_after(time, values, start):
    """Time-weighted mean of a piecewise-linear record from `start` to its end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = time > start
    knots = np.concatenate(([start], time[inside]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside]))
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(knots))
    return float(area / (knots[-1] - knots[0]))


def supply(run_dir):
    vdd = environment_number("SIGNOFF_VDD")
    data = read_wrdata(run_dir / "supply.dat")
    time = time_scale(data)
    current = data.real("i(vdd)")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{data.path}: time goes backwards")
    if time[0] > SUPPLY_START_S:
        raise MeasurementError(f"{data.path}: data start after {SUPPLY_START_S:g} s")
    if time[-1] < SUPPLY_MIN_END_S:
        raise MeasurementError(
            f"{data.path}: data end at {time[-1]:.6g} s, before {SUPPLY_MIN_END_S:g} s")
    # ngspice counts the current of a sourcing supply as negative.
    drawn = average_after(time, -current, SUPPLY_START_S)
    return [("hg_power_mw", vdd * drawn * 1e3, DB)]


# FUNCTION

def window_gain_db(time, load, emf, start, stop):
    load_phasor = spectrum.fundamental_in_window(time, load, start, stop)
    emf_phasor = spectrum.fundamental_in_window(time, emf, start, stop)
    return spectrum.transducer_gain_db(load_phasor, emf_phasor)


def function(run_dir):
    data = read_wrdata(run_dir / "function.dat")
    time, load, emf = load_and_source(data)
    stack = data.real("i(vstack)")
    edges = read_edges(run_dir / "function_edges.dat")

    high_first = (edges.falling - edges.window, edges.falling)
    low = (edges.falling + SETTLE_S, edges.falling + SETTLE_S + edges.window)
    high_second = (edges.rising + SETTLE_S, edges.rising + SETTLE_S + edges.window)
    if low[1] > edges.rising:
        raise MeasurementError(
            f"{run_dir / 'function_edges.dat'}: low-gain window ends at {low[1]:.6g} s, "
            f"after the rising edge at {edges.rising:.6g} s")

    gain_high_first = window_gain_db(time, load, emf, *high_first)
    gain_low = window_gain_db(time, load, emf, *low)
    gain_high_second = window_gain_db(time, load, emf, *high_second)
    stack_current = spectrum.mean_in_window(time, stack, *high_first)

    # VCAS AFTER EACH EDGE
    # The transient starts from the high-gain operating point, and vcas carries
    # no DC load in either mode, so its value at the start is the final value
    # after both edges.
    vcas = data.real(VCAS_NODE)
    final = spectrum.mean_in_window(time, vcas, time[0], time[0] + VCAS_WINDOW_S)
    settled = [spectrum.mean_in_window(time, vcas, edge + SETTLE_S, edge + SETTLE_S + VCAS_WINDOW_S)
               for edge in (edges.falling, edges.rising)]
    return [
        ("hg_gain_db", gain_high_first, DB),
        ("hg_gain_db", gain_high_second, DB),
        ("lg_step_db", gain_high_first - gain_low, DB),
        ("lg_step_db", gain_high_second - gain_low, DB),
        ("stack_ma", stack_current * 1e3, DB),
        ("vcas_settle_mv", abs(settled[0] - final) * 1e3, DB),
        ("vcas_settle_mv", abs(settled[1] - final) * 1e3, DB),
    ]


# POWER-DOWN

def read_timing(path, count):
    """One line of `count` times in seconds, each positive."""
    rows = read_number_rows(path, count)
    if len(rows) != 1:
        raise MeasurementError(f"{path}: expected one line, found {len(rows)}")
    if not np.all(rows[0] > 0):
        raise MeasurementError(f"{path}: every time must be positive")
    return rows[0]


def powerdown_record(path, stop):
    """Time, IP supply current, v(iref) and v(g3) of one power-down run, checked to reach `stop`."""
    time, columns = pin_record(path, stop, ("i(vip)", "v(iref)", "v(xlna.xcore.g3)"))
    return time, *columns


OPEN_CASES = ("gain0", "gain1", "gain2", "both")  # en open with gain at 0, vdd/2 and vdd, then both open


def pin_record(path, stop, names):
    """Time and the named columns of one run, checked to span 0 s to `stop` with time increasing."""
    data = read_wrdata(path)
    time = time_scale(data)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if time[0] > 0 or time[-1] < stop:
        raise MeasurementError(f"{path}: data span {time[0]:.6g} s to {time[-1]:.6g} s, not 0 s to {stop:.6g} s")
    return time, [data.real(name) for name in names]


def pull_currents(run_dir, falling):
    """Mean current of each pin in the second half of the time before en falls, with en driven to vdd and gain
    to 0, each against its pull."""
    time, (en, gain) = pin_record(run_dir / "pd_pulls.dat", falling, ("i(ven_pin)", "i(vgain_pin)"))
    inside = (time >= falling / 2) & (time <= falling)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{run_dir / 'pd_pulls.dat'}: fewer than two points before en falls")

    def mean(values):
        return abs(float(np.trapezoid(values[inside], time[inside]) / np.ptp(time[inside])))

    return [("en_pull_ua", mean(en) * 1e6, SIX_DIGITS), ("gain_pull_ua", mean(gain) * 1e6, SIX_DIGITS)]


def open_pins(run_dir):
    """IP supply current and the en level with en open, and with both pins open, reference off and on.

    open_times.dat holds the time at which the pins are let go, the delay
    after it and the length of the window over which the standing current
    is the largest magnitude. open_en_mv, the highest en level in the
    window, shows that the pull-down took the pin from vdd.
    """
    release, delay, window = read_timing(run_dir / "open_times.dat", 3)
    start, stop = release + delay, release + delay + window
    figures = []
    for reference in ("off", "on"):
        for case in OPEN_CASES:
            time, (current, en) = pin_record(run_dir / f"pd_open_ref_{reference}_{case}.dat", stop,
                                             ("i(vip)", "v(en)"))
            inside = (time >= start) & (time <= stop)
            figures += [("open_na", float(np.max(np.abs(current[inside]))) * 1e9, SIX_DIGITS),
                        ("open_en_mv", float(np.max(en[inside])) * 1e3, SIX_DIGITS)]
    return figures


def powerdown(run_dir):
    """IP supply current after en falls, with the reference on and off, in both gain states, then with the pins
    left open, and the current of each pin's pull.

    powerdown_times.dat holds the time at which en falls, the delay after it
    at which the turn-off current is read, and the length of the window that
    follows, over which the standing current is the largest magnitude. A
    leakage of a few nA comes out of the solver with either sign, so every
    current is taken as a magnitude.
    """
    falling, delay, window = read_timing(run_dir / "powerdown_times.dat", 3)
    start, stop = falling + delay, falling + delay + window
    figures = []
    for reference in ("on", "off"):
        for mode in MODES:
            time, current, iref, g3 = powerdown_record(run_dir / f"pd_ref_{reference}_{mode}.dat", stop)
            inside = (time >= start) & (time <= stop)
            standing = float(np.max(np.abs(current[inside]))) * 1e9
            if reference == "on":
                figures += [("turnoff_na", abs(float(np.interp(start, time, current))) * 1e9, SIX_DIGITS),
                            ("ref_on_na", standing, SIX_DIGITS),
                            ("iref_mv", float(np.max(iref[inside])) * 1e3, SIX_DIGITS)]
            else:
                figures += [("off_na", standing, SIX_DIGITS),
                            ("g3_mv", float(np.max(np.abs(g3[inside]))) * 1e3, SIX_DIGITS)]
    return figures + open_pins(run_dir) + pull_currents(run_dir, falling)


# TURN-ON

TURNON_CURVE = "turnon_curve.dat"
TURNON_STEP_S = 10e-9  # one curve point a window of this length
TURNON_SETTLED = "settled_db"
TURNON_COLUMNS = ("time_ns", "hg_gain_db", "lg_gain_db")
TURNON_BAND_DB = 0.5  # the pd_on_error row's limit


def turnon_curve(time, load, emf, stop):
    """Gain in adjacent windows of TURNON_STEP_S from the start of the record to `stop`."""
    starts = np.arange(round(stop / TURNON_STEP_S)) * TURNON_STEP_S
    return starts, np.array([window_gain_db(time, load, emf, start, start + TURNON_STEP_S) for start in starts])


def write_turnon_curve(path, settled, time_ns, gains):
    """Settled gains on the first line, then gain against time after en rises, one window a line."""
    lines = [f"{TURNON_SETTLED} {settled['hg']:.4f} {settled['lg']:.4f}", " ".join(TURNON_COLUMNS)]
    for index, time in enumerate(time_ns):
        lines.append(f"{time:.1f} {gains['hg'][index]:.4f} {gains['lg'][index]:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_turnon_curve(path):
    """Settled gains by mode, and the columns of time after en rises (ns) and gain in each mode (dB)."""
    path = Path(path)
    lines = [line.split() for line in read_lines(path) if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: expected the settled gains, a header and at least one line of data")
    if lines[0][0] != TURNON_SETTLED or len(lines[0]) != 3:
        raise MeasurementError(f"{path}:1: expected '{TURNON_SETTLED} HG LG'")
    if tuple(lines[1]) != TURNON_COLUMNS:
        raise MeasurementError(f"{path}:2: header is '{' '.join(lines[1])}', expected '{' '.join(TURNON_COLUMNS)}'")
    settled = dict(zip(MODES, (parse_number(text, path, 1) for text in lines[0][1:])))
    rows = []
    for number, fields in enumerate(lines[2:], start=3):
        if len(fields) != len(TURNON_COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} numbers, expected {len(TURNON_COLUMNS)}")
        rows.append([parse_number(text, path, number) for text in fields])
    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return settled, columns[0], {"hg": columns[1], "lg": columns[2]}


def settling_time_ns(time_ns, gain, settled):
    """End of the first window from which on every window lies within TURNON_BAND_DB of the settled gain.

    None if the last window still lies outside, which the on_error_db row reports.
    """
    outside = np.flatnonzero(np.abs(gain - settled) > TURNON_BAND_DB)
    if not outside.size:
        return float(time_ns[0])
    if outside[-1] == time_ns.size - 1:
        return None
    return float(time_ns[outside[-1] + 1])


def turnon(run_dir):
    """Gain 2 us after en rises, against the settled gain, in both gain states.

    turnon_times.dat holds the window length, the time at which gain falls
    in the settled run, the settling time after it, the time at which en
    rises in the turn-on runs, and the delay after it at which the gain is
    read. The settled run holds en high, so its gains are those of the
    function bench. The gain against time after en rises is written to
    turnon_curve.dat for the datasheet.
    """
    window, gain_falls, settle, rising, delay = read_timing(run_dir / "turnon_times.dat", 5)
    time, load, emf = load_and_source(read_wrdata(run_dir / "turnon_settled.dat"))
    settled = {"hg": window_gain_db(time, load, emf, gain_falls - window, gain_falls),
               "lg": window_gain_db(time, load, emf, gain_falls + settle, gain_falls + settle + window)}
    figures = []
    gains = {}
    for mode in MODES:
        time, load, emf = load_and_source(read_wrdata(run_dir / f"turnon_{mode}.dat"))
        gain = window_gain_db(time, load, emf, rising + delay, rising + delay + window)
        starts, gains[mode] = turnon_curve(time, load, emf, rising + delay + window)
        figures += [(f"{mode}_settled_db", settled[mode], DB),
                    (f"{mode}_turnon_db", gain, DB),
                    ("on_error_db", abs(gain - settled[mode]), SIX_DIGITS)]
    # each window is stamped with its end, in ns after en rises
    time_ns = (starts + TURNON_STEP_S - rising) * 1e9
    write_turnon_curve(run_dir / TURNON_CURVE, settled, time_ns, gains)
    after = time_ns > 0
    for mode in MODES:
        settling = settling_time_ns(time_ns[after], gains[mode][after], settled[mode])
        if settling is None:
            print(f"bairo.post turnon: {mode} gain is outside {TURNON_BAND_DB:g} dB of its settled value "
                  f"at the end of the record, so {mode}_turnon_ns is not printed", file=sys.stderr)
        else:
            figures.append((f"{mode}_turnon_ns", settling, "%.0f"))
    return figures


# BLOCKER DESENSE

DESENSE_ORDER = 6  # blocker harmonics and blocker orders of the products carried in the fit
DESENSE_MEASURE_S = 100e-9  # fitted at the end of each dwell
# The fit stops short of the next dwell, because linearize takes the last
# sample of a dwell partly from the first simulated point of the next.
DESENSE_GUARD_S = 1e-9


def desense_tones(wanted_hz, blocker_hz, order=DESENSE_ORDER):
    """Wanted tone, blocker and their products up to second order in the wanted tone."""
    lines = set()
    for wanted in range(3):
        for blocker in range(-order, order + 1):
            frequency = abs(wanted * wanted_hz + blocker * blocker_hz)
            if frequency > 0:
                lines.add(round(frequency))
    lines = sorted(lines)
    return np.array(lines, dtype=float), lines.index(round(wanted_hz)), lines.index(round(blocker_hz))


def read_tone_line(path, count):
    rows = read_number_rows(path, count)
    if len(rows) != 1:
        raise MeasurementError(f"{path}: expected one line, found {len(rows)}")
    return rows[0]


def check_level(path, number, listed_dbm, emf_phasor):
    available_dbm = spectrum.dbm(spectrum.available_power(emf_phasor))
    if abs(available_dbm - listed_dbm) > PIN_TOLERANCE_DB:
        raise MeasurementError(
            f"{path}: step {number} lists {listed_dbm:.4f} dBm but the source EMF "
            f"carries {available_dbm:.4f} dBm available")


def desense_sweep(run_dir):
    """Blocker levels (dBm) and the wanted tone's transducer gain (dB) in each dwell."""
    wanted_hz, blocker_hz, wanted_dbm = read_tone_line(run_dir / "desense_tones.dat", 3)
    data = read_wrdata(run_dir / "desense.dat")
    time, load, emf = load_and_source(data)
    steps_path = run_dir / "desense_steps.dat"
    steps = read_steps(steps_path)
    if len(steps) < 2:
        raise MeasurementError(f"{steps_path}: a desense sweep needs the reference and at least one step")
    tones, wanted, blocker = desense_tones(wanted_hz, blocker_hz)

    blocker_dbm = []
    gain_db = []
    for number, step in enumerate(steps, start=1):
        stop = step.stop - DESENSE_GUARD_S
        start = max(step.start, stop - DESENSE_MEASURE_S)
        emf_phasors = spectrum.fit_tones(time, emf, tones, start, stop)
        load_phasors = spectrum.fit_tones(time, load, tones, start, stop)
        check_level(steps_path, number, step.pin_dbm, emf_phasors[blocker])
        check_level(steps_path, number, wanted_dbm, emf_phasors[wanted])
        blocker_dbm.append(step.pin_dbm)
        gain_db.append(spectrum.transducer_gain_db(load_phasors[wanted], emf_phasors[wanted]))
    return np.array(blocker_dbm), np.array(gain_db)


def desense(run_dir):
    blocker_dbm, gain_db = desense_sweep(run_dir)
    figures = [("lg_gain_db", gain, DB) for gain in gain_db]
    point = spectrum.drop_point(blocker_dbm, gain_db)
    if point is not None:
        figures.append(("lg_desense_1db_dbm", point, DB))
    return figures


# TWO TONES

TWO_TONE_ORDER = 5  # highest order of the products carried in the fit


def two_tone_lines(lower_hz, upper_hz, order=TWO_TONE_ORDER):
    lines = set()
    for first in range(-order, order + 1):
        for second in range(-order, order + 1):
            frequency = abs(first * lower_hz + second * upper_hz)
            if abs(first) + abs(second) <= order and frequency > 0:
                lines.add(round(frequency))
    lines = sorted(lines)
    return np.array(lines, dtype=float), {line: index for index, line in enumerate(lines)}


def two_tone_levels(run_dir):
    """Each window's level a tone (dBm), the lower tone's gain (dB), and the output power (dBm)
    of the lower tone and of 2 f1 - f2."""
    lower_hz, upper_hz = read_tone_line(run_dir / "two_tone_tones.dat", 2)
    if not upper_hz > lower_hz:
        raise MeasurementError(f"{run_dir / 'two_tone_tones.dat'}: the second tone must be the upper one")
    data = read_wrdata(run_dir / "two_tone.dat")
    time, load, emf = load_and_source(data)
    windows_path = run_dir / "two_tone_windows.dat"
    windows = read_steps(windows_path)
    lines, index = two_tone_lines(lower_hz, upper_hz)
    lower = index[round(lower_hz)]
    upper = index[round(upper_hz)]
    third = index[round(2 * lower_hz - upper_hz)]

    rows = []
    for number, window in enumerate(windows, start=1):
        emf_phasors = spectrum.fit_tones(time, emf, lines, window.start, window.stop)
        load_phasors = spectrum.fit_tones(time, load, lines, window.start, window.stop)
        check_level(windows_path, number, window.pin_dbm, emf_phasors[lower])
        check_level(windows_path, number, window.pin_dbm, emf_phasors[upper])
        rows.append((window.pin_dbm,
                     spectrum.transducer_gain_db(load_phasors[lower], emf_phasors[lower]),
                     spectrum.dbm(spectrum.load_power(load_phasors[lower])),
                     spectrum.dbm(spectrum.load_power(load_phasors[third]))))
    return rows


def two_tone(run_dir):
    """Low-gain IIP3 from 2 f1 - f2 at each level, as Pin + (P1 - P3)/2, and the slope of P3."""
    rows = two_tone_levels(run_dir)
    figures = [("lg_gain_db", gain, DB) for _, gain, _, _ in rows]
    figures += [("lg_iip3_dbm", level + (first - third) / 2, DB) for level, _, first, third in rows]
    if len(rows) > 1:
        (level_low, _, _, third_low), (level_high, _, _, third_high) = rows[0], rows[-1]
        figures.append(("lg_im3_slope", (third_high - third_low) / (level_high - level_low), RATIO))
    return figures


# COMMAND LINE

BENCHES = {
    "sparam": sparam,
    "noise": noise_bench,
    "noise_breakdown": noise_breakdown,
    "budgets": budgets,
    "compression": compression,
    "supply": supply,
    "function": function,
    "powerdown": powerdown,
    "turnon": turnon,
    "desense": desense,
    "two_tone": two_tone,
}


def run_folder(argument):
    if argument is not None:
        folder = Path(argument)
    else:
        text = os.environ.get("SIGNOFF_DIR")
        if not text:
            raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(text)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bairo.post",
        description=f"Figures of one Bairo bench at {F0_HZ / 1e6:.2f} MHz, printed as 'name = value'.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # Print nothing until every figure is known, so a failure leaves no partial result.
    try:
        figures = BENCHES[arguments.bench](run_folder(arguments.dir))
        for name, value, _ in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except (MeasurementError, OSError) as error:
        print(f"bairo.post {arguments.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value, form in figures:
        print(f"{name} = {form % value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
