"""Own geometry checks on a drawn canvas, for generator tests; the kit's DRC deck stays the sign-off."""

import math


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
