"""ecrl_jkff_1 layout: the basic cell at the left, P1 and the Q_N tree below VDD and P2 and the Q tree above, then the
VCLK2, VCLK3 and VCLK4 buffers on ecrl_buf_1's PMOS columns, every other one turned so that its tap is in its clock's
half. Q3 and Q3_N run back in GatPoly between the buffers' pads and cross wires, and cross VDD as the trees' gates.
"""

import math
from dataclasses import dataclass

from acorn_ecrl.layout.canvas import Canvas, LayoutError
from acorn_ecrl.layout.primitives import (check_inside, clock_pin, cross_wire, crossing_pitches, diffusion_half,
                                          frame, gate_length, largest, mos_row, pin, pmos_half,
                                          poly_contact, poly_pad_half, row_limits, signal_tracks, track_span,
                                          via_half_length, via_half_width, wire)

# device widths in um, P1 wider than P2 in each stage so that a stage whose inputs are both low settles with its
# true output at 0
WIDTHS = {"P1": 0.50, "P2": 0.40, "N1": 0.75, "N2": 0.75, "N3": 0.75, "N4": 0.75, "N5": 0.75, "N6": 0.75,
          "N7": 0.75, "N8": 0.75,
          "Q1P1": 0.50, "Q1P2": 0.40, "Q1N1": 0.90, "Q1N2": 0.90,
          "Q2P1": 0.50, "Q2P2": 0.40, "Q2N1": 0.90, "Q2N2": 0.90,
          "Q3P1": 0.50, "Q3P2": 0.40, "Q3N1": 0.90, "Q3N2": 0.90}

# widths that the generator draws
RANGES = {"P1": (0.35, 0.50), "P2": (0.30, 0.45),
          **{f"N{index}": (0.30, 0.90) for index in range(1, 5)},
          **{f"N{index}": (0.60, 0.80) for index in range(5, 9)},
          **{f"Q{stage}{device}": limits for stage in (1, 2, 3)
             for device, limits in (("P1", (0.35, 0.60)), ("P2", (0.30, 0.55)), ("N1", (0.30, 0.90)),
                                    ("N2", (0.30, 0.90)))}}

# buffers from left to right, with device prefix, clock, phase, inputs and outputs as (true, false)
BUFFERS = (("Q1", "VCLK2", 2, ("Q", "Q_N"), ("Q1", "Q1_N")),
           ("Q2", "VCLK3", 3, ("Q1", "Q1_N"), ("Q2", "Q2_N")),
           ("Q3", "VCLK4", 4, ("Q2", "Q2_N"), ("Q3", "Q3_N")))


@dataclass
class Plan:
    """x of the stages and y of the levels that the stages share, in lower-half coordinates."""
    basic: float            # centre of P1 and P2
    lines: tuple            # the Q3 and Q3_N gate lines across VDD
    buffers: list           # centre of each buffer
    data: float = 0.0       # input pads and the wires that feed them
    route: float = 0.0      # Q3 and Q3_N across the buffers
    contact: float = 0.0    # their contacts at the last buffer
    cross: float = 0.0      # cross wires of the buffers


def draw(rules, template, widths=None) -> Canvas:
    sizes = dict(WIDTHS, **(widths or {}))
    check_widths(sizes)
    canvas = Canvas("ecrl_jkff_1", 0.0, rules, template)
    stages = [halves(template, *buffer) for buffer in BUFFERS]
    check_chain(stages)

    plan = floorplan(canvas)
    gaps = tie_gaps(canvas, plan)
    frame(canvas, tie_gaps=gaps)
    fill_psd_holes(canvas, plan, gaps)

    # trees first, since the shared levels clear their contacts
    lower_tree = tree_row(canvas, plan, sizes, upper=False)
    with canvas.mirror():
        upper_tree = tree_row(canvas, plan, sizes, upper=True)
    levels(canvas, plan, sizes, lower_tree, upper_tree)

    # basic cell
    hop = draw_basic_lower(canvas, plan, sizes, lower_tree)
    draw_basic_upper(canvas, plan, sizes, upper_tree)

    # buffers
    for index, (centre, (lower, upper)) in enumerate(zip(plan.buffers, stages)):
        following = plan.buffers[index + 1] if index + 1 < len(plan.buffers) else None
        ends = (draw_buffer_lower(canvas, plan, sizes, centre, following, lower),
                draw_buffer_upper(canvas, plan, sizes, centre, following, upper))
    draw_feedback(canvas, plan, sizes, hop, ends)

    for phase, clock in enumerate(("VCLK1", "VCLK2", "VCLK3", "VCLK4"), start=1):
        clock_pin(canvas, phase, clock)
    check_inside(canvas)
    return canvas


