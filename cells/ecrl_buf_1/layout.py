"""ecrl_buf_1 layout: the Y_N side (N1, P1) in the lower half, the Y side (N2, P2) mirrored above it."""

import math

from acorn_ecrl.layout.canvas import Canvas
from acorn_ecrl.layout.primitives import (clock_pin, contact_to_gate, frame, gate_strap, largest, mos_row,
                                          pin, via, via_half_length, via_half_width, wire)

# device widths in um; P1 is wider than P2 so that a stage with both inputs low powers up to Y = 0
WIDTHS = {"P1": 0.50, "P2": 0.40, "N1": 0.90, "N2": 0.90}

# gate contact pads are square and meet M1.d
PAD = 0.30


def draw(rules, template) -> Canvas:
    canvas = Canvas("ecrl_buf_1", 0.0, rules, template)
    rule = canvas.rule
    snap_up = template.snap_up

    # columns: source and data pad, NMOS gate, drain, PMOS gate, PMOS source and cross-coupled pad
    x_source = snap_up(largest(
        rule("Act.b") / 2 + rule("Cnt.a") / 2 + rule("Cnt.c"),
        rule("M1.b") / 2 + PAD / 2,
        rule("Gat.b") / 2 + rule("Cnt.a") / 2 + rule("Cnt.d"),
    ))
    pitch = largest(contact_to_gate(canvas, "n"), contact_to_gate(canvas, "p"))
    x_drain = round(x_source + 2 * pitch, 6)
    x_clock = round(x_source + 4 * pitch, 6)

    # Y returns on Metal2 down the right side, one M2 space past the VCLK strap
    strap_half = via_half_width(canvas, "Via1", "Metal2")
    x_return = snap_up(x_clock + strap_half + rule("M2.b") + rule("M2.a") / 2)
    right = x_return + rule("M2.a") / 2 + rule("M2.b") / 2
    site = template.site_width
    canvas.width = round(math.ceil(round(right / site, 6)) * site, 6)
    frame(canvas)

    # rows: NMOS above the VSS tie, PMOS against the pSD edge under the VDD rail
    y_nmos = snap_up(template["ties"]["psd_half_height"] + largest(rule("pSD.j"), rule("pSD.d")))
    y_pmos_top = template["devices"]["pmos_psd"][1] - largest(rule("pSD.i"), rule("pSD.c"))
    columns = (x_source, x_drain, x_clock)
    lower = draw_half(canvas, columns, y_nmos, y_pmos_top, "N1", "P1", "A", "Y_N", "Y")
    with canvas.mirror():
        upper = draw_half(canvas, columns, y_nmos, y_pmos_top, "N2", "P2", "A_N", "Y", "Y_N")
    height = canvas.height

    # VCLK: both PMOS sources on one Metal2 strap, which lands on the first clock track
    wire(canvas, "Metal2", x_clock, lower["clock_via"], x_clock, height - upper["clock_via"], "VCLK",
         width=2 * strap_half)
    via(canvas, "Via2", x_clock, template.clock_track_y(1), "VCLK", alone=False)
    clock_pin(canvas, 1, "VCLK")

    # Y_N up its drain column to the gate of P2
    upper_gate = height - upper["gate_pad"]
    wire(canvas, "Metal2", x_drain, lower["drain_via"], x_drain, upper_gate, "Y_N")
    wire(canvas, "Metal2", x_drain, upper_gate, x_clock, upper_gate, "Y_N")
    via(canvas, "Via1", x_clock, upper_gate, "Y_N", alone=False)

    # Y from its drain column, one M2 space above the Y_N jog, down the right side to the gate of P1
    y_tap = snap_up(upper_gate + rule("M2.a") / 2 + rule("M2.b") + via_half_length(canvas, "Via1", "Metal2"))
    via(canvas, "Via1", x_drain, y_tap, "Y", alone=False)
    lower_gate = lower["gate_pad"]
    wire(canvas, "Metal2", x_drain, y_tap, x_return, y_tap, "Y")
    wire(canvas, "Metal2", x_return, y_tap, x_return, lower_gate, "Y")
    wire(canvas, "Metal2", x_return, lower_gate, x_clock, lower_gate, "Y")
    via(canvas, "Via1", x_clock, lower_gate, "Y", alone=False)
    return canvas


def draw_half(canvas, columns, y_nmos, y_pmos_top, nmos, pmos, data, output, cross) -> dict:
    """One half in lower-half coordinates: `nmos` and `pmos` share the drain `output`."""
    rule = canvas.rule
    snap_up, snap_down = canvas.template.snap_up, canvas.template.snap_down
    x_source, x_drain, x_clock = columns
    contact = rule("Cnt.a")
    strip = contact + 2 * rule("M1.c")

    # NMOS row, its VSS contacts kept one M1 space below the data pad
    n_top = round(y_nmos + WIDTHS[nmos], 6)
    y_data = snap_up(largest(n_top + rule("Cnt.e") + contact / 2,
                             n_top + rule("Gat.d") + contact / 2 + rule("Cnt.d")))
    source_top = y_data - PAD / 2 - rule("M1.b") - rule("M1.c1")
    row_n = mos_row(canvas, "n", x_source, y_nmos, WIDTHS[nmos], ["VSS", output], [(nmos, data)],
                    contact_spans={0: (0, source_top)}, grow="up")
    wire(canvas, "Metal1", x_source, 0, x_source, row_n.strips[0][0] + strip / 2, "VSS", width=strip)
    gate_strap(canvas, row_n, 0, x_source, y_data, data, pad_width=PAD)
    pin(canvas, "Metal1", x_source - PAD / 2, y_data - PAD / 2, x_source + PAD / 2, y_data + PAD / 2, data)

    # PMOS row, drain on the shared column, source on the clock column
    y_pmos = round(y_pmos_top - WIDTHS[pmos], 6)
    row_p = mos_row(canvas, "p", x_drain, y_pmos, WIDTHS[pmos], [output, "VCLK"], [(pmos, cross)], grow="down")
    clock_via = row_p.contacts[1][-1]
    via(canvas, "Via1", x_clock, clock_via, "VCLK", alone=False)

    # cross-coupled gate pad under the PMOS row, one M1 space below the VCLK strip
    y_gate = snap_down(min(y_pmos - rule("Cnt.e") - contact / 2,
                           y_pmos - rule("Gat.d") - contact / 2 - rule("Cnt.d"),
                           row_p.strips[1][0] - rule("M1.b") - PAD / 2))
    gate_strap(canvas, row_p, 0, x_clock, y_gate, cross, pad_width=PAD)

    # drain column from the NMOS drain to the PMOS drain, which is the output pin
    n_drain = row_n.contacts[1]
    p_drain = row_p.contacts[0]
    wire(canvas, "Metal1", x_drain, n_drain[-1], x_drain, p_drain[0], output, width=strip)
    pin(canvas, "Metal1", x_drain - strip / 2, row_n.strips[1][0], x_drain + strip / 2, row_p.strips[0][1], output)
    drain_via = None
    if output == "Y_N":
        drain_via = p_drain[-1]
        via(canvas, "Via1", x_drain, drain_via, output, alone=False)
    return {"clock_via": clock_via, "gate_pad": y_gate, "drain_via": drain_via}
