# Lane streams to bit times

import numpy as np

SLOT_UI = 2
LATCH_OUTPUTS = 4
DEMUX_OUTPUTS = 4
STREAMS = LATCH_OUTPUTS * DEMUX_OUTPUTS

# Each latch_bank output as (kind, time in UI after the slot reference). D0 (q0) takes its 2 UI
# offset here, because its flip-flop holds the bit from the CKD rising edge that ends the slot, so
# D0 follows the same slot's D1 in time and never leads it.
LATCH_SLOT = {
    "q0": ("data", 2.0),
    "q1": ("edge", 0.5),
    "q2": ("data", 1.0),
    "q3": ("edge", 1.5),
}

# Slot of each demux4 output within a group of four consecutive slots
DEMUX_SLOT = {"o0": 0, "o1": 1, "o2": 2, "o3": 3}


def stream_index(latch_output, demux_output):
    return DEMUX_OUTPUTS * int(latch_output) + int(demux_output)


def sample_time_ui(stream, word):
    latch_output, demux_output = divmod(int(stream), DEMUX_OUTPUTS)
    slot = DEMUX_OUTPUTS * np.asarray(word) + DEMUX_SLOT[f"o{demux_output}"]
    time = SLOT_UI * slot + LATCH_SLOT[f"q{latch_output}"][1]
    return float(time) if np.ndim(time) == 0 else time


def check_streams(streams):
    if len(streams) != STREAMS:
        raise ValueError(f"expected {STREAMS} streams, got {len(streams)}")
    arrays = [np.asarray(stream) for stream in streams]
    length = arrays[0].shape
    if len(length) != 1 or length[0] == 0:
        raise ValueError("every stream must be a non-empty 1-D sequence")
    for index, array in enumerate(arrays):
        if array.shape != length:
            raise ValueError(f"stream {index} holds {array.shape} samples, stream 0 holds {length}")
        if not np.all((array == 0) | (array == 1)):
            raise ValueError(f"stream {index} holds a value other than 0 or 1")
    return [array.astype(np.uint8) for array in arrays], length[0]


def reassemble(streams):
    arrays, words = check_streams(streams)
    slots = DEMUX_OUTPUTS * words

    # Place every sample on a half-UI grid
    samples = np.full(2 * SLOT_UI * slots + 1, 255, dtype=np.uint8)
    for stream, array in enumerate(arrays):
        half_ui = np.rint(2 * sample_time_ui(stream, np.arange(words))).astype(int)
        samples[half_ui] = array

    # Start the data at 1 UI. E0 of the first slot has no data bit ahead of it, so it is dropped.
    data_bits = samples[2::2]
    edge_bits = samples[3:-1:2]
    if np.any(data_bits == 255) or np.any(edge_bits == 255):
        raise ValueError("the stream map leaves a bit time empty")
    return data_bits, edge_bits
