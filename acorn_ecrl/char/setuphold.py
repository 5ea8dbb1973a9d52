"""Setup and hold of dual-rail inputs to their power clock: the decks, the search for an entry,
and the check of an entry that a Liberty file gives."""

import dataclasses
import itertools
from dataclasses import dataclass
from pathlib import Path

from ..description import Description
from . import CharError
from .constraints import bisect, judge, settling_time, works_over, worst
from .decks import DATA_EDGE, instance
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

    @property
    def side(self) -> str:
        """The other inputs' values in the judged period, or a single-rail input's over all three."""
        levels = " ".join(f"{name}={values[1]}" if len(set(values)) == 1 else f"{name}={''.join(map(str, values))}"
                          for name, values in self.values[1:])
        if not levels:
            return "none"
        return f"{levels} {'held' if self.held else 'pipeline'}"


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


def pwl(points: list[tuple[str, str]]) -> str:
    return "pwl(" + " ".join(f"{{{time}}} {value}" for time, value in points) + ")"


def body(description: Description, driver: Description, pin: str, kind: str, case: Case) -> list[str]:
    """The cell on a trapezoid clock with its input pairs driven by real stages one phase ahead.

    The tested pair's stage moves its clock: later for a setup, and for the hold of a falling
    input first an earlier fall, then, once its hold is gone, the whole pulse earlier. A rising
    input that comes too early cannot come from a stage whose clock still carries the other
    rail down, so in hold_falling the tested pin is a straight edge over one segment, like a
    stage output following its clock. With a held case the other pairs are static sources at
    their level, as a tied input is."""
    found = groups(description)
    tested = next(group for group in found if pin in group)
    ideal = kind == "hold_falling"
    parameters = {"seg": 2.5e-9, "load": 1e-15, "move": 0.0}
    for pair, values in case.values:
        parameters.update({f"v{period}_{pair.lower()}": value for period, value in enumerate(values)})
    lines = [".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()),
             instance(description.name, description.port_names),
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0"]
    for output in description.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {{load}}")

    clock = description.first.clock.lower()
    lines.append(f"v{clock} {clock} 0 " + pwl([("0", "0"), ("seg", "0"), ("2*seg", "{vdd}"), ("3*seg", "{vdd}"),
                                                ("4*seg", "0"), ("5*seg", "0"), ("6*seg", "{vdd}"),
                                                ("7*seg", "{vdd}"), ("8*seg", "0")]))
    first = [("0", "0"), ("seg", "{vdd}"), ("2*seg", "{vdd}"), ("3*seg", "0")]
    normal = first + [("4*seg", "0"), ("5*seg", "{vdd}"), ("6*seg", "{vdd}"), ("7*seg", "0"), ("8*seg", "0"),
                      ("9*seg", "{vdd}")]
    moved = {"setup_rising": first + [("4*seg+move", "0"), ("5*seg+move", "{vdd}"), ("6*seg+move", "{vdd}"),
                                      ("7*seg+move", "0")],
             "hold_rising": first + [("4*seg-max(0,move-seg)", "0"), ("5*seg-max(0,move-seg)", "{vdd}"),
                                     ("6*seg-move", "{vdd}"), ("7*seg-move", "0")],
             "hold_falling": normal}[kind]
    lines.append("vclk_drive clk_drive 0 " + pwl(normal))
    lines.append("vclk_tested clk_tested 0 " + pwl(moved))

    edge = f"{DATA_EDGE:g}"
    # the stage before takes its next value as soon as its clock is down
    second = "7*seg-move" if kind == "hold_rising" else "7.5*seg"
    for group in found:
        name = group[0].lower()
        if case.held and group != tested:
            lines += [f"vheld_{name} {name} 0 {{v1_{name}*vdd}}", f"vheld_{name}_n {name}_n 0 {{(1-v1_{name})*vdd}}"]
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
            lines.append(f"v{node} {node} 0 {pwl(points)}")
    if ideal:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 " + pwl(
            first + [("8*seg-move", "0"), ("9*seg-move", "{vdd}")]))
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
        self.cases = cases(description, pin, kind)
        self.sessions: dict[bool, Session] = {}
        for case in self.cases:
            if case.held not in self.sessions:
                text = "\n".join(preamble + body(description, driver, pin, kind, case) + [".end", ""])
                where = folder / "held" if case.held else folder
                self.sessions[case.held] = Session(text, where)
        self.zero: dict = {}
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

    def clock_time(self, segment: float) -> float:
        if self.kind.clock == "rise":
            return (5 + self.thresholds.delay("rise")) * segment
        return (JUDGE + 1 - self.thresholds.delay("fall")) * segment

    def simulate(self, case: Case, segment: float, load: float, move: float) -> Outcome:
        if not within_reach(self.kind, segment, move):
            raise OutOfReach(f"{self.kind.name} of {self.pin}: the drive cannot move by {move * 1e9:.4g} ns"
                             f" at a {segment * 1e9:g} ns segment")
        parameters = {"seg": segment, "load": load, "move": move}
        for pair, values in case.values:
            parameters.update({f"v{period}_{pair.lower()}": value for period, value in enumerate(values)})
        judged = JUDGE * segment
        measures = []
        ideal = self.kind.name == "hold_falling"
        if not ideal:
            share = self.thresholds.delay(self.kind.data)
            measures.append(f"meas tran data when v({self.pin.lower()})={share * self.vdd:.6g}"
                            f" {self.kind.data}=1 td={4 * segment:.9g}")
        # the old output of a late setup, and the low output while a hold_falling edge meets the recovery
        if self.kind.name == "setup_rising":
            measures.append(f"meas tran peak max v({case.old.lower()}) from={5 * segment:.9g} to={judged:.9g}")
            stop = max((JUDGE + 0.05) * segment, 5.5 * segment + move)
        elif ideal:
            low = next(output for output, value in case.expected if not value)
            measures.append(f"meas tran peak max v({low.lower()}) from={judged:.9g} to={(JUDGE + 1) * segment:.9g}")
            stop = (JUDGE + 1.01) * segment
        else:
            stop = (JUDGE + 0.01) * segment
        vectors = [f"v({output.lower()})" for output, _ in case.expected]
        session = self.sessions[case.held]
        # A breakpoint of the moved clock can land where the long step gives up; that
        # transient runs again with a quarter of the step.
        try:
            values, waves = session.transient(parameters, stop, STEP_SHARE * segment, measures, vectors)
        except StepError:
            values, waves = session.transient(parameters, stop, STEP_SHARE / 4 * segment, measures, vectors)

        data = (8 * segment - move + self.thresholds.delay("rise") * segment) if ideal else values["data"]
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
            end = JUDGE * segment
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
        outcome.works = works_over(outcome.waves, dict(case.expected), self.vdd, HOLD_START * segment,
                                   JUDGE * segment, settled, PLACED * segment)
        return outcome

    def search(self, segment: float, loads: list[float], steps: int) -> Found:
        """The worst entry over side states and loads at one segment."""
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
            zero = (8 + self.thresholds.delay("rise")) * segment - self.clock_time(segment)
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
