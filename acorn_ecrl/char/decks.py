"""ngspice decks of one arc family of one cell at one corner, and the measures each prints."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from ..description import Description, Stage
from . import CharError
from .ngspice import kit_ngspice
from .settings import Corner, Settings

# settling time around a data event, and a data edge between clock periods
SETTLE = 3e-9
DATA_EDGE = 100e-12
MAX_STEP = 5e-12
FREQUENCY = 1e6


@dataclass(frozen=True)
class Measure:
    """One .measure of a deck: the table cell it fills, or a check it feeds."""
    name: str
    kind: str                   # delay, slew, level, residue, start, charge, admittance
    output: str = ""
    related: str = ""
    edge: str = ""              # the output's edge for delay and slew, the input's for charge
    point: tuple[int, int] = (0, 0)
    state: int = 0


@dataclass
class Deck:
    cell: str
    family: str
    corner: Corner
    text: str
    measures: list[Measure] = field(default_factory=list)

    @property
    def folder(self) -> str:
        return f"{self.cell}/{self.corner.name}/{self.family}"


def header(cell: str, family: str, corner: Corner, netlist: Path, parameters: dict) -> list[str]:
    models = kit_ngspice() / "models"
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return [
        f"* {cell} {family} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} {values}",
        f".include {netlist.resolve()}",
    ]


def pwl(points: list[tuple[str, str]]) -> str:
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


def level(state: dict, pin: str) -> str:
    return "{vdd}" if state[pin] else "0"


def instance(cell: str, ports: list[str]) -> str:
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def rising_states(description: Description, stage: Stage, output: str) -> tuple[tuple, tuple]:
    """States that raise `output`, and those that raise its partner."""
    if output == stage.true:
        return description.set_states, description.reset_states
    return description.reset_states, description.set_states


def delay_measure(name: str, trigger: str, trigger_edge: str, target: str, target_edge: str, after: float,
                  thresholds, vdd: float) -> str:
    """From `trigger` crossing its edge's delay threshold to `target` crossing its own."""
    return (f"meas tran {name} trig v({trigger}) val={thresholds.delay(trigger_edge) * vdd:.6g}"
            f" {trigger_edge}=1 td={after:.6g} targ v({target}) val={thresholds.delay(target_edge) * vdd:.6g}"
            f" {target_edge}=1 td={after:.6g}")


def slew_measure(name: str, node: str, edge: str, after: float, thresholds, vdd: float) -> str:
    first, second = (share * vdd for share in thresholds.slew(edge))
    return (f"meas tran {name} trig v({node}) val={first:.6g} {edge}=1 td={after:.6g}"
            f" targ v({node}) val={second:.6g} {edge}=1 td={after:.6g}")


def histories(description: Description, state: dict, others) -> list[dict]:
    """The states of the period before a measured state: for a hold state those that give the
    value it keeps, otherwise every driven state of the partner."""
    kept = description.stored(state)
    if kept is None:
        return description.driven(others)
    return description.driven(description.set_states if kept else description.reset_states)


