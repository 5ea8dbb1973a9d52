import pytest

from acorn_ecrl.description import load_description
from acorn_ecrl.layout.canvas import LayoutError
from acorn_ecrl.layout.check import centre, channels, holds, net_spacing, trace

from conftest import ROOT

BAND_LAYERS = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")

# corners of the widths that the sizing study may ask for
WIDTH_SETS = [
    {},
    {"N1": 0.15, "N2": 0.15, "N3": 0.15, "N4": 0.15, "N5": 0.15, "N6": 0.15},
    {"N1": 0.90, "N2": 0.90, "N3": 0.90, "N4": 0.90, "N5": 0.30, "N6": 0.30},
    {"N1": 0.15, "N2": 0.90, "N3": 0.90, "N4": 0.15, "N5": 0.30, "N6": 0.15},
]


def srff(cells, rules, template, **widths):
    return cells["ecrl_srff_1"].draw(rules, template, widths=widths or None)


def gates_reached(canvas, net):
    """The channels whose GatPoly the pin of `net` reaches."""
    start = next(s for s in canvas.rects if s.pin and s.net == net)
    poly = trace(canvas, start)["GatPoly"]
    return [channel for channel in channels(canvas) if any(holds(area, centre(channel)) for area in poly)]


@pytest.mark.parametrize("widths", [{}, {"N5": 0.30, "N6": 0.20}])
def test_pass_gates_reach_vclk(cells, rules, template, widths):
    canvas = srff(cells, rules, template, **widths)
    sizes = dict(cells["ecrl_srff_1"].WIDTHS, **widths)
    well = template["well"]
    lower, upper = sorted(gates_reached(canvas, "VCLK"), key=lambda channel: centre(channel)[1])
    for (_, y0, _, y1), device in ((lower, "N6"), (upper, "N5")):
        assert y1 - y0 == pytest.approx(sizes[device])
        assert y1 <= well["bottom"] or y0 >= well["top"]
    assert centre(lower)[1] < template.height / 2 < centre(upper)[1]


def test_set_and_reset_reach_one_gate_each(cells, rules, template):
    canvas = srff(cells, rules, template)
    (set_gate,) = gates_reached(canvas, "S")
    (reset_gate,) = gates_reached(canvas, "R")
    # S sets on the Q_N side, with P1 in the lower half
    assert centre(set_gate)[1] < template["well"]["bottom"] < template["well"]["top"] < centre(reset_gate)[1]


@pytest.mark.parametrize("space", [0.3, 0.45])
def test_raised_gat_b_widens_the_cell(cells, rules, template, space):
    base = srff(cells, rules, template)
    wider = cells["ecrl_srff_1"].draw(rules.replaced("Gat.b", space), template)
    assert wider.width > base.width
    assert net_spacing(wider, "GatPoly", space) == []


def test_gat_b_that_leaves_no_room_is_refused_by_name(cells, rules, template):
    with pytest.raises(LayoutError, match="Gat.b"):
        cells["ecrl_srff_1"].draw(rules.replaced("Gat.b", 1.0), template)


@pytest.mark.parametrize("p1, p2", [(0.4, 0.4), (0.45, 0.5)])
def test_p1_no_wider_than_p2_refused(cells, rules, template, p1, p2):
    with pytest.raises(LayoutError, match="P1 must be wider than P2"):
        srff(cells, rules, template, P1=p1, P2=p2)


@pytest.mark.parametrize("device, width", [("N1", 0.10), ("N2", 0.95), ("N3", 1.20), ("N4", 0.14), ("N5", 0.35),
                                           ("N6", 0.10)])
def test_widths_out_of_range_refused(cells, rules, template, device, width):
    with pytest.raises(LayoutError, match=f"{device} of {width:.3f} um is outside"):
        srff(cells, rules, template, **{device: width})


@pytest.mark.parametrize("widths", WIDTH_SETS)
def test_six_whole_sites_and_clean_spaces(cells, rules, template, widths):
    canvas = srff(cells, rules, template, **widths)
    assert canvas.width / template.site_width == pytest.approx(6)
    assert net_spacing(canvas, "Metal1", rules.value("M1.b")) == []
    assert net_spacing(canvas, "GatPoly", rules.value("Gat.b")) == []


@pytest.mark.parametrize("widths", WIDTH_SETS)
def test_no_shape_in_a_rail_band(cells, rules, template, widths):
    canvas = srff(cells, rules, template, **widths)
    half = template["bands"]["half_width"]
    for s in canvas.rects:
        if s.layer in BAND_LAYERS:
            for rail in (0.0, 3.78, 7.56):
                assert s.y1 <= rail - half + 1e-9 or s.y0 >= rail + half - 1e-9, s


def test_clock_pin_on_its_track_in_r0_and_mx(cells, rules, template):
    canvas = srff(cells, rules, template)
    (pin,) = [s for s in canvas.rects if s.pin and s.net == "VCLK"]
    pins = template["pins"]
    y = (pin.y0 + pin.y1) / 2
    assert pin.layer == "Metal3"
    assert y / pins["clock_pitch"] == pytest.approx(pins["clock_tracks"][0])
    # MX puts it on VCLK2's track of R0, which the block allows
    assert (canvas.height - y) / pins["clock_pitch"] == pytest.approx(pins["clock_tracks"][1])
    inset = rules.value("M3.b") / 2
    assert pin.x0 == pytest.approx(inset) and pin.x1 == pytest.approx(canvas.width - inset)


def test_every_port_labelled_on_its_pin(cells, rules, template):
    canvas = srff(cells, rules, template)
    for port in load_description(ROOT, "ecrl_srff_1").ports:
        shapes = [s for s in canvas.rects if s.pin and s.net == port]
        labels = [label for label in canvas.labels if label.text == port]
        assert labels and shapes, port
        assert all(any(s.layer == label.layer and s.x0 <= label.x <= s.x1 and s.y0 <= label.y <= s.y1
                       for s in shapes) for label in labels), port
