"""Drawing primitives: rails, wells, ties, MOS rows, contacts, vias, wires and pins.

Every size comes from the rule table (by rule name) or the template, and every edge is on the grid.
"""

import math
from dataclasses import dataclass

from .canvas import Canvas, LayoutError

METAL_RULES = {
    "Metal1": {"width": "M1.a", "space": "M1.b", "area": "M1.d"},
    "Metal2": {"width": "M2.a", "space": "M2.b", "area": "M2.d"},
    "Metal3": {"width": "M3.a", "space": "M3.b", "area": "M3.d"},
}

# cut layer: (cut size, cut space, lower metal, lower side, lower endcap, upper metal, upper side, upper endcap)
VIA_RULES = {
    "Via1": ("V1.a", "V1.b", "Metal1", "V1.c", "V1.c1", "Metal2", "M2.c", "M2.c1"),
    "Via2": ("V2.a", "V2.b", "Metal2", "V2.c", "V2.c1", "Metal3", "M3.c", "M3.c1"),
}


def largest(*values: float) -> float:
    if not values:
        raise LayoutError("no values to compare")
    return max(values)


def smallest(*values: float) -> float:
    if not values:
        raise LayoutError("no values to compare")
    return min(values)


def metal_width(canvas: Canvas, layer: str) -> float:
    return canvas.rule(METAL_RULES[layer]["width"])


def metal_space(canvas: Canvas, layer: str) -> float:
    return canvas.rule(METAL_RULES[layer]["space"])


def gate_length(canvas: Canvas, kind: str) -> float:
    return largest(canvas.rule("Gat.a"), canvas.rule("Gat.a1" if kind == "n" else "Gat.a2"))


def contact_to_gate(canvas: Canvas, kind: str) -> float:
    """Centre distance from a diffusion contact column to the next gate."""
    return canvas.template.snap_up(canvas.rule("Cnt.a") / 2 + canvas.rule("Cnt.f") + gate_length(canvas, kind) / 2)


def diffusion_half(canvas: Canvas) -> float:
    """Half width of the Activ around a contact column."""
    return largest(canvas.rule("Cnt.a") / 2 + canvas.rule("Cnt.c"), canvas.rule("Act.a") / 2)


def poly_pad_half(canvas: Canvas) -> float:
    return canvas.rule("Cnt.a") / 2 + canvas.rule("Cnt.d")


def cut_centres(low: float, high: float, size: float, space: float, grid) -> list[float]:
    """Centres of as many cuts as fit between low and high (cut edges included), spread evenly on the grid."""
    if high - low < size - 1e-9:
        return []
    count = int(math.floor((high - low - size) / (size + space) + 1e-9)) + 1
    if count == 1:
        return [grid.snap_down((low + high) / 2)]
    pitch = grid.snap_down((high - low - size) / (count - 1))
    first = grid.snap_down((low + high) / 2 - pitch * (count - 1) / 2)
    return [round(first + pitch * index, 6) for index in range(count)]


def wire(canvas: Canvas, layer: str, x0, y0, x1, y1, net, width=None):
    """Straight wire of the layer's least width (or `width`) from one centre point to another."""
    if width is None:
        width = metal_width(canvas, layer)
    half = width / 2
    if abs(x0 - x1) < 1e-9:
        return canvas.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, net)
    if abs(y0 - y1) < 1e-9:
        return canvas.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, net)
    raise LayoutError(f"{canvas.name}: {layer} wire of {net} is not straight")


