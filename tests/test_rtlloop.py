# RTL loop coupling

import numpy as np
import pytest

from kerla import bitmap, loop, model, pi_decode, rtlloop


def lines(code, signs=None):
    return rtlloop.lines_of(code, signs)


# code recovery from the lines

def test_every_code_reads_back_from_its_lines():
    codes = [rtlloop.code_of(lines(code)) for code in range(64)]
    print("codes read back:", codes[:4], "...", codes[-4:])
    assert codes == list(range(64))


def test_every_state_of_a_walk_reads_as_one_of_its_two_codes():
    for start in range(64):
        for direction in (1, -1):
            end = (start + direction) % 64
            for steer, sign_i, sign_q in pi_decode.events(start, end)[1:]:
                code = rtlloop.code_of((rtlloop._pack(steer), sign_i, sign_q))
                assert code in (start, end)


def test_known_lines():
    # code 20: quadrant 1, cells 4 to 15 on Q, I negative
    assert rtlloop.code_of((0xFFF0, 1, 0)) == 20
    # code 33: quadrant 2, cell 0 on Q, both negative
    assert rtlloop.code_of((0x0001, 1, 1)) == 33
    # all on Q with Q positive is 16 whatever the empty I pair's sign; Q negative is 48
    assert rtlloop.code_of((0xFFFF, 0, 0)) == 16
    assert rtlloop.code_of((0xFFFF, 1, 0)) == 16
    assert rtlloop.code_of((0xFFFF, 0, 1)) == 48


@pytest.mark.parametrize("garbled", [(0x0005, 0, 0), (0x00F0, 0, 0), (0x0001, 1, 0), (0xFFF0, 0, 0), (0x10000, 0, 0)])
def test_garbled_lines_fail(garbled):
    with pytest.raises(ValueError):
        rtlloop.code_of(garbled)


def test_unwrap_follows_the_nearest_turn():
    assert rtlloop.unwrap(63, 0) == 64
    assert rtlloop.unwrap(64, 63) == 63
    assert rtlloop.unwrap(-1, 62) == -2
    assert rtlloop.unwrap(100, 36) == 100


# line monitor

def test_monitor_passes_every_walk_of_pi_decode():
    monitor = rtlloop.Monitor()
    cycle = 0
    for start in range(64):
        for steer, sign_i, sign_q in pi_decode.events(start, (start + 1) % 64):
            monitor.check(cycle, {"data": (rtlloop._pack(steer), sign_i, sign_q)})
            cycle += 1
    print("walk states checked:", cycle, "faults:", monitor.faults)
    assert monitor.faults == 0


def test_monitor_catches_two_lines_in_one_cycle():
    monitor = rtlloop.Monitor()
    monitor.check(0, {"data": lines(3)})
    monitor.check(1, {"data": lines(5)})
    print(monitor.messages)
    assert monitor.faults == 1 and "2 lines changed" in monitor.messages[0]


def test_monitor_catches_a_sign_on_a_carrying_pair():
    # code 5 to code 37 keeps the cells and flips both signs; one sign alone still fails
    assert rtlloop.step_faults(lines(5), (lines(5)[0], 1, 0)) == ["sign_i changed while the I pair carries a cell"]
    assert rtlloop.step_faults(lines(5), (lines(5)[0], 0, 1)) == ["sign_q changed while the Q pair carries a cell"]
    faults = rtlloop.step_faults(lines(5), lines(37))
    assert len(faults) == 3


def test_monitor_allows_a_sign_on_an_empty_pair():
    # at code 16 every cell is on Q, so the I sign may follow in its own cycle
    assert rtlloop.step_faults((0xFFFF, 0, 0), (0xFFFF, 1, 0)) == []
    assert rtlloop.step_faults((0x0000, 1, 0), (0x0000, 1, 1)) == []


def test_monitor_keeps_interpolators_apart():
    monitor = rtlloop.Monitor()
    monitor.check(0, {"data": lines(3), "edge": lines(19)})
    monitor.check(1, {"data": lines(4), "edge": lines(20)})
    assert monitor.faults == 0


# samples in deser8's order

def test_inverse_map_against_reassemble():
    rng = np.random.default_rng(4)
    loads = 5
    data = rng.integers(0, 2, (loads, 64))
    edges = rng.integers(0, 2, (loads, 64))
    packed = np.array([rtlloop.load_bits(d, e) for d, e in zip(data, edges)])
    streams = [packed[:, 8 * s:8 * s + 8].ravel() for s in range(16)]
    data_bits, edge_bits = bitmap.reassemble(streams)
    assert np.array_equal(data_bits, data.ravel())
    # reassemble drops the first load's first edge, which has no data bit ahead of it
    assert np.array_equal(edge_bits, edges.ravel()[1:])


