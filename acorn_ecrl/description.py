"""The cell description (cells/NAME/cell.toml), read once and taken by every part."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = ("input", "output", "clock", "power", "ground")


class DescriptionError(Exception):
    pass


def evaluate(expression: str, values: dict) -> bool:
    """A tree's condition in Liberty's operators (& | ! and parentheses)."""
    if not re.fullmatch(r"[\w\s&|!()]+", expression):
        raise DescriptionError(f"cannot read the condition {expression!r}")
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    try:
        return bool(eval(python, {"__builtins__": {}}, {name: bool(value) for name, value in values.items()}))
    except NameError as error:
        raise DescriptionError(f"condition {expression!r}: {error}") from None


@dataclass(frozen=True)
class Stage:
    """One ECRL stage: its state, its power clock and phase, its trees and its output pair."""
    state: str
    clock: str
    phase: int
    set: str
    reset: str
    true: str
    false: str
    # the state a model starts in: "0", which the wider P1 gives, or "x" where the loads decide it
    power_up: str = "0"

    @property
    def outputs(self) -> tuple[str, str]:
        return self.true, self.false

    def partner(self, output: str) -> str:
        if output not in self.outputs:
            raise DescriptionError(f"{output} is not an output of the stage of {self.state}")
        return self.false if output == self.true else self.true

    def decides(self, levels: dict) -> int | None:
        """1 when the set tree alone conducts, 0 on the reset tree alone, None otherwise."""
        set_, reset = evaluate(self.set, levels), evaluate(self.reset, levels)
        return None if set_ == reset else int(set_)


@dataclass(frozen=True)
class Description:
    name: str
    ports: dict[str, str]
    stages: tuple[Stage, ...]
    set_states: tuple[dict, ...]
    reset_states: tuple[dict, ...]
    # input states, a period each from power-up, that take a cell of several stages through its values
    sequence: tuple[dict, ...] = ()

    def of_kind(self, kind: str) -> list[str]:
        return [port for port, role in self.ports.items() if role == kind]

    @property
    def port_names(self) -> list[str]:
        return list(self.ports)

    @property
    def inputs(self) -> list[str]:
        return self.of_kind("input")

    @property
    def outputs(self) -> list[str]:
        return self.of_kind("output")

    @property
    def clocks(self) -> list[str]:
        return self.of_kind("clock")

    @property
    def pairs(self) -> list[tuple[str, str]]:
        """Dual-rail input pairs as (true pin, false pin)."""
        inputs = self.inputs
        return [(pin, pin + "_N") for pin in inputs if pin + "_N" in inputs]

    @property
    def singles(self) -> list[str]:
        """Single-rail inputs, such as S and R of a flip-flop."""
        paired = {pin for pair in self.pairs for pin in pair}
        return [pin for pin in self.inputs if pin not in paired]

    @property
    def first(self) -> Stage:
        return self.stages[0]

    def driven(self, states) -> list[dict]:
        """The states that decide the output from their inputs alone, with no stored value."""
        stored = {stage.state for stage in self.stages}
        return [state for state in states if not stored & set(state)]

    def stored(self, state: dict) -> int | None:
        """The value that the period before a state stored, or None where it does not matter."""
        for stage in self.stages:
            if stage.state in state:
                return state[stage.state]
        return None

    def levels(self, state: dict) -> dict:
        """The input levels of a state, without its stored value."""
        return {pin: state[pin] for pin in self.inputs}

    def sources(self, index: int) -> list[int]:
        """Indexes of the other stages whose outputs the trees of stage `index` read, in the order
        of those outputs' names."""
        stage = self.stages[index]
        by_output = {output: number for number, other in enumerate(self.stages) for output in other.outputs}
        names = set(re.findall(r"\w+", f"{stage.set} {stage.reset}")) - set(self.inputs)
        found: list[int] = []
        for name in sorted(names):
            if name not in by_output:
                raise DescriptionError(f"{self.name}: stage {stage.state} reads {name}, neither an input nor an"
                                       " output")
            if by_output[name] not in found:
                found.append(by_output[name])
        return found

    def stage_of(self, output: str) -> Stage:
        for stage in self.stages:
            if output in stage.outputs:
                return stage
        raise DescriptionError(f"{self.name}: no stage drives {output}")


def parse_description(name: str, text: str, source: str = "cell.toml") -> Description:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{source}: {error}") from None
    ports = data.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise DescriptionError(f"{source}: needs [ports]")
    unknown = [port for port, kind in ports.items() if kind not in KINDS]
    if unknown:
        raise DescriptionError(f"{source}: port {unknown[0]} has unknown kind {ports[unknown[0]]}")
    if not data.get("stage") or "char" not in data:
        raise DescriptionError(f"{source}: needs [[stage]] and [char]")
    stages = []
    for entry in data["stage"]:
        try:
            stage = Stage(entry["state"], entry["clock"], int(entry.get("phase", 1)), entry["set"], entry["reset"],
                          entry["true"], entry["false"], str(entry.get("power_up", "0")))
        except (KeyError, TypeError, ValueError) as error:
            raise DescriptionError(f"{source}: a [[stage]] lacks or garbles {error}") from None
        if stage.power_up not in ("0", "x"):
            raise DescriptionError(f"{source}: stage {stage.state} powers up to {stage.power_up}, not 0 or x")
        if ports.get(stage.clock) != "clock":
            raise DescriptionError(f"{source}: stage {stage.state} is clocked by {stage.clock}, not a clock port")
        for output in stage.outputs:
            if output not in ports:
                raise DescriptionError(f"{source}: stage {stage.state} drives {output}, not a port")
        stages.append(stage)
    char = data["char"]
    try:
        set_states, reset_states = tuple(char["set"]), tuple(char["reset"])
    except KeyError as error:
        raise DescriptionError(f"{source}: [char] has no {error.args[0]}") from None
    if not set_states or not reset_states:
        raise DescriptionError(f"{source}: [char] needs set and reset states")
    inputs = [port for port, kind in ports.items() if kind == "input"]
    stored = {stage.state for stage in stages}
    sequence = tuple(char.get("sequence", ()))
    for state in set_states + reset_states + sequence:
        given = set(state) - stored
        if sorted(given) != sorted(inputs) or len(set(state) & stored) > 1:
            raise DescriptionError(f"{source}: the [char] state {state} must give every input, and at most one"
                                   " stored value")
        if any(level not in (0, 1) for level in state.values()):
            raise DescriptionError(f"{source}: the [char] state {state} has a level other than 0 or 1")
    if len(stages) > 1 and not sequence:
        raise DescriptionError(f"{source}: a cell of several stages needs a [char] sequence")
    return Description(name, dict(ports), tuple(stages), set_states, reset_states, sequence)


def load_description(root: Path, name: str) -> Description:
    path = Path(root) / "cells" / name / "cell.toml"
    if not path.is_file():
        raise DescriptionError(f"no cell {name}: cells/{name}/cell.toml is missing")
    return parse_description(name, path.read_text(), f"cells/{name}/cell.toml")
