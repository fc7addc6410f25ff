# Lane stream map

import itertools

import numpy as np
import pytest

from kerla import bitmap
from kerla.prbs import prbs7

# Half-UI position of each latch output within its slot, written out from the bit map
HALF_UI_IN_SLOT = {0: 4, 1: 1, 2: 2, 3: 3}


def streams_from_samples(samples, words):
    streams = [np.zeros(words, dtype=np.uint8) for _ in range(16)]
    for latch_output in range(4):
        for demux_output in range(4):
            for word in range(words):
                slot = 4 * word + demux_output
                streams[4 * latch_output + demux_output][word] = samples[4 * slot + HALF_UI_IN_SLOT[latch_output]]
    return streams


def known_samples(words, seed=3):
    # Data on even half-UI steps from a PRBS7, edges on odd steps from a seeded random pattern
    count = 16 * words + 1
    samples = np.zeros(count, dtype=np.uint8)
    samples[2::2] = prbs7(len(samples[2::2]))
    samples[1::2] = np.random.default_rng(seed).integers(0, 2, len(samples[1::2]))
    return samples


def test_map_table():
    assert bitmap.LATCH_SLOT == {"q0": ("data", 2.0), "q1": ("edge", 0.5), "q2": ("data", 1.0), "q3": ("edge", 1.5)}
    assert bitmap.stream_index(2, 3) == 11
    assert bitmap.sample_time_ui(bitmap.stream_index(1, 2), 1) == pytest.approx(12.5)
    assert bitmap.sample_time_ui(bitmap.stream_index(0, 0), 0) == pytest.approx(2.0)
    assert bitmap.sample_time_ui(bitmap.stream_index(3, 3), 2) == pytest.approx(23.5)


def test_reassembles_known_sequence():
    print("reassembling a PRBS7 lane from sixteen streams")
    words = 40
    samples = known_samples(words)
    data_bits, edge_bits = bitmap.reassemble(streams_from_samples(samples, words))
    assert len(data_bits) == 8 * words
    assert len(edge_bits) == 8 * words - 1
    assert np.array_equal(data_bits, prbs7(8 * words))
    assert np.array_equal(edge_bits, samples[3:-1:2])

    # Edge i sits between data bits i and i + 1
    assert edge_bits[0] == samples[3] and data_bits[0] == samples[2] and data_bits[1] == samples[4]


def test_every_swap_is_caught():
    print("swapping each pair of streams")
    words = 64
    samples = known_samples(words, seed=11)
    streams = streams_from_samples(samples, words)
    reference = bitmap.reassemble(streams)
    for first, second in itertools.combinations(range(16), 2):
        swapped = list(streams)
        swapped[first], swapped[second] = swapped[second], swapped[first]
        data_bits, edge_bits = bitmap.reassemble(swapped)
        changed = not np.array_equal(data_bits, reference[0]) or not np.array_equal(edge_bits, reference[1])
        assert changed, f"swapping streams {first} and {second} went unnoticed"


def test_data_and_edge_streams_not_confused():
    # Swapping q0 with q1 of one demux output must move a data bit into the edge list
    words = 8
    samples = np.zeros(16 * words + 1, dtype=np.uint8)
    samples[2::2] = 1
    streams = streams_from_samples(samples, words)
    data_bits, edge_bits = bitmap.reassemble(streams)
    assert data_bits.all() and not edge_bits.any()
    streams[0], streams[4] = streams[4], streams[0]
    data_bits, edge_bits = bitmap.reassemble(streams)
    assert not data_bits.all() and edge_bits.any()


@pytest.mark.parametrize(
    "streams",
    [
        [np.zeros(4)] * 15,
        [np.zeros(4)] * 15 + [np.zeros(5)],
        [np.zeros(4)] * 15 + [np.array([0, 1, 2, 1])],
        [np.zeros(0)] * 16,
        [np.zeros((2, 2))] * 16,
        [np.zeros(4)] * 15 + [np.array([0, 1, np.nan, 1])],
    ],
)
def test_bad_streams(streams):
    with pytest.raises(ValueError):
        bitmap.reassemble(streams)
