import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bairo import BOLTZMANN, F0_HZ, KELVIN_OFFSET, Z0, MeasurementError, model, model_fit, rf
from bairo.model_bench import run_ngspice
from bairo.ngspice_data import read_wrdata
from bairo.noise import noise_figure_db

CASES = Path(__file__).resolve().parent / "cases" / "model"
DECKS = ("linear_ports", "linear_amplifier", "linear_noise")
W0 = 2 * math.pi * F0_HZ

# LINEAR STAND-INS
# Near the core's fitted values at tt, so that every term moves a figure.
ELEMENTS = {
    "vdd": 1.8,
    "src_bias": 0.01,
    "rfin_r": 36.5,
    "rfin_c": 0.29e-12,
    "gate_c": 1.1e-12,
    "gate_g": 0.34e-3,
    "gm": 60e-3,
    "lag_r": 1e3,
    "lag_c": 15e-15,
    "channel_r": 100.0,
    "channel_gain": 3.5,
    "cascode_gm": 0.1,
    "x_c": 3.54e-12,
    "cascode_noise_gain": 0.0,
    "source_g": 8.5e-3,
    "source_c": 0.21e-12,
    "share_hg": 1.0,
    "share_lg": 0.25,
    "output_g_hg": 40e-6,
    "output_g_lg": 400e-6,
    "output_c_hg": 0.13e-12,
    "output_c_lg": 0.14e-12,
    "series_c": 0.554e-12,
    "series_g": 50e-6,
    "plate_c": 50e-15,
    "shunt_c": 1.795e-12,
    "shunt_r": 33.6,
    "load_r": 2080.0,
    "gate_l": 5.1e-9,
    "gate_r": 1.683,
    "gate_self_c": 0.2156e-12,
    "source_l": 1.1e-9,
    "source_r": 1.089,
    "load_l": 16.3e-9,
    "load_coil_r": 16.13,
    "bond_l": 1e-9,
    "bond_r": 0.02,
    "return_l": 0.71e-9,
    "return_r": 0.02,
    "gate_source_m": 0.093e-9,
    "load_bond_m": 0.093e-9,
    "load_return_m": 0.065e-9,
    "bond_return_m": 0.166e-9,
    "rfin_pad_c": 200e-15,
    "rfin_diode_c": 80e-15,
    "rfin_diode_r": 100.0,
    "src_pad_c": 100e-15,   # src and rfgnd pads well above the real ones, so that doubling them shows
    "src_pad_g": 1e-3,
    "drain_pad_c": 32e-15,
    "drain_pad_g": 20e-6,
    "rfout_pad_c": 112e-15,
    "rfout_pad_g": 0.2e-3,
    "rfgnd_pad_c": 1e-12,
    "rfgnd_pad_g": 10e-3,
}
VDDIO = 3.3
TRANSFER_VOLTAGE = np.linspace(-0.4, 0.4, 81)
KNEE_VOLTAGE = np.linspace(0.0, 2.7, 136)
RF_KNEE_VOLTAGE = np.linspace(0.0, 2.7, 28)
BOARD_FREQUENCY = np.linspace(94.5252e6, 10009.1684e6, 945)

# AGREEMENT
S21_TOLERANCE = 1e-3   # of the complex ratio, 0.009 dB or 0.06 degree
S11_TOLERANCE = 1e-3   # complex difference
NF_TOLERANCE_DB = 0.005

# The fixture's wire has 20 mohm, too little for its noise or loss to show in a figure.
LOSSY_BOND = 5.0


def gate_transconductance(elements):
    return elements["gm"] / (1 + 1j * W0 * elements["lag_r"] * elements["lag_c"])


def share_pole_hz(elements):
    return elements["cascode_gm"] / (2 * math.pi * elements["x_c"])


def coil(frequency, inductance, resistance):
    return 1j * 2 * np.pi * frequency * inductance + resistance


