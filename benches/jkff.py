"""Figures of the toggle bench of ecrl_jkff_1, fed by ecrl_buf_1 stages, from the waveform that jkff.sp writes."""

import sys

from chain import CLOCKS, ChainError, hold_ends, post, read_pair, read_waves, value_at

# ideal stage on VCLK3 and buffers on VCLK4 in the period before, then the flip-flop's stages on VCLK1 to VCLK4
SOURCES = [("v(j0)", "v(j0_n)"), ("v(k0)", "v(k0_n)")]
OUTPUTS = [("v(q)", "v(q_n)"), ("v(q1)", "v(q1_n)"), ("v(q2)", "v(q2_n)"), ("v(q3)", "v(q3_n)")]
COLUMNS = ["time", *CLOCKS, *(name for pair in SOURCES + OUTPUTS for name in pair)]
DRIVER, FEEDBACK = 2, 3
ACTIONS = {(0, 0): "hold", (1, 0): "set", (0, 1): "reset", (1, 1): "toggle"}
# Period 0 follows power-up with J, K and Q3 all at 0 V, so the value it leaves is not judged.
JUDGED_FROM = 1


def driven_inputs(waves, peak, ends, periods):
    """The pair (J, K) that the sources drive for each period of the flip-flop, read at the end of
    VCLK3's hold in the period before. Period 0 has none."""
    return [None] + [tuple(read_pair(waves, peak, true, inverse, ends[DRIVER][period - 1],
                                     f"VCLK3's hold {period - 1}") for true, inverse in SOURCES)
                     for period in range(1, periods)]


def next_value(pair, value):
    """J·!Q3 + !K·Q3, or None where it depends on a value that is not known."""
    j, k = pair
    if j != k:
        return j
    if value is None:
        return None
    return 1 - value if j else value


def stored_values(inputs):
    """The value that each period should leave in the flip-flop, None until the first set or reset."""
    values, value = [], None
    for pair in inputs:
        if pair is not None:
            value = next_value(pair, value)
        values.append(value)
    return values


def check_order(inputs, values):
    if len(values) <= JUDGED_FROM or values[JUDGED_FROM] is None:
        raise ChainError(f"period {JUDGED_FROM} holds the value of power-up, and the first judged period must set or reset")
    steps = {(values[period - 1], ACTIONS[inputs[period]]) for period in range(JUDGED_FROM + 1, len(inputs))}
    if missing := [(action, value) for action in ACTIONS.values() for value in (0, 1) if (value, action) not in steps]:
        names = ", ".join(f"{action} after a stored {value}" for action, value in missing)
        raise ChainError(f"the judged periods never reach {names}")


def read_value(waves, peak, pair, moment):
    """1 or 0 where one output is above half the peak and the other below, else None."""
    true, inverse = (value_at(waves["time"], waves[name], moment) / peak for name in pair)
    if true > 0.5 > inverse:
        return 1
    if inverse > 0.5 > true:
        return 0
    return None


def wrong_periods(waves, peak, ends, inputs, periods):
    """Judged periods whose Q3 pair does not read the JK function of the value that Q3 read in the
    period before. A Q3 that reads no value counts, and so does a hold or toggle after it."""
    wrong = 0
    for period in periods:
        before = read_value(waves, peak, OUTPUTS[FEEDBACK], ends[FEEDBACK][period - 1])
        expected = next_value(inputs[period], before)
        found = read_value(waves, peak, OUTPUTS[FEEDBACK], ends[FEEDBACK][period])
        wrong += expected is None or found != expected
    return wrong


def jkff_figures(waves, peak):
    _, ends = hold_ends(waves, peak)
    periods = min(map(len, ends))
    inputs = driven_inputs(waves, peak, ends, periods)
    values = stored_values(inputs)
    check_order(inputs, values)

    # every pair carries the value that the basic cell took in the same period, each at the end of its own hold
    time, highs, lows = waves["time"], [], []
    for period in range(JUDGED_FROM, periods):
        for stage, pair in enumerate(OUTPUTS):
            high, low = pair if values[period] else pair[::-1]
            highs.append(value_at(time, waves[high], ends[stage][period]) / peak)
            lows.append(value_at(time, waves[low], ends[stage][period]) / peak)
    wrong = wrong_periods(waves, peak, ends, inputs, range(JUDGED_FROM, periods))
    return {"high_frac": min(highs), "low_frac": max(lows), "wrong_periods": wrong}


if __name__ == "__main__":
    post("jkff", "jkff.txt", COLUMNS, jkff_figures, sys.argv[1:])
