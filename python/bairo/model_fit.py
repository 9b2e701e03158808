from pathlib import Path

import numpy as np

from bairo import MeasurementError, model, rf
from bairo.model import MODES, Board, Match, Mode, Parameters, Transfer, omega
from bairo.ngspice_data import read_number_rows, read_wrdata
from bairo.post import frequency_scale

PORTS = ("rfin", "src", "drain")
PORT_CURRENTS = ("i(vrfin)", "i(vsrc)", "i(vdrain)")


def sweep_scale(data):
    if data.scale_name != "v-sweep":
        raise MeasurementError(f"{data.path}: scale is '{data.scale_name}', expected v-sweep")
    return data.scale


def admittance_matrix(run_dir, mode):
    """Y-parameters of bairo_core, ports rfin, src and drain, on the sweep's grid.

    A port's source current flows into its + node from the circuit, so the
    current into the core is its negative.
    """
    columns = []
    grid = None
    for port in PORTS:
        data = read_wrdata(Path(run_dir) / f"{mode}_{port}.dat")
        frequency = frequency_scale(data)
        if grid is not None and not np.array_equal(frequency, grid):
            raise MeasurementError(f"{data.path}: frequency grid differs from the {PORTS[0]} run")
        grid = frequency
        columns.append([-data.vector(name) for name in PORT_CURRENTS])
    # columns[j][i]: current into port i with port j driven
    matrix = np.array(columns).transpose(2, 1, 0)
    return grid, matrix


def at_f0(grid, values):
    return values[rf.grid_index(grid)]


def series_rc(admittance, w, what):
    impedance = 1 / admittance
    if not impedance.imag < 0:
        raise MeasurementError(f"{what} is not capacitive at f0 ({impedance:.4g} ohm)")
    return impedance.real, -1 / (w * impedance.imag)


def fit_mode(run_dir, mode_name, hg_sweep, biases):
    run_dir = Path(run_dir)
    grid, y = admittance_matrix(run_dir, mode_name)
    index = rf.grid_index(grid)
    f0 = grid[index]
    w = omega(f0)
    y0 = y[index]

    gate = -y0[0, 1]
    gm = y0[0, 1] - y0[1, 0]
    rfin_shunt = y0[0, 0] + y0[0, 1]
    source_shunt = y0[1, 1] + y0[1, 0]
    drain_share = y0[2, 0] / gm

    inverse = 1 / drain_share
    share = 1 / inverse.real
    # Node x lags; a share that leads has no pole to fit, and the model's
    # error then shows it.
    pole = f0 / (inverse.imag * share) if inverse.imag > 0 else 1e15
    rfin_resistance, rfin_capacitance = series_rc(rfin_shunt, w, f"{mode_name} rfin shunt")

    noise = read_wrdata(run_dir / f"{mode_name}_noise.dat")
    drain_noise = at_f0(frequency_scale(noise), noise.real("onoise_spectrum")) ** 2

    drain_bias, source_bias = biases
    if mode_name == "hg":
        voltage, current = hg_transfer(hg_sweep, source_bias)
    else:
        voltage, current = stack_transfer(run_dir, mode_name, hg_sweep, source_bias)
    knee = read_wrdata(run_dir / f"{mode_name}_knee.dat")
    rf_knee = read_number_rows(run_dir / f"{mode_name}_knee_rf.dat", 3)
    return Mode(
        gate_capacitance=float(gate.imag / w),
        gate_conductance=float(gate.real),
        transconductance=float(abs(gm)),
        transconductance_delay=float(-np.angle(gm) / w),
        gm_dc=Transfer(voltage, current).slope,
        share=float(share),
        share_pole_hz=float(pole),
        rfin_resistance=float(rfin_resistance),
        rfin_capacitance=float(rfin_capacitance),
        source_conductance=float(source_shunt.real),
        source_capacitance=float(source_shunt.imag / w),
        output_conductance=float(y0[2, 2].real),
        output_capacitance=float(y0[2, 2].imag / w),
        drain_noise=float(drain_noise),
        drain_bias=float(drain_bias),
        source_bias=float(source_bias),
        transfer_voltage=[float(v) for v in voltage],
        transfer_current=[float(i) for i in current],
        knee_voltage=[float(v) for v in sweep_scale(knee)],
        knee_current=[float(-i) for i in knee.real("i(vdrain)")],
        rf_knee_voltage=[float(v) for v in rf_knee[:, 0]],
        rf_knee_conductance=[float(g) for g in rf_knee[:, 1]],
        rf_knee_capacitance=[float(c) for c in rf_knee[:, 2]],
    )