def clock_deck(description: Description, output: str, corner: Corner, settings: Settings, netlist: Path,
               drive: str = "held", points: list[tuple[int, int]] | None = None) -> Deck:
    """VCLK to `output`, rising and falling, for every side state that raises the output.

    Each state gets a transient of two periods after each state of the partner. Held drive keeps
    the partner's inputs static through the first period and drops them to 0 in a DATA_EDGE in the
    middle of its hold, so the output starts its rise kicked below ground by its own tree's gate.
    It raises the state's inputs in a DATA_EDGE in the middle of the wait and keeps them static
    through the second period, as signoff simulates an arc, and runs it after a wait of one
    segment and after the long wait, because the kick leaks away over a long wait, which changes
    the shape of the rise. Pipeline drive ramps the inputs over whole segments: down through the
    first hold, up through the wait and down through the second hold. A real stage before
    recovers only to its residue and leaves the output near 0 V, which neither drive gives
    (doc/timing_model.rst, Side inputs). Both outputs carry the table load, as in a pipeline
    where each drives the next stage."""
    if drive not in ("held", "pipeline"):
        raise ValueError(f"unknown drive {drive}")
    cell, stage = description.name, description.stage_of(output)
    clock = stage.clock
    partner = stage.partner(output)
    states, others = rising_states(description, stage, output)
    inputs = description.inputs
    vdd = corner.vdd
    thresholds = settings.thresholds
    grid = points or [(row, column) for row in range(len(settings.segments)) for column in range(len(settings.loads))]

    parameters = {"seg": settings.segments[0], "wait": settings.segments[0], "load": settings.loads[0]}
    parameters.update({f"state_{pin.lower()}": 0 for pin in inputs})
    parameters.update({f"before_{pin.lower()}": 0 for pin in inputs})
    lines = header(cell, f"clock arcs to {output}, {drive} inputs", corner, netlist, parameters)
    lines += [instance(cell, description.port_names),
              "vvdd vdd 0 {vdd}",
              "vvss vss 0 0",
              f"cload {output.lower()} 0 {{load}}",
              f"cpartner {partner.lower()} 0 {{load}}"]
    clock_points = [("0", "0"), ("{seg}", "0"), ("{2*seg}", "{vdd}"), ("{3*seg}", "{vdd}"), ("{4*seg}", "0"),
                    ("{4*seg+wait}", "0"), ("{5*seg+wait}", "{vdd}"), ("{6*seg+wait}", "{vdd}"),
                    ("{7*seg+wait}", "0")]
    lines.append(f"v{clock.lower()} {clock.lower()} 0 {pwl(clock_points)}")
    edge = f"{DATA_EDGE:g}"
    for pin in inputs:
        node = pin.lower()
        before, state = f"{{before_{node}*vdd}}", f"{{state_{node}*vdd}}"
        if drive == "held":
            points_of_pin = [("0", before), ("{2.5*seg}", before), (f"{{2.5*seg+{edge}}}", "0"),
                             ("{4*seg+wait/2}", "0"), (f"{{4*seg+wait/2+{edge}}}", state)]
        else:
            points_of_pin = [("0", before), ("{2*seg}", before), ("{3*seg}", "0"), ("{3*seg+wait}", "0"),
                             ("{4*seg+wait}", state), ("{5*seg+wait}", state), ("{6*seg+wait}", "0")]
        lines.append(f"v{node} {node} 0 {pwl(points_of_pin)}")

    measures = []
    control = [".control"]
    node, clock_node, partner_node = output.lower(), clock.lower(), partner.lower()
    for row, column in grid:
        segment, load = settings.segments[row], settings.loads[column]
        waits = [segment, settings.long_wait] if drive == "held" else [segment]
        runs = [(state, before, wait) for state in states for before in histories(description, state, others)
                for wait in waits]
        for index, (state, before, wait) in enumerate(runs):
            control += [f"alterparam seg={segment:.6g}", f"alterparam wait={wait:.6g}",
                        f"alterparam load={load:.6g}"]
            control += [f"alterparam state_{pin.lower()}={state[pin]}" for pin in inputs]
            control += [f"alterparam before_{pin.lower()}={before[pin]}" for pin in inputs]
            start = 4 * segment
            rise = start + wait
            hold, fall, end = rise + segment, rise + 2 * segment, rise + 3 * segment
            control += ["reset", f"tran 1p {end + 0.5 * segment:.6g} 0 {MAX_STEP:g}"]
            tag = f"{row}_{column}_{index}"
            point = (row, column)
            # A hold state rises from the residue that it kept, above the slew window's lower edge and
            # sooner than from 0 V, so its rise adds nothing to the slowest state; its fall is measured.
            if description.stored(state) is None:
                control += [
                    delay_measure(f"rd_{tag}", clock_node, "rise", node, "rise", start, thresholds, vdd),
                    slew_measure(f"rs_{tag}", node, "rise", start, thresholds, vdd),
                ]
                measures += [
                    Measure(f"rd_{tag}", "delay", output, clock, "rise", point, index),
                    Measure(f"rs_{tag}", "slew", output, clock, "rise", point, index),
                ]
            control += [
                f"meas tran start_{tag} find v({partner_node}) at={rise:.6g}",
                f"meas tran level_{tag} find v({node}) at={fall:.6g}",
                delay_measure(f"fd_{tag}", clock_node, "fall", node, "fall", hold, thresholds, vdd),
                slew_measure(f"fs_{tag}", node, "fall", hold, thresholds, vdd),
                f"meas tran residue_{tag} find v({node}) at={end:.6g}",
            ]
            measures += [
                Measure(f"start_{tag}", "start", partner, clock, "rise", point, index),
                Measure(f"level_{tag}", "level", output, clock, "rise", point, index),
                Measure(f"fd_{tag}", "delay", output, clock, "fall", point, index),
                Measure(f"fs_{tag}", "slew", output, clock, "fall", point, index),
                Measure(f"residue_{tag}", "residue", output, clock, "fall", point, index),
            ]
    control += [".endc"]
    text = "\n".join(lines + control + [".end", ""])
    family = f"clock_{output}" if drive == "held" else f"pipeline_{output}"
    return Deck(cell, family, corner, text, measures)


