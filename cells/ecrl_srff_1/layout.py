"""ecrl_srff_1 layout: the Q_N side (P1, N1 on S, N2 on SQ, pass gate N6) in the lower half, the Q side (P2, N3
on R, N4 on SQN, pass gate N5) turned by 180 degrees above it.

The PMOS columns are those of ecrl_buf_1. Each half's NMOS share one stepped row, and the storage gate at its
left end (N2, N4) runs on in GatPoly under the VDD rail to the pass gate's source in the other half.
"""

import math
from dataclasses import dataclass

from acorn_ecrl.layout.canvas import Canvas, LayoutError
from acorn_ecrl.layout.primitives import (check_inside, clock_pin, column_pitch, contact_height, contact_to_gate,
                                          cross_wire, crossing_frame, crossing_pitches, diffusion_half, gate_length,
                                          largest, pin, pmos_half, poly_contact, poly_pad_half, row_limits,
                                          stepped_row, track_span)

# device widths in um; P1 is wider than P2 so that a stage with both inputs low powers up to Q = 0
WIDTHS = {"P1": 0.50, "P2": 0.40, "N1": 0.40, "N2": 0.40, "N3": 0.40, "N4": 0.40, "N5": 0.15, "N6": 0.15}

# NMOS widths that the sizing study may ask for
RANGES = {"N1": (0.15, 0.90), "N2": (0.15, 0.90), "N3": (0.15, 0.90), "N4": (0.15, 0.90),
          "N5": (0.15, 0.30), "N6": (0.15, 0.30)}

LOWER = {"pmos": "P1", "output": "Q_N", "cross": "Q", "input": "N1", "data": "S", "store": "N2", "stored": "SQ",
         "pass": "N6", "passed": "SQN", "tap": True}
UPPER = {"pmos": "P2", "output": "Q", "cross": "Q_N", "input": "N3", "data": "R", "store": "N4", "stored": "SQN",
         "pass": "N5", "passed": "SQ", "tap": False}

# wider cells tried before the rows are refused
SPARE_SITES = 4


@dataclass
class Row:
    """x of one half's NMOS row and its pads, in that half's own coordinates."""
    columns: list       # output, storage gate, VSS, input gate, output, pass gate, passed node
    data: float         # input's gate pad
    clock: float        # pass gate's VCLK pad
    contact: float      # contact on the other half's storage line
    riser: float        # VCLK wire down to the pass gate's pad
    offset: float       # distance of the storage lines from the cell centre that the row needs


def draw(rules, template, widths=None) -> Canvas:
    sizes = dict(WIDTHS, **(widths or {}))
    if sizes["P1"] <= sizes["P2"]:
        raise LayoutError("ecrl_srff_1: P1 must be wider than P2, so that the cell powers up to Q = 0")
    for device, (low, high) in RANGES.items():
        if not low - 1e-9 <= sizes[device] <= high + 1e-9:
            raise LayoutError(f"ecrl_srff_1: {device} of {sizes[device]:.3f} um is outside {low:.2f} to "
                              f"{high:.2f} um")
    canvas = Canvas("ecrl_srff_1", 0.0, rules, template)

    offset, rows = fit(canvas, sizes)
    centre = round(canvas.width / 2, 6)
    pitch, beside = crossing_pitches(canvas)
    columns = (round(centre - beside - pitch, 6), round(centre - beside, 6), centre, round(centre + beside, 6))
    crossing_frame(canvas, columns, lines=(round(centre - offset, 6),))

    lower = draw_half(canvas, columns, offset, rows[0], sizes, LOWER)
    with canvas.turn():
        upper = draw_half(canvas, columns, offset, rows[1], sizes, UPPER)

    # Each pass gate's pad joins VCLK by a Metal1 strap of its own, drawn here, so that one gate can be cut alone.
    canvas.rect("Metal1", *lower, "VCLK")
    with canvas.turn():
        canvas.rect("Metal1", *upper, "VCLK")

    clock_pin(canvas, 1, "VCLK")
    check_inside(canvas)
    return canvas


