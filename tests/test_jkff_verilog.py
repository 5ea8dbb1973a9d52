import re

import pytest

from acorn_ecrl.char import liberty
from acorn_ecrl.description import evaluate
from conftest import ROOT
from test_verilog import TYPICAL, liberty_outputs, phases as and2_phases, simulate

MODEL = ROOT / "verilog" / "ecrl_jkff_1.v"
AND2 = ROOT / "verilog" / "ecrl_and2_1.v"
CASES = ROOT / "tests" / "cases"
PHASES = CASES / "verilog" / "jkff_phases.v"
COUNTER = CASES / "verilog" / "counter.v"
STATETABLES = CASES / "jkff" / "statetables.lib"
INPUTS = ["J", "J_N", "K", "K_N"]
CLOCKS = ["VCLK1", "VCLK2", "VCLK3", "VCLK4"]
OUTPUTS = ["Q", "Q_N", "Q1", "Q1_N", "Q2", "Q2_N", "Q3", "Q3_N"]
PERIODS = 20
STEPS_A_PERIOD = 10
EVALUATED, DROPPED = 1, 4

# (J, K) a period: every pair after a stored 0 and after a stored 1, and toggles running
TOGGLES = [(0, 1), (1, 0), (0, 1), (0, 0), (1, 1), (0, 0), (1, 1), (0, 1), (1, 0), (1, 0), (1, 1), (1, 1), (1, 1), (0, 0)]


def phases(periods) -> list[dict]:
    """Each period as the clock edges in time order, with the data steps of VCLK1's phases among
    them: J and K applied in VCLK1's wait, held through its evaluate, dropped to 0/0 in its hold
    while Q3 is still up, and left at 0/0 through its recovery. Every clock waits for its first
    rise, so Q3 is 0/0 while the basic cell evaluates in period 0."""
    levels = dict.fromkeys(INPUTS + CLOCKS, 0)
    steps = []

    def step(**changes):
        levels.update(changes)
        steps.append(dict(levels))

    for j, k in periods:
        step(J=j, J_N=1 - j, K=k, K_N=1 - k)
        step(VCLK1=1)
        step(VCLK3=0)
        step(VCLK2=1)
        step(J=0, J_N=0, K=0, K_N=0)
        step(VCLK4=0)
        step(VCLK3=1)
        step(VCLK1=0)
        step(VCLK4=1)
        step(VCLK2=0)
    return steps


def statetable_outputs(library_text: str, cell: str, steps: list[dict]) -> list[dict]:
    """Every output of the Liberty's statetable and functions after each step, from every internal
    node at 0. A row may name inputs, clocks and internal nodes among its input columns. The table
    is applied until no node changes, because one stage's state feeds another's rows."""
    group = liberty.parse(library_text).find("cell", cell)
    assert len(group) == 1, f"no cell {cell}"
    tables = group[0].find("statetable")
    assert len(tables) == 1, f"{cell} has {len(tables)} statetables, not one"
    names, nodes = (part.split() for part in tables[0].name.split(","))
    rows = []
    for text in tables[0].attributes["table"].split(","):
        columns = [part.split() for part in text.split(":")]
        assert [len(part) for part in columns] == [len(names), len(nodes), len(nodes)], f"cannot read the row {text.strip()!r}"
        assert all(level in ("H", "L", "-") for level in columns[0]), f"a level the steps cannot drive in {text.strip()!r}"
        assert all(level in ("H", "L", "-", "L/H", "H/L") for level in columns[1]), f"a state it cannot hold in {text.strip()!r}"
        assert all(level in ("H", "L", "N", "X", "L/H", "H/L") for level in columns[2]), f"a next state it cannot take in {text.strip()!r}"
        rows.append(columns)
    functions = {pin.name: pin.attributes.get("function", pin.attributes.get("state_function"))
                 for pin in group[0].find("pin")}
    functions = {pin: function for pin, function in functions.items() if function and pin not in nodes}

    def level_of(name, values):
        if name in values:
            return values[name]
        assert name in functions, f"the statetable reads {name}, neither a driven pin, a node nor an output"
        return int(evaluate(functions[name], values))

    def matches(level, value):
        return level in ("-", "L/H", "H/L") or (level == "H") == bool(value)

    def following(current, now, after):
        if after in ("L/H", "H/L"):
            assert now in ("L/H", "H/L"), f"next state {after} under a current {now}"
            return current if after == now else 1 - current
        return {"H": 1, "L": 0, "N": current, "X": None}[after]

    state, outputs = dict.fromkeys(nodes, 0), []
    for step in steps:
        for _ in range(len(nodes) + 2):
            values = dict(step, **state)
            inputs = [level_of(name, values) for name in names]
            found = [row for row in rows
                     if all(map(matches, row[0], inputs)) and all(map(matches, row[1], state.values()))]
            assert found, f"no statetable row for {values}"
            after = {tuple(following(state[node], now, next_level) for node, now, next_level in zip(nodes, row[1], row[2]))
                     for row in found}
            assert len(after) == 1, f"statetable rows disagree for {values}"
            settled = dict(zip(nodes, after.pop()))
            assert None not in settled.values(), f"unknown state after {step}"
            if settled == state:
                break
            state = settled
        else:
            raise AssertionError(f"the statetable does not settle after {step}")
        outputs.append({pin: int(evaluate(function, dict(step, **state))) for pin, function in functions.items()})
    return outputs