def input_paths(frequency, elements):
    """Gate path and source coil as a two-port, the mutual inductance inside the gate coil's self-resonance."""
    w = 2 * np.pi * frequency
    coil_path = coil(frequency, elements["gate_l"], elements["gate_r"])
    self_capacitance = 1 / (1j * w * elements["gate_self_c"])
    loop = coil_path + self_capacitance
    mutual = 1j * w * elements["gate_source_m"]
    return (coil_path * self_capacitance / loop,
            coil(frequency, elements["source_l"], elements["source_r"]) - mutual ** 2 / loop,
            mutual * self_capacitance / loop)


def pad_shunts(frequency, elements):
    w = 2 * np.pi * frequency
    shunts = {"rfin_pad": 1j * w * elements["rfin_pad_c"]
              + 1 / (elements["rfin_diode_r"] + 1 / (1j * w * elements["rfin_diode_c"]))}
    for pad in ("src", "drain", "rfout", "rfgnd"):
        shunts[f"{pad}_pad"] = 1j * w * elements[f"{pad}_pad_c"] + elements[f"{pad}_pad_g"]
    return shunts


def known_parameters(temperature_c, elements=ELEMENTS, transfer=None):
    """model.Parameters of the stand-ins, from their element values at f0."""
    thermal = 4 * BOLTZMANN * (temperature_c + KELVIN_OFFSET)
    gm = gate_transconductance(elements)
    pole = share_pole_hz(elements)
    channel = thermal / elements["channel_r"] * elements["channel_gain"] ** 2
    if transfer is None:
        transfer = elements["gm"] * (TRANSFER_VOLTAGE - elements["src_bias"])
    modes = {}
    for name in model.MODES:
        share = elements[f"share_{name}"]
        modes[name] = model.Mode(
            gate_capacitance=elements["gate_c"],
            gate_conductance=elements["gate_g"],
            transconductance=float(abs(gm)),
            transconductance_delay=float(-np.angle(gm) / W0),
            gm_dc=elements["gm"],
            share=share,
            share_pole_hz=pole,
            rfin_resistance=elements["rfin_r"],
            rfin_capacitance=elements["rfin_c"],
            source_conductance=elements["source_g"],
            source_capacitance=elements["source_c"],
            output_conductance=elements[f"output_g_{name}"],
            output_capacitance=elements[f"output_c_{name}"],
            drain_noise=channel * abs(share / (1 + 1j * F0_HZ / pole)) ** 2,
            transfer_voltage=[float(v) for v in TRANSFER_VOLTAGE],
            transfer_current=[float(i) for i in transfer],
            knee_voltage=[float(v) for v in KNEE_VOLTAGE],
            knee_current=[5e-3] * KNEE_VOLTAGE.size,
            drain_bias=elements["vdd"],
            source_bias=elements["src_bias"],
            rf_knee_voltage=[float(v) for v in RF_KNEE_VOLTAGE],
            rf_knee_conductance=[elements[f"output_g_{name}"]] * RF_KNEE_VOLTAGE.size,
            rf_knee_capacitance=[elements[f"output_c_{name}"]] * RF_KNEE_VOLTAGE.size,
        )
    match = model.Match(
        series_capacitance=elements["series_c"],
        series_conductance=elements["series_g"],
        drain_capacitance=elements["plate_c"],
        shunt_resistance=elements["shunt_r"],
        shunt_capacitance=elements["shunt_c"],
        load_conductance=1 / elements["load_r"],
    )
    w = 2 * np.pi * BOARD_FREQUENCY
    gate, source, gate_source = input_paths(BOARD_FREQUENCY, elements)
    board = model.Board(
        frequency=[float(f) for f in BOARD_FREQUENCY],
        gate=list(gate),
        source=list(source),
        gate_source_mutual=list(gate_source),
        load=list(coil(BOARD_FREQUENCY, elements["load_l"], elements["load_coil_r"])),
        output_bond=list(coil(BOARD_FREQUENCY, elements["bond_l"], elements["bond_r"])),
        match_return=list(coil(BOARD_FREQUENCY, elements["return_l"], elements["return_r"])),
        load_bond_mutual=list(1j * w * elements["load_bond_m"]),
        load_return_mutual=list(1j * w * elements["load_return_m"]),
        bond_return_mutual=list(1j * w * elements["bond_return_m"]),
        **{name: list(shunt) for name, shunt in pad_shunts(BOARD_FREQUENCY, elements).items()},
    )
    return model.Parameters(corner="linear", temperature_c=temperature_c, vdd=elements["vdd"], vddio=VDDIO,
                            modes=modes, match=match, board=board)


