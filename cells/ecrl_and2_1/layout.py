"""ecrl_and2_1 layout: the Y side (P2, N3 parallel to N4) in the lower half, the Y_N side (P1, N1 in series
with N2) turned by 180 degrees above it.

The PMOS columns are those of ecrl_buf_1: the sources share one diffusion column on the cell centre that
passes under the VDD rail, and each PMOS gate runs under the rail in GatPoly to its drive in the other half.
The series pair sits in the upper half, which has no power-clock tap, because its two gate pads are stacked.
"""

import math

from acorn_ecrl.layout.canvas import Canvas, LayoutError
from acorn_ecrl.layout.primitives import (centre_columns, check_inside, clock_pin, cross_wire, crossing_frame,
                                          crossing_pitches, diffusion_half, gate_length, largest, mos_row,
                                          nearest_track, pin, pmos_half, poly_contact, poly_pad_half, row_limits,
                                          track_after, track_span, via_half_width)

# device widths in um; P1 is wider than P2 so that a stage with both inputs low powers up to Y = 0
WIDTHS = {"P1": 0.50, "P2": 0.40, "N1": 0.75, "N2": 0.75, "N3": 0.90, "N4": 0.90}


def draw(rules, template, widths=None) -> Canvas:
    sizes = dict(WIDTHS, **(widths or {}))
    if sizes["P1"] <= sizes["P2"]:
        raise LayoutError("ecrl_and2_1: P1 must be wider than P2, so that the cell powers up to Y = 0")
    if abs(sizes["N1"] - sizes["N2"]) > 1e-9:
        raise LayoutError("ecrl_and2_1: N1 and N2 share their diffusion, so they must be equally wide")
    canvas = Canvas("ecrl_and2_1", 0.0, rules, template)
    rule = canvas.rule

    # PMOS drains, the parallel pair about the centre, the series stack right of a drain
    pitch, beside = crossing_pitches(canvas)
    series = template.snap_up(gate_length(canvas, "n") + rule("Gat.b"))
    edge = rule("Act.b") / 2 + diffusion_half(canvas)
    columns = centre_columns(canvas, largest(edge + pitch + beside, edge + 2 * pitch, edge + pitch + series - beside))
    crossing_frame(canvas, columns)

    draw_parallel(canvas, columns, sizes)
    with canvas.turn():
        draw_series(canvas, columns, sizes, series)
    clock_pin(canvas, 1, "VCLK")
    check_inside(canvas)
    return canvas


def pad_size(canvas) -> float:
    rule = canvas.rule
    return canvas.template.snap_up(largest(math.sqrt(rule("M1.d")), rule("Cnt.a") + 2 * rule("M1.c1")))


def data_level(canvas, n_top) -> float:
    """Centre of the lowest gate pad above an NMOS row."""
    rule = canvas.rule
    return canvas.template.snap_up(largest(n_top + rule("Cnt.e") + rule("Cnt.a") / 2,
                                           n_top + rule("Gat.d") + poly_pad_half(canvas)))


def data_pad(canvas, gate_x, gate_top, x, y, net, second_track=False):
    """A gate pad at (x, y) joined to its gate, with its Metal1 pin widened onto the nearest track,
    and on to the next track right of it where there is room."""
    pad = poly_pad_half(canvas)
    length = gate_length(canvas, "n")
    metal = pad_size(canvas) / 2
    poly_contact(canvas, x, y, net)
    canvas.rect("GatPoly", gate_x - length / 2, gate_top, gate_x + length / 2, y + pad, net)
    canvas.rect("GatPoly", min(gate_x - length / 2, x), y - pad, max(gate_x + length / 2, x), y + pad, net)
    x0, x1 = track_span(canvas, x - metal, x + metal)
    if second_track:
        x1 = max(x1, track_after(canvas, nearest_track(canvas, x)) + via_half_width(canvas, "Via1", "Metal1"))
    return pin(canvas, "Metal1", x0, y - metal, x1, y + metal, net)


def vss_strap(canvas, x, strip_top):
    strip = canvas.rule("Cnt.a") / 2 + canvas.rule("M1.c")
    canvas.rect("Metal1", x - strip, 0, x + strip, strip_top, "VSS")


