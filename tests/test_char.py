import dataclasses
import re

import numpy
import pytest

from acorn_ecrl.char import CharError, characterise, decks, liberty, ngspice
from acorn_ecrl.char.results import TABLES, CellResult
from acorn_ecrl.char.run import SOURCE
from acorn_ecrl.char.settings import Thresholds, load_corners, load_settings
from acorn_ecrl.description import load_description
from acorn_ecrl.views.verilog import specify_delays
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ecrl_buf_1.spice"
CELL = "ecrl_buf_1"
FIRST_POINT = ["rd_0_0_0", "rs_0_0_0", "start_0_0_0", "level_0_0_0", "fd_0_0_0", "fs_0_0_0", "residue_0_0_0"]


@pytest.fixture(scope="module")
def settings():
    return load_settings(ROOT / "tech" / "char.toml")


@pytest.fixture(scope="module")
def typical():
    return load_corners(ROOT / "signoff" / "ecrl.limits.toml", ["typ"])[0]


@pytest.fixture(scope="module")
def description():
    return load_description(ROOT, CELL)


@pytest.fixture(scope="module")
def written(typical, settings):
    """Settings with the thresholds of the header written for them, as run.py builds them."""
    header = "\n".join(liberty.header(typical, settings, SOURCE)) + "\n}\n"
    return dataclasses.replace(settings, thresholds=liberty.read_thresholds(liberty.parse(header)))


def y_deck(description, corner, settings, points, drive="held", states=None):
    if states:
        description = dataclasses.replace(description, set_states=states["set"], reset_states=states["reset"])
    return decks.clock_deck(description, "Y", corner, settings, NETLIST, drive=drive, points=points)


def timing_table(library, output, related, name):
    (cell,) = library.find("cell", CELL)
    (pin,) = cell.find("pin", output)
    (timing,) = [timing for timing in pin.find("timing") if timing.attributes["related_pin"] == related]
    (group,) = timing.find(name)
    return liberty.read_table(group)


def typical_table(output, related, name):
    return timing_table(liberty.parse(TYPICAL.read_text()), output, related, name)


def crossing(time, wave, level, edge):
    """First time that `wave` passes `level` going `edge`, interpolated linearly."""
    sign = 1 if edge == "rise" else -1
    beyond = sign * (wave - level) >= 0
    for index in range(1, len(time)):
        if beyond[index] and not beyond[index - 1]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise AssertionError(f"no {edge} through {level:g}")


def transition(time, wave, window, edge, peak):
    first, second = window
    return crossing(time, wave, second * peak, edge) - crossing(time, wave, first * peak, edge)


def clock_wave(text, vdd):
    """The VCLK pwl of a clock deck, with the segment and wait of its first run put in."""
    names = {name: float(re.search(rf"^alterparam {name}=(\S+)", text, flags=re.MULTILINE).group(1))
             for name in ("seg", "wait")}
    names["vdd"] = vdd
    (points,) = re.findall(r"^vvclk vclk 0 pwl\((.*)\)$", text, flags=re.MULTILINE)

    def value(token):
        if token.startswith("{"):
            assert re.fullmatch(r"[\w\s*+/.]+", token.strip("{}"))
            return float(eval(token.strip("{}"), {"__builtins__": {}}, names))
        return float(token)

    values = [value(token) for token in points.split()]
    return numpy.array(values[0::2]), numpy.array(values[1::2])


# ngspice output

def test_good_output_reads():
    values = ngspice.read_measures((CASES / "good.out").read_text(), FIRST_POINT)
    assert values == {"rd_0_0_0": 3.211640e-10, "rs_0_0_0": 2.355839e-10, "start_0_0_0": 6.077296e-06,
                      "level_0_0_0": 1.2, "fd_0_0_0": 2.069546e-11, "fs_0_0_0": 3.134413e-10,
                      "residue_0_0_0": 4.931374e-01}


