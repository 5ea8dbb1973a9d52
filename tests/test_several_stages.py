import dataclasses
import itertools
import re

import pytest

from acorn_ecrl.char import CharError, characterise, decks, liberty, setuphold
from acorn_ecrl.char.settings import load_corners, load_settings
from acorn_ecrl.description import DescriptionError, load_description, parse_description
from conftest import ROOT

SETTINGS = load_settings(ROOT / "tech" / "char.toml")
TYP = load_corners(ROOT / "signoff" / "ecrl.limits.toml", ["typ"])[0]
JKFF = load_description(ROOT, "ecrl_jkff_1")


def jk(state):
    return state["J"], state["K"]


# the values that the sequence takes the stages through

def test_sequence_follows_the_jk_function():
    values = decks.sequence_values(JKFF)
    stored = 0
    for number, (state, row) in enumerate(zip(JKFF.sequence, values)):
        j, k = jk(state)
        # at power-up Q3 is 0/0 and only a reset decides the basic cell
        expected = 0 if number == 0 else int(j and not stored or not k and stored)
        assert row == [expected] * 4, number
        stored = expected


def test_sequence_reaches_every_pair_after_each_stored_value():
    values = decks.sequence_values(JKFF)
    seen = {(jk(state), values[number - 1][0]) for number, state in enumerate(JKFF.sequence) if number}
    assert {(pair, value) for pair in itertools.product((0, 1), repeat=2) for value in (0, 1)} <= seen


def test_several_stages_need_a_sequence():
    text = (ROOT / "cells" / "ecrl_jkff_1" / "cell.toml").read_text()
    start = text.index("sequence = [")
    text = text[:start] + text[text.index("}]\n", start) + 3:]
    assert "sequence =" not in text
    with pytest.raises(DescriptionError, match="needs a \\[char\\] sequence"):
        parse_description("ecrl_jkff_1", text)


# the sequence deck

def test_every_stage_is_timed_where_it_changes_and_checked_every_period():
    deck = decks.sequence_deck(JKFF, TYP, SETTINGS, ROOT / "none.spice", 1, loads=(4e-15,))
    values = decks.sequence_values(JKFF)
    periods = len(values)
    for index, stage in enumerate(JKFF.stages):
        rises = {measure.state for measure in deck.measures if measure.kind == "delay" and measure.edge == "rise"
                 and measure.related == stage.clock}
        changed = {number for number in range(1, periods) if values[number][index] != values[number - 1][index]}
        assert rises == changed
        levels = [measure for measure in deck.measures if measure.kind == "level" and measure.related == stage.clock]
        assert len(levels) == periods - 1
        # the level is read on the output that is high
        for measure in levels:
            high = stage.true if values[measure.state][index] else stage.false
            assert measure.output == high


def test_clocks_are_four_phases_of_the_segment():
    deck = decks.sequence_deck(JKFF, TYP, SETTINGS, ROOT / "none.spice", 1)
    segment = SETTINGS.segments[1]
    for stage in JKFF.stages:
        (line,) = [line for line in deck.text.splitlines() if line.startswith(f"v{stage.clock.lower()} ")]
        times = [float(value) for value in re.findall(r"(\S+) \S+", line.split("pwl(")[1].rstrip(")"))]
        # each period rises at its phase's quarter for one segment
        assert times[1] == pytest.approx(stage.phase * segment)
        assert times[2] - times[1] == pytest.approx(segment)


def test_phases_must_be_one_to_the_number_of_stages():
    broken = dataclasses.replace(JKFF, stages=(JKFF.stages[0], dataclasses.replace(JKFF.stages[1], phase=3),
                                               JKFF.stages[2], JKFF.stages[3]))
    with pytest.raises(CharError, match="phases"):
        decks.sequence_deck(broken, TYP, SETTINGS, ROOT / "none.spice", 0)


# the statetable

def rows_of(description):
    text = "\n".join(liberty.statetable(description))
    body = re.search(r'table : "(.*?)";', text, flags=re.DOTALL).group(1).replace("\\\n", " ")
    return [row.split(":") for row in body.split(",")]


def test_every_state_matches_exactly_one_row():
    rows = rows_of(JKFF)
    nodes = JKFF.inputs + JKFF.clocks
    states = [stage.state for stage in JKFF.stages]
    for levels in itertools.product("LH", repeat=len(nodes) + len(states)):
        inputs, current = levels[:len(nodes)], levels[len(nodes):]
        matches = [row for row in rows
                   if all(want in ("-", have) for want, have in zip(row[0].split(), inputs))
                   and all(want in ("-", have) for want, have in zip(row[1].split(), current))]
        assert len(matches) == 1, (inputs, current)


def test_a_reset_needs_no_other_stage():
    rows = rows_of(JKFF)
    nodes = JKFF.inputs + JKFF.clocks
    # J = 0, K = 1 with VCLK1 high resets IQ whatever Q3 holds
    reset = [row for row in rows if row[0].split()[:5] == ["L", "H", "H", "L", "H"] and row[2].split()[0] == "L"]
    assert reset and all(row[1].split()[3] == "-" for row in reset)
    assert nodes[4] == "VCLK1"


