# Replay of the lane's streams through deser8 and word_1to2

import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "replay" / "lane_tt.txt"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
HALF_PS = 500
LEAD_PS = 250
RESET_EDGES = 8
FLUSH_EDGES = 48
WORD = 128
MIN_COMPARED = 128


def read_case(path=CASE):
    """The sent bits and one (ck1g after the edge, sixteen stream bits) pair for every ck1g edge."""
    sent, rows = None, []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "sent" and len(fields) == 2 and set(fields[1]) <= {"0", "1"}:
            sent = [int(bit) for bit in fields[1]]
        elif len(fields) == 2 and fields[0] in ("0", "1") and len(fields[1]) == 16 and set(fields[1]) <= {"0", "1"}:
            rows.append((int(fields[0]), [int(bit) for bit in fields[1]]))
        else:
            raise ValueError(f"{path} line {number} is garbled: {line[:40]}")
    if sent is None or len(rows) < 2:
        raise ValueError(f"{path} holds no sent bits or fewer than two edges")
    for (before, _), (after, _) in zip(rows, rows[1:]):
        if before == after:
            raise ValueError(f"{path}: ck1g does not alternate")
    return sent, rows


def word_bits(words):
    return [(word >> bit) & 1 for word in words for bit in range(WORD)]


def align(sent, received, least=MIN_COMPARED):
    """The shift of received against sent with the lowest error share, over overlaps of at least least
    bits, the longest overlap among equals. Returns (shift, compared, errors); received[j] is taken
    as sent[j + shift]."""
    best = None
    for shift in range(-len(received) + 1, len(sent)):
        first, last = max(0, -shift), min(len(received), len(sent) - shift)
        if last - first < least:
            continue
        errors = sum(int(received[j] != sent[j + shift]) for j in range(first, last))
        if best is None or (errors / (last - first), -(last - first)) < (best[2] / best[1], -best[1]):
            best = (shift, last - first, errors)
    if best is None:
        raise ValueError(f"{len(received)} recovered bits overlap the {len(sent)} sent bits by less than {least}")
    return best


def edge_mismatches(data, edges, first, last):
    """Edges between two equal data bits that differ from them, over data bits first .. last - 1."""
    checked = wrong = 0
    for j in range(first, last - 1):
        if data[j] == data[j + 1]:
            checked += 1
            wrong += edges[j] != data[j]
    return checked, wrong


async def release_word_resets(dut):
    await FallingEdge(dut.ck250)
    await FallingEdge(dut.ck250)
    dut.rst250_n.value = 1
    await FallingEdge(dut.ck125)
    dut.rst125_n.value = 1


async def collect(dut, words, edges):
    while True:
        await RisingEdge(dut.ck125)
        await ReadOnly()
        if dut.rst125_n.value == 1:
            words.append(dut.data_word.value.to_unsigned())
            edges.append(dut.edge_word.value.to_unsigned())


@cocotb.test()
async def replay(dut):
    """Every data bit that the lane's streams carry through deser8 and word_1to2 equals the bit sent."""
    sent, rows = read_case(Path(os.environ.get("REPLAY_CASE", CASE)))
    dut._log.info(f"replay: {len(rows)} ck1g edges and {len(sent)} sent bits")

    # clock deser8 in reset ahead of the lane's edges
    level = 1 - rows[0][0]
    dut.s.value = 0
    dut.ck1g.value = level
    dut.rst_n.value = 0
    dut.rst250_n.value = 0
    dut.rst125_n.value = 0
    for edge in range(RESET_EDGES):
        await Timer(HALF_PS, "ps")
        level = 1 - level
        dut.ck1g.value = level
    await Timer(LEAD_PS, "ps")
    dut.rst_n.value = 1
    await Timer(HALF_PS - LEAD_PS, "ps")

    # play the streams, each settled LEAD_PS ahead of the edge that samples it
    cocotb.start_soon(release_word_resets(dut))
    words, edge_words = [], []
    cocotb.start_soon(collect(dut, words, edge_words))
    for after, values in rows:
        level = 1 - level
        if after != level:
            raise AssertionError("ck1g in the case does not alternate with the replay clock")
        dut.s.value = sum(bit << stream for stream, bit in enumerate(values))
        await Timer(LEAD_PS, "ps")
        dut.ck1g.value = level
        await Timer(HALF_PS - LEAD_PS, "ps")

    # flush the pipeline with the streams held
    for edge in range(FLUSH_EDGES):
        await Timer(LEAD_PS, "ps")
        level = 1 - level
        dut.ck1g.value = level
        await Timer(HALF_PS - LEAD_PS, "ps")

    # compare the data words with the sent bits
    data = word_bits(words)
    edges = word_bits(edge_words)
    shift, compared, errors = align(sent, data)
    checked, wrong = edge_mismatches(data, edges, max(0, -shift), max(0, -shift) + compared)
    dut._log.info(f"replay: {len(words)} words; data bit j is sent bit j + {shift} "
                  f"(word offset {(-shift) % WORD}); {errors} errors in {compared} data bits; "
                  f"{wrong} of {checked} steady edges differ")
    assert errors == 0, f"{errors} of {compared} recovered data bits differ from the bits sent"
    assert wrong == 0, f"{wrong} of {checked} edge samples between equal data bits differ from them"


def run(rtl=None, build_dir=None, case=None):
    """Build replay_top with Icarus and run this module; rtl is the folder holding word_1to2.sv.
    Returns the count of failed tests."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    rtl = Path(rtl or os.environ.get("KERLA_RTL", ROOT / "rtl"))
    sources = [ROOT / "circuits" / "deser8.v", KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v",
               rtl / "word_1to2.sv", Path(__file__).with_name("replay_top.sv")]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise FileNotFoundError("missing " + ", ".join(missing))
    build_dir = Path(build_dir or ROOT / "build" / "logic" / "replay")
    if str(Path(__file__).parent) not in sys.path:
        sys.path.insert(0, str(Path(__file__).parent))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="replay_top", build_dir=build_dir, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    # the runner exits under pytest when a test fails, so the results file is read either way
    try:
        runner.test(hdl_toplevel="replay_top", test_module="replay", build_dir=build_dir, test_dir=build_dir,
                    extra_env={"REPLAY_CASE": str(case or CASE)}, results_xml=str(build_dir.resolve() / "results.xml"))
    except SystemExit:
        pass
    tests, failed = get_results(build_dir / "results.xml")
    if tests == 0:
        raise RuntimeError("the replay ran no test")
    return failed


if __name__ == "__main__":
    sys.exit(1 if run(sys.argv[1] if len(sys.argv) > 1 else None) else 0)
