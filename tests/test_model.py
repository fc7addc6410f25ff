# Model tests

import numpy as np
import pytest
from scipy.stats import norm

from kerla import model


def report(name, **figures):
    print(name, " ".join("%s=%.4g" % item for item in figures.items()))


def first_order(tau_ps, **options):
    return model.synthetic(rise_ps=1.0, tau_ps=tau_ps, dt_ps=0.1, **options)


# pattern sources

def test_prbs7_period_and_balance():
    bits = model.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    assert not np.array_equal(bits[:63], bits[1:64])


def test_prbs31_recurrence():
    bits = model.prbs(31, 5000, seed=12345)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert abs(bits.mean() - 0.5) < 0.03


def test_prbs_rejects_bad_input():
    with pytest.raises(ValueError):
        model.prbs(9, 10)
    with pytest.raises(ValueError):
        model.prbs(7, 10, seed=0)


# waveform

def test_edge_superposition_matches_pulse_sum():
    print("comparing edge and pulse forms on random bits")
    blocks = model.synthetic(tau_ps=30.0)
    rng = np.random.default_rng(4)
    bits = np.concatenate([np.zeros(40, dtype=np.int8), rng.integers(0, 2, 200).astype(np.int8)])
    times = (60 + rng.uniform(0, 150, 300)) * blocks.ui
    edge_form = model.waveform(blocks, bits, times)
    step = blocks.response
    pulse_form = -0.5 * step.final + sum(
        bits[n] * (step(times - n * blocks.ui) - step(times - (n + 1) * blocks.ui)) for n in range(bits.size))
    assert np.max(np.abs(edge_form - pulse_form)) < 1e-4


def test_asymmetry_delays_falling_crossing_exactly():
    blocks = model.synthetic(tau_ps=15.0)
    bits = np.array([0] * 40 + [1] * 30 + [0] * 40, dtype=np.int8)
    ui = blocks.ui
    times = np.arange(30 * 256, 100 * 256) * ui / 256
    for asym in (0.0, 0.1, 0.23):
        level = model.waveform(blocks, bits, times, asym_ui=asym)
        crossing = times[np.nonzero(np.diff(np.sign(level)))[0]]
        separation = (crossing[1] - crossing[0]) / ui - 30
        report("asymmetry", asym_ui=asym, separation_ui=separation)
        assert abs(separation - asym) < 2.0 / 256


def test_waveform_rejects_times_outside_sequence():
    blocks = model.synthetic()
    with pytest.raises(ValueError):
        model.waveform(blocks, np.zeros(20, dtype=np.int8), [30 * blocks.ui])


# eye

def test_eye_without_isi_is_open_and_centred():
    blocks = model.synthetic()
    result = model.eye(blocks)
    report("eye", **result)
    assert result["width_ui"] > 0.99
    assert abs(result["height_mv"] - 400.0) < 2.0
    center = (blocks.response.t50 / blocks.ui + 0.5) % 1.0
    assert abs(result["center_ui"] - center) < 0.005


def test_eye_asymmetry_narrows_and_moves_centre():
    blocks = model.synthetic()
    plain = model.eye(blocks)
    skewed = model.eye(blocks, 0.1)
    report("eye asym", width_ui=skewed["width_ui"], center_ui=skewed["center_ui"])
    assert 0.07 < plain["width_ui"] - skewed["width_ui"] < 0.1
    assert abs(skewed["center_ui"] - plain["center_ui"] - 0.05) < 0.005


def test_eye_isi_narrows_with_longer_tail():
    narrow = model.eye(first_order(40.0))
    wide = model.eye(first_order(20.0))
    report("eye isi", narrow_ui=narrow["width_ui"], wide_ui=wide["width_ui"])
    assert narrow["width_ui"] < wide["width_ui"] - 0.05
    assert narrow["height_mv"] < wide["height_mv"]


def test_eye_height_follows_limiter_rule():
    print("linear level below and above the limiter swing")
    below = model.eye(model.synthetic(amplitude_v=0.4, swing_v=0.4))
    above = model.eye(model.synthetic(amplitude_v=1.6, swing_v=0.4))
    report("limiter", below_mv=below["height_mv"], above_mv=above["height_mv"])
    assert abs(below["height_mv"] - 400.0) < 2.0
    assert abs(above["height_mv"] - 800.0) < 4.0
    assert abs(above["width_ui"] - below["width_ui"]) < 1e-6


def test_blocks_reject_garbled_input():
    good = model.synthetic()
    with pytest.raises(ValueError):
        model.Blocks("tt", good.ui, good.dt, good.step, 0.4, good.pi_phase_ps[:32], 2.0, 0.0)
    bad_step = good.step.copy()
    bad_step[10] = np.nan
    with pytest.raises(ValueError):
        model.Blocks("tt", good.ui, good.dt, bad_step, 0.4, good.pi_phase_ps, 2.0, 0.0)
    with pytest.raises(ValueError):
        model.Blocks("tt", good.ui, good.dt, [], 0.4, good.pi_phase_ps, 2.0, 0.0)
    with pytest.raises(ValueError):
        model.Blocks("tt", good.ui, 0.0, good.step, 0.4, good.pi_phase_ps, 2.0, 0.0)
    with pytest.raises(ValueError):
        model.Blocks("tt", good.ui, good.dt, good.step, 0.4, good.pi_phase_ps[::-1], 2.0, 0.0)


# pattern-dependent jitter

