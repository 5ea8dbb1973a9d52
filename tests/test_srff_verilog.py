import re

import pytest

from test_verilog import TYPICAL, liberty_outputs, simulate
from conftest import ROOT

MODEL = ROOT / "verilog" / "ecrl_srff_1.v"
PHASES = ROOT / "tests" / "cases" / "verilog" / "srff_phases.v"

# every legal (S, R), each after a stored 0 and after a stored 1
PERIODS = [(0, 1), (0, 0), (1, 0), (0, 0), (1, 0), (0, 1), (0, 1), (1, 0), (0, 0), (0, 1), (0, 0)]


def phases(periods) -> list[dict]:
    """Wait with S and R applied, evaluate, hold with both dropped to 0, recover."""
    steps = []
    for s, r in periods:
        applied = {"S": s, "R": r}
        dropped = {"S": 0, "R": 0}
        steps += [dict(applied, VCLK=0), dict(applied, VCLK=1), dict(dropped, VCLK=1), dict(dropped, VCLK=0)]
    return steps


def verilog_outputs(model, tmp_path, steps) -> list[dict]:
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{step['S']}{step['R']}{step['VCLK']}\n" for step in steps))
    output = simulate([model], tmp_path, PHASES, [f'-DSTIMULUS="{stimulus}"'])
    found = re.findall(r"^step (\d+) Q=([01xz]) Q_N=([01xz])$", output, flags=re.MULTILINE)
    assert [int(step) for step, _, _ in found] == list(range(len(steps))), output
    return [{"Q": int(q) if q in "01" else q, "Q_N": int(q_n) if q_n in "01" else q_n} for _, q, q_n in found]


def test_srff_verilog_follows_the_liberty(tmp_path):
    steps = phases(PERIODS)
    expected = liberty_outputs(TYPICAL.read_text(), "ecrl_srff_1", steps)
    assert verilog_outputs(MODEL, tmp_path, steps) == expected
    # every legal pair evaluated after a stored 0 and after a stored 1
    stored = [outputs["Q"] for outputs in expected[1::4]]
    seen = {(PERIODS[index], stored[index - 1]) for index in range(1, len(PERIODS))}
    assert {(pair, value) for pair in [(0, 0), (0, 1), (1, 0)] for value in (0, 1)} <= seen


def test_set_hold_reset_hold(tmp_path):
    periods = [(1, 0)] + [(0, 0)] * 3 + [(0, 1)] + [(0, 0)] * 3
    outputs = verilog_outputs(MODEL, tmp_path, phases(periods))
    # Q in each evaluation and after its inputs drop in the hold, and both outputs low while VCLK is
    evaluated = [outputs[4 * period + 1]["Q"] for period in range(len(periods))]
    held = [outputs[4 * period + 2]["Q"] for period in range(len(periods))]
    assert evaluated == [1, 1, 1, 1, 0, 0, 0, 0] and held == evaluated
    assert all(outputs[4 * period + 1]["Q_N"] == 1 - evaluated[period] for period in range(len(periods)))
    assert all(step["Q"] == 0 and step["Q_N"] == 0 for step in outputs[3::4])


@pytest.mark.parametrize("swap", ["S", "hold"])
def test_broken_copies_differ_from_the_liberty(tmp_path, swap):
    text = MODEL.read_text()
    if swap == "S":
        # deliberate test bug on a copy: S and R exchanged in the model
        text, count = re.subn(r"case \(\{S, R\}\)", "case ({R, S})", text)
    else:
        # deliberate test bug on a copy: a D latch on S, so a hold clears the state
        text, count = re.subn(r"case \(\{S, R\}\).*?endcase", "IQ = S;", text, flags=re.DOTALL)
    assert count == 1
    model = tmp_path / "ecrl_srff_1.v"
    model.write_text(text)
    steps = phases(PERIODS)
    assert verilog_outputs(model, tmp_path, steps) != liberty_outputs(TYPICAL.read_text(), "ecrl_srff_1", steps)
