import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "srff"
SCRIPT = ROOT / "benches" / "srff_gate.py"
PERIOD = 10e-9
PEAK = 1.2
# (S, R) in periods 0 to 15, as written in srff_gate.sp
SEQUENCE = [(0, 0), (1, 0), (0, 0), (0, 0), (1, 0), (0, 0), (0, 1), (0, 0), (0, 0), (0, 1), (0, 1),
            (1, 0), (1, 0), (0, 1), (0, 0), (1, 0)]
# the value that each period leaves, power-up's Q = 0 in period 0
STORED = [0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1]
TYPICAL = {"high_frac": 0.999906, "low_frac": 0.00074288, "wrong_values": 0}

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("srff_gate", SCRIPT)
srff_gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(srff_gate)


@pytest.fixture
def waves():
    # typical run of srff_gate.sp on the schematic, resampled every eighth of a period
    return srff_gate.read_waves(CASES / "gate_typ_100mhz.txt", srff_gate.COLUMNS)


def hold_end(period):
    # VCLK3 rises from 3/4 of a period, so the flip-flop's hold ends 5/4 into each period
    return period * PERIOD + 5 * PERIOD / 4


def row_at(waves, moment):
    return waves["time"].index(pytest.approx(moment, abs=1e-15))


def high_name(period):
    return "v(q)" if STORED[period] else "v(q_n)"


def low_name(period):
    return "v(q_n)" if STORED[period] else "v(q)"


def set_output(waves, name, period, fraction):
    waves[name][row_at(waves, hold_end(period))] = fraction * PEAK


def set_source(waves, pair, period, levels):
    # VCLK1's hold ends 3/4 into the period
    row = row_at(waves, period * PERIOD + 3 * PERIOD / 4)
    for name, level in zip(pair, levels):
        waves[name][row] = level * PEAK


# typical run of srff_gate.sp

def test_typ_case(waves):
    assert srff_gate.gate_figures(waves, PEAK) == pytest.approx(TYPICAL, abs=1e-6)


def test_inputs_are_the_deck_sequence(waves):
    _, ends = srff_gate.hold_ends(waves, PEAK)
    assert srff_gate.driven_inputs(waves, PEAK, ends, len(SEQUENCE)) == SEQUENCE


def test_stored_values_follow_set_and_reset():
    assert srff_gate.stored_values(SEQUENCE) == [None, *STORED[1:]]


def test_sequence_reaches_every_action_after_each_value():
    srff_gate.check_order(SEQUENCE, srff_gate.stored_values(SEQUENCE))


@pytest.mark.parametrize("inputs, message", [
    (SEQUENCE[:11], "never reach set after a stored 0$"),
    ([(0, 0), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (0, 1), (1, 0)], "never reach set after a stored 1, reset after a stored 0$"),
    ([(0, 0), (1, 0), (0, 1)] * 6, "never reach set after a stored 1, reset after a stored 0, hold after a stored 1$"),
    ([(0, 0), (0, 0), *SEQUENCE[1:]], "period 1 holds the value of power-up"),
])
def test_sequence_with_missing_steps_fails(inputs, message):
    with pytest.raises(srff_gate.ChainError, match=message):
        srff_gate.check_order(inputs, srff_gate.stored_values(inputs))


# limits

@pytest.mark.parametrize("period", [3, 8])
def test_high_just_under_and_at_limit(waves, period):
    set_output(waves, high_name(period), period, 0.8999)
    assert srff_gate.gate_figures(waves, PEAK)["high_frac"] == pytest.approx(0.8999)
    set_output(waves, high_name(period), period, 0.9)
    assert srff_gate.gate_figures(waves, PEAK)["high_frac"] == pytest.approx(0.9)


@pytest.mark.parametrize("period", [5, 14])
def test_low_just_over_and_at_limit(waves, period):
    set_output(waves, low_name(period), period, 0.1001)
    assert srff_gate.gate_figures(waves, PEAK)["low_frac"] == pytest.approx(0.1001)
    set_output(waves, low_name(period), period, 0.1)
    assert srff_gate.gate_figures(waves, PEAK)["low_frac"] == pytest.approx(0.1)