def verilog_outputs(model, tmp_path, steps) -> list[dict]:
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join("".join(str(step[pin]) for pin in INPUTS + CLOCKS) + "\n" for step in steps))
    output = simulate([model], tmp_path, PHASES, [f'-DSTIMULUS="{stimulus}"'])
    pattern = r"^step (\d+) " + " ".join(f"{pin}=([01xz])" for pin in OUTPUTS) + "$"
    found = re.findall(pattern, output, flags=re.MULTILINE)
    assert [int(step) for step, *_ in found] == list(range(len(steps))), output
    return [{pin: int(level) if level in "01" else level for pin, level in zip(OUTPUTS, levels)} for _, *levels in found]


def broken_copy(tmp_path):
    # deliberate test bug on a copy: the basic cell takes J·!IQ3 + !K·IQ3 while VCLK1 is high, so
    # J = K = 0 in its hold reads as a hold of IQ3 and undoes the toggle
    text, count = re.subn(r"case \(\{J & Q3_N \| K_N & Q3,.*?endcase", "IQ = J & !IQ3 | !K & IQ3;",
                          MODEL.read_text(), flags=re.DOTALL)
    assert count == 1
    model = tmp_path / "ecrl_jkff_1.v"
    model.write_text(text)
    return model


# the model against the typical Liberty

def test_jkff_verilog_follows_the_liberty(tmp_path):
    steps = phases(TOGGLES)
    expected = statetable_outputs(TYPICAL.read_text(), "ecrl_jkff_1", steps)
    assert verilog_outputs(MODEL, tmp_path, steps) == expected
    # every J and K evaluated after a stored 0 and after a stored 1
    stored = [outputs["Q"] for outputs in expected[EVALUATED::STEPS_A_PERIOD]]
    seen = {(TOGGLES[period], stored[period - 1]) for period in range(1, len(TOGGLES))}
    assert {(pair, value) for pair in [(0, 0), (0, 1), (1, 0), (1, 1)] for value in (0, 1)} <= seen


def test_broken_copy_differs_from_the_liberty(tmp_path):
    steps = phases(TOGGLES)
    assert verilog_outputs(broken_copy(tmp_path), tmp_path, steps) != statetable_outputs(TYPICAL.read_text(), "ecrl_jkff_1", steps)


# J and K drop in VCLK1's hold

# Period 0 only resets: Q3 is 0/0 while the basic cell first evaluates, so its set tree is off.
AFTER_POWER_UP = (0, 1)


