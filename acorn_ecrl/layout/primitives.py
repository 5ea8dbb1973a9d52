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


def metal_width(canvas: Canvas, layer: str) -> float:
    return canvas.rule(METAL_RULES[layer]["width"])


def metal_space(canvas: Canvas, layer: str) -> float:
    return canvas.rule(METAL_RULES[layer]["space"])


def gate_length(canvas: Canvas, kind: str) -> float:
    return largest(canvas.rule("Gat.a"), canvas.rule("Gat.a1" if kind == "n" else "Gat.a2"))


def contact_to_gate(canvas: Canvas, kind: str) -> float:
    """Centre distance from a diffusion contact column to the next gate."""
    return canvas.template.snap_up(canvas.rule("Cnt.a") / 2 + canvas.rule("Cnt.f") + gate_length(canvas, kind) / 2)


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


def poly_contact(canvas: Canvas, x, y, net, pad_width=None) -> dict:
    """Gate contact: a Cont on a GatPoly pad, with a Metal1 pad wide enough for a Via1 and long enough for M1.d."""
    size = canvas.rule("Cnt.a")
    half = size / 2
    canvas.rect("Cont", x - half, y - half, x + half, y + half, net)
    poly_half = half + canvas.rule("Cnt.d")
    poly = canvas.rect("GatPoly", x - poly_half, y - poly_half, x + poly_half, y + poly_half, net)
    across = canvas.template.snap_up(largest(half + canvas.rule("M1.c"), canvas.rule("V1.a") / 2 + canvas.rule("V1.c")))
    if pad_width is not None:
        across = largest(across, pad_width / 2)
    along = largest(half + canvas.rule("M1.c1"), canvas.rule("V1.a") / 2 + canvas.rule("V1.c1"))
    along = canvas.template.snap_up(largest(along, canvas.rule("M1.d") / (4 * across)))
    metal = canvas.rect("Metal1", x - across, y - along, x + across, y + along, net)
    return {"GatPoly": poly, "Metal1": metal}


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

    def diffusion_x(self, index) -> float:
        return self.columns[2 * index]

    def gate_x(self, index) -> float:
        return self.columns[2 * index + 1]


def mos_row(canvas: Canvas, kind: str, x_first: float, y_bottom: float, width: float,
            terminals: list, gates: list, contact_spans: dict | None = None, grow: str = "both") -> MosRow:
    """Transistors in a row with shared diffusion: terminal 0, gate 0, terminal 1, gate 1, ...

    Gates run vertically, so `width` is the device width along y. `contact_spans` limits the contacts of a
    diffusion column (by index) to (low, high), to leave room for a pad beside it. A Metal1 strip too small
    for M1.d is lengthened `up`, `down` or on `both` ends. Coordinates are those of the half being drawn.
    """
    if len(terminals) != len(gates) + 1 or not gates:
        raise LayoutError(f"{canvas.name}: a row needs one more diffusion column than gates")
    grid = canvas.template
    length = gate_length(canvas, kind)
    pitch = contact_to_gate(canvas, kind)
    columns = [round(x_first + pitch * index, 6) for index in range(2 * len(gates) + 1)]

    contact = canvas.rule("Cnt.a")
    activ_x0 = min(columns[0] - contact / 2 - canvas.rule("Cnt.c"), columns[1] - length / 2 - canvas.rule("Act.c"))
    activ_x1 = max(columns[-1] + contact / 2 + canvas.rule("Cnt.c"), columns[-2] + length / 2 + canvas.rule("Act.c"))
    activ = (grid.snap_down(activ_x0), y_bottom, grid.snap_up(activ_x1), round(y_bottom + width, 6))
    canvas.rect("Activ", *activ)
    if (activ[2] - activ[0]) * width < canvas.rule("Act.d") - 1e-9:
        raise LayoutError(f"{canvas.name}: Activ of {gates} is below Act.d")

    # diffusion contacts and their Metal1
    spans = contact_spans or {}
    enclosure = canvas.rule("Cnt.c")
    contacts, strips = {}, {}
    for index, net in enumerate(terminals):
        low, high = y_bottom + enclosure, y_bottom + width - enclosure
        if index in spans:
            low, high = max(low, spans[index][0]), min(high, spans[index][1])
        centres = cut_centres(low, high, contact, canvas.rule("Cnt.b"), grid)
        if not centres:
            raise LayoutError(f"{canvas.name}: no contact fits on {net} of {gates}")
        x = columns[2 * index]
        for y in centres:
            canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2, net)
        side = contact / 2 + canvas.rule("M1.c")
        end = contact / 2 + canvas.rule("M1.c1")
        y0, y1 = centres[0] - end, centres[-1] + end
        short = canvas.rule("M1.d") / (2 * side) - (y1 - y0)
        if short > 0:
            if grow == "up":
                y1 += short
            elif grow == "down":
                y0 -= short
            else:
                y0, y1 = y0 - short / 2, y1 + short / 2
        y0, y1 = grid.snap_down(y0), grid.snap_up(y1)
        canvas.rect("Metal1", x - side, y0, x + side, y1, net)
        contacts[index] = centres
        strips[index] = (y0, y1)

    # gates with their end caps
    cap = canvas.rule("Gat.c")
    for index, (device, net) in enumerate(gates):
        x = columns[2 * index + 1]
        canvas.rect("GatPoly", x - length / 2, y_bottom - cap, x + length / 2, y_bottom + width + cap, net)
    return MosRow(kind, columns, list(terminals), list(gates), activ, length, contacts, strips)


