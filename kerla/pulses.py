# Shortest pulse on the sixteen demultiplexer outputs of the timing bench

import os
import sys

import numpy as np

from kerla import measure, post
from kerla.stress import StressError, read_raw

RAW_FILE = "streams.raw"
STREAMS = [f"w{a}{b}" for a in range(4) for b in range(4)]
SETTLED = 1.5e-9
STREAM_BIT = 500e-12


class PulseError(ValueError):
    pass


def shortest_pulse(time, waves, settled=SETTLED):
    """Shortest time between two successive zero crossings of one wave after settled, over all
    waves; returns (seconds, name, time of the first of the two crossings). A wave with fewer
    than two crossings adds nothing, but at least one wave must have two."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise PulseError("time does not rise")
    best = None
    for name, wave in waves.items():
        if len(wave) != time.size:
            raise PulseError(f"{name} has {len(wave)} points, time has {time.size}")
        found = measure.zero_crossings(time, np.asarray(wave, dtype=float))
        found = found[found >= settled]
        if found.size < 2:
            continue
        gaps = np.diff(found)
        k = int(np.argmin(gaps))
        if best is None or gaps[k] < best[0]:
            best = (float(gaps[k]), name, float(found[k]))
    if best is None:
        raise PulseError("no output changes twice after the dividers have settled")
    return best


def run(folder):
    print(f"pulses: reading {RAW_FILE} in {folder}")
    time, vectors = read_raw(os.path.join(folder, RAW_FILE))
    missing = [name for name in STREAMS if name not in vectors]
    if missing:
        raise PulseError("no vector for " + ", ".join(missing))
    gap, name, at = shortest_pulse(time, {name: vectors[name] for name in STREAMS})
    print(f"pulses: shortest pulse {gap * 1e12:.1f} ps on {name}, from {at * 1e9:.3f} ns; "
          f"a stream bit is {STREAM_BIT * 1e12:.0f} ps")
    print(f"pulse_min_ps = {gap * 1e12:.2f}")
    return gap


def main(argv=None):
    return post.main(run, (PulseError, StressError), "pulses", argv)


if __name__ == "__main__":
    sys.exit(main())
