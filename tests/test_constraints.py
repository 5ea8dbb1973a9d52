import math

import pytest

from acorn_ecrl.char import CharError
from acorn_ecrl.char.constraints import bisect, disturbed, judge, settling_time, works, works_over, worst

PEAK = 1.2


def boundary_at(limit):
    """A cell that works while the entry is at least `limit`."""
    return lambda entry: entry >= limit


# works

def test_both_outputs_within_a_tenth_work():
    assert works({"Y": 1.0801, "Y_N": 0.1199}, {"Y": 1, "Y_N": 0}, PEAK)


@pytest.mark.parametrize("levels", [{"Y": 1.0799, "Y_N": 0.0}, {"Y": 1.2, "Y_N": 0.1201}])
def test_an_output_just_past_a_tenth_fails(levels):
    assert not works(levels, {"Y": 1, "Y_N": 0}, PEAK)


def test_swapped_outputs_fail():
    assert not works({"Y": 0.0, "Y_N": 1.2}, {"Y": 1, "Y_N": 0}, PEAK)


@pytest.mark.parametrize("levels, expected, peak", [
    ({"Y": 1.2}, {"Y": 1, "Y_N": 0}, PEAK),
    ({}, {}, PEAK),
    ({"Y": 1.2, "Y_N": 0.0}, {"Y": 1, "Y_N": 0}, 0.0),
])
def test_missing_or_garbled_levels_are_errors(levels, expected, peak):
    with pytest.raises(CharError):
        works(levels, expected, peak)


# the disturbed edge

def test_negative_entry_moves_by_its_share():
    # a rising input may arrive 2.5 ns after the clock
    assert disturbed(-2.5, 0.05) == pytest.approx(-3.25)


def test_positive_entry_moves_by_its_share():
    assert disturbed(1.0, 0.05) == pytest.approx(0.7)


def test_entry_near_zero_moves_two_steps():
    assert disturbed(0.01, 0.05) == pytest.approx(-0.09)
    assert disturbed(-0.01, 0.05) == pytest.approx(-0.11)


def test_larger_of_share_and_steps_either_way():
    # 0.3 * 0.4 = 0.12 against 2 * 0.05 = 0.1, then 0.3 * 0.3 = 0.09 against 0.1
    assert disturbed(0.4, 0.05) == pytest.approx(0.28)
    assert disturbed(0.3, 0.05) == pytest.approx(0.2)


def test_step_must_be_positive():
    with pytest.raises(CharError):
        disturbed(1.0, 0.0)


# worst over side states

def test_worst_is_the_most_demanding_either_order():
    assert worst([-1.5, -0.5]) == -0.5
    assert worst([-0.5, -1.5]) == -0.5
    assert worst([0.2, -0.3]) == 0.2
    assert worst([-0.3, 0.2]) == 0.2


def test_worst_of_nothing_is_an_error():
    with pytest.raises(CharError):
        worst([])


# bisection

def test_bisection_closes_on_the_boundary():
    entry, step = bisect(boundary_at(-1.0), good=2.0, bad=-4.0, steps=7)
    assert step == pytest.approx(6.0 / 2 ** 7)
    assert -1.0 <= entry < -1.0 + step


def test_bisection_needs_a_working_and_a_failing_end():
    with pytest.raises(CharError):
        bisect(boundary_at(-1.0), good=-2.0, bad=-4.0, steps=7)
    with pytest.raises(CharError):
        bisect(boundary_at(-1.0), good=2.0, bad=0.0, steps=7)
    with pytest.raises(CharError):
        bisect(boundary_at(-1.0), good=2.0, bad=-4.0, steps=0)


# judging an entry

@pytest.mark.parametrize("limit", [-1.0, 1.0, 0.0])
def test_entry_found_by_bisection_behaves(limit):
    passes = boundary_at(limit)
    entry, step = bisect(passes, good=3.0, bad=-3.0, steps=7)
    assert judge(entry, step, passes) == ""