def data_events(description: Description, stored: int | None = None) -> list[tuple[dict, dict]]:
    """Pairs of a reset and a set state that differ in exactly one dual-rail input pair: the driven
    states of one stage, or for a cell of several stages the states after the value `stored`."""
    pairs = {frozenset(pair) for pair in description.pairs}
    if len(description.stages) > 1:
        resets, sets = ([state for state in states if description.stored(state) == stored]
                        for states in (description.reset_states, description.set_states))
    else:
        resets, sets = description.driven(description.reset_states), description.driven(description.set_states)
    events = []
    for reset in resets:
        for state in sets:
            changed = frozenset(pin for pin in description.inputs if state[pin] != reset[pin])
            if changed in pairs:
                events.append((reset, state))
    return events


def single_events(description: Description, output: str) -> list[tuple[str, dict, str]]:
    """(pin, state that sets up the other value, edge of `output`) for each single-rail input that
    decides the stage alone. A single-rail input moves the output one way only: it rises from a
    hold of the other value and flips the stage, and its fall leaves the stage holding."""
    stage = description.stage_of(output)
    events = []
    for pin in description.singles:
        alone = {name: int(name == pin) for name in description.inputs}
        value = stage.decides(alone)
        if value is None:
            continue
        opposite = description.driven(description.reset_states if value else description.set_states)
        if not opposite:
            raise CharError(f"{description.name}: no driven state gives {1 - value}, to set up the rise of {pin}")
        rises = (output == stage.true) == bool(value)
        events.append((pin, opposite[0], "rise" if rises else "fall"))
    return events


def single_deck(description: Description, output: str, corner: Corner, settings: Settings, netlist: Path) -> Deck:
    """Single-rail inputs to `output` with the clock held at the peak, where the stage is open.

    Each slot drives the state of the other value, drops every input to 0 so that the stage holds
    it, and raises the pin over one segment, which flips the stage. The pin then falls, and the
    stage holds its new value."""
    cell, stage = description.name, description.stage_of(output)
    clock = stage.clock
    events = single_events(description, output)
    if not events:
        raise CharError(f"{cell}: no single-rail input decides {output} alone")
    vdd = corner.vdd
    thresholds = settings.thresholds
    slot = f"(2*seg+{3 * SETTLE:g})"
    edge = f"{DATA_EDGE:g}"
    lines = header(cell, f"single-rail arcs to {output}", corner, netlist,
                   {"seg": settings.segments[0], "load": settings.loads[0]})
    lines += [instance(cell, description.port_names),
              "vvdd vdd 0 {vdd}",
              "vvss vss 0 0",
              f"v{clock.lower()} {clock.lower()} 0 {{vdd}}",
              f"cload {output.lower()} 0 {{load}}",
              f"cpartner {stage.partner(output).lower()} 0 {{load}}"]
    for name in description.inputs:
        points = []
        for index, (pin, opposite, _) in enumerate(events):
            start = f"{index}*{slot}"
            setup = level(opposite, name)
            points += [(f"{{{start}}}", "0"), (f"{{{start}+{SETTLE / 2:g}}}", "0"),
                       (f"{{{start}+{SETTLE / 2:g}+{edge}}}", setup), (f"{{{start}+{SETTLE:g}}}", setup),
                       (f"{{{start}+{SETTLE:g}+{edge}}}", "0")]
            if name == pin:
                points += [(f"{{{start}+{1.5 * SETTLE:g}}}", "0"), (f"{{{start}+{1.5 * SETTLE:g}+seg}}", "{vdd}"),
                           (f"{{{start}+{2.5 * SETTLE:g}+seg}}", "{vdd}"),
                           (f"{{{start}+{2.5 * SETTLE:g}+2*seg}}", "0")]
        lines.append(f"v{name.lower()} {name.lower()} 0 {pwl(points)}")

    measures = []
    control = [".control"]
    node = output.lower()
    for row, segment in enumerate(settings.segments):
        for column, load in enumerate(settings.loads):
            length = 2 * segment + 3 * SETTLE
            control += [f"alterparam seg={segment:.6g}", f"alterparam load={load:.6g}", "reset",
                        f"tran 1p {len(events) * length:.6g} 0 {MAX_STEP:g}"]
            point = (row, column)
            for index, (pin, _, output_edge) in enumerate(events):
                start = index * length + 1.5 * SETTLE
                tag = f"{pin.lower()}_{row}_{column}_{index}"
                kind = "r" if output_edge == "rise" else "f"
                control += [
                    delay_measure(f"{kind}d_{tag}", pin.lower(), "rise", node, output_edge, start, thresholds, vdd),
                    slew_measure(f"{kind}s_{tag}", node, output_edge, start, thresholds, vdd),
                ]
                measures += [Measure(f"{kind}d_{tag}", "delay", output, pin, output_edge, point, index),
                             Measure(f"{kind}s_{tag}", "slew", output, pin, output_edge, point, index)]
                if output_edge == "rise":
                    control.append(f"meas tran level_{tag} find v({node}) at={start + SETTLE + segment:.6g}")
                    measures.append(Measure(f"level_{tag}", "level", output, pin, "rise", point, index))
    control += [".endc"]
    text = "\n".join(lines + control + [".end", ""])
    return Deck(cell, f"single_{output}", corner, text, measures)


