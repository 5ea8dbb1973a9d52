import pytest

from acorn_ecrl.char import CharError
from acorn_ecrl.char.constraints import bisect, disturbed, judge, works, worst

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
