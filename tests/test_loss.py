import shutil
from pathlib import Path

import pytest

from bairo import MeasurementError
from bairo import loss

CASES = Path(__file__).parent / "cases" / "loss"
VARIANTS = ["as_drawn", "without_return"]


def run_folders(root, corner_folder="tt", noise=True, run="run"):
    """Each variant's case files laid out as a signoff sim run of one corner."""
    for variant in VARIANTS:
        sparam = root / variant / run / "spec" / "sparam" / corner_folder
        sparam.mkdir(parents=True)
        for name in ("hg.s2p", "lg.s2p"):
            shutil.copy(CASES / variant / name, sparam / name)
        shutil.copy(CASES / variant / "sparam.log", sparam / "post.log")
        if noise:
            folder = root / variant / run / "spec" / "noise" / corner_folder
            folder.mkdir(parents=True)
            shutil.copy(CASES / variant / "noise.log", folder / "post.log")
    return root


def rows(text):
    """The cells of an rst list-table, one list a row, the header first."""
    table = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            table.append([line[7:]])
        elif line.startswith("     -"):
            table[-1].append(line[7:])
    return table


def test_table_gives_moves_and_extremes(tmp_path):
    text = loss.table(run_folders(tmp_path), VARIANTS, corners=("tt",))
    header, drawn, without = rows(text)
    assert header[:6] == ["variant", "corner", "hg S21 (dB)", "move (dB)", "hg NF (dB)", "move (dB)"]
    assert drawn == ["as drawn", "tt", "20.00", "+0.00", "2.20", "+0.00", "-6.0 / -7.5",
                     "2.61 at 1.00", "13.82 at 1.00", "0.1500 at 1.00", "0.2300 at 1.00"]
    assert without[:7] == ["without return", "tt", "21.50", "+1.50", "2.10", "-0.10", "-5.5 / -7.0"]
    # S12 five times larger at 2 GHz
    assert without[7] == "0.56 at 2.00"
    assert without[9] == "0.2500 at 2.00"


def test_long_bond_runs_without_noise(tmp_path):
    root = run_folders(tmp_path, "tt_bond_scale_1.5", noise=False, run="long")
    header, drawn, _ = rows(loss.table(root, VARIANTS, run="long", noise=False, corners=("tt",)))
    assert "hg NF (dB)" not in header
    assert drawn[:4] == ["as drawn", "tt", "20.00", "+0.00"]


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="noise folder"):
        loss.table(run_folders(tmp_path, noise=False), VARIANTS, corners=("tt",))


def test_missing_figure_fails(tmp_path):
    root = run_folders(tmp_path)
    log = root / "without_return" / "run" / "spec" / "sparam" / "tt" / "post.log"
    log.write_text("hg_s21_db = 21.5000\nhg_s11_db = -5.5000\n")
    with pytest.raises(MeasurementError, match="lg_s11_db"):
        loss.table(root, VARIANTS, corners=("tt",))


def test_two_folders_of_one_corner_fail(tmp_path):
    root = run_folders(tmp_path)
    shutil.copytree(root / "as_drawn" / "run" / "spec" / "sparam" / "tt",
                    root / "as_drawn" / "run" / "spec" / "sparam" / "tt_bond_scale_1.5")
    with pytest.raises(MeasurementError, match="found 2"):
        loss.table(root, VARIANTS, corners=("tt",))


def test_missing_touchstone_fails(tmp_path):
    root = run_folders(tmp_path)
    (root / "as_drawn" / "run" / "spec" / "sparam" / "tt" / "lg.s2p").unlink()
    with pytest.raises(MeasurementError):
        loss.table(root, VARIANTS, corners=("tt",))


def test_summary_reads_s22_and_both_ends_of_the_step(tmp_path):
    for bench, log in (("sparam", "sparam.log"), ("noise", "noise.log")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "summary" / log, folder / "post.log")
    for name in ("hg.s2p", "lg.s2p"):
        shutil.copy(CASES / "summary" / name, tmp_path / "spec" / "sparam" / "tt" / name)
    header, row = rows(loss.summary(tmp_path, corners=("tt",)))
    assert header[3] == "hg S22 (dB)"
    assert row == ["tt", "20.00", "19.50", "-20.0", "-5.9 / -5.8", "12.00", "11.90 to 12.30", "2.20", "2.30",
                   "2.61 / 13.82", "0.2300"]
