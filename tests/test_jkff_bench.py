import importlib.util
import os
import re
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "jkff"
SCRIPT = ROOT / "benches" / "jkff.py"
PERIOD = 10e-9
PEAK = 1.2
# (J, K) in periods 1 to 12, as written in jkff.sp; period 0 sees 0/0 and powers up to Q = 0
SEQUENCE = [None, (1, 0), (0, 1), (0, 0), (1, 1), (0, 0), (1, 1), (0, 1), (1, 0), (1, 0), (1, 1), (1, 1), (1, 1)]
STORED = [0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0]
TYPICAL = {"high_frac": 0.999852, "low_frac": 0.0815545, "wrong_periods": 0}
PAIRS = [("v(q)", "v(q_n)"), ("v(q1)", "v(q1_n)"), ("v(q2)", "v(q2_n)"), ("v(q3)", "v(q3_n)")]
Q3 = 3

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("jkff", SCRIPT)
jkff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jkff)


@pytest.fixture
def waves():
    # typical run of jkff.sp on the schematic, resampled every eighth of a period
    return jkff.read_waves(CASES / "typ_100mhz.txt", jkff.COLUMNS)


def hold_end(stage, period):
    # VCLK1 rises from a quarter period, so stage 0 ends its hold 3/4 into the period and each later stage a quarter after
    return period * PERIOD + (stage + 3) * PERIOD / 4


def row_at(waves, moment):
    return waves["time"].index(pytest.approx(moment, abs=1e-15))


def high_name(stage, period):
    return PAIRS[stage][0] if STORED[period] else PAIRS[stage][1]


def low_name(stage, period):
    return PAIRS[stage][1] if STORED[period] else PAIRS[stage][0]


def set_output(waves, name, stage, period, fraction):
    waves[name][row_at(waves, hold_end(stage, period))] = fraction * PEAK


def set_pair(waves, stage, period, true, inverse):
    row = row_at(waves, hold_end(stage, period))
    waves[PAIRS[stage][0]][row], waves[PAIRS[stage][1]][row] = true * PEAK, inverse * PEAK


def swap_q3(waves, period):
    row = row_at(waves, hold_end(Q3, period))
    waves["v(q3)"][row], waves["v(q3_n)"][row] = waves["v(q3_n)"][row], waves["v(q3)"][row]


def set_source(waves, pair, period, levels):
    # the sources of period n are read at the end of VCLK3's hold in period n - 1
    row = row_at(waves, (period + 0.25) * PERIOD)
    for name, level in zip(pair, levels):
        waves[name][row] = level * PEAK


def figures_of(waves):
    return jkff.jkff_figures(waves, PEAK)