@pytest.mark.parametrize("limit", [-1.0, 1.0])
def test_entry_off_by_a_factor_of_two_is_caught(limit):
    passes = boundary_at(limit)
    step = 6.0 / 2 ** 7
    for entry in (limit * 2, limit / 2):
        assert judge(entry, step, passes) != ""


def test_entry_too_loose_still_works_when_moved():
    assert "still works" in judge(2.0, 0.05, boundary_at(-1.0))


def test_entry_too_tight_fails_where_it_stands():
    assert "fails at its entry" in judge(-2.0, 0.05, boundary_at(-1.0))


# judged over the hold

HOLD = (6.0, 7.0)      # ns, as a segment of 1 ns would place it
TIME = [0.0, 5.0, 5.5, 6.0, 6.2, 6.4, 6.6, 6.8, 7.0, 7.5]


def ns(values):
    return [value * 1e-9 for value in values]


def rising(arrive):
    """Y reaching 0.9 of the peak at `arrive` ns, on a straight edge from 0 V at 5 ns, then flat at the peak."""
    times = sorted(set(TIME + [arrive, arrive + 0.1]))
    values = [0.0 if time <= 5.0 else min(PEAK, 0.9 * PEAK * (time - 5.0) / (arrive - 5.0)) for time in times]
    return ns(times), values


def low():
    return ns(TIME), [0.0] * len(TIME)


def settled_of(waves, expected, end=7e-9):
    return {output: settling_time(*waves[output], PEAK if expected[output] else 0.0, PEAK, end)
            for output in expected}


EXPECTED = {"Y": 1, "Y_N": 0}


def judged(waves, settled, resolution=0.0):
    return works_over(waves, EXPECTED, PEAK, HOLD[0] * 1e-9, HOLD[1] * 1e-9, settled, resolution)


def test_settling_time_is_the_last_entry_into_the_band():
    times, values = rising(6.3)
    assert settling_time(times, values, PEAK, PEAK, 7e-9) == pytest.approx(6.3e-9)
    # a low output that never left its band has settled from the start
    assert settling_time(*low(), 0.0, PEAK, 7e-9) == 0.0


def test_settling_time_after_a_dip():
    times = ns([0.0, 6.0, 6.4, 6.5, 6.6, 7.0])
    values = [PEAK, PEAK, PEAK, 0.7 * PEAK, PEAK, PEAK]
    # back through 0.9 of the peak two thirds of the way from 6.5 to 6.6 ns
    assert settling_time(times, values, PEAK, PEAK, 7e-9) == pytest.approx(6.5e-9 + 0.1e-9 * 2 / 3)


def test_reference_that_never_settles_is_an_error():
    times, values = ns(TIME), [0.0] * len(TIME)
    with pytest.raises(CharError, match="never settles"):
        settling_time(times, values, PEAK, PEAK, 7e-9)
    # just outside the band at the end of the hold
    values = [0.0, 0.0, 0.0] + [0.9 * PEAK - 1e-4] * 7
    with pytest.raises(CharError, match="never settles"):
        settling_time(ns(TIME), values, PEAK, PEAK, 7e-9)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1e-9], [0.0], "times against"),
    ([0.0], [0.0], "times against"),
    ([0.0, 2e-9, 1e-9], [0.0, 0.0, 0.0], "backwards"),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0], "not finite"),
])
def test_garbled_waveforms_are_errors(times, values, message):
    with pytest.raises(CharError, match=message):
        settling_time(times, values, 0.0, PEAK, 1e-9)
    with pytest.raises(CharError, match=message):
        works_over({"Y": (times, values), "Y_N": low()}, EXPECTED, PEAK, 0.0, 1e-9, {"Y": 0.0, "Y_N": 0.0})


def test_end_past_the_waveform_is_an_error():
    with pytest.raises(CharError, match="outside the waveform"):
        settling_time(*rising(6.3), PEAK, PEAK, 8e-9)
    waves = {"Y": rising(5.8), "Y_N": low()}
    with pytest.raises(CharError, match="outside the waveform"):
        works_over(waves, EXPECTED, PEAK, 6e-9, 8e-9, {"Y": 0.0, "Y_N": 0.0})