@pytest.mark.parametrize("case, message", [
    ("missing.out", "1 measures missing, first fd_0_0_0"),
    ("failed.out", "ngspice reported: meas tran fs_0_1_0"),
    ("error.out", "ngspice reported: Error: measure  fs_0_1_0"),
    ("nan.out", r"measure fd_0_0_0: fd_0_0_0\s+=\s+nan"),
    ("negative_nan.out", "measure fd_0_0_0 is nan"),
    ("garbled.out", "measure fd_0_0_0: cannot read '2.0695#46e-11'"),
    ("timestep.out", "ngspice reported: doAnalyses: TRAN:  Timestep too small"),
    ("aborted.out", r"ngspice reported: tran simulation\(s\) aborted"),
    ("twice.out", "measure fd_0_0_0 printed twice"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(CharError, match=message):
        ngspice.read_measures((CASES / case).read_text(), FIRST_POINT)


# side states

# two side states that raise Y, so every point is measured twice
TWO_SET_STATES = {"set": [{"A": 1, "A_N": 0}, {"A": 1, "A_N": 0}], "reset": [{"A": 0, "A_N": 1}]}


def test_slowest_either_order():
    assert characterise.slowest([3e-10, 4e-10]) == 4e-10
    assert characterise.slowest([4e-10, 3e-10]) == 4e-10


def test_slowest_of_nothing_fails():
    with pytest.raises(CharError):
        characterise.slowest([])


@pytest.mark.parametrize("first, second", [(3e-10, 4e-10), (4e-10, 3e-10)])
def test_table_takes_the_slower_side_state(description, typical, settings, first, second):
    deck = y_deck(description, typical, settings, [(2, 1)], states=TWO_SET_STATES)
    values = {measure.name: 1e-10 for measure in deck.measures}
    values.update({"rd_2_1_0": first, "rd_2_1_1": second, "fs_2_1_0": second, "fs_2_1_1": first})
    tables = characterise.gather(deck, values, settings)
    assert tables["Y", "VCLK", "cell_rise"][2, 1] == 4e-10
    assert tables["Y", "VCLK", "fall_transition"][2, 1] == 4e-10
    assert tables["Y", "VCLK", "cell_fall"][2, 1] == 1e-10
    assert numpy.isnan(tables["Y", "VCLK", "cell_rise"][2, 0])


def test_point_without_measures_is_refused(description, typical, settings):
    deck = y_deck(description, typical, settings, [(2, 1)])
    tables = characterise.gather(deck, {measure.name: 1e-10 for measure in deck.measures}, settings)
    with pytest.raises(CharError):
        characterise.arcs_of(tables, characterise.senses(description))


@pytest.mark.parametrize("first, second", [(1.10, 1.15), (1.15, 1.10)])
def test_summary_reports_the_lowest_level(description, typical, settings, first, second):
    deck = y_deck(description, typical, settings, [(2, 1)], states=TWO_SET_STATES)
    values = {measure.name: 1.2 if measure.kind == "level" else 0.3 for measure in deck.measures}
    # runs 0 and 2 are the two states after a wait of one segment
    values.update({"level_2_1_0": first, "level_2_1_2": second})
    assert f"{deck.folder}: level min {1.10 / 1.2:.3f} of the peak" in characterise.summary(deck, values)


def pin_values(deck):
    values = {measure.name: -1.8e-15 if measure.edge == "rise" else 1.7e-15 for measure in deck.measures}
    values.update({"ci_y": 1.405901e-08, "ci_y_n": 1.435963e-08})
    return values


@pytest.fixture(scope="module")
def pins(description, typical, settings):
    return decks.pin_deck(description, typical, settings, NETLIST)


@pytest.mark.parametrize("first, second", [(-8.15804e-15, -6.55115e-15), (-6.55115e-15, -8.15804e-15)])
def test_clock_takes_the_larger_rising_charge(pins, first, second):
    values = pin_values(pins)
    values.update({"qr_2": first, "qr_3": second})
    found = characterise.capacitances(pins, values, "VCLK")
    assert found["VCLK"]["capacitance"] == pytest.approx(8.15804e-15 / 1.2)


def test_output_capacitance_from_admittance(pins):
    # 1.405901e-08 S at 1 MHz over 2 pi: the 2.23756 fF the typical Liberty carries on Y
    found = characterise.capacitances(pins, pin_values(pins), "VCLK")
    assert found["Y"]["capacitance"] == pytest.approx(2.23756e-15, rel=1e-5)


@pytest.mark.parametrize("name, value", [("qr_0", 0.0), ("qf_3", -1e-18), ("ci_y", -1e-9)])
def test_pin_without_charge_fails(pins, name, value):
    values = pin_values(pins)
    values[name] = value
    with pytest.raises(CharError):
        characterise.capacitances(pins, values, "VCLK")


# the clock edge from the written header

def test_clock_edge_matches_the_table_index(written, typical, description):
    assert written.thresholds.slew("rise") == (0.2, 0.8)
    assert written.thresholds.slew("fall") == (0.9, 0.7)
    deck = y_deck(description, typical, written, [(1, 0)])
    time, wave = clock_wave(deck.text, typical.vdd)
    rising, _, _ = typical_table("Y", "VCLK", "cell_rise")
    falling, _, _ = typical_table("Y", "VCLK", "cell_fall")
    assert transition(time, wave, written.thresholds.slew("rise"), "rise", typical.vdd) * 1e9 == \
        pytest.approx(rising[1], rel=1e-9)
    assert transition(time, wave, written.thresholds.slew("fall"), "fall", typical.vdd) * 1e9 == \
        pytest.approx(falling[1], rel=1e-9)
    assert (rising[1], falling[1]) == (1.5, 0.5)


def test_other_header_thresholds_move_the_edge(typical, settings, description):
    other = dataclasses.replace(settings, thresholds=Thresholds(50, (10, 90), 80, (95, 65)))
    header = liberty.parse("\n".join(liberty.header(typical, other, SOURCE)) + "\n}\n")
    read = dataclasses.replace(other, thresholds=liberty.read_thresholds(header))
    (rising,) = header.find("lu_table_template", "ecrl_rise_5x4")
    (falling,) = header.find("lu_table_template", "ecrl_fall_5x4")
    deck = y_deck(description, typical, read, [(1, 0)])
    time, wave = clock_wave(deck.text, typical.vdd)
    rise = transition(time, wave, read.thresholds.slew("rise"), "rise", typical.vdd) * 1e9
    fall = transition(time, wave, read.thresholds.slew("fall"), "fall", typical.vdd) * 1e9
    assert (rise, fall) == (pytest.approx(2.0), pytest.approx(0.75))
    assert rise == pytest.approx(liberty.floats(rising.attributes["index_1"][0][0])[1])
    assert fall == pytest.approx(liberty.floats(falling.attributes["index_1"][0][0])[1])
    assert "rs_1_0_0 trig v(y) val=0.12 rise=1" in deck.text and "targ v(y) val=1.08 rise=1" in deck.text
    assert "fs_1_0_0 trig v(y) val=1.14 fall=1" in deck.text and "targ v(y) val=0.78 fall=1" in deck.text


# lookup past the grid

@pytest.mark.parametrize("case", ["segment_past_grid.toml", "load_past_grid.toml"])
def test_nominal_point_past_the_grid_is_refused(case):
    with pytest.raises(CharError):
        load_settings(CASES / case)


def test_nominal_point_at_the_grid_edge_loads():
    found = load_settings(CASES / "nominal_last.toml")
    assert (found.nominal_segment, found.nominal_load) == (pytest.approx(10e-9), pytest.approx(40e-15))


def table_entry(related, output, table, row, column):
    cell = liberty.parse(TYPICAL.read_text()).find("cell", CELL)[0]
    timing = [group for group in cell.find("pin", output)[0].find("timing")
              if group.attributes["related_pin"] == related][0]
    return liberty.read_table(timing.find(table)[0])[2][row][column]


def test_verilog_delays_at_the_nominal_point(settings):
    # 2.5 ns is the second segment and 4 fF the second load
    delays = {(related, output): (rise, fall) for related, output, rise, fall in
              specify_delays(CELL, TYPICAL, settings)}
    for related in ("VCLK", "A", "A_N"):
        assert delays[related, "Y"] == (table_entry(related, "Y", "cell_rise", 1, 1),
                                        table_entry(related, "Y", "cell_fall", 1, 1))


def test_verilog_delays_at_the_grid_edge():
    delays = {(related, output): (rise, fall) for related, output, rise, fall in
              specify_delays(CELL, TYPICAL, load_settings(CASES / "nominal_last.toml"))}
    assert delays["VCLK", "Y"] == (table_entry("VCLK", "Y", "cell_rise", 4, 3),
                                   table_entry("VCLK", "Y", "cell_fall", 4, 3))


@pytest.mark.parametrize("change", [{"nominal_segment": 10.001e-9}, {"nominal_load": 40.001e-15},
                                    {"nominal_segment": 3e-9}])
def test_verilog_delays_off_the_grid_fail(settings, change):
    with pytest.raises(CharError):
        specify_delays(CELL, TYPICAL, dataclasses.replace(settings, **change))


def test_liberty_without_cell_fall_fails(tmp_path, settings):
    whole = TYPICAL.read_text()
    start = whole.index(f"cell ({CELL})")
    tail, count = re.subn(r"        cell_fall \(\w+\) \{.*?\n        \}\n", "", whole[start:], count=1,
                          flags=re.DOTALL)
    assert count == 1
    text = whole[:start] + tail
    path = tmp_path / "typical.lib"
    path.write_text(text)
    with pytest.raises(CharError):
        specify_delays(CELL, path, settings)


def test_verilog_delays_on_a_grid_with_tripled_segment(tmp_path, typical, settings, description):
    grid = dataclasses.replace(settings, segments=(1.5e-9, 4.5e-9), loads=(4e-15,), nominal_segment=1.5e-9,
                               nominal_load=4e-15)
    tables = {}
    for output in ("Y", "Y_N"):
        for related in ("A", "A_N", "VCLK"):
            for offset, name in enumerate(TABLES.values()):
                tables[output, related, name] = numpy.array([[1.0 + offset], [2.0 + offset]]) * 1e-9
    capacitance = {port: {"capacitance": 1e-15, "rise_capacitance": 1e-15, "fall_capacitance": 1e-15}
                   for port in description.ports}
    result = CellResult(CELL, typical, 1.0, description,
                        characterise.arcs_of(tables, characterise.senses(description)), capacitance, [])
    path = tmp_path / "tripled.lib"
    path.write_text(liberty.library(typical, grid, [result], SOURCE))
    delays = {(related, output): (rise, fall) for related, output, rise, fall in specify_delays(CELL, path, grid)}
    assert delays["VCLK", "Y"] == pytest.approx((1.0, 3.0))


# Liberty reading

def test_committed_liberty_reads():
    library = liberty.parse(TYPICAL.read_text())
    _, loads, values = timing_table(library, "Y", "VCLK", "cell_fall")
    assert loads == [0.001, 0.004, 0.012, 0.04]
    assert values[1][0] == 0.0208561


def cut_after(marker, extra=0):
    text = TYPICAL.read_text()
    return text[:text.index(marker) + len(marker) + extra]


def garbled_cases():
    text = TYPICAL.read_text()
    table = 'index_1 ("0.9, 1.5, 2.4, 3.9, 6");\n          index_2'
    return [
        pytest.param(text + "}\n", id="extra closing brace"),
        pytest.param(text.rstrip()[:-1], id="last brace missing"),
        pytest.param(text.replace("timing () {", "timing () {{", 1), id="extra opening brace"),
        pytest.param(cut_after('values ("', 8), id="cut inside a string"),
        pytest.param(cut_after("  cell (ecrl_buf_1) {\n"), id="cut after a group opens"),
        pytest.param(cut_after("library ("), id="cut after an open parenthesis"),
        pytest.param(cut_after("delay_model :"), id="cut after a colon"),
        pytest.param(text.replace(table, table.replace('")', '"'), 1), id="parenthesis missing"),
    ]


@pytest.mark.parametrize("text", garbled_cases())
def test_garbled_liberty_fails(text):
    with pytest.raises(CharError):
        liberty.parse(text)


def test_garbled_table_value_fails():
    library = liberty.parse(TYPICAL.read_text().replace("0.0208561", "0.02085#61"))
    with pytest.raises(CharError):
        timing_table(library, "Y", "VCLK", "cell_fall")


# levels

@pytest.mark.parametrize("kind, share, reported", [
    ("level", 0.9 - 1e-6, True),
    ("level", 0.9 + 1e-6, False),
    ("residue", 0.7, True),
    ("residue", 0.7 + 1e-6, True),
    ("residue", 0.7 - 1e-6, False),
])
def test_check_levels_at_the_limits(description, typical, settings, kind, share, reported):
    deck = y_deck(description, typical, settings, [(0, 3)])
    values = {measure.name: {"level": 1.2, "residue": 0.5}.get(measure.kind, 1e-10) for measure in deck.measures}
    values.update({"level_0_3_0": 1.2, "residue_0_3_0": 0.5, f"{kind}_0_3_0": share * typical.vdd})
    problems = characterise.check_levels(deck, values, settings)
    assert len(problems) == int(reported)
    if reported:
        assert "at 1.5 ns, 40 fF" in problems[0] and {"level": "high level", "residue": "residue"}[kind] in problems[0]


# held against pipeline drive

@pytest.mark.ngspice
def test_pipeline_drive_moves_the_recovery_delay(tmp_path, written, typical, description):
    assert (written.segments[1], written.loads[0]) == (2.5e-9, 1e-15)
    fall = {}
    for drive in ("held", "pipeline"):
        deck = y_deck(description, typical, written, [(1, 0)], drive)
        values, _ = ngspice.run_deck(deck.text, tmp_path / drive, [measure.name for measure in deck.measures])
        fall[drive] = values["fd_1_0_0"] * 1e9
    _, _, entries = typical_table("Y", "VCLK", "cell_fall")
    print(f"VCLK to Y fall at 2.5 ns, 1 fF: held {fall['held'] * 1e3:.3f} ps,"
          f" pipeline {fall['pipeline'] * 1e3:.3f} ps, Liberty {entries[1][0] * 1e3:.3f} ps")
    assert abs(fall["pipeline"] - fall["held"]) > 0.05 * fall["held"]
    assert fall["held"] == pytest.approx(entries[1][0], rel=0.02)


def test_readable_values_keep_what_can_be_read():
    text = "level_0_3_0 = 9.3e-01\nfs_0_3_0 = nan\nrd_0_3_0 = 1.x\nError: measure fs_0_3_0 failed!\n"
    assert ngspice.readable_values(text) == {"level_0_3_0": 0.93}


@pytest.mark.parametrize("root", [None, "/nokit"])
def test_kit_folder_must_exist(monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(CharError):
        ngspice.kit_ngspice()


# waits before the measured rise

def test_each_state_runs_after_both_waits(description, typical, settings):
    deck = y_deck(description, typical, settings, [(1, 0)])
    waits = re.findall(r"^alterparam wait=(\S+)$", deck.text, flags=re.MULTILINE)
    assert [float(wait) for wait in waits] == [pytest.approx(2.5e-9), pytest.approx(20e-9)]
    assert {measure.state for measure in deck.measures} == {0, 1}


@pytest.mark.parametrize("wait, refused", [(10, True), (10.001, False)])
def test_long_wait_must_pass_every_segment(tmp_path, wait, refused):
    text = (ROOT / "tech" / "char.toml").read_text()
    path = tmp_path / "char.toml"
    path.write_text(re.sub(r"^long_wait_ns = .*$", f"long_wait_ns = {wait}", text, flags=re.MULTILINE))
    if refused:
        with pytest.raises(CharError, match="long wait"):
            load_settings(path)
    else:
        assert load_settings(path).long_wait == pytest.approx(wait * 1e-9)


def test_missing_long_wait_fails(tmp_path):
    text = (ROOT / "tech" / "char.toml").read_text()
    path = tmp_path / "char.toml"
    path.write_text(re.sub(r"^long_wait_ns = .*$", "", text, flags=re.MULTILINE))
    with pytest.raises(CharError, match="long_wait_ns"):
        load_settings(path)


def test_single_rail_arc_may_have_one_edge(tmp_path, settings):
    whole = TYPICAL.read_text()
    start = whole.index(f"cell ({CELL})")
    tail = re.sub(r"        cell_fall \(\w+\) \{.*?\n        \}\n", "", whole[start:], count=1, flags=re.DOTALL)
    path = tmp_path / "typical.lib"
    path.write_text(whole[:start] + tail)
    # the first arc written is from A; read as a single-rail input, its fall delay is its rise delay
    delays = specify_delays(CELL, path, settings, singles=("A",))
    related, output, rise, fall = delays[0]
    assert related == "A" and rise == fall


def test_merged_tables_fill_each_other_and_keep_the_slower():
    nan = numpy.nan
    first = {("Y", "VCLK", "cell_rise"): numpy.array([[1.0, nan], [nan, 4.0]])}
    second = {("Y", "VCLK", "cell_rise"): numpy.array([[nan, 2.0], [3.0, 5.0]]),
              ("Y", "VCLK", "cell_fall"): numpy.array([[1.0, 1.0], [1.0, 1.0]])}
    for one, other in ((first, second), (second, first)):
        merged = characterise.merge(one, other)
        assert merged["Y", "VCLK", "cell_rise"].tolist() == [[1.0, 2.0], [3.0, 5.0]]
        assert merged["Y", "VCLK", "cell_fall"].tolist() == [[1.0, 1.0], [1.0, 1.0]]
