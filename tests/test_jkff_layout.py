from collections import Counter

import pytest

from acorn_ecrl.description import load_description
from acorn_ecrl.layout.canvas import Canvas, LayoutError
from acorn_ecrl.layout.check import centre, channels, holds, joined, net_spacing, trace
from acorn_ecrl.layout.primitives import pmos_half, signal_tracks

from conftest import ROOT

BAND_LAYERS = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")

# one width for each buffer device and for each tree, so that a channel's width names its device
NAMED = {"P1": 0.50, "P2": 0.40, **{f"N{index}": 0.75 for index in range(1, 5)},
         **{f"N{index}": 0.60 for index in range(5, 9)},
         "Q1P1": 0.60, "Q1P2": 0.55, "Q1N1": 0.90, "Q1N2": 0.85,
         "Q2P1": 0.45, "Q2P2": 0.35, "Q2N1": 0.80, "Q2N2": 0.70,
         "Q3P1": 0.58, "Q3P2": 0.30, "Q3N1": 0.65, "Q3N2": 0.50}
TREES = {0.75: "Q_N tree", 0.60: "Q tree"}

# the corners of the widths that the generator takes
WIDTH_SETS = [
    {},
    {"P1": 0.35, "P2": 0.30, **{f"N{index}": 0.30 for index in range(1, 5)},
     **{f"N{index}": 0.60 for index in range(5, 9)},
     **{f"Q{stage}{device}": width for stage in (1, 2, 3)
        for device, width in (("P1", 0.35), ("P2", 0.30), ("N1", 0.30), ("N2", 0.30))}},
    {"P1": 0.50, "P2": 0.45, **{f"N{index}": 0.90 for index in range(1, 5)},
     **{f"N{index}": 0.80 for index in range(5, 9)},
     **{f"Q{stage}{device}": width for stage in (1, 2, 3)
        for device, width in (("P1", 0.60), ("P2", 0.55), ("N1", 0.90), ("N2", 0.90))}},
]

# each output's drains, and the gates it drives in its own stage and the next
LINKS = {
    "Q_N": (("P1", "Q_N tree", "Q_N tree"), ("P2", "Q1N2")),
    "Q": (("P2", "Q tree", "Q tree"), ("P1", "Q1N1")),
    "Q1": (("Q1P2", "Q1N2"), ("Q1P1", "Q2N1")),
    "Q1_N": (("Q1P1", "Q1N1"), ("Q1P2", "Q2N2")),
    "Q2": (("Q2P2", "Q2N2"), ("Q2P1", "Q3N1")),
    "Q2_N": (("Q2P1", "Q2N1"), ("Q2P2", "Q3N2")),
    "Q3": (("Q3P2", "Q3N2"), ("Q3P1", "Q_N tree", "Q tree")),
    "Q3_N": (("Q3P1", "Q3N1"), ("Q3P2", "Q_N tree", "Q tree")),
}


def jkff(cells, rules, template, **widths):
    return cells["ecrl_jkff_1"].draw(rules, template, widths=widths or None)


@pytest.fixture(scope="module")
def named(cells, rules, template):
    return jkff(cells, rules, template, **NAMED)


def device(template, channel) -> str:
    width = round(channel[3] - channel[1], 3)
    well = template["well"]
    kind = "P" if well["bottom"] < centre(channel)[1] < well["top"] else "N"
    if kind == "N" and width in TREES:
        return TREES[width]
    (name,) = [name for name, size in NAMED.items() if name[-2] == kind and round(size, 3) == width]
    return name


def reached(canvas, start) -> tuple:
    """The devices whose gates the shape `start` reaches, and the devices whose diffusion it reaches."""
    found = trace(canvas, start)
    gates = [c for c in channels(canvas) if any(holds(area, centre(c)) for area in found["GatPoly"])]
    ends = [c for c in channels(canvas) if any(joined(area, c) for area in found["diffusion"])]
    return Counter(device(canvas.template, c) for c in gates), Counter(device(canvas.template, c) for c in ends)


def test_clock_pins_on_their_tracks_in_r0_and_mx(named, template):
    pitch = template["pins"]["clock_pitch"]
    r0, mx = [], []
    for phase in range(1, 5):
        (shape,) = [s for s in named.rects if s.pin and s.net == f"VCLK{phase}"]
        assert shape.layer == "Metal3"
        r0.append((shape.y0 + shape.y1) / 2 / pitch)
        mx.append((named.height - (shape.y0 + shape.y1) / 2) / pitch)
    assert r0 == pytest.approx([7, 11, 6, 12])
    assert mx == pytest.approx([11, 7, 12, 6])


@pytest.mark.parametrize("net", LINKS)
def test_every_link_between_stages_drawn(named, net):
    drains, gates = LINKS[net]
    start = next(s for s in named.rects if s.pin and s.net == net)
    assert reached(named, start) == (Counter(gates), Counter(drains))