def write(waves, path, names):
    lines = [" ".join(names)] + [" ".join(f"{waves[name][row]:.10e}" for name in names) for row in range(len(waves["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


# typical run of jkff.sp

def test_typ_case(waves):
    assert figures_of(waves) == pytest.approx(TYPICAL, abs=1e-6)


def test_inputs_are_the_deck_sequence(waves):
    _, ends = jkff.hold_ends(waves, PEAK)
    assert jkff.driven_inputs(waves, PEAK, ends, len(SEQUENCE)) == SEQUENCE


def test_stored_values_follow_the_jk_function():
    assert jkff.stored_values(SEQUENCE) == [None, *STORED[1:]]


@pytest.mark.parametrize("j, k, value", list(product((0, 1), repeat=3)))
def test_next_value_is_j_and_not_q3_or_not_k_and_q3(j, k, value):
    assert jkff.next_value((j, k), value) == int(j and not value or not k and value)


@pytest.mark.parametrize("pair", list(product((0, 1), repeat=2)))
def test_next_value_without_a_value_before(pair):
    assert jkff.next_value(pair, None) == {(1, 0): 1, (0, 1): 0}.get(pair)


def test_sequence_reaches_every_action_after_each_value():
    jkff.check_order(SEQUENCE, jkff.stored_values(SEQUENCE))


@pytest.mark.parametrize("inputs, message", [
    (SEQUENCE[:9], "never reach set after a stored 1$"),
    ([None, (1, 0), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (0, 1), (1, 0), (1, 0)],
     "never reach toggle after a stored 0, toggle after a stored 1$"),
    ([None, (0, 1), (1, 1), (1, 1), (1, 1)], "never reach hold after a stored 0, hold after a stored 1, set after a stored 0, "),
    ([None, (0, 0), *SEQUENCE[2:]], "period 1 holds the value of power-up"),
    ([None, (1, 1), *SEQUENCE[2:]], "period 1 holds the value of power-up"),
    ([None], "period 1 holds the value of power-up"),
])
def test_sequence_with_missing_steps_fails(inputs, message):
    with pytest.raises(jkff.ChainError, match=message):
        jkff.check_order(inputs, jkff.stored_values(inputs))


# limits, on every pair

@pytest.mark.parametrize("stage, period", [(0, 3), (1, 8), (2, 11), (3, 2)])
def test_high_just_under_and_at_limit(waves, stage, period):
    set_output(waves, high_name(stage, period), stage, period, 0.8999)
    assert figures_of(waves)["high_frac"] == pytest.approx(0.8999)
    set_output(waves, high_name(stage, period), stage, period, 0.9)
    assert figures_of(waves)["high_frac"] == pytest.approx(0.9)


@pytest.mark.parametrize("stage, period", [(0, 5), (1, 2), (2, 12), (3, 9)])
def test_low_just_over_and_at_limit(waves, stage, period):
    set_output(waves, low_name(stage, period), stage, period, 0.1001)
    assert figures_of(waves)["low_frac"] == pytest.approx(0.1001)
    set_output(waves, low_name(stage, period), stage, period, 0.1)
    assert figures_of(waves)["low_frac"] == pytest.approx(0.1)


def test_power_up_period_is_not_judged(waves):
    for stage in range(4):
        set_pair(waves, stage, 0, 0.8, 0.2)
    assert figures_of(waves) == pytest.approx(TYPICAL, abs=1e-6)


# worst of unequal values, both orders, across pairs and periods

@pytest.mark.parametrize("first, second", [(0.95, 0.93), (0.93, 0.95)])
def test_lowest_high(waves, first, second):
    set_output(waves, high_name(0, 4), 0, 4, first)
    set_output(waves, high_name(3, 10), 3, 10, second)
    assert figures_of(waves)["high_frac"] == pytest.approx(0.93)


@pytest.mark.parametrize("first, second", [(0.091, 0.095), (0.095, 0.091)])
def test_highest_low(waves, first, second):
    set_output(waves, low_name(2, 6), 2, 6, first)
    set_output(waves, low_name(1, 11), 1, 11, second)
    assert figures_of(waves)["low_frac"] == pytest.approx(0.095)


# wrong periods

@pytest.mark.parametrize("period", [1, len(SEQUENCE) - 1])
def test_faulty_first_and_last_period_count_once(waves, period):
    # period 2 resets, so it does not depend on what period 1 left
    swap_q3(waves, period)
    assert figures_of(waves)["wrong_periods"] == 1


def test_wrong_value_before_a_hold_counts_twice(waves):
    # the hold in period 5 is judged against what Q3 read in period 4
    swap_q3(waves, 4)
    assert figures_of(waves)["wrong_periods"] == 2


def test_wrong_value_before_a_set_counts_once(waves):
    swap_q3(waves, 7)
    assert figures_of(waves)["wrong_periods"] == 1


def test_q3_high_just_past_half_the_peak(waves):
    set_output(waves, high_name(Q3, 9), Q3, 9, 0.5001)
    assert figures_of(waves)["wrong_periods"] == 0
    set_output(waves, high_name(Q3, 9), Q3, 9, 0.4999)
    # period 9 reads no value and the toggle in period 10 has none to invert
    assert figures_of(waves)["wrong_periods"] == 2


def test_q3_low_just_past_half_the_peak(waves):
    set_output(waves, low_name(Q3, 7), Q3, 7, 0.4999)
    assert figures_of(waves)["wrong_periods"] == 0
    set_output(waves, low_name(Q3, 7), Q3, 7, 0.5001)
    assert figures_of(waves)["wrong_periods"] == 1


def test_only_q3_is_judged_for_wrong_periods(waves):
    for stage in range(3):
        set_pair(waves, stage, 6, 1 - STORED[6], STORED[6])
    figures = figures_of(waves)
    assert figures["wrong_periods"] == 0
    assert figures["high_frac"] == 0 and figures["low_frac"] == 1


def test_toggle_undone_in_the_hold_reads_wrong(waves):
    # a cell that reads J = K = 0 in its hold as a hold of Q3 keeps the old value in every toggle
    value = 0
    for period, pair in enumerate(SEQUENCE):
        if pair in [(1, 0), (0, 1)]:
            value = pair[0]
        set_pair(waves, Q3, period, value, 1 - value)
    toggles = [period for period, pair in enumerate(SEQUENCE) if pair == (1, 1)]
    assert figures_of(waves)["wrong_periods"] == len(toggles) == 5


def test_swapped_outputs_are_all_wrong(waves):
    for true, inverse in PAIRS:
        waves[true], waves[inverse] = waves[inverse], waves[true]
    figures = figures_of(waves)
    # An inverted Q3 holds and toggles consistently with its own value before, so only the sets
    # and resets count, and the levels catch the rest.
    assert figures["wrong_periods"] == sum(pair in [(1, 0), (0, 1)] for pair in SEQUENCE) == 5
    assert figures["high_frac"] < 0.1
    assert figures["low_frac"] > 0.9


# sources and clocks

def test_sources_both_low_fail(waves):
    set_source(waves, ("v(k0)", "v(k0_n)"), 8, (0, 0))
    with pytest.raises(jkff.ChainError, match="v\\(k0\\) and v\\(k0_n\\) are not a complementary pair at the end of VCLK3's hold 7"):
        figures_of(waves)


def test_sources_both_high_fail(waves):
    set_source(waves, ("v(j0)", "v(j0_n)"), 3, (1, 1))
    with pytest.raises(jkff.ChainError, match="v\\(j0\\) and v\\(j0_n\\)"):
        figures_of(waves)


def test_swapped_clocks_fail(waves):
    waves["v(vclk1)"], waves["v(vclk4)"] = waves["v(vclk4)"], waves["v(vclk1)"]
    with pytest.raises(jkff.ChainError, match="lag"):
        figures_of(waves)


@pytest.mark.parametrize("peak", [PEAK / 2, PEAK * 2, 0.0, float("nan")])
def test_wrong_peak_fails(waves, peak):
    with pytest.raises(jkff.ChainError):
        jkff.jkff_figures(waves, peak)


def test_short_run_fails(waves):
    rows = sum(moment <= 8 * PERIOD for moment in waves["time"])
    short = {name: values[:rows] for name, values in waves.items()}
    with pytest.raises(jkff.ChainError, match="never reach"):
        figures_of(short)


# missing or garbled data

@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("cut_row.txt", "values under"),
    ("no_column.txt", "no column v\\(q3_n\\)$"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "no waveform"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(jkff.ChainError, match=message):
        jkff.read_waves(CASES / case, jkff.COLUMNS)


@pytest.mark.parametrize("missing", [name for pair in PAIRS for name in pair])
def test_missing_output_fails(tmp_path, waves, missing):
    path = write(waves, tmp_path / "jkff.txt", [name for name in waves if name != missing])
    with pytest.raises(jkff.ChainError, match=f"no column {re.escape(missing)}$"):
        jkff.read_waves(path, jkff.COLUMNS)


def run_script(folder, vdd, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    shutil.copy(CASES / "typ_100mhz.txt", tmp_path / "jkff.txt")
    done = run_script(tmp_path, "1.2")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout) == [
        ("high_frac", "0.999852"), ("low_frac", "0.0815545"), ("wrong_periods", "0")]


@pytest.mark.parametrize("file, vdd, arguments", [
    ("garbled.txt", "1.2", []),
    ("cut_row.txt", "1.2", []),
    ("no_column.txt", "1.2", []),
    ("not_finite.txt", "1.2", []),
    ("header_only.txt", "1.2", []),
    ("typ_100mhz.txt", "", []),
    ("typ_100mhz.txt", "1.2 V", []),
    ("typ_100mhz.txt", "1.08", []),
    ("typ_100mhz.txt", "1.2", ["--sweep"]),
    (None, "1.2", []),
])
def test_script_fails_without_figures(tmp_path, file, vdd, arguments):
    if file:
        shutil.copy(CASES / file, tmp_path / "jkff.txt")
    done = run_script(tmp_path, vdd, *arguments)
    assert done.returncode != 0
    assert done.stderr.startswith("jkff: ")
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
    cells = [re.sub(r"(?m)^M", "XM", (ROOT / "cells" / name / f"{name}.cdl").read_text()) for name in ("ecrl_buf_1", "ecrl_jkff_1")]
    title, bench = (ROOT / "benches" / "jkff.sp").read_text().split("\n", 1)
    nodes = [(true.strip("v()"), inverse.strip("v()")) for true, inverse in PAIRS]
    measures = [f".meas tran {node.replace('_', '')}_{period} find v({node}) at={hold_end(stage, period):.4e}"
                for period in range(1, len(SEQUENCE)) for stage, pair in enumerate(nodes) for node in pair]
    deck = [title, f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2", *cells, *measures, bench]
    (tmp_path / "jkff.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "jkff.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=120)
    found = {name: float(value) / PEAK for name, value in re.findall(r"(?m)^(q\d?n?_\d+)\s*=\s*(\S+)", done.stdout)}
    assert len(found) == 8 * (len(SEQUENCE) - 1), done.stdout[-2000:]

    # every pair carries the value of the table, so Q3 reads it in every period
    names = ["q", "q1", "q2", "q3"]
    table = [(found[f"{name}_{period}"], found[f"{name}n_{period}"])[::1 if STORED[period] else -1]
             for period in range(1, len(SEQUENCE)) for name in names]
    q3 = [None] + [1 if found[f"q3_{period}"] > 0.5 > found[f"q3n_{period}"] else 0 if found[f"q3n_{period}"] > 0.5 > found[f"q3_{period}"] else None
                   for period in range(1, len(SEQUENCE))]
    by_hand = {
        "high_frac": min(high for high, _ in table),
        "low_frac": max(low for _, low in table),
        "wrong_periods": sum(q3[period] != STORED[period] for period in range(1, len(SEQUENCE))),
    }
    figures = jkff.jkff_figures(jkff.read_waves(tmp_path / "jkff.txt", jkff.COLUMNS), PEAK)
    assert figures["high_frac"] == pytest.approx(by_hand["high_frac"], abs=1e-4)
    assert figures["low_frac"] == pytest.approx(by_hand["low_frac"], abs=1e-4)
    assert figures["wrong_periods"] == by_hand["wrong_periods"] == 0
    assert by_hand["high_frac"] > 0.9 and by_hand["low_frac"] < 0.1