# the data decks of the first stage

def last_level(deck, clock):
    (line,) = [line for line in deck.text.splitlines() if line.startswith(f"v{clock.lower()} ")]
    return line.rstrip(")").split()[-1]


@pytest.mark.parametrize("stored", [0, 1])
def test_storing_leaves_the_value_in_every_stage(stored):
    opening, state = decks.storing(JKFF, stored)
    assert opening == JKFF.levels(JKFF.sequence[0])
    assert decks.sequence_values(JKFF, [opening, state])[-1] == [stored] * 4


def test_an_opening_that_needs_the_fed_back_outputs_is_refused():
    # J = 1, K = 0 sets IQ only through Q3 or Q3_N, which float at power-up
    opening = {"J": 1, "J_N": 0, "K": 0, "K_N": 1}
    broken = dataclasses.replace(JKFF, sequence=(opening,) + JKFF.sequence[1:])
    with pytest.raises(CharError, match="does not decide"):
        decks.storing(broken, 1)


@pytest.mark.parametrize("stored, pair", [(0, {"J", "J_N"}), (1, {"K", "K_N"})])
def test_each_stored_value_has_the_pair_that_decides(stored, pair):
    events = decks.data_events(JKFF, stored)
    assert len(events) == 2
    for reset, state in events:
        assert {pin for pin in JKFF.inputs if reset[pin] != state[pin]} == pair
        assert reset["IQ"] == state["IQ"] == stored


@pytest.mark.parametrize("stored", [0, 1])
def test_data_deck_holds_the_first_and_the_fed_back_clocks(stored):
    deck = decks.stage_data_deck(JKFF, stored, TYP, SETTINGS, ROOT / "none.spice")
    assert [last_level(deck, clock) for clock in JKFF.clocks] == ["{vdd}", "0", "0", "{vdd}"]
    related = {(measure.output, measure.related) for measure in deck.measures if measure.kind == "delay"}
    pair = ("J", "J_N") if stored == 0 else ("K", "K_N")
    assert related == {(output, pin) for output in ("Q", "Q_N") for pin in pair}
    # the fed-back output that is high is read at the end of every run
    kept = {measure.output for measure in deck.measures if measure.name.startswith("kept_")}
    assert kept == {"Q3" if stored else "Q3_N"}


def test_senses_of_the_flip_flop():
    found = characterise.senses(JKFF)
    assert [found["Q", pin] for pin in JKFF.inputs] == ["positive_unate", "negative_unate", "negative_unate",
                                                        "positive_unate"]
    assert [found["Q_N", pin] for pin in JKFF.inputs] == ["negative_unate", "positive_unate", "positive_unate",
                                                          "negative_unate"]


# setup and hold of the first stage

KINDS = ("setup_rising", "hold_rising", "hold_falling")


@pytest.mark.parametrize("pin, kind", characterise.constraint_families(JKFF))
def test_every_case_reaches_its_stored_value_and_the_pin_decides(pin, kind):
    found = setuphold.cases(JKFF, pin, kind)
    for case in found:
        values, lead = dict(case.values), dict(case.lead)
        names = list(values)

        def state(period_values):
            result = {}
            for name, value in zip(names, period_values):
                result.update({name: value, f"{name}_N": 1 - value})
            return result

        history = [state([lead[name][number] for name in names]) for number in range(setuphold.LEAD_PERIODS)]
        first = state([values[name][0] for name in names])
        assert decks.sequence_values(JKFF, history + [first])[-1][3] == case.stored
        # the judged period gives the expected value, and the pin's other value the old output
        judged = state([values[name][1] for name in names])
        feedback = {"Q3": case.stored, "Q3_N": 1 - case.stored}
        assert JKFF.first.decides(judged | feedback) == dict(case.expected)["Q"]
        tested = names[0]
        other = JKFF.first.decides(state([1 - values[tested][1]] + [values[name][1] for name in names[1:]]) | feedback)
        assert case.old == ("Q" if other else "Q_N") and other != dict(case.expected)["Q"]
        # a held side keeps its value from period 0 on, another comes from a stage
        side = values[names[1]]
        assert case.held == (len(set(side)) == 1)
    # both values of the other pair in the judged period, once each
    assert sorted(dict(case.values)[list(dict(case.values))[1]][1] for case in found) == [0, 1]


def test_every_pin_has_every_constraint():
    # a late J_N leaves the pair at 0/0 and the cell holds the 0 that J_N sets, but the high output
    # then rises late without J_N's tree on its partner, and binds at slow with a 1.5 ns segment
    assert characterise.constraint_families(JKFF) == [(pin, kind) for pin in JKFF.inputs for kind in KINDS]
    assert setuphold.cases(JKFF, "K_N", "setup_rising")


