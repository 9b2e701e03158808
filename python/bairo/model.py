import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from bairo import BOLTZMANN, F0_HZ, KELVIN_OFFSET, T0, Z0, MeasurementError
from bairo.spectrum import compression_point

# Sources of the equations
# [Razavi] B. Razavi, RF Microelectronics, 2nd ed.
# [Maas] S. A. Maas, Nonlinear Microwave and RF Circuits, 2nd ed., chapter on
#   harmonic-balance analysis.
# [Hillbrand] H. Hillbrand and P. H. Russer, An Efficient Method for Computer
#   Aided Noise Analysis of Linear Amplifier Networks, IEEE Trans. Circuits
#   and Systems, CAS-23(4), 1976, on the impedance form of the correlation
#   matrix of a passive two-port.

PARAMETER_FORMAT = "bairo-model-3"
MODES = ("hg", "lg")


# PARAMETERS

@dataclass
class Mode:
    """bairo_core in one gain mode, reduced to one-way branches at f0.

    The gate branch runs from rfin to src (the DC block in series with Cgs
    and Cex), the transconductance is referred to the voltage across that
    branch, and `share` is the part of the current into node x that reaches
    the drain pin. The reverse terms of the core's Y-matrix are left out.
    """
    gate_capacitance: float        # F, rfin to src
    gate_conductance: float        # S, rfin to src
    transconductance: float        # S, referred to rfin - src
    transconductance_delay: float  # s
    gm_dc: float                   # S, M1 against its own gate-source voltage
    share: float                   # at low frequency
    share_pole_hz: float           # pole of node x
    rfin_resistance: float         # ohm, snubber and bias feed, series form
    rfin_capacitance: float        # F
    source_conductance: float      # S, damper and src wiring
    source_capacitance: float      # F
    output_conductance: float      # S, at the drain pin
    output_capacitance: float      # F
    drain_noise: float             # A^2/Hz, drain pin, rfin and src shorted
    drain_bias: float              # V, drain pad, below vdd by the load coil's drop
    source_bias: float             # V, src pad, above ground by the source coil's drop
    transfer_voltage: list = field(default_factory=list)  # V, change of gate-source voltage
    transfer_current: list = field(default_factory=list)  # A, M1's current through the stack
    knee_voltage: list = field(default_factory=list)      # V, drain pin
    knee_current: list = field(default_factory=list)      # A, drain pin
    rf_knee_voltage: list = field(default_factory=list)      # V, drain bias
    rf_knee_conductance: list = field(default_factory=list)  # S, at f0
    rf_knee_capacitance: list = field(default_factory=list)  # F, at f0


@dataclass
class Match:
    series_capacitance: float   # F, C1
    series_conductance: float   # S
    drain_capacitance: float    # F, C1's bottom plate and wiring
    shunt_resistance: float     # ohm, C2's return
    shunt_capacitance: float    # F, C2
    load_conductance: float     # S, the rfout resistor


# Each path is a port from its board end to its pad, its current counted
# into the die, so a mutual term is +jwM for wires that aid.
INPUT_PATHS = ("gate", "source")
INPUT_MUTUALS = {(0, 1): "gate_source_mutual"}
OUTPUT_PATHS = ("load", "output_bond", "match_return")
OUTPUT_MUTUALS = {(0, 1): "load_bond_mutual", (0, 2): "load_return_mutual", (1, 2): "bond_return_mutual"}
PADS = ("rfin_pad", "src_pad", "drain_pad", "rfout_pad", "rfgnd_pad")
BOARD_CURVES = INPUT_PATHS + tuple(INPUT_MUTUALS.values()) + OUTPUT_PATHS + tuple(OUTPUT_MUTUALS.values()) + PADS


