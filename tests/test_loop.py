# Loop tests

import dataclasses

import numpy as np
import pytest

from kerla import loop, model

QUICK = dict(frequency_words=2500)


def report(name, **figures):
    print(name, " ".join("%s=%.4g" % item for item in figures.items()))


def vote_at(blocks, phase_ui, detector="post", asym_ui=0.0, words=4):
    """Vote sum with the data samples forced to one phase in the eye frame."""
    lane = loop.Lane(blocks, 0.0, asym_ui, words + 2, seed=5, pattern="prbs7")
    phases = np.array([lane.relative_phase(0, code)[0] for code in range(model.CODES)])
    code = int(np.argmin(np.abs((phases - phase_ui + 0.5) % 1.0 - 0.5)))
    mask = np.ones(16, dtype=bool)
    data_history = np.zeros(5, dtype=np.int8)
    edge_history = np.zeros(3, dtype=np.int8)
    total = 0
    for word in range(words):
        data, edges = lane.sample(word, code)
        if word:
            total += loop.word_vote(np.concatenate([data_history, data]),
                                    np.concatenate([edge_history, edges[:-3]]), detector, mask)
        data_history, edge_history = data[-5:], edges[-3:]
    return total


# detector signs

def test_early_samples_vote_later():
    blocks = model.synthetic()
    center = model.eye(blocks)["center_ui"]
    for detector in ("post", "plain"):
        early = vote_at(blocks, center - 0.15, detector)
        late = vote_at(blocks, center + 0.15, detector)
        report(detector, early=early, late=late)
        assert early > 20
        assert late < -20


def test_later_code_samples_later():
    lane = loop.Lane(model.synthetic(), 0.0, 0.0, 4, seed=1)
    first = lane.relative_phase(0, 10)[0]
    assert abs(lane.relative_phase(0, 11)[0] - first - 1 / 32) < 1e-9
    assert abs(lane.relative_phase(0, 10 + model.CODES)[0] - first - 2.0) < 1e-9


def test_post_detector_ignores_falling_edges_and_masked_patterns():
    data = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0, 0, 1, 1], dtype=np.int8)
    early = data[2:-3].copy()
    everything = np.ones(16, dtype=bool)
    plain = loop.word_vote(data, early, "plain", everything)
    post = loop.word_vote(data, early, "post", everything)
    rising = np.count_nonzero((data[2:-3] == 0) & (data[3:-2] == 1))
    falling = np.count_nonzero((data[2:-3] == 1) & (data[3:-2] == 0))
    assert post == rising and plain == rising + falling
    assert loop.word_vote(data, early, "post", np.zeros(16, dtype=bool)) == 0
    with pytest.raises(ValueError):
        loop.word_vote(data, early, "hogge", everything)


def test_default_mask_drops_patterns_beyond_limit():
    blocks = model.synthetic(rise_ps=1.0, tau_ps=70.0, dt_ps=0.1)
    rising = model.crossing_times(blocks)["rising"]
    mask = loop.default_mask(blocks)
    report("mask", enabled=mask.sum(), worst_ui=np.nanmax(np.abs(rising)))
    assert np.array_equal(mask, np.nan_to_num(np.abs(rising), nan=1.0) <= 0.25)
    assert 0 < mask.sum() < 16
    assert loop.default_mask(model.synthetic()).all()


# frequency offset

@pytest.mark.parametrize("ppm", [200, -200])
def test_frequency_offset_is_tracked_with_the_code(ppm):
    result = loop.run(model.synthetic(), ppm, 0.0, 20000, 2, **QUICK)
    codes = np.unwrap(result["codes"][-150:].astype(float), period=model.CODES)
    rate = (codes[-1] - codes[0]) / (codes.size - 1)
    expected = ppm * 1e-6 * 128 * 32
    report("tracking", ppm=ppm, codes_per_word=rate, integral_ppm=result["integral_ppm"])
    assert abs(rate - expected) < 0.08
    assert abs(result["integral_ppm"] - ppm) < 15
    assert result["phase_offset_ui"] < 0.03


# lock point and wander

def test_post_detector_locks_on_rising_crossings():
    blocks = model.synthetic(tau_ps=20.0)
    asym = 0.1
    crossings = model.crossing_times(blocks, asym)
    post = loop.run(blocks, 200, asym, 20000, 3, detector="post", **QUICK)
    plain = loop.run(blocks, 200, asym, 20000, 3, detector="plain", **QUICK)
    rising = (crossings["rising_mean_ui"] + 0.5) % 1.0
    falling = (crossings["falling_mean_ui"] + 0.5) % 1.0
    report("lock point", post=post["phase_mean_ui"], plain=plain["phase_mean_ui"], rising=rising, falling=falling)
    assert abs((post["phase_mean_ui"] - rising + 0.5) % 1.0 - 0.5) < 0.015
    assert abs(post["phase_offset_ui"] - asym / 2) < 0.02
    assert plain["phase_offset_ui"] < 0.03


