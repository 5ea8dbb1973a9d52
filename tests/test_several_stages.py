import dataclasses
import itertools
import re

import pytest

from acorn_ecrl.char import CharError, decks, liberty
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
