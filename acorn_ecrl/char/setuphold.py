"""Setup and hold of dual-rail inputs to their power clock: the decks, the search for an entry,
and the check of an entry that a Liberty file gives."""

import dataclasses
import itertools
from dataclasses import dataclass
from pathlib import Path

from ..description import Description
from . import CharError
from .constraints import bisect, judge, settling_time, works_over, worst
from .decks import DATA_EDGE, fed_back, instance, sequence_values
from .ngspice import Session, StepError
from .results import KINDS, Found, Kind
from .settings import Thresholds

# the stage that drives every input pair, one phase ahead
DRIVER = "ecrl_buf_1"
# the hold that is judged, in segments
HOLD_START = 6.0
JUDGE = 7.0
# Time step, and the window in which a placed data edge must land, as shares of the segment.
# The same window is the resolution of a settling time.
STEP_SHARE = 0.01
PLACED = 0.004


class OutOfReach(CharError):
    pass


@dataclass(frozen=True)
class Case:
    """One side state of the other pairs, with the values of every pair in periods 0, 1 and 2,
    the other pairs either driven by real stages (falling in the hold) or held static."""
    values: tuple[tuple[str, tuple[int, int, int]], ...]
    expected: tuple[tuple[str, int], ...]
    old: str
    held: bool = False
    # a cell of several stages: every pair's values in the periods before period 0, and the value
    # that the later stages feed back in the judged period
    lead: tuple[tuple[str, tuple[int, ...]], ...] = ()
    stored: int | None = None

    @property
    def side(self) -> str:
        """The other inputs' values in the judged period, or a single-rail input's over all three."""
        levels = " ".join(f"{name}={values[1]}" if len(set(values)) == 1 else f"{name}={''.join(map(str, values))}"
                          for name, values in self.values[1:])
        if not levels:
            return "none"
        after = "" if self.stored is None else f" after {self.stored}"
        return f"{levels} {'held' if self.held else 'pipeline'}{after}"


@dataclass
class Outcome:
    entry: float
    waves: dict
    peak: float | None = None
    works: bool | None = None


def within_reach(kind: Kind, segment: float, move: float) -> bool:
    low, high = kind.reach
    return low * segment - 1e-15 <= move <= high * segment + 1e-15


def groups(description: Description) -> list[tuple[str, ...]]:
    """Inputs as the stages before drive them: dual-rail pairs (true pin, false pin), then each
    single-rail input alone."""
    return list(description.pairs) + [(pin,) for pin in description.singles]


def cases(description: Description, pin: str, kind: str) -> list[Case]:
    """Side states of the other inputs in which the pin decides the output. Another pair keeps
    one value through the three periods and is run both driven by a stage and held static, as a
    tied input is. Another single-rail input takes every sequence in which each period decides
    the stage, so S and R of a flip-flop move against each other."""
    stage = description.first
    found = groups(description)
    tested = next(group for group in found if pin in group)
    high = int(pin == tested[0])
    periods = {"setup_rising": (1 - high, high, high), "hold_rising": (1 - high, high, 1 - high),
               "hold_falling": (high, 1 - high, high)}[kind]
    pairs = [group for group in found if group != tested and len(group) == 2]
    singles = [group[0] for group in found if group != tested and len(group) == 1]
    if len(description.stages) > 1:
        return several_cases(description, tested, periods, pairs, singles)

    def levels(values, period):
        result = {}
        for group in found:
            value = values[group[0]][period]
            result.update(zip(group, (value, 1 - value)))
        return result

    result = []
    for side in itertools.product((1, 0), repeat=len(pairs)):
        for moving in itertools.product(itertools.product((1, 0), repeat=3), repeat=len(singles)):
            values = {tested[0]: periods} | {pair[0]: (value,) * 3 for pair, value in zip(pairs, side)}
            values |= dict(zip(singles, moving))
            decided = [stage.decides(levels(values, period)) for period in range(3)]
            if None in decided or decided[0] == decided[1]:
                continue
            expected = ((stage.true, decided[1]), (stage.false, 1 - decided[1]))
            old = stage.true if decided[0] else stage.false
            # the tested input first, since the side names the others
            ordered = ((tested[0], periods),) + tuple((group[0], values[group[0]]) for group in found
                                                      if group != tested)
            result.append(Case(ordered, expected, old))
            if pairs and not singles:
                result.append(Case(ordered, expected, old, held=True))
    if not result:
        raise CharError(f"{pin} decides the output in no side state")
    return result


