"""What a setup or hold entry means for an ECRL stage, and the search that finds one."""

import math

import numpy

from . import CharError

# share of the peak within which an output must end the hold
MARGIN = 0.1
# rounding allowed where an interpolated sample sits on the band's edge, in volts
ROUNDING = 1e-9
# share of an entry, or bisection steps, by which the disturbed edge moves toward failure
DISTURB_SHARE = 0.3
DISTURB_STEPS = 2


def works(levels: dict[str, float], expected: dict[str, int], peak: float) -> bool:
    """Both outputs end the hold within 0.1 of the peak of their rails (a level at one time,
    as the retention and chain benches read it)."""
    if set(levels) != set(expected) or not levels:
        raise CharError(f"levels of {sorted(levels)} against expected {sorted(expected)}")
    if peak <= 0:
        raise CharError(f"peak {peak} V")
    for output, value in expected.items():
        rail = peak if value else 0.0
        if abs(levels[output] - rail) > MARGIN * peak:
            return False
    return True


def checked_wave(times, values, name: str) -> tuple[numpy.ndarray, numpy.ndarray]:
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise CharError(f"{name}: {len(times)} times against {len(values)} values")
    if not (numpy.isfinite(times).all() and numpy.isfinite(values).all()):
        raise CharError(f"{name}: a sample is not finite")
    if (numpy.diff(times) < 0).any():
        raise CharError(f"{name}: time runs backwards")
    return times, values


def window(times, values, start: float, end: float) -> numpy.ndarray:
    """The samples from `start` to `end`, with both ends interpolated."""
    if not times[0] <= start <= end <= times[-1]:
        raise CharError(f"the window {start:.4g} to {end:.4g} s lies outside the waveform,"
                        f" {times[0]:.4g} to {times[-1]:.4g} s")
    inside = values[(times > start) & (times < end)]
    return numpy.concatenate(([numpy.interp(start, times, values)], inside, [numpy.interp(end, times, values)]))


def settling_time(times, values, rail: float, peak: float, end: float, name: str = "output") -> float:
    """The earliest time after which the waveform stays within 0.1 of the peak of its rail up to
    `end`. One that is outside at `end` never settles, which is an error."""
    times, values = checked_wave(times, values, name)
    if peak <= 0:
        raise CharError(f"peak {peak} V")
    if not times[0] <= end <= times[-1]:
        raise CharError(f"{name}: the end {end:.4g} s lies outside the waveform")
    limit = MARGIN * peak
    if abs(numpy.interp(end, times, values) - rail) > limit:
        raise CharError(f"{name} never settles: {numpy.interp(end, times, values) / peak:.3f} of the peak at"
                        f" {end:.4g} s, against a rail of {rail / peak:g}")
    outside = numpy.flatnonzero((numpy.abs(values - rail) > limit) & (times < end))
    if not len(outside):
        return float(times[0])
    last = outside[-1]
    before, after = values[last] - rail, values[last + 1] - rail
    # the band edge that the waveform comes in through
    edge = math.copysign(limit, before)
    share = (before - edge) / (before - after)
    return float(times[last] + share * (times[last + 1] - times[last]))


def works_over(waves: dict, expected: dict[str, int], peak: float, start: float, end: float,
               settled: dict[str, float], resolution: float = 0.0) -> bool:
    """Each output stays within 0.1 of the peak of its rail from the later of the hold's start
    and the reference's settling time of that output, to the end of the hold.

    A settling time is known only to the resolution of the runs: two runs whose data edges
    differ by a few picoseconds settle a few picoseconds apart by their time steps alone. An
    output may therefore settle up to `resolution` after the reference."""
    if resolution < 0:
        raise CharError(f"resolution {resolution} s")
    if set(waves) != set(expected) or set(settled) != set(expected) or not waves:
        raise CharError(f"waveforms of {sorted(waves)} and settling times of {sorted(settled)} against"
                        f" expected {sorted(expected)}")
    if peak <= 0:
        raise CharError(f"peak {peak} V")
    if not start < end:
        raise CharError(f"a hold from {start:.4g} to {end:.4g} s")
    for output, value in expected.items():
        times, values = checked_wave(*waves[output], output)
        rail = peak if value else 0.0
        since = min(max(start, settled[output] + resolution), end)
        samples = window(times, values, since, end)
        if (numpy.abs(samples - rail) > MARGIN * peak + ROUNDING).any():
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