def test_j_decides_after_0_and_k_after_1():
    assert {case.stored for case in setuphold.cases(JKFF, "J", "setup_rising")} == {0}
    assert {case.stored for case in setuphold.cases(JKFF, "K_N", "hold_falling")} == {1}


def pwl_times(line, segment=1.0):
    """Times of a pwl source in segments."""
    return [eval(time, {"seg": segment, "move": 0.0, "max": max})
            for time in re.findall(r"\{([^{}]*)\} (?:\{[^{}]*\}|\S+)", line.split("pwl(")[1])]


@pytest.mark.parametrize("kind", KINDS)
def test_search_deck_runs_every_stage_through_the_lead(kind):
    driver = load_description(ROOT, "ecrl_buf_1")
    case = setuphold.cases(JKFF, "J", kind)[0]
    lines = setuphold.body(JKFF, driver, "J", kind, case)
    lead = setuphold.lead_segments(JKFF)
    assert lead == 8
    sources = {line.split()[0]: line for line in lines if "pwl(" in line}
    # VCLK1 rises at 1 and 5 in the lead, at 9 in period 0 and at 13 in the judged period
    times = pwl_times(sources["vvclk1"])
    rises = [time for time, after in zip(times, times[1:]) if after - time == 1 and times.index(time) % 4 == 1]
    assert rises == [1, 5, 9, 13]
    for stage in JKFF.stages[1:]:
        times = pwl_times(sources[f"v{stage.clock.lower()}"])
        assert {stage.phase % 4 + 4 * number for number in range(5)} <= set(times)
        assert max(times) >= lead + 8
    # the inputs of the stages before take the lead values first
    assert "{l0_j*vdd}" in sources["vin_j"] and "{l1_j*vdd}" in sources["vin_j"]
    # the tested stage's clock moves only after the lead
    assert all("move" not in point for point in sources["vclk_tested"].split("pwl(")[1].split()[:16])


def test_held_side_is_static_from_the_wait_of_period_0():
    driver = load_description(ROOT, "ecrl_buf_1")
    (case,) = [case for case in setuphold.cases(JKFF, "J", "setup_rising") if dict(case.values)["K"] == (1, 1, 1)]
    assert case.held
    lines = setuphold.body(JKFF, driver, "J", "setup_rising", case)
    (held,) = [line for line in lines if line.startswith("vheld_k ")]
    assert pwl_times(held)[-1] == pytest.approx(8.5, abs=1e-6)
    assert held.rstrip(")").endswith("{v1_k*vdd}")
    assert not any(line.startswith("xdrive_k ") for line in lines)


def test_pipeline_session_starts_before_the_held_one_in_its_folder(monkeypatch, tmp_path):
    started = []

    class Recorder:
        def __init__(self, text, folder):
            started.append(folder)

    monkeypatch.setattr(setuphold, "Session", Recorder)
    driver = load_description(ROOT, "ecrl_buf_1")
    found = setuphold.cases(JKFF, "J", "hold_falling")
    # a held case comes first in this family
    assert found[0].held and not found[-1].held
    setuphold.Family(JKFF, driver, "J", "hold_falling", [], tmp_path, TYP.vdd, SETTINGS.thresholds)
    assert started == [tmp_path, tmp_path / "held"]


def test_outputs_fed_back_take_the_other_end_of_the_loads(monkeypatch, tmp_path):
    driver = load_description(ROOT, "ecrl_buf_1")
    case = setuphold.cases(JKFF, "J", "setup_rising")[0]
    lines = setuphold.body(JKFF, driver, "J", "setup_rising", case)
    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cload_")}
    assert loads["q3"] == loads["q3_n"] == "{fed}"
    assert {loads[name] for name in ("q", "q_n", "q1", "q1_n", "q2", "q2_n")} == {"{load}"}

    seen = []

    class Recorder:
        def __init__(self, text, folder):
            pass

        def transient(self, parameters, stop, step, measures, vectors=()):
            seen.append((parameters["load"], parameters["fed"]))
            raise CharError("stop")

    monkeypatch.setattr(setuphold, "Session", Recorder)
    family = setuphold.Family(JKFF, driver, "J", "setup_rising", [], tmp_path, TYP.vdd, SETTINGS.thresholds)
    for load in (1e-15, 40e-15):
        with pytest.raises(CharError):
            family.check(0.0, 2.5e-9, [1e-15, 40e-15], 7) if load == 1e-15 else family.search(2.5e-9, [40e-15, 1e-15], 7)
    assert seen == [(1e-15, 40e-15), (40e-15, 1e-15)]


def test_each_stage_reads_the_stage_before_and_the_first_the_last():
    assert [JKFF.sources(index) for index in range(4)] == [[3], [0], [1], [2]]
    assert decks.fed_back(JKFF) == [3]
    broken = dataclasses.replace(JKFF, stages=(dataclasses.replace(JKFF.first, set="J & QX_N"),) + JKFF.stages[1:])
    with pytest.raises(DescriptionError, match="reads QX_N, neither an input nor an output"):
        broken.sources(0)