def swap(start: str, before: dict, after: dict, pin: str) -> list[tuple[str, str]]:
    """Points of one data event from `start`: a wait, the swap toward `after` over one segment, a
    settle, and the swap back."""
    return [(f"{{{start}+{SETTLE / 2:g}}}", level(before, pin)),
            (f"{{{start}+{SETTLE / 2:g}+seg}}", level(after, pin)),
            (f"{{{start}+{1.5 * SETTLE:g}+seg}}", level(after, pin)),
            (f"{{{start}+{1.5 * SETTLE:g}+2*seg}}", level(before, pin))]


def edge_measures(tag: str, output: str, pins: list[str], times: tuple[float, float, float],
                  point: tuple[int, int], index: int, thresholds, vdd: float) -> tuple[list[str], list[Measure]]:
    """The slews of one output's rise and fall from their times, and its level at the third; one
    output edge serves the arcs of both pins of a pair."""
    node = output.lower()
    rising, falling, settled = times
    control = [slew_measure(f"rs_{tag}", node, "rise", rising, thresholds, vdd),
               slew_measure(f"fs_{tag}", node, "fall", falling, thresholds, vdd),
               f"meas tran level_{tag} find v({node}) at={settled:.6g}"]
    measures = []
    for pin in pins:
        measures += [Measure(f"rs_{tag}", "slew", output, pin, "rise", point, index),
                     Measure(f"fs_{tag}", "slew", output, pin, "fall", point, index)]
    measures.append(Measure(f"level_{tag}", "level", output, "", "rise", point, index))
    return control, measures


def data_deck(description: Description, output: str, corner: Corner, settings: Settings, netlist: Path) -> Deck:
    """Input pairs to `output` with the clock held at the peak, where the stage is open.

    Each event swaps one pair toward the output's rise and back, both pins of the pair on
    the same segment, as a legal pair switches."""
    cell, stage = description.name, description.stage_of(output)
    clock = stage.clock
    events = data_events(description)
    if not events:
        raise CharError(f"{cell}: no set and reset states that differ in one input pair")
    rising_true = output == stage.true
    vdd = corner.vdd
    thresholds = settings.thresholds
    inputs = list(events[0][0])

    # one event slot: wait, the pair toward the output's rise, settle, and back
    slot = f"(2*seg+{2 * SETTLE:g})"
    lines = header(cell, f"data arcs to {output}", corner, netlist,
                   {"seg": settings.segments[0], "load": settings.loads[0]})
    lines += [instance(cell, description.port_names),
              "vvdd vdd 0 {vdd}",
              "vvss vss 0 0",
              f"v{clock.lower()} {clock.lower()} 0 {{vdd}}",
              f"cload {output.lower()} 0 {{load}}",
              f"cpartner {stage.partner(output).lower()} 0 {{load}}"]
    for pin in inputs:
        points = []
        for index, (reset, state) in enumerate(events):
            before, after = (reset, state) if rising_true else (state, reset)
            start = f"{index}*{slot}"
            points += [(f"{{{start}}}", level(before, pin))] + swap(start, before, after, pin)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}")

    measures = []
    control = [".control"]
    node = output.lower()
    for row, segment in enumerate(settings.segments):
        for column, load in enumerate(settings.loads):
            length = 2 * segment + 2 * SETTLE
            control += [f"alterparam seg={segment:.6g}", f"alterparam load={load:.6g}", "reset",
                        f"tran 1p {len(events) * length:.6g} 0 {MAX_STEP:g}"]
            for index, (reset, state) in enumerate(events):
                before, after = (reset, state) if rising_true else (state, reset)
                start = index * length
                back = start + 1.5 * SETTLE + segment
                point = (row, column)
                for pin in inputs:
                    if before[pin] == after[pin]:
                        continue
                    tag = f"{pin.lower()}_{row}_{column}_{index}"
                    toward = "rise" if after[pin] else "fall"
                    away = "fall" if after[pin] else "rise"
                    control += [
                        delay_measure(f"rd_{tag}", pin.lower(), toward, node, "rise", start, thresholds, vdd),
                        delay_measure(f"fd_{tag}", pin.lower(), away, node, "fall", back, thresholds, vdd),
                    ]
                    measures += [Measure(f"rd_{tag}", "delay", output, pin, "rise", point, index),
                                 Measure(f"fd_{tag}", "delay", output, pin, "fall", point, index)]
                changed = [pin for pin in inputs if before[pin] != after[pin]]
                more, found = edge_measures(f"{row}_{column}_{index}", output, changed, (start, back, back), point,
                                            index, thresholds, vdd)
                control += more
                measures += found
    control += [".endc"]
    text = "\n".join(lines + control + [".end", ""])
    return Deck(cell, f"data_{output}", corner, text, measures)


