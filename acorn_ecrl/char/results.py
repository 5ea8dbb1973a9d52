"""What a characterisation finds, shared by the decks, the searches and the Liberty writer."""

from dataclasses import dataclass, field

import numpy

from ..description import Description
from .settings import Corner

TABLES = {("delay", "rise"): "cell_rise", ("slew", "rise"): "rise_transition",
          ("delay", "fall"): "cell_fall", ("slew", "fall"): "fall_transition"}


@dataclass(frozen=True)
class Kind:
    name: str
    data: str                       # edge of the constrained input
    clock: str                      # edge of the power clock
    table: str
    search: float                   # failing end of the search, in segments of drive movement
    reach: tuple[float, float]      # movements that the drive can build, in segments


KINDS = {kind.name: kind for kind in (
    Kind("setup_rising", "rise", "rise", "rise_constraint", 2.5, (-1.0, 3.0)),
    Kind("hold_rising", "fall", "rise", "fall_constraint", 2.0, (-0.5, 2.0)),
    Kind("hold_falling", "rise", "fall", "rise_constraint", 3.0, (-1.0, 5.0)),
)}
CONSTRAINT_TYPES = tuple(KINDS)


@dataclass
class Found:
    """The entry of one pin and kind at one segment, with the run that decided it."""
    segment: float
    entry: float
    step: float
    load: float
    side: str
    peak: float | None
    whole: int          # side states and loads that work over the whole search


@dataclass
class Arc:
    output: str
    related: str
    sense: str
    tables: dict[str, numpy.ndarray] = field(default_factory=dict)


@dataclass
class CellResult:
    name: str
    corner: Corner
    area: float
    description: Description
    arcs: list[Arc]
    capacitance: dict[str, dict[str, float]]
    report: list[str]
    constraints: dict[tuple[str, str], list[Found]] = field(default_factory=dict)