def test_high_below_half_peak_is_a_wrong_value(waves):
    set_output(waves, high_name(12), 12, 0.5001)
    assert srff_gate.gate_figures(waves, PEAK)["wrong_values"] == 0
    set_output(waves, high_name(12), 12, 0.4999)
    assert srff_gate.gate_figures(waves, PEAK)["wrong_values"] == 1


def test_low_above_half_peak_is_a_wrong_value(waves):
    set_output(waves, low_name(9), 9, 0.4999)
    assert srff_gate.gate_figures(waves, PEAK)["wrong_values"] == 0
    set_output(waves, low_name(9), 9, 0.5001)
    assert srff_gate.gate_figures(waves, PEAK)["wrong_values"] == 1


def test_power_up_period_is_not_judged(waves):
    set_output(waves, "v(q)", 0, 0.8)
    set_output(waves, "v(q_n)", 0, 0.2)
    assert srff_gate.gate_figures(waves, PEAK) == pytest.approx(TYPICAL, abs=1e-6)


# worst of unequal values, both orders, on Q and on Q_N

@pytest.mark.parametrize("first, second", [(0.95, 0.93), (0.93, 0.95)])
def test_lowest_high(waves, first, second):
    set_output(waves, high_name(2), 2, first)
    set_output(waves, high_name(10), 10, second)
    assert srff_gate.gate_figures(waves, PEAK)["high_frac"] == pytest.approx(0.93)


@pytest.mark.parametrize("first, second", [(0.06, 0.08), (0.08, 0.06)])
def test_highest_low(waves, first, second):
    set_output(waves, low_name(7), 7, first)
    set_output(waves, low_name(15), 15, second)
    assert srff_gate.gate_figures(waves, PEAK)["low_frac"] == pytest.approx(0.08)


# wrong values

def test_swapped_outputs_are_all_wrong(waves):
    waves["v(q)"], waves["v(q_n)"] = waves["v(q_n)"], waves["v(q)"]
    figures = srff_gate.gate_figures(waves, PEAK)
    assert figures["wrong_values"] == len(SEQUENCE) - 1
    assert figures["high_frac"] < 0.1
    assert figures["low_frac"] > 0.9


def test_one_swapped_period_is_one_wrong_value(waves):
    row = row_at(waves, hold_end(7))
    waves["v(q)"][row], waves["v(q_n)"][row] = waves["v(q_n)"][row], waves["v(q)"][row]
    assert srff_gate.gate_figures(waves, PEAK)["wrong_values"] == 1


def test_cell_without_memory_reads_wrong(waves):
    # Q high only where S is 1, as a buffer of S would leave it
    for period, (set_input, _) in enumerate(SEQUENCE):
        high, low = ("v(q)", "v(q_n)") if set_input else ("v(q_n)", "v(q)")
        set_output(waves, high, period, 1.0)
        set_output(waves, low, period, 0.0)
    # holds of a stored 1 in periods 2, 3 and 5
    assert srff_gate.gate_figures(waves, PEAK)["wrong_values"] == 3


# sources and clocks

def test_sources_both_low_fail(waves):
    set_source(waves, ("v(r0)", "v(r0_n)"), 8, (0, 0))
    with pytest.raises(srff_gate.ChainError, match="v\\(r0\\) and v\\(r0_n\\) are not a complementary pair at the end of hold 8"):
        srff_gate.gate_figures(waves, PEAK)


def test_sources_both_high_fail(waves):
    set_source(waves, ("v(s0)", "v(s0_n)"), 2, (1, 1))
    with pytest.raises(srff_gate.ChainError, match="v\\(s0\\) and v\\(s0_n\\)"):
        srff_gate.gate_figures(waves, PEAK)


def test_set_and_reset_together_fail(waves):
    set_source(waves, ("v(r0)", "v(r0_n)"), 4, (1, 0))
    with pytest.raises(srff_gate.ChainError, match="S and R are both 1 in period 4"):
        srff_gate.gate_figures(waves, PEAK)


def test_swapped_clocks_fail(waves):
    waves["v(vclk2)"], waves["v(vclk3)"] = waves["v(vclk3)"], waves["v(vclk2)"]
    with pytest.raises(srff_gate.ChainError, match="lag"):
        srff_gate.gate_figures(waves, PEAK)


