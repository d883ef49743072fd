#!/usr/bin/env python3
"""SFDR of the held top-plate samples written by the sampler bench."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import read_raw  # noqa: E402
from spectrum import held_samples, sfdr_db  # noqa: E402
from waveform import run_path  # noqa: E402


def vector(raw, name):
    if name not in raw:
        raise ValueError(f"vector {name} is not in the raw file")
    return raw[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--skip", type=int, default=1, help="sampling edges left out at the start")
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--delay", type=float, default=1e-9, help="seconds after the sampling edge")
    parser.add_argument("--top", default="0", help="DAC whose top plates are read")
    args = parser.parse_args(argv)

    path = run_path(args.raw)

    try:
        raw = read_raw(path)
        differential = vector(raw, f"v(top_p{args.top})") - vector(raw, f"v(top_n{args.top})")
        _, held = held_samples(vector(raw, "time"), vector(raw, "v(sample)"), differential, args.delay)
        if len(held) < args.skip + args.count:
            raise ValueError(f"{len(held)} sampling edges, {args.skip + args.count} needed")
        sfdr = sfdr_db(held[args.skip:args.skip + args.count])
    except (OSError, ValueError) as error:
        print(f"sfdr_figures: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {sfdr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
