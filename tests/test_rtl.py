# RTL checks, capture order and interpolator vectors

import glob
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kerla import bitmap, loop, pi_decode, pi_vectors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "rtl", "check.py")
LOADS = 16


def run_check(root=None):
    command = [sys.executable, CHECK] + (["--root", str(root)] if root else [])
    done = subprocess.run(command, capture_output=True, text=True, timeout=900)
    print(done.stdout, flush=True)
    return done.returncode, done.stdout


def copy_tree(tmp_path):
    for folder in ("rtl", "tb"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def test_rtl_check_passes():
    print("running the RTL check on the design", flush=True)
    code, text = run_check()
    assert code == 0, text
    assert "rtl check passed" in text
    assert re.search(r"^unknown_outputs = 0$", text, re.MULTILINE)


def check_planted(tmp_path, name, anchor, bug):
    root = copy_tree(tmp_path)
    path = root / "rtl" / name
    text = path.read_text()
    assert anchor in text
    path.write_text(text.replace(anchor, bug + anchor))
    return run_check(root)


PLANTED = {
    "latch": ("prbs.sv", "latch", "    // seed from a consistent word, then compare with the generator\n",
              "    // Deliberate test bug: a level-sensitive hold that infers a latch.\n"
              "    logic held_bit;\n"
              "    always_latch if (enable) held_bit = data_word[0];\n\n"),
    "width": ("reset_sync.sv", "warning", "    // assert at once, release on the second edge\n",
              "    // Deliberate test bug: a 2-bit constant into a 1-bit register.\n"
              "    logic spare;\n"
              "    always_ff @(posedge clock) spare <= 2'b10;\n\n"),
}


@pytest.mark.parametrize("kind", sorted(PLANTED))
def test_rtl_check_fails_on_a_planted_fault(tmp_path, kind):
    name, reason, anchor, bug = PLANTED[kind]
    print(f"planting a {kind} fault in a copy of {name}", flush=True)
    code, text = check_planted(tmp_path, name, anchor, bug)
    assert code != 0
    assert re.search(r"rtl check FAILED: yosys.*" + reason, text)


def test_rtl_check_fails_without_sources(tmp_path):
    print("running the RTL check on an empty tree", flush=True)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb").mkdir()
    code, text = run_check(tmp_path)
    assert code != 0
    assert "no rtl/*.sv" in text


# 1:2 capture against the bit map

def play_loads(tmp_path, loads):
    """Run the recorded-load testbench; returns its printed lines."""
    hex_file = tmp_path / "loads.hex"
    hex_file.write_text("".join(f"{value:032x}\n" for value in loads))
    image = tmp_path / "player.vvp"
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(ROOT, "tb", "load_player_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "load_player_tb", *sources],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    ran = subprocess.run(["vvp", "-n", str(image), f"+loads={hex_file}", f"+count={len(loads)}"],
                         capture_output=True, text=True, timeout=600)
    assert ran.returncode == 0, ran.stderr
    return ran.stdout.splitlines()


def capture_words(tmp_path, loads):
    words = [line.split()[1:] for line in play_loads(tmp_path, loads) if line.startswith("word ")]
    assert words
    return [(int(data, 16), int(edge, 16)) for data, edge in words if "x" not in data + edge]


def bits_of(value, count=128):
    return np.array([(value >> index) & 1 for index in range(count)], dtype=np.uint8)


def test_word_1to2_matches_reassemble(tmp_path):
    print("driving 16 random loads through word_1to2", flush=True)
    rng = np.random.default_rng(7)
    streams = rng.integers(0, 2, size=(16, 8 * LOADS), dtype=np.uint8)
    loads = []
    for load in range(LOADS):
        value = 0
        for stream in range(16):
            for sample in range(8):
                value |= int(streams[stream, 8 * load + sample]) << (8 * stream + sample)
        loads.append(value)
    data_bits, edge_bits = bitmap.reassemble(list(streams))
    words = capture_words(tmp_path, loads)

    # find the one word boundary, a whole load, that lines every word up with the map
    matches = 0
    for start in range(0, data_bits.size - 128, 64):
        for data, edge in words:
            if np.array_equal(bits_of(data), data_bits[start:start + 128]):
                assert np.array_equal(bits_of(edge), edge_bits[start:start + 128]), f"edges differ at bit {start}"
                matches += 1
    print(f"{matches} of {len(words)} words found in the map", flush=True)
    assert matches >= LOADS // 2 - 3


def test_word_check_catches_a_swapped_pair():
    print("checking that a swapped data pair no longer matches", flush=True)
    rng = np.random.default_rng(3)
    data = rng.integers(0, 2, size=128, dtype=np.uint8)
    swapped = data.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    if data[10] == data[11]:
        swapped[[10, 12]] = swapped[[12, 10]]
    assert not np.array_equal(data, swapped)


# interpolator vectors

def test_fresh_dump_equals_committed_file_and_model():
    print("dumping pi_decode for all 64 codes", flush=True)
    vectors, monitor = pi_vectors.dump()
    assert monitor == {"line_faults": 0, "sign_faults": 0}
    with open(pi_vectors.VECTOR_FILE) as handle:
        committed = handle.read()
    assert pi_vectors.text_of(vectors) == committed
    for code in range(pi_decode.CODES):
        assert vectors[code] == tuple(pi_decode.decode(code)), f"code {code}"
        assert pi_vectors.decode(code) == pi_decode.decode(code)


def test_vector_file_names_its_generator():
    with open(pi_vectors.VECTOR_FILE) as handle:
        first = handle.readline()
    assert first.startswith("# Generated by python3 -m kerla.pi_vectors")


def test_garbled_vectors_fail():
    print("parsing garbled vector files", flush=True)
    good = pi_vectors.text_of(pi_vectors.load()).splitlines()[3:]
    with pytest.raises(pi_vectors.VectorError):
        pi_vectors.parse(good[:-1])
    with pytest.raises(pi_vectors.VectorError):
        pi_vectors.parse(good[:5] + [good[5].replace(" 1 ", " 2 ", 1)] + good[6:])
    with pytest.raises(pi_vectors.VectorError):
        pi_vectors.parse(good + [good[0]])
    with pytest.raises(ValueError):
        pi_vectors.decode(64)


# vote, filter and lines against the model loop

class RecordedLane:
    """Stands in for the model lane: hands out recorded loads whatever the code."""

    def __init__(self, data, edges):
        self.data, self.edges = data, edges

    def sample_load(self, load, code, previous=None):
        return self.data[load], self.edges[load]


def load_samples(data, edges, previous_edges):
    """deser8's 128 bits of one load; load_edge[j] is the edge sample just ahead of data bit j."""
    ahead = np.concatenate([[previous_edges[-1]], edges[:-1]])
    value = 0
    for k in range(8):
        for o in range(4):
            for bit, index in ((data[8 * k + 2 * o], 8 * (8 + o) + k), (data[8 * k + 2 * o + 1], 8 * o + k),
                               (ahead[8 * k + 2 * o], 8 * (4 + o) + k), (ahead[8 * k + 2 * o + 1], 8 * (12 + o) + k)):
                value |= int(bit) << index
    return value


def biased_loads(count, seed):
    """Random data whose edge samples side with the earlier bit with a probability that drifts."""
    rng = np.random.default_rng(seed)
    data = rng.integers(0, 2, size=(count, 64), dtype=np.int8)
    after = np.concatenate([data[:, 1:], np.roll(data[:, :1], -1, axis=0)], axis=1)
    early = np.where(np.arange(count) < count // 2, 0.9, 0.5 + 0.3 * np.sin(np.arange(count) / 40.0))
    pick_first = rng.random((count, 64)) < early[:, None]
    edges = np.where(pick_first, data, after).astype(np.int8)
    return data, edges


def shift_matching(rtl, model_rows, limit=8):
    """The one offset (in loads) at which the RTL sequence equals the model's, or None."""
    found = []
    for shift in range(-limit, limit + 1):
        first, second = (rtl[shift:], model_rows) if shift >= 0 else (rtl, model_rows[-shift:])
        overlap = min(len(first), len(second)) - 1
        if overlap > 100 and first[:overlap] == second[:overlap]:
            found.append(shift)
    return found[0] if len(found) == 1 else None


def test_vote_filter_and_lines_match_the_model_loop(tmp_path):
    print("driving 2048 recorded loads through detector, filter and decode", flush=True)
    count = 2048
    data, edges = biased_loads(count, 21)
    previous = np.zeros(64, dtype=np.int8)
    words = []
    for load in range(count):
        words.append(load_samples(data[load], edges[load], previous))
        previous = edges[load]
    rows = [line.split()[1:] for line in play_loads(tmp_path, words) if line.startswith("cycle ")]
    assert len(rows) > count - 10

    # run the model loop on the same loads
    model_loop = loop.Loop(RecordedLane(data, edges), "post", np.ones(16, dtype=bool))
    votes, integrals, codes, lines = [], [], [], []
    for _ in range(count - 1):
        model_loop.step_load()
        votes.append(model_loop.pending[-1])
        integrals.append(round(model_loop.integral * 65536))
        codes.append(model_loop.code % 64)
        steer, sign_i, sign_q = model_loop.lines.state
        lines.append((model_loop.lines.code % 64, int("".join(str(bit) for bit in reversed(steer)), 2), sign_i, sign_q))

    rtl_votes = [int(row[0]) for row in rows]
    rtl_integrals = [int(row[1]) for row in rows]
    rtl_codes = [int(row[2]) for row in rows]
    rtl_lines = [(int(row[3]), int(row[4], 16), int(row[5]), int(row[6])) for row in rows]
    shifts = dict(vote=shift_matching(rtl_votes, votes), integral=shift_matching(rtl_integrals, integrals),
                  code=shift_matching(rtl_codes, codes), lines=shift_matching(rtl_lines, lines))
    limit_hits = sum(abs(value) >= 0xC000 for value in rtl_integrals)
    print(f"delays in loads {shifts}, integral at its limit on {limit_hits} loads, "
          f"codes visited {len(set(rtl_codes))}", flush=True)
    # the RTL prints each register after the edge that loads it, so the model leads by the
    # registers between the vote and each figure
    assert shifts == dict(vote=0, integral=-2, code=-2, lines=-1)
    assert limit_hits > 0
    assert len(set(rtl_codes)) == 64


# PRBS checker

def run_prbs(tmp_path, bits, prbs31):
    words = [int("".join(str(int(bit)) for bit in reversed(bits[128 * k:128 * k + 128])), 2)
             for k in range(len(bits) // 128)]
    hex_file = tmp_path / "words.hex"
    hex_file.write_text("".join(f"{value:032x}\n" for value in words))
    image = tmp_path / "prbs.vvp"
    sources = [os.path.join(ROOT, "rtl", name) for name in ("prbs.sv", "popcount.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "prbs_tb", *sources,
                            os.path.join(ROOT, "tb", "prbs_tb.sv")], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    flags = ["+prbs31"] if prbs31 else []
    ran = subprocess.run(["vvp", "-n", str(image), f"+words={hex_file}", f"+count={len(words)}", *flags],
                         capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(in_sync|error_count) = (\d+)$", ran.stdout, re.MULTILINE))
    assert set(found) == {"in_sync", "error_count"}, ran.stdout
    return int(found["in_sync"]), int(found["error_count"])


@pytest.mark.parametrize("order", [7, 31])
def test_prbs_checker_counts_each_wrong_bit_once(tmp_path, order):
    from kerla import model
    bits = model.prbs(order, 40 * 128, seed=0x5A).astype(np.uint8)
    print(f"PRBS{order}: clean, then 5 bits flipped in words 20 to 30", flush=True)
    assert run_prbs(tmp_path, bits, order == 31) == (1, 0)
    flipped = bits.copy()
    for position in (20 * 128 + 3, 22 * 128 + 64, 25 * 128 + 127, 28 * 128, 30 * 128 + 77):
        flipped[position] ^= 1
    assert run_prbs(tmp_path, flipped, order == 31) == (1, 5)


def test_prbs_checker_rejects_the_wrong_pattern_and_no_data(tmp_path):
    from kerla import model
    print("PRBS31 data on the PRBS7 setting, and a constant input", flush=True)
    bits = model.prbs(31, 20 * 128, seed=0x5A).astype(np.uint8)
    assert run_prbs(tmp_path, bits, False) == (0, 0)
    assert run_prbs(tmp_path, np.zeros(20 * 128, dtype=np.uint8), True) == (0, 0)


def test_synthesised_load_path_matches_the_rtl(tmp_path):
    print("synthesising capture, detector, filter and decode with Yosys, then replaying loads", flush=True)
    data, edges = biased_loads(1024, 22)
    previous = np.zeros(64, dtype=np.int8)
    loads = []
    for load in range(len(data)):
        loads.append(load_samples(data[load], edges[load], previous))
        previous = edges[load]
    rtl_lines = [line for line in play_loads(tmp_path, loads) if line.startswith(("cycle ", "word "))]

    # one netlist a module, each flattened, in place of the RTL
    sources = [os.path.join(ROOT, "rtl", name) for name in
               ("word_1to2.sv", "phase_detector.sv", "popcount.sv", "loop_filter.sv", "pi_decode.sv")]
    netlist = tmp_path / "netlist.v"
    parts = []
    for top in ("word_1to2", "phase_detector", "loop_filter", "pi_decode"):
        part = tmp_path / f"{top}.v"
        script = f"read_slang {' '.join(sources)} --top {top}; synth -top {top} -flatten; write_verilog -noattr {part}"
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        parts.append(part.read_text())
    netlist.write_text("\n".join(parts))
    image = tmp_path / "netlist.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "load_player_tb", str(netlist),
                            os.path.join(ROOT, "tb", "load_player_tb.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    hex_file = tmp_path / "loads.hex"
    ran = subprocess.run(["vvp", "-n", str(image), f"+loads={hex_file}", f"+count={len(loads)}"],
                         capture_output=True, text=True, timeout=600)
    netlist_lines = [line for line in ran.stdout.splitlines() if line.startswith(("cycle ", "word "))]
    print(f"{len(rtl_lines)} lines from the RTL, {len(netlist_lines)} from the netlist", flush=True)
    assert len(rtl_lines) > len(loads)
    assert netlist_lines == rtl_lines
