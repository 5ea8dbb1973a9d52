import string

import numpy
import pytest

from acorn_ecrl.char import characterise, decks, liberty, ngspice
from acorn_ecrl.char.settings import load_corners, load_settings
from acorn_ecrl.description import load_description
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ecrl_buf_1.spice"
MODELS = ngspice.kit_ngspice() / "models"
CELL = "ecrl_buf_1"
CORNERS = {corner.name: corner for corner in load_corners(ROOT / "signoff" / "ecrl.limits.toml")}
SETTINGS = load_settings(ROOT / "tech" / "char.toml")

pytestmark = pytest.mark.ngspice


def simulate(deck, folder, corner, **values):
    """Waves that a deck of tests/cases/char writes with wrdata, by name."""
    text = string.Template((CASES / deck).read_text()).substitute(
        models=MODELS, netlist=NETLIST, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        **values)
    ngspice.run_deck(text, folder, [])
    lines = (folder / "wave.txt").read_text().splitlines()
    columns = numpy.loadtxt(lines[1:], ndmin=2).T
    names = lines[0].split()
    assert len(names) == len(columns), lines[0]
    return dict(zip(names, columns))


def crossing(time, wave, level, edge, after=0.0):
    """First time after `after` that `wave` passes `level` going `edge`, interpolated linearly."""
    sign = 1 if edge == "rise" else -1
    beyond = sign * (wave - level) >= 0
    for index in range(1, len(time)):
        if time[index] > after and beyond[index] and not beyond[index - 1]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise AssertionError(f"no {edge} through {level:g} after {after:g}")


def typical_entry(output, related, name, row, column):
    (cell,) = liberty.parse(TYPICAL.read_text()).find("cell", CELL)
    (pin,) = cell.find("pin", output)
    (timing,) = [timing for timing in pin.find("timing") if timing.attributes["related_pin"] == related]
    (group,) = timing.find(name)
    index_1, index_2, values = liberty.read_table(group)
    return index_1[row], index_2[column], values[row][column]


# A to Y with VCLK at the peak, 2.5 ns segment, 4 fF

@pytest.fixture(scope="module")
def data_arc(tmp_path_factory):
    wave = simulate("data_a_y.sp", tmp_path_factory.mktemp("data"), CORNERS["typ"])
    time, a, a_n, y = wave["time"], wave["v(a)"], wave["v(a_n)"], wave["v(y)"]
    peak = CORNERS["typ"].vdd
    back = 9e-9
    return {
        "A rising": crossing(time, a, 0.8 * peak, "rise") - crossing(time, a, 0.2 * peak, "rise"),
        "A_N falling": crossing(time, a_n, 0.7 * peak, "fall") - crossing(time, a_n, 0.9 * peak, "fall"),
        "A falling": crossing(time, a, 0.7 * peak, "fall", back) - crossing(time, a, 0.9 * peak, "fall", back),
        "cell_rise": crossing(time, y, 0.5 * peak, "rise") - crossing(time, a, 0.5 * peak, "rise"),
        "rise_transition": crossing(time, y, 0.8 * peak, "rise") - crossing(time, y, 0.2 * peak, "rise"),
        "cell_fall": crossing(time, y, 0.8 * peak, "fall", back) - crossing(time, a, 0.8 * peak, "fall", back),
        "fall_transition": (crossing(time, y, 0.7 * peak, "fall", back)
                            - crossing(time, y, 0.9 * peak, "fall", back)),
    }


@pytest.mark.parametrize("edge, related, table", [("A rising", "A", "cell_rise"), ("A falling", "A", "cell_fall"),
                                                  ("A_N falling", "A_N", "cell_rise")])
def test_data_edges_are_the_table_indexes(data_arc, edge, related, table):
    index, _, _ = typical_entry("Y", related, table, 1, 1)
    assert data_arc[edge] * 1e9 == pytest.approx(index, rel=1e-3)