# NGSPICE

def simulate(folder, temperature_c, elements):
    for path in CASES.iterdir():
        shutil.copy(path, folder / path.name)
    lines = [f".temp {temperature_c}"] + [f".param {name} = {value!r}" for name, value in elements.items()]
    (folder / "values.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    for deck in DECKS:
        run_ngspice(folder / f"{deck}.sp")


def simulated_figures(folder, temperature_c):
    figures = {}
    for mode in model.MODES:
        network = rf.read_touchstone(folder / f"{mode}.s2p")
        noise = read_wrdata(folder / f"{mode}_input_noise.dat")
        density = noise.real("inoise_spectrum")[rf.grid_index(noise.scale)]
        figures[mode] = {
            "s": network.s[rf.grid_index(network.f)],
            "nf_db": float(noise_figure_db(density, temperature_c)),
        }
    return figures


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """Runs of the stand-ins, one a temperature and set of changed elements, each fitted."""
    runs = {}

    def run(temperature_c, **changes):
        key = (temperature_c, tuple(sorted(changes.items())))
        if key not in runs:
            folder = tmp_path_factory.mktemp("linear")
            elements = {**ELEMENTS, **changes}
            simulate(folder, temperature_c, elements)
            runs[key] = {
                "folder": folder,
                "fitted": model_fit.fit(folder, "linear", temperature_c, elements["vdd"], VDDIO,
                                       {mode: (elements["vdd"], elements["src_bias"]) for mode in model.MODES}),
                "known": known_parameters(temperature_c, elements),
                "spice": simulated_figures(folder, temperature_c),
            }
        return runs[key]

    return run


# FIT

MODE_FIELDS = [name for name in model.Mode.__dataclass_fields__ if not name.startswith(("transfer", "knee", "rf_knee"))]


@pytest.mark.parametrize("mode", model.MODES)
def test_fit_returns_the_core_elements(stand_in, mode):
    run = stand_in(27.0)
    fitted, known = run["fitted"].modes[mode], run["known"].modes[mode]
    for name in MODE_FIELDS:
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-6), name


def test_fit_returns_the_match_and_board(stand_in):
    run = stand_in(27.0)
    fitted, known = run["fitted"], run["known"]
    for name in model.Match.__dataclass_fields__:
        assert getattr(fitted.match, name) == pytest.approx(getattr(known.match, name), rel=1e-6), name
    for name in model.BOARD_CURVES:
        assert complex(fitted.board.at(name, F0_HZ)) == pytest.approx(complex(known.board.at(name, F0_HZ)),
                                                                         rel=1e-6), name


def doctored_board(run, folder, file_name, column, change):
    """A copy of a stand-in run with one complex column of one board file changed."""
    shutil.copytree(run["folder"], folder)
    path = folder / file_name
    header, *rows = path.read_text().splitlines()
    values = np.array([[float(value) for value in row.split()] for row in rows])
    index = header.split().index(column)
    values[:, index:index + 2] = change(values[:, index:index + 2])
    path.write_text("\n".join([header] + [" ".join(f"{value:.10e}" for value in row) for row in values]) + "\n")
    return folder


def test_fit_refuses_paths_that_couple_across_sides(stand_in, tmp_path):
    folder = doctored_board(stand_in(27.0), tmp_path / "run", "board_rfgnd.dat", "i(vboard_rfin)",
                            lambda values: values + 1e-4)
    with pytest.raises(MeasurementError, match="input and output paths couple"):
        model_fit.fit_board(folder)


