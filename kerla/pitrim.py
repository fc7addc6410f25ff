# Clock receiver trims of the interpolator, found from its quadrant spans

import numpy as np

from kerla import characterise
from kerla.deck import CENTRE_TRIMS, CLOCK_PERIOD, crossings, diff, figure, pi_option_sets, say

# Receiver trims in the mismatch samples. Steps in ps a code at tt of the duty trims and of the
# delay trim, from the first round of scratch trim searches in sample 4 on commit 5827636; later
# rounds measure their own. Quadrant codes are held 12 periods, and the last two are read,
# because a jump of 16 codes moves every cell at once.
TRIM_ROUNDS = 5
TRIM_DONE_PS = 0.15
TRIM_FIRST_STEPS_PS = np.array([-0.25, -0.25, 0.15])
TRIM_LIMITS = np.array([15, 15, 31])
QUADRANT_CODES = [0, 16, 32, 48]
QUADRANT_HOLD_PERIODS = 12
QUADRANT_READ_PERIODS = (10, 12)


def quadrant_spans(bench, name, trims):
    """Spans in ps of the four quadrants, from the CKD phases of codes 0, 16, 32 and 48 held in turn."""
    body, stop, starts = characterise.pi_deck(bench, trims=trims, codes=QUADRANT_CODES, hold=QUADRANT_HOLD_PERIODS)
    analysis = f"tran {characterise.PI_STEP} {stop + CLOCK_PERIOD / 4:.6e}"
    vectors = bench.simulate(name, "interpolator quadrant codes", body, ["v(ckdl_p)", "v(ckdl_n)"], analysis,
                             option_sets=pi_option_sets(bench.seed))
    rising = crossings(vectors["time"], diff(vectors, "ckdl_p", "ckdl_n"))
    phase = characterise.code_phases(rising, starts, np.append(starts[1:], stop), QUADRANT_READ_PERIODS,
                                     hold=QUADRANT_HOLD_PERIODS)
    steps = characterise.wrap_ps(np.diff(phase))
    return np.append(steps, CLOCK_PERIOD - steps.sum()) * 1e12


def trim_errors(spans_ps):
    """I duty, Q duty and Q's lag behind I in ps from the four spans: each receiver's high half
    lasts from its rising to its falling crossing, and Q's crossings sit mid-way between I's."""
    d = np.asarray(spans_ps) - CLOCK_PERIOD * 1e12 / 4
    return np.array([(d[0] + d[1]) / 2, (d[1] + d[2]) / 2, (d[0] + d[2]) / 2])


def trim_vector(trims):
    """Duty I, duty Q and one signed delay code, positive where Q is delayed."""
    return np.array([trims["duty_i"], trims["duty_q"], trims["delay_q"] - trims["delay_i"]])


def trims_of(vector):
    duty_i, duty_q, delay = (int(v) for v in vector)
    return dict(duty_i=duty_i, duty_q=duty_q, delay_i=max(-delay, 0), delay_q=max(delay, 0))


def receiver_trims(bench):
    """Trim codes of the clock receivers, found as at bring-up: read the spans, move each code by its
    error over its step, and take each step from what the round before moved, for TRIM_ROUNDS
    rounds at most. The round whose spans lie nearest a quarter period gives the codes."""
    say(f"interpolator: receiver trims from the four quadrant spans, {TRIM_ROUNDS} rounds at most")
    vector, steps = trim_vector(CENTRE_TRIMS), TRIM_FIRST_STEPS_PS.copy()
    best, before = None, None
    for round_ in range(TRIM_ROUNDS):
        spans = quadrant_spans(bench, f"pi_trim{round_}", trims_of(vector))
        errors = trim_errors(spans)
        worst = float(np.max(np.abs(spans - CLOCK_PERIOD * 1e12 / 4)))
        say(f"interpolator: trim round {round_}, codes {trims_of(vector)}, spans "
            + ", ".join(f"{span:.2f}" for span in spans) + " ps")
        if best is None or worst < best[0]:
            best = (worst, vector.copy())
        if worst <= TRIM_DONE_PS:
            break

        # steps measured by the last move, where it moved the error the expected way and not too far
        if before is not None:
            moved = vector - before[0]
            for k in np.nonzero(moved)[0]:
                measured = (errors[k] - before[1][k]) / moved[k]
                if 0.3 <= measured / TRIM_FIRST_STEPS_PS[k] <= 3:
                    steps[k] = measured
        before = (vector.copy(), errors)
        vector = np.clip(vector - np.round(errors / steps), -TRIM_LIMITS, TRIM_LIMITS)
        if np.array_equal(vector, before[0]):
            break
    figure("pi_trim_span_error_ps", best[0])
    trims = trims_of(best[1])
    say(f"interpolator: receiver trims {trims}, spans within {best[0]:.2f} ps of a quarter period")
    return trims
