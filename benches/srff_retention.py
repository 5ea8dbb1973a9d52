"""Figures of the retention bench of ecrl_srff_1, from the waveform that srff_retention.sp writes."""

import sys

from chain import ChainError, HIGH, LOW, hold_ends, post, read_waves
from srff_gate import COLUMNS, FLIPFLOP, driven_inputs, output_levels, stored_values

HOLDS = 12
# power-up, the set, its holds, the reset and its holds, as srff_retention.sp drives them
SEQUENCE = [(0, 0), (1, 0), *[(0, 0)] * HOLDS, (0, 1), *[(0, 0)] * HOLDS]
SET, RESET = 1, 2 + HOLDS


def held(levels):
    """Consecutive periods, from the first, whose pair reads the stored value at its full levels."""
    count = 0
    for high, low in levels:
        if high < HIGH or low > LOW:
            break
        count += 1
    return count


def retention_figures(waves, peak):
    _, ends = hold_ends(waves, peak)
    if len(ends[FLIPFLOP]) < len(SEQUENCE):
        raise ChainError(f"the run ends after {len(ends[FLIPFLOP])} holds of the flip-flop, not {len(SEQUENCE)}")
    inputs = driven_inputs(waves, peak, ends, len(SEQUENCE))
    if inputs != SEQUENCE:
        raise ChainError(f"the sources do not set in period {SET} and reset in period {RESET} with S = R = 0 elsewhere")
    values = stored_values(inputs)

    after_set = held(output_levels(waves, peak, ends, values, range(SET + 1, RESET)))
    after_reset = held(output_levels(waves, peak, ends, values, range(RESET + 1, len(SEQUENCE))))
    return {"held_periods": min(after_set, after_reset), "held_after_set": after_set, "held_after_reset": after_reset}


if __name__ == "__main__":
    post("srff_retention", "srff_retention.txt", COLUMNS, retention_figures, sys.argv[1:])
