import re
import shutil
import subprocess

import pytest

from acorn_ecrl.char import liberty
from acorn_ecrl.description import evaluate
from conftest import ROOT

MODEL = ROOT / "verilog" / "ecrl_buf_1.v"
AND2 = ROOT / "verilog" / "ecrl_and2_1.v"
TYPICAL = ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib"
CASES = ROOT / "tests" / "cases" / "verilog"
BENCH = CASES / "buffer_bench.v"
RING = CASES / "crossed_ring.v"
PHASES = CASES / "and2_phases.v"


def simulate(models, tmp_path, bench, flags=()) -> str:
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    binary = tmp_path / "bench.vvp"
    subprocess.run([iverilog, *flags, "-o", str(binary), str(bench), *map(str, models)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def run_bench(model, tmp_path, bench=BENCH, flags=()) -> int:
    # the ring has an ecrl_and2_1 stage as well
    models = [model, AND2] if bench == RING else [model]
    output = simulate(models, tmp_path, bench, flags)
    found = re.search(r"^errors = (\d+)$", output, flags=re.MULTILINE)
    assert found, output
    return int(found.group(1))


def combinational_copy(tmp_path):
    # deliberate test bug on a copy: outputs follow the inputs, so nothing holds on 0/0
    text = MODEL.read_text()
    text = text.replace("assign Y = IQ & VCLK;", "assign Y = A & VCLK;")
    text = text.replace("assign Y_N = !IQ & VCLK;", "assign Y_N = A_N & VCLK;")
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(text)
    return model


def latch_copy(tmp_path):
    # deliberate test bug on a copy: a D latch open while VCLK is high, so 0/0 inputs clear it
    text, count = re.subn(r"case \(\{A, A_N\}\).*?endcase", "IQ = A;", MODEL.read_text(), flags=re.DOTALL)
    assert count == 1
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(text)
    return model


def test_buffer_model(tmp_path):
    assert run_bench(MODEL, tmp_path) == 0


def test_combinational_model_fails(tmp_path):
    assert run_bench(combinational_copy(tmp_path), tmp_path) > 0


def test_garbled_bench_output_fails(tmp_path):
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(MODEL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(model, tmp_path)


def test_crossed_ring_toggles(tmp_path):
    assert run_bench(MODEL, tmp_path, RING) == 0


def test_crossed_ring_combinational_copy_fails(tmp_path):
    assert run_bench(combinational_copy(tmp_path), tmp_path, RING) > 0


def test_crossed_ring_latch_copy_fails(tmp_path):
    assert run_bench(latch_copy(tmp_path), tmp_path, RING) > 0


def test_crossed_ring_toggles_with_the_specify_delays(tmp_path):
    # 100 MHz, the Liberty's nominal point, with the model's own delays
    assert run_bench(MODEL, tmp_path, RING, ["-gspecify", "-DQUARTER=2.5"]) == 0


def test_crossed_ring_sees_a_delay_longer_than_a_quarter(tmp_path):
    # deliberate test bug on a copy: outputs rise 4 ns after the clock, past the 2.5 ns quarter
    text = re.sub(r"\(VCLK => (Y|Y_N)\) = \([0-9.]+,", r"(VCLK => \1) = (4.000,", MODEL.read_text())
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(text)
    assert run_bench(model, tmp_path, RING, ["-gspecify", "-DQUARTER=2.5"]) > 0


# ecrl_and2_1 against its Liberty

# pairs (A, B) in the order of signoff's vectors, each after a high and after a low output
PAIRS = [(1, 1), (1, 1), (0, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 0), (1, 1)]


def phases(pairs) -> list[dict]:
    """Wait with the pair applied, evaluate, hold with both pairs dropped to 0, recover."""
    steps = []
    for a, b in pairs:
        pair = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}
        dropped = {pin: 0 for pin in pair}
        steps += [dict(pair, VCLK=0), dict(pair, VCLK=1), dict(dropped, VCLK=1), dict(dropped, VCLK=0)]
    return steps


def liberty_outputs(library_text: str, cell: str, steps: list[dict]) -> list[dict]:
    """Y and Y_N of the Liberty's statetable and functions after each step, from IQ = 0."""
    group = liberty.parse(library_text).find("cell", cell)
    assert len(group) == 1, f"no cell {cell}"
    (table,) = group[0].find("statetable")
    inputs = table.name.split(",")[0].split()
    rows = [row.replace(":", " ").split() for row in table.attributes["table"].split(",")]
    functions = {pin.name: pin.attributes["function"] for pin in group[0].find("pin") if "function" in pin.attributes}
    state, outputs = 0, []
    for step in steps:
        matches = [row for row in rows
                   if all(level == "-" or (level == "H") == bool(step[pin]) for pin, level in zip(inputs, row))]
        assert matches, f"no statetable row for {step}"
        following = matches[0][-1]
        state = {"H": 1, "L": 0, "N": state, "X": None}[following]
        assert state is not None, f"unknown state after {step}"
        outputs.append({pin: int(evaluate(function, dict(step, IQ=state)))
                        for pin, function in functions.items()})
    return outputs


def verilog_outputs(model, tmp_path, steps) -> list[dict]:
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{s['A']}{s['A_N']}{s['B']}{s['B_N']}{s['VCLK']}\n" for s in steps))
    output = simulate([model], tmp_path, PHASES, [f'-DSTIMULUS="{stimulus}"'])
    found = re.findall(r"^step (\d+) Y=([01xz]) Y_N=([01xz])$", output, flags=re.MULTILINE)
    assert [int(step) for step, _, _ in found] == list(range(len(steps))), output
    return [{"Y": int(y) if y in "01" else y, "Y_N": int(y_n) if y_n in "01" else y_n} for _, y, y_n in found]


def test_and2_verilog_follows_the_liberty(tmp_path):
    steps = phases(PAIRS)
    expected = liberty_outputs(TYPICAL.read_text(), "ecrl_and2_1", steps)
    assert verilog_outputs(AND2, tmp_path, steps) == expected
    # every pair evaluated after a high and after a low output
    values = [outputs["Y"] for outputs in expected[1::4]]
    seen = {(PAIRS[index], values[index - 1]) for index in range(1, len(PAIRS))}
    assert {(pair, value) for pair in [(0, 0), (0, 1), (1, 0), (1, 1)] for value in (0, 1)} <= seen


def test_and2_or_copy_differs_from_the_liberty(tmp_path):
    # deliberate test bug on a copy: the set tree reads A | B
    text, count = re.subn(r"case \(\{A & B,", "case ({A | B,", AND2.read_text())
    assert count == 1
    model = tmp_path / "ecrl_and2_1.v"
    model.write_text(text)
    steps = phases(PAIRS)
    assert verilog_outputs(model, tmp_path, steps) != liberty_outputs(TYPICAL.read_text(), "ecrl_and2_1", steps)


def test_liberty_without_the_cell_fails():
    with pytest.raises(AssertionError, match="no cell"):
        liberty_outputs(TYPICAL.read_text(), "nocell", phases(PAIRS))
