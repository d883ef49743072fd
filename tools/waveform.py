"""Edge times of sampled waveforms and run-folder paths shared by the figure scripts."""

import os

import numpy as np


def crossings(time, wave, level, direction):
    """Times where wave crosses level, rising (+1) or falling (-1), linearly interpolated."""
    above = wave > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def run_path(path):
    """A relative path names a file in signoff's run folder when SIGNOFF_DIR is set."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path
