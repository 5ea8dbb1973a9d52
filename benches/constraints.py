"""Constraint bench: every setup and hold entry of the corner's Liberty, simulated at the entry and
moved toward the failing side, on the netlists that signoff supplies."""

import math
import os
import sys
import tomllib
from pathlib import Path

from acorn_ecrl.char import CharError
from acorn_ecrl.char.characterise import constraint_families
from acorn_ecrl.char.constraints import disturbed
from acorn_ecrl.char.liberty import CONSTRAINT_TYPES, parse, read_constraint, read_thresholds
from acorn_ecrl.char.settings import load_corners, load_settings
from acorn_ecrl.char.setuphold import DRIVER, KINDS, Family

CONFIGURATION = Path("signoff/ecrl.toml")
SPECIFICATION = Path("signoff/ecrl.limits.toml")
SETTINGS = Path("tech/char.toml")


def entries(library, cell: str, thresholds, segment: float) -> dict[tuple[str, str], float]:
    """(pin, kind) to the entry at `segment`, in seconds."""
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
            index = thresholds.index(KINDS[kind].clock, segment) * 1e9
            at = [position for position, value in enumerate(index_1) if abs(value - index) < 1e-6]
            if len(at) != 1:
                raise CharError(f"{cell} {pin.name} {kind}: no entry at a {segment * 1e9:g} ns segment")
            if (pin.name, kind) in found:
                raise CharError(f"{cell} {pin.name} {kind}: written twice")
            if not math.isfinite(values[at[0]]):
                raise CharError(f"{cell} {pin.name} {kind}: entry {values[at[0]]}")
            found[pin.name, kind] = values[at[0]] * 1e-9
    return found


def subcircuits(netlist: Path) -> set[str]:
    return {line.split()[1].lower() for line in netlist.read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def check_cell(cell: str, description: dict, driver_ports: list[str], written: dict, preamble: list[str],
               folder: Path, vdd: float, thresholds, settings, only=None) -> tuple[int, list[str], dict]:
    """Misses of one cell's entries, a line for each, and the output peaks at the entries."""
    segment = settings.nominal_segment
    loads = [settings.loads[0], settings.loads[-1]]
    wanted = constraint_families(description)
    absent = [f"{pin} {kind}" for pin, kind in wanted if (pin, kind) not in written]
    if absent:
        raise CharError(f"{cell} has no {', '.join(absent)}")
    misses, lines, peaks = 0, [], {}
    for pin, kind in wanted:
        if only and (pin, kind) not in only:
            continue
        entry = written[pin, kind]
        title = [f"* {cell} {kind} of {pin}"]
        with Family(cell, description, driver_ports, pin, kind, title + preamble, folder / cell / f"{kind}_{pin}",
                    vdd, thresholds) as family:
            problem, outcomes = family.check(entry, segment, loads, settings.bisection_steps)
        step = KINDS[kind].search * segment / 2 ** settings.bisection_steps
        verdict = problem or f"works at it and fails at {disturbed(entry, step) * 1e9:.3f} ns"
        lines.append(f"{cell} {pin} {kind} {entry * 1e9:.3f} ns at a {segment * 1e9:g} ns segment: {verdict}")
        misses += bool(problem)
        found = [outcome.peak for outcome in outcomes if outcome.peak is not None]
        if found:
            peaks.setdefault(kind, []).append(max(found))
    return misses, lines, peaks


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
    written = {cell: entries(library, cell, thresholds, settings.nominal_segment) for cell in cells}
    if not any(written.values()):
        raise CharError(f"{corner.lib} has no setup or hold")
    driver_ports = list(tomllib.loads(Path(f"cells/{DRIVER}/cell.toml").read_text())["ports"])
    preamble = [f".include {header.resolve()}", f".include {netlist.resolve()}"]

    misses = 0
    peaks: dict[str, list[float]] = {}
    for cell in cells:
        description = tomllib.loads(Path(f"cells/{cell}/cell.toml").read_text())
        found, lines, cell_peaks = check_cell(cell, description, driver_ports, written[cell], preamble, folder, vdd,
                                              thresholds, settings)
        print("\n".join(lines))
        misses += found
        for kind, values in cell_peaks.items():
            peaks.setdefault(kind, []).extend(values)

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
    except (CharError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"constraint bench: {error!r}" if isinstance(error, KeyError) else f"constraint bench: {error}",
              file=sys.stderr)
        sys.exit(1)