def via(canvas: Canvas, cut: str, x, y, net, endcap="y", alone=True) -> dict:
    """One cut with its metal pads, endcap enclosure along `endcap` and side enclosure across.

    A pad that stands alone is lengthened to its layer's least area; one on a wire takes its area from the wire.
    """
    size_rule, _, lower, lower_side, lower_end, upper, upper_side, upper_end = VIA_RULES[cut]
    size = canvas.rule(size_rule)
    half = size / 2
    canvas.rect(cut, x - half, y - half, x + half, y + half, net)
    pads = {}
    for layer, side, end in ((lower, lower_side, lower_end), (upper, upper_side, upper_end)):
        across = canvas.template.snap_up(largest(half + canvas.rule(side), metal_width(canvas, layer) / 2))
        along = half + canvas.rule(end)
        if alone:
            along = largest(along, canvas.rule(METAL_RULES[layer]["area"]) / (4 * across))
        along = canvas.template.snap_up(along)
        if endcap == "y":
            pads[layer] = canvas.rect(layer, x - across, y - along, x + across, y + along, net)
        else:
            pads[layer] = canvas.rect(layer, x - along, y - across, x + along, y + across, net)
    return pads


def via_half_length(canvas: Canvas, cut: str, layer: str) -> float:
    """Half length of a cut's pad on `layer` along its endcap, on a wire."""
    size_rule, _, lower, _, lower_end, upper, _, upper_end = VIA_RULES[cut]
    end = lower_end if layer == lower else upper_end
    return canvas.template.snap_up(canvas.rule(size_rule) / 2 + canvas.rule(end))


def via_half_width(canvas: Canvas, cut: str, layer: str) -> float:
    size_rule, _, lower, lower_side, _, upper, upper_side, _ = VIA_RULES[cut]
    side = lower_side if layer == lower else upper_side
    return canvas.template.snap_up(largest(canvas.rule(size_rule) / 2 + canvas.rule(side), metal_width(canvas, layer) / 2))


def poly_contact(canvas: Canvas, x, y, net):
    """Gate contact: a Cont on a GatPoly pad; the caller's Metal1 covers the Cont."""
    half = canvas.rule("Cnt.a") / 2
    canvas.rect("Cont", x - half, y - half, x + half, y + half, net)
    poly_half = poly_pad_half(canvas)
    return canvas.rect("GatPoly", x - poly_half, y - poly_half, x + poly_half, y + poly_half, net)


@dataclass
class MosRow:
    kind: str
    columns: list          # x of every diffusion column and gate, left to right
    terminals: list        # nets of the diffusion columns
    gates: list            # (device, gate net) of every gate
    activ: tuple           # x0, y0, x1, y1
    length: float
    contacts: dict         # diffusion column index: contact centres in y
    strips: dict           # diffusion column index: (y0, y1) of its Metal1


def row_limits(canvas: Canvas, kind: str) -> tuple[float, float]:
    """Lowest bottom and highest top of a row's Activ in the lower half, from the wells, pSD and ties."""
    template = canvas.template
    rule = canvas.rule
    well = template["well"]["bottom"]
    psd_low, psd_high = template["devices"]["pmos_psd"]
    tie_psd = template["ties"]["psd_half_height"]
    tie_activ = template["rails"]["vdd"][0] - template["ties"]["activ_half_height"]
    if kind == "n":
        # the gate spans the whole Activ height, so pSD.j bounds the Activ as well as the gate
        return (tie_psd + largest(rule("pSD.j"), rule("pSD.d")),
                smallest(well - rule("NW.d"), psd_low - rule("pSD.j")))
    return (largest(well + rule("NW.c"), psd_low + rule("pSD.i"), psd_low + rule("pSD.c")),
            smallest(psd_high - rule("pSD.i"), psd_high - rule("pSD.c"), tie_activ - rule("Act.b")))


