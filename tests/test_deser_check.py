# Post script of the deser bench

import numpy as np
import pytest

from kerla import deser_check
from kerla.deser_streams import STREAMS, stream_bits
from rawfile import write_raw

UI = 500e-12
VDD = 1.2
LAG = 300e-12
LOAD_SHIFT = 3


def square(t, edges, first=0.0, rise=10e-12):
    """A 0 / VDD wave that toggles at each time in edges, with linear edges."""
    wave = np.full(t.size, first)
    level = first
    for at in edges:
        target = VDD - level
        ramp = np.clip((t - at) / rise + 0.5, 0, 1)
        wave = np.where(t >= at - rise / 2, level + (target - level) * ramp, wave)
        level = target
    return wave


def bit_wave(t, bits, start, period=UI, rise=10e-12):
    """bits[j] from start + j period, each change a linear ramp centred on the bit boundary."""
    bits = np.asarray(bits, dtype=int)
    wave = np.full(t.size, VDD * bits[0])
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            ramp = np.clip((t - (start + j * period)) / rise + 0.5, 0, 1)
            wave = np.where(t >= start + j * period - rise / 2, VDD * (bits[j - 1] + (bits[j] - bits[j - 1]) * ramp), wave)
    return wave


def synthetic(folder, rise_delay=50e-12, fall_delay=40e-12, flip=None, swap=None, lane_delay=LAG):
    """A raw file as the bench writes it: ck1g toggling every UI from 0, streams changing LAG after
    ck1g edges from 1 ns, ck250 rising every 4 ns, and each load holding eight stream bits in order."""
    sent = stream_bits()
    t = np.arange(0, 27e-9, 4e-12)
    ck1g_edges = np.arange(1, 56) * UI
    vectors = {"ck1g": square(t, ck1g_edges)}
    vectors["xdut.ckr0"] = square(t, ck1g_edges + rise_delay)
    vectors["xdut.ckf0"] = square(t, ck1g_edges + fall_delay, first=VDD)
    vectors["rst_n"] = square(t, [2.1e-9])
    vectors["lane_ns"] = np.full(t.size, lane_delay * 1e9)
    for stream in range(STREAMS):
        vectors[f"s{stream}"] = bit_wave(t, sent[stream], 1e-9 + LAG - UI)
    loads = np.arange(1, 7) * 4e-9 + 0.2e-9
    vectors["ck250"] = square(t, np.sort(np.concatenate([loads, loads + 2e-9])))
    words = np.zeros((loads.size, 128), dtype=int)
    for load in range(loads.size):
        for stream in range(STREAMS):
            words[load, 8 * stream:8 * stream + 8] = sent[stream][8 * load + LOAD_SHIFT:8 * load + LOAD_SHIFT + 8]
    if flip is not None:
        words[flip] ^= 1
    if swap is not None:
        words[:, list(swap)] = words[:, list(swap[::-1])]
    for output in range(128):
        edges = [at + 150e-12 for load, at in enumerate(loads)
                 if words[load, output] != (words[load - 1, output] if load else 0)]
        vectors[f"w{output}"] = square(t, edges)
    write_raw(folder / deser_check.RAW_FILE, t, vectors)
    return folder


def test_known_run(tmp_path, capsys):
    found = deser_check.run(synthetic(tmp_path), "tt")
    out = capsys.readouterr().out
    assert found["errors"] == 0
    assert found["bits"] == 5 * 128
    # rising rank: 250 ps from the last change, 250 ps to the next; falling: 240 and 260
    assert found["setup"] == pytest.approx(240e-12 - 114.9e-12, abs=2e-12)
    assert found["hold"] == pytest.approx(250e-12 + 31.8e-12, abs=2e-12)
    assert found["delay"] == pytest.approx(LAG, abs=2e-12)
    assert found["mismatch"] == pytest.approx(0, abs=2e-12)
    assert "bit_errors = 0" in out and "setup_slack_ps = " in out
    assert "lane_ck1g_to_data_ps = 300.0" in out


def test_delay_mismatch_against_lane(tmp_path, capsys):
    found = deser_check.run(synthetic(tmp_path, lane_delay=LAG + 12e-12), "tt")
    assert found["lane_delay"] == pytest.approx(LAG + 12e-12, abs=1e-15)
    assert found["mismatch"] == pytest.approx(12e-12, abs=2e-12)
    assert "ck1g_delay_mismatch_ps = 1" in capsys.readouterr().out


