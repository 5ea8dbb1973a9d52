"""The cell template (tech/template.toml)."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    data: dict
    path: Path

    @classmethod
    def load(cls, path) -> "Template":
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise TemplateError(f"{path}: no such template") from None
        except tomllib.TOMLDecodeError as error:
            raise TemplateError(f"{path}: {error}") from None
        template = cls(data, path)
        for key in ("grid", "site", "rails", "well", "ties", "devices", "pins", "bands", "layers"):
            if key not in data:
                raise TemplateError(f"{path}: no [{key}]")
        return template

    def __getitem__(self, key):
        return self.data[key]

    @property
    def grid(self) -> float:
        return self.data["grid"]

    @property
    def height(self) -> float:
        return self.data["site"]["height"]

    @property
    def site_width(self) -> float:
        return self.data["site"]["width"]

    def layer(self, name) -> tuple[int, int]:
        try:
            layer, datatype = self.data["layers"][name]
        except KeyError:
            raise TemplateError(f"{self.path}: no layer {name}") from None
        return layer, datatype

    def snap(self, value: float) -> float:
        """Nearest grid point."""
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value: float) -> float:
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def snap_down(self, value: float) -> float:
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 6)

    def clock_track_y(self, phase: int) -> float:
        """Centre of the Metal3 track of power clock `phase` (1 to 4)."""
        pins = self.data["pins"]
        return round(pins["clock_tracks"][phase - 1] * pins["clock_pitch"], 6)