def contact_column(canvas: Canvas, x: float, bottom: float, top: float, net: str, owner, span=None,
                   direction="both") -> tuple[list, tuple]:
    """Contacts of one diffusion column between bottom and top (narrowed to `span`), and the Metal1 strip over
    them, lengthened for M1.d in `direction` ("up", "down", "both", or "joined" where the caller's own Metal1
    meets the strip and gives it its area). Returns the contact centres and the strip's y0, y1."""
    rule = canvas.rule
    grid = canvas.template
    contact = rule("Cnt.a")
    if span is not None:
        bottom, top = max(bottom, span[0]), min(top, span[1])
    centres = cut_centres(bottom, top, contact, rule("Cnt.b"), grid)
    if not centres:
        raise LayoutError(f"{canvas.name}: no contact fits on {net} of {owner}")
    for y in centres:
        canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2, net)
    side = contact / 2 + rule("M1.c")
    end = contact / 2 + rule("M1.c1")
    y0, y1 = centres[0] - end, centres[-1] + end
    short = rule("M1.d") / (2 * side) - (y1 - y0)
    if short > 0 and direction != "joined":
        if direction == "up":
            y1 += short
        elif direction == "down":
            y0 -= short
        else:
            y0, y1 = y0 - short / 2, y1 + short / 2
    y0, y1 = grid.snap_down(y0), grid.snap_up(y1)
    if span is not None:
        limit_low = span[0] - rule("M1.c1")
        limit_high = span[1] + rule("M1.c1")
        if y0 < limit_low - 1e-9 or y1 > limit_high + 1e-9:
            raise LayoutError(f"{canvas.name}: Metal1 of {net} grows to {y0:.3f}..{y1:.3f} for M1.d, past its "
                              f"span {limit_low:.3f}..{limit_high:.3f}, which keeps M1.b to the pad beside it")
    canvas.rect("Metal1", x - side, y0, x + side, y1, net)
    return centres, (y0, y1)


def mos_row(canvas: Canvas, kind: str, x_first: float, y_bottom: float, width: float,
            terminals: list, gates: list, contact_spans: dict | None = None, grow: dict | None = None,
            contacted: set | None = None, pitches: list | None = None) -> MosRow:
    """Transistors in a row with shared diffusion: terminal 0, gate 0, terminal 1, gate 1, ...

    Gates run vertically, so `width` is the device width along y, in lower-half coordinates.
    `contact_spans` limits the contacts of a diffusion column (by index) to (low, high), to leave room for a pad
    beside it; a Metal1 strip too small for M1.d is then lengthened in the direction that `grow` gives the column
    ("up", "down", "both", the default, or "joined"), and never more than M1.c1 past its span. Only the columns in
    `contacted` get contacts (default every column). `pitches` gives each column-to-gate distance where it
    must be wider than the least.
    """
    if len(terminals) != len(gates) + 1 or not gates:
        raise LayoutError(f"{canvas.name}: a row needs one more diffusion column than gates")
    grid = canvas.template
    rule = canvas.rule
    low, high = row_limits(canvas, kind)
    if y_bottom < low - 1e-9 or y_bottom + width > high + 1e-9:
        raise LayoutError(f"{canvas.name}: {kind}MOS row of {[device for device, _ in gates]}, {width:.3f} um wide "
                          f"from y = {y_bottom:.3f}, leaves {low:.3f} to {high:.3f} (NW.c, NW.d, pSD.c, pSD.i, pSD.j)")
    length = gate_length(canvas, kind)
    least = contact_to_gate(canvas, kind)
    steps = pitches or [least] * (2 * len(gates))
    if len(steps) != 2 * len(gates):
        raise LayoutError(f"{canvas.name}: row pitches {steps} do not fit the row")
    for index in range(len(terminals)):
        sides = steps[max(0, 2 * index - 1):2 * index + 1]
        if contacted is None or index in contacted or index in (0, len(terminals) - 1):
            if min(sides) < least - 1e-9:
                raise LayoutError(f"{canvas.name}: row pitches {steps} are below {least} beside a contacted column")
        elif sum(sides) < length + rule("Gat.b") - 1e-9:
            # an uncontacted column between two gates of a series stack
            raise LayoutError(f"{canvas.name}: gates {sum(sides):.3f} apart about {terminals[index]}, "
                              f"below Gat.b")
    columns = [x_first]
    for step in steps:
        columns.append(round(columns[-1] + step, 6))

    half = diffusion_half(canvas)
    activ_x0 = min(columns[0] - half, columns[1] - length / 2 - rule("Act.c"))
    activ_x1 = max(columns[-1] + half, columns[-2] + length / 2 + rule("Act.c"))
    activ = (grid.snap_down(activ_x0), y_bottom, grid.snap_up(activ_x1), round(y_bottom + width, 6))
    canvas.rect("Activ", *activ)
    if (activ[2] - activ[0]) * width < rule("Act.d") - 1e-9:
        raise LayoutError(f"{canvas.name}: Activ of {gates} is below Act.d")

    # diffusion contacts and their Metal1
    spans = contact_spans or {}
    growth = grow or {}
    enclosure = rule("Cnt.c")
    contacts, strips = {}, {}
    for index, net in enumerate(terminals):
        if contacted is not None and index not in contacted:
            continue
        contacts[index], strips[index] = contact_column(canvas, columns[2 * index], y_bottom + enclosure,
                                                        y_bottom + width - enclosure, net, gates,
                                                        spans.get(index), growth.get(index, "both"))

    # gates with their end caps
    cap = rule("Gat.c")
    for index, (device, net) in enumerate(gates):
        x = columns[2 * index + 1]
        canvas.rect("GatPoly", x - length / 2, y_bottom - cap, x + length / 2, y_bottom + width + cap, net)
    return MosRow(kind, columns, list(terminals), list(gates), activ, length, contacts, strips)


