# Bits and first-rank slack of the deser bench

import os
import sys

import numpy as np

from kerla import post, streams
from kerla.deser_streams import STREAMS, stream_bits
from kerla.stress import StressError, read_raw

RAW_FILE = "deser.raw"
WORD = 8
MIN_BITS = 256
LOAD_SPAN = 4.5e-9

# dfrbp_1 setup and hold (s) of the kit Liberty by process: the larger of the rise and fall
# constraints at the table's fastest slews (18.6 ps on D and CLK)
LIBERTY = {
    "tt": dict(setup=114.9e-12, hold=-31.8e-12, table="typ_1p20V_25C"),
    "ss": dict(setup=188.3e-12, hold=-46.5e-12, table="slow_1p08V_125C"),
    "ff": dict(setup=73.4e-12, hold=-22.0e-12, table="fast_1p32V_m40C"),
}


class DeserError(ValueError):
    pass


def rising(t, v, level):
    found = streams.crossings(t, v, level)
    return np.array([at for at in found if np.interp(at + 1e-13, t, v) > level])


def load_words(t, loads, outputs, level, start):
    """The 128 outputs in the middle of every load period, one row a load, from the first load
    whose samples were all taken after start."""
    edges = rising(t, loads, level)
    if edges.size < 2:
        raise DeserError(f"only {edges.size} ck250 rising edges")
    period = float(np.median(np.diff(edges)))
    middles = edges[edges > start + LOAD_SPAN] + period / 2
    middles = middles[middles < t[-1]]
    return np.array([[np.interp(at, t, wave) > level for wave in outputs] for at in middles], dtype=np.uint8)


def recovered_streams(words):
    """Each stream's bits in time order: samples[8 s + k] of every load, load after load."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != STREAMS * WORD:
        raise DeserError(f"loads of shape {words.shape}, expected {STREAMS * WORD} outputs")
    return words.reshape(words.shape[0], STREAMS, WORD).transpose(1, 0, 2).reshape(STREAMS, -1)


def compare(sent, received):
    """One alignment for all streams, found once, then every overlapping bit compared; the lowest
    error share wins, the longest overlap among equals. Returns (shift, bits compared, errors);
    received[s][j] is taken as sent[s][j + shift]."""
    sent, received = np.asarray(sent), np.asarray(received)
    if sent.shape[0] != received.shape[0]:
        raise DeserError(f"{sent.shape[0]} streams sent, {received.shape[0]} received")
    best = None
    for shift in range(-received.shape[1] + 1, sent.shape[1]):
        first, last = max(0, -shift), min(received.shape[1], sent.shape[1] - shift)
        if last - first < received.shape[1] // 2:
            continue
        errors = int(np.count_nonzero(received[:, first:last] != sent[:, first + shift:last + shift]))
        compared = (last - first) * sent.shape[0]
        if best is None or (errors / compared, -compared) < (best[2] / best[1], -best[1]):
            best = (shift, compared, errors)
    if best is None:
        raise DeserError("the recovered streams are too short to align")
    if best[2] > best[1] // 4:
        raise DeserError(f"the recovered bits match the sent streams nowhere ({best[2]} of {best[1]} differ)")
    return best


def bit_time(t, clock, level, start):
    """Half the median ck1g period, from its rising edges after start. Half periods alternate with
    the clock's duty-cycle error, so their own median depends on how many of them there are."""
    edges = rising(t, clock, level)
    edges = edges[edges > start]
    if edges.size < 2:
        raise DeserError(f"ck1g rises {edges.size} times after the reset, twice needed")
    return float(np.median(np.diff(edges))) / 2


def slack(t, clocks, data, level, setup, hold, start, stop):
    """Worst setup and hold slack over every clock and data pair: the time from the last data
    transition to each clock edge less setup, and from the edge to the next transition less hold.
    Returns (setup slack, where, hold slack, where)."""
    worst_setup, worst_hold = None, None
    for clock_name, clock in clocks.items():
        edges = rising(t, clock, level)
        edges = edges[(edges > start) & (edges < stop)]
        if edges.size == 0:
            raise DeserError(f"{clock_name} has no rising edge in the window")
        for data_name, wave in data.items():
            changes = streams.crossings(t, wave, level)
            after = np.searchsorted(changes, edges)
            usable = (after > 0) & (after < changes.size)
            if not usable.any():
                raise DeserError(f"{data_name} never changes on both sides of a {clock_name} edge")
            early = edges[usable] - changes[after[usable] - 1] - setup
            late = changes[after[usable]] - edges[usable] - hold
            k, m = int(np.argmin(early)), int(np.argmin(late))
            if worst_setup is None or early[k] < worst_setup[0]:
                worst_setup = (float(early[k]), f"{data_name} at {clock_name} {edges[usable][k] * 1e9:.3f} ns")
            if worst_hold is None or late[m] < worst_hold[0]:
                worst_hold = (float(late[m]), f"{data_name} at {clock_name} {edges[usable][m] * 1e9:.3f} ns")
    return worst_setup[0], worst_setup[1], worst_hold[0], worst_hold[1]


