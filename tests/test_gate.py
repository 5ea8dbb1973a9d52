import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gate"
SCRIPT = ROOT / "benches" / "gate.py"
PERIOD = 10e-9
PEAK = 1.2
# (A, B) in periods 0 to 16, as written in gate.sp
SEQUENCE = [(0, 0), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (1, 1), (0, 1), (0, 1),
            (1, 0), (0, 1), (1, 1), (1, 0), (1, 0), (1, 1), (1, 1), (0, 0)]

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("gate", SCRIPT)
gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate)


@pytest.fixture
def waves():
    # typical run of gate.sp on the schematic, resampled every eighth of a period
    return gate.read_waves(CASES / "typ_100mhz.txt", gate.COLUMNS)


def hold_end(period):
    # VCLK3 rises from 3/4 of a period, so the gate's hold ends 5/4 into each period
    return period * PERIOD + 5 * PERIOD / 4


def row_at(waves, moment):
    return waves["time"].index(pytest.approx(moment, abs=1e-15))


def high_name(period):
    return "v(y)" if all(SEQUENCE[period]) else "v(y_n)"


def low_name(period):
    return "v(y_n)" if all(SEQUENCE[period]) else "v(y)"


def set_output(waves, name, period, fraction):
    waves[name][row_at(waves, hold_end(period))] = fraction * PEAK


# typical run of gate.sp

def test_typ_case(waves):
    figures = gate.gate_figures(waves, PEAK)
    assert figures["high_frac"] == pytest.approx(0.999793, abs=1e-6)
    assert figures["low_frac"] == pytest.approx(0.00507532, abs=1e-8)
    assert figures["wrong_values"] == 0


def test_pairs_are_the_deck_sequence(waves):
    _, ends = gate.hold_ends(waves, PEAK)
    assert gate.driven_pairs(waves, PEAK, ends, len(SEQUENCE)) == SEQUENCE


def test_sequence_holds_every_pair_after_every_pair():
    gate.check_order(SEQUENCE)


@pytest.mark.parametrize("pairs, message", [
    (SEQUENCE[:-1], "never step from 11 to 00$"),
    (SEQUENCE[1:], "never step from 00 to 00$"),
    ([(0, 0), (1, 1)] * 9, "never step from 00 to 00, 00 to 01, 00 to 10, 01 to 00, "),
])
def test_sequence_with_missing_steps_fails(pairs, message):
    with pytest.raises(gate.ChainError, match=message):
        gate.check_order(pairs)


# limits

@pytest.mark.parametrize("period", [5, 6])
def test_high_just_under_and_at_limit(waves, period):
    set_output(waves, high_name(period), period, 0.8999)
    assert gate.gate_figures(waves, PEAK)["high_frac"] == pytest.approx(0.8999)
    set_output(waves, high_name(period), period, 0.9)
    assert gate.gate_figures(waves, PEAK)["high_frac"] == pytest.approx(0.9)


@pytest.mark.parametrize("period", [9, 11])
def test_low_just_over_and_at_limit(waves, period):
    set_output(waves, low_name(period), period, 0.1001)
    assert gate.gate_figures(waves, PEAK)["low_frac"] == pytest.approx(0.1001)
    set_output(waves, low_name(period), period, 0.1)
    assert gate.gate_figures(waves, PEAK)["low_frac"] == pytest.approx(0.1)


def test_high_below_half_peak_is_a_wrong_value(waves):
    set_output(waves, high_name(14), 14, 0.5001)
    assert gate.gate_figures(waves, PEAK)["wrong_values"] == 0
    set_output(waves, high_name(14), 14, 0.4999)
    assert gate.gate_figures(waves, PEAK)["wrong_values"] == 1


def test_low_above_half_peak_is_a_wrong_value(waves):
    set_output(waves, low_name(3), 3, 0.4999)
    assert gate.gate_figures(waves, PEAK)["wrong_values"] == 0
    set_output(waves, low_name(3), 3, 0.5001)
    assert gate.gate_figures(waves, PEAK)["wrong_values"] == 1


def test_power_up_period_is_not_judged(waves):
    set_output(waves, high_name(0), 0, 0.2)
    set_output(waves, low_name(0), 0, 0.8)
    assert gate.gate_figures(waves, PEAK) == pytest.approx({"high_frac": 0.999793, "low_frac": 0.00507532, "wrong_values": 0}, abs=1e-6)


# worst of unequal values, both orders, on Y and on Y_N

@pytest.mark.parametrize("first, second", [(0.95, 0.93), (0.93, 0.95)])
def test_lowest_high(waves, first, second):
    set_output(waves, high_name(6), 6, first)
    set_output(waves, high_name(12), 12, second)
    assert gate.gate_figures(waves, PEAK)["high_frac"] == pytest.approx(0.93)


@pytest.mark.parametrize("first, second", [(0.06, 0.08), (0.08, 0.06)])
def test_highest_low(waves, first, second):
    set_output(waves, low_name(4), 4, first)
    set_output(waves, low_name(15), 15, second)
    assert gate.gate_figures(waves, PEAK)["low_frac"] == pytest.approx(0.08)


# wrong values

def test_swapped_outputs_are_all_wrong(waves):
    waves["v(y)"], waves["v(y_n)"] = waves["v(y_n)"], waves["v(y)"]
    figures = gate.gate_figures(waves, PEAK)
    assert figures["wrong_values"] == len(SEQUENCE) - 1
    assert figures["high_frac"] < 0.1
    assert figures["low_frac"] > 0.9