def contact_height(canvas: Canvas) -> float:
    """Least Activ height that holds a diffusion contact."""
    return canvas.rule("Cnt.a") + 2 * canvas.rule("Cnt.c")


def column_pitch(canvas: Canvas, kind: str, column_height: float, channel: float) -> float:
    """Centre distance from a diffusion column to a gate beside it, so that gates either side of the column keep
    Gat.b. Where the column's Activ stands taller than the gate's channel, the step in the Activ keeps Gat.d from
    the gate, as in the kit's PCell of a narrow device."""
    rule = canvas.rule
    snap_up = canvas.template.snap_up
    length = gate_length(canvas, kind)
    least = largest(contact_to_gate(canvas, kind), snap_up((length + rule("Gat.b")) / 2))
    if column_height <= channel + 1e-9:
        return least
    half = diffusion_half(canvas)
    return largest(least, snap_up(half + rule("Gat.d") + length / 2), snap_up(half + rule("Act.b") / 2))


def stepped_row(canvas: Canvas, kind: str, columns: list, y_bottom: float, terminals: list, gates: list,
                contact_spans: dict | None = None, grow: dict | None = None) -> MosRow:
    """Transistors of different widths in a row with shared diffusion: terminal 0, gate 0, terminal 1, ...

    `columns` holds the x of every diffusion column and gate, and `gates` the (device, gate net, width) of each
    gate. Every channel starts at y_bottom. A diffusion column is as tall as its widest neighbour and at least
    as tall as a contact needs, so a device narrower than that gets a contact pad on either side. Every column
    is contacted, and `contact_spans` and `grow` act as in mos_row.
    """
    if len(terminals) != len(gates) + 1 or len(columns) != len(terminals) + len(gates):
        raise LayoutError(f"{canvas.name}: a row needs one more diffusion column than gates")
    rule = canvas.rule
    grid = canvas.template
    length = gate_length(canvas, kind)
    half = diffusion_half(canvas)
    channels = [width for _, _, width in gates]
    heights = [largest(contact_height(canvas), *channels[max(0, index - 1):index + 1])
               for index in range(len(terminals))]
    low, high = row_limits(canvas, kind)
    top = round(y_bottom + max(heights), 6)
    if y_bottom < low - 1e-9 or top > high + 1e-9:
        raise LayoutError(f"{canvas.name}: {kind}MOS row of {[device for device, _, _ in gates]} reaches "
                          f"{y_bottom:.3f} to {top:.3f}, outside {low:.3f} to {high:.3f} (NW.c, NW.d, pSD.c, pSD.i, "
                          f"pSD.j)")
    for index, (device, _, width) in enumerate(gates):
        for side in (index, index + 1):
            least = column_pitch(canvas, kind, heights[side], width)
            if abs(columns[2 * index + 1] - columns[2 * side]) < least - 1e-9:
                raise LayoutError(f"{canvas.name}: {device} is {abs(columns[2 * index + 1] - columns[2 * side]):.3f}"
                                  f" from {terminals[side]}, below {least:.3f} (Cnt.f, Gat.b, Gat.d)")

    # channels, then a pad about every column, the end ones carried Act.c past their gates
    for index, (_, _, width) in enumerate(gates):
        canvas.rect("Activ", columns[2 * index], y_bottom, columns[2 * index + 2], round(y_bottom + width, 6))
    last = len(terminals) - 1
    for index, height in enumerate(heights):
        x = columns[2 * index]
        x0, x1 = x - half, x + half
        if index == 0:
            x0 = min(x0, columns[1] - length / 2 - rule("Act.c"))
        if index == last:
            x1 = max(x1, columns[-2] + length / 2 + rule("Act.c"))
        canvas.rect("Activ", grid.snap_down(x0), y_bottom, grid.snap_up(x1), round(y_bottom + height, 6))

    spans = contact_spans or {}
    growth = grow or {}
    enclosure = rule("Cnt.c")
    contacts, strips = {}, {}
    for index, net in enumerate(terminals):
        contacts[index], strips[index] = contact_column(canvas, columns[2 * index], y_bottom + enclosure,
                                                        y_bottom + heights[index] - enclosure, net, gates,
                                                        spans.get(index), growth.get(index, "both"))

    cap = rule("Gat.c")
    for index, (_, net, width) in enumerate(gates):
        x = columns[2 * index + 1]
        canvas.rect("GatPoly", x - length / 2, y_bottom - cap, x + length / 2, y_bottom + width + cap, net)
    activ = (grid.snap_down(min(columns[0] - half, columns[1] - length / 2 - rule("Act.c"))), y_bottom,
             grid.snap_up(max(columns[-1] + half, columns[-2] + length / 2 + rule("Act.c"))), top)
    return MosRow(kind, list(columns), list(terminals), [(device, net) for device, net, _ in gates], activ, length,
                  contacts, strips)


