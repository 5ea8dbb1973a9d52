import shutil

import pytest

from acorn_ecrl.build import build
from acorn_ecrl.layout.canvas import Canvas, LayoutError
from acorn_ecrl.layout.check import net_spacing
from acorn_ecrl.layout.primitives import largest, mos_row, pmos_half, row_limits, smallest, wire

from conftest import ROOT

BAND_LAYERS = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def buffer(cells, rules, template, **widths):
    return cells["ecrl_buf_1"].draw(rules, template, widths=widths or None)


def shapes(canvas, layer, net=None):
    return [s for s in canvas.on(layer) if net is None or s.net == net]


def test_every_edge_on_the_grid(cells, rules, template):
    for name, module in cells.items():
        canvas = module.draw(rules, template)
        for s in canvas.rects:
            for value in (s.x0, s.y0, s.x1, s.y1):
                assert abs(value / 0.005 - round(value / 0.005)) < 1e-6, (name, s)
        assert abs(canvas.width / template.site_width - round(canvas.width / template.site_width)) < 1e-9


def test_no_routing_layer_in_a_rail_band(cells, rules, template):
    for name, module in cells.items():
        canvas = module.draw(rules, template)
        for s in canvas.rects:
            if s.layer in BAND_LAYERS:
                for centre in (0.0, 3.78, 7.56):
                    assert s.y1 <= centre - 0.46 + 1e-9 or s.y0 >= centre + 0.46 - 1e-9, (name, s)


def test_metal2_across_vdd_refused(tmp_path, rules, template):
    root = tmp_path / "project"
    for folder in ("tech", "rules"):
        shutil.copytree(ROOT / folder, root / folder)
    shutil.copytree(ROOT / "cells" / "ecrl_buf_1", root / "cells" / "ecrl_buf_1")
    script = root / "cells" / "ecrl_buf_1" / "layout.py"
    text = script.read_text()
    text = text.replace('    clock_pin(canvas, 1, "VCLK")\n    return canvas',
                        '    clock_pin(canvas, 1, "VCLK")\n'
                        '    wire(canvas, "Metal2", 0.48, 3.0, 0.48, 4.5, "Y")\n'
                        '    return canvas')
    text = text.replace("from acorn_ecrl.layout.primitives import (", "from acorn_ecrl.layout.primitives import (wire, ")
    script.write_text(text)
    out = tmp_path / "out"
    with pytest.raises(LayoutError, match="Metal2 shape from y = 2.900 to 4.600 enters the rail band 3.320 to 4.240"):
        build(root, ["ecrl_buf_1"], out)
    assert not out.exists()


def test_band_edge_allowed_and_just_inside_refused(rules, template):
    canvas = Canvas("case", 1.92, rules, template)
    canvas.rect("Metal2", 0.3, 2.9, 0.5, 3.32, "X")
    with pytest.raises(LayoutError, match="rail band"):
        canvas.rect("Metal2", 0.3, 2.9, 0.5, 3.325, "X")
    with pytest.raises(LayoutError, match="rail band"):
        canvas.rect("Via1", 0.3, 0.455, 0.5, 0.6, "X")
    canvas.rect("Metal1", 0.3, 2.9, 0.5, 4.5, "VDD")


def test_turned_half(rules, template):
    canvas = Canvas("case", 1.92, rules, template)
    with canvas.turn():
        shape = canvas.rect("Metal1", 0.2, 1.0, 0.4, 1.5, "X")
    assert (shape.x0, shape.y0, shape.x1, shape.y1) == (1.52, 6.06, 1.72, 6.56)


def test_drawn_spaces_equal_their_rules(cells, rules, template):
    canvas = buffer(cells, rules, template)
    pad = shapes(canvas, "Metal1", "A")[0]
    source = [s for s in shapes(canvas, "Metal1", "VSS") if s.x0 > 0.5 and s.y1 < 2]
    assert source and all(pad.y0 - s.y1 == pytest.approx(rules.value("M1.b")) for s in source)

    # the other half's gate passes the source diffusion at Gat.d
    activ = [s for s in canvas.on("Activ") if s.y0 < 3.3 < s.y1 or s.y1 == pytest.approx(3.78)]
    bridge = [s for s in canvas.on("Activ") if s.y0 == pytest.approx(3.3)][0]
    gate = [s for s in canvas.on("GatPoly") if s.net == "Y" and s.y0 < 3.78 < s.y1 + 1e-9][0]
    assert bridge.x0 - gate.x1 == pytest.approx(rules.value("Gat.d"))
    assert activ

    # NMOS row against the substrate tie by pSD.j
    nmos = min((s for s in canvas.on("Activ") if 0.3 < s.y0 < 1), key=lambda s: s.y0)
    assert nmos.y0 - template["ties"]["psd_half_height"] == pytest.approx(rules.value("pSD.j"))