LEAD_PERIODS = 2


def several_cases(description: Description, tested: tuple[str, ...], periods: tuple[int, int, int],
                  pairs: list[tuple[str, ...]], singles: list[str]) -> list[Case]:
    """Side states of a cell of several stages, whose first stage also reads the value that the
    later stages feed back from the period before (period 0).

    Two lead periods set that value: the sequence's first state, which decides the first stage
    while the fed-back outputs float at power-up, then any legal state. Each value of the other
    pairs in periods 1 and 2 and each value fed back in which the pin decides the output is one
    case. It is held, a static source from period 0 on, where a static side reaches that value;
    otherwise the side comes from a stage and takes another value in period 0."""
    if singles:
        raise CharError(f"{description.name}: single-rail inputs of a cell of several stages are not searched")
    stage = description.first
    sources = fed_back(description)
    opening = description.levels(description.sequence[0])
    order = [tested] + pairs

    def levels(values: dict) -> dict:
        result = {}
        for group in order:
            result.update(zip(group, (values[group[0]], 1 - values[group[0]])))
        return result

    def feedback(row: list[int]) -> dict:
        result = {}
        for index in sources:
            source = description.stages[index]
            result.update({source.true: row[index], source.false: 1 - row[index]})
        return result

    result = []
    for side in itertools.product((1, 0), repeat=len(pairs)):
        chosen: dict[int, Case] = {}
        # a held side first, then every lead state and side value of period 0 in a fixed order
        for side_before in [side] + [values for values in itertools.product((1, 0), repeat=len(pairs))
                                     if values != side]:
            for lead in itertools.product((1, 0), repeat=len(order)):
                history = [opening, levels(dict(zip([group[0] for group in order], lead)))]
                first = levels({tested[0]: periods[0]} | dict(zip([pair[0] for pair in pairs], side_before)))
                judged = {tested[0]: periods[1]} | dict(zip([pair[0] for pair in pairs], side))
                row = sequence_values(description, history + [first])[-1]
                fed = feedback(row)
                stored = row[sources[0]]
                if stored in chosen or any(row[index] != stored for index in sources):
                    continue
                decided = stage.decides(levels(judged) | fed)
                other = stage.decides(levels(judged | {tested[0]: 1 - periods[1]}) | fed)
                if decided is None or other is None or decided == other:
                    continue
                values = ((tested[0], periods),) + tuple(
                    (pair[0], (before, value, value)) for pair, before, value in zip(pairs, side_before, side))
                leads = tuple((group[0], (opening[group[0]], value)) for group, value in zip(order, lead))
                chosen[stored] = Case(values, ((stage.true, decided), (stage.false, 1 - decided)),
                                      stage.true if other else stage.false, held=side_before == side and bool(pairs),
                                      lead=leads, stored=stored)
        result += [chosen[stored] for stored in sorted(chosen)]
    if not result:
        raise CharError(f"{tested[0]} decides the output in no side state")
    return result


def pwl(points: list[tuple[str, str]]) -> str:
    return "pwl(" + " ".join(f"{{{time}}} {value}" for time, value in points) + ")"


def lead_segments(description: Description) -> int:
    """Segments before period 0: the lead periods of a cell of several stages."""
    return 4 * LEAD_PERIODS if len(description.stages) > 1 else 0


