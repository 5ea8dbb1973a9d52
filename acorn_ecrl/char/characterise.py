"""`acorn-ecrl char`: decks for every arc family, run in a pool, gathered into tables."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..description import Description
from . import CharError
from .decks import (FREQUENCY, Deck, clock_deck, data_deck, data_events, header, pin_deck, sequence_deck, single_deck,
                    stage_data_deck)
from .ngspice import readable_values, run_deck
from .results import KINDS, TABLES, Arc, CellResult, Found
from .settings import Corner, Settings
from .setuphold import Family, groups


@dataclass(frozen=True)
class Places:
    """Where a run reads its netlists and writes its run folders (OUT/char/CELL/CORNER/FAMILY)."""
    extracted: Path
    out: Path

    def netlist(self, cell: str) -> Path:
        netlist = self.extracted / f"{cell}.spice"
        if not netlist.is_file():
            raise CharError(f"no {netlist}: run `signoff extract signoff/ecrl.toml {cell}` first")
        return netlist

    @property
    def runs(self) -> Path:
        return self.out / "char"


def decks(description: Description, corner: Corner, settings: Settings, netlist: Path) -> list[Deck]:
    made = []
    if len(description.stages) > 1:
        # every stage on its own phase, through the sequence, one deck a segment
        made += [sequence_deck(description, corner, settings, netlist, row) for row in range(len(settings.segments))]
        nominal = settings.segments.index(settings.nominal_segment)
        made.append(sequence_deck(description, corner, settings, netlist, nominal, loads=(0.0,), charges=True))
        # the first stage's data arcs after each value that the later stages feed back
        made += [stage_data_deck(description, stored, corner, settings, netlist) for stored in (0, 1)]
        made.append(pin_deck(description, corner, settings, netlist, clocks=False))
        return made
    for output in description.first.outputs:
        made.append(clock_deck(description, output, corner, settings, netlist))
        if description.pairs:
            made.append(data_deck(description, output, corner, settings, netlist))
        if description.singles:
            made.append(single_deck(description, output, corner, settings, netlist))
    made.append(pin_deck(description, corner, settings, netlist))
    return made


def slowest(values: list[float]) -> float:
    """The entry for a point measured in several side states."""
    if not values:
        raise CharError("no side state measured")
    return max(values)


def gather(deck: Deck, values: dict[str, float], settings: Settings) -> dict:
    """Tables of the delay and slew measures of one deck, keyed by (output, related, table)."""
    shape = (len(settings.segments), len(settings.loads))
    grouped: dict = {}
    for measure in deck.measures:
        if measure.kind not in ("delay", "slew"):
            continue
        grouped.setdefault((measure.output, measure.related, measure.kind, measure.edge, measure.point),
                           []).append(values[measure.name])
    tables: dict = {}
    for (output, related, kind, edge, point), found in grouped.items():
        table = tables.setdefault((output, related, TABLES[kind, edge]), numpy.full(shape, math.nan))
        table[point] = slowest(found)
    return tables


def merge(tables: dict, more: dict) -> dict:
    """Tables of several decks, each of which may fill only some points; where two fill the same
    point, the slower holds."""
    merged = dict(tables)
    for key, table in more.items():
        merged[key] = numpy.fmax(merged[key], table) if key in merged else table
    return merged


def check_levels(deck: Deck, values: dict[str, float], settings: Settings) -> list[str]:
    """Every point reaches the high level by the end of its hold, and every residue stays
    below the lower fall threshold, so the falling event exists."""
    vdd = deck.corner.vdd
    floor = settings.high * vdd
    ceiling = min(settings.thresholds.slew("fall")) * vdd
    problems = []
    for measure in deck.measures:
        if measure.name not in values:
            continue
        value = values[measure.name]
        where = (f"{deck.folder} {measure.output} at {settings.segments[measure.point[0]] * 1e9:g} ns,"
                 f" {settings.loads[measure.point[1]] * 1e15:g} fF")
        if measure.kind == "level" and value < floor:
            problems.append(f"{where}: high level {value / vdd:.3f} of the peak, below {settings.high:g}")
        if measure.kind == "residue" and value >= ceiling:
            problems.append(f"{where}: residue {value / vdd:.3f} of the peak, not below the lower fall threshold")
    return problems


def capacitances(deck: Deck, values: dict[str, float], clocks) -> dict[str, dict[str, float]]:
    vdd = deck.corner.vdd
    charges: dict = {}
    for measure in deck.measures:
        if measure.kind == "charge":
            # ngspice counts a source's current positive into its + node
            charge = -values[measure.name] if measure.edge == "rise" else values[measure.name]
            charges.setdefault(measure.related, {}).setdefault(measure.edge, []).append(charge / vdd)
    result = {}
    for pin, edges in charges.items():
        rise, fall = edges["rise"], edges["fall"]
        if min(rise + fall) <= 0:
            raise CharError(f"{deck.folder}: {pin} draws no charge")
        # the clock's load is the charge it delivers as it rises; what comes back is less
        if pin in clocks:
            result[pin] = {"capacitance": max(rise), "rise_capacitance": max(rise), "fall_capacitance": max(fall)}
        else:
            result[pin] = {"capacitance": sum(rise + fall) / len(rise + fall),
                           "rise_capacitance": max(rise), "fall_capacitance": max(fall)}
    for measure in deck.measures:
        if measure.kind == "admittance":
            capacitance = values[measure.name] / (2 * math.pi * FREQUENCY)
            if capacitance <= 0:
                raise CharError(f"{deck.folder}: {measure.output} reads no capacitance")
            result[measure.output] = {"capacitance": capacitance}
    return result


ONE_EDGE = {"rise": {"cell_rise", "rise_transition"}, "fall": {"cell_fall", "fall_transition"}}


def arcs_of(tables: dict, senses: dict, singles: tuple = ()) -> list[Arc]:
    """Arcs with every table; an arc from a single-rail input has the tables of its one output edge."""
    arcs: dict = {}
    for (output, related, name), table in sorted(tables.items()):
        if numpy.isnan(table).any():
            raise CharError(f"{related} to {output}: {name} has empty points")
        arc = arcs.setdefault((output, related), Arc(output, related, senses[output, related]))
        arc.tables[name] = table
    for arc in arcs.values():
        have = set(arc.tables)
        if arc.related in singles:
            if have not in ONE_EDGE.values():
                raise CharError(f"{arc.related} to {arc.output}: a single-rail input needs the tables of one"
                                f" output edge, not {', '.join(sorted(have))}")
            continue
        missing = set(TABLES.values()) - have
        if missing:
            raise CharError(f"{arc.related} to {arc.output}: no {', '.join(sorted(missing))}")
    return list(arcs.values())


def senses(description: Description) -> dict:
    """Unateness of every arc of the stage: the clock raises both outputs, a set input the true one."""
    result = {(output, stage.clock): "positive_unate" for stage in description.stages for output in stage.outputs}
    stage = description.first
    if len(description.stages) > 1:
        # a data arc of a cell of several stages runs between states after the same stored value
        pairs = data_events(description, 0) + data_events(description, 1)
    else:
        pairs = [(reset, state) for reset in description.driven(description.reset_states)
                 for state in description.driven(description.set_states)]
    for reset, state in pairs:
        for pin in description.inputs:
            if state[pin] != reset[pin]:
                rising = "positive_unate" if state[pin] else "negative_unate"
                falling = "negative_unate" if state[pin] else "positive_unate"
                result[stage.true, pin] = rising
                result[stage.false, pin] = falling
    return result


PEAKS = {"setup_rising": "old output peak", "hold_falling": "low output peak in the recovery"}


def constraint_families(description: Description) -> list[tuple[str, str]]:
    """(pin, kind) of every setup and hold that the cell's inputs carry, to the first stage's clock."""
    return [(pin, kind) for group in groups(description) for pin in group for kind in KINDS]


def search_constraints(description: Description, driver: Description, corner: Corner, settings: Settings,
                       pin: str, kind: str, places: Places) -> tuple[list[Found], float, int]:
    """Entries of one pin and kind at every segment, the worst of the first and last load,
    with the CPU seconds and transients of the search."""
    cell = description.name
    preamble = header(cell, f"{kind} of {pin}", corner, places.netlist(cell), {})
    if cell != driver.name:
        preamble.append(f".include {places.netlist(driver.name).resolve()}")
    loads = [settings.loads[0], settings.loads[-1]]
    folder = places.runs / cell / corner.name / f"{kind}_{pin}"
    with Family(description, driver, pin, kind, preamble, folder, corner.vdd, settings.thresholds) as family:
        found = [family.search(segment, loads, settings.bisection_steps) for segment in settings.segments]
    return found, family.seconds, family.transients


def constraint_report(cell: str, corner: Corner, settings: Settings, constraints: dict) -> list[str]:
    lines = []
    nominal = settings.segments.index(settings.nominal_segment)
    for (pin, kind), found in constraints.items():
        point = found[nominal]
        line = (f"{cell}/{corner.name}/{kind}_{pin}: {point.entry * 1e9:.3f} ns at {point.segment * 1e9:g} ns,"
                f" decided at {point.load * 1e15:g} fF, side {point.side}, step {point.step * 1e12:.1f} ps")
        if point.peak is not None:
            line += f", {PEAKS[kind]} {point.peak:.3f} of the peak"
        lines.append(line)
        wholes = sum(item.whole for item in found)
        if wholes:
            lines.append(f"{cell}/{corner.name}/{kind}_{pin}: {wholes} side states and loads work over the whole"
                         " search at some segment, and the others decide")
    for name, words in PEAKS.items():
        peaks = [item.peak for (_, kind), found in constraints.items() if kind == name for item in found]
        if peaks:
            lines.append(f"{cell}/{corner.name}: {words} at the {name} entries {min(peaks):.3f} to"
                         f" {max(peaks):.3f} of the peak")
    return lines


def characterise(cells: list[Description], driver: Description, corners: list[Corner], settings: Settings,
                 areas: dict[str, float], places: Places,
                 workers: int | None = None) -> tuple[list[CellResult], dict]:
    """Every arc family and constraint search of the cells at the corners, in one pool. Every
    deck and search runs to its end, and what failed is reported together."""
    jobs = [(cell, corner, deck) for cell in cells for corner in corners
            for deck in decks(cell, corner, settings, places.netlist(cell.name))]
    families = [(cell, corner, pin, kind) for cell in cells for corner in corners
                for pin, kind in constraint_families(cell)]

    def run(job):
        _, _, deck = job
        folder = places.runs / deck.folder
        try:
            return run_deck(deck.text, folder, sorted({measure.name for measure in deck.measures}))
        except CharError as error:
            # an output that never reaches its level also fails the measures that start there
            printed = folder / "deck.out"
            problems = check_levels(deck, readable_values(printed.read_text()) if printed.is_file() else {},
                                    settings)
            if problems:
                raise CharError("\n".join(problems + [str(error)])) from None
            raise

    def search(family):
        cell, corner, pin, kind = family
        return search_constraints(cell, driver, corner, settings, pin, kind, places)

    def caught(function):
        def wrapped(item):
            try:
                return function(item), None
            except CharError as error:
                return None, str(error)
        return wrapped

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        searches = pool.map(caught(search), families)
        outcomes = list(pool.map(caught(run), jobs))
        searched = list(searches)
    errors = [error for _, error in outcomes + searched if error]

    results = []
    problems = []
    for cell in cells:
        for corner in corners:
            tables: dict = {}
            capacitance: dict = {}
            report = []
            for (job_cell, job_corner, deck), (outcome, _) in zip(jobs, outcomes):
                if job_cell != cell or job_corner != corner or outcome is None:
                    continue
                values, _ = outcome
                tables = merge(tables, gather(deck, values, settings))
                problems += check_levels(deck, values, settings)
                if deck.family in ("pins", "clock_pins"):
                    found = capacitances(deck, values, cell.clocks)
                    capacitance.update(found)
                    for name in [name for name in cell.clocks if name in found]:
                        clock = found[name]
                        report.append(f"{deck.folder}: {name} delivers {clock['rise_capacitance'] * 1e15:.2f} fF"
                                      f" of charge over swing and takes back {clock['fall_capacitance'] * 1e15:.2f}"
                                      " fF")
                report += summary(deck, values)
            if errors:
                continue
            constraints = {(pin, kind): found for (job_cell, job_corner, pin, kind), ((found, _, _), _)
                           in zip(families, searched) if job_cell == cell and job_corner == corner}
            report += constraint_report(cell.name, corner, settings, constraints)
            results.append(CellResult(cell.name, corner, areas[cell.name], cell,
                                      arcs_of(tables, senses(cell), tuple(cell.singles)), capacitance, report,
                                      constraints))
    if problems or errors:
        raise CharError("\n".join(problems + errors))
    done = [outcome for outcome, _ in outcomes]
    found = [outcome for outcome, _ in searched]
    usage = {"decks": len(jobs) + len(families), "searches": len(families),
             "transients": sum(transients for _, _, transients in found),
             "search_seconds": sum(seconds for _, seconds, _ in found),
             "cpu_seconds": sum(seconds for _, seconds in done) + sum(seconds for _, seconds, _ in found)}
    return results, usage


def summary(deck: Deck, values: dict[str, float]) -> list[str]:
    """Extremes of the levels a deck saw, as shares of the peak."""
    vdd = deck.corner.vdd
    lines = []
    for kind, pick in (("level", min), ("residue", max), ("start", max)):
        found = [values[measure.name] / vdd for measure in deck.measures if measure.kind == kind]
        if found:
            lines.append(f"{deck.folder}: {kind} {pick.__name__} {pick(found):.3f} of the peak")
    return lines