def test_interpolator_inl_adds_to_wander():
    inl_ui = model.pi_inl_ps(model.synthetic_pi("atan")) / 62.5
    wander = {}
    for curve in ("linear", "atan"):
        blocks = model.synthetic(pi=curve)
        wander[curve] = loop.run(blocks, 200, 0.0, 30000, 4, **QUICK)["wander_pp_ui"]
    growth = wander["atan"] - wander["linear"]
    report("inl", linear_ui=wander["linear"], atan_ui=wander["atan"], inl_ui=inl_ui)
    assert 0.04 < wander["linear"] < 0.08
    assert 0.7 * inl_ui < growth < 1.3 * inl_ui


def test_edge_trim_moves_the_data_samples():
    blocks = model.synthetic()
    base = loop.run(blocks, 200, 0.0, 20000, 8, **QUICK)["phase_mean_ui"]
    trimmed = loop.run(blocks, 200, 0.0, 20000, 8, edge_trim=-3, **QUICK)["phase_mean_ui"]
    report("trim", base=base, trimmed=trimmed)
    assert abs((trimmed - base + 0.5) % 1.0 - 0.5 - 3 / 32) < 0.01


@pytest.mark.parametrize("skew_ps", [4.0, -2.5])
def test_edge_skew_moves_the_data_samples_the_other_way(skew_ps):
    base = loop.run(model.synthetic(), 200, 0.0, 20000, 8, **QUICK)["phase_mean_ui"]
    skewed = loop.run(model.synthetic(edge_skew_ps=skew_ps), 200, 0.0, 20000, 8, **QUICK)["phase_mean_ui"]
    moved = (skewed - base + 0.5) % 1.0 - 0.5
    report("skew", base=base, skewed=skewed, moved_ui=moved)
    assert abs(moved + skew_ps / 62.5) < 0.01


def test_edge_threshold_barely_moves_the_lock():
    base = loop.run(model.synthetic(), 200, 0.0, 20000, 8, **QUICK)["phase_mean_ui"]
    raised = loop.run(model.synthetic(edge_offset_mv=5.0), 200, 0.0, 20000, 8, **QUICK)["phase_mean_ui"]
    moved = (raised - base + 0.5) % 1.0 - 0.5
    report("edge threshold 5 mV", base=base, raised=raised, moved_ui=moved)
    assert abs(moved) < 0.01


def test_run_reports_requested_bits():
    result = loop.run(model.synthetic(), 0, 0.0, 1000, 1, frequency_words=200)
    assert result["wander_bits"] == 1000
    assert 0 <= result["data_code"] < 64
    assert result["codes"].max() < 64 and result["codes"].min() >= 0


def test_run_rejects_bad_arguments():
    blocks = model.synthetic()
    with pytest.raises(ValueError):
        loop.run(blocks, 0, 0.0, 1000, 1, detector="hogge", frequency_words=10)
    with pytest.raises(ValueError):
        loop.run(blocks, 0, 0.0, 1000, 1, pattern="prbs15", frequency_words=10)
    with pytest.raises(ValueError):
        loop.run(blocks, 0, 0.0, 10, 1)
    with pytest.raises(ValueError):
        loop.run(blocks, 0, 0.0, 1000, 1, mask=np.ones(8, dtype=bool), frequency_words=10)
    with pytest.raises(ValueError):
        loop.run(blocks, 0, 0.0, 1000, 1, mask=np.ones(16), frequency_words=10)


# lock time

def test_lock_from_half_ui_away_takes_sixteen_words_longer():
    for ppm in (0, 200):
        locked, words = loop.lock_words(model.synthetic(), ppm, 0.1, 6, start_codes=[0, 16, -16],
                                        relative=True, **QUICK)
        report("lock", ppm=ppm, locked=words[0], plus16=words[1], minus16=words[2])
        assert words[0] >= loop.LOCK_WINDOW_WORDS
        assert words[1] - words[0] >= 16
        assert words[2] - words[0] >= 16


def test_lock_time_is_worst_start_code():
    blocks = model.synthetic()
    _, words = loop.lock_words(blocks, 0, 0.0, 7, frequency_words=300)
    worst = loop.lock_time_us(blocks, 0, 0.0, 7, frequency_words=300)
    report("lock time", worst_us=worst, best_words=words.min())
    assert worst == pytest.approx(words.max() * 8e-3)
    assert words.max() > words.min()


