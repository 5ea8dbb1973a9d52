import shutil
import subprocess

import pytest

from conftest import ROOT

RING = ROOT / "tests" / "cases" / "sta" / "crossed_ring.v"
TYPICAL = ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib"

# four phases of 10 ns, each high from the middle of its rise to the middle of its fall
SCRIPT = """read_liberty {liberty}
read_verilog {ring}
link_design ring
create_clock -name c1 -period 10 -waveform {{1.25 6.25}} [get_ports VCLK1]
create_clock -name c2 -period 10 -waveform {{3.75 8.75}} [get_ports VCLK2]
create_clock -name c3 -period 10 -waveform {{6.25 11.25}} [get_ports VCLK3]
create_clock -name c4 -period 10 -waveform {{8.75 13.75}} [get_ports VCLK4]
set_input_transition -rise 1.5 [all_inputs]
set_input_transition -fall 0.5 [all_inputs]
set_load 0.004 [get_ports Y4]
set_output_delay 0 -clock c1 [get_ports Y4]
report_checks -path_delay max
check_setup -verbose
puts "sta done"
"""


def run_sta(tmp_path) -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "ring.tcl"
    script.write_text(SCRIPT.format(liberty=TYPICAL, ring=RING))
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "sta done" in output, output
    return output


def test_sta_reads_the_ring(tmp_path):
    assert "Startpoint" in run_sta(tmp_path)


@pytest.mark.xfail(strict=True, reason="design review T1: the data arcs and the arcs from VCLK are combinational, so"
                                       " OpenSTA sees the crossed ring as six combinational loops and times paths"
                                       " through all four stages; how STA must see a stage is open for the block step")
def test_sta_sees_no_loop_in_the_crossed_ring(tmp_path):
    assert "combinational loop" not in run_sta(tmp_path)