def test_inverse_map_known_positions():
    data = np.zeros(64, dtype=int)
    edges = np.zeros(64, dtype=int)
    data[0] = 1     # 1 UI: q2 (D1) of slot 0, stream 8, first sample
    edges[63] = 1   # 63.5 UI: q3 (E1) of slot 31, demux output 3, stream 15, last sample
    word = rtlloop.load_word(data, edges)
    assert word == (1 << 64) | (1 << 127)
    data[:] = 0
    edges[:] = 0
    data[1] = 1     # 2 UI: q0 (D0) of slot 0, stream 0, first sample
    assert rtlloop.load_word(data, edges) == 1
    assert np.array_equal(rtlloop.word_bits(1 << 70)[68:72], [0, 0, 1, 0])


def test_garbled_loads_fail():
    with pytest.raises(ValueError):
        rtlloop.load_bits(np.zeros(63), np.zeros(64))
    with pytest.raises(ValueError):
        rtlloop.load_bits(np.full(64, 2), np.zeros(64))


# model lane per load

def test_source_samples_follow_the_code():
    blocks = model.synthetic()
    source = rtlloop.Source(blocks, 0.0, 0.0, 64, seed=2, pattern="prbs7")
    center = model.eye(blocks)["center_ui"]
    phases = np.array([source.relative_phase([0], np.full((1, 64), code))[0] for code in range(64)])
    best = int(np.argmin(np.abs((phases - center + 0.5) % 1.0 - 0.5)))

    # at the eye centre the data samples are the PRBS7 bits behind the front end's delay, and a
    # code 16 later samples the edges
    word, decision = source.word(10, (best, best), (best + 16, best + 16))
    data, edges = decision[:64], decision[64:]
    assert word == rtlloop.load_word(data, edges)
    first = source.lane.history + 640 + 1
    errors = [np.count_nonzero(data != source.bits[first - shift:first - shift + 64]) for shift in range(8)]
    print("code at the centre:", best, "data errors against each bit delay:", errors)
    assert min(errors) == 0 and sorted(errors)[1] > 10
    assert 0 < np.count_nonzero(edges != data) < 64

    # a code half a UI off the centre puts the data samples on the crossings
    data = source.sample(10, (best + 16, best + 16), (best + 32, best + 32))[:64]
    shift = int(np.argmin(errors))
    assert np.count_nonzero(data != source.bits[first - shift:first - shift + 64]) > 5


def test_edge_skew_moves_only_the_edge_samples():
    quarter_ps = model.PI_PERIOD_PS / 4
    plain = rtlloop.Source(model.synthetic(), 0.0, 0.0, 64, seed=2, pattern="prbs7")
    skewed = rtlloop.Source(model.synthetic(edge_skew_ps=quarter_ps), 0.0, 0.0, 64, seed=2, pattern="prbs7")
    late = rtlloop.Source(model.synthetic(edge_skew_ps=-quarter_ps), 0.0, 0.0, 64, seed=2, pattern="prbs7")

    # a skew of a quarter period puts the edge samples of code c where code c + 16 has them
    moved = skewed.sample(10, (5, 5), (5, 5))
    assert np.array_equal(moved, plain.sample(10, (5, 5), (21, 21)))
    back = late.sample(10, (5, 5), (21, 21))
    assert np.array_equal(back[:64], moved[:64])
    assert np.array_equal(back[64:], plain.sample(10, (5, 5), (5, 5))[64:])


def test_edge_threshold_moves_only_the_edge_samples():
    plain = rtlloop.Source(model.synthetic(), 0.0, 0.0, 64, seed=2, pattern="prbs7")
    raised = rtlloop.Source(model.synthetic(edge_offset_mv=1e3), 0.0, 0.0, 64, seed=2, pattern="prbs7")

    # an edge threshold above the whole swing leaves every edge sample low and no data sample moved
    ahead, moved = plain.sample(10, (5, 5), (21, 21)), raised.sample(10, (5, 5), (21, 21))
    print(f"edge samples high: {np.count_nonzero(ahead[64:])} at the data threshold, {np.count_nonzero(moved[64:])} "
          "above the swing")
    assert np.array_equal(moved[:64], ahead[:64])
    assert np.count_nonzero(ahead[64:]) > 0 and not moved[64:].any()