def crossing_pitches(canvas: Canvas) -> tuple[float, float]:
    """The contact-to-gate pitch, and the gate-to-source pitch at which the other half's gate passes
    the shared source diffusion by Gat.d, and the two gates either side of the source keep Gat.b."""
    rule = canvas.rule
    length = gate_length(canvas, "p")
    pitch = largest(contact_to_gate(canvas, "n"), contact_to_gate(canvas, "p"))
    beside = largest(pitch, canvas.template.snap_up(length / 2 + rule("Gat.d") + diffusion_half(canvas)),
                     canvas.template.snap_up((length + rule("Gat.b")) / 2))
    return pitch, beside


def centre_columns(canvas: Canvas, centre_least: float) -> tuple:
    """Sets the width to the fewest sites that leave centre_least either side of the centre, and
    returns the PMOS columns: drain, own gate, shared source on the centre, the other half's gate."""
    pitch, beside = crossing_pitches(canvas)
    site = canvas.template.site_width
    canvas.width = round(math.ceil(round(2 * centre_least / site, 6)) * site, 6)
    centre = round(canvas.width / 2, 6)
    return (round(centre - beside - pitch, 6), round(centre - beside, 6), centre, round(centre + beside, 6))


def crossing_frame(canvas: Canvas, columns: tuple, lines: tuple = ()):
    """The frame, with the well tie cut where both PMOS gates and the source diffusion pass under VDD, and
    where the further GatPoly `lines` (x of their centres) do."""
    rule = canvas.rule
    template = canvas.template
    half = diffusion_half(canvas)
    centre = columns[2]
    bridge_psd = half + rule("pSD.c")
    edges = [min(x, canvas.width - x) - gate_length(canvas, "n") / 2 - rule("Gat.d") for x in lines]
    gap_low = smallest(columns[1] - gate_length(canvas, "p") / 2 - rule("Gat.d"), centre - half - rule("Act.b"),
                       centre - bridge_psd - rule("pSD.d1"), *edges)
    frame(canvas, tie_gaps=[(template.snap_down(gap_low), template.snap_up(canvas.width - gap_low))])


