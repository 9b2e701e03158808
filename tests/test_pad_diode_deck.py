import subprocess
import sys

from bench_files import REPO

SCRIPT = REPO / "benches" / "pad_diode.py"


def test_deck_is_the_generated_one():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_changed_deck_fails(tmp_path):
    deck = REPO / "benches" / "pad_diode.sp"
    text = deck.read_text()
    assert "dc 0.3 ac 1" in text
    changed = tmp_path / "pad_diode.sp"
    changed.write_text(text.replace("dc 0.3 ac 1", "dc 0.4 ac 1", 1))
    copy = tmp_path / "pad_diode.py"
    copy.write_text(SCRIPT.read_text())
    result = subprocess.run([sys.executable, str(copy), "--check"], capture_output=True, text=True)
    assert result.returncode == 1 and "differs" in result.stderr