def read_transfer(run_dir, mode_name):
    data = read_wrdata(Path(run_dir) / f"{mode_name}_transfer.dat")
    return sweep_scale(data), data.real("i(vsrc)"), -data.real("i(vdrain)")


def hg_transfer(hg_sweep, source_bias):
    """M1's current against the rise of its gate-source voltage, in high gain.

    The src pin is swept, so the gate-source voltage rises by as much as src
    falls below its bias. In high gain the whole stack current reaches the
    drain pin.
    """
    source_voltage, _, drain = hg_sweep
    order = np.argsort(-source_voltage)
    return source_bias - source_voltage[order], drain[order]


def stack_transfer(run_dir, mode_name, hg_sweep, source_bias):
    """M1's current in another mode: the src pin current less the damper's.

    The damper's current is the high-gain src current less the drain
    current, at the same src voltage.
    """
    source_voltage, source, _ = read_transfer(run_dir, mode_name)
    hg_voltage, hg_source, hg_drain = hg_sweep
    if not np.array_equal(source_voltage, hg_voltage):
        raise MeasurementError(f"{mode_name} and hg transfer sweeps differ")
    stack = source - (hg_source - hg_drain)
    order = np.argsort(-source_voltage)
    return source_bias - source_voltage[order], stack[order]


def fit_match(run_dir):
    run_dir = Path(run_dir)
    drain = read_wrdata(run_dir / "match_drain.dat")
    rfout = read_wrdata(run_dir / "match_rfout.dat")
    grid = frequency_scale(drain)
    if not np.array_equal(grid, frequency_scale(rfout)):
        raise MeasurementError(f"{rfout.path}: frequency grid differs from {drain.path}")
    names = ("i(vmatch_drain)", "i(vmatch_rfout)")
    y = np.array([[-drain.vector(names[0]), -rfout.vector(names[0])],
                  [-drain.vector(names[1]), -rfout.vector(names[1])]]).transpose(2, 0, 1)
    index = rf.grid_index(grid)
    w = omega(grid[index])
    series = -y[index, 0, 1]
    drain_shunt = y[index, 0, 0] + y[index, 0, 1]
    shunt = y[:, 1, 1] + y[:, 0, 1]

    # C2 with its return, beside the rfout resistor: the resistor from the
    # lowest frequency, the branch from f0, in turn until both settle.
    low_w = omega(grid[0])
    load = 0.0
    for _ in range(50):
        resistance, capacitance = series_rc(shunt[index] - load, w, "match shunt")
        branch_low = 1 / (resistance + 1 / (1j * low_w * capacitance))
        load = float((shunt[0] - branch_low).real)
    return Match(
        series_capacitance=float(series.imag / w),
        series_conductance=float(series.real),
        drain_capacitance=float(drain_shunt.imag / w),
        shunt_resistance=float(resistance),
        shunt_capacitance=float(capacitance),
        load_conductance=load,
    )