def pmos_half(canvas: Canvas, columns: tuple, width: float, device: str, output: str, cross: str,
              tap: bool, clock: str = "VCLK", phase: int = 1, source_contact: bool = False,
              tap_pad: bool = False) -> tuple:
    """The PMOS row of a half against the pSD edge under VDD, its gate on under the rail, the source
    diffusion on to the rail centre, and where `tap` the tap of power clock `clock` to the Metal3 track of
    `phase`. `source_contact` contacts the source without a tap. Returns the row and the highest centre that
    the cross wire below it may take.

    `tap_pad` gives the tap's Via1 a Metal1 pad of its own, lengthened for M1.d about the via, in place of
    the source strip lengthened downward, so that the cross wire may pass higher under the row."""
    rule = canvas.rule
    template = canvas.template
    drain, gate, source, _ = columns
    rail = template["rails"]["vdd"][0]
    pitch = round(gate - drain, 6)
    beside = round(source - gate, 6)
    _, p_top = row_limits(canvas, "p")
    p_bottom = round(p_top - width, 6)
    row = mos_row(canvas, "p", drain, p_bottom, width, [output, clock], [(device, cross)],
                  pitches=[pitch, beside], contacted={0, 1} if tap or source_contact else {0},
                  grow={0: "down", 1: "joined" if tap and tap_pad else "down"})
    canvas.rect("GatPoly", gate - row.length / 2, p_top, gate + row.length / 2, rail, cross)

    half = diffusion_half(canvas)
    canvas.rect("Activ", source - half, p_top, source + half, rail, clock)
    psd_high = template["devices"]["pmos_psd"][1]
    bridge_psd = half + rule("pSD.c")
    canvas.rect("pSD", source - bridge_psd, psd_high, source + bridge_psd, rail)

    # highest centre of the cross wire, under the PMOS row and its power-clock tap
    contact = rule("Cnt.a")
    wire_half = rule("M1.a") / 2
    clock_bottom = p_bottom
    if tap or source_contact:
        clock_bottom = row.strips[1][0]
    if tap:
        y_via = row.contacts[1][-1]
        clock_bottom = min(clock_bottom, y_via - via_half_length(canvas, "Via1", "Metal1"))
        if tap_pad:
            across = via_half_width(canvas, "Via1", "Metal1")
            along = template.snap_up(rule("M1.d") / (4 * across))
            canvas.rect("Metal1", source - across, y_via - along, source + across, y_via + along, clock)
            clock_bottom = min(clock_bottom, y_via - along)
        clock_tap(canvas, source, y_via, phase, clock)
    room = smallest(p_bottom - rule("Gat.d") - poly_pad_half(canvas), p_bottom - rule("Cnt.e") - contact / 2,
                    clock_bottom - rule("M1.b") - wire_half)
    return row, room


def cross_wire(canvas: Canvas, columns: tuple, row_p: MosRow, y_cross: float, x_contact: float, output: str,
               room: float):
    """The other half's gate, contacted at y_cross (jogged to x_contact), and the output wire to it."""
    rule = canvas.rule
    drain, _, _, other = columns
    if y_cross > room + 1e-9:
        raise LayoutError(f"{canvas.name}: no room under the PMOS row for the gate contact of {output} "
                          f"(needs y = {y_cross:.3f}, has {room:.3f})")
    rail = canvas.template["rails"]["vdd"][0]
    pad = poly_pad_half(canvas)
    strip = rule("Cnt.a") / 2 + rule("M1.c")
    wire_half = rule("M1.a") / 2
    poly_contact(canvas, x_contact, y_cross, output)
    if x_contact > other + 1e-9:
        # the jog leaves the gate line at its centre, so that no corner of the line nears the pad beside it
        canvas.rect("GatPoly", other - row_p.length / 2, y_cross - row_p.length / 2, other + row_p.length / 2,
                    rail, output)
        canvas.rect("GatPoly", other, y_cross - pad, x_contact, y_cross + pad, output)
    else:
        canvas.rect("GatPoly", other - row_p.length / 2, y_cross, other + row_p.length / 2, rail, output)
    canvas.rect("Metal1", drain - strip, y_cross - wire_half, x_contact + rule("Cnt.a") / 2 + rule("M1.c1"),
                y_cross + wire_half, output)