@pytest.mark.parametrize("table", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
def test_data_arc_a_to_y(data_arc, table):
    index, load, entry = typical_entry("Y", "A", table, 1, 1)
    found = data_arc[table] * 1e9
    print(f"A to Y {table} at {index:g} ns, {load * 1e3:g} fF: {found:.5f} ns, Liberty {entry:.5f} ns")
    assert found == pytest.approx(entry, rel=0.05)


# VCLK falling to Y with A = 1 held, 2.5 ns segment, 12 fF

@pytest.fixture(scope="module")
def recovery(tmp_path_factory):
    segment = 2.5e-9
    peak = CORNERS["typ"].vdd
    wave = simulate("recovery_y.sp", tmp_path_factory.mktemp("recovery"), CORNERS["typ"], segment=f"{segment:g}",
                    load="12f", stop=f"{5 * segment:g}")
    time, clock, y = wave["time"], wave["v(vclk)"], wave["v(y)"]
    hold = 2 * segment
    return {
        "cell_fall": crossing(time, y, 0.8 * peak, "fall", hold) - crossing(time, clock, 0.8 * peak, "fall", hold),
        "fall_transition": crossing(time, y, 0.7 * peak, "fall", hold) - crossing(time, y, 0.9 * peak, "fall", hold),
    }


@pytest.mark.parametrize("table", ["cell_fall", "fall_transition"])
def test_recovery_vclk_to_y(recovery, table):
    index, load, entry = typical_entry("Y", "VCLK", table, 1, 2)
    found = recovery[table] * 1e9
    print(f"VCLK to Y {table} at {index:g} ns, {load * 1e3:g} fF: {found:.5f} ns, Liberty {entry:.5f} ns")
    assert found == pytest.approx(entry, rel=0.05)


# residue of Y after a 1.5 ns recovery into 40 fF

@pytest.fixture(scope="module")
def residues(tmp_path_factory):
    segment = SETTINGS.segments[0]
    assert (segment, SETTINGS.loads[3]) == (pytest.approx(1.5e-9), pytest.approx(40e-15))
    found = {}
    for name, corner in CORNERS.items():
        wave = simulate("recovery_y.sp", tmp_path_factory.mktemp(f"residue_{name}"), corner,
                        segment=f"{segment:g}", load="40f", stop=f"{5 * segment:g}")
        found[name] = float(numpy.interp(4 * segment, wave["time"], wave["v(y)"]))
    return found


@pytest.mark.parametrize("name", ["typ", "slow"])
def test_residue_against_the_characteriser(tmp_path, residues, name):
    corner = CORNERS[name]
    deck = decks.clock_deck(load_description(ROOT, CELL), "Y", corner, SETTINGS, NETLIST, points=[(0, 3)])
    values, _ = ngspice.run_deck(deck.text, tmp_path, [measure.name for measure in deck.measures])
    limit = min(SETTINGS.thresholds.slew("fall"))
    print(f"{name} residue of Y at 1.5 ns, 40 fF: {residues[name]:.4f} V ({residues[name] / corner.vdd:.3f} of the"
          f" peak), characteriser {values['residue_0_3_0']:.4f} V, limit {limit:g} of the peak")
    assert residues[name] == pytest.approx(values["residue_0_3_0"], rel=0.02)
    assert residues[name] < limit * corner.vdd
    assert characterise.check_levels(deck, values, SETTINGS) == []


# output capacitance of Y

def test_output_capacitance_by_charge(tmp_path):
    wave = simulate("output_y.sp", tmp_path, CORNERS["typ"])
    step = 0.1
    assert wave["v(y)"][-1] == pytest.approx(step, rel=1e-3)
    # ngspice counts a source's current positive into its + node
    charge = -numpy.trapezoid(wave["i(vstep)"], wave["time"])
    (cell,) = liberty.parse(TYPICAL.read_text()).find("cell", CELL)
    (pin,) = cell.find("pin", "Y")
    entry = float(pin.attributes["capacitance"]) * 1e3
    found = charge / step * 1e15
    print(f"Y output capacitance: {found:.4f} fF by charge over a {step:g} V step, Liberty {entry:.4f} fF")
    assert found == pytest.approx(entry, rel=0.2)


# S of ecrl_srff_1 to Q and Q_N with VCLK at the peak, 2.5 ns segment, 4 fF

SRFF_NETLIST = ROOT / "build" / "extracted" / "ecrl_srff_1.spice"


@pytest.fixture(scope="module")
def single_arc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("single")
    corner = CORNERS["typ"]
    text = string.Template((CASES / "single_s_q.sp").read_text()).substitute(
        models=MODELS, netlist=SRFF_NETLIST, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}")
    ngspice.run_deck(text, folder, [])
    lines = (folder / "wave.txt").read_text().splitlines()
    wave = dict(zip(lines[0].split(), numpy.loadtxt(lines[1:], ndmin=2).T))
    time, s, q, q_n = wave["time"], wave["v(s)"], wave["v(q)"], wave["v(q_n)"]
    peak = corner.vdd
    start = 5e-9
    # the stage holds its set as S falls again
    assert numpy.interp(17.9e-9, time, q) > 0.9 * peak
    return {
        "S rising": crossing(time, s, 0.8 * peak, "rise", start) - crossing(time, s, 0.2 * peak, "rise", start),
        ("Q", "cell_rise"): crossing(time, q, 0.5 * peak, "rise", start) - crossing(time, s, 0.5 * peak, "rise", start),
        ("Q", "rise_transition"): (crossing(time, q, 0.8 * peak, "rise", start)
                                   - crossing(time, q, 0.2 * peak, "rise", start)),
        ("Q_N", "cell_fall"): (crossing(time, q_n, 0.8 * peak, "fall", start)
                               - crossing(time, s, 0.5 * peak, "rise", start)),
        ("Q_N", "fall_transition"): (crossing(time, q_n, 0.7 * peak, "fall", start)
                                     - crossing(time, q_n, 0.9 * peak, "fall", start)),
    }


def srff_entry(output, related, name, row, column):
    (cell,) = liberty.parse(TYPICAL.read_text()).find("cell", "ecrl_srff_1")
    (pin,) = cell.find("pin", output)
    (timing,) = [timing for timing in pin.find("timing") if timing.attributes["related_pin"] == related]
    (group,) = timing.find(name)
    index_1, index_2, values = liberty.read_table(group)
    return index_1[row], index_2[column], values[row][column]


def test_single_rail_edge_is_the_table_index(single_arc):
    index, _, _ = srff_entry("Q", "S", "cell_rise", 1, 1)
    assert single_arc["S rising"] * 1e9 == pytest.approx(index, rel=1e-3)


@pytest.mark.parametrize("output, table", [("Q", "cell_rise"), ("Q", "rise_transition"), ("Q_N", "cell_fall"),
                                           ("Q_N", "fall_transition")])
def test_single_rail_arc_s(single_arc, output, table):
    index, load, entry = srff_entry(output, "S", table, 1, 1)
    found = single_arc[output, table] * 1e9
    print(f"S to {output} {table} at {index:g} ns, {load * 1e3:g} fF: {found:.5f} ns, Liberty {entry:.5f} ns")
    assert found == pytest.approx(entry, rel=0.05)


# VCLK2 to Q1 of ecrl_jkff_1, toggling on four phases, 2.5 ns segment, 12 fF

JKFF_NETLIST = ROOT / "build" / "extracted" / "ecrl_jkff_1.spice"


def toggling(folder, load):
    """Waves of ecrl_jkff_1 toggling at typ with the load on every output."""
    corner = CORNERS["typ"]
    text = string.Template((CASES / "jkff_toggle.sp").read_text()).substitute(
        models=MODELS, netlist=JKFF_NETLIST, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        load=load)
    ngspice.run_deck(text, folder, [])
    lines = (folder / "wave.txt").read_text().splitlines()
    return dict(zip(lines[0].split(), numpy.loadtxt(lines[1:], ndmin=2).T))


@pytest.fixture(scope="module")
def second_stage(tmp_path_factory):
    wave = toggling(tmp_path_factory.mktemp("jkff"), "12f")
    corner = CORNERS["typ"]
    time, clock = wave["time"], wave["v(vclk2)"]
    peak = corner.vdd
    found = {}
    # VCLK2 rises at 5 ns and every 10 ns after; Q1 toggles, so periods 2 to 6 rise each output in turn
    for start in (25e-9, 35e-9, 45e-9, 55e-9):
        for output in ("v(q1)", "v(q1_n)"):
            wave_out = wave[output]
            if numpy.interp(start + 5e-9, time, wave_out) < 0.5 * peak:
                continue
            hold = start + 2.5e-9
            found.setdefault("cell_rise", []).append(
                crossing(time, wave_out, 0.5 * peak, "rise", start) - crossing(time, clock, 0.5 * peak, "rise", start))
            found.setdefault("rise_transition", []).append(
                crossing(time, wave_out, 0.8 * peak, "rise", start) - crossing(time, wave_out, 0.2 * peak, "rise", start))
            found.setdefault("cell_fall", []).append(
                crossing(time, wave_out, 0.8 * peak, "fall", hold) - crossing(time, clock, 0.8 * peak, "fall", hold))
            found.setdefault("fall_transition", []).append(
                crossing(time, wave_out, 0.7 * peak, "fall", hold) - crossing(time, wave_out, 0.9 * peak, "fall", hold))
    return {name: max(values) for name, values in found.items()}


def jkff_entry(output, name, row, column):
    (cell,) = liberty.parse(TYPICAL.read_text()).find("cell", "ecrl_jkff_1")
    (pin,) = cell.find("pin", output)
    (timing,) = [timing for timing in pin.find("timing") if timing.attributes["related_pin"] == "VCLK2"]
    (group,) = timing.find(name)
    index_1, index_2, values = liberty.read_table(group)
    return index_1[row], index_2[column], values[row][column]


@pytest.mark.parametrize("table", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
def test_second_stage_of_the_flip_flop(second_stage, table):
    entries = [jkff_entry(output, table, 1, 2) for output in ("Q1", "Q1_N")]
    index, load, entry = max(entries, key=lambda item: item[2])
    found = second_stage[table] * 1e9
    print(f"VCLK2 to Q1 and Q1_N {table} at {index:g} ns, {load * 1e3:g} fF: {found:.5f} ns, Liberty {entry:.5f} ns")
    assert found == pytest.approx(entry, rel=0.05)


@pytest.mark.parametrize("phase", [1, 2, 3, 4])
def test_clock_pins_of_the_flip_flop(tmp_path, phase):
    """Charge over swing that each clock delivers as it rises in a toggling period, with no load,
    against the pin's capacitance, which is the largest over the characteriser's sequence."""
    wave = toggling(tmp_path, "0")
    time = wave["time"]
    peak = CORNERS["typ"].vdd
    # VCLKk rises from 2.5 k ns, every 10 ns; periods 3 to 5 have settled
    charges = []
    for period in (3, 4, 5):
        start = period * 10e-9 + phase * 2.5e-9
        window = (time >= start) & (time <= start + 2.5e-9)
        # ngspice counts a source's current positive into its + node
        charges.append(-numpy.trapezoid(wave[f"i(vvclk{phase})"][window], time[window]) / peak)
    (cell,) = liberty.parse(TYPICAL.read_text()).find("cell", "ecrl_jkff_1")
    (pin,) = cell.find("pin", f"VCLK{phase}")
    entry = float(pin.attributes["capacitance"]) * 1e3
    found = max(charges) * 1e15
    print(f"VCLK{phase}: {found:.3f} fF by charge over swing while toggling, Liberty {entry:.3f} fF")
    assert found == pytest.approx(entry, rel=0.1)



# J to Q and Q_N of ecrl_jkff_1 with VCLK1 and VCLK4 held after a stored 0, 2.5 ns segment, 12 fF

@pytest.fixture(scope="module")
def jkff_data(tmp_path_factory):
    corner = CORNERS["typ"]
    text = string.Template((CASES / "jkff_data.sp").read_text()).substitute(
        models=MODELS, netlist=JKFF_NETLIST, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        load="12f")
    folder = tmp_path_factory.mktemp("jkff_data")
    ngspice.run_deck(text, folder, [])
    lines = (folder / "wave.txt").read_text().splitlines()
    wave = dict(zip(lines[0].split(), numpy.loadtxt(lines[1:], ndmin=2).T))
    time, j = wave["time"], wave["v(j)"]
    peak = corner.vdd
    found = {}
    # J rises at 20 ns with K = 0 and at 45 ns with K = 1, and falls 10 ns later each time
    for rise in (20e-9, 45e-9):
        fall = rise + 10e-9
        for output, rising, falling in (("Q", rise, fall), ("Q_N", fall, rise)):
            wave_out = wave[f"v({output.lower()})"]
            # the input's own threshold: 50% as it rises, 80% as it falls
            trigger = {rise: crossing(time, j, 0.5 * peak, "rise", rise),
                       fall: crossing(time, j, 0.8 * peak, "fall", fall)}
            entries = {
                "cell_rise": crossing(time, wave_out, 0.5 * peak, "rise", rising) - trigger[rising],
                "rise_transition": (crossing(time, wave_out, 0.8 * peak, "rise", rising)
                                    - crossing(time, wave_out, 0.2 * peak, "rise", rising)),
                "cell_fall": crossing(time, wave_out, 0.8 * peak, "fall", falling) - trigger[falling],
                "fall_transition": (crossing(time, wave_out, 0.7 * peak, "fall", falling)
                                    - crossing(time, wave_out, 0.9 * peak, "fall", falling)),
            }
            for name, value in entries.items():
                found.setdefault((output, name), []).append(value)
    found["J rising"] = crossing(time, j, 0.8 * peak, "rise", 20e-9) - crossing(time, j, 0.2 * peak, "rise", 20e-9)
    found["stored"] = float(numpy.interp(35e-9, time, wave["v(q3_n)"])) / peak
    # the Liberty holds the slower of the two side states
    return {key: max(value) if isinstance(value, list) else value for key, value in found.items()}


def jkff_data_entry(output, name, row, column):
    (cell,) = liberty.parse(TYPICAL.read_text()).find("cell", "ecrl_jkff_1")
    (pin,) = cell.find("pin", output)
    (timing,) = [timing for timing in pin.find("timing") if timing.attributes["related_pin"] == "J"]
    assert timing.attributes["when"] == "VCLK1 & VCLK4"
    (group,) = timing.find(name)
    index_1, index_2, values = liberty.read_table(group)
    return index_1[row], index_2[column], values[row][column]


def test_jkff_data_deck_holds_its_state(jkff_data):
    index, _, _ = jkff_data_entry("Q", "cell_rise", 1, 2)
    assert jkff_data["J rising"] * 1e9 == pytest.approx(index, rel=1e-3)
    assert jkff_data["stored"] > 0.9


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("table", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
def test_data_arc_j_of_the_flip_flop(jkff_data, output, table):
    index, load, entry = jkff_data_entry(output, table, 1, 2)
    found = jkff_data[output, table] * 1e9
    print(f"J to {output} {table} at {index:g} ns, {load * 1e3:g} fF: {found:.5f} ns, Liberty {entry:.5f} ns")
    assert found == pytest.approx(entry, rel=0.05)
