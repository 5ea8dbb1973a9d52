import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BENCH = ROOT / "tests" / "cases" / "verilog" / "buffer_bench.v"


def run_bench(model, tmp_path) -> int:
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    binary = tmp_path / "bench.vvp"
    subprocess.run([iverilog, "-o", str(binary), str(BENCH), str(model)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    found = re.search(r"^errors = (\d+)$", result.stdout, flags=re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return int(found.group(1))


def test_buffer_model(tmp_path):
    assert run_bench(ROOT / "verilog" / "ecrl_buf_1.v", tmp_path) == 0


def test_combinational_model_fails(tmp_path):
    # deliberate test bug on a copy: outputs follow the inputs, so nothing holds on 0/0
    text = (ROOT / "verilog" / "ecrl_buf_1.v").read_text()
    text = text.replace("assign Y = IQ & VCLK;", "assign Y = A & VCLK;")
    text = text.replace("assign Y_N = !IQ & VCLK;", "assign Y_N = A_N & VCLK;")
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(text)
    assert run_bench(model, tmp_path) > 0


def test_garbled_bench_output_fails(tmp_path):
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text((ROOT / "verilog" / "ecrl_buf_1.v").read_text().replace("endmodule", "endmodul"))
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(model, tmp_path)
