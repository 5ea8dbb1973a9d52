"""signoff vectors for a cell of several stages: its [char] sequence, a period each, with every
quarter split into the rise of one clock and the fall of another. The inputs drop to 0 in the
first phase's hold and take the next period's values in its wait. A fall step is not judged,
and neither is a step that finds some stage holding a residue that no tree pulls down, because
that output floats where the model says 0.

The run opens with every clock high but the last in the first state, which signoff takes as an
operating point, and lets the first phase fall. The stages up to the last are then evaluated
there, and their first timed rises follow a recovery as in a pipeline, not power-up from rest.
The last clock stays low so that the feedback is open at the operating point."""

import argparse
import sys
from pathlib import Path

from acorn_ecrl.description import Description, evaluate, load_description


def assignment(state: dict, inputs: list[str]) -> str:
    return " ".join(f"{pin}={state[pin]}" for pin in inputs)


def vectors(description: Description) -> list[str]:
    stages = sorted(description.stages, key=lambda stage: stage.phase)
    count = len(stages)
    inputs = description.inputs
    clocks = {stage.clock: int(stage != stages[-1]) for stage in stages}
    state = {stage.state: 0 for stage in stages}
    # the output of each stage that floats at its residue, or None
    residue: dict = {stage.state: None for stage in stages}
    levels = dict(description.levels(description.sequence[0]))
    steps = [" ".join(f"{clock}={level}" for clock, level in clocks.items()) + " " + assignment(levels, inputs)]

    def outputs() -> dict:
        values = {}
        for stage in stages:
            on = clocks[stage.clock]
            values[stage.true] = int(on and state[stage.state] == 1)
            values[stage.false] = int(on and state[stage.state] == 0)
        return values

    def settle():
        """Evaluate every open stage, then pull down every residue whose tree conducts."""
        for _ in range(count):
            for stage in stages:
                decided = stage.decides(dict(levels, **outputs()))
                if clocks[stage.clock] and decided is not None:
                    state[stage.state] = decided
        seen = dict(levels, **outputs())
        for stage in stages:
            if residue[stage.state] is not None and not clocks[stage.clock]:
                pulls = stage.set if residue[stage.state] == stage.false else stage.reset
                if evaluate(pulls, seen):
                    residue[stage.state] = None

    def fall(stage, drop=False):
        residue[stage.state] = stage.true if state[stage.state] else stage.false
        clocks[stage.clock] = 0
        change = f"{stage.clock}=0"
        # the inputs drop to 0 in the first phase's hold, as the stages before it recover
        if drop:
            levels.update({pin: 0 for pin in inputs})
            change += " " + assignment(levels, inputs)
        settle()
        steps.append(f"? {change}")

    # an operating point with every stage open but the last, then the first phase recovers and
    # the last quarter of a period begins
    settle()
    fall(stages[0])
    rising, falling = stages[-1], stages[1]
    clocks[rising.clock] = 1
    settle()
    judged = all(value is None for value in residue.values())
    steps.append(f"{rising.clock}=1" if judged else f"? {rising.clock}=1")
    fall(falling)

    for period, period_state in enumerate(description.sequence):
        for quarter in range(count):
            rising = stages[quarter]
            falling = stages[(quarter + 2) % count]
            change = f"{rising.clock}=1"
            # the inputs move while the first phase waits, as its last quarter begins
            if quarter == count - 1 and period + 1 < len(description.sequence):
                levels = dict(description.levels(description.sequence[period + 1]))
                change += " " + assignment(levels, inputs)
            clocks[rising.clock] = 1
            residue[rising.state] = None
            settle()
            judged = all(value is None for value in residue.values())
            steps.append(change if judged else f"? {change}")

            fall(falling, drop=falling == stages[-1])
    return steps


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    steps = vectors(load_description(Path.cwd(), arguments.cell))
    print("vectors = [" + ",\n           ".join(f'"{step}"' for step in steps) + "]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