@pytest.mark.parametrize("peak", [PEAK / 2, PEAK * 2, 0.0, float("nan")])
def test_wrong_peak_fails(waves, peak):
    with pytest.raises(srff_gate.ChainError):
        srff_gate.gate_figures(waves, peak)


def test_short_run_fails(waves):
    rows = sum(moment <= 11 * PERIOD for moment in waves["time"])
    short = {name: values[:rows] for name, values in waves.items()}
    with pytest.raises(srff_gate.ChainError, match="never reach"):
        srff_gate.gate_figures(short, PEAK)


# missing or garbled data

@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("cut_row.txt", "values under"),
    ("no_column.txt", "no column v\\(q_n\\)$"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "no waveform"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(srff_gate.ChainError, match=message):
        srff_gate.read_waves(CASES / case, srff_gate.COLUMNS)


def run_script(folder, vdd, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    shutil.copy(CASES / "gate_typ_100mhz.txt", tmp_path / "srff_gate.txt")
    done = run_script(tmp_path, "1.2")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout) == [
        ("high_frac", "0.999906"), ("low_frac", "0.00074288"), ("wrong_values", "0")]


@pytest.mark.parametrize("file, vdd, arguments", [
    ("garbled.txt", "1.2", []),
    ("cut_row.txt", "1.2", []),
    ("no_column.txt", "1.2", []),
    ("header_only.txt", "1.2", []),
    ("retention_typ_10mhz.txt", "1.2", []),
    ("gate_typ_100mhz.txt", "", []),
    ("gate_typ_100mhz.txt", "1.2 V", []),
    ("gate_typ_100mhz.txt", "1.08", []),
    ("gate_typ_100mhz.txt", "1.2", ["--sweep"]),
    (None, "1.2", []),
])
def test_script_fails_without_figures(tmp_path, file, vdd, arguments):
    if file:
        shutil.copy(CASES / file, tmp_path / "srff_gate.txt")
    done = run_script(tmp_path, vdd, *arguments)
    assert done.returncode != 0
    assert done.stderr.startswith("srff_gate: ")
    assert "=" not in done.stdout


def test_script_without_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment | {"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


# second method: ngspice measures at hand-computed times, on the schematic at tt

@pytest.mark.ngspice
def test_figures_agree_with_measures(tmp_path):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    cells = [re.sub(r"(?m)^M", "XM", (ROOT / "cells" / name / f"{name}.cdl").read_text()) for name in ("ecrl_buf_1", "ecrl_srff_1")]
    title, bench = (ROOT / "benches" / "srff_gate.sp").read_text().split("\n", 1)
    measures = [f".meas tran {name}_{period} find v({node}) at={hold_end(period):.4e}"
                for period in range(1, len(SEQUENCE)) for name, node in (("q", "q"), ("qn", "q_n"))]
    deck = [title, f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2", *cells, *measures, bench]
    (tmp_path / "srff_gate.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "srff_gate.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True)
    found = {name: float(value) / PEAK for name, value in re.findall(r"(?m)^(qn?_\d+)\s*=\s*(\S+)", done.stdout)}
    assert len(found) == 2 * (len(SEQUENCE) - 1), done.stdout[-2000:]
    # Q is high wherever the stored value is 1
    table = [(found[f"q_{period}"], found[f"qn_{period}"])[::1 if STORED[period] else -1] for period in range(1, len(SEQUENCE))]
    by_hand = {
        "high_frac": min(high for high, _ in table),
        "low_frac": max(low for _, low in table),
        "wrong_values": sum(high <= 0.5 or low >= 0.5 for high, low in table),
    }
    figures = srff_gate.gate_figures(srff_gate.read_waves(tmp_path / "srff_gate.txt", srff_gate.COLUMNS), PEAK)
    assert figures["high_frac"] == pytest.approx(by_hand["high_frac"], abs=1e-4)
    assert figures["low_frac"] == pytest.approx(by_hand["low_frac"], abs=1e-4)
    assert figures["wrong_values"] == by_hand["wrong_values"] == 0
    assert by_hand["high_frac"] > 0.9 and by_hand["low_frac"] < 0.1
