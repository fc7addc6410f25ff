# Mask and trim pick tests

import numpy as np
import pytest

from kerla import maskpick

BOUNDS = dict(offset=0.1, wander=0.125, margin=0.1, lock=8.0)


def test_reset_values_read_hex_and_signed_trim():
    text = "    mask                <= 16'hF0F0;\n    edge_trim           <= 6'h3E;\n"
    assert maskpick.reset_values(text) == (0xF0F0, -2)
    text = "    mask <= 16'd255;\n    edge_trim <= 6'd3;\n"
    assert maskpick.reset_values(text) == (0x00FF, 3)
    print("reset values read from both forms")


def test_reset_values_of_the_rtl_are_found():
    mask, trim = maskpick.reset_values()
    print("rtl reset values", f"{mask:04X}", trim)
    assert 0 < mask <= 0xFFFF
    assert -32 <= trim < 32


@pytest.mark.parametrize("text", ["    mask <= 16'hFFFF;\n",
                                  "    mask <= 16'hFFFF;\n    edge_trim <= 6'h7F;\n",
                                  "    mask <= mask_in;\n    edge_trim <= 6'd0;\n"])
def test_missing_or_garbled_reset_value_fails(text):
    with pytest.raises(ValueError):
        maskpick.reset_values(text)


def test_pattern_names_put_the_bits_ahead_first():
    assert maskpick.pattern_name(0) == "00 01 00"
    assert maskpick.pattern_name(8) == "10 01 00"
    assert maskpick.pattern_name(1) == "00 01 01"
    assert list(maskpick.bools(0x8001)) == [True] + [False] * 14 + [True]


def _corners(*wanders, offset=0.03, opening=0.7):
    return {corner: dict(offset=offset, wander=wander, margin=opening - wander)
            for corner, wander in zip(maskpick.CORNERS, wanders)}


def test_ranking_takes_the_smallest_worst_wander_in_either_order():
    low = _corners(0.12, 0.13, 0.12, 0.11)
    high = _corners(0.10, 0.15, 0.10, 0.10)
    for found in ({(1, 0): low, (2, 0): high}, {(2, 0): high, (1, 0): low}):
        assert maskpick.ranked(found, BOUNDS)[0] == (1, 0)
    print("ranking picks the lower worst wander in both orders")


def test_ranking_drops_settings_outside_offset_or_margin_or_without_lock():
    good = _corners(0.14, 0.14, 0.14, 0.14)
    offset = _corners(0.10, 0.10, 0.10, 0.10, offset=0.11)
    margin = _corners(0.10, 0.10, 0.10, 0.10, opening=0.19)
    unlocked = dict(_corners(0.10, 0.10, 0.10, 0.10), ss_cold=None)
    found = {(1, 0): offset, (2, 0): margin, (3, 0): unlocked, (4, 0): good}
    assert maskpick.ranked(found, BOUNDS) == [(4, 0)]
    assert maskpick.worst(unlocked, "wander") == np.inf


def test_improvement_needs_no_corner_worse_and_one_better():
    old = _corners(0.125, 0.158, 0.164, 0.138)
    assert maskpick.improves(_corners(0.124, 0.145, 0.152, 0.127), old)
    assert maskpick.improves(_corners(0.125, 0.150, 0.164, 0.138), old)
    assert not maskpick.improves(_corners(0.126, 0.150, 0.150, 0.130), old)
    assert not maskpick.improves(old, old)
    assert not maskpick.improves(_corners(0.110, 0.150, 0.171, 0.130), old)