def fed_back(description: Description) -> list[int]:
    """Indexes of the later stages whose outputs the first stage's trees read."""
    return description.sources(0)


def storing(description: Description, stored: int) -> list[dict]:
    """Two periods of input states after which every stage that feeds back holds `stored`: the
    sequence's first state, which must decide the first stage whatever the fed-back outputs
    are, since they float at power-up, then the first state of [char] that gives the value."""
    opening = description.levels(description.sequence[0])
    first, sources = description.first, fed_back(description)
    for levels in itertools.product((0, 1), repeat=2 * len(sources)):
        floating = dict(opening)
        for number, index in enumerate(sources):
            stage = description.stages[index]
            floating.update({stage.true: levels[2 * number], stage.false: levels[2 * number + 1]})
        if first.decides(floating) is None:
            raise CharError(f"{description.name}: the sequence's first state does not decide"
                            f" {first.state} while the outputs fed back float")
    for state in description.set_states + description.reset_states:
        values = sequence_values(description, [opening, description.levels(state)])
        if all(values[-1][index] == stored for index in sources):
            return [opening, description.levels(state)]
    raise CharError(f"{description.name}: no [char] state stores {stored}")


def stage_data_deck(description: Description, stored: int, corner: Corner, settings: Settings,
                    netlist: Path) -> Deck:
    """Input pairs to both outputs of the first stage of a cell of several stages, after `stored`.

    Two periods of four phases at the nominal segment store the value, and then the clocks of
    the first stage and of the stages that feed back stay at the peak while the others stay
    low, so the fed-back outputs keep the value. Each event swaps one pair from the reset state
    to the set state, which raises the true output and drops the false one, and back, which
    does the opposite; both pins of the pair move on the same segment, as a legal pair
    switches. Both outputs carry the load. The high fed-back outputs are read at the end,
    since they must keep their level over the events."""
    cell, stage = description.name, description.first
    events = data_events(description, stored)
    if not events:
        raise CharError(f"{cell}: no set and reset states after {stored} that differ in one input pair")
    vdd = corner.vdd
    thresholds = settings.thresholds
    inputs = description.inputs
    sources = fed_back(description)
    held = {stage.clock} | {description.stages[index].clock for index in sources}
    opening = storing(description, stored)
    nominal = settings.nominal_segment
    period = 4 * nominal
    # the first stage's clock reaches the peak in the third period, and the events start a settle later
    park = 2 * period + 2 * nominal
    begin = park + SETTLE

    lines = header(cell, f"data arcs after {stored}", corner, netlist,
                   {"seg": settings.segments[0], "load": settings.loads[0]})
    lines += [instance(cell, description.port_names),
              "vvdd vdd 0 {vdd}",
              "vvss vss 0 0"]
    lines += [f"cload_{output.lower()} {output.lower()} 0 {{load}}" for output in stage.outputs]
    for other in description.stages:
        points = [("0", "0")]
        starts = [number * period + other.phase * nominal for number in range(3)]
        # a held clock stays at the peak from its last rise before the events
        last = max(start for start in starts if start + nominal <= park) if other.clock in held else None
        for start in starts[:2] if last is None else [start for start in starts if start <= last]:
            points += [(f"{start:.6g}", "0"), (f"{start + nominal:.6g}", "{vdd}")]
            if start != last:
                points += [(f"{start + 2 * nominal:.6g}", "{vdd}"), (f"{start + 3 * nominal:.6g}", "0")]
        lines.append(f"v{other.clock.lower()} {other.clock.lower()} 0 {pwl(points)}")
    # one event slot: wait, the pair toward the set state, settle, back, settle
    slot = f"(2*seg+{2.5 * SETTLE:g})"
    for pin in inputs:
        points = [("0", level(opening[0], pin)), (f"{period + nominal / 2:.6g}", level(opening[0], pin)),
                  (f"{period + nominal / 2 + DATA_EDGE:.6g}", level(opening[1], pin)),
                  (f"{park:.6g}", level(opening[1], pin))]
        for index, (reset, state) in enumerate(events):
            start = f"{begin:.6g}+{index}*{slot}"
            points += [(f"{{{start}-{DATA_EDGE:g}}}", level(reset, pin))] + swap(start, reset, state, pin)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}")

    measures = []
    control = [".control"]
    for row, segment in enumerate(settings.segments):
        for column, load in enumerate(settings.loads):
            length = 2 * segment + 2.5 * SETTLE
            end = begin + len(events) * length
            # the step grows with the segment, as in the sequence decks
            control += [f"alterparam seg={segment:.6g}", f"alterparam load={load:.6g}", "reset",
                        f"tran 1p {end:.6g} 0 {max(MAX_STEP, segment / 500):.6g}"]
            point = (row, column)
            for index, (reset, state) in enumerate(events):
                start = begin + index * length
                back = start + 1.5 * SETTLE + segment
                # the output that rises toward the set state, and the one that rises on the way back
                edges = ((stage.true, start, back, back), (stage.false, back, start, start + length - DATA_EDGE))
                changed = [pin for pin in inputs if reset[pin] != state[pin]]
                for output, rising, falling, settled in edges:
                    node = output.lower()
                    for pin in changed:
                        toward = "rise" if state[pin] else "fall"
                        away = "fall" if state[pin] else "rise"
                        edge_of = {start: toward, back: away}
                        tag = f"{node}_{pin.lower()}_{row}_{column}_{index}"
                        control += [
                            delay_measure(f"rd_{tag}", pin.lower(), edge_of[rising], node, "rise", rising,
                                          thresholds, vdd),
                            delay_measure(f"fd_{tag}", pin.lower(), edge_of[falling], node, "fall", falling,
                                          thresholds, vdd),
                        ]
                        measures += [Measure(f"rd_{tag}", "delay", output, pin, "rise", point, index),
                                     Measure(f"fd_{tag}", "delay", output, pin, "fall", point, index)]
                    more, found = edge_measures(f"{node}_{row}_{column}_{index}", output, changed,
                                                (rising, falling, settled), point, index, thresholds, vdd)
                    control += more
                    measures += found
            for index in sources:
                source = description.stages[index]
                high = source.true if stored else source.false
                tag = f"{high.lower()}_{row}_{column}"
                control.append(f"meas tran kept_{tag} find v({high.lower()}) at={end - DATA_EDGE:.6g}")
                measures.append(Measure(f"kept_{tag}", "level", high, source.clock, "rise", point))
    control += [".endc"]
    text = "\n".join(lines + control + [".end", ""])
    return Deck(cell, f"data_{stored}", corner, text, measures)


