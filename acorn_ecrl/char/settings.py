"""Grid, thresholds and corners of a characterisation run."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import CharError


@dataclass(frozen=True)
class Thresholds:
    rise_delay: float
    rise_slew: tuple[float, float]
    fall_delay: float
    fall_slew: tuple[float, float]

    def share(self, edge: str) -> float:
        """Share of a straight edge that its slew window spans."""
        low, high = self.rise_slew if edge == "rise" else self.fall_slew
        share = abs(high - low) / 100
        if not 0 < share <= 1:
            raise CharError(f"{edge} slew window {low}-{high}% is empty")
        return share

    def index(self, edge: str, segment: float) -> float:
        return segment * self.share(edge)

    def segment(self, edge: str, index: float) -> float:
        return index / self.share(edge)

    def delay(self, edge: str) -> float:
        return (self.rise_delay if edge == "rise" else self.fall_delay) / 100

    def slew(self, edge: str) -> tuple[float, float]:
        """The slew window as shares of the peak, in the order the edge crosses them."""
        first, second = self.rise_slew if edge == "rise" else self.fall_slew
        return first / 100, second / 100


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str

    @property
    def library(self) -> str:
        return Path(self.lib).stem


@dataclass(frozen=True)
class Settings:
    thresholds: Thresholds
    segments: tuple[float, ...]
    loads: tuple[float, ...]
    bisection_steps: int
    high: float
    nominal_segment: float
    nominal_load: float
    long_wait: float


def _pair(values, name):
    if len(values) != 2:
        raise CharError(f"{name} needs two thresholds, not {values}")
    return float(values[0]), float(values[1])


def load_settings(path: Path) -> Settings:
    try:
        data = tomllib.loads(path.read_text())
        thresholds = data["thresholds"]
        grid = data["grid"]
        settings = Settings(
            thresholds=Thresholds(
                rise_delay=float(thresholds["rise_delay"]),
                rise_slew=_pair(thresholds["rise_slew"], "rise_slew"),
                fall_delay=float(thresholds["fall_delay"]),
                fall_slew=_pair(thresholds["fall_slew"], "fall_slew"),
            ),
            segments=tuple(float(value) * 1e-9 for value in grid["segments_ns"]),
            loads=tuple(float(value) * 1e-15 for value in grid["loads_ff"]),
            bisection_steps=int(grid["bisection_steps"]),
            high=float(data["levels"]["high"]),
            nominal_segment=float(data["nominal"]["segment_ns"]) * 1e-9,
            nominal_load=float(data["nominal"]["load_ff"]) * 1e-15,
            long_wait=float(data["history"]["long_wait_ns"]) * 1e-9,
        )
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: {error!r}") from error
    rise, fall = settings.thresholds.rise_slew, settings.thresholds.fall_slew
    if not rise[0] < rise[1] or not fall[0] > fall[1]:
        raise CharError(f"{path}: slew windows are written in the order the edge crosses them")
    for name in ("segments", "loads"):
        values = getattr(settings, name)
        if not values or list(values) != sorted(set(values)) or values[0] <= 0:
            raise CharError(f"{path}: {name} must rise strictly from above zero")
    if settings.long_wait <= settings.segments[-1]:
        raise CharError(f"{path}: the long wait must be longer than every segment")
    if settings.nominal_segment not in settings.segments or settings.nominal_load not in settings.loads:
        raise CharError(f"{path}: the nominal point is not on the grid")
    return settings


def load_corners(path: Path, names: list[str] | None = None) -> list[Corner]:
    """Corners of the locked specification, in its order."""
    data = tomllib.loads(path.read_text())
    corners = []
    for entry in data.get("corner", []):
        libs = entry.get("lib", [])
        if len(libs) != 1:
            raise CharError(f"{path}: corner {entry.get('name')} must name one Liberty file")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), libs[0]))
    if names:
        known = {corner.name: corner for corner in corners}
        missing = [name for name in names if name not in known]
        if missing:
            raise CharError(f"{path}: no corner {', '.join(missing)}")
        corners = [known[name] for name in names]
    if not corners:
        raise CharError(f"{path}: no corners")
    return corners