def test_source_stops_and_holds_identical_digits():
    blocks = model.synthetic()
    source = rtlloop.Source(blocks, 0.0, 0.0, 64, seed=2, pattern="prbs7", stop_load=20, runs=[(8, 72, 1)])
    first = source.lane.history + 8 * 64
    assert (source.bits[first:first + 72] == 1).all()
    decision = source.sample(30, (20, 20), (36, 36))
    assert np.ptp(decision) == 0


def test_clock_moves_by_the_code_step():
    source = rtlloop.Source(model.synthetic(), 0.0, 0.0, 16, seed=2)
    clock = rtlloop.Clock(source)
    first = clock.rise_fs(0, 10)
    second = clock.rise_fs(1, 11)
    print("ck250 period after one code step:", second - first, "fs")
    assert second - first == pytest.approx(4_001_953, abs=1)
    assert clock.rise_fs(2, 11) - second == 4_000_000
    assert clock.rise_fs(3, 10) - clock.rise_fs(2, 11) == pytest.approx(4_000_000 - 1953, abs=1)


def test_clock_keeps_the_bench_clocks_frame_at_any_offset():
    # a held code gives exactly 4 ns at +1000 ppm; a code step is the step of the bench clocks' frame
    source = rtlloop.Source(model.synthetic(), 1000.0, 0.0, 16, seed=2)
    clock = rtlloop.Clock(source)
    assert clock.rise_fs(1, 0) - clock.rise_fs(0, 0) == 4_000_000
    assert clock.rise_fs(2, 1) - clock.rise_fs(1, 0) == pytest.approx(4_001_953, abs=1)


def test_blocks_round_trip(tmp_path):
    blocks = model.synthetic(offset_mv=1.5)
    path = tmp_path / "blocks.json"
    rtlloop.blocks_to_json(blocks, path, "test")
    again = rtlloop.blocks_from_json(path)
    assert np.array_equal(again.step, blocks.step) and again.offset_mv == 1.5
    path.write_text('{"blocks": {"corner": "tt"}}')
    with pytest.raises(TypeError):
        rtlloop.blocks_from_json(path)


# compiled sampler

@pytest.mark.parametrize("asym_ui", [0.0, 0.1, -0.1])
def test_sampler_decides_at_the_model_level(asym_ui):
    blocks = rtlloop.blocks_from_json(rtlloop.ROOT / "tests" / "cases" / "logic" / "blocks_tt.json")
    source = rtlloop.Source(blocks, 200.0, asym_ui, 600, seed=3, pattern="prbs7")
    wave = source.lane.waveform
    sampler = source.sampler
    rows = np.random.default_rng(1).uniform(200, 30000, (1, 128)) * sampler.grid
    levels = wave(sampler.t_on + rows[0] * sampler.dt)

    # a sample's own threshold just under its level must decide 1 and just over it 0, whatever
    # the other samplers' threshold
    wrong = 0
    for index, level in enumerate(levels):
        own, other = ("threshold", "edge_threshold") if index < 64 else ("edge_threshold", "threshold")
        for threshold, expected in ((level - 1e-7, 1), (level + 1e-7, 0)):
            setattr(sampler, own, threshold)
            setattr(sampler, other, 2 * level - threshold)
            decisions, _ = sampler.decide([0.0], rows, [0.0] * 4)
            wrong += decisions[0, index] != expected
    print(f"asym {asym_ui:+.1f} UI: {wrong} of {2 * levels.size} decisions off the model level")
    assert wrong == 0


def test_sampler_places_codes_and_order():
    source = rtlloop.Source(model.synthetic(), 0.0, 0.1, 64, seed=2, pattern="prbs7")
    sampler = source.sampler
    rows = np.random.default_rng(4).uniform(300, 2000, (1, 128)) * sampler.grid
    phases = [1.0, 2.0, 3.0, 4.0]
    decisions, (text,) = sampler.decide([5.5], rows, phases)
    segment = np.repeat([0, 1, 0, 1], [16, 48, 16, 48]) + np.repeat([0, 2], 64)
    times = sampler.t_on + (5.5 + rows[0] + np.array(phases)[segment]) * sampler.dt
    assert np.array_equal(decisions[0], source.lane.waveform(times) > source.lane.threshold)
    assert text == "".join(str(bit) for bit in decisions[0][rtlloop.TEXT_MAP])


def test_sampler_refuses_what_it_cannot_do():
    source = rtlloop.Source(model.synthetic(), 0.0, 0.0, 64, seed=2, pattern="prbs7")
    far = 2 * source.lane.waveform.bits.size * source.sampler.grid
    with pytest.raises(ValueError):
        source.sampler.decide([far], np.zeros((1, 128)), [0.0] * 4)
    with pytest.raises(ValueError):
        source.sampler.decide([0.0], np.zeros((1, 128)), [0.0] * 4)
    with pytest.raises(ValueError):
        rtlloop.Source(model.synthetic(dt_ps=0.3), 0.0, 0.0, 64, seed=2, pattern="prbs7")


