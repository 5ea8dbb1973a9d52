import importlib.util
import re
import sys

import pytest

from acorn_ecrl.char import CharError
from conftest import ROOT

sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("widths", ROOT / "tools" / "widths.py")
widths = importlib.util.module_from_spec(spec)
spec.loader.exec_module(widths)

CDL = ROOT / "cells" / "ecrl_and2_1" / "ecrl_and2_1.cdl"
NETLIST = """* ecrl_and2_1, extracted by Magic
.subckt ecrl_and2_1 A A_N B B_N Y Y_N VCLK VDD VSS
X0 Y_N A stack VSS sg13_lv_nmos ad=0.255p w=0.75u l=0.13u
X1 Y_N Y VCLK VDD sg13_lv_pmos ad=0.17p w=0.5u l=0.13u
X4 stack B VSS VSS sg13_lv_nmos ad=67.5f w=0.75u l=0.13u
X5 VSS B_N Y VSS sg13_lv_nmos ad=0.306p w=0.9u l=0.13u
.ends
"""


def test_widths_edited_by_schematic_name():
    text = widths.edit_widths(NETLIST, widths.schematic_devices(CDL), {"N1": 0.6, "N2": 0.6})
    lines = text.splitlines()
    assert "w=0.6u" in lines[2] and "w=0.6u" in lines[4]
    # the PMOS and the other NMOS keep theirs, and drain and source may be either way round
    assert "w=0.5u" in lines[3] and "w=0.9u" in lines[5]
    assert widths.edit_widths(NETLIST, widths.schematic_devices(CDL), {"N4": 0.7}).splitlines()[5].count("w=0.7u") == 1


@pytest.mark.parametrize("netlist, names, message", [
    (NETLIST, {"N9": 0.5}, "no device N9"),
    (NETLIST.replace("X0 Y_N A stack", "X0 Y_N B stack"), {"N1": 0.5}, "matches 0"),
    (NETLIST + "X9 stack A Y_N VSS sg13_lv_nmos w=0.75u l=0.13u\n", {"N1": 0.5}, "matches 2"),
    (NETLIST.replace(" w=0.75u l=0.13u\nX1", " l=0.13u\nX1"), {"N1": 0.5}, "no w"),
])
def test_devices_that_cannot_be_told_apart_are_errors(netlist, names, message):
    with pytest.raises(CharError, match=message):
        widths.edit_widths(netlist, widths.schematic_devices(CDL), names)


# signoff vectors of a cell of several stages

vectors_spec = importlib.util.spec_from_file_location("vectors", ROOT / "tools" / "vectors.py")
vectors = importlib.util.module_from_spec(vectors_spec)
vectors_spec.loader.exec_module(vectors)


def jkff_steps():
    from acorn_ecrl.description import load_description
    return vectors.vectors(load_description(ROOT, "ecrl_jkff_1"))


def test_vectors_open_with_the_feedback_open():
    first = jkff_steps()[0]
    assert first.startswith("VCLK1=1 VCLK2=1 VCLK3=1 VCLK4=0 ")


def test_no_fall_step_is_judged():
    falls = [step for step in jkff_steps()[1:] if re.search(r"VCLK\d=0", step)]
    assert falls and all(step.startswith("? ") for step in falls)


def test_rises_are_judged_only_in_periods_that_change_the_state():
    from acorn_ecrl.char.decks import sequence_values
    from acorn_ecrl.description import load_description
    values = [row[0] for row in sequence_values(load_description(ROOT, "ecrl_jkff_1"))]
    rises = [step for step in jkff_steps() if re.search(r"VCLK1=1", step)][1:]
    assert len(rises) == len(values)
    for number, step in enumerate(rises):
        changed = number > 0 and values[number] != values[number - 1]
        assert step.startswith("? ") != changed, (number, step)


def test_committed_vectors_are_the_generators():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "ecrl.toml").read_text())
    (cell,) = [cell for cell in config["cell"] if cell["name"] == "ecrl_jkff_1"]
    assert cell["vectors"] == jkff_steps()


@pytest.mark.parametrize("values, good", [([0.4, 0.455], True), ([0.4, 0.333], False), ([0.152], False)])
def test_widths_off_the_grid_are_refused(values, good):
    if good:
        widths.on_grid(values, 0.005)
    else:
        with pytest.raises(CharError, match="off the 0.005 um grid"):
            widths.on_grid(values, 0.005)
