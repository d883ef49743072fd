#!/usr/bin/env python3
"""Ramp figures of the converter from an ngspice raw file."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawFileError, read_raw  # noqa: E402
from waveform import crossings, run_path  # noqa: E402

LSB = 0.025
FULL_SCALE_LOW = -0.8
CODES = 64
SETTLE_BAND = 0.1 * LSB

# The final value of the fine code comes from one exponential fitted to the tail of each window.
# The simulated top plates ripple by up to about 0.2 mV from one time step to the next, so the fit
# may miss a point by TAIL_ERROR, a reversal under TAIL_NOISE does not end the tail, and the
# shortest fit spans TAIL_SPAN.
TAIL_TAUS = np.geomspace(10e-12, 2e-9, 61)
TAIL_ERROR = 0.05 * SETTLE_BAND
TAIL_NOISE = 0.1 * SETTLE_BAND
TAIL_SPAN = 0.4e-9


class RampError(ValueError):
    pass


def value_at(time, wave, when):
    return np.interp(when, time, wave)


def vector(raw, name):
    key = name.lower()
    if key not in raw:
        raise RampError(f"vector {name} is not in the raw file")
    return raw[key]


def ideal_code(vin):
    code = np.floor((np.asarray(vin) - FULL_SCALE_LOW) / LSB)
    return np.clip(code, 0, CODES - 1).astype(int)


def read_words(raw, time, when, bits, threshold):
    """dout words at the given times; bits are named LSB first."""
    words = np.zeros(len(when), dtype=int)
    for weight, name in enumerate(bits):
        level = value_at(time, vector(raw, name), when)
        words += (level > threshold).astype(int) << weight
    return words


def fit_exponentials(since, values, taus):
    """Least-squares final value and amplitude of values = final + amplitude * exp(-since / tau)."""
    decay = np.exp(-since[None, :] / taus[:, None])
    count = len(since)
    sum_decay = decay.sum(axis=1)
    spread = count * np.sum(decay * decay, axis=1) - sum_decay ** 2
    moving = spread > 1e-12 * count ** 2
    amplitude = np.where(moving, count * (decay @ values) - sum_decay * values.sum(), 0.0)
    amplitude = amplitude / np.where(moving, spread, 1.0)
    final = (values.sum() - amplitude * sum_decay) / count
    error = np.sum((values[None, :] - final[:, None] - amplitude[:, None] * decay) ** 2, axis=1)
    return final, amplitude, error


def fit_tail(times, values):
    """One exponential through the points: final value, residue at the last point, tau, worst error."""
    since = times - times[0]
    taus = TAIL_TAUS
    for _ in range(3):
        finals, amplitudes, errors = fit_exponentials(since, values, taus)
        best = int(np.argmin(errors))
        final, amplitude, tau = finals[best], amplitudes[best], taus[best]
        taus = np.geomspace(taus[max(best - 1, 0)], taus[min(best + 1, len(taus) - 1)], 21)
    fitted = final + amplitude * np.exp(-since / tau)
    return final, fitted[-1] - final, tau, np.max(np.abs(fitted - values))


def approach_start(values):
    """First point of the last stretch that moves steadily towards the last value."""
    direction = 0.0
    farthest, turn = 0.0, 0
    for index in range(len(values) - 1, -1, -1):
        distance = values[index] - values[-1]
        if direction == 0.0 and abs(distance) > TAIL_NOISE:
            direction = np.sign(distance)
        if direction * distance < farthest - TAIL_NOISE:
            return turn + 1
        if direction * distance > farthest:
            farthest, turn = direction * distance, index
    return 0


def settle_time(times, values):
    """Time at which the points come within SETTLE_BAND of their fitted final value, None if never out."""
    # The value at the edge would hide a residue that is still decaying, and the preamplifiers
    # kick the top plates right after the edge, so the final value is extrapolated from the
    # points up to the edge.
    after_step = int(np.argmax(np.abs(np.diff(values)))) + 1 if len(values) > 1 else 0
    start = max(min(max(after_step, approach_start(values)), len(values) - 3), 0)
    shortest = max(min(np.searchsorted(times, times[-1] - TAIL_SPAN), len(values) - 3), start)

    # longest tail that one exponential follows
    final, residue, tau, _ = fit_tail(times[shortest:], values[shortest:])
    for first in range(start, shortest):
        candidate = fit_tail(times[first:], values[first:])
        if candidate[3] <= TAIL_ERROR:
            final, residue, tau, _ = candidate
            break

    # last exit from the band
    distance = np.abs(values - final)
    outside = np.nonzero(distance > SETTLE_BAND)[0]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last + 1 < len(times):
        fraction = (distance[last] - SETTLE_BAND) / (distance[last] - distance[last + 1])
        return times[last] + fraction * (times[last + 1] - times[last])

    # still outside at the last point
    return times[-1] + tau * np.log(max(abs(residue), distance[-1]) / SETTLE_BAND)


def settle_margin(time, raw, coarse_fall, fine_rise, top_pairs):
    """Smallest time from the fine code settling (0.1 LSB) to the fine comparator clock edge."""
    margin = np.inf
    for top_p, top_n in top_pairs:
        difference = vector(raw, top_p) - vector(raw, top_n)
        for start, edge in zip(coarse_fall, fine_rise):
            window = (time >= start) & (time <= edge)
            if not np.any(window):
                raise RampError(f"no points between {start:.3e} and {edge:.3e}")
            settled = settle_time(time[window], difference[window])
            margin = min(margin, edge - (start if settled is None else settled))
    return margin


def ramp_figures(raw, skip=2, count=128, sample="v(xdut.sample)", clock="v(xdut.cmp_clk)",
                 valid="v(valid)", bits=None, positive="v(src_p)", negative="v(src_n)",
                 supplies=(("v(vdda_src)", "i(vdda)"), ("v(vddd_src)", "i(vddd)")),
                 reference=("i(vrefp)",), blocks=None, top_pairs=None):
    bits = bits or [f"v(dout{index})" for index in range(6)]
    time = vector(raw, "time")
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise RampError("time is not increasing")
    supply_voltage = float(np.median(vector(raw, supplies[0][0])))
    threshold = supply_voltage / 2

    # sampling instants
    instants = crossings(time, vector(raw, sample), threshold, -1)
    if len(instants) < skip + count + 1:
        raise RampError(f"{len(instants)} sampling instants, {skip + count + 1} needed")
    period = float(np.median(np.diff(instants)))
    used = instants[skip:skip + count]

    # words read halfway through their output slot
    read_time = used + 1.5 * period
    if read_time[-1] > time[-1]:
        raise RampError("the run ends before the last word is out")
    words = read_words(raw, time, read_time, bits, threshold)
    present = value_at(time, vector(raw, valid), read_time) > threshold

    vin = value_at(time, vector(raw, positive), used) - value_at(time, vector(raw, negative), used)
    ideal = ideal_code(vin)
    error = np.where(present, words - ideal, CODES)
    missing = sorted(set(range(CODES)) - set(words[present].tolist()))

    # energy over whole conversions of the ramp
    start, stop = used[0], used[0] + count * period
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RampError("too few points for the energy window")
    energies = {}
    for source_voltage, current in supplies:
        power = -vector(raw, source_voltage) * vector(raw, current)
        energies[current] = np.trapezoid(power[window], time[window]) / count
    reference_energy = 0.0
    for current in reference:
        reference_energy += supply_voltage * np.trapezoid(-vector(raw, current)[window], time[window]) / count
    total = sum(energies.values()) + reference_energy

    figures = {
        "max_error_lsb": float(np.max(np.abs(error))),
        "missing_codes": len(missing),
        "words_absent": int(np.count_nonzero(~present)),
        "energy_pj": total * 1e12,
        "power_mw": total / period * 1e3,
        "fsample_mhz": 1e-6 / period,
    }
    for current, energy in energies.items():
        name = current[2:-1].replace(".", "_")
        figures[f"energy_{name}_pj"] = energy * 1e12
    figures["energy_vref_pj"] = reference_energy * 1e12

    # vdda by block, from the current in each block's supply strap
    for block, current in (blocks or ()):
        strap = supply_voltage * np.trapezoid(vector(raw, current)[window], time[window]) / count
        figures[f"energy_{block}_pj"] = strap * 1e12

    if top_pairs:
        rises = crossings(time, vector(raw, clock), threshold, +1)
        falls = crossings(time, vector(raw, clock), threshold, -1)
        coarse_fall, fine_rise = [], []
        for instant in used:
            after = rises[rises > instant]
            if len(after) < 2:
                raise RampError("no fine comparator edge after a sampling instant")
            between = falls[(falls > after[0]) & (falls < after[1])]
            if len(between) != 1:
                raise RampError("comparator clock does not fall once between coarse and fine")
            coarse_fall.append(between[0])
            fine_rise.append(after[1])
        figures["fine_margin_ns"] = settle_margin(time, raw, coarse_fall, fine_rise, top_pairs) * 1e9

    details = {"instants": used, "vin": vin, "ideal": ideal, "words": words, "present": present,
               "missing": missing}
    return figures, details


# vdda straps of cells/freqdual.spice; the logic is vddd and the arrays' charge is the reference
BLOCKS = (("samplers", "i(@r.xdut.rsupply_sampler[i])"),
          ("dac_drivers", "i(@r.xdut.rsupply_dac[i])"),
          ("bank", "i(@r.xdut.rsupply_bank[i])"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--skip", type=int, default=2, help="conversions before the ramp")
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--codes", action="store_true", help="print every sample")
    parser.add_argument("--no-margin", action="store_true", help="skip the fine settling margin")
    args = parser.parse_args(argv)

    path = run_path(args.raw)
    top_pairs = None if args.no_margin else [
        (f"v(xdut.top_p{index})", f"v(xdut.top_n{index})") for index in range(4)]
    try:
        raw = read_raw(path)
        figures, details = ramp_figures(raw, skip=args.skip, count=args.count, blocks=BLOCKS,
                                        top_pairs=top_pairs)
    except (OSError, RawFileError, RampError) as error:
        print(f"ramp_figures: {error}", file=sys.stderr)
        return 1

    if args.codes:
        print("sample  time_ns   vin_mv  ideal  dout")
        for index, instant in enumerate(details["instants"]):
            word = details["words"][index] if details["present"][index] else "-"
            print(f"{index:6d} {instant * 1e9:8.2f} {details['vin'][index] * 1e3:8.2f} "
                  f"{details['ideal'][index]:6d} {word:>5}")
        print("missing codes: " + (" ".join(map(str, details["missing"])) or "none"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