# In the model's order of paths: path, pad, the sources at its board end and at its pad, and the run
# that drives the pad
BOARD_ENDS = (
    ("gate", "rfin_pad", "i(vboard_in)", "i(vboard_rfin)", "board_rfin.dat"),
    ("source", "src_pad", "i(vboard_srcret)", "i(vboard_src)", "board_src.dat"),
    ("load", "drain_pad", "i(vboard_vdd)", "i(vboard_drain)", "board_drain.dat"),
    ("output_bond", "rfout_pad", "i(vboard_rfout)", "i(vboard_pad_rfout)", "board_rfout.dat"),
    ("match_return", "rfgnd_pad", "i(vboard_ground)", "i(vboard_rfgnd)", "board_rfgnd.dat"),
)
# A coupling below this share of the paths' own admittances is taken as none.
UNCOUPLED = 1e-6


def board_admittances(run_dir):
    """Admittance matrix of the five board paths with every end held, and each pad's shunt.

    Each path is a port from its board end to its pad. With one pad driven,
    the driven path's current is read at its board end and every other
    path's at its pad, where no shunt carries current. What the driven pad's
    source gives beyond its path's current is the pad's shunt. A source's
    current flows into its + node from the circuit.
    """
    run_dir = Path(run_dir)
    grid = None
    columns, shunts = [], []
    for _, _, board_end, pad_end, file_name in BOARD_ENDS:
        data = read_wrdata(run_dir / file_name)
        frequency = frequency_scale(data)
        if grid is not None and not np.array_equal(frequency, grid):
            raise MeasurementError(f"{data.path}: frequency grid differs from the gate path's run")
        grid = frequency
        column = [-data.vector(other_pad) for _, _, _, other_pad, _ in BOARD_ENDS]
        column[len(columns)] = data.vector(board_end)
        columns.append(column)
        shunts.append(-data.vector(pad_end) - data.vector(board_end))
    # columns[k][p]: path p's row with path k's pad driven
    matrix = np.array(columns).transpose(2, 1, 0)

    scale = np.sqrt(np.abs(np.einsum("fi,fj->fij", np.diagonal(matrix, axis1=1, axis2=2),
                                     np.diagonal(matrix, axis1=1, axis2=2))))
    inputs = len(model.INPUT_PATHS)
    across = np.abs(matrix) > UNCOUPLED * scale
    if np.any(across[:, :inputs, inputs:]) or np.any(across[:, inputs:, :inputs]):
        raise MeasurementError(f"{run_dir}: input and output paths couple, which the model leaves out")
    if np.any(np.abs(matrix - matrix.transpose(0, 2, 1)) > UNCOUPLED * scale):
        raise MeasurementError(f"{run_dir}: board paths are not reciprocal, so an end is read wrongly")
    return grid, matrix, np.array(shunts).T


def fit_board(run_dir):
    grid, admittance, shunts = board_admittances(run_dir)
    inputs = len(model.INPUT_PATHS)
    input_paths = np.linalg.inv(admittance[:, :inputs, :inputs])
    output_paths = np.linalg.inv(admittance[:, inputs:, inputs:])
    values = {"frequency": [float(f) for f in grid]}
    for impedance, paths, mutuals in ((input_paths, model.INPUT_PATHS, model.INPUT_MUTUALS),
                                      (output_paths, model.OUTPUT_PATHS, model.OUTPUT_MUTUALS)):
        for index, name in enumerate(paths):
            values[name] = [complex(z) for z in impedance[:, index, index]]
        for (row, column), name in mutuals.items():
            values[name] = [complex(z) for z in impedance[:, row, column]]
    for index, (_, pad, *_) in enumerate(BOARD_ENDS):
        values[pad] = [complex(y) for y in shunts[:, index]]
    return Board(**values)


def fit(run_dir, corner, temperature_c, vdd, vddio, biases):
    """Parameters of one corner. `biases` holds the drain and src pad voltages of each mode."""
    hg_sweep = read_transfer(run_dir, "hg")
    return Parameters(
        corner=corner,
        temperature_c=temperature_c,
        vdd=vdd,
        vddio=vddio,
        modes={mode: fit_mode(run_dir, mode, hg_sweep, biases[mode]) for mode in MODES},
        match=fit_match(run_dir),
        board=fit_board(run_dir),
    )