def test_fit_refuses_a_board_that_is_not_reciprocal(stand_in, tmp_path):
    folder = doctored_board(stand_in(27.0), tmp_path / "run", "board_src.dat", "i(vboard_rfin)",
                            lambda values: -values)
    with pytest.raises(MeasurementError, match="not reciprocal"):
        model_fit.fit_board(folder)


def test_fit_refuses_a_missing_board_run(stand_in, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(stand_in(27.0)["folder"], folder)
    (folder / "board_drain.dat").unlink()
    with pytest.raises(MeasurementError, match="board_drain.dat: file is missing"):
        model_fit.fit_board(folder)


def test_parameters_survive_the_file(stand_in, tmp_path):
    fitted = stand_in(27.0)["fitted"]
    model.save(fitted, tmp_path / "parameters.json")
    loaded = model.load(tmp_path / "parameters.json")
    for mode in model.MODES:
        assert complex(model.s21(loaded, mode)) == complex(model.s21(fitted, mode))
        assert model.noise_figure_db(loaded, mode) == model.noise_figure_db(fitted, mode)
        assert model.Transfer(loaded.modes[mode].transfer_voltage, loaded.modes[mode].transfer_current).slope \
            == pytest.approx(ELEMENTS["gm"], rel=1e-6)


# The stand-in's M1 passes gm times its gate-source voltage, which the src
# bias lowers, so the current at the bias shows where the sweep is referred.
# Both modes also carry the high-gain output conductance's current at vdd.
@pytest.mark.parametrize("mode", model.MODES)
def test_transfer_is_referred_to_the_source_bias(stand_in, mode):
    fitted = stand_in(27.0)["fitted"].modes[mode]
    transfer = model.Transfer(fitted.transfer_voltage, fitted.transfer_current)
    expected = -ELEMENTS["gm"] * ELEMENTS["src_bias"] + ELEMENTS["vdd"] * ELEMENTS["output_g_hg"]
    assert transfer.bias == pytest.approx(expected, rel=1e-6)


# SMALL SIGNAL AGAINST NGSPICE

ROUTES = ("fitted", "known")


@pytest.mark.parametrize("route", ROUTES)
@pytest.mark.parametrize("mode", model.MODES)
def test_s21(stand_in, route, mode):
    run = stand_in(27.0)
    simulated = run["spice"][mode]["s"]
    # The model is unilateral, so the stand-in must be.
    assert abs(simulated[0, 1]) < 1e-9
    s21 = complex(model.s21(run[route], mode))
    assert abs(s21 / simulated[1, 0] - 1) < S21_TOLERANCE, (s21, simulated[1, 0])


@pytest.mark.parametrize("route", ROUTES)
@pytest.mark.parametrize("mode", model.MODES)
def test_s11(stand_in, route, mode):
    run = stand_in(27.0)
    simulated = run["spice"][mode]["s"][0, 0]
    s11 = complex(model.s11(run[route], mode))
    assert abs(s11 - simulated) < S11_TOLERANCE, (s11, simulated)


@pytest.mark.parametrize("temperature_c", [27.0, 85.0])
@pytest.mark.parametrize("route", ROUTES)
@pytest.mark.parametrize("mode", model.MODES)
def test_noise_figure(stand_in, temperature_c, route, mode):
    run = stand_in(temperature_c)
    simulated = run["spice"][mode]["nf_db"]
    assert model.noise_figure_db(run[route], mode) == pytest.approx(simulated, abs=NF_TOLERANCE_DB)


@pytest.mark.parametrize("mode", model.MODES)
def test_s21_with_a_lossy_output_bond(stand_in, mode):
    run = stand_in(27.0, bond_r=LOSSY_BOND)
    s21 = complex(model.s21(run["fitted"], mode))
    assert abs(s21 / run["spice"][mode]["s"][1, 0] - 1) < S21_TOLERANCE


# The low gain leaves the bond's noise visible at the output, high gain hides it.
def test_noise_figure_with_a_lossy_output_bond(stand_in):
    run = stand_in(27.0, bond_r=LOSSY_BOND)
    simulated = run["spice"]["lg"]["nf_db"]
    assert model.noise_figure_db(run["fitted"], "lg") == pytest.approx(simulated, abs=NF_TOLERANCE_DB)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "noise_factor sends the whole fitted drain noise through channel_transfer, the gate loop's "
    "feedback on M1's channel current, but noise that the cascode puts on x reaches the drain "
    "without passing M1, so the model leaves out about (1 - |channel_transfer|^2) of it"))
