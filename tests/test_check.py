import pytest

from acorn_ecrl.layout.canvas import Canvas
from acorn_ecrl.layout.check import distance, net_spacing


def canvas_with(template, rules, *shapes):
    canvas = Canvas("case", 1.92, rules, template)
    for x0, y0, x1, y1, net in shapes:
        canvas.rect("Metal1", x0, y0, x1, y1, net)
    return canvas


def test_spacing_at_and_just_under_the_limit(template, rules):
    assert net_spacing(canvas_with(template, rules, (0, 1, 0.2, 1.2, "A"), (0.38, 1, 0.6, 1.2, "B")), "Metal1", 0.18) == []
    faults = net_spacing(canvas_with(template, rules, (0, 1, 0.2, 1.2, "A"), (0.375, 1, 0.6, 1.2, "B")), "Metal1", 0.18)
    assert faults == ["Metal1 A and B: 0.175 um apart"]


def test_short_and_same_net(template, rules):
    assert net_spacing(canvas_with(template, rules, (0, 1, 0.3, 1.2, "A"), (0.2, 1, 0.6, 1.2, "A")), "Metal1", 0.18) == []
    faults = net_spacing(canvas_with(template, rules, (0, 1, 0.3, 1.2, "A"), (0.3, 1, 0.6, 1.2, "B")), "Metal1", 0.18)
    assert faults == ["Metal1 A and B: short"]


def test_corner_distance_is_euclidean(template, rules):
    first = canvas_with(template, rules, (0, 0.5, 0.2, 0.7, "A"), (0.33, 0.83, 0.5, 1.0, "B"))
    assert distance(*first.rects) == pytest.approx(0.13 * 2 ** 0.5)
    assert net_spacing(first, "Metal1", 0.18) == []
    second = canvas_with(template, rules, (0, 0.5, 0.2, 0.7, "A"), (0.32, 0.82, 0.5, 1.0, "B"))
    assert len(net_spacing(second, "Metal1", 0.18)) == 1


def test_shape_without_net_fails(template, rules):
    canvas = canvas_with(template, rules, (0, 1, 0.2, 1.2, None))
    assert net_spacing(canvas, "Metal1", 0.18) == ["Metal1 shape (0.0, 1.0, 0.2, 1.2) has no net"]
