import pytest

from tumiclk import misses
from tumiclk.waveform import MeasurementError


def test_names_and_reasons_are_read_past_comments(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# case, a tab, the reason\n\nslow_start\tthe plant holds an early edge weakly\n"
                    "bench: check two\tstill open\n")
    assert misses.read(path) == {"slow_start": "the plant holds an early edge weakly", "bench: check two": "still open"}


def test_an_empty_list_holds_no_miss(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# nothing listed\n")
    assert misses.read(path) == {}


@pytest.mark.parametrize("text, message", [
    ("slow_start\n", "needs a name, a tab and a reason"),
    ("slow_start\t  \n", "needs a name, a tab and a reason"),
    ("\tno name\n", "needs a name, a tab and a reason"),
    ("a\tone\na\ttwo\n", "listed twice"),
])
def test_garbled_lines_fail(tmp_path, text, message):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        misses.read(path)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        misses.read(tmp_path / "absent.txt")