@pytest.mark.parametrize("mode", model.MODES)
def test_noise_figure_with_cascode_noise(stand_in, mode):
    run = stand_in(27.0, cascode_noise_gain=ELEMENTS["channel_gain"])
    simulated = run["spice"][mode]["nf_db"]
    assert model.noise_figure_db(run["fitted"], mode) == pytest.approx(simulated, abs=NF_TOLERANCE_DB)


def figure_errors(parameters, reference):
    """Largest change of S21, S11 and noise figure from `reference`, each in units of its tolerance."""
    errors = []
    for mode in model.MODES:
        errors.append(abs(complex(model.s21(parameters, mode)) / complex(model.s21(reference, mode)) - 1)
                      / S21_TOLERANCE)
        errors.append(abs(complex(model.s11(parameters, mode)) - complex(model.s11(reference, mode)))
                      / S11_TOLERANCE)
        errors.append(abs(model.noise_figure_db(parameters, mode) - model.noise_figure_db(reference, mode))
                      / NF_TOLERANCE_DB)
    return max(errors)


def doubled(name):
    """Known parameters with one small-signal term doubled in both modes, or a board term's sign turned."""
    parameters = known_parameters(27.0)
    group, _, field = name.partition(".")
    if group == "mode":
        for mode in parameters.modes.values():
            setattr(mode, field, 2 * getattr(mode, field))
    elif group == "match":
        setattr(parameters.match, field, 2 * getattr(parameters.match, field))
    else:
        curve, part = field.split(":")
        values = np.asarray(getattr(parameters.board, curve))
        if part == "sign":
            values = -values
        else:
            values = values + (values.real if part == "real" else 1j * values.imag)
        setattr(parameters.board, curve, list(values))
    return parameters


# The wires' own resistance is too small to show, and the mutual terms have
# next to no real part.
UNSEEN_PARTS = {("output_bond", "real"), ("match_return", "real"), ("gate_source_mutual", "real"),
                ("load_bond_mutual", "real"), ("load_return_mutual", "real"), ("bond_return_mutual", "real")}
MUTUALS = list(model.INPUT_MUTUALS.values()) + list(model.OUTPUT_MUTUALS.values())
SMALL_SIGNAL_TERMS = (
    [f"mode.{name}" for name in MODE_FIELDS if name not in ("gm_dc", "drain_bias", "source_bias")]
    + [f"match.{name}" for name in model.Match.__dataclass_fields__]
    + [f"board.{curve}:{part}" for curve in model.BOARD_CURVES for part in ("real", "imag")
       if (curve, part) not in UNSEEN_PARTS]
    + [f"board.{mutual}:sign" for mutual in MUTUALS]
)


@pytest.mark.parametrize("name", SMALL_SIGNAL_TERMS)
def test_every_term_is_seen(name):
    # A term whose doubling stays inside the tolerances would not be checked by ngspice.
    assert figure_errors(doubled(name), known_parameters(27.0)) > 2


# THIRD ORDER

CUBIC_BIAS = 5e-3     # A
CUBIC_SLOPE = ELEMENTS["gm"]
CUBIC_THIRD = -0.5    # A/V^3, IIP3 near 1 dBm
# The closed form takes the gate loop as one series circuit, so it has no mutual term.
CUBIC_ELEMENTS = {**ELEMENTS, "gate_source_m": 0.0}