def constraints(process):
    if process not in LIBERTY:
        raise DeserError(f"no Liberty constraints for process {process!r}")
    return LIBERTY[process]


def vector(vectors, name, size):
    if name not in vectors:
        raise DeserError(f"no vector for {name}")
    wave = np.asarray(vectors[name], dtype=float)
    if wave.size != size:
        raise DeserError(f"{name} has {wave.size} points, time has {size}")
    return wave


def run(folder, process=None):
    process = process or os.environ.get("SIGNOFF_PROCESS")
    limits = constraints(process)
    print(f"deser_check: reading {RAW_FILE} in {folder}", flush=True)
    t, vectors = read_raw(os.path.join(folder, RAW_FILE))
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise DeserError("time does not rise")
    reset = vector(vectors, "rst_n", t.size)
    level = float(reset[-1]) / 2
    if not 0.4 < level < 0.8:
        raise DeserError(f"rst_n ends at {reset[-1]:.3f} V, which is no 1.2 V logic level")
    released = rising(t, reset, level)
    if released.size != 1:
        raise DeserError(f"rst_n rises {released.size} times, once expected")
    released = float(released[0])

    # compare the loads with the sent streams
    outputs = [vector(vectors, f"w{k}", t.size) for k in range(STREAMS * WORD)]
    words = load_words(t, vector(vectors, "ck250", t.size), outputs, level, released)
    received = recovered_streams(words)
    sent = stream_bits()
    shift, bits, errors = compare(sent, received)
    print(f"deser_check: {words.shape[0]} loads, stream bit j of the loads is sent bit j + {shift}; "
          f"{errors} of {bits} bits differ", flush=True)
    if bits < MIN_BITS:
        raise DeserError(f"only {bits} bits compared, {MIN_BITS} needed")

    # time the first rank over the data that was sent
    inputs = {f"s{k}": vector(vectors, f"s{k}", t.size) for k in range(STREAMS)}
    clock = vector(vectors, "ck1g", t.size)
    half_period = bit_time(t, clock, level, released)
    last_change = max(float(streams.crossings(t, wave, level)[-1]) for wave in inputs.values())
    ranks = {"ckr0": vector(vectors, "xdut.ckr0", t.size), "ckf0": vector(vectors, "xdut.ckf0", t.size)}
    setup, setup_at, hold, hold_at = slack(t, ranks, inputs, level, limits["setup"], limits["hold"],
                                           released + 2 * half_period, last_change)
    print(f"deser_check: Liberty {limits['table']}, setup {limits['setup'] * 1e12:.1f} ps, "
          f"hold {limits['hold'] * 1e12:.1f} ps", flush=True)
    print(f"deser_check: worst setup {setup_at}, worst hold {hold_at}", flush=True)
    delay, spread = streams.clock_to_transition(t, clock, list(inputs.values()), half_period, level,
                                                t_start=released, t_stop=last_change)

    # compare the delay at the pins with the lane's, which the bench sets
    lane_delay = float(np.median(vector(vectors, "lane_ns", t.size))) * 1e-9
    mismatch = abs(delay - lane_delay)

    print(f"bits = {bits}")
    print(f"bit_errors = {errors}")
    print(f"setup_slack_ps = {setup * 1e12:.1f}")
    print(f"hold_slack_ps = {hold * 1e12:.1f}")
    print(f"ck1g_to_data_ps = {delay * 1e12:.1f}")
    print(f"ck1g_to_data_spread_ps = {spread * 1e12:.1f}")
    print(f"lane_ck1g_to_data_ps = {lane_delay * 1e12:.1f}")
    print(f"ck1g_delay_mismatch_ps = {mismatch * 1e12:.1f}")
    print(f"stream_ui_ps = {half_period * 1e12:.1f}")
    return dict(bits=bits, errors=errors, setup=setup, hold=hold, delay=delay, lane_delay=lane_delay,
                mismatch=mismatch, ui=half_period)


def main(argv=None):
    return post.main(run, (DeserError, StressError, ValueError), "deser_check", argv)


if __name__ == "__main__":
    sys.exit(main())