def test_worst_rank_in_both_orders(tmp_path):
    found = deser_check.run(synthetic(tmp_path, rise_delay=40e-12, fall_delay=50e-12), "ss")
    assert found["setup"] == pytest.approx(240e-12 - 188.3e-12, abs=2e-12)
    assert found["hold"] == pytest.approx(250e-12 + 46.5e-12, abs=2e-12)


def test_flipped_bit_counts(tmp_path):
    found = deser_check.run(synthetic(tmp_path, flip=(4, 37)), "tt")
    assert found["errors"] == 1


def test_swapped_outputs_count(tmp_path):
    found = deser_check.run(synthetic(tmp_path, swap=(8, 9)), "tt")
    assert found["errors"] > 0


def test_slack_picks_worst_in_both_orders():
    t = np.arange(0, 6e-9, 1e-12)
    early = square(t, [1.0e-9, 3.0e-9])
    late = square(t, [1.1e-9, 3.1e-9])
    data = {"a": square(t, [0.8e-9, 2.0e-9, 4.0e-9]), "b": square(t, [0.6e-9, 2.0e-9, 4.0e-9])}
    setup, setup_at, hold, hold_at = deser_check.slack(t, {"x": early, "y": late}, data, 0.6, 0, 0, 0, 5e-9)
    assert setup == pytest.approx(0.2e-9, abs=2e-12) and setup_at.startswith("a at x")
    assert hold == pytest.approx(0.9e-9, abs=2e-12) and hold_at.startswith("a at y")
    setup, _, hold, _ = deser_check.slack(t, {"y": late, "x": early}, dict(reversed(data.items())), 0.6, 0, 0, 0, 5e-9)
    assert setup == pytest.approx(0.2e-9, abs=2e-12) and hold == pytest.approx(0.9e-9, abs=2e-12)


def test_slack_subtracts_constraints():
    t = np.arange(0, 6e-9, 1e-12)
    clock = square(t, [1.0e-9, 3.0e-9])
    data = {"a": square(t, [0.8e-9, 2.0e-9])}
    setup, _, hold, _ = deser_check.slack(t, {"x": clock}, data, 0.6, 50e-12, -20e-12, 0, 5e-9)
    assert setup == pytest.approx(150e-12, abs=2e-12)
    assert hold == pytest.approx(1020e-12, abs=2e-12)


@pytest.mark.parametrize("rises", [6, 7])
def test_bit_time_ignores_duty_cycle(rises):
    # 482 ps high and 518 ps low, with an odd and an even number of half periods after the start
    t = np.arange(0, 10e-9, 1e-12)
    edges = np.sort(np.concatenate([np.arange(rises) * 1e-9 + 0.5e-9, np.arange(rises) * 1e-9 + 0.982e-9]))
    clock = square(t, edges[edges < 9.9e-9])
    assert deser_check.bit_time(t, clock, 0.6, 0.2e-9) == pytest.approx(500e-12, abs=1e-12)
    assert deser_check.bit_time(t, clock, 0.6, 0.7e-9) == pytest.approx(500e-12, abs=1e-12)


def test_bit_time_doubled_period_and_missing_clock():
    t = np.arange(0, 10e-9, 1e-12)
    slow = square(t, np.arange(1, 9) * 1e-9)
    assert deser_check.bit_time(t, slow, 0.6, 0) == pytest.approx(1e-9, abs=1e-12)
    with pytest.raises(deser_check.DeserError):
        deser_check.bit_time(t, np.zeros(t.size), 0.6, 0)
    with pytest.raises(deser_check.DeserError):
        deser_check.bit_time(t, slow, 0.6, 7.5e-9)


def test_recovered_order():
    words = np.zeros((2, 128), dtype=np.uint8)
    words[0, 8 * 3 + 7] = 1
    words[1, 8 * 3 + 0] = 1
    stream = deser_check.recovered_streams(words)[3]
    assert list(stream) == [0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0]


def test_unmatched_streams_fail():
    sent = stream_bits()
    with pytest.raises(deser_check.DeserError):
        deser_check.compare(sent, 1 - sent[:, :40])


def test_missing_vector_fails(tmp_path):
    folder = synthetic(tmp_path)
    text = (folder / deser_check.RAW_FILE).read_text().replace("v(w17)", "v(w17x)")
    (folder / deser_check.RAW_FILE).write_text(text)
    with pytest.raises(deser_check.DeserError):
        deser_check.run(folder, "tt")


def test_missing_file_and_process_fail(tmp_path):
    with pytest.raises(deser_check.StressError):
        deser_check.run(tmp_path, "tt")
    with pytest.raises(deser_check.DeserError):
        deser_check.run(synthetic(tmp_path), "typical")


def test_main_reports_failure(tmp_path):
    assert deser_check.main([str(tmp_path)]) == 1