def gate_strap(canvas: Canvas, row: MosRow, index: int, pad_x: float, pad_y: float, net: str,
               pad_width=None) -> dict:
    """Joins gate `index` to a contact pad at (pad_x, pad_y) beyond the row's Activ, with an L of GatPoly."""
    x = row.gate_x(index)
    half = row.length / 2
    pad = poly_contact(canvas, pad_x, pad_y, net, pad_width=pad_width)
    top = row.activ[3]
    bottom = row.activ[1]
    poly_half = canvas.rule("Cnt.a") / 2 + canvas.rule("Cnt.d")
    poly_y0, poly_y1 = pad_y - poly_half, pad_y + poly_half
    if pad_y > top:
        canvas.rect("GatPoly", x - half, top, x + half, poly_y1, net)
    elif pad_y < bottom:
        canvas.rect("GatPoly", x - half, poly_y0, x + half, bottom, net)
    else:
        raise LayoutError(f"{canvas.name}: the pad of {net} lies beside its Activ")
    canvas.rect("GatPoly", min(x - half, pad_x), poly_y0, max(x + half, pad_x), poly_y1, net)
    return pad


def frame(canvas: Canvas):
    """Rails, ties, the NWell band and the PMOS pSD of both halves."""
    template = canvas.template
    width = canvas.width
    rails = template["rails"]
    ties = template["ties"]
    half_rail = rails["width"] / 2
    contact = canvas.rule("Cnt.a")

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
    for y, net in [(y, "VSS") for y in rails["vss"]] + [(y, "VDD") for y in rails["vdd"]]:
        canvas.rect("Activ", 0, y - ties["activ_half_height"], width, y + ties["activ_half_height"])
        if net == "VSS":
            canvas.rect("pSD", -ties["psd_overhang"], y - ties["psd_half_height"],
                        width + ties["psd_overhang"], y + ties["psd_half_height"])
        for x in tie_x:
            canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2, net)

    well = template["well"]
    canvas.rect("NWell", -well["overhang"], well["bottom"], width + well["overhang"], well["top"], "VDD")
    low, high = template["devices"]["pmos_psd"]
    canvas.rect("pSD", -ties["psd_overhang"], low, width + ties["psd_overhang"], high)
    with canvas.mirror():
        canvas.rect("pSD", -ties["psd_overhang"], low, width + ties["psd_overhang"], high)


def pin(canvas: Canvas, shape_layer: str, x0, y0, x1, y1, net, label_at=None):
    """A pin shape on metal with its label, in the cell's top level."""
    shape = canvas.rect(shape_layer, x0, y0, x1, y1, net, pin=True)
    if label_at is None:
        label_at = ((x0 + x1) / 2, (y0 + y1) / 2)
    canvas.label(shape_layer, net, *label_at)
    return shape


def clock_pin(canvas: Canvas, phase: int, net: str):
    """A power-clock pin across the cell on its Metal3 track, short of both sides by half the Metal3 space."""
    y = canvas.template.clock_track_y(phase)
    inset = canvas.template.snap_up(metal_space(canvas, "Metal3") / 2)
    half = metal_width(canvas, "Metal3") / 2
    return pin(canvas, "Metal3", inset, y - half, canvas.width - inset, y + half, net)