def check_widths(sizes) -> None:
    for prefix in ("", "Q1", "Q2", "Q3"):
        if sizes[prefix + "P1"] <= sizes[prefix + "P2"]:
            raise LayoutError(f"ecrl_jkff_1: {prefix}P1 must be wider than {prefix}P2, so that the stage powers up "
                              f"with its true output at 0")
    for device, (low, high) in RANGES.items():
        if not low - 1e-9 <= sizes[device] <= high + 1e-9:
            raise LayoutError(f"ecrl_jkff_1: {device} of {sizes[device]:.3f} um is outside {low:.2f} to "
                              f"{high:.2f} um")
    for devices in (("N1", "N2", "N3", "N4"), ("N5", "N6", "N7", "N8")):
        if len({round(sizes[device], 6) for device in devices}) > 1:
            raise LayoutError(f"ecrl_jkff_1: {', '.join(devices)} are drawn as one row of one width")


def halves(template, prefix, clock, phase, inputs, outputs) -> tuple:
    """The nets and devices of a buffer's lower and upper half. The tapped half, with P1 and N1 on the true
    input, goes where the clock's track is."""
    tapped = {"pmos": prefix + "P1", "nmos": prefix + "N1", "data": inputs[0], "output": outputs[1],
              "cross": outputs[0], "tap": True, "clock": clock, "phase": phase}
    other = {"pmos": prefix + "P2", "nmos": prefix + "N2", "data": inputs[1], "output": outputs[0],
             "cross": outputs[1], "tap": False, "clock": clock, "phase": phase}
    if template.clock_track_y(phase) < template.height / 2:
        return tapped, other
    return other, tapped


def check_chain(stages) -> None:
    """Each half's output is the next stage's input in the same half, and the last buffer gives Q3 below VDD and
    Q3_N above it."""
    lower = ["Q_N"] + [names["output"] for names, _ in stages]
    upper = ["Q"] + [names["output"] for _, names in stages]
    inputs_lower = [names["data"] for names, _ in stages] + ["Q3"]
    inputs_upper = [names["data"] for _, names in stages] + ["Q3_N"]
    if lower != inputs_lower or upper != inputs_upper:
        raise LayoutError("ecrl_jkff_1: the clock tracks put a buffer's tap in the half that does not continue the "
                          "chain")


def measures(canvas) -> dict:
    rule = canvas.rule
    pitch, beside = crossing_pitches(canvas)
    return {"length": gate_length(canvas, "n"), "pitch": pitch, "beside": beside, "half": diffusion_half(canvas),
            "pad": poly_pad_half(canvas), "metal": pad_size(canvas) / 2, "strip": rule("Cnt.a") / 2 + rule("M1.c"),
            "wire": rule("M1.a") / 2, "end": rule("Cnt.a") / 2 + rule("M1.c1"),
            "series": canvas.template.snap_up(gate_length(canvas, "n") + rule("Gat.b"))}


def pad_size(canvas) -> float:
    rule = canvas.rule
    return canvas.template.snap_up(largest(math.sqrt(rule("M1.d")), rule("Cnt.a") + 2 * rule("M1.c1")))


