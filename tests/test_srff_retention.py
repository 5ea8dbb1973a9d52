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
SCRIPT = ROOT / "benches" / "srff_retention.py"
PERIOD = 100e-9
PEAK = 1.2
# S = 1 in period 1 and R = 1 in period 14, as written in srff_retention.sp
SET, RESET, HOLDS = 1, 14, 12

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("srff_retention", SCRIPT)
srff_retention = importlib.util.module_from_spec(spec)
spec.loader.exec_module(srff_retention)


@pytest.fixture
def waves():
    # typical run of srff_retention.sp on the schematic, resampled every eighth of a period
    return srff_retention.read_waves(CASES / "retention_typ_10mhz.txt", srff_retention.COLUMNS)


def hold_end(period):
    # VCLK3 rises from 3/4 of a period, so the flip-flop's hold ends 5/4 into each period
    return period * PERIOD + 5 * PERIOD / 4


def row_at(waves, moment):
    return waves["time"].index(pytest.approx(moment, abs=1e-15))


def set_output(waves, name, period, fraction):
    waves[name][row_at(waves, hold_end(period))] = fraction * PEAK


def lose(waves, start, hold):
    """Swap Q and Q_N at the end of the given hold after the set or reset at start, as a flipped cell leaves them."""
    row = row_at(waves, hold_end(start + hold))
    waves["v(q)"][row], waves["v(q_n)"][row] = waves["v(q_n)"][row], waves["v(q)"][row]


def figures_of(waves):
    return srff_retention.retention_figures(waves, PEAK)


# typical run of srff_retention.sp

def test_typ_case(waves):
    assert figures_of(waves) == {"held_periods": 12, "held_after_set": 12, "held_after_reset": 12}


def test_inputs_are_the_deck_sequence(waves):
    _, ends = srff_retention.hold_ends(waves, PEAK)
    inputs = srff_retention.driven_inputs(waves, PEAK, ends, RESET + HOLDS + 1)
    assert inputs == srff_retention.SEQUENCE
    assert [period for period, pair in enumerate(inputs) if pair != (0, 0)] == [SET, RESET]


# a stored value lost

def test_value_lost_in_hold_nine_gives_eight():
    # The typical case with Q and Q_N swapped from the wait of period 10 to that of period 14, as a
    # cell that flipped in the ninth hold after the set and was then reset would leave them.
    waves = srff_retention.read_waves(CASES / "retention_lost_9.txt", srff_retention.COLUMNS)
    assert figures_of(waves) == {"held_periods": 8, "held_after_set": 8, "held_after_reset": 12}


@pytest.mark.parametrize("start, hold", [(SET, 8), (RESET, 8)])
def test_value_lost_in_hold_eight_gives_seven(waves, start, hold):
    lose(waves, start, hold)
    assert figures_of(waves)["held_periods"] == 7


@pytest.mark.parametrize("set_hold, reset_hold", [(9, 10), (10, 9)])
def test_smaller_count_in_either_order(waves, set_hold, reset_hold):
    lose(waves, SET, set_hold)
    lose(waves, RESET, reset_hold)
    figures = figures_of(waves)
    assert (figures["held_after_set"], figures["held_after_reset"]) == (set_hold - 1, reset_hold - 1)
    assert figures["held_periods"] == 8


def test_value_that_comes_back_is_not_counted(waves):
    lose(waves, RESET, 4)
    assert figures_of(waves)["held_periods"] == 3


@pytest.mark.parametrize("start", [SET, RESET])
def test_first_hold_lost_gives_zero(waves, start):
    lose(waves, start, 1)
    assert figures_of(waves)["held_periods"] == 0


def test_cell_that_never_sets_gives_zero(waves):
    for period in range(SET, RESET):
        lose(waves, period, 0)
    figures = figures_of(waves)
    assert figures["held_after_set"] == 0
    assert figures["held_after_reset"] == 12


# limits of a held level

