# wrdata reader tests

import pytest

from louvik.waves import WaveError, read_wave

GOOD = " time  v(clk)  ready\n 0.0 0.0 0.0\n 1e-9 1.2 0.0\n 2e-9 1.2 1.2\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_columns_are_read_by_plain_name(tmp_path):
    print("checking v(clk) is read as clk")
    wave = read_wave(write(tmp_path, GOOD), ["time", "clk", "ready"])
    assert list(wave["clk"]) == [0.0, 1.2, 1.2]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" time clk\n 0 0\n 1 1\n", "column ready is missing"),
        (GOOD.replace("1.2 1.2", "1.2 abc"), "non-numeric"),
        (GOOD.replace("1.2 1.2", "1.2"), "2 values, expected 3"),
        (GOOD.replace("1.2 1.2", "1.2 nan"), "non-finite"),
        (GOOD.replace("2e-9", "0.5e-9"), "time decreases"),
        (" time clk ready\n 0 0 0\n", "fewer than two rows"),
    ],
    ids=["empty", "missing column", "non-numeric", "short row", "non-finite", "time backwards", "one row"],
)
def test_garbled_file_fails(tmp_path, text, message):
    print(f"checking a garbled file fails with '{message}'")
    with pytest.raises(WaveError, match=message):
        read_wave(write(tmp_path, text), ["time", "clk", "ready"])


def test_missing_file_fails(tmp_path):
    print("checking a missing file fails")
    with pytest.raises(WaveError, match="no such file"):
        read_wave(tmp_path / "absent.txt", ["time"])