def pad_size(canvas) -> float:
    rule = canvas.rule
    return canvas.template.snap_up(largest(math.sqrt(rule("M1.d")), rule("Cnt.a") + 2 * rule("M1.c1")))


def least_offset(canvas) -> float:
    """Least distance of the storage lines from the centre: Gat.d from the PMOS Activ, Gat.b from the PMOS gate
    of the same half and from the other PMOS gate's contact pad."""
    rule = canvas.rule
    pitch, beside = crossing_pitches(canvas)
    length = gate_length(canvas, "n")
    activ = largest(beside + pitch + diffusion_half(canvas), beside + gate_length(canvas, "p") / 2 + rule("Act.c"))
    return canvas.template.snap_up(largest(activ + rule("Gat.d") + length / 2,
                                           beside + gate_length(canvas, "p") / 2 + rule("Gat.b") + length / 2,
                                           beside + poly_pad_half(canvas) + rule("Gat.b") + length / 2))


def fit(canvas, sizes) -> tuple:
    """Sets the width to the fewest sites at which both rows fit, and returns the storage lines' offset from
    the centre and the row of each half."""
    template = canvas.template
    rule = canvas.rule
    site = template.site_width
    offset = least_offset(canvas)
    left = offset + contact_to_gate(canvas, "n") + diffusion_half(canvas) + rule("Act.b") / 2
    first = math.ceil(round(2 * left / site, 6))
    reason = None
    for sites in range(first, first + SPARE_SITES + 1):
        canvas.width = round(sites * site, 6)
        offset = least_offset(canvas)
        try:
            while True:
                rows = [place_row(canvas, sizes, names, offset) for names in (LOWER, UPPER)]
                needed = max(row.offset for row in rows)
                if needed <= offset + 1e-9:
                    return offset, rows
                offset = needed
        except LayoutError as error:
            reason = error
    raise LayoutError(f"ecrl_srff_1: the NMOS rows fit no width up to {canvas.width:.2f} um, where {reason}")


def place_row(canvas, sizes, names, offset) -> Row:
    """Columns of one half's row from its storage gate on the left, at `offset` left of the centre."""
    rule = canvas.rule
    snap_up = canvas.template.snap_up
    width = canvas.width
    centre = width / 2
    _, beside = crossing_pitches(canvas)
    length = gate_length(canvas, "n")
    half = diffusion_half(canvas)
    pad = poly_pad_half(canvas)
    metal = pad_size(canvas) / 2
    strip = rule("Cnt.a") / 2 + rule("M1.c")
    wire_half = rule("M1.a") / 2
    end = rule("Cnt.a") / 2 + rule("M1.c1")
    store, data, passing = sizes[names["store"]], sizes[names["input"]], sizes[names["pass"]]
    tall = contact_height(canvas)
    heights = [largest(tall, store), largest(tall, store, data), largest(tall, data, passing), largest(tall, passing)]

    line = round(centre - offset, 6)
    first = round(line - column_pitch(canvas, "n", heights[0], store), 6)
    vss = round(line + column_pitch(canvas, "n", heights[1], store), 6)
    gate = round(vss + column_pitch(canvas, "n", heights[1], data), 6)

    # input pad Gat.b right of the storage line, its pin on the nearest track
    data_x = snap_up(line + length / 2 + rule("Gat.b") + pad)
    pin_low, pin_high = track_span(canvas, data_x - metal, data_x + metal)
    second = round(largest(gate + column_pitch(canvas, "n", heights[2], data),
                           snap_up(pin_high + rule("M1.b") + strip)), 6)
    pass_gate = round(largest(second + column_pitch(canvas, "n", heights[2], passing),
                              largest(data_x + pad, gate + length / 2) + rule("Gat.b") + length / 2), 6)
    passed = round(pass_gate + column_pitch(canvas, "n", heights[3], passing), 6)
    columns = [first, line, vss, gate, second, pass_gate, passed]

    clock_x = snap_up(largest(pass_gate, second + strip + rule("M1.b") + metal,
                              largest(data_x + pad, gate + length / 2) + rule("Gat.b") + pad))
    riser = snap_up(largest(centre + beside + end + rule("M1.b") + wire_half,
                            clock_x + metal + rule("M1.b") + wire_half))
    contact_x = snap_up(largest(centre + offset, passed + half + rule("Cnt.e") + rule("Cnt.a") / 2,
                                passed + half + rule("Gat.d") + pad))
    # the other half's storage line passes the passed node's Activ by Gat.d and the VCLK pad by Gat.b
    needed = largest(offset, passed + half + rule("Gat.d") + length / 2 - centre,
                     clock_x + pad + rule("Gat.b") + length / 2 - centre)

    pin_first = track_span(canvas, first - strip, first + strip)
    activ_left = min(first - half, line - length / 2 - rule("Act.c"))
    checks = [
        (activ_left >= rule("Act.b") / 2 - 1e-9, f"the NMOS Activ starts at x = {activ_left:.3f}, within Act.b / 2 "
                                                  f"of the side"),
        (pin_first[0] >= rule("M1.b") / 2 - 1e-9, f"the {names['output']} pin starts at x = {pin_first[0]:.3f}, "
                                                   f"within M1.b / 2 of the side"),
        (pin_first[1] + rule("M1.b") <= pin_low + 1e-9, f"the {names['output']} pin comes within M1.b of "
                                                         f"{names['data']}"),
        (contact_x + pad <= width - rule("Gat.b") / 2 + 1e-9, f"the {names['passed']} pad comes within Gat.b / 2 "
                                                                f"of the side"),
        (contact_x + end <= width - rule("M1.b") / 2 + 1e-9, f"the {names['passed']} contact's Metal1 comes within "
                                                              f"M1.b / 2 of the side"),
        (riser + wire_half <= width - rule("M1.b") / 2 + 1e-9, f"the VCLK riser at x = {riser:.3f} comes within "
                                                                f"M1.b / 2 of the side"),
    ]
    for fits, what in checks:
        if not fits:
            raise LayoutError(what)
    return Row(columns, data_x, clock_x, contact_x, riser, snap_up(needed))