@dataclass
class Board:
    """The fixture's paths and pads on the model's frequency grid.

    The board is the bench's own, so the model takes it as measured and fits
    nothing to it. Paths and mutual terms are impedances (ohm), pad shunts
    admittances (S) from the pad to pad_vss, the pad's diodes included.
    """
    frequency: list
    gate: list                # source lead to the rfin pad: gate coil and bond
    source: list              # board ground to the src pad
    gate_source_mutual: list
    load: list                # vdd to the drain pad
    output_bond: list         # rfout lead to the rfout pad
    match_return: list        # board ground to the rfgnd pad: the two rfgnd bonds and the via
    load_bond_mutual: list
    load_return_mutual: list
    bond_return_mutual: list
    rfin_pad: list
    src_pad: list
    drain_pad: list
    rfout_pad: list
    rfgnd_pad: list

    def at(self, name, frequency):
        grid = np.asarray(self.frequency)
        values = np.asarray(getattr(self, name), dtype=complex)
        # Below the grid, the first point stands in: there every path is a
        # few ohms at most, every pad a fraction of a millisiemens, and no
        # figure of the model depends on it.
        f = np.clip(np.abs(frequency), grid[0], grid[-1])
        value = np.interp(f, grid, values.real) + 1j * np.interp(f, grid, values.imag)
        return np.where(np.asarray(frequency) < 0, np.conj(value), value)

    def impedances(self, paths, mutuals, frequency):
        """Impedance matrix of coupled paths, the last two axes path by path."""
        diagonal = [self.at(name, frequency) for name in paths]
        off_diagonal = {pair: self.at(name, frequency) for pair, name in mutuals.items()}
        matrix = np.zeros(np.broadcast(*diagonal).shape + (len(paths), len(paths)), dtype=complex)
        for index, value in enumerate(diagonal):
            matrix[..., index, index] = value
        for (row, column), value in off_diagonal.items():
            matrix[..., row, column] = value
            matrix[..., column, row] = value
        return matrix


@dataclass
class Parameters:
    corner: str
    temperature_c: float
    vdd: float
    vddio: float  # V, the pads' diodes
    modes: dict
    match: Match
    board: Board

    def mode(self, name):
        if name not in self.modes:
            raise MeasurementError(f"model parameters have no mode '{name}'")
        return self.modes[name]


def save(parameters, path):
    record = asdict(parameters)
    record["format"] = PARAMETER_FORMAT
    for name in BOARD_CURVES:
        record["board"][name] = [[z.real, z.imag] for z in np.asarray(record["board"][name], dtype=complex)]
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def _build(cls, record, where):
    if not isinstance(record, dict):
        raise MeasurementError(f"{where}: expected a table of values")
    names = set(cls.__dataclass_fields__)
    missing = names - set(record)
    extra = set(record) - names
    if missing or extra:
        raise MeasurementError(f"{where}: missing {sorted(missing)}, unknown {sorted(extra)}")
    for name, value in record.items():
        values = value if isinstance(value, list) else [value]
        flat = np.asarray(values, dtype=object).ravel()
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in flat):
            raise MeasurementError(f"{where}.{name}: not a finite number or list of numbers")
    return cls(**record)


