# Replay of lane streams through deser8 and word_1to2 in Icarus

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from kerla import bitmap, prbs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb" / "logic"))
import replay  # noqa: E402

RTL = Path(os.environ.get("KERLA_RTL", ROOT / "rtl"))
WORDS = 160
LEAD_WORDS = 24


def stream_words(data, words=WORDS):
    """Inverse of bitmap.reassemble: each stream's sample in every slot group, data bit j at j + 1 UI
    and each edge sample equal to the data bit before it."""
    rows = np.zeros((words, bitmap.STREAMS), dtype=np.uint8)
    for stream in range(bitmap.STREAMS):
        times = bitmap.sample_time_ui(stream, np.arange(words))
        rows[:, stream] = data[np.floor(times).astype(int) - 1]
    return rows


def write_case(path, sent, rows):
    lines = ["# synthetic replay case", "sent " + "".join(map(str, sent))]
    lines += [f"{(edge + 1) % 2} " + "".join(map(str, row)) for edge, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def synthetic(tmp_path, swap=None):
    """Streams that rest at 0 for LEAD_WORDS words, as the lane's do in its lead-in, then carry PRBS7."""
    data = np.concatenate([np.zeros(8 * LEAD_WORDS, dtype=np.uint8), prbs.prbs7(8 * (WORDS - LEAD_WORDS) + 8)])
    rows = stream_words(data)
    if swap is not None:
        first, second = swap
        rows[:, [first, second]] = rows[:, [second, first]]
    carried, _ = bitmap.reassemble(list(stream_words(data).T))
    case = tmp_path / "case.txt"
    write_case(case, carried[8 * LEAD_WORDS:], rows)
    return case


def replay_failures(tmp_path, case):
    if not (RTL / "word_1to2.sv").is_file():
        pytest.fail(f"no word_1to2.sv in {RTL}; set KERLA_RTL to the RTL folder")
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus is not installed")
    return replay.run(RTL, tmp_path / "build", case)


def test_bitmap_inverse_round_trip():
    data = prbs.prbs7(8 * WORDS + 8)
    rows = stream_words(data)
    recovered, _ = bitmap.reassemble(list(rows.T))
    assert np.array_equal(recovered, data[:recovered.size])


def test_synthetic_streams_pass(tmp_path):
    print("replay: synthetic streams in the lane's order", flush=True)
    assert replay_failures(tmp_path, synthetic(tmp_path)) == 0


def test_swapped_streams_fail(tmp_path):
    print("replay: streams 0 and 2 swapped, which must fail", flush=True)
    assert replay_failures(tmp_path, synthetic(tmp_path, swap=(0, 2))) == 1


def test_align_finds_known_shift():
    sent = list(prbs.prbs7(300))
    received = [1, 0, 1] + sent[40:240]
    assert replay.align(sent, received) == (37, 203, 1)


def test_align_counts_errors_at_the_best_shift():
    sent = list(prbs.prbs7(300))
    received = sent[10:210]
    received[50] ^= 1
    received[120] ^= 1
    assert replay.align(sent, received)[::2] == (10, 2)


def test_align_refuses_short_overlap():
    with pytest.raises(ValueError):
        replay.align([0, 1] * 20, [1, 0] * 10)


def test_edge_mismatches():
    data = [0, 0, 1, 1, 1, 0]
    edges = [0, 1, 1, 0, 0, 0]
    assert replay.edge_mismatches(data, edges, 0, 6) == (3, 1)


@pytest.mark.parametrize("text", [
    "sent 0101\n1 0101010101010101\n",
    "sent 0101\n1 0101010101010101\n1 0101010101010101\n",
    "sent 01x1\n1 0101010101010101\n0 0101010101010101\n",
    "1 0101010101010101\n0 0101010101010101\n",
    "sent 0101\n1 010101010101010\n0 0101010101010101\n",
])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        replay.read_case(path)


def test_committed_case_reads():
    sent, rows = replay.read_case(replay.CASE)
    assert len(sent) == 266 and len(rows) > 30


def test_lane_case_replays(tmp_path):
    print("replay: the lane's streams at tt", flush=True)
    assert replay_failures(tmp_path, replay.CASE) == 0