def pin_deck(description: Description, corner: Corner, settings: Settings, netlist: Path, clocks: bool = True) -> Deck:
    """Pin capacitance. An input is charge over swing with the clock and the other inputs
    low. The clock is the charge it delivers as it rises in each static state, after a period
    of the other state as in the clock decks, and what it takes back as it falls. An output
    is small-signal with everything low, because a large swing would turn its PMOS on into
    the clock. Every edge takes the nominal segment."""
    cell, clock = description.name, description.first.clock
    inputs, outputs = description.inputs, description.outputs
    states = description.set_states + description.reset_states
    edge = settings.nominal_segment
    data_edge = f"{DATA_EDGE:g}"
    steps = [(pin, None, 6 * edge) for pin in inputs]
    # the clocks of a cell of several stages take their charge in the sequence decks
    if clocks:
        steps += [(clock, state, 9 * edge) for state in range(len(states))]

    lines = header(cell, "pin capacitance", corner, netlist, {f"ac_{output.lower()}": 0 for output in outputs})
    lines += [instance(cell, description.port_names), "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    # a current probe leaves the outputs floating in the transient
    lines += [f"iprobe_{output.lower()} 0 {output.lower()} dc 0 ac {{ac_{output.lower()}}}" for output in outputs]
    sources = {pin: [("0", "0")] for pin in inputs + description.clocks}
    windows = []
    start = 0.0
    for pin, state, length in steps:
        def at(multiple):
            return f"{start + multiple * edge:g}"

        if state is None:
            sources[pin] += [(at(1), "0"), (at(2), "{vdd}"), (at(3), "{vdd}"), (at(4), "0")]
            windows.append((start + 0.75 * edge, start + 2.5 * edge, start + 2.75 * edge, start + 4.5 * edge))
        else:
            other = (description.reset_states if states[state] in description.set_states
                     else description.set_states)[0]
            sources[clock] += [(at(1), "0"), (at(2), "{vdd}"), (at(3), "{vdd}"), (at(4), "0"),
                               (at(5), "0"), (at(6), "{vdd}"), (at(7), "{vdd}"), (at(8), "0")]
            for name in inputs:
                before, after = level(other, name), level(states[state], name)
                sources[name] += [(at(0.25), "0"), (at(0.5), before), (at(2.5), before),
                                  (f"{{{at(2.5)}+{data_edge}}}", "0"), (at(4.5), "0"),
                                  (f"{{{at(4.5)}+{data_edge}}}", after), (at(8.5), after),
                                  (f"{{{at(8.5)}+{data_edge}}}", "0")]
            windows.append((start + 4.75 * edge, start + 7 * edge, start + 7 * edge, start + 8.75 * edge))
        start += length
    lines += [f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}" for pin, points in sources.items()]

    measures = []
    control = [".control", f"tran 1p {start:g} 0 {MAX_STEP:g}"]
    for index, ((pin, state, _), (rise_from, rise_to, fall_from, fall_to)) in enumerate(zip(steps, windows)):
        control += [
            f"meas tran qr_{index} integ i(v{pin.lower()}) from={rise_from:g} to={rise_to:g}",
            f"meas tran qf_{index} integ i(v{pin.lower()}) from={fall_from:g} to={fall_to:g}",
        ]
        measures += [Measure(f"qr_{index}", "charge", "", pin, "rise", (0, 0), state or 0),
                     Measure(f"qf_{index}", "charge", "", pin, "fall", (0, 0), state or 0)]
    for output in outputs:
        control += [f"alterparam ac_{other.lower()}={int(other == output)}" for other in outputs]
        control += ["reset", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let ci_{output.lower()} = imag(1 / v({output.lower()}))", f"print ci_{output.lower()}"]
        measures.append(Measure(f"ci_{output.lower()}", "admittance", output))
    control += [".endc"]
    text = "\n".join(lines + control + [".end", ""])
    return Deck(cell, "pins", corner, text, measures)


def sequence_values(description: Description, sequence: tuple | list | None = None) -> list[list[int]]:
    """The value of every stage in every period of a sequence of input states, by default the
    [char] sequence. A stage reads the stages before it in the same period and the later ones,
    which feed back, as the period before left them; before the first period every output is at
    0 V, and a stage that neither tree decides keeps its value, which P1 makes 0 at power-up."""
    values: list[list[int]] = []
    for period, state in enumerate(description.sequence if sequence is None else sequence):
        current: list[int] = []
        for index, stage in enumerate(description.stages):
            levels = dict(description.levels(state))
            for other, source in enumerate(description.stages):
                if other < index:
                    value = current[other]
                    levels.update({source.true: value, source.false: 1 - value})
                elif period:
                    value = values[-1][other]
                    levels.update({source.true: value, source.false: 1 - value})
                else:
                    levels.update({source.true: 0, source.false: 0})
            decided = stage.decides(levels)
            current.append(decided if decided is not None else (values[-1][index] if period else 0))
        values.append(current)
    return values


def sequence_deck(description: Description, corner: Corner, settings: Settings, netlist: Path, row: int,
                  loads: tuple | None = None, charges: bool = False) -> Deck:
    """Every stage of a cell of several stages, clocked by its four trapezoid phases of one
    segment, through the [char] sequence, a period of static inputs each.

    Each stage's output is measured in every period after the first: its rise from the clock
    where it was low the period before, and for the output that is high its level at the end of
    the hold, its falling event and its residue. A high output that was high before rises from
    its residue and is not timed. Every output carries the load. With `charges`, each clock's
    charge as it rises and falls is integrated instead, for the clock pins' capacitance."""
    cell = description.name
    stages = description.stages
    segment = settings.segments[row]
    loads = tuple(settings.loads if loads is None else loads)
    vdd = corner.vdd
    thresholds = settings.thresholds
    values = sequence_values(description)
    periods = len(values)
    period = 4 * segment
    phases = {stage.clock: stage.phase for stage in stages}
    if sorted(phases.values()) != list(range(1, len(phases) + 1)):
        raise CharError(f"{cell}: the stages' phases {sorted(phases.values())} are not 1 to {len(phases)}")

    lines = header(cell, f"four-phase sequence at {segment * 1e9:g} ns", corner, netlist, {"load": loads[0]})
    lines += [instance(cell, description.port_names), "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"cload_{output.lower()} {output.lower()} 0 {{load}}" for output in description.outputs]

    def rise_start(phase: int, number: int) -> float:
        return number * period + phase * segment

    for clock, phase in phases.items():
        points = [("0", "0")]
        for number in range(periods):
            start = rise_start(phase, number)
            points += [(f"{start:.6g}", "0"), (f"{start + segment:.6g}", "{vdd}"),
                       (f"{start + 2 * segment:.6g}", "{vdd}"), (f"{start + 3 * segment:.6g}", "0")]
        lines.append(f"v{clock.lower()} {clock.lower()} 0 {pwl(points)}")
    # inputs change in the middle of the first phase's wait
    for pin in description.inputs:
        points = [("0", level(description.sequence[0], pin))]
        for number in range(1, periods):
            switch = number * period + segment / 2
            points += [(f"{switch:.6g}", level(description.sequence[number - 1], pin)),
                       (f"{switch + DATA_EDGE:.6g}", level(description.sequence[number], pin))]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}")

    stop = rise_start(max(phases.values()), periods - 1) + 3.5 * segment
    # the step grows with the segment, since a sequence of long segments runs for half a microsecond
    step = max(MAX_STEP, segment / 500)
    measures: list[Measure] = []
    control = [".control"]
    for column, load in enumerate(loads):
        control += [f"alterparam load={load:.6g}", "reset", f"tran 1p {stop:.6g} 0 {step:.6g}"]
        point = (row, column)
        for number in range(1, periods):
            for index, stage in enumerate(stages):
                clock = stage.clock.lower()
                start = rise_start(stage.phase, number)
                value, before = values[number][index], values[number - 1][index]
                tag = f"{index}_{number}_{column}"
                if charges:
                    control += [
                        f"meas tran qr_{tag} integ i(v{clock}) from={start:.6g} to={start + segment:.6g}",
                        f"meas tran qf_{tag} integ i(v{clock}) from={start + 2 * segment:.6g}"
                        f" to={start + 3 * segment:.6g}",
                    ]
                    measures += [Measure(f"qr_{tag}", "charge", "", stage.clock, "rise", point, number),
                                 Measure(f"qf_{tag}", "charge", "", stage.clock, "fall", point, number)]
                    continue
                high = stage.true if value else stage.false
                node = high.lower()
                if value != before:
                    control += [
                        delay_measure(f"rd_{tag}", clock, "rise", node, "rise", start, thresholds, vdd),
                        slew_measure(f"rs_{tag}", node, "rise", start, thresholds, vdd),
                    ]
                    measures += [Measure(f"rd_{tag}", "delay", high, stage.clock, "rise", point, number),
                                 Measure(f"rs_{tag}", "slew", high, stage.clock, "rise", point, number)]
                hold, fall, end = start + segment, start + 2 * segment, start + 3 * segment
                control += [
                    f"meas tran level_{tag} find v({node}) at={fall:.6g}",
                    delay_measure(f"fd_{tag}", clock, "fall", node, "fall", hold, thresholds, vdd),
                    slew_measure(f"fs_{tag}", node, "fall", hold, thresholds, vdd),
                    f"meas tran residue_{tag} find v({node}) at={end:.6g}",
                ]
                measures += [Measure(f"level_{tag}", "level", high, stage.clock, "rise", point, number),
                             Measure(f"fd_{tag}", "delay", high, stage.clock, "fall", point, number),
                             Measure(f"fs_{tag}", "slew", high, stage.clock, "fall", point, number),
                             Measure(f"residue_{tag}", "residue", high, stage.clock, "fall", point, number)]
    control += [".endc"]
    text = "\n".join(lines + control + [".end", ""])
    family = "clock_pins" if charges else f"sequence_{row}"
    return Deck(cell, family, corner, text, measures)