# logic behaviour mirrored from the RTL

class SteppedLane:
    """Loads with no data change up to the step, then rising edges whose edge samples all side
    with the earlier bit, whatever the code."""

    def __init__(self, step_load):
        self.step_load = step_load

    def sample_load(self, load, code, previous=None):
        if load < self.step_load:
            return np.zeros(64, dtype=np.int8), np.zeros(64, dtype=np.int8)
        data = np.tile(np.array([0, 1], dtype=np.int8), 32)
        return data, data.copy()


def test_reference_loop_moves_the_lines_four_edges_after_deser8s_load():
    step_load = 20
    stepped = loop.Loop(SteppedLane(step_load), "post", np.ones(16, dtype=bool))
    states = [stepped.lines.state]
    for _ in range(step_load + 12):
        stepped.step_load()
        states.append(stepped.lines.state)

    # the lines after update k are those of ck250 edge k + 1; deser8 loads load n at edge n + 1
    moved = [edge for edge in range(1, len(states)) if states[edge] != states[edge - 1]]
    report("latency", first_move_edge=moved[0], deser8_load_edge=step_load + 1)
    assert moved[0] - (step_load + 1) == loop.LATENCY_LOADS == 4


def test_first_samples_of_a_load_keep_the_previous_code():
    lane = loop.Lane(model.synthetic(), 0.0, 0.0, 8, seed=1)
    both = lane.load_phase(3, 11, previous=10)
    assert np.array_equal(both[:loop.LAG_BITS], lane.load_phase(3, 10)[:loop.LAG_BITS])
    assert np.array_equal(both[loop.LAG_BITS:], lane.load_phase(3, 11)[loop.LAG_BITS:])


def test_frequency_check_fails_where_the_loop_cannot_follow():
    blocks = model.synthetic()
    for ppm, expected in ((200, True), (-200, True), (1000, False), (5000, False)):
        lane = loop.Lane(blocks, ppm, 0.0, 2600, 3)
        checked, _, passed, read_ppm = loop._frequency_check(lane, "post", np.ones(16, dtype=bool), 2500)
        report("frequency check", ppm=ppm, read_ppm=read_ppm, passed=passed, limit=checked.limit_seen)
        assert passed == expected
        if expected:
            assert not checked.limit_seen
            assert abs(read_ppm - ppm) < 20


def test_start_code_walk_moves_one_line_a_load():
    lane = loop.Lane(model.synthetic(), 0.0, 0.0, 100, 4)
    walker = loop.Loop(lane, "post", np.ones(16, dtype=bool))
    walker.place(5)
    walker.walk(37)
    walker.gain = 0.0
    states, codes = [walker.lines.state], [walker.lines.code]
    for _ in range(48):
        walker.step_load()
        states.append(walker.lines.state)
        codes.append(walker.lines.code)
    changes = [sum(a != b for a, b in zip([*s[0], s[1], s[2]], [*t[0], t[1], t[2]])) for s, t in zip(states, states[1:])]
    report("walk", loads=len(codes) - 1, first=codes[0], last=codes[-1])
    assert codes[-1] - codes[0] == 32
    assert max(changes) == 1
    assert max(abs(b - a) for a, b in zip(codes, codes[1:])) == 1


def test_no_lock_without_enabled_decisions():
    blocks = model.synthetic()
    lane = loop.Lane(blocks, 0.0, 0.0, 400, 5)
    silent = loop.Loop(lane, "post", np.zeros(16, dtype=bool))
    words, _ = silent.acquire(limit=3 * loop.LOCK_WINDOW_WORDS)
    assert words is None


# review cases for the mask and the interpolator's largest step