def frame(canvas: Canvas, tie_gaps: list | None = None):
    """Rails, ties, the NWell band and the PMOS pSD of both halves.

    `tie_gaps` are x intervals where the well tie under VDD is cut, so that GatPoly or Activ can pass under the rail.
    """
    template = canvas.template
    width = canvas.width
    rails = template["rails"]
    ties = template["ties"]
    half_rail = rails["width"] / 2
    contact = canvas.rule("Cnt.a")
    enclosure = canvas.rule("Cnt.c")

    for y in rails["vss"]:
        canvas.rect("Metal1", 0, y - half_rail, width, y + half_rail, "VSS", pin=True)
        canvas.label("Metal1", "VSS", width / 2, y)
    for y in rails["vdd"]:
        canvas.rect("Metal1", 0, y - half_rail, width, y + half_rail, "VDD", pin=True)
        canvas.label("Metal1", "VDD", width / 2, y)

    # substrate ties under VSS, well tie under VDD
    tie_x = []
    x = ties["contact_offset"]
    while x + contact / 2 <= width:
        tie_x.append(round(x, 6))
        x += ties["contact_pitch"]
    gaps = sorted(tie_gaps or [])
    for y, net in [(y, "VSS") for y in rails["vss"]] + [(y, "VDD") for y in rails["vdd"]]:
        pieces = [(0.0, width)]
        if net == "VDD":
            pieces = []
            start = 0.0
            for gap_low, gap_high in gaps:
                if gap_low > start:
                    pieces.append((start, gap_low))
                start = gap_high
            if start < width:
                pieces.append((start, width))
        for low, high in pieces:
            inner = 0 < low and high < width
            if inner and high - low < canvas.rule("Act.a") - 1e-9:
                raise LayoutError(f"{canvas.name}: well tie piece {low:.3f}..{high:.3f} is below Act.a")
            canvas.rect("Activ", low, y - ties["activ_half_height"], high, y + ties["activ_half_height"], net)
            for x in tie_x:
                # a contact keeps Cnt.c inside its piece, except across a cell side, where the neighbour goes on
                inside_low = low == 0 or x - contact / 2 >= low + enclosure - 1e-9
                inside_high = high == width or x + contact / 2 <= high - enclosure + 1e-9
                if low <= x - contact / 2 and x + contact / 2 <= high and inside_low and inside_high:
                    canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2, net)
        if net == "VSS":
            canvas.rect("pSD", -ties["psd_overhang"], y - ties["psd_half_height"],
                        width + ties["psd_overhang"], y + ties["psd_half_height"])

    well = template["well"]
    canvas.rect("NWell", -well["overhang"], well["bottom"], width + well["overhang"], well["top"], "VDD")
    low, high = template["devices"]["pmos_psd"]
    canvas.rect("pSD", -ties["psd_overhang"], low, width + ties["psd_overhang"], high)
    with canvas.mirror():
        canvas.rect("pSD", -ties["psd_overhang"], low, width + ties["psd_overhang"], high)


def check_inside(canvas: Canvas):
    """Every drawn device shape keeps half the neighbour's space from the cell sides."""
    rule = canvas.rule
    for layer, space in (("Activ", rule("Act.b")), ("GatPoly", rule("Gat.b")), ("Metal1", rule("M1.b"))):
        for shape in canvas.on(layer):
            # rails and ties run on into the neighbours
            if shape.net in ("VSS", "VDD"):
                continue
            if shape.x0 < space / 2 - 1e-9 or shape.x1 > canvas.width - space / 2 + 1e-9:
                raise LayoutError(f"{canvas.name}: {layer} of {shape.net} at x = {shape.x0:.3f}..{shape.x1:.3f}"
                                  f" is within {space / 2:.3f} of a cell side")


