import pytest

from bairo import MeasurementError
from bairo.antenna import violations

HEAD = "Extracting antenna_flat into antenna_flat.ext:\nRunning antenna checks.\n"
VIOLATION = ("Antenna violation detected at plane locali\n"
             "Effective antenna ratio 2882.06 > limit 400\n"
             "Gate rect (35 0) to (65 100)\n")
END = "antennacheck finished.\nantenna feedback entries: 6\n"


def test_clean_cell_has_no_violation():
    assert violations(HEAD + END) == []


def test_violations_after_the_end_line_still_count():
    # the error stream can arrive after the output's last line
    log = HEAD + END + VIOLATION + VIOLATION.replace("locali", "metal2").replace("2882.06", "450.5")
    assert violations(log) == [("locali", 2882.06, 400.0), ("metal2", 450.5, 400.0)]


@pytest.mark.parametrize("log, message", [
    (HEAD + VIOLATION, "did not run"),
    (VIOLATION + END, "did not run"),
    ("", "did not run"),
    (HEAD + END + "Antenna violation detected at plane metal1\n", "without its ratio"),
    (HEAD + END + "Antenna violation detected at plane metal1\nGate rect (1 2) to (3 4)\n", "without its ratio"),
])
def test_unfinished_or_garbled_log_is_refused(log, message):
    with pytest.raises(MeasurementError, match=message):
        violations(log)
