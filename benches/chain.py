"""Figures of the ECRL chain benches, from the waveforms that chain.sp and chain_sweep.sp write."""

import bisect
import math
import os
import re
import sys
from pathlib import Path

HIGH = 0.9
LOW = 0.1
STAGES = 4
# The startup_periods row allows two periods, so the levels are judged from the third on.
SETTLED_FROM = 2
CLOCKS = [f"v(vclk{stage})" for stage in range(1, STAGES + 1)]
OUTPUTS = [(f"v(y{stage})", f"v(y{stage}_n)") for stage in range(1, STAGES + 1)]
COLUMNS = ["time", *CLOCKS, *(name for pair in OUTPUTS for name in pair)]


class ChainError(Exception):
    pass


def read_waves(path, wanted=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if missing := [name for name in wanted if name not in names]:
        raise ChainError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise ChainError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ChainError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise ChainError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise ChainError(f"{path}: no waveform")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ChainError(f"{path}: time runs backwards")
    return columns


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise ChainError(f"{moment:.4g} s is outside the waveform")
    right = min(bisect.bisect_left(time, moment), len(time) - 1)
    left = max(right - 1, 0)
    if time[right] == time[left]:
        return values[right]
    share = (moment - time[left]) / (time[right] - time[left])
    return values[left] + share * (values[right] - values[left])


def read_pair(waves, peak, true, inverse, moment, where):
    """1 or 0 for a complementary pair of source waves at `moment`, or an error naming `where`."""
    time = waves["time"]
    levels = value_at(time, waves[true], moment) / peak, value_at(time, waves[inverse], moment) / peak
    if levels[0] >= HIGH and levels[1] <= LOW:
        return 1
    if levels[1] >= HIGH and levels[0] <= LOW:
        return 0
    raise ChainError(f"{true} and {inverse} are not a complementary pair at the end of {where}")


def crossings(time, values, level):
    """Rising and falling times at which the waveform passes the level."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            (rising if after >= 0 else falling).append(moment)
    return rising, falling


def hold_ends(waves, peak):
    """The period, and for each stage the end of every hold of its clock."""
    if not peak > 0:
        raise ChainError(f"the supply {peak} V is not positive")
    time, ends = waves["time"], []
    for stage, name in enumerate(CLOCKS, 1):
        clock = waves[name]
        if abs(max(clock) - peak) > 0.01 * peak:
            raise ChainError(f"{name} peaks at {max(clock):.4g} V, not at the supply {peak:.4g} V")
        if clock[0] > LOW * peak:
            raise ChainError(f"{name} starts at {clock[0]:.4g} V, not low")
        rising, falling = crossings(time, clock, peak / 2)
        if stage == 1:
            if len(rising) < 2:
                raise ChainError(f"{name} rises fewer than two times")
            period, start = (rising[-1] - rising[0]) / (len(rising) - 1), rising[0]
        slack = 0.01 * period
        if not rising or abs(rising[0] - start - (stage - 1) * period / 4) > slack:
            raise ChainError(f"{name} does not lag VCLK1 by {stage - 1} quarter periods")
        if any(abs(later - earlier - period) > slack for earlier, later in zip(rising, rising[1:])):
            raise ChainError(f"{name} does not repeat every {period:.4g} s")
        # middle of the rise to middle of the fall is an eighth, a quarter and an eighth of the period
        if any(abs(fall - rise - period / 2) > slack for rise, fall in zip(rising, falling)):
            raise ChainError(f"{name} is not a trapezoid of four equal quarter periods")
        ends.append([fall - period / 8 for fall in falling])
    return period, ends


def expected_data(periods):
    """Y of each stage, period by period, as the ring should carry it."""
    data = []
    for period in range(periods):
        # At power-up stage 1 sees both inputs at 0, and the wider P1 makes Y = 0.
        first = 0 if period == 0 else 1 - data[-1][-1]
        # each later stage takes the stage before it a quarter period later
        data.append([first] * STAGES)
    return data


def levels(waves, peak):
    """For every period and stage, the expected high and low output at the end of hold, as fractions of the peak."""
    _, ends = hold_ends(waves, peak)
    periods = min(map(len, ends))
    data = expected_data(periods)
    table = []
    for period in range(periods):
        row = []
        for stage, (true, inverse) in enumerate(OUTPUTS):
            moment = ends[stage][period]
            high, low = (true, inverse) if data[period][stage] else (inverse, true)
            row.append((value_at(waves["time"], waves[high], moment) / peak, value_at(waves["time"], waves[low], moment) / peak))
        table.append(row)
    return table


def complementary(row):
    return all(high >= HIGH and low <= LOW for high, low in row)


def chain_figures(waves, peak):
    table = levels(waves, peak)
    settled = table[SETTLED_FROM:]
    if len(settled) < 2:
        raise ChainError(f"only {len(table)} periods, and the levels are judged from period {SETTLED_FROM + 1} over both data values")
    startup = len(table)
    while startup > 0 and complementary(table[startup - 1]):
        startup -= 1
    return {
        "high_frac": min(high for row in settled for high, _ in row),
        "low_frac": max(low for row in settled for _, low in row),
        "startup_periods": startup,
    }


def deck_frequencies(deck):
    """The frequencies in MHz that the sweep deck's foreach loop names, in its order."""
    deck = Path(deck)
    if not deck.is_file():
        raise ChainError(f"{deck}: no such file")
    loops = re.findall(r"(?m)^\s*foreach\s+mhz\s+(.+?)\s*$", deck.read_text())
    if len(loops) != 1:
        raise ChainError(f"{deck}: {len(loops)} loops over mhz, not one")
    try:
        named = [float(word) for word in loops[0].split()]
    except ValueError:
        raise ChainError(f"{deck}: not a frequency in '{loops[0]}'") from None
    if len(named) < 2 or named != sorted(set(named)):
        raise ChainError(f"{deck}: the sweep must name two or more frequencies, rising")
    return named


def sweep_figures(folder, peak, named):
    """The levels at each frequency that the deck names, and the highest frequency up to which
    every one passes. A frequency without its run means the sweep stopped early."""
    if len(named) < 2:
        raise ChainError(f"fewer than two frequencies named: {named}")
    files = {path.name: path for path in Path(folder).glob("chain_sweep_*")}
    expected = [f"chain_sweep_{mhz:g}" for mhz in named]
    if missing := [name for name in expected if name not in files]:
        raise ChainError(f"{folder}: the sweep stopped early, no {', '.join(missing)}")
    if extra := sorted(set(files) - set(expected)):
        raise ChainError(f"{folder}: {', '.join(extra)} is not a frequency of the deck")
    runs = []
    for mhz, name in zip(named, expected):
        waves = read_waves(files[name])
        period, _ = hold_ends(waves, peak)
        if abs(1e-6 / period - mhz) > 0.01 * mhz:
            raise ChainError(f"{name} runs at {1e-6 / period:.4g} MHz")
        runs.append((mhz, chain_figures(waves, peak)))
    if abs(named[0] - 100) > 1:
        raise ChainError(f"the sweep starts at {named[0]:.4g} MHz, not at the 100 MHz of the chain rows")
    step = named[1] - named[0]
    if any(abs(later - earlier - step) > 0.01 * step for earlier, later in zip(named, named[1:])):
        raise ChainError(f"the sweep's frequencies are not evenly spaced: {', '.join(f'{mhz:.4g}' for mhz in named)}")
    figures, highest, failed = {}, 0, False
    for mhz, run in runs:
        name = f"{round(mhz)}mhz"
        figures[f"high_frac_at_{name}"] = run["high_frac"]
        figures[f"low_frac_at_{name}"] = run["low_frac"]
        failed = failed or run["high_frac"] < HIGH or run["low_frac"] > LOW
        if not failed:
            highest = mhz
    figures["highest_mhz"] = highest
    return figures


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise ChainError(f"SIGNOFF_VDD is '{text}', not a voltage") from None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def post(bench, file_name, columns, figures_of, argv):
    """The post script of a bench that writes one waveform file: read it from SIGNOFF_DIR and print
    its figures, or stop with the error and no figure."""
    try:
        if argv:
            raise ChainError(f"unknown arguments {' '.join(argv)}; there are none")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ChainError("SIGNOFF_DIR is not set")
        print_figures(figures_of(read_waves(Path(folder) / file_name, columns), supply()))
    except ChainError as error:
        sys.exit(f"{bench}: {error}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ChainError("SIGNOFF_DIR is not set")
    if len(argv) == 2 and argv[0] == "--sweep":
        figures = sweep_figures(folder, supply(), deck_frequencies(argv[1]))
    elif not argv:
        figures = chain_figures(read_waves(Path(folder) / "chain.txt"), supply())
    else:
        raise ChainError(f"unknown arguments {' '.join(argv)}; the only one is --sweep DECK")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ChainError as error:
        sys.exit(f"chain: {error}")