RECORD_KEYS = {"format", "corner", "temperature_c", "vdd", "vddio", "modes", "match", "board"}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: model parameter file is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: model parameter file is not valid JSON ({error})") from None
    if not isinstance(record, dict) or record.get("format") != PARAMETER_FORMAT:
        raise MeasurementError(f"{path}: not a parameter file of format {PARAMETER_FORMAT}")
    try:
        for where, keys, expected in (("", record, RECORD_KEYS),
                                      ("board: ", record["board"], set(Board.__dataclass_fields__))):
            missing = expected - set(keys)
            extra = set(keys) - expected
            if missing or extra:
                raise MeasurementError(f"{path}: {where}missing {sorted(missing)}, unknown {sorted(extra)}")
        board = dict(record["board"])
        frequency = np.asarray(board["frequency"], dtype=float)
        if frequency.ndim != 1 or frequency.size < 2:
            raise MeasurementError(f"{path}: board.frequency must be a list of frequencies")
        board["frequency"] = [float(f) for f in frequency]
        for name in BOARD_CURVES:
            pairs = np.asarray(board[name], dtype=float)
            if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] != frequency.size:
                raise MeasurementError(f"{path}: board.{name} must hold one [re, im] pair a frequency")
            board[name] = [complex(real, imaginary) for real, imaginary in pairs]
        modes = {name: _build(Mode, record["modes"][name], f"{path}: modes.{name}") for name in MODES}
        parameters = Parameters(
            corner=str(record["corner"]),
            temperature_c=float(record["temperature_c"]),
            vdd=float(record["vdd"]),
            vddio=float(record["vddio"]),
            modes=modes,
            match=_build(Match, record["match"], f"{path}: match"),
            board=Board(**board),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: model parameter file is incomplete or garbled ({error!r})") from None
    board = parameters.board
    for name, values in (("temperature_c", parameters.temperature_c), ("vdd", parameters.vdd),
                         ("vddio", parameters.vddio), ("board.frequency", board.frequency),
                         *((f"board.{name}", getattr(board, name)) for name in BOARD_CURVES)):
        if not np.all(np.isfinite(np.asarray(values, dtype=complex))):
            raise MeasurementError(f"{path}: {name}: not a finite number")
    if np.any(np.diff(board.frequency) <= 0):
        raise MeasurementError(f"{path}: board frequencies do not rise")
    return parameters


# BRANCHES OF THE CORE

def omega(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def gate_admittance(mode, frequency):
    return mode.gate_conductance + 1j * omega(frequency) * mode.gate_capacitance


def transconductance(mode, frequency):
    return mode.transconductance * np.exp(-1j * omega(frequency) * mode.transconductance_delay)


def share(mode, frequency):
    """Signal current at the drain pin per current into node x.

    Low gain keeps two of the eight cascode units, so the share is near 1/4
    there. The pole is node x against the cascode's 1/gm.
    """
    return mode.share / (1 + 1j * np.asarray(frequency) / mode.share_pole_hz)


def rfin_shunt(mode, frequency):
    w = omega(frequency)
    return 1 / (mode.rfin_resistance + 1 / (1j * w * mode.rfin_capacitance))


def source_shunt(mode, frequency):
    return mode.source_conductance + 1j * omega(frequency) * mode.source_capacitance


def output_admittance(mode, frequency):
    return mode.output_conductance + 1j * omega(frequency) * mode.output_capacitance


# NODE EQUATIONS
# Vectors and matrices over nodes or paths run along the last axes, so
# every function takes one frequency or a grid of them.

def solve(matrix, currents):
    return np.linalg.solve(matrix, currents[..., None])[..., 0]


def stacked(*values):
    return np.stack(np.broadcast_arrays(*(np.asarray(value, dtype=complex) for value in values)), axis=-1)


def unit(size, index):
    return np.eye(size)[index]


def three_node(between_01, between_02, between_12):
    """Admittance matrix of three nodes joined pairwise."""
    zero = np.zeros(np.broadcast(between_01, between_02, between_12).shape, dtype=complex)
    matrix = np.array([[between_01 + between_02, -between_01, -between_02],
                       [-between_01, between_01 + between_12, -between_12],
                       [-between_02, -between_12, between_02 + between_12]]) + zero
    return np.moveaxis(matrix, (0, 1), (-2, -1))


# INPUT NETWORK

@dataclass
class Input:
    paths: np.ndarray   # admittance of the gate path with the 50 ohm source, and of the source path
    matrix: np.ndarray  # node admittance at the rfin and src pads
    gm: np.ndarray


def input_network(parameters, mode, frequency):
    """Gate loop of the inductively degenerated stage, with the coupled board paths.

    Into rfin the core shows Zin = 1/Yg + Zs (1 + Gm/Yg), with Yg the gate
    branch and Zs the src node. With Yg = jwCt and Zs = jwLs this is the
    familiar jw Ls + 1/(jwCt) + gm Ls/Ct, whose real part matches 50 ohm
    ([Razavi] section 5.3.4, Cascode CS Stage with Inductive Degeneration).
    The rfin bond and the source coil sit side by side in the package, so
    the gate path and the source path are one two-port and the rfin and
    src pads are solved together. The source's 50 ohm is put in series with
    the gate path, whose far end then holds the source EMF.
    """
    board = parameters.board
    impedance = board.impedances(INPUT_PATHS, INPUT_MUTUALS, frequency)
    impedance[..., 0, 0] += Z0
    paths = np.linalg.inv(impedance)
    gate = gate_admittance(mode, frequency)
    gm = transconductance(mode, frequency)
    rfin = rfin_shunt(mode, frequency) + board.at("rfin_pad", frequency)
    src = source_shunt(mode, frequency) + board.at("src_pad", frequency)
    # M1 takes gm times the gate branch's voltage from x into src.
    core = np.array([[rfin + gate, -gate], [-(gate + gm), src + gate + gm]])
    return Input(paths, paths + np.moveaxis(core, (0, 1), (-2, -1)), gm)


def input_voltages(network, path_emf, pad_current=0.0):
    """rfin and src pad voltages for EMFs in series with the two paths and currents into the pads."""
    path_emf = np.asarray(path_emf, dtype=complex)
    currents = np.einsum("...ij,...j->...i", network.paths, path_emf) + pad_current
    return solve(network.matrix, currents)


def gate_voltage(network, emf=1.0, source_current=0.0):
    """Voltage across the gate branch.

    A current pushed into src from ground (the damper's noise) or from
    node x (M1's channel noise, its distortion) shifts src, so it acts in
    the loop against the source EMF.
    """
    voltages = input_voltages(network, stacked(emf, 0.0), stacked(0.0, source_current))
    return voltages[..., 0] - voltages[..., 1]


# OUTPUT NETWORK

def match_admittances(parameters, frequency):
    """C1 from drain to rfout, its plate from drain to rfgnd, and from rfout to rfgnd C2's branch and the resistor."""
    match = parameters.match
    w = omega(frequency)
    series = match.series_conductance + 1j * w * match.series_capacitance
    plate = 1j * w * match.drain_capacitance
    branches = match.load_conductance + 1 / (match.shunt_resistance + 1 / (1j * w * match.shunt_capacitance))
    return series, plate, branches


@dataclass
class Output:
    paths: np.ndarray   # admittance of the load, the rfout bond with the 50 ohm load, and the match return
    matrix: np.ndarray  # node admittance at the drain, rfout and rfgnd pads


def output_network(parameters, mode, frequency):
    """Drain, rfout and rfgnd pads, with C1 from drain to rfout and C2 to rfgnd.

    The tapped capacitors show the 50 ohm load as (1 + C2/C1)^2 times larger
    at the drain ([Razavi] section 2.6.3, Basic Matching Networks), and the
    load coil with its Q resonates what the drain node holds. C1's plate,
    C2's branch and the rfout resistor all reach board ground through the
    rfgnd bonds, so the rfgnd pad is a node of its own. The drain, rfout and
    rfgnd bonds are neighbours on one side of the package, so the load, the
    rfout bond and the match return are one three-port. The 50 ohm load is
    put in series with the rfout bond.
    """
    board = parameters.board
    impedance = board.impedances(OUTPUT_PATHS, OUTPUT_MUTUALS, frequency)
    impedance[..., 1, 1] += Z0
    paths = np.linalg.inv(impedance)
    series, plate, branches = match_admittances(parameters, frequency)
    drain = output_admittance(mode, frequency) + board.at("drain_pad", frequency)
    shunts = stacked(drain, board.at("rfout_pad", frequency), board.at("rfgnd_pad", frequency))
    matrix = paths + three_node(series, plate, branches) + shunts[..., None] * np.eye(3)
    return Output(paths, matrix)


def output_voltages(network, drain_current, path_emf=0.0, pad_current=0.0):
    """Pad voltages for a current drawn into the drain pin, EMFs in series with the paths and currents into the pads.

    The current drawn by the cascode leaves the drain node, so it enters the
    node equations with a minus sign.
    """
    path_emf = np.zeros(3, dtype=complex) + path_emf
    currents = (stacked(-np.asarray(drain_current, dtype=complex), 0.0, 0.0)
                + np.einsum("...ij,...j->...i", network.paths, path_emf) + pad_current)
    return solve(network.matrix, currents)


def load_voltage(network, voltages, path_emf=0.0):
    """Voltage on the 50 ohm load, which carries the rfout bond's current."""
    path_emf = np.zeros(3, dtype=complex) + path_emf
    return Z0 * np.einsum("...ij,...j->...i", network.paths, voltages - path_emf)[..., 1]


# SMALL SIGNAL

def channel_transfer(parameters, mode, frequency):
    """Current into node x per unit current from M1's channel, with the loop closed."""
    network = input_network(parameters, mode, frequency)
    return 1 + network.gm * gate_voltage(network, emf=0.0, source_current=1.0)


def s21(parameters, mode_name, frequency=F0_HZ):
    mode = parameters.mode(mode_name)
    network = input_network(parameters, mode, frequency)
    node_x = network.gm * gate_voltage(network)
    output = output_network(parameters, mode, frequency)
    return 2 * load_voltage(output, output_voltages(output, share(mode, frequency) * node_x))


def s11(parameters, mode_name, frequency=F0_HZ):
    """Reflection at the source lead, from the gate path's current for a unit EMF behind 50 ohm."""
    mode = parameters.mode(mode_name)
    network = input_network(parameters, mode, frequency)
    path_emf = stacked(1.0, 0.0)
    voltages = input_voltages(network, path_emf)
    gate_path_current = np.einsum("...ij,...j->...i", network.paths, path_emf - voltages)[..., 0]
    return 1 - 2 * Z0 * gate_path_current


# NOISE

def quadratic(transfer, covariance):
    """Power of sum_i t_i e_i for generators e of covariance E[e_i e_j*]."""
    return np.real(np.einsum("...i,...ij,...j->...", transfer, covariance, np.conj(transfer)))


def noise_factor(parameters, mode_name, frequency=F0_HZ):
    """Noise factor with the source at 290 K and every part at the corner's temperature.

    Each generator is carried to the 50 ohm load through the model's own
    equations and its power is compared with that of the source resistor
    at 290 K, the definition of [Razavi] section 2.3, Noise. The classical
    terms of the inductively degenerated stage ([Razavi] section 5.3.4) are
    all here: the loss of the gate path and of the source coil, the channel
    noise of M1, and the rfin shunt, where the bias feed sits behind the DC
    block. The coupled board paths make EMFs in series with their ports
    whose covariance is 4kT Re(Z) ([Hillbrand]), so the mutual terms carry
    their correlation. Every shunt makes a current of 4kT Re(Y), the pads'
    diodes among them, which sit near zero bias. The channel term is fitted
    from the drain noise of the core with rfin and src shorted, so it holds
    the cascode units as well. Gate-induced noise is not modelled, because
    that fit cannot see a gate current.
    """
    mode = parameters.mode(mode_name)
    thermal = 4 * BOLTZMANN * (parameters.temperature_c + KELVIN_OFFSET)
    board = parameters.board
    network = input_network(parameters, mode, frequency)
    output = output_network(parameters, mode, frequency)
    drain_share = share(mode, frequency)

    def at_load(x_current, path_emf=0.0, pad_current=0.0):
        voltages = output_voltages(output, drain_share * x_current, path_emf, pad_current)
        return load_voltage(output, voltages, path_emf)

    def from_input(path_emf=(0.0, 0.0), pad_current=(0.0, 0.0)):
        voltages = input_voltages(network, stacked(*path_emf), stacked(*pad_current))
        return at_load(network.gm * (voltages[..., 0] - voltages[..., 1]))

    input_transfer = stacked(from_input(path_emf=(1.0, 0.0)), from_input(path_emf=(0.0, 1.0)))
    source = abs(input_transfer[..., 0]) ** 2 * 4 * BOLTZMANN * T0 * Z0

    added = []
    input_paths = board.impedances(INPUT_PATHS, INPUT_MUTUALS, frequency)
    added.append(quadratic(input_transfer, thermal * input_paths.real))

    rfin = rfin_shunt(mode, frequency).real + board.at("rfin_pad", frequency).real
    added.append(abs(from_input(pad_current=(1.0, 0.0))) ** 2 * thermal * rfin)
    src = source_shunt(mode, frequency).real + board.at("src_pad", frequency).real
    added.append(abs(from_input(pad_current=(0.0, 1.0))) ** 2 * thermal * src)

    channel = mode.drain_noise / abs(drain_share) ** 2
    added.append(abs(at_load(channel_transfer(parameters, mode, frequency))) ** 2 * channel)

    output_transfer = stacked(*(at_load(0.0, path_emf=unit(3, index)) for index in range(3)))
    output_paths = board.impedances(OUTPUT_PATHS, OUTPUT_MUTUALS, frequency)
    added.append(quadratic(output_transfer, thermal * output_paths.real))

    # The match's return network makes correlated currents at the three pads.
    _, plate, branches = match_admittances(parameters, frequency)
    returned = three_node(0.0, plate, branches)
    pad_transfer = stacked(*(at_load(0.0, pad_current=unit(3, index)) for index in range(3)))
    added.append(quadratic(pad_transfer, thermal * returned.real))
    for index, name in enumerate(("drain_pad", "rfout_pad", "rfgnd_pad")):
        added.append(abs(pad_transfer[..., index]) ** 2 * thermal * board.at(name, frequency).real)
    return 1 + sum(added) / source


def noise_figure_db(parameters, mode_name, frequency=F0_HZ):
    return 10 * math.log10(noise_factor(parameters, mode_name, frequency))


# LARGE SIGNAL

class Transfer:
    """M1's current through the stack against its gate-source voltage, from the DC sweep.

    A Chebyshev series through the swept points is smooth enough for the
    third derivative that intermodulation needs. Beyond the sweep the end
    values hold: below it M1 is off, above it the cascode limits.
    """

    DEGREE = 15

    def __init__(self, voltage, current):
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.size < self.DEGREE + 5 or np.any(np.diff(voltage) <= 0):
            raise MeasurementError("M1 transfer needs a rising sweep of at least 20 points")
        self.low, self.high = voltage[0], voltage[-1]
        self.series = np.polynomial.Chebyshev.fit(voltage, current, self.DEGREE)
        self.bias = float(self.series(0.0))
        self.slope = float(self.series.deriv()(0.0))
        residual = np.max(np.abs(self.series(voltage) - current))
        if residual > 0.01 * np.max(np.abs(current)):
            raise MeasurementError(f"M1 transfer fit misses the sweep by {residual * 1e3:.3f} mA")

    def __call__(self, voltage):
        return self.series(np.clip(voltage, self.low, self.high))

    def derivative(self, voltage):
        inside = (voltage > self.low) & (voltage < self.high)
        return np.where(inside, self.series.deriv()(np.clip(voltage, self.low, self.high)), 0.0)


class Knee:
    """The cascode's drain against its voltage, from the DC sweep and the RF one.

    The DC sweep gives the drain current as a share of its value at the
    drain bias, which scales the signal current that M1 pushes through the
    cascode. Its slope there is the output conductance, which the small-signal
    output network already holds, so it is taken out. Where the drain pin
    would source current (low gain, drain below about 0.6 V) the share is
    held at zero.

    The RF sweep gives the drain admittance at f0 at each drain bias. Near
    the knee it rises well above the DC slope, because at 1575.42 MHz node
    x is held by its capacitance rather than by M1. Its rise over the value
    at the drain bias is integrated into a current and a charge that depend
    on the drain voltage alone. Cubic splines keep both smooth enough for
    third-order products.
    """

    SPAN = 0.1  # V each side of the drain bias for the slope

    def __init__(self, mode, bias):
        voltage = np.asarray(mode.knee_voltage, dtype=float)
        current = np.asarray(mode.knee_current, dtype=float)
        near = np.abs(voltage - bias) <= self.SPAN + 1e-9
        if np.any(np.diff(voltage) <= 0) or np.count_nonzero(near) < 3:
            raise MeasurementError("knee sweep must rise through the drain bias in steps of at most 0.05 V")
        ratio = current / np.interp(bias, voltage, current)
        slope = np.polyfit(voltage[near] - bias, ratio[near], 1)[0]
        self.share = CubicSpline(voltage, ratio - slope * (voltage - bias))
        self.low, self.high = voltage[0], voltage[-1]

        self.rf_voltage = np.asarray(mode.rf_knee_voltage, dtype=float)
        if (self.rf_voltage.size < 5 or np.any(np.diff(self.rf_voltage) <= 0)
                or not self.rf_voltage[0] <= bias <= self.rf_voltage[-1]):
            raise MeasurementError("RF knee sweep must rise through the drain bias")

        def rise(values):
            spline = CubicSpline(self.rf_voltage, np.asarray(values, dtype=float))
            integral = spline.antiderivative()
            value = lambda v: integral(v) - integral(bias) - spline(bias) * (v - bias)
            slope = lambda v: spline(v) - spline(bias)
            return value, slope

        self.current, self.conductance = rise(mode.rf_knee_conductance)
        self.charge, self.capacitance = rise(mode.rf_knee_capacitance)

    def signal_share(self, drain_voltage):
        return np.maximum(self.share(np.clip(drain_voltage, self.low, self.high)), 0.0)

    def signal_share_slope(self, drain_voltage):
        inside = (drain_voltage > self.low) & (drain_voltage < self.high) & (self.signal_share(drain_voltage) > 0)
        return np.where(inside, self.share.derivative()(np.clip(drain_voltage, self.low, self.high)), 0.0)

    def rf_range(self, drain_voltage):
        return np.clip(drain_voltage, self.rf_voltage[0], self.rf_voltage[-1])

    def extra_current(self, drain_voltage):
        return self.current(self.rf_range(drain_voltage))

    def extra_charge(self, drain_voltage):
        return self.charge(self.rf_range(drain_voltage))

    def extra_slopes(self, drain_voltage):
        """Conductance and capacitance that the knee adds, zero outside the sweep."""
        inside = (drain_voltage > self.rf_voltage[0]) & (drain_voltage < self.rf_voltage[-1])
        voltage = self.rf_range(drain_voltage)
        return np.where(inside, self.conductance(voltage), 0.0), np.where(inside, self.capacitance(voltage), 0.0)


def dbm_to_emf(power_dbm):
    """Peak EMF of a 50 ohm source whose available power is `power_dbm`."""
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def load_power_dbm(peak_voltage):
    return 10 * np.log10(np.abs(peak_voltage) ** 2 / (2 * Z0) / 1e-3)


MIXING_ROUNDS = 400
ROUNDS = 40
HALVINGS = 20
TOLERANCE = 1e-10


def newton(residual, jacobian, start, what):
    """Zero of `residual` by Newton's method, with the step halved until the residual falls.

    Rounds and halvings are limited by count. A spectrum that has not
    settled is refused.
    """
    value = start
    error = residual(value)
    for _ in range(ROUNDS):
        if np.max(np.abs(error)) <= TOLERANCE * max(np.max(np.abs(value)), 1e-12):
            return value
        step = np.linalg.solve(jacobian(value), -error.ravel()).reshape(value.shape)
        scale = 1.0
        for _ in range(HALVINGS):
            trial = value + scale * step
            trial_error = residual(trial)
            if np.linalg.norm(trial_error) < np.linalg.norm(error):
                break
            scale /= 2
        else:
            raise MeasurementError(f"{what} did not settle: no step lowers the residual")
        value, error = trial, trial_error
    raise MeasurementError(f"{what} did not settle in {ROUNDS} rounds")


def settle(update, start, what, depth=6, mixing=0.5):
    """Fixed point of `update` by Anderson mixing over the last `depth` rounds.

    Plain substitution stalls where the knee clips, because one slow mode
    then decays by a fraction of a percent a round. The history is dropped
    whenever a round leaves a larger residual than the best so far by ten
    times.
    """
    value = start
    values, residuals = [], []
    best = np.inf
    for _ in range(MIXING_ROUNDS):
        updated = update(value)
        residual = (updated - value).ravel()
        size = np.max(np.abs(residual))
        if size <= TOLERANCE * max(np.max(np.abs(updated)), 1e-12):
            return updated
        if size > 10 * best:
            values, residuals = [], []
        best = min(best, size)
        values.append(value.ravel())
        residuals.append(residual)
        values, residuals = values[-depth - 1:], residuals[-depth - 1:]
        step = value.ravel() + mixing * residual
        if len(residuals) > 1:
            residual_steps = np.diff(np.array(residuals), axis=0).T
            value_steps = np.diff(np.array(values), axis=0).T
            weights = np.linalg.lstsq(residual_steps, residual, rcond=None)[0]
            step = step - (value_steps + mixing * residual_steps) @ weights
        value = step.reshape(value.shape)
    raise MeasurementError(f"{what} did not settle in {MIXING_ROUNDS} rounds")


def steady_state(error, jacobian, start, what):
    """Anderson mixing first, as it is cheap, and Newton's method where it stalls."""
    try:
        return settle(lambda value: value - error(value), start, what)
    except MeasurementError:
        return newton(error, jacobian, start, what)


class Tones:
    """Harmonic balance on M1's transfer, for one or two tones.

    Node voltages are spectra on the products m f1 + n f2, and the transfer
    is applied to their samples over a two-dimensional grid of phases
    ([Maas], multitone analysis by multidimensional Fourier transform).
    The linear network carries everything but M1's departure from its
    small-signal slope, which enters the gate loop as a current from node
    x. The cascode's knee then acts on the drain voltage's own samples.
    Both are solved by Newton's method on the spectra.
    """

    SIZE = 16

    def __init__(self, parameters, mode_name, first_hz, second_hz):
        self.parameters = parameters
        self.mode = parameters.mode(mode_name)
        self.transfer = Transfer(self.mode.transfer_voltage, self.mode.transfer_current)
        self.knee = Knee(self.mode, self.mode.drain_bias)
        order = np.fft.fftfreq(self.SIZE, 1 / self.SIZE)
        first, second = np.meshgrid(order, order, indexing="ij")
        self.frequency = first * first_hz + second * second_hz
        f = np.where(self.frequency == 0, 1.0, self.frequency)
        self.dc = self.frequency == 0
        self.omega = omega(self.frequency)

        mode = self.mode
        network = input_network(parameters, mode, f)
        # Voltage across M1's gate and source per voltage across the gate branch.
        self.gate_ratio = network.gm / self.transfer.slope
        self.from_emf = np.where(self.dc, 0, gate_voltage(network) * self.gate_ratio)
        self.from_channel = np.where(self.dc, 0, gate_voltage(network, emf=0.0, source_current=1.0)
                                     * self.gate_ratio)
        self.share = np.where(self.dc, mode.share, share(mode, f))
        output = output_network(parameters, mode, f)
        pad_impedance = np.linalg.inv(output.matrix)[..., :, 0]
        self.drain_impedance = np.where(self.dc, 0, pad_impedance[..., 0])
        self.load_per_drain = np.where(self.dc, 0, load_voltage(output, pad_impedance) / pad_impedance[..., 0])

        # the two transforms as matrices on flattened grids, for the Jacobians
        points = self.SIZE ** 2
        basis = np.eye(points).reshape(points, self.SIZE, self.SIZE)
        self.to_spectrum = np.fft.fft2(basis).reshape(points, points).T / points
        self.to_samples = np.fft.ifft2(basis).reshape(points, points).T * points

    def samples(self, spectrum):
        return np.real(np.fft.ifft2(spectrum) * self.SIZE ** 2)

    def spectrum(self, samples):
        return np.fft.fft2(samples) / self.SIZE ** 2

    def solve(self, first_emf, second_emf):
        """Load voltage spectrum for two tones of peak EMF `first_emf` and `second_emf`."""
        emf = np.zeros(self.frequency.shape, dtype=complex)
        for (m, n), amplitude in (((1, 0), first_emf), ((0, 1), second_emf)):
            emf[m, n] += amplitude / 2
            emf[-m, -n] += amplitude / 2
        linear = self.from_emf * emf
        slope = self.transfer.slope
        unit = np.eye(self.SIZE ** 2)

        def gate_error(gate):
            samples = self.samples(gate)
            excess = self.transfer(samples) - self.transfer.bias - slope * samples
            return gate - linear - self.from_channel * self.spectrum(excess)

        def gate_jacobian(gate):
            excess_slope = self.transfer.derivative(self.samples(gate)).ravel() - slope
            return unit - (self.from_channel.ravel()[:, None] * self.to_spectrum
                           * excess_slope[None, :]) @ self.to_samples

        gate = steady_state(gate_error, gate_jacobian, linear, "harmonic balance of M1")
        node_x = self.spectrum(self.transfer(self.samples(gate)))
        drain_current = self.share * node_x
        drain_current[0, 0] = self.mode.share * node_x[0, 0]
        undisturbed = self.samples(drain_current)
        bias = self.mode.drain_bias

        def knee_error(delivered):
            drain_voltage = bias + self.samples(-self.drain_impedance * delivered)
            current = undisturbed * self.knee.signal_share(drain_voltage) + self.knee.extra_current(drain_voltage)
            charge = self.knee.extra_charge(drain_voltage)
            return delivered - self.spectrum(current) - 1j * self.omega * self.spectrum(charge)

        def knee_jacobian(delivered):
            drain_voltage = bias + self.samples(-self.drain_impedance * delivered)
            conductance, capacitance = self.knee.extra_slopes(drain_voltage)
            conductance = (undisturbed * self.knee.signal_share_slope(drain_voltage) + conductance).ravel()
            by_voltage = (self.to_spectrum * conductance[None, :]
                          + 1j * self.omega.ravel()[:, None] * self.to_spectrum * capacitance.ravel()[None, :])
            return unit + by_voltage @ self.to_samples * self.drain_impedance.ravel()[None, :]

        delivered = steady_state(knee_error, knee_jacobian, drain_current, "the cascode knee")
        delivered[0, 0] = 0
        drain_voltage = -self.drain_impedance * delivered
        return drain_voltage * self.load_per_drain


def input_p1db_dbm(parameters, mode_name, start_dbm=-40.0, stop_dbm=10.0, step_db=0.5):
    """Available input power at 1 dB of compression, and the sweep up to it."""
    tones = Tones(parameters, mode_name, F0_HZ, 2 * F0_HZ + 1e6)
    powers, gains = [], []
    for power in np.arange(start_dbm, stop_dbm + step_db / 2, step_db):
        load = tones.solve(dbm_to_emf(power), 0.0)[1, 0] * 2
        powers.append(power)
        gains.append(load_power_dbm(load) - power)
        if gains[0] - gains[-1] > 1.5:
            break
    return compression_point(powers, gains), np.array(powers), np.array(gains)


def input_ip3_dbm(parameters, mode_name, level_dbm=-40.0, spacing_hz=1e6, frequency=F0_HZ):
    """Input IP3 from two equal tones `spacing_hz` apart about f0.

    Third-order products rise 3 dB a dB, so IIP3 = Pin + (P1 - P3)/2 at a
    level well below compression ([Razavi] section 2.2.4, Intermodulation).
    """
    low = frequency - spacing_hz / 2
    high = frequency + spacing_hz / 2
    tones = Tones(parameters, mode_name, low, high)
    emf = dbm_to_emf(level_dbm)
    load = tones.solve(emf, emf)
    fundamental = load_power_dbm(2 * load[1, 0])
    third = load_power_dbm(2 * load[2, -1])
    return level_dbm + (fundamental - third) / 2, fundamental - third


def desense_curve(parameters, mode_name, blocker_hz, blocker_dbm, signal_dbm=-60.0, frequency=F0_HZ):
    """Small-signal gain at f0, in dB, against the available power of a CW blocker.

    A blocker compresses M1 and the knee, and the wanted signal sees the
    blocker-averaged slope ([Razavi] section 2.2.2, Gain Compression, on
    desensitization and blocking).
    """
    tones = Tones(parameters, mode_name, frequency, blocker_hz)
    signal = dbm_to_emf(signal_dbm)
    gains = []
    for power in blocker_dbm:
        load = tones.solve(signal, dbm_to_emf(power))[1, 0] * 2
        gains.append(load_power_dbm(load) - signal_dbm)
    return np.array(gains)
