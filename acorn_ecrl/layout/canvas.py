"""Shapes of one cell, with the net of every metal shape, on the 5 nm grid."""

from contextlib import contextmanager
from dataclasses import dataclass, field

import gdstk

from ..template import Template


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None
    pin: bool = False

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 6)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 6)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Canvas:
    name: str
    width: float
    rules: object
    template: Template
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    mirrored_y: bool = False
    mirrored_x: bool = False
    axis: float | None = None

    @property
    def height(self) -> float:
        return self.template.height

    def rule(self, name) -> float:
        return self.rules.value(name)

    def snap(self, value) -> float:
        return self.template.snap(value)

    @contextmanager
    def mirror(self):
        """Draw the upper half: y becomes height - y, so a lower-half script serves both halves."""
        previous = self.mirrored_y
        self.mirrored_y = not previous
        try:
            yield
        finally:
            self.mirrored_y = previous

    @contextmanager
    def turn(self, about=None):
        """Draw the upper half turned by 180 degrees about the cell centre: x becomes width - x as well.

        `about` turns it about the vertical line x = about instead, for one stage of a cell with several."""
        previous = self.mirrored_x, self.mirrored_y, self.axis
        self.mirrored_x, self.mirrored_y = not previous[0], not previous[1]
        self.axis = about
        try:
            yield
        finally:
            self.mirrored_x, self.mirrored_y, self.axis = previous

    def _far(self) -> float:
        return self.width if self.axis is None else 2 * self.axis

    def _y(self, y0, y1):
        if self.mirrored_y:
            return self.height - y1, self.height - y0
        return y0, y1

    def _x(self, x0, x1):
        if self.mirrored_x:
            return self._far() - x1, self._far() - x0
        return x0, x1

    def check_bands(self, layer, y0, y1):
        """Refuse a shape on a routing layer within a rail band."""
        bands = self.template["bands"]
        if layer not in bands["layers"]:
            return
        rails = self.template["rails"]
        for centre in rails["vss"] + rails["vdd"]:
            low, high = centre - bands["half_width"], centre + bands["half_width"]
            if y0 < high - 1e-9 and y1 > low + 1e-9:
                raise LayoutError(f"{self.name}: {layer} shape from y = {y0:.3f} to {y1:.3f} enters the rail band "
                                  f"{low:.3f} to {high:.3f}")

    def check_rails(self, layer, net, x0, y0, x1, y1):
        """A shape of another net on the rail layer keeps M1.b from each rail, or M1.e beside a long run."""
        rails = self.template["rails"]
        if layer != rails["layer"] or not net:
            return
        half = rails["width"] / 2
        for centre, rail_net in [(y, "VSS") for y in rails["vss"]] + [(y, "VDD") for y in rails["vdd"]]:
            if net == rail_net:
                continue
            run = min(x1, self.width) - max(x0, 0)
            name = "M1.e" if self.rules.applies("M1.e", rails["width"], run) else "M1.b"
            space = self.rule(name)
            if y0 < centre + half + space - 1e-9 and y1 > centre - half - space + 1e-9:
                raise LayoutError(f"{self.name}: {layer} of {net} from y = {y0:.3f} to {y1:.3f} comes within "
                                  f"{name} of the {rail_net} rail")

    def rect(self, layer, x0, y0, x1, y1, net=None, pin=False) -> Rect:
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        x0, x1 = self._x(x0, x1)
        y0, y1 = self._y(y0, y1)
        coordinates = [self.snap(value) for value in (x0, y0, x1, y1)]
        for raw, snapped in zip((x0, y0, x1, y1), coordinates):
            if abs(raw - snapped) > 1e-6:
                raise LayoutError(f"{self.name}: {layer} edge {raw:.6f} is off the {self.template.grid} um grid")
        if coordinates[2] <= coordinates[0] or coordinates[3] <= coordinates[1]:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {coordinates}")
        self.check_bands(layer, coordinates[1], coordinates[3])
        self.check_rails(layer, net, *coordinates)
        shape = Rect(layer, *coordinates, net=net, pin=pin)
        self.rects.append(shape)
        return shape

    def label(self, layer, text, x, y):
        if self.mirrored_x:
            x = self._far() - x
        if self.mirrored_y:
            y = self.height - y
        self.labels.append(Label(layer, text, self.snap(x), self.snap(y)))

    def on(self, layer) -> list:
        return [shape for shape in self.rects if shape.layer == layer]

    def nets(self) -> set:
        return {shape.net for shape in self.rects if shape.net}

    def gds_cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for shape in self.rects:
            layer, datatype = self.template.layer(shape.layer)
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
            if shape.pin:
                layer, datatype = self.template.layer(shape.layer + "_pin")
                cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
        for text in self.labels:
            layer, texttype = self.template.layer(text.layer + "_text")
            cell.add(gdstk.Label(text.text, (text.x, text.y), layer=layer, texttype=texttype))
        layer, datatype = self.template.layer("prBoundary")
        cell.add(gdstk.rectangle((0, 0), (self.width, self.height), layer=layer, datatype=datatype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        library.write_gds(str(path))