def test_default_mask_locks_in_the_gap_between_clusters():
    # the model note's step, whose rising crossings split by the two bits ahead of the edge
    blocks = model.synthetic(rise_ps=25, tau_ps=60, delay_ps=450)
    def clusters(asym_ui):
        rising = model.crossing_times(blocks, asym_ui)["rising"]
        return np.sort([np.mean(rising[4 * group:4 * group + 4]) for group in range(4)])

    flat = clusters(0.0)
    report("clusters", first=flat[0], second=flat[1], third=flat[2], fourth=flat[3])
    assert np.allclose(flat, [-0.19, -0.08, 0.09, 0.18], atol=0.02)
    assert loop.default_mask(blocks).all()
    asym = 0.1
    crossings = model.crossing_times(blocks, asym)
    middle = clusters(asym)[1:3]

    # the default loop settles between the middle clusters and wanders more than one cluster's
    one = np.zeros(16, dtype=bool)
    one[4:8] = True
    default = loop.run(blocks, 200, asym, 40000, 11, **QUICK)
    plain = loop.run(blocks, 200, asym, 40000, 11, detector="plain", **QUICK)
    single = loop.run(blocks, 200, asym, 40000, 11, mask=one, edge_trim=-3, **QUICK)
    base = (crossings["rising_mean_ui"] + 0.5) % 1.0
    lock_point = (default["phase_mean_ui"] - base + 0.5) % 1.0 - 0.5
    report("gap", lock_point=lock_point, default=default["wander_pp_ui"], plain=plain["wander_pp_ui"],
           single=single["wander_pp_ui"], single_offset=single["phase_offset_ui"])
    assert middle[0] + 0.02 < lock_point < middle[1] - 0.02
    assert default["wander_pp_ui"] > plain["wander_pp_ui"] + 0.04
    assert default["wander_pp_ui"] > single["wander_pp_ui"] + 0.04
    assert single["wander_pp_ui"] < 0.1
    assert single["phase_offset_ui"] < 0.03


def test_largest_interpolator_step_adds_to_wander():
    ideal = model.synthetic()
    steps = np.full(model.CODES, (model.PI_PERIOD_PS - 4.9) / (model.CODES - 1))
    steps[40] = 4.9
    stepped = dataclasses.replace(ideal, pi_phase_ps=np.concatenate([[0.0], np.cumsum(steps[:-1])]))

    # one peak-to-peak figure moves with the jitter, so the excess is averaged over three seeds
    excess = []
    for seed in (4, 5, 6):
        flat = loop.run(ideal, 200, 0.0, 60000, seed, **QUICK)["wander_pp_ui"]
        worst = loop.run(stepped, 200, 0.0, 60000, seed, **QUICK)["wander_pp_ui"]
        excess.append(worst - flat)
    report("largest step", excess_ui=np.mean(excess), spread_ui=np.ptp(excess))
    assert abs(np.mean(excess) - (4.9 - 125 / 64) / 62.5) < 0.006


# gears and lock that stays judged

def test_gain_steps_down_one_passing_block_at_a_time():
    lane = loop.Lane(model.synthetic(), 0.0, 0.0, 8, 3)
    judged = loop.Loop(lane, "post", np.ones(16, dtype=bool))
    judged.enter_phase_lock()
    steps = []
    for passed in (True, False, True, True, True, False, True):
        judged.judge_block(passed)
        steps.append((judged.gain, judged.locked))
    report("gears", losses=judged.lock_losses)
    assert steps == [(0.25, False), (1.0, False), (0.25, False), (1 / 16, True), (1 / 16, True), (1.0, False),
                     (0.25, False)]
    assert judged.lock_losses == 1


def test_locked_blocks_ignore_slewing_but_not_slips():
    word = dict(vote=0, active=True, slip=False, slew=False)
    block = [word] * loop.LOCK_WINDOW_WORDS
    slewing = block[:-1] + [dict(word, slew=True)]
    slipped = block[:-1] + [dict(word, slip=True)]
    assert loop._block_locks(block) and loop._block_locks(block, slew=False)
    assert not loop._block_locks(slewing) and loop._block_locks(slewing, slew=False)
    assert not loop._block_locks(slipped, slew=False)


def test_locked_blocks_allow_half_as_much_imbalance_again():
    word = dict(vote=0, active=True, slip=False, slew=False)
    leaning = [dict(word, vote=2)] * 20 + [word] * (loop.LOCK_WINDOW_WORDS - 20)
    assert loop.LOCKED_BALANCE_VOTES == 48
    assert not loop._block_locks(leaning, slew=False)
    assert loop._block_locks(leaning, slew=False, balance=loop.LOCKED_BALANCE_VOTES)
    assert not loop._block_locks([dict(word, vote=2)] * loop.LOCK_WINDOW_WORDS, slew=False,
                                 balance=loop.LOCKED_BALANCE_VOTES)


@pytest.mark.parametrize("ppm", [200, -200])
def test_tracking_keeps_lock_at_the_offset(ppm):
    result = loop.run(model.synthetic(), ppm, 0.1, 200_000, 7, **QUICK)
    report("tracking", ppm=ppm, lock_words=result["lock_words"], losses=result["lock_losses"])
    assert result["lock_losses"] == 0
    assert result["lock_words"] >= 2 * loop.LOCK_WINDOW_WORDS