def test_crossing_times_first_order_known_answer():
    tau_ps = 40.0
    blocks = first_order(tau_ps)
    table = model.crossing_times(blocks)["rising"]
    report("pdj", isolated_ui=table[12], long_ui=table[0])

    # rising after one zero that followed ones, against rising after a long run of zeros
    decay = np.exp(-62.5 / tau_ps)
    expected = tau_ps * np.log(1 - decay) / 62.5
    assert abs((table[12] - table[0]) - expected) < 0.15 * abs(expected)

    # a causal channel sees no later bits, and the pattern index puts b[n-2] first
    assert np.allclose(table[0:4], table[0], atol=0.002)
    assert table[4] < table[0]
    assert table[12] < table[8] < table[0]


def test_crossing_times_falling_mirror_rising():
    result = model.crossing_times(first_order(40.0))
    inverted = 15 - np.arange(16)
    assert np.allclose(result["rising"], result["falling"][inverted], atol=0.01)


# statistical eye and margin

def test_statistical_eye_gaussian_known_answer():
    blocks = model.synthetic(aperture_ps=0.0)
    sigma = 0.015
    width = model.eye(blocks)["width_ui"]
    result = model.statistical_eye(blocks, rj_rms_ui=sigma)
    expected = width - 2 * sigma * norm.isf(1e-12 * 127 / 64)
    report("bathtub", opening_ui=result["opening_ui"], expected_ui=expected)
    assert abs(result["opening_ui"] - expected) < 0.004
    doubled = model.statistical_eye(blocks, rj_rms_ui=2 * sigma)["opening_ui"]
    assert abs((width - doubled) - 2 * (width - result["opening_ui"])) < 0.01


def test_bathtub_rises_away_from_centre():
    blocks = model.synthetic()
    center = model.statistical_eye(blocks)["center_ui"]
    rates = model.bathtub(blocks, center + np.array([0.0, 0.4, -0.4, 0.45]))
    report("bathtub", centre=rates[0], late=rates[1], early=rates[2])
    assert rates[0] < 1e-30
    assert 1e-13 < rates[1] < 1e-6 and 1e-13 < rates[2] < 1e-6
    assert 0.5 < rates[1] / rates[2] < 2.0
    assert rates[3] > 100 * rates[1]


def test_aperture_averages_the_latch_input():
    print("aperture as an averaging window: harmless on a clean step, costly with ISI")
    sigma = 0.015
    clean = {aperture: model.statistical_eye(model.synthetic(aperture_ps=aperture), rj_rms_ui=sigma)["opening_ui"]
             for aperture in (0.0, 30.0)}
    slow = {aperture: model.statistical_eye(model.synthetic(tau_ps=30.0, aperture_ps=aperture),
                                            rj_rms_ui=sigma)["opening_ui"]
            for aperture in (0.0, 30.0, 60.0)}
    report("aperture", clean_0=clean[0.0], clean_30=clean[30.0], slow_0=slow[0.0], slow_30=slow[30.0],
           slow_60=slow[60.0])
    assert abs(clean[0.0] - clean[30.0]) < 0.01
    assert slow[0.0] - slow[30.0] > 0.002
    assert slow[30.0] - slow[60.0] > 0.02


def test_sampled_step_is_a_centred_average():
    print("a 16 ps window turns an ideal step into a 16 ps ramp centred on it")
    dt = 1e-12
    step = np.where(np.arange(400) >= 200, 1.0, 0.0)
    blocks = model.Blocks(corner="tt", ui=model.UI, dt=dt, step=step, swing_v=0.4,
                          pi_phase_ps=model.synthetic_pi(), aperture_ps=16.0, offset_mv=0.0)
    sampled = blocks.sampled().step
    assert sampled[191] == pytest.approx(0.0) and sampled[208] == pytest.approx(1.0)
    assert sampled[200] == pytest.approx(0.5, abs=1 / 16)
    assert blocks.sampled().aperture_ps == 0.0
    assert blocks.step[199] == 0.0


def test_margin_subtracts_wander_and_takes_worse_offset():
    print("offset of each sign on a skewed eye")
    positive = model.synthetic(tau_ps=30.0, offset_mv=30.0)
    negative = model.synthetic(tau_ps=30.0, offset_mv=-30.0)
    plus = model.statistical_eye(positive, 0.1, threshold_mv=30.0)["opening_ui"]
    minus = model.statistical_eye(positive, 0.1, threshold_mv=-30.0)["opening_ui"]
    assert abs(plus - minus) > 1e-3
    for blocks in (positive, negative):
        assert abs(model.margin(blocks, 0.0, asym_ui=0.1) - min(plus, minus)) < 1e-9
    clean = model.margin(model.synthetic(tau_ps=30.0), 0.0, asym_ui=0.1)
    assert clean > max(plus, minus)
    assert abs(model.margin(positive, 0.0) - model.margin(positive, 0.07) - 0.07) < 1e-12


def test_margin_rejects_bad_wander():
    blocks = model.synthetic()
    with pytest.raises(ValueError):
        model.margin(blocks, -0.1)
    with pytest.raises(ValueError):
        model.margin(blocks, float("nan"))
    with pytest.raises(ValueError):
        model.statistical_eye(blocks, rj_rms_ui=0.0)


# interpolator curves

def test_pi_curves_and_inl():
    linear = model.synthetic_pi("linear", 10.0)
    arctangent = model.synthetic_pi("atan")
    assert model.pi_inl_ps(linear) < 1e-9
    inl = model.pi_inl_ps(arctangent)
    report("pi", atan_inl_ps=inl)
    assert abs(inl / 62.5 - 0.045) < 0.002
    assert np.all(np.diff(arctangent) > 0)
    with pytest.raises(ValueError):
        model.synthetic_pi("cubic")
