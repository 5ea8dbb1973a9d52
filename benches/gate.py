"""Figures of the gate bench, ecrl_and2_1 between ecrl_buf_1 stages, from the waveform that gate.sp writes."""

import sys
from itertools import product

from chain import CLOCKS, ChainError, hold_ends, post, read_pair, read_waves, value_at

# ideal stage on VCLK1, buffers on VCLK2, the gate on VCLK3
SOURCES = [("v(a0)", "v(a0_n)"), ("v(b0)", "v(b0_n)")]
OUTPUT = ("v(y)", "v(y_n)")
COLUMNS = ["time", *CLOCKS, *(name for pair in SOURCES for name in pair), *OUTPUT]
DRIVER, GATE = 0, 2
PAIRS = list(product((0, 1), repeat=2))
# Period 0 follows power-up and has no pair before it, so it is not judged.
JUDGED_FROM = 1


def driven_pairs(waves, peak, ends, periods):
    """The pair (A, B) that the sources drive in each period, read at the end of VCLK1's hold."""
    return [tuple(read_pair(waves, peak, true, inverse, ends[DRIVER][period], f"hold {period}")
                  for true, inverse in SOURCES) for period in range(periods)]


def check_order(pairs):
    steps = set(zip(pairs[JUDGED_FROM - 1:], pairs[JUDGED_FROM:]))
    if missing := [(before, after) for before in PAIRS for after in PAIRS if (before, after) not in steps]:
        names = ", ".join(f"{''.join(map(str, before))} to {''.join(map(str, after))}" for before, after in missing)
        raise ChainError(f"the judged periods never step from {names}")


def gate_figures(waves, peak):
    _, ends = hold_ends(waves, peak)
    periods = len(ends[GATE])
    pairs = driven_pairs(waves, peak, ends, periods)
    check_order(pairs)

    highs, lows, wrong = [], [], 0
    for period in range(JUDGED_FROM, periods):
        moment = ends[GATE][period]
        high, low = OUTPUT if all(pairs[period]) else OUTPUT[::-1]
        high = value_at(waves["time"], waves[high], moment) / peak
        low = value_at(waves["time"], waves[low], moment) / peak
        highs.append(high)
        lows.append(low)
        # a pair on the wrong side of half the peak reads as the other value, or as none
        if high <= 0.5 or low >= 0.5:
            wrong += 1
    return {"high_frac": min(highs), "low_frac": max(lows), "wrong_values": wrong}


if __name__ == "__main__":
    post("gate", "gate.txt", COLUMNS, gate_figures, sys.argv[1:])
