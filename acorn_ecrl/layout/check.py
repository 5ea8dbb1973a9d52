"""Own geometry checks on a drawn canvas, for generator tests; the kit's DRC deck stays the sign-off."""

import math

from ..views.lef import subtract


def distance(first, second) -> float:
    """Edge distance of two rectangles, Euclidean at corners; 0 where they touch or overlap."""
    dx = max(0.0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0.0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def net_spacing(canvas, layer: str, space: float) -> list[str]:
    """Pairs of shapes of different nets on `layer` closer than `space`, or touching (a short).

    Every shape on the layer must carry a net; one without is reported too.
    """
    shapes = canvas.on(layer)
    faults = [f"{layer} shape {(s.x0, s.y0, s.x1, s.y1)} has no net" for s in shapes if not s.net]
    named = [s for s in shapes if s.net]
    for index, first in enumerate(named):
        for second in named[index + 1:]:
            if first.net == second.net:
                continue
            gap = distance(first, second)
            if gap < space - 1e-9:
                kind = "short" if gap == 0 else f"{gap:.3f} um apart"
                faults.append(f"{layer} {first.net} and {second.net}: {kind}")
    return faults



CONDUCTORS = ("GatPoly", "Metal1", "Metal2", "Metal3")

# cut layer: the conductors that it joins
CUTS = {"Cont": ("Metal1", "GatPoly", "diffusion"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}


def box(shape) -> tuple:
    return shape.x0, shape.y0, shape.x1, shape.y1


def centre(area) -> tuple:
    return (area[0] + area[2]) / 2, (area[1] + area[3]) / 2


def holds(area, point) -> bool:
    return area[0] < point[0] < area[2] and area[1] < point[1] < area[3]


def joined(first, second) -> bool:
    """Whether two boxes overlap or share a length of edge; a corner alone does not join them."""
    across = min(first[2], second[2]) - max(first[0], second[0])
    along = min(first[3], second[3]) - max(first[1], second[1])
    return across > -1e-9 and along > -1e-9 and max(across, along) > 1e-9


def channels(canvas) -> list:
    """The gate regions, Activ under GatPoly, as boxes."""
    found = set()
    for activ in canvas.on("Activ"):
        for gate in canvas.on("GatPoly"):
            area = (max(activ.x0, gate.x0), max(activ.y0, gate.y0), min(activ.x1, gate.x1), min(activ.y1, gate.y1))
            if area[2] > area[0] + 1e-9 and area[3] > area[1] + 1e-9:
                found.add(tuple(round(value, 6) for value in area))
    return sorted(found)


def diffusion(canvas) -> list:
    """Activ less every GatPoly, so that a channel keeps its source and drain apart."""
    gates = [box(s) for s in canvas.on("GatPoly")]
    found = []
    for activ in canvas.on("Activ"):
        parts = [box(activ)]
        for gate in gates:
            parts = [piece for part in parts for piece in subtract(part, gate)]
        found += parts
    return found


def trace(canvas, start) -> dict:
    """Layer: the boxes joined to the shape `start` on one layer and through the cuts, found from the drawn
    shapes alone, whatever nets the script gave them."""
    found = {layer: [box(s) for s in canvas.on(layer)] for layer in CONDUCTORS}
    found["diffusion"] = diffusion(canvas)
    parent = {(layer, index): (layer, index) for layer, boxes in found.items() for index in range(len(boxes))}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(nodes):
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])

    for layer, boxes in found.items():
        for index, first in enumerate(boxes):
            for other in range(index + 1, len(boxes)):
                if joined(first, boxes[other]):
                    join([(layer, index), (layer, other)])
    for cut, layers in CUTS.items():
        for shape in canvas.on(cut):
            point = centre(box(shape))
            join([(layer, index) for layer in layers for index, area in enumerate(found[layer]) if holds(area, point)])
    group = root((start.layer, found[start.layer].index(box(start))))
    return {layer: [area for index, area in enumerate(boxes) if root((layer, index)) == group]
            for layer, boxes in found.items()}