def floorplan(canvas) -> Plan:
    """Sets the width and places the stages: P1 and P2, the two gate lines right of them over the trees, and the
    buffers at their least pitch."""
    rule = canvas.rule
    template = canvas.template
    snap_up = template.snap_up
    site = template.site_width
    size = measures(canvas)
    length, pitch, beside, half = size["length"], size["pitch"], size["beside"], size["half"]

    # PMOS Activ about a stage centre
    reach = largest(beside + pitch + half, beside + length / 2 + rule("Act.c"))

    # basic cell span
    first = snap_up(largest(reach + rule("Gat.d") + length / 2, beside + length + rule("Gat.b")))
    tree_end = first + 2 * pitch + size["series"] + pitch + half
    span = tree_end + rule("Act.b") + reach

    # least buffer pitch
    step = snap_up(largest(beside + length / 2 + rule("Gat.d") + reach, half + rule("Act.b") + reach,
                           beside + size["end"] + rule("M1.b") + beside + pitch + size["strip"]))

    # left side, at P1's Activ or the Q tree's
    left = largest(reach, 3 * pitch + half - beside) + rule("Act.b") / 2

    # The last buffer goes on a track, since Q3 and Q3_N have no output wire to carry their pins.
    count = len(BUFFERS)
    last = math.ceil(round((left + span + (count - 1) * step) / site, 6)) * site
    buffers = [round(last - (count - 1 - index) * step, 6) for index in range(count)]
    basic = round(buffers[0] - span, 6)

    # right side
    output = last + beside + pitch
    track = round(round(output / site) * site, 6)
    right = largest(last + reach + rule("Act.b") / 2, output + size["pad"] + rule("Gat.b") / 2,
                    track + via_half_width(canvas, "Via1", "Metal1") + rule("M1.b") / 2)
    canvas.width = round(math.ceil(round(right / site, 6)) * site, 6)
    return Plan(basic, (round(basic + first, 6), round(basic + first + 2 * pitch, 6)), buffers)


def tie_gaps(canvas, plan) -> list:
    """Cuts in the well tie where each stage's gates and source diffusion pass under VDD, and the two gate lines."""
    rule = canvas.rule
    template = canvas.template
    size = measures(canvas)
    offset = largest(size["beside"] + size["length"] / 2 + rule("Gat.d"), size["half"] + rule("Act.b"),
                     size["half"] + rule("pSD.c") + rule("pSD.d1"))
    gaps = [(centre - offset, centre + offset) for centre in [plan.basic] + plan.buffers]
    clearance = size["length"] / 2 + rule("Gat.d")
    gaps.append((plan.lines[0] - clearance, plan.lines[1] + clearance))

    # A piece of tie too short for Act.d goes into the gaps either side of it.
    shortest = rule("Act.d") / (2 * template["ties"]["activ_half_height"])
    merged = []
    for low, high in sorted((template.snap_down(low), template.snap_up(high)) for low, high in gaps):
        if merged and low - merged[-1][1] < shortest - 1e-9:
            merged[-1] = (merged[-1][0], max(high, merged[-1][1]))
        else:
            merged.append((low, high))
    return merged


def fill_psd_holes(canvas, plan, gaps) -> None:
    """pSD between two source crossings that share a gap in the well tie, where the hole that the PMOS rows' pSD
    and the crossings' pSD would leave is below pSD.l."""
    rule = canvas.rule
    template = canvas.template
    psd_high = template["devices"]["pmos_psd"][1]
    bridge = diffusion_half(canvas) + rule("pSD.c")
    centres = [plan.basic] + plan.buffers
    for left, right in zip(centres, centres[1:]):
        shared = any(low <= left and right <= high for low, high in gaps)
        hole = (right - left - 2 * bridge) * (canvas.height - 2 * psd_high)
        if shared and hole < rule("pSD.l") - 1e-9:
            canvas.rect("pSD", left + bridge, psd_high, right - bridge, canvas.height - psd_high)


def tree_row(canvas, plan, sizes, upper):
    """The Q_N tree below VDD, N3 (K_N) and N4 (Q3) in series beside N2 (Q3_N) and N1 (J) in series, or the Q
    tree above it in lower-half coordinates, N7 (K) and N5 (J_N) left of Q, N6 (Q3) and N8 (Q3_N) right of it.
    N4 and N6 sit on the Q3 line, N2 and N8 on the Q3_N line."""
    size = measures(canvas)
    pitch, series = size["pitch"], size["series"]
    n_bottom, _ = row_limits(canvas, "n")
    if not upper:
        return mos_row(canvas, "n", round(plan.lines[0] - pitch - series, 6), n_bottom, sizes["N1"],
                       ["Q_N", "SK", "VSS", "SJ", "Q_N"], [("N3", "K_N"), ("N4", "Q3"), ("N2", "Q3_N"), ("N1", "J")],
                       pitches=[pitch, series / 2, series / 2, pitch, pitch, series / 2, series / 2, pitch],
                       contacted={0, 2, 4}, grow={0: "joined", 2: "joined", 4: "joined"})

    # Q sits under P2's drain. RM is joined between the row and the rail, so Q's contacts start M1.b above that wire.
    rule = canvas.rule
    q = round(plan.basic + size["beside"] + pitch, 6)
    join = rm_level(canvas)
    low = join + size["wire"] + rule("M1.b") + rule("M1.c1")
    return mos_row(canvas, "n", round(q - 4 * pitch, 6), n_bottom, sizes["N5"], ["VSS", "RM", "Q", "RM", "VSS"],
                   [("N7", "K"), ("N5", "J_N"), ("N6", "Q3"), ("N8", "Q3_N")],
                   pitches=[pitch] * 4 + [round(plan.lines[0] - q, 6)] + [pitch] * 3,
                   contact_spans={2: (low, canvas.height)}, grow={index: "joined" for index in range(5)})


