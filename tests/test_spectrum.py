import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawgen import write_raw
from spectrum import SpectrumError, held_samples, sfdr_db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "sfdr_figures.py"
POINTS = 64
CYCLES = 31


def tone(bin_, amplitude, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * bin_ * n / POINTS + phase)


def test_third_harmonic_at_minus_60_dbc():
    # the large DC term must not be taken for the fundamental
    record = 0.9 + tone(CYCLES, 0.4) + tone(3 * CYCLES, 0.4e-3, phase=1.1)
    assert sfdr_db(record) == pytest.approx(60.0, abs=0.1)


def test_harmonic_at_minus_40_dbc():
    record = tone(CYCLES, 0.4) + tone(3 * CYCLES, 0.4e-2)
    assert sfdr_db(record) == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(10 ** (-50 / 20), 10 ** (-45 / 20)),
                                           (10 ** (-45 / 20), 10 ** (-50 / 20))])
def test_worst_of_two_spurs(first, second):
    record = tone(CYCLES, 1.0) + tone(5, first) + tone(11, second)
    assert sfdr_db(record) == pytest.approx(45.0, abs=0.1)


def test_flat_record_fails():
    with pytest.raises(SpectrumError):
        sfdr_db(np.full(POINTS, 0.9))


def sampler_waveform(high=1.62, period=10e-9, periods=4, step=10e-12):
    """sample high for the first 2 ns of each period; the signal is time itself."""
    time = np.arange(0.0, periods * period, step)
    phase = np.mod(time, period)
    sample = np.where((phase > 0.1e-9) & (phase < 2.1e-9), high, 0.0)
    return time, sample, time.copy()


def test_picker_takes_the_falling_edge():
    time, sample, signal = sampler_waveform()
    instants, held = held_samples(time, sample, signal, delay=1e-9)
    # falling 50% crossings sit at 2.1 ns + n * 10 ns, rising ones at 0.1 ns
    expected = 2.1e-9 + 1e-9 + 10e-9 * np.arange(4)
    assert held == pytest.approx(expected, abs=20e-12)
    assert instants == pytest.approx(expected, abs=20e-12)


def test_picker_drops_an_edge_past_the_record():
    time, sample, signal = sampler_waveform()
    keep = time < 32.5e-9
    _, held = held_samples(time[keep], sample[keep], signal[keep], delay=1e-9)
    assert len(held) == 3


def test_picker_needs_a_switching_sample():
    time, _, signal = sampler_waveform()
    with pytest.raises(SpectrumError):
        held_samples(time, np.zeros_like(time), signal)


def write_bench_record(path, spur_dbc, binary=True):
    """Top plates that follow a held sine with one spur, as the sampler bench writes them."""
    period = 10e-9
    time = np.arange(0.0, 66 * period, 20e-12)
    index = np.floor(time / period).astype(int) - 1
    index = np.clip(index, 0, None)
    held = tone(CYCLES, 0.4)[index % POINTS] + tone(7, 0.4 * 10 ** (spur_dbc / 20))[index % POINTS]
    phase = np.mod(time, period)
    sample = np.where(phase < 2e-9, 1.8, 0.0)
    vectors = {"time": time, "v(sample)": sample,
               "v(top_p0)": 0.9 + held / 2, "v(top_n0)": 0.9 - held / 2}
    return write_raw(path, vectors, binary=binary)


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def test_script_prints_sfdr(tmp_path):
    write_bench_record(tmp_path / "sampler.raw", -52.0)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script("sampler.raw", env=environment)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "sfdr_db"
    assert float(value) == pytest.approx(52.0, abs=0.1)


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(str(tmp_path / "absent.raw"))
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout


@pytest.mark.parametrize("damage", ["truncated", "header"])
def test_script_fails_on_garbled_file(tmp_path, damage):
    path = write_bench_record(tmp_path / "sampler.raw", -52.0)
    data = path.read_bytes()
    if damage == "truncated":
        data = data[: len(data) // 2]
    else:
        data = data.replace(b"No. Points:", b"No. P\x00ints;")
    path.write_bytes(data)
    result = run_script(str(path))
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout


def test_script_fails_on_short_record(tmp_path):
    path = write_bench_record(tmp_path / "sampler.raw", -52.0)
    result = run_script(str(path), "--count", "80")
    assert result.returncode != 0