def draw_parallel(canvas, columns, sizes) -> None:
    """Lower half: P2 charges Y, and N3 (A_N) and N4 (B_N) share the Y contact on the cell centre."""
    rule = canvas.rule
    snap_up = canvas.template.snap_up
    drain, gate, source, other = columns
    pitch = round(gate - drain, 6)
    pad = poly_pad_half(canvas)
    metal = pad_size(canvas) / 2
    strip = rule("Cnt.a") / 2 + rule("M1.c")
    wire_half = rule("M1.a") / 2
    if abs(sizes["N3"] - sizes["N4"]) > 1e-9:
        raise LayoutError("ecrl_and2_1: N3 and N4 are drawn in one row, so they must be equally wide")

    n_bottom, _ = row_limits(canvas, "n")
    n_top = round(n_bottom + sizes["N3"], 6)
    y_data = data_level(canvas, n_top)
    source_top = y_data - metal - rule("M1.b") - rule("M1.c1")
    first = round(source - 2 * pitch, 6)
    row_n = mos_row(canvas, "n", first, n_bottom, sizes["N3"], ["VSS", "Y", "VSS"], [("N3", "A_N"), ("N4", "B_N")],
                    contact_spans={0: (0, source_top), 2: (0, source_top)}, grow={0: "down", 1: "up", 2: "down"})
    for index in (0, 2):
        vss_strap(canvas, row_n.columns[2 * index], row_n.strips[index][1])

    # output on the centre track, gate pads either side of it
    y_cross = snap_up(largest(y_data + metal + rule("M1.b") + wire_half, y_data + pad + rule("Gat.b") + pad))
    x0, x1 = track_span(canvas, source - strip, source + strip)
    pin(canvas, "Metal1", x0, row_n.strips[1][0], x1, y_cross + wire_half, "Y")
    gate_top = n_top + rule("Gat.c")
    left = canvas.template.snap_down(x0 - rule("M1.b") - metal)
    right = snap_up(x1 + rule("M1.b") + metal)
    data_pad(canvas, row_n.columns[1], gate_top, left, y_data, "A_N")
    data_pad(canvas, row_n.columns[3], gate_top, right, y_data, "B_N")

    row_p, room = pmos_half(canvas, columns, sizes["P2"], "P2", "Y", "Y_N", tap=True)
    cross_wire(canvas, columns, row_p, y_cross, other, "Y", room)
    canvas.rect("Metal1", drain - strip, y_cross - wire_half, drain + strip, row_p.strips[0][1], "Y")


def draw_series(canvas, columns, sizes, series) -> None:
    """Upper half, in lower-half coordinates: P1 charges Y_N through N1 (A) in series with N2 (B) to VSS.
    The pads are stacked, B's beside its gate and A's above it, because the gates are only Gat.b apart."""
    rule = canvas.rule
    snap_up = canvas.template.snap_up
    drain, gate, source, other = columns
    pitch = round(gate - drain, 6)
    pad = poly_pad_half(canvas)
    metal = pad_size(canvas) / 2
    strip = rule("Cnt.a") / 2 + rule("M1.c")
    wire_half = rule("M1.a") / 2
    length = gate_length(canvas, "n")

    n_bottom, _ = row_limits(canvas, "n")
    n_top = round(n_bottom + sizes["N1"], 6)
    y_low = data_level(canvas, n_top)
    y_high = snap_up(y_low + largest(2 * pad + rule("Gat.b"), 2 * metal + rule("M1.b")))
    source_top = y_low - metal - rule("M1.b") - rule("M1.c1")
    row_n = mos_row(canvas, "n", drain, n_bottom, sizes["N1"], ["Y_N", "STACK", "VSS"], [("N1", "A"), ("N2", "B")],
                    pitches=[pitch, series / 2, series / 2, pitch], contacted={0, 2},
                    contact_spans={2: (0, source_top)}, grow={0: "up", 2: "down"})
    vss_strap(canvas, row_n.columns[4], row_n.strips[2][1])
    gate_a, gate_b = row_n.columns[1], row_n.columns[3]
    gate_top = n_top + rule("Gat.c")

    # output strip from the NMOS drain to the PMOS drain on the drain track
    row_p, room = pmos_half(canvas, columns, sizes["P1"], "P1", "Y_N", "Y", tap=False)
    x0, x1 = track_span(canvas, drain - strip, drain + strip)
    pin(canvas, "Metal1", x0, row_n.strips[0][0], x1, row_p.strips[0][1], "Y_N")

    # B's pad starts where A's gate leaves Gat.b; A's pad clears the output strip, one pad higher
    x_b = snap_up(largest(gate_b - length / 2 + pad, x1 + rule("M1.b") + metal))
    x_a = snap_up(x1 + rule("M1.b") + metal)
    # both pads reach a second track, since they share the first
    data_pad(canvas, gate_b, gate_top, x_b, y_low, "B", second_track=True)
    data_pad(canvas, gate_a, gate_top, x_a, y_high, "A", second_track=True)

    # the other half's gate is contacted beside A's pad, or above it where there is room
    y_cross = snap_up(y_high + metal + rule("M1.b") + wire_half)
    x_contact = other
    if y_cross - y_high < 2 * pad + rule("Gat.b") - 1e-9:
        x_contact = snap_up(largest(other, x_a + 2 * pad + rule("Gat.b")))
    cross_wire(canvas, columns, row_p, y_cross, x_contact, "Y_N", room)
