"""Constraint bench: every setup and hold entry of the corner's Liberty, every column, simulated at
the entry and moved toward the failing side, on the netlists that signoff supplies."""

import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from acorn_ecrl.char import CharError
from acorn_ecrl.char.characterise import constraint_families
from acorn_ecrl.char.constraints import disturbed
from acorn_ecrl.char.liberty import parse, read_constraint, read_thresholds
from acorn_ecrl.char.results import CONSTRAINT_TYPES, KINDS
from acorn_ecrl.char.settings import load_corners, load_settings
from acorn_ecrl.char.setuphold import DRIVER, Family
from acorn_ecrl.description import Description, DescriptionError, load_description

CONFIGURATION = Path("signoff/ecrl.toml")
SPECIFICATION = Path("signoff/ecrl.limits.toml")
SETTINGS = Path("tech/char.toml")
# one ngspice process a table; signoff runs the corners side by side
WORKERS = max(1, (os.cpu_count() or 2) // 2)


def entries(library, cell: str, thresholds) -> dict[tuple[str, str], list[tuple[float, float]]]:
    """(pin, kind) to every column of its table, as (segment, entry) in seconds."""
    groups = library.find("cell", cell)
    if len(groups) != 1:
        raise CharError(f"the Liberty has no cell {cell}")
    found = {}
    for pin in groups[0].find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type")
            if kind not in CONSTRAINT_TYPES:
                continue
            tables = timing.find(KINDS[kind].table)
            if len(tables) != 1 or len(timing.groups) != 1:
                raise CharError(f"{cell} {pin.name} {kind}: expected one {KINDS[kind].table} and nothing else")
            index_1, values = read_constraint(tables[0])
            if (pin.name, kind) in found:
                raise CharError(f"{cell} {pin.name} {kind}: written twice")
            if not all(map(math.isfinite, index_1 + values)) or min(index_1) <= 0:
                raise CharError(f"{cell} {pin.name} {kind}: index {index_1}, values {values}")
            found[pin.name, kind] = [(thresholds.segment(KINDS[kind].clock, index * 1e-9), value * 1e-9)
                                     for index, value in zip(index_1, values)]
    return found


def subcircuits(netlist: Path) -> set[str]:
    return {line.split()[1].lower() for line in netlist.read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def check_family(description: Description, driver: Description, pin: str, kind: str, columns, preamble,
                 folder: Path, vdd: float, thresholds, settings) -> tuple[list[str], int, list[float], tuple]:
    """A line for each column of one table, its misses and its output peaks at the entries,
    with the CPU seconds and transients it took."""
    cell = description.name
    loads = [settings.loads[0], settings.loads[-1]]
    lines, misses, peaks = [], 0, []
    title = [f"* {cell} {kind} of {pin}"]
    with Family(description, driver, pin, kind, title + preamble, folder / cell / f"{kind}_{pin}",
                vdd, thresholds) as family:
        for segment, entry in columns:
            problem, outcomes = family.check(entry, segment, loads, settings.bisection_steps)
            step = KINDS[kind].search * segment / 2 ** settings.bisection_steps
            verdict = problem or f"works at it and fails at {disturbed(entry, step) * 1e9:.3f} ns"
            lines.append(f"{cell} {pin} {kind} {entry * 1e9:.3f} ns at a {segment * 1e9:g} ns segment: {verdict}")
            misses += bool(problem)
            peaks += [outcome.peak for outcome in outcomes if outcome.peak is not None]
    return lines, misses, peaks, (family.seconds, family.transients)


def check_cell(description: Description, driver: Description, written: dict, preamble: list[str],
               folder: Path, vdd: float, thresholds, settings, only=None,
               workers: int = 1) -> tuple[int, list[str], dict, tuple]:
    """Misses of one cell's entries, a line for each, the output peaks at the entries, and the
    sessions, transients and CPU seconds of the check."""
    wanted = constraint_families(description)
    absent = [f"{pin} {kind}" for pin, kind in wanted if (pin, kind) not in written]
    if absent:
        raise CharError(f"{description.name} has no {', '.join(absent)}")
    chosen = [(pin, kind) for pin, kind in wanted if not only or (pin, kind) in only]

    def one(family):
        pin, kind = family
        return check_family(description, driver, pin, kind, written[pin, kind], preamble, folder, vdd, thresholds,
                            settings)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, chosen))
    misses, lines, peaks = 0, [], {}
    for (_, kind), (found, missed, found_peaks, _) in zip(chosen, done):
        lines += found
        misses += missed
        if found_peaks:
            peaks.setdefault(kind, []).append(max(found_peaks))
    cost = (len(chosen), sum(transients for *_, (_, transients) in done),
            sum(seconds for *_, (seconds, _) in done))
    return misses, lines, peaks, cost


def main() -> int:
    corner_name = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    cells = tomllib.loads(CONFIGURATION.read_text())["library"]["cells"]
    corner = load_corners(SPECIFICATION, [corner_name])[0]
    settings = load_settings(SETTINGS)
    library = parse(Path(corner.lib).read_text())
    thresholds = read_thresholds(library)

    defined = subcircuits(netlist)
    missing = [cell for cell in cells + [DRIVER] if cell.lower() not in defined]
    if missing:
        raise CharError(f"{netlist} defines no {', '.join(missing)}")
    written = {cell: entries(library, cell, thresholds) for cell in cells}
    if not any(written.values()):
        raise CharError(f"{corner.lib} has no setup or hold")
    driver = load_description(Path("."), DRIVER)
    preamble = [f".include {header.resolve()}", f".include {netlist.resolve()}"]

    misses, entries_checked, families, transients, seconds = 0, 0, 0, 0, 0.0
    peaks: dict[str, list[float]] = {}
    for cell in cells:
        found, lines, cell_peaks, (sessions, cell_transients, cell_seconds) = check_cell(
            load_description(Path("."), cell), driver, written[cell], preamble, folder, vdd, thresholds, settings,
            workers=WORKERS)
        print("\n".join(lines))
        misses += found
        entries_checked += len(lines)
        families += sessions
        transients += cell_transients
        seconds += cell_seconds
        for kind, values in cell_peaks.items():
            peaks.setdefault(kind, []).extend(values)

    print(f"constraint bench at {corner_name}: {entries_checked} entries of {families} tables, {transients}"
          f" transients, {seconds:.1f} CPU seconds")
    print(f"misses = {misses}")
    # not limited by the specification, printed for the timing model's record
    if "setup_rising" in peaks:
        print(f"old_peak = {max(peaks['setup_rising']):.4f}")
    if "hold_falling" in peaks:
        print(f"recovery_low_peak = {max(peaks['hold_falling']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharError, DescriptionError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"constraint bench: {error!r}" if isinstance(error, KeyError) else f"constraint bench: {error}",
              file=sys.stderr)
        sys.exit(1)