@pytest.mark.parametrize("name, start, figure", [("v(q)", SET, "held_after_set"), ("v(q_n)", RESET, "held_after_reset")])
def test_high_just_under_and_at_limit(waves, name, start, figure):
    set_output(waves, name, start + 5, 0.8999)
    assert figures_of(waves)[figure] == 4
    set_output(waves, name, start + 5, 0.9)
    assert figures_of(waves)[figure] == 12


@pytest.mark.parametrize("name, start, figure", [("v(q_n)", SET, "held_after_set"), ("v(q)", RESET, "held_after_reset")])
def test_low_just_over_and_at_limit(waves, name, start, figure):
    set_output(waves, name, start + 7, 0.1001)
    assert figures_of(waves)[figure] == 6
    set_output(waves, name, start + 7, 0.1)
    assert figures_of(waves)[figure] == 12


def test_last_hold_counts(waves):
    set_output(waves, "v(q_n)", RESET + HOLDS, 0.8999)
    assert figures_of(waves)["held_periods"] == 11


def test_held_of_no_periods_is_zero():
    assert srff_retention.held([]) == 0


# sources and clocks

def test_set_in_a_hold_fails(waves):
    # VCLK1's hold ends 3/4 into the period
    row = row_at(waves, 6 * PERIOD + 3 * PERIOD / 4)
    waves["v(s0)"][row], waves["v(s0_n)"][row] = PEAK, 0.0
    with pytest.raises(srff_retention.ChainError, match="do not set in period 1 and reset in period 14"):
        figures_of(waves)


def test_set_and_reset_together_fail(waves):
    row = row_at(waves, SET * PERIOD + 3 * PERIOD / 4)
    waves["v(r0)"][row], waves["v(r0_n)"][row] = PEAK, 0.0
    with pytest.raises(srff_retention.ChainError, match="S and R are both 1 in period 1"):
        figures_of(waves)


def test_swapped_clocks_fail(waves):
    waves["v(vclk2)"], waves["v(vclk3)"] = waves["v(vclk3)"], waves["v(vclk2)"]
    with pytest.raises(srff_retention.ChainError, match="lag"):
        figures_of(waves)


@pytest.mark.parametrize("peak", [PEAK / 2, PEAK * 2, 0.0, float("nan")])
def test_wrong_peak_fails(waves, peak):
    with pytest.raises(srff_retention.ChainError):
        srff_retention.retention_figures(waves, peak)


# missing or cut waveform

def test_cut_waveform_fails():
    waves = srff_retention.read_waves(CASES / "retention_cut.txt", srff_retention.COLUMNS)
    with pytest.raises(srff_retention.ChainError, match="ends after 19 holds of the flip-flop, not 27"):
        figures_of(waves)


