import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ramp_figures import (SETTLE_BAND, RampError, crossings, ideal_code, ramp_figures, read_words,
                          settle_margin)
from rawfile import read_raw
from rawgen import converter_record, write_raw

TOOL = Path(__file__).resolve().parent.parent / "tools" / "ramp_figures.py"
TOPS = [(f"v(xdut.top_p{index})", f"v(xdut.top_n{index})") for index in range(4)]


def figures_of(tmp_path, record, **options):
    raw = read_raw(write_raw(tmp_path / "ramp.raw", record))
    return ramp_figures(raw, **options)


def test_ideal_staircase_gives_known_codes(tmp_path):
    figures, details = figures_of(tmp_path, converter_record())
    assert list(details["words"]) == [n // 2 for n in range(128)]
    assert figures["max_error_lsb"] == 0
    assert figures["missing_codes"] == 0
    assert figures["words_absent"] == 0


def test_reversed_bit_order_is_caught(tmp_path):
    figures, details = figures_of(tmp_path, converter_record(reverse_bits=True))
    assert figures["max_error_lsb"] > 1
    # a reversed bus is a permutation of the codes: word 1 reads as 32
    assert details["words"][2] == 32


def test_bits_are_read_lsb_first():
    time = np.array([0.0, 1.0])
    raw = {f"v(dout{bit})": np.zeros(2) for bit in range(6)}
    raw["v(dout0)"] = np.full(2, 1.8)
    assert read_words(raw, time, np.array([0.5]), [f"v(dout{bit})" for bit in range(6)], 0.9)[0] == 1


def test_swapped_inputs_are_caught(tmp_path):
    figures, _ = figures_of(tmp_path, converter_record(swap_inputs=True))
    assert figures["max_error_lsb"] > 30


def test_sampling_edge_is_the_falling_one(tmp_path):
    # input jumps by 3 LSB 1 ns into each track phase, so the rising edge of sample sees the old step
    def jumped(t):
        return -0.7875 + 0.075 * np.mod(np.floor((t - 1e-9) / 10e-9), 20)

    figures, details = figures_of(tmp_path, converter_record(input_of=jumped))
    assert figures["max_error_lsb"] == 0
    # the code at each falling edge (2 ns) differs from the one at the rising edge (0 ns) by 3
    instants = details["instants"]
    assert np.count_nonzero(ideal_code(jumped(instants)) != ideal_code(jumped(instants - 2e-9))) > 100


@pytest.mark.parametrize("first, second", [(2, -1), (-2, 1)])
def test_worst_error_in_both_orders(tmp_path, first, second):
    def codes_of(code):
        if code == 10:
            return code + first
        if code == 40:
            return code + second
        return code

    figures, _ = figures_of(tmp_path, converter_record(codes_of=codes_of))
    assert figures["max_error_lsb"] == 2


def test_missing_code_is_counted(tmp_path):
    figures, _ = figures_of(tmp_path, converter_record(codes_of=lambda code: 18 if code == 17 else code))
    assert figures["missing_codes"] == 1
    assert figures["max_error_lsb"] == 1


def test_power_and_energy_known_answer(tmp_path):
    figures, _ = figures_of(tmp_path, converter_record())
    # 1.8 V times 1 mA, 0.5 mA and 0.2 mA of reference: 3.06 mW, 30.6 pJ at 100 MS/s
    assert figures["power_mw"] == pytest.approx(3.06, rel=0.01)
    assert figures["energy_pj"] == pytest.approx(30.6, rel=0.01)
    assert figures["energy_vref_pj"] == pytest.approx(3.6, rel=0.01)
    assert figures["fsample_mhz"] == pytest.approx(100, rel=1e-3)


def test_block_energy_known_answer(tmp_path):
    from ramp_figures import BLOCKS
    figures, _ = figures_of(tmp_path, converter_record(), blocks=BLOCKS)
    # 1.8 V times 0.1, 0.3 and 0.6 mA over 10 ns
    assert figures["energy_samplers_pj"] == pytest.approx(1.8, rel=0.01)
    assert figures["energy_dac_drivers_pj"] == pytest.approx(5.4, rel=0.01)
    assert figures["energy_bank_pj"] == pytest.approx(10.8, rel=0.01)


def test_missing_block_strap_fails(tmp_path):
    from ramp_figures import BLOCKS
    record = converter_record()
    del record["i(@r.xdut.rsupply_bank[i])"]
    with pytest.raises(RampError, match="rsupply_bank"):
        figures_of(tmp_path, record, blocks=BLOCKS)


@pytest.mark.parametrize("slow_dac", [0, 3])
def test_fine_margin_takes_the_slowest_dac(tmp_path, slow_dac):
    # 100 mV step at 6.5 ns settles to 2.5 mV after tau*ln(40); the fine edge is at 8 ns
    def tau(conversion, dac):
        return 0.3e-9 if (dac == slow_dac and conversion == 70) else 0.1e-9

    figures, _ = figures_of(tmp_path, converter_record(settle_tau=tau), top_pairs=TOPS)
    expected = 1.5 - 0.3 * np.log(100 / 2.5)
    assert figures["fine_margin_ns"] == pytest.approx(expected, abs=0.025)


def fine_edges():
    """Fine comparator clock edge of every synthetic conversion, as time into the conversion."""
    record = converter_record()
    time, clock = record["time"], record["v(xdut.cmp_clk)"]
    rises = crossings(time, clock, 0.9, +1)
    fine = rises[np.mod(rises, 10e-9) > 7e-9]
    return dict(zip(np.floor(fine / 10e-9).astype(int), np.mod(fine, 10e-9)))


def settling_before_edge(edges, margins, tau=0.35e-9):
    """settle_start for 100 mV steps that come within 2.5 mV the given time before the fine edge."""
    def begin(conversion, dac):
        if conversion in margins:
            return edges[conversion] - margins[conversion] - tau * np.log(100 / 2.5)
        return 6.5e-9

    return begin


def test_fine_margin_counts_from_the_settled_value(tmp_path):
    # about 1.4 mV is still to come at the edge, which the value at the edge would hide
    edges = fine_edges()
    record = converter_record(settle_tau=lambda n, dac: 0.35e-9,
                              settle_start=settling_before_edge(edges, {n: 0.2e-9 for n in edges}))
    figures, _ = figures_of(tmp_path, record, top_pairs=TOPS)
    assert figures["fine_margin_ns"] == pytest.approx(0.2, abs=0.02)


def test_fine_code_moving_at_the_edge_fails(tmp_path):
    # 25 mV (1 LSB) from settled at the edge with tau = 70 ps
    edge = fine_edges()[40]

    def begin(conversion, dac):
        return edge - 70e-12 * np.log(100 / 25) if (conversion, dac) == (40, 2) else 6.5e-9

    record = converter_record(settle_tau=lambda n, dac: 70e-12 if (n, dac) == (40, 2) else 0.1e-9,
                              settle_start=begin)
    figures, _ = figures_of(tmp_path, record, top_pairs=TOPS)
    assert figures["fine_margin_ns"] < 0
    assert figures["fine_margin_ns"] == pytest.approx(-0.07 * np.log(10), abs=0.02)


@pytest.mark.parametrize("first, second", [(0.2e-9, 0.5e-9), (0.5e-9, 0.2e-9)])
def test_fine_margin_worst_in_both_orders(tmp_path, first, second):
    margins = {30: first, 90: second}
    record = converter_record(settle_tau=lambda n, dac: 0.35e-9 if n in margins else 0.1e-9,
                              settle_start=settling_before_edge(fine_edges(), margins))
    figures, _ = figures_of(tmp_path, record, top_pairs=TOPS)
    assert figures["fine_margin_ns"] == pytest.approx(0.2, abs=0.02)


def test_fine_margin_of_a_flat_window_starts_at_the_window():
    time = np.linspace(0.0, 10e-9, 101)
    raw = {"a": np.full_like(time, 0.95), "b": np.full_like(time, 0.9)}
    assert settle_margin(time, raw, [2e-9], [4e-9], [("a", "b")]) == pytest.approx(2e-9)


def test_fine_margin_on_a_coarse_time_step():
    # MSB step of 0.8 V with a fast part and a 0.4 ns tail, on an uneven 40 to 100 ps grid with
    # 0.1 mV of ripple from point to point; 0.7 mV of the tail is left at the edge
    generator = np.random.default_rng(1)
    time = np.cumsum(np.concatenate([[0.0], generator.uniform(40e-12, 100e-12, 40)]))
    time = time[time < 2.05e-9]
    edge = 2.05e-9

    def wave(t):
        since = np.maximum(t - 0.3e-9, 0.0)
        return 0.85 - 0.8 * np.exp(-since / 60e-12) - 0.05 * np.exp(-since / 0.4e-9)

    ripple = 0.05e-3 * (-1.0) ** np.arange(len(time))
    raw = {"a": 0.9 + (wave(time) + ripple) / 2, "b": 0.9 - (wave(time) + ripple) / 2}

    fine = np.linspace(0.3e-9, edge, 20001)
    settled = fine[np.nonzero(np.abs(wave(fine) - 0.85) > SETTLE_BAND)[0][-1]]
    margin = settle_margin(time, raw, [0.0], [edge], [("a", "b")])
    assert margin == pytest.approx(edge - settled, abs=30e-12)


def test_fine_margin_window_without_points_fails():
    time = np.array([0.0, 1e-9, 5e-9, 6e-9])
    raw = {"a": np.ones(4), "b": np.zeros(4)}
    with pytest.raises(RampError, match="no points"):
        settle_margin(time, raw, [2e-9], [4e-9], [("a", "b")])


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, wave, 0.5, +1) == pytest.approx([0.5])
    assert crossings(time, wave, 0.5, -1) == pytest.approx([2.5])


def test_short_record_fails(tmp_path):
    with pytest.raises(RampError):
        figures_of(tmp_path, converter_record(conversions=60))


def test_missing_vector_fails(tmp_path):
    record = converter_record()
    del record["v(valid)"]
    with pytest.raises(RampError, match="valid"):
        figures_of(tmp_path, record)


def test_command_prints_figures_and_fails_on_truncated_file(tmp_path):
    path = write_raw(tmp_path / "ramp.raw", converter_record())
    done = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "max_error_lsb = 0" in done.stdout
    assert "missing_codes = 0" in done.stdout
    assert "energy_bank_pj = 10.79" in done.stdout

    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    done = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "truncated" in done.stderr


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.raw")],
                          capture_output=True, text=True)
    assert done.returncode != 0
