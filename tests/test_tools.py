import importlib.util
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
