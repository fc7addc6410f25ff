# Logic bench on Verilator and Icarus

import numpy as np
import pytest

from kerla import rtlloop

BLOCKS = rtlloop.ROOT / "tests" / "cases" / "logic" / "blocks_tt.json"
RUN_ONLY = ("cpu_s", "sim_cpu_s", "python_cpu_s")


def short_case():
    # a 512-word check window, lock, 100 loads of tracking and a lock from a forced start code
    case = rtlloop.loop_case("short_loop", BLOCKS, 150.0, 0.05, "post", bits=6400, seed=11, start_codes=(40,))
    return dict(case, frequency_window=512, frequency_tolerance=4, cycles=16384)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("simulators")
    found = {}
    for simulator in rtlloop.SIMULATORS:
        print(f"building and running the short loop on {simulator}", flush=True)
        build = rtlloop.build(folder / simulator / "build", simulator=simulator)
        found[simulator] = rtlloop.simulate([short_case()], folder / simulator, build, jobs=1)[0]
        if simulator == "verilator":
            single = dict(short_case(), single_steps=True)
            found["single"] = rtlloop.simulate([single], folder / "single", build, jobs=1)[0]
    return found


def test_short_loop_locks_and_moves(results):
    for simulator, result in results.items():
        if simulator == "single":
            continue
        assert "error" not in result, f"{simulator}: {result.get('error')}"
        codes = np.asarray(result["early_codes"])
        print(f"{simulator}: {result['cycles']} cycles, check count {result['frequency_count']}, "
              f"lock after {result['lock_cycles_after_check']}, restart lock {result['lock_cycles']}, "
              f"{np.unique(codes % 64).size} codes visited, {result['cpu_s']:.1f} CPU s")
        assert result["frequency_passed"] and result["lock_cycles_after_check"] is not None
        assert np.unique(codes % 64).size > 8
        assert result["line_faults"] == 0 and result["unknown_cycles"] == 0


def same_run(one, other):
    one, other = dict(one), dict(other)
    for key in RUN_ONLY:
        one.pop(key), other.pop(key)
    assert one["cycles"] == other["cycles"]
    apart = np.nonzero(np.asarray(one["early_codes"]) != np.asarray(other["early_codes"]))[0]
    assert apart.size == 0, f"codes part at cycle {apart[:1]}"
    assert sorted(one) == sorted(other)
    assert {key: value for key, value in one.items() if value != other[key]} == {}


def test_verilator_follows_icarus_cycle_for_cycle(results):
    same_run(results["verilator"], results["icarus"])


def test_two_cycles_a_wake_up_match_one(results):
    same_run(results["verilator"], results["single"])


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(ValueError):
        rtlloop.build(tmp_path, simulator="no_simulator")
    with pytest.raises(RuntimeError):
        rtlloop.simulator_of(tmp_path)
