import dataclasses
import importlib.util
import os
import re
import string
import subprocess
import sys

import numpy
import pytest

from acorn_ecrl.char import CharError, characterise, decks, liberty, ngspice, setuphold
from acorn_ecrl.char.constraints import disturbed, works
from acorn_ecrl.char.results import KINDS
from acorn_ecrl.char.settings import load_corners, load_settings
from acorn_ecrl.description import load_description
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "constraints"
TYPICAL = ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ecrl_buf_1.spice"
CELL = "ecrl_buf_1"
SETTINGS = load_settings(ROOT / "tech" / "char.toml")
TYP = load_corners(ROOT / "signoff" / "ecrl.limits.toml", ["typ"])[0]
SEGMENT = SETTINGS.nominal_segment
LOADS = [SETTINGS.loads[0], SETTINGS.loads[-1]]

spec = importlib.util.spec_from_file_location("constraint_bench", ROOT / "benches" / "constraints.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def description(cell=CELL):
    return load_description(ROOT, cell)


def typical_library(text=None):
    return liberty.parse(text if text is not None else TYPICAL.read_text())


def typical_entries(text=None):
    library = typical_library(text)
    return bench.entries(library, CELL, liberty.read_thresholds(library))


def nominal(columns):
    """The entry of a table at the 100 MHz segment."""
    (entry,) = [entry for segment, entry in columns if segment == pytest.approx(SEGMENT, rel=1e-6)]
    return entry


# side states

def test_buffer_has_one_case_per_pin_and_kind():
    (case,) = setuphold.cases(description(), "A", "setup_rising")
    assert dict(case.values) == {"A": (0, 1, 1)}
    assert dict(case.expected) == {"Y": 1, "Y_N": 0} and case.old == "Y_N"
    (case,) = setuphold.cases(description(), "A_N", "hold_falling")
    assert dict(case.values) == {"A": (0, 1, 0)}
    assert dict(case.expected) == {"Y": 1, "Y_N": 0}


@pytest.mark.parametrize("pin", ["A", "A_N", "B", "B_N"])
def test_and_gate_pin_decides_only_with_the_other_input_high(pin):
    found = setuphold.cases(description("ecrl_and2_1"), pin, "setup_rising")
    other = "B" if pin.startswith("A") else "A"
    assert [dict(case.values)[other] for case in found] == [(1, 1, 1), (1, 1, 1)]
    # the other input both from a stage and tied, as the counter's T0 is
    assert [case.held for case in found] == [False, True]
    assert [case.side for case in found] == [f"{other}=1 pipeline", f"{other}=1 held"]


def test_held_side_input_is_a_static_source():
    and2 = description("ecrl_and2_1")
    pipeline, held = setuphold.cases(and2, "A", "hold_falling")
    driven = "\n".join(setuphold.body(and2, description(), "A", "hold_falling", pipeline))
    tied = "\n".join(setuphold.body(and2, description(), "A", "hold_falling", held))
    assert "xdrive_b " in driven and "vheld_b " not in driven
    assert "xdrive_b " not in tied
    assert "vheld_b b 0 {v1_b*vdd}" in tied and "vheld_b_n b_n 0 {(1-v1_b)*vdd}" in tied
    # the tested pair still comes from a stage
    assert "xdrive_a " in tied


def test_single_rail_inputs_move_against_each_other():
    srff = description("ecrl_srff_1")
    (case,) = setuphold.cases(srff, "S", "setup_rising")
    assert dict(case.values) == {"S": (0, 1, 1), "R": (1, 0, 0)}
    assert dict(case.expected) == {"Q": 1, "Q_N": 0} and case.old == "Q_N" and not case.held
    assert case.side == "R=100 pipeline"
    (case,) = setuphold.cases(srff, "R", "hold_falling")
    assert dict(case.values) == {"R": (1, 0, 1), "S": (0, 1, 0)}
    assert dict(case.expected) == {"Q": 1, "Q_N": 0}


def test_single_rail_input_is_the_true_output_of_its_own_stage():
    srff = description("ecrl_srff_1")
    (case,) = setuphold.cases(srff, "S", "hold_falling")
    text = "\n".join(setuphold.body(srff, description(), "S", "hold_falling", case))
    # S is an ideal edge here, so its stage drives a spare node; R comes from its stage
    assert "xdrive_s in_s in_s_n spare spare_s clk_tested vdd vss ecrl_buf_1" in text
    assert "xdrive_r in_r in_r_n r spare_r clk_drive vdd vss ecrl_buf_1" in text
    assert "vs s 0 pwl(" in text


# the drive's reach

@pytest.mark.parametrize("kind, share, inside", [
    ("setup_rising", 3.0, True), ("setup_rising", 3.0001, False), ("setup_rising", -1.0001, False),
    ("hold_rising", 2.0, True), ("hold_rising", 2.0001, False), ("hold_rising", -0.5001, False),
    ("hold_falling", 5.0, True), ("hold_falling", -1.0001, False),
])
def test_reach_of_the_drive(kind, share, inside):
    assert setuphold.within_reach(KINDS[kind], SEGMENT, share * SEGMENT) == inside


# the search takes the worst side state and load

class Scripted(setuphold.Family):
    """A family whose cell works while the move stays below a limit for each load."""

    def __init__(self, limits, cases=1):
        self.kind = KINDS["setup_rising"]
        self.pin = "A"
        self.cases = setuphold.cases(description(), "A", "setup_rising") * cases
        self.limits = limits
        self.zero = {}

    def run(self, case, segment, load, move):
        if not setuphold.within_reach(self.kind, segment, move):
            raise setuphold.OutOfReach("out of reach")
        # the entry falls one for one as the stage before lags
        return setuphold.Outcome(1e-9 - move, {}, 0.5, move <= self.limits[load])


@pytest.mark.parametrize("limits", [{LOADS[0]: 4e-9, LOADS[1]: 2e-9}, {LOADS[0]: 2e-9, LOADS[1]: 4e-9}])
def test_search_takes_the_largest_entry_in_either_order(limits):
    found = Scripted(limits).search(SEGMENT, LOADS, 7)
    decider = min(limits, key=limits.get)
    assert found.load == decider
    assert 1e-9 - limits[decider] <= found.entry < 1e-9 - limits[decider] + found.step
    assert found.step == pytest.approx(2.5 * SEGMENT / 128)


def test_search_that_never_fails_ends_at_the_search_end():
    found = Scripted({LOADS[0]: 1.0, LOADS[1]: 1.0}).search(SEGMENT, LOADS, 7)
    assert found.whole == 2
    assert found.entry == pytest.approx(1e-9 - 2.5 * SEGMENT)


def test_search_end_entry_is_a_miss_of_the_check():
    family = Scripted({LOADS[0]: 1.0, LOADS[1]: 1.0})
    found = family.search(SEGMENT, LOADS, 7)
    problem, _ = family.check(found.entry, SEGMENT, LOADS, 7)
    assert "still works" in problem or "out of reach" in problem


def test_check_needs_every_load_at_the_entry():
    family = Scripted({LOADS[0]: 4e-9, LOADS[1]: 2e-9})
    assert family.check(1e-9 - 2e-9, SEGMENT, LOADS, 7)[0] == ""
    assert "fails at its entry" in family.check(1e-9 - 3e-9, SEGMENT, LOADS, 7)[0]
    assert "still works" in family.check(1e-9 - 1e-9, SEGMENT, LOADS, 7)[0]


def test_entry_the_drive_cannot_place_is_a_miss():
    family = Scripted({LOADS[0]: 4e-9, LOADS[1]: 2e-9})
    problem, _ = family.check(1e-9 - 3.2 * SEGMENT, SEGMENT, LOADS, 7)
    assert "cannot move" in problem or "out of reach" in problem


# the Liberty tables

def test_typical_liberty_has_every_entry_of_the_buffer():
    written = typical_entries()
    assert set(written) == set(characterise.constraint_families(description()))
    for columns in written.values():
        assert [segment for segment, _ in columns] == pytest.approx(list(SETTINGS.segments), rel=1e-6)


def test_liberty_without_constraints_is_refused(tmp_path):
    text = re.sub(r"      timing \(\) \{\n        related_pin : \"VCLK\d*\";\n        timing_type : (setup|hold)_\w+;"
                  r".*?\n      \}\n", "", TYPICAL.read_text(), flags=re.DOTALL)
    assert "timing_type : setup" not in text and "cell_rise" in text
    library = typical_library(text)
    assert bench.entries(library, CELL, liberty.read_thresholds(library)) == {}
    with pytest.raises(CharError, match="has no"):
        bench.check_cell(description(), description(), {}, [], tmp_path, TYP.vdd,
                         liberty.read_thresholds(library), SETTINGS)


SETUP_TABLE = re.compile(r'(timing_type : setup_rising;\s*rise_constraint \(\w+\) \{\s*index_1 \(")([^"]*)'
                         r'("\);\s*values \(")([^"]*)(")')


def edit_setup_table(index=None, values=None):
    """The typical Liberty with the first setup table of the cell rewritten in its index or values."""
    def rewrite(found):
        return (found[1] + (index(found[2]) if index else found[2]) + found[3]
                + (values(found[4]) if values else found[4]) + found[5])
    # the first table of ecrl_buf_1, whatever cells come before it
    whole = TYPICAL.read_text()
    start = whole.index(f"cell ({CELL})")
    tail, count = SETUP_TABLE.subn(rewrite, whole[start:], count=1)
    assert count == 1 and tail != whole[start:]
    return whole[:start] + tail


def second(values):
    return [value.strip() for value in values.split(",")][1]


@pytest.mark.parametrize("text, message", [
    (lambda: edit_setup_table(values=lambda values: values.replace(second(values), second(values)[:3] + "#")),
     "numbers"),
    (lambda: edit_setup_table(values=lambda values: values.split(",", 1)[1]), "fit"),
    (lambda: edit_setup_table(index=lambda index: index.replace("0.9", "0")), "index"),
    (lambda: edit_setup_table(index=lambda index: index.replace("0.9", "-0.9")), "index"),
    (lambda: TYPICAL.read_text().replace("cell (ecrl_buf_1)", "cell (ecrl_buf_2)"), "no cell"),
])
def test_garbled_constraint_tables_are_errors(text, message):
    with pytest.raises(CharError, match=message):
        typical_entries(text())


def test_every_column_is_checked_at_its_own_segment():
    # a rising clock's 20-80% transition is 0.6 of its segment
    columns = typical_entries(edit_setup_table(index=lambda index: index.replace("1.5", "1.6")))["A", "setup_rising"]
    assert [segment * 1e9 for segment, _ in columns] == pytest.approx([1.5, 1.6 / 0.6, 4.0, 6.5, 10.0])


def test_bench_error_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="nokit", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(NETLIST),
                       PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "benches/constraints.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "misses" not in done.stdout and "no corner nokit" in done.stderr


# simulated

def preamble(corner=TYP, netlist=NETLIST):
    return decks.header(CELL, "test", corner, netlist, {})


@pytest.mark.ngspice
@pytest.mark.parametrize("factor", [1, 2, 0.5])
def test_setup_of_a_moved_by_a_factor_of_two_is_caught(tmp_path, factor):
    # setup_rising of A at typ and 2.5 ns is about 0.17 ns, over three bisection steps of 48.8 ps
    entry = nominal(typical_entries()["A", "setup_rising"])
    assert abs(entry) > 3 * 2.5 * SEGMENT / 2 ** SETTINGS.bisection_steps
    with setuphold.Family(description(), description(), "A", "setup_rising", preamble(),
                          tmp_path, TYP.vdd, liberty.read_thresholds(typical_library())) as family:
        problem, _ = family.check(entry * factor, SEGMENT, LOADS, SETTINGS.bisection_steps)
    assert (problem == "") == (factor == 1), problem


@pytest.mark.ngspice
def test_ngspice_failure_is_an_error(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(NETLIST.read_text().replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(CharError):
        with setuphold.Family(description(), description(), "A", "hold_rising",
                              preamble(netlist=broken), tmp_path / "run", TYP.vdd,
                              liberty.read_thresholds(typical_library())) as family:
            family.search(SEGMENT, LOADS, 7)


def sweep(folder, lags, load):
    """For each lag of the stage before, the least Y and the most Y_N over the judged part of the
    hold, and A's half-way time."""
    text = string.Template((CASES / "setup_a.sp").read_text()).substitute(
        models=ngspice.kit_ngspice() / "models", netlist=NETLIST, process=TYP.process, temp=f"{TYP.temp:g}",
        vdd=f"{TYP.vdd:g}", half=f"{TYP.vdd / 2:g}", high=f"{0.9 * TYP.vdd:g}", low=f"{0.1 * TYP.vdd:g}",
        resolution=f"{setuphold.PLACED * SEGMENT:g}", step="10p", load=f"{load:g}",
        lags=" ".join(f"{lag:g}" for lag in lags))
    return swept(text, folder, "y", "a", lags)


def swept(text, folder, output, data, lags):
    """The runs of a separate sweep deck: the least true output, the most false one and the data
    edge's half-way time for each lag, after the reference line."""
    ngspice.run_deck(text, folder, [])
    printed = (folder / "deck.out").read_text()
    assert re.search(rf"(?m)^reference {output}_from = \S+ {output}_n_from = \S+", printed), printed[-2000:]
    runs, current = [], {}
    for name, value in re.findall(rf"(?m)^({output}_least|{output}_n_most|{data}_half|lag)\s*=\s*(\S+)", printed):
        current[name] = float(value)
        if name == "lag":
            runs.append(current)
            current = {}
    assert len(runs) == len(lags)
    return runs


@pytest.mark.ngspice
def test_setup_of_a_against_a_separate_sweep(tmp_path):
    """The stage before lags in 10 ps steps on a deck written apart from the characteriser's,
    which judges each run over the hold with ngspice's own measures, and the typical entry must
    lie between the last lag that works and the first that fails."""
    entry = nominal(typical_entries()["A", "setup_rising"])
    step = 2.5 * SEGMENT / 2 ** SETTINGS.bisection_steps
    # the stage before's output crosses half the peak some 2.1 ns before VCLK does when it does not lag
    lags = [1.85e-9 + 10e-12 * index for index in range(21)]
    runs = sweep(tmp_path, lags, 40e-15)
    setup = [13.75e-9 - run["a_half"] for run in runs]
    working = [run["y_least"] >= 0.9 * TYP.vdd and run["y_n_most"] <= 0.1 * TYP.vdd for run in runs]
    assert working[0] and not working[-1]
    first_failing = working.index(False)
    assert all(working[:first_failing]) and not any(working[first_failing:])
    print(f"setup of A at typ, 2.5 ns, 40 fF: works at {setup[first_failing - 1] * 1e9:.3f} ns, fails at"
          f" {setup[first_failing] * 1e9:.3f} ns; Liberty {entry * 1e9:.3f} ns")
    assert setup[first_failing] < entry <= setup[first_failing - 1] + step


class GivesUp:
    """A session whose first `failures` transients give up on their time step."""

    def __init__(self, failures):
        self.failures = failures
        self.steps = []

    def transient(self, parameters, stop, step, measures, vectors=()):
        self.steps.append(step)
        if len(self.steps) <= self.failures:
            raise ngspice.StepError("timestep too small")
        waves = {"time": numpy.array([0.0, 20e-9]), "v(y)": numpy.full(2, TYP.vdd), "v(y_n)": numpy.zeros(2)}
        return {"data": 12e-9, "peak": TYP.vdd}, waves


@pytest.mark.parametrize("failures, runs", [(0, 1), (1, 2)])
def test_transient_that_gives_up_runs_once_more_with_a_shorter_step(failures, runs):
    family = setuphold.Family.__new__(setuphold.Family)
    family.kind, family.pin, family.vdd = KINDS["setup_rising"], "A", TYP.vdd
    family.lead = 0
    family.thresholds = liberty.read_thresholds(typical_library())
    family.sessions = {False: GivesUp(failures)}
    family.settled, family.unmoved = {}, {}
    (case,) = setuphold.cases(description(), "A", "setup_rising")
    assert family.run(case, SEGMENT, LOADS[0], 0.0).works
    assert family.sessions[False].steps == [setuphold.STEP_SHARE * SEGMENT, setuphold.STEP_SHARE / 4 * SEGMENT][:runs]


def test_second_give_up_is_an_error():
    family = setuphold.Family.__new__(setuphold.Family)
    family.kind, family.pin, family.vdd = KINDS["setup_rising"], "A", TYP.vdd
    family.lead = 0
    family.thresholds = liberty.read_thresholds(typical_library())
    family.sessions = {False: GivesUp(2)}
    family.settled, family.unmoved = {}, {}
    (case,) = setuphold.cases(description(), "A", "setup_rising")
    with pytest.raises(CharError, match="timestep"):
        family.run(case, SEGMENT, LOADS[0], 0.0)


def test_session_reports_a_step_that_gives_up(tmp_path):
    printed = "doAnalyses: TRAN:  Timestep too small; time = 2.3e-08\nlevel_y = 1.2\n"
    session = ngspice.Session.__new__(ngspice.Session)
    session.folder, session.transients = tmp_path, 0
    session.send = lambda commands: printed
    with pytest.raises(ngspice.StepError):
        session.transient({"seg": 1e-9}, 1e-8, 1e-11, ["meas tran level_y find v(y) at=1e-9"])


class Flat:
    """A session whose outputs stay at fixed levels, Y at `high` and Y_N at 0 V."""

    def __init__(self, high):
        self.high = high

    def transient(self, parameters, stop, step, measures, vectors=()):
        time = numpy.linspace(0.0, stop, 50)
        return {"data": 12e-9, "peak": TYP.vdd}, {"time": time, "v(y)": numpy.full(50, self.high),
                                                   "v(y_n)": numpy.zeros(50)}


def flat_family(high):
    family = setuphold.Family.__new__(setuphold.Family)
    family.kind, family.pin, family.vdd = KINDS["setup_rising"], "A", TYP.vdd
    family.lead = 0
    family.thresholds = liberty.read_thresholds(typical_library())
    family.sessions = {False: Flat(high)}
    family.settled, family.unmoved = {}, {}
    return family


def test_reference_that_never_settles_is_an_error():
    (case,) = setuphold.cases(description(), "A", "setup_rising")
    with pytest.raises(CharError, match="the reference run fails, Y never settles"):
        flat_family(0.89 * TYP.vdd).run(case, SEGMENT, LOADS[0], 0.0)
    assert flat_family(0.91 * TYP.vdd).run(case, SEGMENT, LOADS[0], 0.0).works


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="design review F1: a hold_falling entry judges this stage's hold only, so the"
                                       " stage may flip in its recovery while the stage after is open; listed as"
                                       " plan:timing:hold_falling_next_stage")
def test_stage_after_holds_at_the_hold_falling_entry(tmp_path):
    """ecrl_buf_1 with A_N rising at its typical hold_falling entry (2.5 ns, 1 fF), and an ecrl_buf_1
    on the next phase, which must end its hold at the value the tested stage held."""
    entry = nominal(typical_entries()["A_N", "hold_falling"])
    thresholds = liberty.read_thresholds(typical_library())
    (case,) = setuphold.cases(description(), "A_N", "hold_falling")
    # the ideal edge's 50% point sits at the entry after the clock's 80% fall point
    clock = (setuphold.JUDGE + 1 - thresholds.delay("fall")) * SEGMENT
    move = (8 + thresholds.delay("rise")) * SEGMENT - (clock + entry)
    lines = preamble() + setuphold.body(description(), description(), "A_N", "hold_falling", case)
    lines += [
        "xnext y y_n z z_n vclk_next vdd vss ecrl_buf_1",
        "vvclk_next vclk_next 0 pwl(0 0 {2*seg} 0 {3*seg} {vdd} {4*seg} {vdd} {5*seg} 0 {6*seg} 0 {7*seg} {vdd}"
        " {8*seg} {vdd} {9*seg} 0)",
        "cload_z z 0 {load}",
        "cload_z_n z_n 0 {load}",
        ".control",
        f"alterparam seg={SEGMENT:g}",
        f"alterparam load={LOADS[0]:g}",
        f"alterparam move={move:.6g}",
        "reset",
        f"tran {SEGMENT / 400:g} {9 * SEGMENT:g} 0 {SEGMENT / 400:g}",
        f"meas tran y_least min v(y) from={6 * SEGMENT:g} to={7 * SEGMENT:g}",
        f"meas tran z_end find v(z) at={8 * SEGMENT:g}",
        f"meas tran z_n_end find v(z_n) at={8 * SEGMENT:g}",
        ".endc",
        ".end",
        "",
    ]
    values, _ = ngspice.run_deck("\n".join(lines), tmp_path, ["y_least", "z_end", "z_n_end"])
    print(f"at {entry * 1e9:.3f} ns: Y at least {values['y_least'] / TYP.vdd:.3f} of the peak in its hold, the"
          f" stage after ends its hold at Z {values['z_end'] / TYP.vdd:.3f}, Z_N {values['z_n_end'] / TYP.vdd:.3f}")
    # the tested stage itself works in its hold
    assert values["y_least"] >= 0.9 * TYP.vdd
    assert works({"Z": values["z_end"], "Z_N": values["z_n_end"]}, {"Z": 1, "Z_N": 0}, TYP.vdd)


class Spent:
    def __init__(self, seconds, transients):
        self.seconds, self.transients = seconds, transients


def test_cost_of_a_family_counts_both_sessions():
    family = setuphold.Family.__new__(setuphold.Family)
    family.sessions = {False: Spent(17.2, 90), True: Spent(12.8, 91)}
    assert family.seconds == pytest.approx(30.0)
    assert family.transients == 181


def test_other_single_rail_input_keeps_its_own_clock_in_a_hold_search():
    srff = description("ecrl_srff_1")
    (case,) = setuphold.cases(srff, "S", "hold_rising")
    text = "\n".join(setuphold.body(srff, description(), "S", "hold_rising", case))
    # S's stage takes its next value at its moved fall, R's at the middle of its own wait
    assert "{7*seg-move+1e-10} {v2_s*vdd}" in text
    assert "{7.5*seg+1e-10} {v2_r*vdd}" in text


@pytest.mark.ngspice
def test_setup_of_j_against_a_separate_sweep(tmp_path):
    """The setup of J of ecrl_jkff_1 at typ, 2.5 ns, 40 fF on Q and 1 fF on Q3, K held at 1, on a deck
    written apart from the search, with its own history of two resets. By the definition the
    cell works at the typical entry and later, and fails once J moves the disturbance later."""
    library = typical_library()
    entry = nominal(bench.entries(library, "ecrl_jkff_1", liberty.read_thresholds(library))["J", "setup_rising"])
    step = 2.5 * SEGMENT / 2 ** SETTINGS.bisection_steps
    lags = [1.35e-9 + 25e-12 * index for index in range(21)]
    jkff, buffer = ROOT / "build" / "extracted" / "ecrl_jkff_1.spice", NETLIST
    text = string.Template((CASES / "setup_j.sp").read_text()).substitute(
        models=ngspice.kit_ngspice() / "models", netlist=f"{jkff}\n.include {buffer}", process=TYP.process,
        temp=f"{TYP.temp:g}", vdd=f"{TYP.vdd:g}", half=f"{TYP.vdd / 2:g}", high=f"{0.9 * TYP.vdd:g}",
        low=f"{0.1 * TYP.vdd:g}", resolution=f"{setuphold.PLACED * SEGMENT:g}", step="10p", load="40f", fed="1f",
        lags=" ".join(f"{lag:g}" for lag in lags))
    runs = swept(text, tmp_path, "q", "j", lags)
    # VCLK1 crosses half the peak at 23.75 ns in the judged period
    setup = [23.75e-9 - run["j_half"] for run in runs]
    working = [run["q_least"] >= 0.9 * TYP.vdd and run["q_n_most"] <= 0.1 * TYP.vdd for run in runs]
    print("setup of J at typ, 2.5 ns, 40 fF: " + " ".join(f"{value * 1e9:.3f}{'+' if good else '-'}"
                                                           for value, good in zip(setup, working))
          + f"; Liberty {entry * 1e9:.3f} ns")
    first_failing = working.index(False)
    assert all(working[:first_failing]) and not any(working[first_failing:])
    assert setup[first_failing] < entry
    assert setup[-1] <= disturbed(entry, step) < setup[first_failing]
