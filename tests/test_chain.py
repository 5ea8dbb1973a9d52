import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "chain"
SCRIPT = ROOT / "benches" / "chain.py"
PERIOD = 10e-9
PEAK = 1.2

spec = importlib.util.spec_from_file_location("chain", SCRIPT)
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


@pytest.fixture
def waves():
    return chain.read_waves(CASES / "typ_100mhz.txt")


def hold_end(stage, period):
    return period * PERIOD + (stage + 2) * PERIOD / 4


def set_output(waves, name, stage, period, fraction):
    row = waves["time"].index(pytest.approx(hold_end(stage, period), abs=1e-15))
    waves[name][row] = fraction * PEAK


def high_name(stage, period):
    # the case's ring powers up with Y = 0, so Y is high in odd periods
    return f"v(y{stage})" if period % 2 else f"v(y{stage}_n)"


def low_name(stage, period):
    return f"v(y{stage}_n)" if period % 2 else f"v(y{stage})"


def write(waves, path):
    names = list(waves)
    lines = [" ".join(names)] + [" ".join(f"{waves[name][row]:.10e}" for name in names) for row in range(len(waves["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


# typical run of chain.sp

def test_typ_case(waves):
    figures = chain.chain_figures(waves, PEAK)
    assert figures["high_frac"] == pytest.approx(0.999982, abs=1e-6)
    assert figures["low_frac"] == pytest.approx(0.0370398, abs=1e-7)
    assert figures["startup_periods"] == 1


def test_expected_data_toggles_every_period():
    assert chain.expected_data(4) == [[0, 0, 0, 0], [1, 1, 1, 1], [0, 0, 0, 0], [1, 1, 1, 1]]


# limits

def test_high_just_under_and_at_limit(waves):
    set_output(waves, high_name(3, 4), 3, 4, 0.8999)
    figures = chain.chain_figures(waves, PEAK)
    assert figures["high_frac"] == pytest.approx(0.8999)
    assert figures["startup_periods"] == 5
    set_output(waves, high_name(3, 4), 3, 4, 0.9)
    figures = chain.chain_figures(waves, PEAK)
    assert figures["high_frac"] == pytest.approx(0.9)
    assert figures["startup_periods"] == 1


def test_low_just_over_and_at_limit(waves):
    set_output(waves, low_name(2, 6), 2, 6, 0.1001)
    figures = chain.chain_figures(waves, PEAK)
    assert figures["low_frac"] == pytest.approx(0.1001)
    assert figures["startup_periods"] == 7
    set_output(waves, low_name(2, 6), 2, 6, 0.1)
    figures = chain.chain_figures(waves, PEAK)
    assert figures["low_frac"] == pytest.approx(0.1)
    assert figures["startup_periods"] == 1


def test_last_period_missed_reads_every_period(waves):
    set_output(waves, low_name(4, 7), 4, 7, 0.2)
    assert chain.chain_figures(waves, PEAK)["startup_periods"] == 8


def test_startup_periods_judged_but_not_levels(waves):
    set_output(waves, high_name(4, 1), 4, 1, 0.5)
    figures = chain.chain_figures(waves, PEAK)
    assert figures["startup_periods"] == 2
    assert figures["high_frac"] == pytest.approx(0.999982, abs=1e-6)


# worst of unequal values, both orders

@pytest.mark.parametrize("first, second", [(0.95, 0.93), (0.93, 0.95)])
def test_lowest_high(waves, first, second):
    set_output(waves, high_name(2, 3), 2, 3, first)
    set_output(waves, high_name(4, 6), 4, 6, second)
    assert chain.chain_figures(waves, PEAK)["high_frac"] == pytest.approx(0.93)


@pytest.mark.parametrize("first, second", [(0.06, 0.08), (0.08, 0.06)])
def test_highest_low(waves, first, second):
    set_output(waves, low_name(1, 2), 1, 2, first)
    set_output(waves, low_name(3, 5), 3, 5, second)
    assert chain.chain_figures(waves, PEAK)["low_frac"] == pytest.approx(0.08)


# a ring that loses its data

def test_inverted_data_reads_low(waves):
    for stage in range(1, 5):
        waves[f"v(y{stage})"], waves[f"v(y{stage}_n)"] = waves[f"v(y{stage}_n)"], waves[f"v(y{stage})"]
    figures = chain.chain_figures(waves, PEAK)
    assert figures["high_frac"] < 0.1
    assert figures["low_frac"] > 0.9
    assert figures["startup_periods"] == 8


def test_stuck_data_reads_low(waves):
    # outputs from period 3 on repeat period 2, so the ring no longer toggles
    time = waves["time"]
    for stage in range(1, 5):
        for name in (f"v(y{stage})", f"v(y{stage}_n)"):
            old = list(waves[name])
            for row, moment in enumerate(time):
                if moment > 3 * PERIOD:
                    waves[name][row] = chain.value_at(time, old, 2 * PERIOD + (moment - 2 * PERIOD) % PERIOD)
    assert chain.chain_figures(waves, PEAK)["high_frac"] < 0.1


# clocks

def test_swapped_clocks_fail(waves):
    waves["v(vclk2)"], waves["v(vclk3)"] = waves["v(vclk3)"], waves["v(vclk2)"]
    with pytest.raises(chain.ChainError, match="lag"):
        chain.chain_figures(waves, PEAK)


@pytest.mark.parametrize("peak", [PEAK / 2, PEAK * 2, 0.0, float("nan")])
def test_wrong_peak_fails(waves, peak):
    with pytest.raises(chain.ChainError):
        chain.chain_figures(waves, peak)


def test_clock_with_long_hold_fails(waves):
    # VCLK3 held a step longer in its first period
    row = waves["time"].index(pytest.approx(hold_end(3, 0) + PERIOD / 8, abs=1e-15))
    waves["v(vclk3)"][row] = PEAK
    with pytest.raises(chain.ChainError, match="trapezoid"):
        chain.chain_figures(waves, PEAK)


def test_too_few_periods_fails(waves):
    rows = sum(moment <= 3.8 * PERIOD for moment in waves["time"])
    short = {name: values[:rows] for name, values in waves.items()}
    with pytest.raises(chain.ChainError, match="periods"):
        chain.chain_figures(short, PEAK)


# missing or garbled data

@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "not a number"),
    ("cut_row.txt", "values under"),
    ("no_column.txt", "no column v\\(y3_n\\)"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "no waveform"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.read_waves(CASES / case)


def run_script(folder, vdd, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    shutil.copy(CASES / "typ_100mhz.txt", tmp_path / "chain.txt")
    done = run_script(tmp_path, "1.2")
    assert done.returncode == 0
    assert re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout) == [
        ("high_frac", "0.999982"), ("low_frac", "0.0370398"), ("startup_periods", "1")]


@pytest.mark.parametrize("file, vdd", [("garbled.txt", "1.2"), ("typ_100mhz.txt", ""), ("typ_100mhz.txt", "1.2 V"), (None, "1.2")])
def test_script_fails_without_figures(tmp_path, file, vdd):
    if file:
        shutil.copy(CASES / file, tmp_path / "chain.txt")
    done = run_script(tmp_path, vdd)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_without_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment | {"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert done.returncode != 0


# sweep

def sweep_folder(tmp_path, waves, passing):
    """The case's waveform, its time scaled to each frequency; a failing one has a high output at 0.85 of the peak."""
    for mhz, passes in passing.items():
        scaled = {name: list(values) for name, values in waves.items()}
        if not passes:
            set_output(scaled, high_name(2, 5), 2, 5, 0.85)
        scaled["time"] = [moment * 100 / mhz for moment in waves["time"]]
        write(scaled, tmp_path / f"chain_sweep_{mhz}")
    return tmp_path


def sweep(tmp_path, waves, passing, named=None):
    return chain.sweep_figures(sweep_folder(tmp_path, waves, passing), PEAK, named or list(passing))


def test_sweep_every_frequency_passes(tmp_path, waves):
    figures = sweep(tmp_path, waves, {100: True, 150: True, 200: True})
    assert figures["highest_mhz"] == pytest.approx(200)
    assert figures["high_frac_at_150mhz"] == pytest.approx(0.999982, abs=1e-6)


@pytest.mark.parametrize("passing, highest", [
    ({100: True, 150: False, 200: True}, 100),
    ({100: True, 150: True, 200: False}, 150),
    ({100: False, 150: True, 200: True}, 0),
])
def test_sweep_stops_at_first_failure(tmp_path, waves, passing, highest):
    assert sweep(tmp_path, waves, passing)["highest_mhz"] == pytest.approx(highest)


@pytest.mark.parametrize("passing, message", [
    ({100: True}, "fewer than two"),
    ({150: True, 200: True}, "starts at 150"),
    ({100: True, 150: True, 250: True}, "evenly"),
])
def test_sweep_gaps_fail(tmp_path, waves, passing, message):
    with pytest.raises(chain.ChainError, match=message):
        sweep(tmp_path, waves, passing)


def test_sweep_that_stopped_early_fails(tmp_path, waves):
    """Runs up to 250 MHz all pass, but the deck names frequencies up to 500 MHz."""
    named = chain.deck_frequencies(ROOT / "benches" / "chain_sweep.sp")
    assert named[-1] == 500
    with pytest.raises(chain.ChainError, match="stopped early, no chain_sweep_300"):
        sweep(tmp_path, waves, {100: True, 150: True, 200: True, 250: True}, named)


def test_sweep_run_that_the_deck_does_not_name_fails(tmp_path, waves):
    with pytest.raises(chain.ChainError, match="chain_sweep_250 is not a frequency"):
        sweep(tmp_path, waves, {100: True, 150: True, 200: True, 250: True}, [100, 150, 200])


def test_sweep_run_at_another_frequency_fails(tmp_path, waves):
    sweep_folder(tmp_path, waves, {100: True, 150: True})
    (tmp_path / "chain_sweep_150").rename(tmp_path / "chain_sweep_200")
    shutil.copy(tmp_path / "chain_sweep_200", tmp_path / "chain_sweep_150")
    with pytest.raises(chain.ChainError, match="chain_sweep_200 runs at 150"):
        chain.sweep_figures(tmp_path, PEAK, [100, 150, 200])


def test_deck_frequencies_of_the_sweep_deck():
    assert chain.deck_frequencies(ROOT / "benches" / "chain_sweep.sp") == [100, 150, 200, 250, 300, 350, 400, 450,
                                                                            500]


@pytest.mark.parametrize("text, message", [
    ("foreach mhz 100 150\nforeach mhz 200 250\n", "2 loops"),
    ("tran 1n 10n\n", "0 loops"),
    ("foreach mhz 100 1#0\n", "not a frequency"),
    ("foreach mhz 150 100\n", "rising"),
    ("foreach mhz 100\n", "two or more"),
])
def test_garbled_sweep_deck_fails(tmp_path, text, message):
    deck = tmp_path / "sweep.sp"
    deck.write_text("title\n" + text)
    with pytest.raises(chain.ChainError, match=message):
        chain.deck_frequencies(deck)


def test_missing_sweep_deck_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="no such file"):
        chain.deck_frequencies(tmp_path / "none.sp")


def write_deck(tmp_path, named):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nforeach mhz " + " ".join(str(mhz) for mhz in named) + "\n")
    return str(deck)


def test_sweep_with_garbled_run_fails(tmp_path, waves):
    sweep_folder(tmp_path, waves, {100: True, 150: True})
    shutil.copy(CASES / "garbled.txt", tmp_path / "chain_sweep_200")
    deck = write_deck(tmp_path, [100, 150, 200])
    done = run_script(tmp_path, "1.2", "--sweep", deck)
    assert done.returncode != 0
    assert "highest_mhz" not in done.stdout


def test_script_sweep_prints_highest(tmp_path, waves):
    deck = write_deck(tmp_path, [100, 150, 200])
    done = run_script(sweep_folder(tmp_path, waves, {100: True, 150: True, 200: False}), "1.2", "--sweep", deck)
    assert done.returncode == 0
    assert "highest_mhz = 150" in done.stdout.split("\n")


def test_script_sweep_without_deck_fails(tmp_path, waves):
    done = run_script(sweep_folder(tmp_path, waves, {100: True, 150: True}), "1.2", "--sweep")
    assert done.returncode != 0
    assert "--sweep DECK" in done.stderr


# second method: ngspice measures at hand-computed times, on the schematic at tt

@pytest.mark.ngspice
def test_figures_agree_with_measures(tmp_path):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    cell = re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "ecrl_buf_1" / "ecrl_buf_1.cdl").read_text())
    title, bench = (ROOT / "benches" / "chain.sp").read_text().split("\n", 1)
    bench = bench.replace(".include chain_ring.sp", f".include {ROOT / 'benches' / 'chain_ring.sp'}")
    # stage k rises from k/4 of a period, so its hold ends (k + 2)/4 into each period
    times = {(stage, period): period * PERIOD + (stage + 2) * PERIOD / 4 for stage in range(1, 5) for period in range(8)}
    measures = [f".meas tran {name}{stage}_{period} find v(y{stage}{end}) at={moment:.4e}"
                for (stage, period), moment in times.items() for name, end in (("y", ""), ("yn", "_n"))]
    deck = [title, f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2", cell, *measures, bench]
    (tmp_path / "chain.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=60)
    found = {name: float(value) / PEAK for name, value in re.findall(r"(?m)^(yn?\d_\d)\s*=\s*(\S+)", done.stdout)}
    assert len(found) == 64, done.stdout[-2000:]
    # Y is high in odd periods: stage 1 powers up with Y = 0, and the crossed link inverts once a period
    table = [[(found[f"y{stage}_{period}"], found[f"yn{stage}_{period}"])[::1 if period % 2 else -1] for stage in range(1, 5)]
             for period in range(8)]
    by_hand = {
        "high_frac": min(high for row in table[2:] for high, _ in row),
        "low_frac": max(low for row in table[2:] for _, low in row),
        "startup_periods": max([period + 1 for period, row in enumerate(table) if any(high < 0.9 or low > 0.1 for high, low in row)] + [0]),
    }
    figures = chain.chain_figures(chain.read_waves(tmp_path / "chain.txt"), PEAK)
    assert figures["high_frac"] == pytest.approx(by_hand["high_frac"], abs=1e-4)
    assert figures["low_frac"] == pytest.approx(by_hand["low_frac"], abs=1e-4)
    assert figures["startup_periods"] == by_hand["startup_periods"]
    assert by_hand["high_frac"] > 0.9 and by_hand["low_frac"] < 0.1
