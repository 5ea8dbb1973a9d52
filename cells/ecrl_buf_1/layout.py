"""ecrl_buf_1 layout: N1 and P1 (the Y_N side) in the lower half, N2 and P2 turned by 180 degrees above them.

The PMOS sources share one diffusion column that passes under the VDD rail, and each PMOS gate runs
under the rail in GatPoly to its drive in the other half, so no metal above Metal1 crosses a rail band.
"""

import math

from acorn_ecrl.layout.canvas import Canvas, LayoutError
from acorn_ecrl.layout.primitives import (centre_columns, clock_pin, cross_wire, crossing_frame, crossing_pitches,
                                          diffusion_half, largest, mos_row, pin, pmos_half, poly_contact,
                                          poly_pad_half, row_limits, track_after, track_span, via_half_width)

# device widths in um; P1 is wider than P2 so that a stage with both inputs low powers up to Y = 0
WIDTHS = {"P1": 0.50, "P2": 0.40, "N1": 0.90, "N2": 0.90}

LOWER = {"nmos": "N1", "pmos": "P1", "data": "A", "output": "Y_N", "cross": "Y", "tap": True}
UPPER = {"nmos": "N2", "pmos": "P2", "data": "A_N", "output": "Y", "cross": "Y_N", "tap": False}


def draw(rules, template, widths=None) -> Canvas:
    sizes = dict(WIDTHS, **(widths or {}))
    if sizes["P1"] <= sizes["P2"]:
        raise LayoutError("ecrl_buf_1: P1 must be wider than P2, so that the cell powers up to Y = 0")
    canvas = Canvas("ecrl_buf_1", 0.0, rules, template)

    # columns: drain, gate, shared source on the cell centre, and the other half's gate beside the source
    pitch, beside = crossing_pitches(canvas)
    columns = centre_columns(canvas, canvas.rule("Act.b") / 2 + diffusion_half(canvas) + pitch + beside)
    crossing_frame(canvas, columns)

    draw_half(canvas, columns, sizes, LOWER)
    with canvas.turn():
        draw_half(canvas, columns, sizes, UPPER)
    clock_pin(canvas, 1, "VCLK")
    return canvas


def draw_half(canvas, columns, sizes, names) -> None:
    """One half in lower-half coordinates: N and P share the drain `output`; the other half's gate ends here."""
    rule = canvas.rule
    template = canvas.template
    snap_up = template.snap_up
    drain, gate, source, other_gate = columns
    contact = rule("Cnt.a")
    pad = poly_pad_half(canvas)
    strip = contact / 2 + rule("M1.c")
    wire_half = rule("M1.a") / 2
    pitch = round(gate - drain, 6)
    beside = round(source - gate, 6)
    output = names["output"]

    # data pad over the NMOS row, on the track nearest the source column
    n_bottom, _ = row_limits(canvas, "n")
    n_top = round(n_bottom + sizes[names["nmos"]], 6)
    pad_metal = snap_up(largest(math.sqrt(rule("M1.d")), contact + 2 * rule("M1.c1")))
    # high enough above a narrow NMOS to leave one VSS contact under it
    y_data = snap_up(largest(n_top + rule("Cnt.e") + contact / 2, n_top + rule("Gat.d") + pad,
                             n_bottom + rule("Cnt.c") + contact + rule("M1.c1") + rule("M1.b") + pad_metal / 2))
    source_top = y_data - pad_metal / 2 - rule("M1.b") - rule("M1.c1")
    row_n = mos_row(canvas, "n", drain, n_bottom, sizes[names["nmos"]], [output, "VSS"],
                    [(names["nmos"], names["data"])], pitches=[pitch, beside],
                    contact_spans={1: (0, source_top)}, grow={0: "up", 1: "down"})
    canvas.rect("Metal1", source - strip, 0, source + strip, row_n.strips[1][1], "VSS")
    data_x = source
    poly_contact(canvas, data_x, y_data, names["data"])
    canvas.rect("GatPoly", gate - row_n.length / 2, y_data - pad, data_x, y_data + pad, names["data"])
    # the pad reaches the next track away from the drain too, where Metal2 can leave upward
    x0, x1 = track_span(canvas, data_x - pad_metal / 2, data_x + pad_metal / 2)
    x1 = max(x1, track_after(canvas, data_x) + via_half_width(canvas, "Via1", "Metal1"))
    pin(canvas, "Metal1", x0, y_data - pad_metal / 2, x1, y_data + pad_metal / 2, names["data"])

    # PMOS row, its gate on under the rail, and the other half's gate contacted below it by the output wire
    row_p, room = pmos_half(canvas, columns, sizes[names["pmos"]], names["pmos"], output, names["cross"],
                            names["tap"])
    y_cross = snap_up(largest(y_data + pad_metal / 2 + rule("M1.b") + wire_half,
                              y_data + pad + rule("Gat.b") + pad))
    cross_wire(canvas, columns, row_p, y_cross, other_gate, output, room)

    # drain column from the NMOS drain to the PMOS drain, widened onto a track as the output pin
    x0, x1 = track_span(canvas, drain - strip, drain + strip)
    pin(canvas, "Metal1", x0, row_n.strips[0][0], x1, row_p.strips[0][1], output)
