import re

import pytest

from acorn_ecrl.build import LEF_PORTS
from acorn_ecrl.description import load_description
from acorn_ecrl.layout.primitives import signal_tracks
from acorn_ecrl.views.lef import cell_lef, inside, minimal, subtract

from conftest import ROOT


def parse(text):
    """PIN name: {layer: [boxes]}, and OBS as {layer: [boxes]}."""
    pins, obstructions, current, layer = {}, {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("PIN "):
            current = pins.setdefault(line.split()[1], {})
        elif line == "OBS":
            current = obstructions
        elif line.startswith("LAYER "):
            layer = line.split()[1]
        elif line.startswith("RECT "):
            current.setdefault(layer, []).append(tuple(float(v) for v in line.split()[1:5]))
        elif line.startswith("END ") and current is not obstructions:
            current = None if line.split()[1] in pins else current
    return pins, obstructions


def lef_of(module, rules, template):
    canvas = module.draw(rules, template)
    ports = {"A": LEF_PORTS["input"], "A_N": LEF_PORTS["input"], "Y": LEF_PORTS["output"],
             "Y_N": LEF_PORTS["output"], "VCLK": LEF_PORTS["clock"], "VDD": LEF_PORTS["power"],
             "VSS": LEF_PORTS["ground"]}
    return canvas, cell_lef(canvas, ports, "test")


def test_ports_are_the_pin_shapes(cells, rules, template):
    canvas, text = lef_of(cells["ecrl_buf_1"], rules, template)
    pins, _ = parse(text)
    for port, layers in pins.items():
        for layer, boxes in layers.items():
            assert len(set(boxes)) == len(boxes), port
            assert not any(inside(a, b) for i, a in enumerate(boxes) for j, b in enumerate(boxes) if i != j), port
            drawn = [(s.x0, s.y0, s.x1, s.y1) for s in canvas.rects if s.pin and s.net == port and s.layer == layer]
            assert all(any(inside(box, shape) for shape in drawn) for box in boxes), port


def test_obstructions_leave_the_pins_free(cells, rules, template):
    canvas, text = lef_of(cells["ecrl_buf_1"], rules, template)
    pins, obstructions = parse(text)
    for layer, boxes in obstructions.items():
        for box in boxes:
            for port, layers in pins.items():
                for pin_box in layers.get(layer, []):
                    overlap = (min(box[2], pin_box[2]) - max(box[0], pin_box[0]),
                               min(box[3], pin_box[3]) - max(box[1], pin_box[1]))
                    owner = [s.net for s in canvas.rects if s.layer == layer and not s.pin
                             and inside(box, (s.x0, s.y0, s.x1, s.y1))]
                    if port in owner:
                        assert min(overlap) <= 1e-9, (port, box)


def test_clock_pin_use_and_direction(cells, rules, template):
    _, text = lef_of(cells["ecrl_buf_1"], rules, template)
    block = re.search(r"PIN VCLK\n(.*?)END VCLK", text, flags=re.DOTALL).group(1)
    assert "DIRECTION INPUT ;" in block and "USE CLOCK ;" in block


def test_signal_pins_cover_a_track(cells, rules, template):
    canvas, text = lef_of(cells["ecrl_buf_1"], rules, template)
    pins, _ = parse(text)
    tracks = signal_tracks(canvas)
    for port in ("A", "A_N", "Y", "Y_N"):
        boxes = pins[port]["Metal1"]
        assert any(box[0] < track < box[2] for box in boxes for track in tracks), port


def test_minimal_in_both_orders():
    big, small = (0, 0, 1, 1), (0.2, 0.2, 0.5, 0.5)
    assert minimal([big, small, big]) == [big]
    assert minimal([small, big]) == [big]
    assert minimal([small, (0.6, 0.6, 0.9, 0.9)]) == [small, (0.6, 0.6, 0.9, 0.9)]


def test_subtract():
    assert subtract((0, 0, 1, 1), (2, 2, 3, 3)) == [(0, 0, 1, 1)]
    assert subtract((0, 0, 1, 1), (0, 0, 1, 1)) == []
    parts = subtract((0, 0, 1, 1), (0.25, 0.25, 0.75, 0.75))
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in parts) == pytest.approx(0.75)


def test_port_without_pin_shape_fails(cells, rules, template):
    canvas = cells["ecrl_buf_1"].draw(rules, template)
    with pytest.raises(ValueError, match="port B has no pin shape"):
        cell_lef(canvas, {"B": LEF_PORTS["input"]}, "test")


def test_committed_lef_is_the_drawing(cells, rules, template):
    for name, module in cells.items():
        committed = ROOT / "lef" / f"{name}.lef"
        if not committed.is_file():
            continue
        ports = {port: LEF_PORTS[kind] for port, kind in load_description(ROOT, name).ports.items()}
        assert cell_lef(module.draw(rules, template), ports, f"cells/{name}/layout.py") == committed.read_text(), name
