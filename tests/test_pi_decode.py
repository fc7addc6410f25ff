# Interpolator steering decode

import math

import pytest

from kerla.pi_decode import CELLS, CODES, changed_line, decode, empty_pairs, events, sequence


def lines(state):
    steer, sign_i, sign_q = state
    return [*steer, sign_i, sign_q]


def differences(before, after):
    return sum(a != b for a, b in zip(lines(before), lines(after)))


def phasor(state):
    # Ideal quadrature phasor of a state, with equal cells
    steer, sign_i, sign_q = state
    on_q = sum(steer)
    i = (CELLS - on_q) * (-1 if sign_i else 1)
    q = on_q * (-1 if sign_q else 1)
    return math.atan2(q, i)


def test_known_codes():
    print("checking known codes")
    assert decode(0) == ([0] * 16, 0, 0)
    assert decode(5) == ([1] * 5 + [0] * 11, 0, 0)
    assert decode(16) == ([1] * 16, 1, 0)
    assert decode(17) == ([0] + [1] * 15, 1, 0)
    assert decode(32) == ([0] * 16, 1, 1)
    assert decode(48) == ([1] * 16, 0, 1)
    assert decode(63) == ([0] * 15 + [1], 0, 1)


def test_adjacent_codes_move_one_cell():
    print("checking one steering bit per code step, 63 -> 0 included")
    for code in range(CODES):
        here, there = decode(code)[0], decode((code + 1) % CODES)[0]
        assert sum(a != b for a, b in zip(here, there)) == 1, code


def test_phase_advances_through_quadrants():
    print("checking I -> Q -> -I -> -Q -> I")
    phases = [phasor(decode(code)) for code in range(CODES)]
    for code in range(CODES):
        step = (phases[(code + 1) % CODES] - phases[code]) % (2 * math.pi)
        assert 0 < step < math.pi / 4, code
    assert [round(math.degrees(phases[code])) for code in (0, 16, 32, 48)] == [0, 90, 180, -90]


def test_codes_visit_every_state():
    print("checking 64 distinct states over all 32 Johnson patterns")
    states = {tuple(lines(decode(code))) for code in range(CODES)}
    assert len(states) == CODES
    patterns = {tuple(decode(code)[0]) for code in range(CODES)}
    johnson = {tuple([1] * k + [0] * (CELLS - k)) for k in range(CELLS + 1)}
    johnson |= {tuple([0] * k + [1] * (CELLS - k)) for k in range(1, CELLS)}
    assert len(johnson) == 2 * CELLS
    assert patterns == johnson


@pytest.mark.parametrize("start, stop", [(15, 16), (16, 15), (31, 32), (32, 31), (47, 48), (48, 47), (63, 0), (0, 63),
                                         (10, 40), (40, 10), (60, 3), (5, 5), (0, 32)])
def test_events_change_one_line_and_signs_only_when_empty(start, stop):
    print(f"checking events {start} -> {stop}")
    states = events(start, stop)
    assert lines(states[0]) == lines(decode(start))
    assert lines(states[-1]) == lines(decode(stop))
    for before, after in zip(states, states[1:]):
        assert differences(before, after) == 1
        line = changed_line(before, after)
        if line == "si":
            assert empty_pairs(before[0])[0] and empty_pairs(after[0])[0]
        if line == "sq":
            assert empty_pairs(before[0])[1] and empty_pairs(after[0])[1]


def test_boundary_sequence():
    print("checking 15 -> 17 as move, sign, move")
    states = events(15, 17)
    assert [changed_line(a, b) for a, b in zip(states, states[1:])] == ["s15", "si", "s0"]
    states = events(17, 15)
    assert [changed_line(a, b) for a, b in zip(states, states[1:])] == ["s0", "si", "s15"]
    states = events(63, 0)
    assert [changed_line(a, b) for a, b in zip(states, states[1:])] == ["s15", "sq"]
    assert sequence(63, 0) == states


def test_signs_of_empty_pair_are_kept():
    print("checking the signs argument")
    assert decode(16, signs=(0, 0)) == ([1] * 16, 0, 0)
    assert decode(0, signs=(0, 1)) == ([0] * 16, 0, 1)
    with pytest.raises(ValueError):
        decode(16, signs=(0, 1))
    with pytest.raises(ValueError):
        decode(5, signs=(1, 0))


@pytest.mark.parametrize("code", [-1, 64, 100, 1.0, "3", None, True])
def test_bad_codes_raise(code):
    print(f"checking bad code {code!r}")
    with pytest.raises(ValueError):
        decode(code)
    with pytest.raises(ValueError):
        events(0, code)


@pytest.mark.parametrize("signs", [(0,), (0, 2), (0, 1, 0), (True, 0), "ab"])
def test_bad_signs_raise(signs):
    with pytest.raises(ValueError):
        decode(3, signs=signs)