def test_gate_waveform_is_too_short():
    waves = srff_retention.read_waves(CASES / "gate_typ_100mhz.txt", srff_retention.COLUMNS)
    with pytest.raises(srff_retention.ChainError, match="ends after 16 holds"):
        figures_of(waves)


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("cut_row.txt", "values under"),
    ("no_column.txt", "no column v\\(q_n\\)$"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "no waveform"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(srff_retention.ChainError, match=message):
        srff_retention.read_waves(CASES / case, srff_retention.COLUMNS)


def run_script(folder, vdd, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("case, printed", [
    ("retention_typ_10mhz.txt", ["12", "12", "12"]),
    ("retention_lost_9.txt", ["8", "8", "12"]),
])
def test_script_prints_figures(tmp_path, case, printed):
    shutil.copy(CASES / case, tmp_path / "srff_retention.txt")
    done = run_script(tmp_path, "1.2")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout) == list(
        zip(["held_periods", "held_after_set", "held_after_reset"], printed))


@pytest.mark.parametrize("file, vdd, arguments", [
    ("retention_cut.txt", "1.2", []),
    ("cut_row.txt", "1.2", []),
    ("garbled.txt", "1.2", []),
    ("header_only.txt", "1.2", []),
    ("gate_typ_100mhz.txt", "1.2", []),
    ("retention_typ_10mhz.txt", "", []),
    ("retention_typ_10mhz.txt", "1.08", []),
    ("retention_typ_10mhz.txt", "1.2", ["--sweep"]),
    (None, "1.2", []),
])
def test_script_fails_without_figures(tmp_path, file, vdd, arguments):
    if file:
        shutil.copy(CASES / file, tmp_path / "srff_retention.txt")
    done = run_script(tmp_path, vdd, *arguments)
    assert done.returncode != 0
    assert done.stderr.startswith("srff_retention: ")
    assert "=" not in done.stdout


def test_script_without_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment | {"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


# second method: ngspice measures at hand-computed ends of hold, on the schematic at tt

@pytest.mark.ngspice
def test_count_agrees_with_measures(tmp_path):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    cells = [re.sub(r"(?m)^M", "XM", (ROOT / "cells" / name / f"{name}.cdl").read_text()) for name in ("ecrl_buf_1", "ecrl_srff_1")]
    title, bench = (ROOT / "benches" / "srff_retention.sp").read_text().split("\n", 1)
    holds = {1: range(SET + 1, SET + 1 + HOLDS), 0: range(RESET + 1, RESET + 1 + HOLDS)}
    measures = [f".meas tran {name}_{period} find v({node}) at={hold_end(period):.4e}"
                for periods in holds.values() for period in periods for name, node in (("q", "q"), ("qn", "q_n"))]
    deck = [title, f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2", *cells, *measures, bench]
    (tmp_path / "srff_retention.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "srff_retention.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True)
    found = {name: float(value) / PEAK for name, value in re.findall(r"(?m)^(qn?_\d+)\s*=\s*(\S+)", done.stdout)}
    assert len(found) == 4 * HOLDS, done.stdout[-2000:]

    by_hand, read_by_hand = {}, {}
    for value, periods in holds.items():
        read_by_hand[value] = [(found[f"q_{period}"], found[f"qn_{period}"])[::1 if value else -1] for period in periods]
        count = 0
        for high, low in read_by_hand[value]:
            if not (high >= 0.9 and low <= 0.1):
                break
            count += 1
        by_hand[value] = count

    waves = srff_retention.read_waves(tmp_path / "srff_retention.txt", srff_retention.COLUMNS)
    _, ends = srff_retention.hold_ends(waves, PEAK)
    values = srff_retention.stored_values(srff_retention.SEQUENCE)
    for value, periods in holds.items():
        read = srff_retention.output_levels(waves, PEAK, ends, values, periods)
        assert [level for pair in read for level in pair] == pytest.approx(
            [level for pair in read_by_hand[value] for level in pair], abs=1e-4)
    assert srff_retention.retention_figures(waves, PEAK) == {
        "held_periods": min(by_hand.values()), "held_after_set": by_hand[1], "held_after_reset": by_hand[0]}
    assert by_hand == {1: HOLDS, 0: HOLDS}


# the storage gate of N5 tied to VSS: the loaded bench keeps the stored 1 on Q's residue, the unloaded one loses it

@pytest.mark.ngspice
@pytest.mark.parametrize("load, after_set", [("40f", HOLDS), ("0", 0)])
def test_pass_gate_on_vss_is_seen_only_unloaded(tmp_path, load, after_set):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    cells = [re.sub(r"(?m)^M", "XM", (ROOT / "cells" / name / f"{name}.cdl").read_text()) for name in ("ecrl_buf_1", "ecrl_srff_1")]
    cells[1], count = re.subn(r"(?m)^XMN5 Q VCLK SQ", "XMN5 Q VSS SQ", cells[1])
    assert count == 1
    title, bench = (ROOT / "benches" / "srff_retention.sp").read_text().split("\n", 1)
    bench, count = re.subn(r"(?m)^\.param cload=40f$", f".param cload={load}", bench)
    assert count == 1
    deck = [title, f".lib {kit}/models/cornerMOSlv.lib mos_ss", ".temp 125", ".param vdd=1.08", *cells, bench]
    (tmp_path / "srff_retention.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "srff_retention.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    waves = srff_retention.read_waves(tmp_path / "srff_retention.txt", srff_retention.COLUMNS)
    figures = srff_retention.retention_figures(waves, 1.08)
    assert figures["held_after_set"] == after_set
    assert figures["held_after_reset"] == HOLDS