def rm_level(canvas) -> float:
    """Centre of the wire that joins RM's columns between the Q tree and the top VSS rail."""
    rule = canvas.rule
    rails = canvas.template["rails"]
    return canvas.template.snap_up(rails["width"] / 2 + largest(rule("M1.b"), rule("M1.e")) + rule("M1.a") / 2)


def levels(canvas, plan, sizes, lower_tree, upper_tree) -> None:
    """The input pads and the wires that feed them, then the feedback lines and the cross wires above them."""
    rule = canvas.rule
    snap_up = canvas.template.snap_up
    size = measures(canvas)
    n_bottom, _ = row_limits(canvas, "n")
    tops = [n_bottom + sizes[prefix + device] for prefix in ("Q1", "Q2", "Q3") for device in ("N1", "N2")]
    pads = [top + largest(rule("Cnt.e") + rule("Cnt.a") / 2, rule("Gat.d") + size["pad"]) for top in tops]
    # one VSS contact under a narrow NMOS's pad
    pads.append(n_bottom + rule("Cnt.c") + rule("Cnt.a") + rule("M1.c1") + rule("M1.b") + size["metal"])
    # Q_N and Q wires over the trees
    strips = [lower_tree.strips[2][1], upper_tree.strips[3][1], upper_tree.strips[4][1]]
    wires = [top + rule("M1.b") + size["wire"] for top in strips]
    plan.data = snap_up(largest(*pads, *wires))

    # feedback and cross wires above
    plan.route = snap_up(plan.data + size["pad"] + rule("Gat.b") + size["length"] / 2)
    plan.contact = snap_up(plan.data + 2 * size["pad"] + rule("Gat.b"))
    plan.cross = snap_up(plan.route + size["length"] / 2 + rule("Gat.b") + size["pad"])


def gate_pad(canvas, gate_x, gate_top, x, y, net, metal=True):
    """A gate line on up to a contacted GatPoly pad at (x, y), with a square Metal1 pad over the contact."""
    size = measures(canvas)
    pad, length = size["pad"], size["length"]
    poly_contact(canvas, x, y, net)
    canvas.rect("GatPoly", gate_x - length / 2, gate_top, gate_x + length / 2, y + pad, net)
    canvas.rect("GatPoly", min(gate_x - length / 2, x - pad), y - pad, max(gate_x + length / 2, x + pad), y + pad, net)
    if metal:
        half = size["metal"]
        canvas.rect("Metal1", x - half, y - half, x + half, y + half, net)


def wire_pin(canvas, column, pad, y, net):
    """The pin of an output on its wire at y, which runs right from the output's column, whose left edge is at
    `column`, to the next stage's pad, which starts at `pad`: as tall as a Via1's landing, from the column to the
    first track, or on to the pad where the gap to it would be a notch below M1.b."""
    rule = canvas.rule
    half = via_half_width(canvas, "Via1", "Metal1")
    height = via_half_length(canvas, "Via1", "Metal1")
    pad_end = pad + pad_size(canvas)
    tracks = [track for track in signal_tracks(canvas) if column + half <= track + 1e-9 and track + half <= pad_end + 1e-9]
    if not tracks:
        raise LayoutError(f"ecrl_jkff_1: the wire of {net} from x = {column:.3f} to {pad_end:.3f} crosses no track")
    end = tracks[0] + half
    if pad - end < rule("M1.b") - 1e-9:
        end = pad_end
    return pin(canvas, "Metal1", column, y - height, end, y + height, net)