def body(description: Description, driver: Description, pin: str, kind: str, case: Case) -> list[str]:
    """The cell on a trapezoid clock with its input pairs driven by real stages one phase ahead.

    The tested pair's stage moves its clock: later for a setup, and for the hold of a falling
    input first an earlier fall, then, once its hold is gone, the whole pulse earlier. A rising
    input that comes too early cannot come from a stage whose clock still carries the other
    rail down, so in hold_falling the tested pin is a straight edge over one segment, like a
    stage output following its clock. With a held case the other pairs are static sources at
    their level, as a tied input is.

    A cell of several stages runs its lead periods first, every stage on its own phase, and its
    held pairs take their lead values before they turn static in the wait of period 0. The
    outputs fed back to the first stage carry their own load, `fed`: a heavy Q3 pair holds the
    tree of an early input open for longer as its clock falls, and a light one closes the tree
    of a late input sooner."""
    found = groups(description)
    tested = next(group for group in found if pin in group)
    ideal = kind == "hold_falling"
    lead = lead_segments(description)
    parameters = {"seg": 2.5e-9, "load": 1e-15, "move": 0.0} | ({"fed": 1e-15} if lead else {})
    for pair, values in case.values:
        parameters.update({f"v{period}_{pair.lower()}": value for period, value in enumerate(values)})
    for pair, values in case.lead:
        parameters.update({f"l{period}_{pair.lower()}": value for period, value in enumerate(values)})
    lines = [".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()),
             instance(description.name, description.port_names),
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0"]
    # the outputs fed back to the first stage take their own load
    fed = {output for index in fed_back(description) for output in description.stages[index].outputs}
    for output in description.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {{{'fed' if output in fed else 'load'}}}")

    def shifted(points):
        return [(f"{lead}*seg+{time}", value) for time, value in points] if lead else points

    def trapezoids(offset: int, count: int, levels: list[str] | None = None) -> list[tuple[str, str]]:
        """`count` trapezoids a period apart from `offset` segments, from 0 V at time 0."""
        points = [("0", "0")]
        for number in range(count):
            start = 4 * number + offset
            peak = "{vdd}" if levels is None else levels[number]
            points += [(f"{start}*seg", "0"), (f"{start + 1}*seg", peak), (f"{start + 2}*seg", peak),
                       (f"{start + 3}*seg", "0")]
        # a pulse of phase 0 starts at time 0 itself
        return points[1:] if offset == 0 else points

    def lead_pulses(offset: int, levels: list[str] | None = None) -> list[tuple[str, str]]:
        """The trapezoids of the lead periods, ending before period 0, whose own points follow."""
        if not lead:
            return []
        return [point for point in trapezoids(offset, LEAD_PERIODS, levels) if point[0] != f"{lead}*seg"]

    clock = description.first.clock.lower()
    first_clock = [("0", "0"), ("seg", "0"), ("2*seg", "{vdd}"), ("3*seg", "{vdd}"), ("4*seg", "0"), ("5*seg", "0"),
                   ("6*seg", "{vdd}"), ("7*seg", "{vdd}"), ("8*seg", "0")]
    if lead:
        lines.append(f"v{clock} {clock} 0 " + pwl(lead_pulses(1) + shifted(first_clock)))
        # the later stages on their own phases through the lead and the judged periods
        for stage in description.stages[1:]:
            name = stage.clock.lower()
            lines.append(f"v{name} {name} 0 " + pwl(trapezoids(stage.phase % 4, (lead + 12) // 4)))
    else:
        lines.append(f"v{clock} {clock} 0 " + pwl(first_clock))
    first = [("0", "0"), ("seg", "{vdd}"), ("2*seg", "{vdd}"), ("3*seg", "0")]
    normal = first + [("4*seg", "0"), ("5*seg", "{vdd}"), ("6*seg", "{vdd}"), ("7*seg", "0"), ("8*seg", "0"),
                      ("9*seg", "{vdd}")]
    moved = {"setup_rising": first + [("4*seg+move", "0"), ("5*seg+move", "{vdd}"), ("6*seg+move", "{vdd}"),
                                      ("7*seg+move", "0")],
             "hold_rising": first + [("4*seg-max(0,move-seg)", "0"), ("5*seg-max(0,move-seg)", "{vdd}"),
                                     ("6*seg-move", "{vdd}"), ("7*seg-move", "0")],
             "hold_falling": normal}[kind]
    lines.append("vclk_drive clk_drive 0 " + pwl(lead_pulses(0) + shifted(normal)))
    lines.append("vclk_tested clk_tested 0 " + pwl(lead_pulses(0) + shifted(moved)))

    edge = f"{DATA_EDGE:g}"
    # the stage before takes its next value as soon as its clock is down
    second = "7*seg-move" if kind == "hold_rising" else "7.5*seg"

    def lead_levels(level: str, wait: float, final: str) -> list[tuple[str, str]]:
        """An input's values in the lead periods, each set `wait` segments from the start of a
        period, and then `final` from the wait of period 0."""
        if not lead:
            return []
        names = [f"l{number}" for number in range(LEAD_PERIODS)] + [final]
        points = [("0", f"{{{level.format(names[0])}*vdd}}")]
        for number in range(1, LEAD_PERIODS + 1):
            switch = f"{4 * number + wait:g}*seg"
            points += [(switch, f"{{{level.format(names[number - 1])}*vdd}}"),
                       (f"{switch}+{edge}", f"{{{level.format(names[number])}*vdd}}")]
        return points

    for group in found:
        name = group[0].lower()
        if case.held and group != tested:
            if not lead:
                lines += [f"vheld_{name} {name} 0 {{v1_{name}*vdd}}",
                          f"vheld_{name}_n {name}_n 0 {{(1-v1_{name})*vdd}}"]
                continue
            # static from the wait of period 0, before the first rise of the first stage's clock there
            for node, level in ((name, "{0}_" + name), (f"{name}_n", "(1-{0}_" + name + ")")):
                lines.append(f"vheld_{node} {node} 0 {pwl(lead_levels(level, 0.5, 'v1'))}")
            continue
        # a single-rail input is the true output of its stage, whose other output drives nothing
        rails = group if len(group) == 2 else (group[0], f"spare_{name}")
        outputs = [rail.lower() if not (ideal and rail == pin) else "spare" for rail in rails]
        nodes = {"A": f"in_{name}", "A_N": f"in_{name}_n", "Y": outputs[0], "Y_N": outputs[1],
                 "VCLK": "clk_tested" if group == tested else "clk_drive", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xdrive_{name} {' '.join(nodes[port] for port in driver.port_names)} {driver.name}")
        # another single-rail input changes for period 2, and its stage keeps its own clock
        when = "7.5*seg" if len(group) == 1 and group != tested else second
        for node, level in ((f"in_{name}", "v{0}_" + name), (f"in_{name}_n", "(1-v{0}_" + name + ")")):
            points = [("0", f"{{{level.format(0)}*vdd}}"), ("3.5*seg", f"{{{level.format(0)}*vdd}}"),
                      (f"3.5*seg+{edge}", f"{{{level.format(1)}*vdd}}"), (when, f"{{{level.format(1)}*vdd}}"),
                      (f"{when}+{edge}", f"{{{level.format(2)}*vdd}}")]
            leading = "{0}_" + name if node == f"in_{name}" else "(1-{0}_" + name + ")"
            lines.append(f"v{node} {node} 0 {pwl(lead_levels(leading, -0.5, 'v0') + shifted(points))}")
    if ideal:
        name = tested[0].lower()
        rail = "{0}_" + name if pin == tested[0] else "(1-{0}_" + name + ")"
        levels = [f"{{{rail.format(f'l{number}')}*vdd}}" for number in range(LEAD_PERIODS)]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 " + pwl(
            lead_pulses(0, levels) + shifted(first + [("8*seg-move", "0"), ("9*seg-move", "{vdd}")])))
    return lines


class Family:
    """The decks of one input pin and one kind of constraint, one ngspice session for the other
    pairs driven by stages and one for them held.

    Each case, segment and load is judged against its reference, the unmoved pipeline drive:
    an output must stay within 0.1 of the peak of its rail from the later of the hold's start
    and the time the reference settled there, to the end of the hold."""

    def __init__(self, description: Description, driver: Description, pin: str, kind: str,
                 preamble: list[str], folder: Path, vdd: float, thresholds: Thresholds):
        self.pin, self.kind, self.vdd, self.thresholds = pin, KINDS[kind], vdd, thresholds
        # every time of the judged periods is this many segments later
        self.lead = lead_segments(description)
        self.cases = cases(description, pin, kind)
        self.sessions: dict[bool, Session] = {}
        # the pipeline session empties its folder as it starts, so it starts before the held one in it
        for case in sorted(self.cases, key=lambda case: case.held):
            if case.held not in self.sessions:
                text = "\n".join(preamble + body(description, driver, pin, kind, case) + [".end", ""])
                where = folder / "held" if case.held else folder
                self.sessions[case.held] = Session(text, where)
        self.zero: dict = {}
        # the load on the outputs fed back, for each load on the judged ones
        self.opposite: dict = {}
        self.settled: dict = {}
        self.unmoved: dict = {}

    @property
    def seconds(self) -> float:
        return sum(session.seconds for session in self.sessions.values())

    @property
    def transients(self) -> int:
        return sum(session.transients for session in self.sessions.values())

    def close(self) -> float:
        return sum(session.close() for session in self.sessions.values())

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def at(self, segments: float, segment: float) -> float:
        """A time of the judged periods, `segments` after the start of period 0."""
        return (self.lead + segments) * segment

    def clock_time(self, segment: float) -> float:
        if self.kind.clock == "rise":
            return self.at(5 + self.thresholds.delay("rise"), segment)
        return self.at(JUDGE + 1 - self.thresholds.delay("fall"), segment)

    def simulate(self, case: Case, segment: float, load: float, move: float) -> Outcome:
        if not within_reach(self.kind, segment, move):
            raise OutOfReach(f"{self.kind.name} of {self.pin}: the drive cannot move by {move * 1e9:.4g} ns"
                             f" at a {segment * 1e9:g} ns segment")
        parameters = {"seg": segment, "load": load, "move": move}
        if self.lead:
            parameters["fed"] = self.opposite.get(load, load)
        for pair, values in case.values:
            parameters.update({f"v{period}_{pair.lower()}": value for period, value in enumerate(values)})
        for pair, values in case.lead:
            parameters.update({f"l{period}_{pair.lower()}": value for period, value in enumerate(values)})
        judged = self.at(JUDGE, segment)
        measures = []
        ideal = self.kind.name == "hold_falling"
        if not ideal:
            share = self.thresholds.delay(self.kind.data)
            measures.append(f"meas tran data when v({self.pin.lower()})={share * self.vdd:.6g}"
                            f" {self.kind.data}=1 td={self.at(4, segment):.9g}")
        # the old output of a late setup, and the low output while a hold_falling edge meets the recovery
        if self.kind.name == "setup_rising":
            measures.append(f"meas tran peak max v({case.old.lower()}) from={self.at(5, segment):.9g}"
                            f" to={judged:.9g}")
            stop = max(self.at(JUDGE + 0.05, segment), self.at(5.5, segment) + move)
        elif ideal:
            low = next(output for output, value in case.expected if not value)
            measures.append(f"meas tran peak max v({low.lower()}) from={judged:.9g}"
                            f" to={self.at(JUDGE + 1, segment):.9g}")
            stop = self.at(JUDGE + 1.01, segment)
        else:
            stop = self.at(JUDGE + 0.01, segment)
        vectors = [f"v({output.lower()})" for output, _ in case.expected]
        session = self.sessions[case.held]
        # A breakpoint of the moved clock can land where the long step gives up; that
        # transient runs again with a quarter of the step.
        try:
            values, waves = session.transient(parameters, stop, STEP_SHARE * segment, measures, vectors)
        except StepError:
            values, waves = session.transient(parameters, stop, STEP_SHARE / 4 * segment, measures, vectors)

        data = (self.at(8 + self.thresholds.delay("rise"), segment) - move) if ideal else values["data"]
        clock = self.clock_time(segment)
        entry = clock - data if self.kind.name == "setup_rising" else data - clock
        peak = values["peak"] / self.vdd if "peak" in values else None
        return Outcome(entry, {output: (waves["time"], waves[f"v({output.lower()})"])
                               for output, _ in case.expected}, peak)

    def reference(self, case: Case, segment: float, load: float) -> dict[str, float]:
        """Settling time of each output in the unmoved run; one that never settles is an error."""
        key = (case, segment, load)
        if key not in self.settled:
            outcome = self.simulate(case, segment, load, 0.0)
            self.unmoved[key] = outcome
            end = self.at(JUDGE, segment)
            try:
                self.settled[key] = {
                    output: settling_time(*outcome.waves[output], self.vdd if value else 0.0, self.vdd, end, output)
                    for output, value in case.expected}
            except CharError as error:
                raise CharError(f"{self.kind.name} of {self.pin}, side {case.side}, {segment * 1e9:g} ns,"
                                f" {load * 1e15:g} fF: the reference run fails, {error}") from None
        return self.settled[key]

    def run(self, case: Case, segment: float, load: float, move: float) -> Outcome:
        settled = self.reference(case, segment, load)
        if move == 0.0:
            outcome = dataclasses.replace(self.unmoved[case, segment, load])
        else:
            outcome = self.simulate(case, segment, load, move)
        outcome.works = works_over(outcome.waves, dict(case.expected), self.vdd, self.at(HOLD_START, segment),
                                   self.at(JUDGE, segment), settled, PLACED * segment)
        return outcome

    def search(self, segment: float, loads: list[float], steps: int) -> Found:
        """The worst entry over side states and loads at one segment."""
        self.opposite = dict(zip(loads, reversed(loads)))
        end = self.kind.search * segment
        found = []
        for case in self.cases:
            for load in loads:
                outcomes: dict[float, Outcome] = {}

                def passes(move):
                    if move not in outcomes:
                        outcomes[move] = self.run(case, segment, load, move)
                    return outcomes[move].works

                if passes(end):
                    found.append((outcomes[end], end, load, case, True))
                    continue
                good, _ = bisect(passes, 0.0, end, steps)
                found.append((outcomes[good], good, load, case, False))
        # Where no side state or load fails within the search, the entry is the search's end, the
        # earliest edge tried. The constraint bench then counts it, since no move can fail it.
        wholes = sum(item[4] for item in found)
        entry = worst([outcome.entry for outcome, *_ in found])
        outcome, _, load, case, _ = next(item for item in found if item[0].entry == entry)
        return Found(segment, entry, end / 2 ** steps, load, case.side, outcome.peak, wholes)

    def place(self, case: Case, segment: float, load: float, target: float, side: int) -> Outcome:
        """A run with the data edge within PLACED of the entry `target`, on its working side
        (side 1) or its failing side (side -1).

        The stage before is moved by the difference from its normal place and then by what
        remains. The edge moves with the stage before one for one, but by a few picoseconds
        more or less where the time steps fall differently, so the later corrections are
        halved to keep them from swinging over the window."""
        window = PLACED * segment
        aim = target + side * window / 2
        if self.kind.name == "hold_falling":
            zero = self.at(8 + self.thresholds.delay("rise"), segment) - self.clock_time(segment)
            return self.run(case, segment, load, zero - aim)
        key = (case, segment, load)
        if key not in self.zero:
            self.zero[key] = self.run(case, segment, load, 0.0).entry
        move = self.zero[key] - aim
        for attempt in range(8):
            outcome = self.run(case, segment, load, move)
            if abs(outcome.entry - aim) <= window / 2:
                return outcome
            move += (outcome.entry - aim) * (1 if attempt < 2 else 0.5)
        raise CharError(f"{self.kind.name} of {self.pin}: the data edge does not settle at {target * 1e9:.4g} ns")

    def check(self, entry: float, segment: float, loads: list[float], steps: int) -> tuple[str, list[Outcome]]:
        """'' when the cell works at the entry in every side state and load, and fails in one
        of them once the edge moves toward the failing side, else what went wrong; with the
        runs at the entry."""
        self.opposite = dict(zip(loads, reversed(loads)))
        step = self.kind.search * segment / 2 ** steps
        seen: dict[float, list[Outcome]] = {}

        # the entry is tried on its working side and the moved entry on its failing side
        def passes(target):
            side = 1 if target == entry else -1
            seen[target] = [self.place(case, segment, load, target, side) for case in self.cases for load in loads]
            return all(outcome.works for outcome in seen[target])

        try:
            problem = judge(entry, step, passes)
        except OutOfReach as error:
            problem = str(error)
        return problem, seen.get(entry, [])
