"""Writer of small ngspice-style raw files and synthetic converter records for the tests."""

import numpy as np


def write_raw(path, vectors, binary=True, title="synthetic record"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00 2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        if binary:
            handle.write(b"Binary:\n")
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(b"Values:\n")
            for point, row in enumerate(table):
                handle.write(f" {point}\t{row[0]:.15e}\n".encode("ascii"))
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode("ascii"))
    return path


def edge(time, at, rise, low=0.0, high=1.8, width=50e-12):
    """Logic level that moves from one rail to the other at the given time."""
    ramp = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return low + (high - low) * (ramp if rise else 1.0 - ramp)


def converter_record(codes_of=None, conversions=132, period=10e-9, step=20e-12, vdd=1.8,
                     swap_inputs=False, reverse_bits=False, input_of=None, settle_tau=None,
                     settle_start=None):
    """A converter that samples at 2 ns into each conversion and shows the word 10.3 ns later.

    codes_of maps the ideal code of each sample to the word put out; input_of maps a sampling
    instant to the differential input (default: the 128-sample ramp that starts at the third).
    settle_tau gives, for conversion n and DAC i, the time constant of the fine code step, and
    settle_start the time into the conversion at which that step begins (default 6.5 ns).
    """
    time = np.arange(0.0, conversions * period + step / 2, step)
    phase = np.mod(time, period)
    first = 2 * period + 2e-9

    def ramp(t):
        return -0.79375 + 0.0125 * (t - first) / period

    input_of = input_of or ramp
    differential = input_of(time)
    if swap_inputs:
        differential = -differential
    vectors = {"time": time,
               "v(src_p)": 0.9 + differential / 2,
               "v(src_n)": 0.9 - differential / 2}

    # sample: high for the first 2 ns of every conversion
    sample = np.where(phase < 2e-9, vdd, 0.0)
    clock = np.where(((phase >= 4e-9) & (phase < 6e-9)) | ((phase >= 8e-9) & (phase < 10e-9)), vdd, 0.0)
    vectors["v(xdut.sample)"] = sample
    vectors["v(xdut.cmp_clk)"] = clock

    # output words, loaded one conversion after their sample
    instants = np.arange(conversions) * period + 2e-9
    ideal = np.clip(np.floor((input_of(instants) + 0.8) / 0.025), 0, 63).astype(int)
    words = np.array([codes_of(code) if codes_of else code for code in ideal])
    slot = np.floor((time - 2e-9 - 0.3e-9) / period).astype(int) - 1
    current = np.where(slot >= 0, words[np.clip(slot, 0, conversions - 1)], 0)
    for bit in range(6):
        name = f"v(dout{5 - bit if reverse_bits else bit})"
        vectors[name] = np.where((current >> bit) & 1, vdd, 0.0)
    vectors["v(valid)"] = np.where(slot >= 0, vdd, 0.0)

    # supplies: 1 mA, 0.5 mA and 0.2 mA of reference
    vectors["v(vdda_src)"] = np.full_like(time, vdd)
    vectors["v(vddd_src)"] = np.full_like(time, vdd)
    vectors["i(vdda)"] = np.full_like(time, -1e-3)
    vectors["i(vddd)"] = np.full_like(time, -0.5e-3)
    vectors["i(vrefp)"] = np.full_like(time, -0.2e-3)
    # vdda straps: samplers 0.1 mA, DAC drivers 0.3 mA, bank 0.6 mA, flowing into the blocks
    vectors["i(@r.xdut.rsupply_sampler[i])"] = np.full_like(time, 0.1e-3)
    vectors["i(@r.xdut.rsupply_dac[i])"] = np.full_like(time, 0.3e-3)
    vectors["i(@r.xdut.rsupply_bank[i])"] = np.full_like(time, 0.6e-3)

    # top plates: a 100 mV fine step settling with its own time constant
    conversion = np.floor(time / period).astype(int)
    for dac in range(4):
        tau = np.array([settle_tau(n, dac) if settle_tau else 0.1e-9 for n in range(conversions)])
        begin = np.array([settle_start(n, dac) if settle_start else 6.5e-9 for n in range(conversions)])
        since = phase - begin[conversion]
        step_wave = np.where(since > 0, 0.1 * (1 - np.exp(-np.maximum(since, 0) / tau[conversion])), 0.0)
        vectors[f"v(xdut.top_p{dac})"] = 0.9 + step_wave / 2
        vectors[f"v(xdut.top_n{dac})"] = 0.9 - step_wave / 2
    return vectors
