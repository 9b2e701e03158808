import pytest

from bairo import MeasurementError, sweeps

CONFIG = """
[[spec]]
name = "s11"
figure = "sparam.band_hg_s11_db"
max = -10

[[spec]]
name = "gain"
figure = "sparam.hg_s21_db"
min = 18.5

[[spec]]
name = "step"
figure = "sparam.gain_step_db"
min = 10
max = 14
"""


def write(tmp_path, lines, config=CONFIG):
    (tmp_path / "bairo.toml").write_text(config)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path, tmp_path / "bairo.toml"


def corners(row, setting, values):
    return [f"{row},{corner}{setting},{value},dB,configured" for corner, value in zip(sweeps.CORNERS, values)]


def cells(text):
    return [line.split("- ", 1)[1] for line in text.splitlines() if line.strip().startswith(("* -", "- "))]


def test_worst_of_each_setting(tmp_path):
    lines = (corners("s11", " lg_scale=0.9", [-12, -9.5, -11, -13]) + corners("gain", " lg_scale=0.9", [20, 19, 18, 21])
             + corners("s11", " lg_scale=1.1", [-10.5, -11, -12, -10.2]) + corners("gain", " lg_scale=1.1", [19, 20, 21, 22]))
    text = sweeps.table(*write(tmp_path, lines), ["s11", "gain"])
    assert cells(text) == ["setting", "s11", "gain",
                           "lg_scale 0.9", "-9.50 (missed)", "18.00 (missed)",
                           "lg_scale 1.1", "-10.20", "19.00"]


@pytest.mark.parametrize("order", [(-9.0, -11.0), (-11.0, -9.0)])
def test_worst_in_either_order(tmp_path, order):
    first, second = order
    lines = corners("s11", "", [-12, -12, -12, -12]) + [f"s11,tt,{first},dB,x", f"s11,tt,{second},dB,x"]
    text = sweeps.table(*write(tmp_path, lines), ["s11"])
    assert cells(text)[-1] == "-9.00 (missed)"


def test_minimum_rows_take_the_least(tmp_path):
    lines = corners("gain", "", [19.5, 18.9, 20.0, 18.6])
    assert cells(sweeps.table(*write(tmp_path, lines), ["gain"]))[-1] == "18.60"


def test_two_parameters_make_one_setting(tmp_path):
    lines = corners("gain", " lg_scale=1.0 ls_scale=1.5", [19, 19, 19, 19])
    assert cells(sweeps.table(*write(tmp_path, lines), ["gain"]))[2] == "lg_scale 1, ls_scale 1.5"


def test_included_limits(tmp_path):
    (tmp_path / "limits.toml").write_text(CONFIG)
    config = tmp_path / "project.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    limits = sweeps.row_limits(config)
    assert limits["s11"] == (None, -10) and limits["gain"] == (18.5, None)


# REFUSALS

def test_missing_corner(tmp_path):
    lines = corners("gain", "", [19, 19, 19, 19])[:3]
    with pytest.raises(MeasurementError, match="no value at fast_cold"):
        sweeps.table(*write(tmp_path, lines), ["gain"])


def test_row_with_no_limit(tmp_path):
    with pytest.raises(MeasurementError, match="no limit"):
        sweeps.table(*write(tmp_path, corners("noise", "", [1, 1, 1, 1])), ["noise"])


def test_row_with_two_limits(tmp_path):
    with pytest.raises(MeasurementError, match="exactly one"):
        sweeps.table(*write(tmp_path, corners("step", "", [12, 12, 12, 12])), ["step"])


def test_garbled_value(tmp_path):
    lines = corners("gain", "", [19, 19, 19, 19])
    lines[1] = "gain,slow_cold,nineteen,dB,x"
    with pytest.raises(MeasurementError, match="not a number"):
        sweeps.table(*write(tmp_path, lines), ["gain"])


def test_unknown_corner(tmp_path):
    with pytest.raises(MeasurementError, match="unknown corner"):
        sweeps.table(*write(tmp_path, ["gain,nokit_corner,19,dB,x"]), ["gain"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        sweeps.table(tmp_path / "values.csv", write(tmp_path, [])[1], ["gain"])


def test_empty_file(tmp_path):
    with pytest.raises(MeasurementError, match="no values"):
        sweeps.table(*write(tmp_path, []), ["gain"])


def test_command_fails_on_a_bad_run(tmp_path, capsys):
    path, config = write(tmp_path, corners("gain", "", [19, 19, 19, 19])[:2])
    assert sweeps.main([str(path), "gain", "--config", str(config)]) == 1
    assert "no value" in capsys.readouterr().err