def cubic_parameters():
    current = CUBIC_BIAS + CUBIC_SLOPE * TRANSFER_VOLTAGE + CUBIC_THIRD * TRANSFER_VOLTAGE ** 3
    return known_parameters(27.0, CUBIC_ELEMENTS, transfer=current)


def textbook_iip3_dbm(elements):
    """IIP3 of a memoryless cubic i = I0 + g1 u + g3 u^3 in the degenerated gate loop.

    The loop carries the gate voltage u per source EMF, and feeds the
    third-order current at x back by T. Two tones of amplitude A in u give
    (3/4) g3 A^3 T at 2 f1 - f2 against g1 A at f1.
    """
    w = W0
    gate_path, source_path, _ = input_paths(F0_HZ, elements)
    shunts = pad_shunts(F0_HZ, elements)
    pad = shunts["rfin_pad"] + 1 / (elements["rfin_r"] + 1 / (1j * w * elements["rfin_c"]))
    source_side = Z0 + gate_path
    thevenin_gain = 1 / (1 + source_side * pad)
    thevenin_impedance = source_side * thevenin_gain
    source_node = 1 / (elements["source_g"] + 1j * w * elements["source_c"] + shunts["src_pad"] + 1 / source_path)
    gate = elements["gate_g"] + 1j * w * elements["gate_c"]
    gm = gate_transconductance(elements)
    loop = 1 + (thevenin_impedance + source_node) * gate + source_node * gm
    gate_voltage = abs(thevenin_gain / loop * gm / CUBIC_SLOPE)
    feedback = abs((1 + (thevenin_impedance + source_node) * gate) / loop)
    amplitude = 4 * abs(CUBIC_SLOPE) / (3 * abs(CUBIC_THIRD) * feedback)
    emf = math.sqrt(amplitude) / gate_voltage
    return 10 * math.log10(emf ** 2 / (8 * Z0) / 1e-3)


@pytest.mark.parametrize("mode", model.MODES)
@pytest.mark.parametrize("level_dbm", [-40.0, -30.0])
def test_iip3_of_a_cubic(mode, level_dbm):
    iip3, _ = model.input_ip3_dbm(cubic_parameters(), mode, level_dbm=level_dbm)
    assert iip3 == pytest.approx(textbook_iip3_dbm(CUBIC_ELEMENTS), abs=0.2)


@pytest.mark.parametrize("mode", model.MODES)
def test_third_order_product_rises_three_db_a_db(mode):
    spacing = 1e6
    tones = model.Tones(cubic_parameters(), mode, F0_HZ - spacing / 2, F0_HZ + spacing / 2)
    fundamental, third = [], []
    for level in (-40.0, -30.0):
        emf = model.dbm_to_emf(level)
        load = tones.solve(emf, emf)
        fundamental.append(model.load_power_dbm(2 * load[1, 0]))
        third.append(model.load_power_dbm(2 * load[2, -1]))
    assert (fundamental[1] - fundamental[0]) / 10 == pytest.approx(1.0, abs=0.01)
    assert (third[1] - third[0]) / 10 == pytest.approx(3.0, abs=0.02)


# PARAMETER FILE

@pytest.fixture
def parameter_record(tmp_path):
    model.save(known_parameters(27.0), tmp_path / "parameters.json")
    return json.loads((tmp_path / "parameters.json").read_text())


def write_record(path, record):
    path.write_text(json.dumps(record))
    return path


def test_missing_parameter_file(tmp_path):
    with pytest.raises(MeasurementError, match="parameter file is missing"):
        model.load(tmp_path / "absent.json")


def test_parameter_file_that_is_not_json(tmp_path, parameter_record):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(parameter_record)[:-200])
    with pytest.raises(MeasurementError, match="not valid JSON"):
        model.load(path)


def test_parameter_file_of_another_format(tmp_path, parameter_record):
    parameter_record["format"] = "bairo-model-0"
    with pytest.raises(MeasurementError, match="not a parameter file of format bairo-model-3"):
        model.load(write_record(tmp_path / "old.json", parameter_record))