def test_raised_rules_move_shapes(cells, rules, template):
    canvas = buffer(cells, rules, template)
    top = max(s.y1 for s in shapes(canvas, "Metal1", "VSS") if s.x0 > 0.5 and s.y1 < 2)
    raised = buffer(cells, rules.replaced("M1.b", 0.25), template)
    assert max(s.y1 for s in shapes(raised, "Metal1", "VSS") if s.x0 > 0.5 and s.y1 < 2) < top - 0.05

    gate = [s for s in canvas.on("GatPoly") if s.net == "Y" and s.y0 < 3.78 < s.y1 + 1e-9][0]
    wider = buffer(cells, rules.replaced("Gat.d", 0.12), template)
    moved = [s for s in wider.on("GatPoly") if s.net == "Y" and s.y0 < 3.78 < s.y1 + 1e-9][0]
    assert moved.x0 < gate.x0 - 0.04


def test_largest_and_smallest_in_both_orders():
    assert largest(0.2, 0.3) == largest(0.3, 0.2) == 0.3
    assert smallest(0.2, 0.3) == smallest(0.3, 0.2) == 0.2
    with pytest.raises(LayoutError):
        largest()


def test_nmos_limit_takes_the_nearer_rule_either_way(rules, template):
    canvas = Canvas("case", 1.92, rules, template)
    _, high = row_limits(canvas, "n")
    assert high == pytest.approx(min(1.75 - rules.value("NW.d"), 1.76 - rules.value("pSD.j")))
    # NW.d binding, then pSD.j binding
    first = Canvas("case", 1.92, rules.replaced("NW.d", 0.5), template)
    second = Canvas("case", 1.92, rules.replaced("pSD.j", 0.5), template)
    assert row_limits(first, "n")[1] == pytest.approx(1.25)
    assert row_limits(second, "n")[1] == pytest.approx(1.26)


def test_pitch_takes_the_wider_rule_either_way(cells, rules, template):
    base = buffer(cells, rules, template)
    # Gat.d sets the gate-to-source pitch, Cnt.f the drain-to-gate pitch
    by_poly = buffer(cells, rules.replaced("Gat.d", 0.2), template)
    by_contact = buffer(cells, rules.replaced("Cnt.f", 0.25), template)
    columns = lambda canvas: sorted({round((s.x0 + s.x1) / 2, 3) for s in canvas.on("Cont") if 0.5 < s.y0 < 1.3})
    assert columns(base) != columns(by_poly) and columns(base) != columns(by_contact)


@pytest.mark.parametrize("width", [round(0.30 + 0.05 * step, 2) for step in range(15)])
def test_nmos_width_sweep(cells, rules, template, width):
    try:
        canvas = buffer(cells, rules, template, N1=width, N2=width)
    except LayoutError as error:
        assert width > 0.96 and "NW.d" in str(error)
        return
    assert width <= 0.96
    assert net_spacing(canvas, "Metal1", rules.value("M1.b")) == []


@pytest.mark.parametrize("width", [round(0.30 + 0.10 * step, 2) for step in range(10)])
def test_pmos_width_sweep(cells, rules, template, width):
    try:
        canvas = buffer(cells, rules, template, P1=width, P2=min(round(width - 0.05, 2), 0.4))
    except LayoutError as error:
        assert "no room" in str(error) or "pSD" in str(error) or "no contact fits" in str(error)
        return
    assert net_spacing(canvas, "Metal1", rules.value("M1.b")) == []


