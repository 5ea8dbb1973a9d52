import re
import shutil
import subprocess

import pytest

from conftest import ROOT

MODEL = ROOT / "verilog" / "ecrl_buf_1.v"
BENCH = ROOT / "tests" / "cases" / "verilog" / "buffer_bench.v"
RING = ROOT / "tests" / "cases" / "verilog" / "crossed_ring.v"


def run_bench(model, tmp_path, bench=BENCH, flags=()) -> int:
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    binary = tmp_path / "bench.vvp"
    subprocess.run([iverilog, *flags, "-o", str(binary), str(bench), str(model)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    found = re.search(r"^errors = (\d+)$", result.stdout, flags=re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout + result.stderr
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