def test_loads_together_equal_loads_alone():
    source = rtlloop.Source(model.synthetic(), 150.0, 0.1, 64, seed=2, pattern="prbs7")
    other = rtlloop.Source(model.synthetic(), 150.0, 0.1, 64, seed=2, pattern="prbs7")
    together = source.samples(5, (3, 4, 6), (19, 20, 21))
    alone = np.array([other.sample(5, (3, 4), (19, 20)), other.sample(6, (4, 6), (20, 21))])
    assert np.array_equal(together, alone)
    assert source.texts(7, (6, 6), (22, 22)) == [format(other.word(7, (6, 6), (22, 22))[0], "0128b")]


# decode prediction

def test_next_lines_follow_the_decode_reference():
    for start in range(64):
        for target in range(64):
            lines = loop.Lines(start)
            state = lines.state
            lines.follow(target)
            packed = rtlloop._pack(state[0]), state[1], state[2]
            expected = rtlloop._pack(lines.state[0]), lines.state[1], lines.state[2]
            assert rtlloop.next_lines(packed, start, target) == expected


def test_next_lines_set_an_empty_sign_first():
    # code 15 to 16: the I pair empties as cell 15 moves, and its sign follows at the target
    assert rtlloop.next_lines(rtlloop.lines_of(15), 15, 16) == (0xFFFF, 0, 0)
    assert rtlloop.next_lines((0xFFFF, 0, 0), 16, 16) == rtlloop.lines_of(16) == (0xFFFF, 1, 0)
    # code 16 to 17: I is empty and its sign must be set before a cell returns to it
    assert rtlloop.next_lines((0xFFFF, 0, 0), 16, 17) == (0xFFFF, 1, 0)
    assert rtlloop.next_lines((0xFFFF, 1, 0), 16, 17) == rtlloop.lines_of(17)
    # at the target nothing moves
    assert rtlloop.next_lines(rtlloop.lines_of(40), 40, 40) == rtlloop.lines_of(40)


def test_loop_case_carries_a_written_mask_and_trim():
    case = rtlloop.loop_case("masked", "blocks.json", 200, 0.1, mask=0x0F0F, edge_trim=-2)
    assert (case["mask"], case["edge_trim"]) == (0x0F0F, -2)
    plain = rtlloop.loop_case("reset", "blocks.json", 200, 0.1)
    assert plain["mask"] is None and plain["edge_trim"] is None


# loop latency against the chip

def test_phase_step_moves_the_lines_as_deser8_and_the_logic_do(tmp_path):
    blocks = rtlloop.ROOT / "tests" / "cases" / "logic" / "blocks_tt.json"
    case = rtlloop.latency_case("phase_step", blocks)
    print("building the logic and stepping the model's phase by 0.25 UI at load", case["phase_step"][0], flush=True)
    build = rtlloop.build(tmp_path / "build")
    result = rtlloop.simulate([case], tmp_path, build, jobs=1)[0]
    assert "error" not in result, result.get("error")
    count, before = rtlloop.first_move(result)
    print(f"data lines moved at edges {before} up to deser8's load of the step, then {count} edges after it "
          f"(chip {rtlloop.LOAD_TO_LINES_CYCLES}); {result['state']}, integral {result['integral']}", flush=True)
    assert result["line_faults"] == 0 and result["unknown_cycles"] == 0 and result["integral"] == 0
    assert count == rtlloop.LOAD_TO_LINES_CYCLES


def test_source_phase_step_moves_the_samples_from_its_load():
    plain = rtlloop.Source(model.synthetic(), 0.0, 0.0, 64, seed=2, pattern="prbs7")
    stepped = rtlloop.Source(model.synthetic(), 0.0, 0.0, 64, seed=2, pattern="prbs7", phase_step=(12, 0.5))
    assert np.array_equal(stepped.sample(11, (5, 5), (21, 21)), plain.sample(11, (5, 5), (21, 21)))

    # half a UI later puts the data samples where the edge samples were
    moved = stepped.sample(12, (5, 5), (21, 21))
    assert not np.array_equal(moved, plain.sample(12, (5, 5), (21, 21)))
    codes = np.full((1, 64), 5)
    assert np.allclose(stepped.relative_phase([12], codes) - plain.relative_phase([12], codes), 0.5)