def test_one_swapped_period_is_one_wrong_value(waves):
    row = row_at(waves, hold_end(7))
    waves["v(y)"][row], waves["v(y_n)"][row] = waves["v(y_n)"][row], waves["v(y)"][row]
    assert gate.gate_figures(waves, PEAK)["wrong_values"] == 1


def test_or_gate_reads_wrong(waves):
    # Y high wherever A or B is 1, as an OR gate would leave it
    for period, pair in enumerate(SEQUENCE):
        high, low = ("v(y)", "v(y_n)") if any(pair) else ("v(y_n)", "v(y)")
        set_output(waves, high, period, 1.0)
        set_output(waves, low, period, 0.0)
    wrong = sum(any(pair) and not all(pair) for pair in SEQUENCE[1:])
    assert gate.gate_figures(waves, PEAK)["wrong_values"] == wrong == 8


# sources and clocks

def test_sources_both_low_fail(waves):
    # VCLK1's hold in period 8 ends 3/4 into the period
    row = row_at(waves, 8 * PERIOD + 3 * PERIOD / 4)
    waves["v(b0)"][row] = waves["v(b0_n)"][row] = 0.0
    with pytest.raises(gate.ChainError, match="v\\(b0\\) and v\\(b0_n\\) are not a complementary pair at the end of hold 8"):
        gate.gate_figures(waves, PEAK)


def test_sources_both_high_fail(waves):
    row = row_at(waves, 2 * PERIOD + 3 * PERIOD / 4)
    waves["v(a0)"][row] = waves["v(a0_n)"][row] = PEAK
    with pytest.raises(gate.ChainError, match="v\\(a0\\) and v\\(a0_n\\)"):
        gate.gate_figures(waves, PEAK)


def test_swapped_clocks_fail(waves):
    waves["v(vclk2)"], waves["v(vclk3)"] = waves["v(vclk3)"], waves["v(vclk2)"]
    with pytest.raises(gate.ChainError, match="lag"):
        gate.gate_figures(waves, PEAK)


@pytest.mark.parametrize("peak", [PEAK / 2, PEAK * 2, 0.0, float("nan")])
def test_wrong_peak_fails(waves, peak):
    with pytest.raises(gate.ChainError):
        gate.gate_figures(waves, peak)


def test_short_run_fails(waves):
    rows = sum(moment <= 12 * PERIOD for moment in waves["time"])
    short = {name: values[:rows] for name, values in waves.items()}
    with pytest.raises(gate.ChainError, match="never step"):
        gate.gate_figures(short, PEAK)


# missing or garbled data

@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("cut_row.txt", "values under"),
    ("no_column.txt", "no column v\\(y_n\\)$"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "no waveform"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(gate.ChainError, match=message):
        gate.read_waves(CASES / case, gate.COLUMNS)


def run_script(folder, vdd, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    shutil.copy(CASES / "typ_100mhz.txt", tmp_path / "gate.txt")
    done = run_script(tmp_path, "1.2")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout) == [
        ("high_frac", "0.999793"), ("low_frac", "0.00507532"), ("wrong_values", "0")]


@pytest.mark.parametrize("file, vdd, arguments", [
    ("garbled.txt", "1.2", []),
    ("no_column.txt", "1.2", []),
    ("header_only.txt", "1.2", []),
    ("typ_100mhz.txt", "", []),
    ("typ_100mhz.txt", "1.2 V", []),
    ("typ_100mhz.txt", "1.08", []),
    ("typ_100mhz.txt", "1.2", ["--sweep"]),
    (None, "1.2", []),
])
def test_script_fails_without_figures(tmp_path, file, vdd, arguments):
    if file:
        shutil.copy(CASES / file, tmp_path / "gate.txt")
    done = run_script(tmp_path, vdd, *arguments)
    assert done.returncode != 0
    assert done.stderr.startswith("gate: ")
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
    cells = [re.sub(r"(?m)^M", "XM", (ROOT / "cells" / name / f"{name}.cdl").read_text()) for name in ("ecrl_buf_1", "ecrl_and2_1")]
    title, bench = (ROOT / "benches" / "gate.sp").read_text().split("\n", 1)
    measures = [f".meas tran {name}_{period} find v({node}) at={hold_end(period):.4e}"
                for period in range(1, len(SEQUENCE)) for name, node in (("y", "y"), ("yn", "y_n"))]
    deck = [title, f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2", *cells, *measures, bench]
    (tmp_path / "gate.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=60)
    found = {name: float(value) / PEAK for name, value in re.findall(r"(?m)^(yn?_\d+)\s*=\s*(\S+)", done.stdout)}
    assert len(found) == 2 * (len(SEQUENCE) - 1), done.stdout[-2000:]
    # Y is high only where A = B = 1
    table = [(found[f"y_{period}"], found[f"yn_{period}"])[::1 if all(pair) else -1]
             for period, pair in enumerate(SEQUENCE) if period]
    by_hand = {
        "high_frac": min(high for high, _ in table),
        "low_frac": max(low for _, low in table),
        "wrong_values": sum(high <= 0.5 or low >= 0.5 for high, low in table),
    }
    figures = gate.gate_figures(gate.read_waves(tmp_path / "gate.txt", gate.COLUMNS), PEAK)
    assert figures["high_frac"] == pytest.approx(by_hand["high_frac"], abs=1e-4)
    assert figures["low_frac"] == pytest.approx(by_hand["low_frac"], abs=1e-4)
    assert figures["wrong_values"] == by_hand["wrong_values"] == 0
    assert by_hand["high_frac"] > 0.9 and by_hand["low_frac"] < 0.1