def test_toggle_stands_when_j_and_k_drop(tmp_path):
    periods = [AFTER_POWER_UP, (1, 0), (1, 1), (0, 0), (1, 1), (0, 0)]
    outputs = verilog_outputs(MODEL, tmp_path, phases(periods))
    evaluated = [outputs[STEPS_A_PERIOD * period + EVALUATED]["Q"] for period in range(len(periods))]
    dropped = [outputs[STEPS_A_PERIOD * period + DROPPED]["Q"] for period in range(len(periods))]
    # Q3 as the next period's basic cell reads it
    fed_back = [outputs[STEPS_A_PERIOD * period + EVALUATED]["Q3"] for period in range(1, len(periods))]
    assert evaluated == [0, 1, 0, 0, 1, 1]
    assert dropped == evaluated
    assert fed_back == evaluated[:-1]


def test_broken_copy_undoes_the_toggle(tmp_path):
    periods = [AFTER_POWER_UP, (1, 1), (0, 0)]
    outputs = verilog_outputs(broken_copy(tmp_path), tmp_path, phases(periods))
    # the toggle evaluates, then falls back to the old value as J and K drop
    assert outputs[STEPS_A_PERIOD + EVALUATED]["Q"] == 1
    assert outputs[STEPS_A_PERIOD + DROPPED]["Q"] == 0


# the paper's counter

def counter_states(model, tmp_path, flags=()) -> list[str]:
    output = simulate([model, AND2], tmp_path, COUNTER, flags)
    found = re.findall(r"^period (\d+) state ([01x]{4})$", output, flags=re.MULTILINE)
    assert [int(period) for period, _ in found] == list(range(PERIODS)), output
    return [state for _, state in found]


COUNTING = [f"{period % 16:04b}" for period in range(PERIODS)]


def test_counter_counts_16_states_in_order(tmp_path):
    assert counter_states(MODEL, tmp_path) == COUNTING


def test_counter_counts_with_the_specify_delays(tmp_path):
    # 100 MHz, the Liberty's nominal point, with the models' own delays
    assert counter_states(MODEL, tmp_path, ["-gspecify", "-DQUARTER=2.5"]) == COUNTING


def test_counter_of_the_broken_copy_fails(tmp_path):
    states = counter_states(broken_copy(tmp_path), tmp_path)
    assert states != COUNTING
    # only flip-flop 0, whose J and K are tied and never drop, toggles
    assert states == ["0001", "0000"] * (PERIODS // 2)


# the statetable reader

def test_statetable_reader_agrees_on_the_and2():
    steps = and2_phases([(1, 1), (0, 0), (1, 0), (1, 1), (0, 1)])
    text = TYPICAL.read_text()
    assert statetable_outputs(text, "ecrl_and2_1", steps) == liberty_outputs(text, "ecrl_and2_1", steps)


def test_statetable_reader_reads_a_node_among_the_inputs():
    steps = [{"D": 1, "VCLK1": 1, "VCLK2": 0}, {"D": 0, "VCLK1": 0, "VCLK2": 0}, {"D": 0, "VCLK1": 0, "VCLK2": 1},
             {"D": 0, "VCLK1": 1, "VCLK2": 1}, {"D": 1, "VCLK1": 0, "VCLK2": 0}]
    outputs = statetable_outputs(STATETABLES.read_text(), "shift", steps)
    assert [(step["Q"], step["Q1"]) for step in outputs] == [(1, 0), (0, 0), (0, 1), (0, 0), (0, 0)]


@pytest.mark.parametrize("cell, message", [
    ("nocell", "no cell nocell"),
    ("latches", "has 0 statetables"),
    ("cut_row", "cannot read the row"),
    ("edge_row", "a level the steps cannot drive"),
    ("no_row", "no statetable row"),
    ("disagree", "statetable rows disagree"),
    ("unknown", "unknown state"),
    ("ring", "does not settle"),
    ("stranger", "reads E, neither"),
])
def test_statetable_reader_refuses(cell, message):
    steps = [{"D": 1, "VCLK1": 1, "VCLK2": 1}]
    with pytest.raises(AssertionError, match=message):
        statetable_outputs(STATETABLES.read_text(), cell, steps)