def pad_pin(canvas, x, y, net):
    """Gate pad's Metal1 widened onto the nearest track, as the pin of an input."""
    half = measures(canvas)["metal"]
    x0, x1 = track_span(canvas, x - half, x + half)
    return pin(canvas, "Metal1", x0, y - half, x1, y + half, net)


def draw_basic_lower(canvas, plan, sizes, tree) -> tuple:
    """P1 with the VCLK1 tap, the Q_N tree, its pads, and the hop that takes Q3 over the Q3_N line. Returns where
    Q3 arrives from the last buffer."""
    rule = canvas.rule
    template = canvas.template
    snap_up, snap_down = template.snap_up, template.snap_down
    size = measures(canvas)
    pitch, beside, pad, length = size["pitch"], size["beside"], size["pad"], size["length"]
    strip, wire_half, metal, end = size["strip"], size["wire"], size["metal"], size["end"]
    centre = plan.basic
    columns = (round(centre - beside - pitch, 6), round(centre - beside, 6), centre, round(centre + beside, 6))
    row_p, room = pmos_half(canvas, columns, sizes["P1"], "P1", "Q_N", "Q", tap=True, clock="VCLK1", phase=1,
                            tap_pad=True)

    n_bottom, _ = row_limits(canvas, "n")
    n_top = round(n_bottom + sizes["N1"], 6)
    first, k_n, _, q3, vss, q3_n, _, j, last = tree.columns
    canvas.rect("Metal1", vss - strip, 0, vss + strip, tree.strips[2][1], "VSS")

    # Q_N columns and wire
    for index, x in ((0, first), (4, last)):
        canvas.rect("Metal1", x - strip, tree.strips[index][0], x + strip, plan.data + wire_half, "Q_N")
    target = plan.buffers[0] - beside - pitch
    canvas.rect("Metal1", columns[0] - strip, plan.data - wire_half, target, plan.data + wire_half, "Q_N")
    canvas.rect("Metal1", columns[0] - strip, plan.data - wire_half, columns[0] + strip, row_p.strips[0][1], "Q_N",
                pin=True)
    wire_pin(canvas, columns[0] - strip, target - metal, plan.data, "Q_N")

    # K_N and J pads
    y_pads = snap_up(largest(plan.data + wire_half + rule("M1.b") + metal, n_top + rule("Cnt.e") + rule("Cnt.a") / 2,
                             n_top + rule("Gat.d") + pad))
    x_k_n = snap_down(q3 - length / 2 - rule("Gat.b") - pad)
    x_j = snap_up(q3_n + length / 2 + rule("Gat.b") + pad)
    gate_top = n_top + rule("Gat.c")
    for gate, x, net in ((k_n, x_k_n, "K_N"), (j, x_j, "J")):
        gate_pad(canvas, gate, gate_top, x, y_pads, net, metal=False)
        pad_pin(canvas, x, y_pads, net)

    # P2's gate contact
    y_hop = snap_up(y_pads + 2 * pad + rule("Gat.b"))
    cross_wire(canvas, columns, row_p, y_hop, columns[3], "Q_N", room)

    # Q3 arrives in GatPoly above J's pad and passes over the Q3_N line in Metal1, since both lines cross VDD.
    poly_contact(canvas, q3, y_hop, "Q3")
    poly_contact(canvas, x_j, y_hop, "Q3")
    canvas.rect("Metal1", q3 - end, y_hop - wire_half, x_j + end, y_hop + wire_half, "Q3")
    return x_j, y_hop