def drop(record, path):
    *parents, key = path.split(".")
    for parent in parents:
        record = record[parent]
    del record[key]


@pytest.mark.parametrize("path", ["vdd", "vddio", "match", "modes.lg", "modes.hg.share", "match.shunt_capacitance",
                                  "board.gate", "board.gate_source_mutual", "board.rfin_pad", "board.frequency"])
def test_missing_key(tmp_path, parameter_record, path):
    drop(parameter_record, path)
    with pytest.raises(MeasurementError, match=path.rpartition(".")[2]):
        model.load(write_record(tmp_path / "short.json", parameter_record))


# a board written before the pads and the mutual terms were measured
def test_parameter_file_with_an_unknown_board_key(tmp_path, parameter_record):
    parameter_record["board"]["pad_capacitance"] = 200e-15
    with pytest.raises(MeasurementError, match=r"unknown \['pad_capacitance'\]"):
        model.load(write_record(tmp_path / "old_board.json", parameter_record))


def test_parameter_file_with_an_unknown_key(tmp_path, parameter_record):
    parameter_record["vss"] = 0.0
    with pytest.raises(MeasurementError, match=r"unknown \['vss'\]"):
        model.load(write_record(tmp_path / "extra.json", parameter_record))


@pytest.mark.parametrize("value", [[[1.0, 2.0, 3.0]], "rfin", [["a", "b"]] * 945, None])
def test_garbled_board_curve(tmp_path, parameter_record, value):
    parameter_record["board"]["rfin_pad"] = value
    with pytest.raises(MeasurementError, match="rfin_pad|garbled"):
        model.load(write_record(tmp_path / "garbled.json", parameter_record))


def set_value(record, path, value):
    *parents, key = path.split(".")
    for parent in parents:
        record = record[int(parent)] if isinstance(record, list) else record[parent]
    if isinstance(record, list):
        record[int(key)] = value
    else:
        record[key] = value


@pytest.mark.parametrize("path", [
    "modes.hg.transconductance",
    "modes.lg.transfer_current.3",
    "match.shunt_resistance",
    "board.gate.141.0",
    "board.gate_source_mutual.141.1",
    "board.bond_return_mutual.3.1",
    "board.rfin_pad.141.0",
    "board.rfgnd_pad.944.1",
    "board.frequency.944",
    "temperature_c",
    "vdd",
    "vddio",
])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_value_that_is_not_finite(tmp_path, parameter_record, path, value):
    set_value(parameter_record, path, value)
    with pytest.raises(MeasurementError, match="not a finite number"):
        model.load(write_record(tmp_path / "nan.json", parameter_record))


# NGSPICE RUNS

def write_deck(folder, name, text):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def test_run_of_a_good_deck(tmp_path):
    deck = write_deck(tmp_path, "divider", "resistor divider\nvsource top 0 dc 1\nrupper top middle 1k\n"
                      "rlower middle 0 1k\n.control\nop\nprint v(middle)\n.endc\n.end\n")
    run_ngspice(deck)
    assert "v(middle) = 5.000000e-01" in (tmp_path / "divider.log").read_text()


def test_run_of_a_deck_that_ngspice_refuses(tmp_path):
    deck = write_deck(tmp_path, "undefined", "instance of an undefined subcircuit\nvsource top 0 dc 1\n"
                      "xmissing top 0 nowhere\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match=r"undefined.sp: ngspice failed \(Error: unknown subckt"):
        run_ngspice(deck)


def test_run_with_an_error_in_the_control_block(tmp_path):
    # ngspice exits with status 0 here, so only the log shows the error.
    deck = write_deck(tmp_path, "vector", "missing vector\nvsource top 0 dc 1\nrload top 0 1k\n"
                      ".control\nop\nwrdata out.dat v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match=r"vector.sp: ngspice failed \(Error: no such vector nowhere"):
        run_ngspice(deck)
