import pytest

from bairo import MeasurementError, variants

CORNERS = ("tt", "slow_hot")


def write_run(folder, corner, sparam, noise):
    for bench, figures in (("sparam", sparam), ("noise", noise)):
        path = folder / "run" / "spec" / bench / corner / "post.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.fixture
def runs(tmp_path):
    for offset, name in enumerate(("as_drawn", "cex_small")):
        for step, corner in enumerate(CORNERS):
            write_run(tmp_path / name, corner, {"hg_s21_db": 20.0 + offset - step},
                      {"hg_nf_db": 2.0 - 0.25 * offset + step, "hg_nf_min_mhz": 1355.42 + 100 * offset})
    return tmp_path


def cells(table):
    rows = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_each_figure_beside_its_move_from_the_first_variant(runs):
    rows = cells(variants.table(runs, CORNERS, ["hg_nf_db", "hg_nf_min_mhz", "hg_s21_db"], ["as_drawn", "cex_small"]))
    assert rows[0] == ["variant", "corner", "hg_nf_db", "hg_nf_min_mhz", "hg_s21_db"]
    assert rows[1] == ["as drawn", "tt", "2.00 (+0.00)", "1355.42 (+0.00)", "20.00 (+0.00)"]
    assert rows[4] == ["cex small", "slow_hot", "2.75 (-0.25)", "1455.42 (+100.00)", "20.00 (+1.00)"]


def test_a_missing_figure_is_an_error(runs):
    with pytest.raises(MeasurementError, match="no figure band_hg_nf_db"):
        variants.table(runs, CORNERS, ["band_hg_nf_db"], ["as_drawn", "cex_small"])


def test_a_missing_run_is_an_error(runs):
    with pytest.raises(MeasurementError, match="file is missing"):
        variants.table(runs, CORNERS, ["hg_nf_db"], ["as_drawn", "lg_short"])
