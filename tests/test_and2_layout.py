import pytest

from acorn_ecrl.layout.canvas import LayoutError

UPPER_NMOS = (6.0, 7.2)


def and2(cells, rules, template, **widths):
    return cells["ecrl_and2_1"].draw(rules, template, widths=widths or None)


def series_row(canvas):
    """The Activ of N1 and N2 and their two gates over it."""
    activ = [s for s in canvas.on("Activ") if s.net is None and UPPER_NMOS[0] < s.y0 < UPPER_NMOS[1]]
    assert len(activ) == 1
    row = activ[0]
    gates = {s.net: s for s in canvas.on("GatPoly") if s.net in ("A", "B") and s.y0 < row.y0 and s.y1 > row.y1}
    return row, gates["A"], gates["B"]


def parallel_contacts(canvas):
    return [s for s in canvas.on("Cont") if s.net == "Y" and s.y1 < 1.5]


def test_series_gates_are_gat_b_apart(cells, rules, template):
    canvas = and2(cells, rules, template)
    _, gate_a, gate_b = series_row(canvas)
    assert abs(gate_a.x0 - gate_b.x0) - gate_a.width == pytest.approx(rules.value("Gat.b"))
    # no contact between them
    between = [s for s in canvas.on("Cont") if min(gate_a.x1, gate_b.x1) < s.x0 < max(gate_a.x0, gate_b.x0)
               and UPPER_NMOS[0] < s.y0 < UPPER_NMOS[1]]
    assert not between


def test_shared_contact_is_cnt_f_from_both_gates(cells, rules, template):
    canvas = and2(cells, rules, template)
    contacts = parallel_contacts(canvas)
    assert contacts
    low, high = min(s.y0 for s in contacts), max(s.y1 for s in contacts)
    gates = [s for s in canvas.on("GatPoly") if s.net in ("A_N", "B_N") and s.y0 < low and s.y1 > high]
    assert sorted(s.net for s in gates) == ["A_N", "B_N"]
    left, right = sorted(gates, key=lambda s: s.x0)
    for contact in contacts:
        assert contact.x0 - left.x1 == pytest.approx(rules.value("Cnt.f"))
        assert right.x0 - contact.x1 == pytest.approx(rules.value("Cnt.f"))


@pytest.mark.parametrize("space", [0.19, 0.2, 0.23])
def test_raised_gat_b_widens_the_stack(cells, rules, template, space):
    row, gate_a, gate_b = series_row(and2(cells, rules, template))
    wider, wider_a, wider_b = series_row(and2(cells, rules.replaced("Gat.b", space), template))
    assert wider.width == pytest.approx(row.width + space - rules.value("Gat.b"))
    assert abs(wider_a.x0 - wider_b.x0) - wider_a.width == pytest.approx(space)


def test_series_pair_of_unequal_widths_refused(cells, rules, template):
    with pytest.raises(LayoutError, match="N1 and N2"):
        and2(cells, rules, template, N1=0.9, N2=0.8)
    with pytest.raises(LayoutError, match="N1 and N2"):
        and2(cells, rules, template, N1=0.8, N2=0.9)


def test_too_wide_series_pair_refused(cells, rules, template):
    with pytest.raises(LayoutError):
        and2(cells, rules, template, N1=1.2, N2=1.2)


def test_width_is_four_sites(cells, rules, template):
    canvas = and2(cells, rules, template)
    assert canvas.width == pytest.approx(4 * template.site_width)


@pytest.mark.parametrize("cell", ["ecrl_buf_1", "ecrl_and2_1"])
@pytest.mark.parametrize("p1, p2", [(0.4, 0.4), (0.45, 0.5), (0.5, 0.45)])
def test_equal_pmos_refused(cells, rules, template, cell, p1, p2):
    if p1 > p2:
        cells[cell].draw(rules, template, widths={"P1": p1, "P2": p2})
    else:
        with pytest.raises(LayoutError, match="P1 must be wider than P2"):
            cells[cell].draw(rules, template, widths={"P1": p1, "P2": p2})