def test_every_tree_gate_has_an_input_of_its_own(named):
    # J, K_N, Q3 and Q3_N take the four gates of the Q_N tree, and J_N, K, Q3 and Q3_N those of the Q tree
    gates = {}
    for net in ("J", "K_N", "J_N", "K", "Q3", "Q3_N"):
        start = next(s for s in named.rects if s.pin and s.net == net)
        found = trace(named, start)
        gates[net] = {c for c in channels(named) if any(holds(area, centre(c)) for area in found["GatPoly"])
                      and device(named.template, c).endswith("tree")}
    assert all(len(gates[net]) == 1 for net in ("J", "K_N", "J_N", "K"))
    assert len(gates["J"] | gates["K_N"] | gates["Q3"] | gates["Q3_N"]) == 6
    assert len(gates["J_N"] | gates["K"] | gates["Q3"] | gates["Q3_N"]) == 6


@pytest.mark.parametrize("phase", [1, 2, 3, 4])
def test_each_stage_taps_its_own_clock(named, phase):
    clock = f"VCLK{phase}"
    (start,) = [s for s in named.rects if s.pin and s.net == clock]
    stage = "" if phase == 1 else f"Q{phase - 1}"
    assert reached(named, start)[1] == Counter([stage + "P1", stage + "P2"])
    found = trace(named, start)["Metal3"]
    others = [s for s in named.rects if s.pin and s.layer == "Metal3" and s.net != clock]
    assert not any(holds(area, centre((s.x0, s.y0, s.x1, s.y1))) for s in others for area in found)


@pytest.mark.parametrize("widths", WIDTH_SETS)
def test_fifteen_sites_clean_spaces_and_no_shape_in_a_rail_band(cells, rules, template, widths):
    canvas = jkff(cells, rules, template, **widths)
    assert canvas.width / template.site_width == pytest.approx(15)
    assert net_spacing(canvas, "Metal1", rules.value("M1.b")) == []
    assert net_spacing(canvas, "GatPoly", rules.value("Gat.b")) == []
    half = template["bands"]["half_width"]
    for s in canvas.rects:
        if s.layer in BAND_LAYERS:
            for rail in (0.0, 3.78, 7.56):
                assert s.y1 <= rail - half + 1e-9 or s.y0 >= rail + half - 1e-9, s


@pytest.mark.parametrize("stage", ["", "Q1", "Q2", "Q3"])
@pytest.mark.parametrize("p1, p2", [(0.4, 0.4), (0.35, 0.45)])
def test_p1_no_wider_than_p2_refused(cells, rules, template, stage, p1, p2):
    with pytest.raises(LayoutError, match=f"{stage}P1 must be wider than {stage}P2"):
        jkff(cells, rules, template, **{stage + "P1": p1, stage + "P2": p2})


@pytest.mark.parametrize("widths, message", [({"N1": 0.6}, "one row of one width"),
                                             ({"N5": 0.9, "N6": 0.9, "N7": 0.9, "N8": 0.9}, "N5 of 0.900 um"),
                                             ({"Q2N1": 0.95}, "Q2N1 of 0.950 um is outside")])
def test_widths_it_cannot_draw_refused(cells, rules, template, widths, message):
    with pytest.raises(LayoutError, match=message):
        jkff(cells, rules, template, **widths)


def test_signal_pins_land_a_via1_on_a_track(named, rules):
    half = rules.value("V1.a") / 2 + rules.value("V1.c")
    height = rules.value("V1.a") + 2 * rules.value("V1.c1")
    tracks = signal_tracks(named)
    for port, kind in load_description(ROOT, "ecrl_jkff_1").ports.items():
        if kind in ("input", "output"):
            shapes = [s for s in named.rects if s.pin and s.net == port and s.layer == "Metal1"]
            assert any(s.x0 <= track - half + 1e-9 and track + half <= s.x1 + 1e-9 and s.height >= height - 1e-9
                       for s in shapes for track in tracks), port


def test_every_port_labelled_on_its_pin(named):
    for port in load_description(ROOT, "ecrl_jkff_1").ports:
        shapes = [s for s in named.rects if s.pin and s.net == port]
        labels = [label for label in named.labels if label.text == port]
        assert labels and shapes, port
        assert all(any(s.layer == label.layer and s.x0 <= label.x <= s.x1 and s.y0 <= label.y <= s.y1
                       for s in shapes) for label in labels), port


def test_turn_about_a_stage_centre(rules, template):
    canvas = Canvas("case", 4.8, rules, template)
    with canvas.turn(about=1.5):
        shape = canvas.rect("Metal1", 0.2, 1.0, 0.4, 1.5, "X")
        canvas.label("Metal1", "X", 0.3, 1.2)
    assert (shape.x0, shape.y0, shape.x1, shape.y1) == (2.6, 6.06, 2.8, 6.56)
    assert (canvas.labels[0].x, canvas.labels[0].y) == (2.7, 6.36)


def test_tap_pad_lets_the_cross_wire_pass_higher(rules, template):
    rooms = []
    for tap_pad in (False, True):
        canvas = Canvas("case", 1.92, rules, template)
        _, room = pmos_half(canvas, (0.42, 0.675, 0.96, 1.245), 0.5, "P1", "Y_N", "Y", tap=True, tap_pad=tap_pad)
        rooms.append(room)
        assert net_spacing(canvas, "Metal1", rules.value("M1.b")) == []
    assert rooms[1] > rooms[0] + 0.2