def pin(canvas: Canvas, shape_layer: str, x0, y0, x1, y1, net, label_at=None):
    """A pin shape on metal with its label, in the cell's top level."""
    shape = canvas.rect(shape_layer, x0, y0, x1, y1, net, pin=True)
    if label_at is None:
        label_at = ((x0 + x1) / 2, (y0 + y1) / 2)
    canvas.label(shape_layer, net, *label_at)
    return shape


def signal_tracks(canvas: Canvas) -> list[float]:
    """x of every vertical routing track strictly inside the cell."""
    pins = canvas.template["pins"]
    tracks, x = [], pins["signal_offset"]
    while x < canvas.width - 1e-9:
        if x > 1e-9:
            tracks.append(round(x, 6))
        x += pins["signal_pitch"]
    return tracks


def nearest_track(canvas: Canvas, x: float) -> float:
    tracks = signal_tracks(canvas)
    if not tracks:
        raise LayoutError(f"{canvas.name}: no signal track inside the cell")
    return min(tracks, key=lambda track: (abs(track - x), track))


def track_after(canvas: Canvas, x: float) -> float:
    """The first signal track right of x."""
    later = [track for track in signal_tracks(canvas) if track > x + 1e-9]
    if not later:
        raise LayoutError(f"{canvas.name}: no signal track right of x = {x:.3f}")
    return later[0]


def track_span(canvas: Canvas, x0: float, x1: float) -> tuple[float, float]:
    """x0..x1 widened to hold a Via1 landing on the nearest signal track."""
    track = nearest_track(canvas, (x0 + x1) / 2)
    half = via_half_width(canvas, "Via1", "Metal1")
    return min(x0, track - half), max(x1, track + half)


def clock_pin(canvas: Canvas, phase: int, net: str):
    """A power-clock pin across the cell on its Metal3 track, short of both sides by half the Metal3 space."""
    y = canvas.template.clock_track_y(phase)
    if canvas.mirrored_y:
        y = canvas.height - y
    inset = canvas.template.snap_up(metal_space(canvas, "Metal3") / 2)
    half = metal_width(canvas, "Metal3") / 2
    return pin(canvas, "Metal3", inset, y - half, canvas.width - inset, y + half, net)


def clock_tap(canvas: Canvas, x: float, y_metal1: float, phase: int, net: str):
    """Via1 at (x, y_metal1) on a Metal1 strip, Via2 on the power-clock track, and the Metal2 between them.

    The Metal2 is lengthened for M2.d away from the nearest rail, and the canvas refuses it in a rail band.
    """
    y_track = canvas.template.clock_track_y(phase)
    if canvas.mirrored_y:
        y_track = canvas.height - y_track
    grid = canvas.template
    half = via_half_width(canvas, "Via1", "Metal2")
    via(canvas, "Via1", x, y_metal1, net, alone=False)
    via(canvas, "Via2", x, y_track, net, endcap="x", alone=False)
    low = min(y_metal1, y_track) - largest(via_half_length(canvas, "Via1", "Metal2"),
                                           via_half_length(canvas, "Via2", "Metal2"))
    high = max(y_metal1, y_track) + largest(via_half_length(canvas, "Via1", "Metal2"),
                                            via_half_length(canvas, "Via2", "Metal2"))
    short = canvas.rule("M2.d") / (2 * half) - (high - low)
    if short > 0:
        rails = canvas.template["rails"]
        centres = rails["vss"] + rails["vdd"]
        nearest = min(centres, key=lambda centre: abs(centre - (low + high) / 2))
        if nearest > (low + high) / 2:
            low -= short
        else:
            high += short
    canvas.rect("Metal2", x - half, grid.snap_down(low), x + half, grid.snap_up(high), net)
