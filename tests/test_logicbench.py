# Logic bench judges

import numpy as np

from kerla import logicbench, model, rtlloop

CLEAN = dict(line_faults=0, bad_codes=0, unknown_cycles=0, monitor=[])


def test_dr5_needs_sixteen_more_updates_from_sixteen_codes_away():
    case = dict(judge="dr5")
    assert logicbench.judge(case, dict(CLEAN, lock_cycles=[64, 90, 66, 84])) == []
    assert logicbench.judge(case, dict(CLEAN, lock_cycles=[64, 78, 60, 90]))
    # the worst of each pair is taken, whichever comes first
    assert logicbench.judge(case, dict(CLEAN, lock_cycles=[70, 90, 64, 84]))
    assert logicbench.judge(case, dict(CLEAN, lock_cycles=[64, None, 64, 90]))
    assert logicbench.judge(case, dict(CLEAN, lock_cycles=[64, 90]))


def test_nominal_count_within_one():
    case = dict(judge="check_nominal")
    passed = dict(CLEAN, frequency_passed=True, frequency_failed=False)
    assert logicbench.judge(case, dict(passed, frequency_count=81921)) == []
    assert logicbench.judge(case, dict(passed, frequency_count=81919)) == []
    assert logicbench.judge(case, dict(passed, frequency_count=81922))
    assert logicbench.judge(case, dict(passed, frequency_count=81918))
    assert logicbench.judge(case, dict(CLEAN, frequency_count=81920))


def test_failed_check_must_be_flagged_and_never_lock():
    case = dict(judge="check_fail")
    assert logicbench.judge(case, dict(CLEAN, frequency_failed=True, frequency_passed=False)) == []
    assert logicbench.judge(case, dict(CLEAN, frequency_failed=True, frequency_passed=False, ever_locked=True))
    assert logicbench.judge(case, dict(CLEAN, frequency_failed=False, frequency_passed=True))


def test_line_faults_and_crashes_fail_every_case():
    case = dict(judge="no_edges")
    assert logicbench.judge(case, dict(CLEAN, signal_timeout=True)) == []
    assert logicbench.judge(case, dict(CLEAN, signal_timeout=True, line_faults=1, monitor=["2 lines"]))
    assert logicbench.judge(case, dict(CLEAN, signal_timeout=True, unknown_cycles=3))
    assert logicbench.judge(case, dict(error="exit code 1"))
    assert logicbench.judge(case, dict(CLEAN))


def test_phase_of_a_code_and_of_an_offset():
    source = rtlloop.Source(model.synthetic(), 100.0, 0.0, 64, seed=2)
    one = source.relative_phase([3], np.full((1, 64), 10))
    later = source.relative_phase([3], np.full((1, 64), 11))
    assert np.allclose(later - one, 1 / 32)
    # at +100 ppm the samples move earlier by 1e-4 UI a bit
    assert np.allclose(np.diff(one), -1e-4 / 1.0001, rtol=1e-3)
