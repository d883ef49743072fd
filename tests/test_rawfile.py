import subprocess
from pathlib import Path

import numpy as np
import pytest

from rawfile import RawFileError, read_raw
from rawgen import write_raw

CASES = Path(__file__).parent / "cases"


def test_binary_and_ascii_agree(tmp_path):
    vectors = {"time": np.linspace(0, 1e-9, 11), "v(a)": np.arange(11) * 0.1, "i(vdd)": -np.ones(11)}
    binary = read_raw(write_raw(tmp_path / "b.raw", vectors, binary=True))
    ascii_ = read_raw(write_raw(tmp_path / "a.raw", vectors, binary=False))
    for name, values in vectors.items():
        assert np.allclose(binary[name], values)
        assert np.allclose(ascii_[name], values)
    assert binary["v(a)"][3] == pytest.approx(0.3)


def test_truncated_binary_fails(tmp_path):
    vectors = {"time": np.linspace(0, 1e-9, 11), "v(a)": np.zeros(11)}
    path = write_raw(tmp_path / "t.raw", vectors)
    data = path.read_bytes()
    path.write_bytes(data[:-9])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    vectors = {"time": np.linspace(0, 1e-9, 11), "v(a)": np.zeros(11)}
    path = write_raw(tmp_path / "t.raw", vectors, binary=False)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Points: 3\n", "garbage\x00\x01\nBinary:\n"])
def test_garbled_fails(tmp_path, text):
    path = tmp_path / "g.raw"
    path.write_text(text)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("mode", ["binary", "ascii"])
def test_reads_ngspice_output(tmp_path, mode):
    deck = (CASES / "rc_step.spice").read_text().replace("@MODE@", mode)
    (tmp_path / "rc_step.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc_step.spice"], cwd=tmp_path, check=True, capture_output=True)
    raw = read_raw(tmp_path / "rc_step.raw")
    time, out = raw["time"], raw["v(out)"]
    # 1 kOhm and 1 pF: 63 % of the step after one time constant
    assert np.interp(1e-9 + 1e-9, time, out) == pytest.approx(1.0 * (1 - np.exp(-1)), abs=0.01)
    assert raw["v(in)"][-1] == pytest.approx(1.0)