def test_strip_growing_past_its_span_fails(rules, template):
    canvas = Canvas("case", 1.92, rules, template)
    with pytest.raises(LayoutError, match="past its span"):
        mos_row(canvas, "n", 0.42, 0.48, 0.3, ["Y", "VSS"], [("N1", "A")],
                contact_spans={1: (0, 0.9)}, grow={0: "up", 1: "up"})


def test_strip_near_a_rail_fails(rules, template):
    canvas = Canvas("case", 1.92, rules, template)
    with pytest.raises(LayoutError, match="within M1.b of the VDD rail"):
        mos_row(canvas, "p", 0.42, 3.0, 0.3, ["Y", "VCLK"], [("P1", "A")], grow={0: "up"})


def test_rows_outside_their_limits_fail(rules, template):
    canvas = Canvas("case", 1.92, rules, template)
    with pytest.raises(LayoutError, match="NW.d"):
        mos_row(canvas, "n", 0.42, 0.48, 1.0, ["Y", "VSS"], [("N1", "A")])
    with pytest.raises(LayoutError, match="NW.c"):
        mos_row(canvas, "p", 0.42, 2.0, 0.5, ["Y", "VCLK"], [("P1", "A")])
    wire(canvas, "Metal1", 0.2, 1.0, 0.2, 2.0, "X")


def test_long_run_beside_a_rail_keeps_m1e(rules, template):
    canvas = Canvas("case", 2.4, rules, template)
    # 0.22 um below the VDD rail is enough for a short stub and for a long wire
    canvas.rect("Metal1", 0.2, 3.1, 0.4, 3.34, "X")
    canvas.rect("Metal1", 0.2, 3.1, 1.5, 3.34, "X")
    # 0.2 um is enough for the stub (M1.b) but not for a run over 1 um (M1.e)
    canvas.rect("Metal1", 0.2, 3.1, 0.4, 3.36, "X")
    with pytest.raises(LayoutError, match="within M1.e of the VDD rail"):
        canvas.rect("Metal1", 0.2, 3.1, 1.5, 3.36, "X")
    with pytest.raises(LayoutError, match="within M1.b of the VSS rail"):
        canvas.rect("Metal1", 0.2, 0.3, 0.4, 0.395, "X")
    canvas.rect("Metal1", 0.2, 0.1, 0.4, 0.5, "VSS")


def test_only_a_power_clock_crosses_vdd_in_activ(cells, rules, template):
    enclosure, well_enclosure = rules.value("pSD.c"), rules.value("NW.c")
    low, high = 3.78 - 0.22, 3.78 + 0.22
    for name, module in cells.items():
        canvas = module.draw(rules, template)
        crossing = [s for s in canvas.on("Activ") if s.y0 < high and s.y1 > low and s.net != "VDD"]
        for activ in crossing:
            assert activ.net and activ.net.startswith("VCLK"), (name, activ)
            for step in range(int(round((activ.y1 - activ.y0) / 0.01)) + 1):
                y = activ.y0 + 0.01 * step
                assert any(p.x0 <= activ.x0 - enclosure + 1e-9 and activ.x1 + enclosure <= p.x1 + 1e-9
                           and p.y0 <= y <= p.y1 for p in canvas.on("pSD")), (name, activ, y)
            assert any(w.x0 <= activ.x0 - well_enclosure and activ.x1 + well_enclosure <= w.x1
                       and w.y0 <= activ.y0 - well_enclosure and activ.y1 + well_enclosure <= w.y1
                       for w in canvas.on("NWell")), (name, activ)


def test_pmos_half_taps_the_track_of_its_phase(rules, template):
    canvas = Canvas("case", 1.92, rules, template)
    with canvas.turn():
        pmos_half(canvas, (0.42, 0.675, 0.96, 1.245), 0.4, "P2", "Y", "Y_N", tap=True, clock="VCLK2", phase=2)
    (cut,) = canvas.on("Via2")
    assert (cut.y0 + cut.y1) / 2 == pytest.approx(template.clock_track_y(2))
    assert {s.net for s in canvas.rects if s.layer in ("Via1", "Metal2", "Via2", "Metal3")} == {"VCLK2"}
    bridge = [s for s in canvas.on("Activ") if s.y0 < 3.78 + 1e-9 < s.y1]
    assert [s.net for s in bridge] == ["VCLK2"]
