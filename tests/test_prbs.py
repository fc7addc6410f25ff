# PRBS7 pattern source

import numpy as np
import pytest

from kerla.prbs import prbs7

FIRST_BITS = "1111111000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010"


def windows(bits):
    return [int("".join(map(str, bits[index:index + 7])), 2) for index in range(len(bits) - 6)]


def test_known_first_bits():
    print("checking the first period against the published PRBS7 pattern")
    bits = prbs7(127)
    assert bits.dtype == np.uint8
    assert "".join(map(str, bits)) == FIRST_BITS


def test_period_and_balance():
    bits = prbs7(127 * 3 + 5)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:132], bits[254:386])
    assert int(bits[:127].sum()) == 64

    # Every nonzero 7-bit state appears once in a period, so no shorter period exists
    states = windows(np.concatenate([bits[:127], bits[:6]]))
    assert sorted(states) == list(range(1, 128))


def test_recurrence():
    bits = prbs7(300).astype(int)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_seed_shifts_pattern():
    reference = prbs7(254)
    for seed in (0x01, 0x40, 0x55):
        bits = prbs7(127, seed=seed)
        assert int("".join(map(str, bits[:7])), 2) == seed
        start = windows(reference).index(seed)
        assert np.array_equal(bits, reference[start:start + 127])


def test_lengths():
    assert prbs7(0).size == 0
    assert prbs7(5).tolist() == [1, 1, 1, 1, 1]


@pytest.mark.parametrize("n, seed", [(-1, 0x7F), (2.5, 0x7F), (10, 0), (10, 128), (10, -3), (10, 1.5)])
def test_bad_arguments(n, seed):
    with pytest.raises(ValueError):
        prbs7(n, seed=seed)