def gate_pad(canvas, gate_x, gate_top, x, y, net):
    """A gate line on up to a contacted GatPoly pad at (x, y)."""
    pad = poly_pad_half(canvas)
    length = gate_length(canvas, "n")
    poly_contact(canvas, x, y, net)
    canvas.rect("GatPoly", gate_x - length / 2, gate_top, gate_x + length / 2, y + pad, net)
    canvas.rect("GatPoly", min(gate_x - length / 2, x), y - pad, max(gate_x + length / 2, x), y + pad, net)


def draw_half(canvas, columns, offset, row, sizes, names) -> tuple:
    """One half in lower-half coordinates. Returns the strap from the pass gate's pad to the VCLK riser."""
    rule = canvas.rule
    template = canvas.template
    snap_up = template.snap_up
    centre = columns[2]
    rail = template["rails"]["vdd"][0]
    length = gate_length(canvas, "n")
    pad = poly_pad_half(canvas)
    metal = pad_size(canvas) / 2
    strip = rule("Cnt.a") / 2 + rule("M1.c")
    wire_half = rule("M1.a") / 2
    end = rule("Cnt.a") / 2 + rule("M1.c1")
    output = names["output"]
    first, line, vss, gate, second, pass_gate, passed = row.columns
    other_line = round(centre + offset, 6)
    widths = {device: sizes[names[device]] for device in ("store", "input", "pass")}

    # pad level above the row, and above the passed node's Metal1
    n_bottom, _ = row_limits(canvas, "n")
    top = n_bottom + largest(contact_height(canvas), *widths.values())
    y_passed = n_bottom + contact_height(canvas) / 2
    y_pad = snap_up(largest(top + rule("Cnt.e") + rule("Cnt.a") / 2, top + rule("Gat.d") + pad,
                            y_passed + end + rule("M1.b") + metal))
    vss_top = y_pad - metal - rule("M1.b") - rule("M1.c1")

    row_n = stepped_row(canvas, "n", row.columns, n_bottom, [output, "VSS", output, names["passed"]],
                        [(names["store"], names["stored"], widths["store"]),
                         (names["input"], names["data"], widths["input"]),
                         (names["pass"], "VCLK", widths["pass"])],
                        contact_spans={1: (0, vss_top)}, grow={0: "joined", 1: "down", 2: "joined", 3: "joined"})
    canvas.rect("Metal1", vss - strip, 0, vss + strip, row_n.strips[1][1], "VSS")

    # storage gate on under the VDD rail
    canvas.rect("GatPoly", line - length / 2, n_bottom, line + length / 2, rail, names["stored"])

    # input pad and pin
    gate_pad(canvas, gate, n_bottom + widths["input"] + rule("Gat.c"), row.data, y_pad, names["data"])
    x0, x1 = track_span(canvas, row.data - metal, row.data + metal)
    pin(canvas, "Metal1", x0, y_pad - metal, x1, y_pad + metal, names["data"])

    # pass gate pad, strapped to VCLK by the caller
    gate_pad(canvas, pass_gate, n_bottom + widths["pass"] + rule("Gat.c"), row.clock, y_pad, "VCLK")
    canvas.rect("Metal1", row.clock - metal, y_pad - metal, row.clock + metal, y_pad + metal, "VCLK")

    # the other half's storage line, contacted beside the passed node
    y_contact = row_n.contacts[3][0]
    canvas.rect("GatPoly", other_line - length / 2, y_contact - pad, other_line + length / 2, rail,
                names["passed"])
    if row.contact > other_line + 1e-9:
        canvas.rect("GatPoly", other_line, y_contact - pad, row.contact, y_contact + pad, names["passed"])
    poly_contact(canvas, row.contact, y_contact, names["passed"])
    canvas.rect("Metal1", passed - end, y_contact - end, row.contact + end, y_contact + end, names["passed"])

    # PMOS row with its source contacted for VCLK, and the other PMOS gate contacted above the pads
    row_p, room = pmos_half(canvas, columns, sizes[names["pmos"]], names["pmos"], output, names["cross"],
                            names["tap"], source_contact=True)
    y_cross = snap_up(largest(y_pad + metal + rule("M1.b") + wire_half, y_pad + pad + rule("Gat.b") + pad))
    if y_cross > room + 1e-9:
        raise LayoutError(f"ecrl_srff_1: the gate contact of {names['cross']} needs y = {y_cross:.3f} above the "
                          f"pads (Gat.b, M1.b), and the PMOS row leaves {room:.3f}")
    cross_wire(canvas, columns, row_p, y_cross, columns[3], output, room)

    # output on the first column, joined to both drains by the cross wire
    # The pin takes its track only above the VSS strip, which the widened part would otherwise come too near.
    x0, x1 = track_span(canvas, first - strip, first + strip)
    canvas.rect("Metal1", first - strip, row_n.strips[0][0], first + strip, y_cross + wire_half, output, pin=True)
    pin(canvas, "Metal1", x0, y_pad - metal, x1, y_cross + wire_half, output)
    canvas.rect("Metal1", first, y_cross - wire_half, columns[0], y_cross + wire_half, output)
    canvas.rect("Metal1", second - strip, row_n.strips[2][0], second + strip, y_cross + wire_half, output)
    canvas.rect("Metal1", columns[0] - strip, y_cross - wire_half, columns[0] + strip, row_p.strips[0][1], output)

    # VCLK from the PMOS source over to the riser and down to the pass gate's pad
    # The wire leaves at the top source contact, where the tap's Via1 pad sits, so that the pad, which stands
    # out of the source strip, leaves no Metal1 notch above the wire.
    y_clock = row_p.contacts[1][-1]
    canvas.rect("Metal1", centre - strip, y_clock - wire_half, row.riser + wire_half, y_clock + wire_half, "VCLK")
    canvas.rect("Metal1", row.riser - wire_half, y_pad - wire_half, row.riser + wire_half, y_clock + wire_half,
                "VCLK")
    return row.clock, y_pad - wire_half, row.riser, y_pad + wire_half