def draw_basic_upper(canvas, plan, sizes, tree) -> None:
    """P2, the Q tree with RM joined near the rail, K's pad low and J_N's above it, left of the Q column."""
    rule = canvas.rule
    template = canvas.template
    snap_up, snap_down = template.snap_up, template.snap_down
    size = measures(canvas)
    pitch, beside, pad = size["pitch"], size["beside"], size["pad"]
    strip, wire_half, metal = size["strip"], size["wire"], size["metal"]
    centre = plan.basic
    columns = (round(centre - beside - pitch, 6), round(centre - beside, 6), centre, round(centre + beside, 6))
    with canvas.turn(about=centre):
        row_p, room = pmos_half(canvas, columns, sizes["P2"], "P2", "Q", "Q_N", tap=False)

    n_bottom, _ = row_limits(canvas, "n")
    n_top = round(n_bottom + sizes["N5"], 6)
    vss_left, k, rm_left, j_n, q, _, rm_right, _, vss_right = tree.columns
    gate_top = n_top + rule("Gat.c")
    with canvas.mirror():
        # VSS straps and RM join
        for index, x in ((0, vss_left), (4, vss_right)):
            canvas.rect("Metal1", x - strip, 0, x + strip, tree.strips[index][1], "VSS")
        join = rm_level(canvas)
        canvas.rect("Metal1", rm_left - strip, join - wire_half, rm_right + strip, join + wire_half, "RM")
        for index, x in ((1, rm_left), (3, rm_right)):
            canvas.rect("Metal1", x - strip, join - wire_half, x + strip, tree.strips[index][1], "RM")

        # K and J_N pads
        y_k = snap_up(largest(largest(tree.strips[0][1], tree.strips[1][1]) + rule("M1.b") + metal,
                              n_top + rule("Cnt.e") + rule("Cnt.a") / 2, n_top + rule("Gat.d") + pad))
        gate_pad(canvas, k, gate_top, k, y_k, "K", metal=False)
        pad_pin(canvas, k, y_k, "K")

        y_j_n = snap_up(y_k + largest(2 * pad + rule("Gat.b"), 2 * metal + rule("M1.b")))
        x_j_n = snap_down(q - strip - rule("M1.b") - metal)
        gate_pad(canvas, j_n, gate_top, x_j_n, y_j_n, "J_N", metal=False)
        pad_pin(canvas, x_j_n, y_j_n, "J_N")
        y_cross = snap_up(y_j_n + 2 * pad + rule("Gat.b"))

    # P1's gate contact, Q column and wire
    with canvas.turn(about=centre):
        cross_wire(canvas, columns, row_p, y_cross, columns[3], "Q", room)
    with canvas.mirror():
        canvas.rect("Metal1", q - strip, tree.strips[2][0], q + strip, row_p.strips[0][1], "Q", pin=True)
        canvas.rect("Metal1", q, plan.data - wire_half, plan.buffers[0], plan.data + wire_half, "Q")
        wire_pin(canvas, q - strip, plan.buffers[0] - metal, plan.data, "Q")


def buffer_rows(canvas, plan, sizes, centre, names, output_first) -> tuple:
    """A buffer half's NMOS row, its VSS strap and input pad, its PMOS row and cross wire, in local coordinates.
    `output_first` puts the output on the drain column under the PMOS drain, as in ecrl_buf_1; otherwise VSS
    takes that column with the input pad over it, and the output moves to the centre column."""
    rule = canvas.rule
    size = measures(canvas)
    pitch, beside, strip, metal = size["pitch"], size["beside"], size["strip"], size["metal"]
    columns = (round(centre - beside - pitch, 6), round(centre - beside, 6), centre, round(centre + beside, 6))
    n_bottom, _ = row_limits(canvas, "n")
    width = sizes[names["nmos"]]
    vss_top = plan.data - metal - rule("M1.b") - rule("M1.c1")
    vss = 1 if output_first else 0
    terminals = [names["output"], "VSS"] if output_first else ["VSS", names["output"]]
    row_n = mos_row(canvas, "n", columns[0], n_bottom, width, terminals, [(names["nmos"], names["data"])],
                    pitches=[pitch, beside], contact_spans={vss: (0, vss_top)}, grow={0: "joined", 1: "joined"})
    x_vss = row_n.columns[2 * vss]
    canvas.rect("Metal1", x_vss - strip, 0, x_vss + strip, row_n.strips[vss][1], "VSS")
    x_pad = centre if output_first else columns[0]
    gate_pad(canvas, columns[1], n_bottom + width + rule("Gat.c"), x_pad, plan.data, names["data"])

    row_p, room = pmos_half(canvas, columns, sizes[names["pmos"]], names["pmos"], names["output"], names["cross"],
                            names["tap"], names["clock"], names["phase"], tap_pad=True)
    cross_wire(canvas, columns, row_p, plan.cross, columns[3], names["output"], room)
    return columns, row_n, row_p


