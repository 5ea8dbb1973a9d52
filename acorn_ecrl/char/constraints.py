"""What a setup or hold entry means for an ECRL stage, and the search that finds one."""

from . import CharError

# share of the peak within which an output must end the hold
MARGIN = 0.1
# share of an entry, or bisection steps, by which the disturbed edge moves toward failure
DISTURB_SHARE = 0.3
DISTURB_STEPS = 2


def works(levels: dict[str, float], expected: dict[str, int], peak: float) -> bool:
    """Both outputs end the hold within 0.1 of the peak of their rails."""
    if set(levels) != set(expected) or not levels:
        raise CharError(f"levels of {sorted(levels)} against expected {sorted(expected)}")
    if peak <= 0:
        raise CharError(f"peak {peak} V")
    for output, value in expected.items():
        rail = peak if value else 0.0
        if abs(levels[output] - rail) > MARGIN * peak:
            return False
    return True


def disturbed(entry: float, step: float) -> float:
    """The entry moved toward the failing side, where the cell must fail.

    Setup and hold are both written so that a smaller entry lets the data edge come closer
    to the clock edge, so the failing side is always the smaller one. A stage is open while
    its clock is high, so entries may be negative, and the move takes the size of the entry."""
    if step <= 0:
        raise CharError(f"bisection step {step}")
    return entry - max(DISTURB_SHARE * abs(entry), DISTURB_STEPS * step)


def worst(entries: list[float]) -> float:
    """The entry of a table point measured over several side states: the most demanding."""
    if not entries:
        raise CharError("no side state measured")
    return max(entries)


def bisect(passes, good: float, bad: float, steps: int) -> tuple[float, float]:
    """The boundary between an entry that works and one that fails, after a fixed number of
    halvings, as the last working entry and the final step."""
    if steps < 1:
        raise CharError(f"{steps} bisection steps")
    if not passes(good):
        raise CharError(f"the cell fails at the working end of the search, {good:g}")
    if passes(bad):
        raise CharError(f"the cell still works at the failing end of the search, {bad:g}")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, abs(bad - good)


def judge(entry: float, step: float, passes) -> str:
    """'' when the cell works at the entry and fails once disturbed, else what went wrong."""
    if not passes(entry):
        return f"fails at its entry {entry:g}"
    moved = disturbed(entry, step)
    if passes(moved):
        return f"still works at {moved:g}, moved from {entry:g}"
    return ""