def test_reference_works_against_itself():
    for arrive in (5.8, 6.0, 6.3, 6.99):
        waves = {"Y": rising(arrive), "Y_N": low()}
        assert judged(waves, settled_of(waves, EXPECTED))


def test_dip_in_the_middle_of_the_hold_fails():
    reference = {"Y": rising(5.8), "Y_N": low()}
    times = ns([0.0, 5.0, 5.8, 6.0, 6.45, 6.5, 6.55, 7.0, 7.5])
    values = [0.0, 0.0, 0.9 * PEAK, PEAK, PEAK, 0.5 * PEAK, PEAK, PEAK, PEAK]
    dipped = {"Y": (times, values), "Y_N": low()}
    # it ends the hold high, as the old end-of-hold judgement saw it
    assert works({"Y": values[-2], "Y_N": 0.0}, EXPECTED, PEAK)
    assert not judged(dipped, settled_of(reference, EXPECTED))


def test_settling_one_step_after_the_reference_fails():
    reference = {"Y": rising(6.3), "Y_N": low()}
    settled = settled_of(reference, EXPECTED)
    # one bisection step of a 1 ns segment later, still inside the hold
    assert not judged({"Y": rising(6.3 + 0.0195), "Y_N": low()}, settled, resolution=0.004e-9)
    assert judged({"Y": rising(6.25), "Y_N": low()}, settled, resolution=0.004e-9)


def test_settling_just_within_and_just_past_the_resolution():
    settled = settled_of({"Y": rising(6.3), "Y_N": low()}, EXPECTED)
    assert judged({"Y": rising(6.3039), "Y_N": low()}, settled, resolution=0.004e-9)
    assert not judged({"Y": rising(6.3041), "Y_N": low()}, settled, resolution=0.004e-9)


def test_settling_before_the_hold_is_judged_from_its_start():
    settled = settled_of({"Y": rising(5.5), "Y_N": low()}, EXPECTED)
    # the run settles later than the reference, but before the hold starts
    assert judged({"Y": rising(5.9), "Y_N": low()}, settled)
    assert not judged({"Y": rising(6.05), "Y_N": low()}, settled)


@pytest.mark.parametrize("level, good", [(0.1 * PEAK - 1e-4, True), (0.1 * PEAK + 1e-4, False)])
def test_low_output_at_the_edge_of_its_band(level, good):
    settled = {"Y": 5.8e-9, "Y_N": 0.0}
    times = ns(TIME)
    bump = [0.0, 0.0, 0.0, 0.0, 0.0, level, 0.0, 0.0, 0.0, 0.0]
    assert judged({"Y": rising(5.8), "Y_N": (times, bump)}, settled) == good


def test_either_output_failing_fails_in_either_order():
    settled = {"Y": 5.8e-9, "Y_N": 0.0}
    bad_high = {"Y": rising(6.5), "Y_N": low()}
    bad_low = {"Y": rising(5.8), "Y_N": (ns(TIME), [0.0] * 5 + [0.2 * PEAK] + [0.0] * 4)}
    for waves in (bad_high, bad_low):
        assert not judged(waves, settled)
        assert not judged(dict(reversed(list(waves.items()))), settled)


@pytest.mark.parametrize("waves, settled, message", [
    ({"Y": rising(5.8)}, {"Y": 0.0, "Y_N": 0.0}, "against expected"),
    ({"Y": rising(5.8), "Y_N": low()}, {"Y": 0.0}, "against expected"),
])
def test_missing_waveform_or_settling_time_is_an_error(waves, settled, message):
    with pytest.raises(CharError, match=message):
        judged(waves, settled)


def test_negative_resolution_and_empty_hold_are_errors():
    waves = {"Y": rising(5.8), "Y_N": low()}
    with pytest.raises(CharError, match="resolution"):
        judged(waves, {"Y": 0.0, "Y_N": 0.0}, resolution=-1e-12)
    with pytest.raises(CharError, match="hold from"):
        works_over(waves, EXPECTED, PEAK, 7e-9, 6e-9, {"Y": 0.0, "Y_N": 0.0})