def draw_buffer_lower(canvas, plan, sizes, centre, following, names) -> float | None:
    """Lower half: VSS and the input pad under the PMOS drain, the output on the centre column, which feeds the
    next buffer's pad to the right, or for the last buffer Q3's line through a contact under the drain, whose x it
    returns."""
    size = measures(canvas)
    pitch, beside, strip, wire_half, metal = size["pitch"], size["beside"], size["strip"], size["wire"], size["metal"]
    columns, row_n, row_p = buffer_rows(canvas, plan, sizes, centre, names, output_first=False)
    output = names["output"]
    bottom = plan.cross - wire_half
    if following is None:
        # The contact moves right where the buffer before has its gate line's contact near by.
        before = [x for x in plan.buffers if x < centre - 1e-9]
        x = columns[0]
        if before:
            x = canvas.template.snap_up(largest(x, before[-1] + beside + 2 * size["pad"] + canvas.rule("Gat.b")))
        poly_contact(canvas, x, plan.contact, output)
        canvas.rect("Metal1", columns[0] - strip, plan.contact - size["end"], x + strip, plan.cross, output)
        bottom = plan.cross
    canvas.rect("Metal1", columns[0] - strip, bottom, columns[0] + strip, row_p.strips[0][1], output)
    if following is None:
        x0, x1 = track_span(canvas, centre - strip, centre + strip)
        pin(canvas, "Metal1", x0, row_n.strips[1][0], x1, plan.cross + wire_half, output)
        return x
    canvas.rect("Metal1", centre - strip, row_n.strips[1][0], centre + strip, plan.cross + wire_half, output, pin=True)
    target = following - beside - pitch
    canvas.rect("Metal1", centre, plan.data - wire_half, target, plan.data + wire_half, output)
    wire_pin(canvas, centre - strip, target - metal, plan.data, output)
    return None


def draw_buffer_upper(canvas, plan, sizes, centre, following, names) -> float | None:
    """Upper half, turned about the buffer's centre: ecrl_buf_1's half, whose drain column feeds the next buffer's
    pad, or for the last buffer Q3_N's line through a contact on that column, whose x it returns."""
    size = measures(canvas)
    strip, wire_half, metal = size["strip"], size["wire"], size["metal"]
    output = names["output"]
    with canvas.turn(about=centre):
        columns, row_n, row_p = buffer_rows(canvas, plan, sizes, centre, names, output_first=True)
        if following is None:
            # The turn maps tracks onto tracks, since the last buffer's centre is on one.
            poly_contact(canvas, columns[0], plan.contact, output)
            x0, x1 = track_span(canvas, columns[0] - strip, columns[0] + strip)
            pin(canvas, "Metal1", x0, row_n.strips[0][0], x1, row_p.strips[0][1], output)
            return round(2 * centre - columns[0], 6)
        canvas.rect("Metal1", columns[0] - strip, row_n.strips[0][0], columns[0] + strip, row_p.strips[0][1], output,
                    pin=True)
        canvas.rect("Metal1", round(2 * centre - following, 6), plan.data - wire_half, columns[0],
                    plan.data + wire_half, output)
    with canvas.mirror():
        drain = round(2 * centre - columns[0], 6)
        wire_pin(canvas, drain - strip, following - metal, plan.data, output)
    return None


def draw_feedback(canvas, plan, sizes, hop, ends) -> None:
    """The Q3 and Q3_N gate lines across VDD, and the lines that bring Q3 and Q3_N back to them from the contacts
    at the last buffer, at x `ends` below and above VDD."""
    rule = canvas.rule
    size = measures(canvas)
    length, pad = size["length"], size["pad"]
    n_bottom, _ = row_limits(canvas, "n")
    lower_top = n_bottom + sizes["N1"]
    upper_top = canvas.height - n_bottom - sizes["N5"]
    for x, net in zip(plan.lines, ("Q3", "Q3_N")):
        canvas.rect("GatPoly", x - length / 2, lower_top, x + length / 2, upper_top, net)

    # Q3 down past J's pad
    x_hop, y_hop = hop
    drop = canvas.template.snap_up(x_hop + pad + rule("Gat.b") + length / 2)
    wire(canvas, "GatPoly", x_hop, y_hop, drop, y_hop, "Q3", width=length)
    wire(canvas, "GatPoly", drop, plan.route, drop, y_hop, "Q3", width=length)
    wire(canvas, "GatPoly", drop, plan.route, ends[0], plan.route, "Q3", width=length)
    with canvas.mirror():
        wire(canvas, "GatPoly", plan.lines[1], plan.route, ends[1], plan.route, "Q3_N", width=length)
