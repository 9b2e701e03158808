import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from bairo import MeasurementError
from bairo.em import CUT_LIMITS, METAL_LIMITS, SHEET, main, read_currents, worst

CASE = Path(__file__).resolve().parent / "cases" / "em" / "em_case.py"
CORNERS = ["tt", "fast_cold"]


def write_logs(folder, figures):
    for corner, values in figures.items():
        (folder / corner).mkdir(parents=True)
        lines = [f"{name} = {value}" for name, value in values.items()]
        (folder / corner / "run.log").write_text("Circuit: bairo em\n" + "\n".join(lines) + "\n")


def op(src_hg, src_lg):
    return {"hg_src_ma": src_hg, "lg_src_ma": src_lg, "hg_vdd_ma": 0.3, "lg_vdd_ma": -6.4}


# OPERATING POINT

def test_largest_current_over_corners_and_modes(tmp_path):
    write_logs(tmp_path, {"tt": op(7.78, 8.07), "fast_cold": op(7.95, 8.19)})
    currents = read_currents(tmp_path, CORNERS)
    assert currents["src"] == (8.19, "fast_cold", "lg")
    assert currents["vdd"] == (6.4, "tt", "lg")


@pytest.mark.parametrize("figures, message", [
    ({"tt": op(7.78, 8.07)}, "no operating point for corner fast_cold"),
    ({"tt": op(7.78, 8.07), "fast_cold": {"hg_src_ma": 7.95}}, "incomplete"),
    ({"tt": op(7.78, 8.07), "fast_cold": {}}, "incomplete"),
    ({"tt": op(7.78, 8.07), "fast_cold": op("nan", 8.19)}, "not a number"),
    ({"tt": op(7.78, 8.07), "fast_cold": {"hg_src_ma": 1, "lg_src_ma": 1}}, "differ"),
])
def test_missing_or_unreadable_operating_point_is_refused(tmp_path, figures, message):
    write_logs(tmp_path, figures)
    with pytest.raises(MeasurementError, match=message):
        read_currents(tmp_path, CORNERS)


# DRAWN SECTIONS

def draw(folder, sections, shapes):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    numbers = {"m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "m3_label": (70, 5)}
    for name, box in shapes:
        top.shapes(layout.layer(*numbers[name])).insert(db.DBox(*box))
    top.shapes(layout.layer(*numbers["m3_label"])).insert(db.DText("out", db.DTrans(1.0, 1.0)))
    gds = folder / "cell.gds"
    layout.write(str(gds))
    described = folder / "cell.em.json"
    described.write_text(json.dumps({"cell": "cell", "sections": sections}))
    return str(gds), str(described)


def section(layers, box, flow=None, current=1.0, net=None):
    entry = {"path": "test", "what": "section", "current_ma": current, "box": box,
             ("metals" if flow else "cuts"): layers}
    if flow:
        entry["flow"] = flow
    if net:
        entry["net"] = net
    return entry


def run_check(tmp_path, sections, shapes):
    from bairo.em import check
    return check(*draw(tmp_path, sections, shapes), {})[1]


def test_cuts_share_the_current_evenly(tmp_path):
    cuts = [("via2", (0.2 + 0.45 * k, 0.2, 0.4 + 0.45 * k, 0.4)) for k in range(4)]
    rows = run_check(tmp_path, [section(["via2"], [0, 0, 2, 0.6])],
                     [("m2", (0, 0, 2, 0.6)), ("m3", (0, 0, 2, 0.6))] + cuts)
    assert rows[0][2] == "via2"
    assert math.isclose(rows[0][5], 1.0 / 4 / CUT_LIMITS["via2"])


def test_metal_width_is_measured_across_the_flow(tmp_path):
    rows = run_check(tmp_path, [section(["m2"], [5, -1, 5.2, 1], "x", current=2.0)], [("m2", (0, 0, 10, 0.5))])
    assert math.isclose(rows[0][5], 2.0 / 0.5 / METAL_LIMITS["m2"])


def test_stacked_metals_split_by_conductance(tmp_path):
    rows = run_check(tmp_path, [section(["m2", "m3"], [5, 0, 5.2, 1], "x", current=3.0)],
                     [("m2", (0, 0, 10, 1)), ("m3", (0, 0, 10, 1))])
    shares = {row[2]: row[3] for row in rows}
    assert math.isclose(shares["m2"] + shares["m3"], 3.0)
    assert math.isclose(shares["m2"] / shares["m3"], SHEET["m3"] / SHEET["m2"])


def test_metal_that_ends_inside_the_section_carries_nothing(tmp_path):
    rows = run_check(tmp_path, [section(["m2"], [5, 0, 6, 1], "x")],
                     [("m2", (0, 0, 10, 0.5)), ("m2", (5.5, 0.7, 7, 0.9))])
    assert "0.50 um" in rows[0][6]


def test_net_keeps_other_wires_out(tmp_path):
    shapes = [("m3", (0, 0, 10, 2)), ("m3", (0, 3, 10, 3.3))]
    rows = run_check(tmp_path, [section(["m3"], [5, -1, 5.2, 4], "x", net="out")], shapes)
    assert "2.00 um" in rows[0][6]


@pytest.mark.parametrize("sections, message", [
    ([section(["via2"], [20, 20, 21, 21])], "no via2 inside"),
    ([section(["m2"], [20, 20, 21, 21], "x")], "no metal crosses"),
    ([section(["m3"], [5, 0, 5.2, 1], "x", net="elsewhere")], "0 nets carry"),
])
def test_a_section_that_finds_nothing_fails(tmp_path, sections, message):
    with pytest.raises(MeasurementError, match=message):
        run_check(tmp_path, sections, [("m2", (0, 0, 10, 0.5)), ("m3", (0, 0, 10, 2))])


def test_worst_keeps_one_row_per_path_and_layer():
    rows = [("src", "a", "via2", 1, 0.48, 0.3, "", ""), ("src", "b", "via2", 1, 0.48, 0.9, "", ""),
            ("src", "c", "m2", 1, 2.8, 0.2, "", "")]
    assert [row[1] for row in worst(rows)] == ["b", "c"]


# COMMAND

@pytest.fixture
def case(tmp_path):
    pytest.importorskip("klayout.db")
    gds = tmp_path / "em_case.gds"
    subprocess.run([sys.executable, str(CASE), str(gds)], check=True)
    return str(gds), str(gds.with_suffix(".em.json"))


def test_made_up_case_is_over_its_limits(case, capsys):
    assert main(["--case", *case]) == 0
    assert "2 sections over the limit" in capsys.readouterr().out


def test_a_case_that_holds_voids_the_check(case, capsys):
    sound = json.loads(Path(case[1]).read_text())
    sound["sections"] = [entry for entry in sound["sections"] if entry["what"] == "wide strap"]
    Path(case[1]).write_text(json.dumps(sound))
    assert main(["--case", *case]) == 1
    assert "counts for nothing" in capsys.readouterr().err


def test_a_cell_over_its_limit_fails(case, tmp_path):
    write_logs(tmp_path / "op", {"tt": op(7.78, 8.07), "fast_cold": op(7.95, 8.19)})
    assert main(["--case", *case, "--cell", *case, "--op", str(tmp_path / "op"), "--corners", "tt,fast_cold"]) == 1


def test_a_cell_without_operating_point_fails(case):
    assert main(["--case", *case, "--cell", *case]) == 1
