"""Figures of the gate bench of ecrl_srff_1, fed by ecrl_buf_1 stages, from the waveform that srff_gate.sp writes."""

import sys

from chain import CLOCKS, ChainError, hold_ends, post, read_pair, read_waves, value_at

# ideal stage on VCLK1, buffers on VCLK2, the flip-flop on VCLK3
SOURCES = [("v(s0)", "v(s0_n)"), ("v(r0)", "v(r0_n)")]
OUTPUT = ("v(q)", "v(q_n)")
COLUMNS = ["time", *CLOCKS, *(name for pair in SOURCES for name in pair), *OUTPUT]
DRIVER, FLIPFLOP = 0, 2
ACTIONS = {(1, 0): "set", (0, 1): "reset", (0, 0): "hold"}
# Period 0 follows power-up, so the value it leaves is not judged.
JUDGED_FROM = 1


def driven_inputs(waves, peak, ends, periods):
    """The pair (S, R) that the sources drive in each period, read at the end of VCLK1's hold."""
    inputs = []
    for period in range(periods):
        pair = tuple(read_pair(waves, peak, true, inverse, ends[DRIVER][period], f"hold {period}")
                     for true, inverse in SOURCES)
        if pair == (1, 1):
            raise ChainError(f"S and R are both 1 in period {period}, which ecrl_srff_1 does not allow")
        inputs.append(pair)
    return inputs


def stored_values(inputs):
    """The value that each period should leave in the flip-flop, None until the first set or reset."""
    values, value = [], None
    for pair in inputs:
        value = {(1, 0): 1, (0, 1): 0}.get(pair, value)
        values.append(value)
    return values


def check_order(inputs, values):
    if unknown := [period for period in range(JUDGED_FROM, len(values)) if values[period] is None]:
        raise ChainError(f"period {unknown[0]} holds the value of power-up, and the first judged period must set or reset")
    steps = {(values[period - 1], ACTIONS[inputs[period]]) for period in range(JUDGED_FROM + 1, len(inputs))}
    if missing := [(action, value) for action in ("set", "reset", "hold") for value in (0, 1) if (value, action) not in steps]:
        names = ", ".join(f"{action} after a stored {value}" for action, value in missing)
        raise ChainError(f"the judged periods never reach {names}")


def output_levels(waves, peak, ends, values, periods):
    """The output that the stored value should raise, and the other one, at the end of the
    flip-flop's hold in each of the periods given, as fractions of the peak."""
    time, levels = waves["time"], []
    for period in periods:
        moment = ends[FLIPFLOP][period]
        high, low = OUTPUT if values[period] else OUTPUT[::-1]
        levels.append((value_at(time, waves[high], moment) / peak, value_at(time, waves[low], moment) / peak))
    return levels


def gate_figures(waves, peak):
    _, ends = hold_ends(waves, peak)
    inputs = driven_inputs(waves, peak, ends, len(ends[FLIPFLOP]))
    values = stored_values(inputs)
    check_order(inputs, values)

    levels = output_levels(waves, peak, ends, values, range(JUDGED_FROM, len(values)))
    # a pair reads its value only with the high output above half the peak and the low one below
    wrong = sum(high <= 0.5 or low >= 0.5 for high, low in levels)
    return {"high_frac": min(high for high, _ in levels), "low_frac": max(low for _, low in levels), "wrong_values": wrong}


if __name__ == "__main__":
    post("srff_gate", "srff_gate.txt", COLUMNS, gate_figures, sys.argv[1:])
