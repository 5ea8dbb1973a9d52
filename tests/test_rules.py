import os
import shutil
from pathlib import Path

import pytest

from acorn_ecrl.rules import RuleError, RuleTable, deck_folder, dump, read_deck

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "rules" / "deck"
FILES = {"main": "main.drc", "extra": "rule_decks/maximal.drc",
         "values": ["rule_decks/values.json", "rule_decks/extra.json"]}


def case_deck(tmp_path, edit=None, files=FILES):
    folder = tmp_path / "deck"
    shutil.copytree(CASE, folder)
    if edit:
        path, old, new = edit
        text = (folder / path).read_text()
        assert old in text
        (folder / path).write_text(text.replace(old, new))
    return {rule.name: rule for rule in read_deck(folder, deck=files)}


def test_case_deck(tmp_path):
    rules = case_deck(tmp_path)
    assert rules["Wire.a"].value == 0.16 and rules["Wire.a"].kind == "width"
    assert rules["Wire.b"].kind == "space" and rules["Wire.b"].file == "rule_decks/beol/metal.drc"
    assert rules["W2.b"].value == rules["W3.b"].value == 0.21
    assert rules["Wire.c1"].kind == "enclosure" and rules["Wire.d"].kind == "area"
    assert "Wire.g" not in rules and "Cut.h" not in rules and "W4.b" not in rules


def test_first_value_file_wins(tmp_path):
    assert case_deck(tmp_path)["Wire.a"].value == 0.16
    files = dict(FILES, values=list(reversed(FILES["values"])))
    assert case_deck(tmp_path / "reversed", files=files)["Wire.a"].value == 0.5


def test_garbled_output_line(tmp_path):
    with pytest.raises(RuleError, match=r"metal.drc:\d+: cannot read this output"):
        case_deck(tmp_path, ("rule_decks/beol/metal.drc", "output('Wire.a', \"", "output(Wire.a, "))


def test_garbled_value_line(tmp_path):
    with pytest.raises(RuleError, match=r"metal.drc:\d+: cannot read this rule value"):
        case_deck(tmp_path, ("rule_decks/beol/metal.drc", "drc_rules['Wire_a'].to_f", "drc_rules['Wire_a'].to_q"))


def test_missing_value(tmp_path):
    with pytest.raises(RuleError, match="no value for Wire_b"):
        case_deck(tmp_path, ("rule_decks/values.json", '"Wire_b": 0.18, ', ""))


def test_extra_rule_without_value(tmp_path):
    with pytest.raises(RuleError, match=r"Wire.d \(area\) states no value"):
        case_deck(tmp_path, ("rule_decks/maximal.drc", "area (µm²) = 0.09", "area (µm²)"))


def test_decks_disagree(tmp_path):
    with pytest.raises(RuleError, match="Wire.b is 0.18"):
        case_deck(tmp_path, ("rule_decks/maximal.drc", "notch = 0.18", "notch = 0.19"))


def test_missing_deck(tmp_path):
    with pytest.raises(RuleError, match="no DRC deck"):
        read_deck(tmp_path / "nothing", deck=FILES)


def test_unknown_kit():
    with pytest.raises(RuleError, match="unknown kit nokit"):
        dump(kit="nokit")
    with pytest.raises(RuleError, match="unknown kit nokit"):
        deck_folder("nokit")


def test_lookup_by_name_only():
    table = RuleTable.load(ROOT / "rules" / "sg13g2.toml")
    assert table.value("M1.b") == 0.18
    with pytest.raises(RuleError, match="rule M1.zz is not in the table"):
        table.value("M1.zz")


def test_garbled_table(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[[rule]]\nname = \"M1.b\"\nvalue = \n")
    with pytest.raises(RuleError):
        RuleTable.load(path)
    with pytest.raises(RuleError, match="no rule table"):
        RuleTable.load(tmp_path / "absent.toml")


def test_kit_values():
    table = RuleTable.load(ROOT / "rules" / "sg13g2.toml")
    expected = {"M1.b": 0.18, "M1.c1": 0.05, "Gat.c": 0.18, "Act.c": 0.23, "Cnt.f": 0.11, "V1.c1": 0.05,
                "M2.b": 0.21, "NW.c": 0.31, "pSD.i": 0.30, "pSD.j": 0.30}
    for name, value in expected.items():
        assert table.value(name) == pytest.approx(value), name


def test_committed_table_is_current():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kits' folder"
    assert (ROOT / "rules" / "sg13g2.toml").read_text() == dump()


def test_rule_points_at_its_output():
    table = RuleTable.load(ROOT / "rules" / "sg13g2.toml")
    folder = deck_folder()
    for name in ("M1.b", "Gat.c", "Cnt.a", "M2.b"):
        rule = table.rule(name)
        line = (folder / rule.file).read_text().splitlines()[rule.line - 1]
        assert ".output(" in line


def test_exact_size_cut(tmp_path):
    rules = case_deck(tmp_path)
    assert rules["Cut.a"].bound == "exact" and rules["Cut.a"].value == 0.19
    assert rules["Wire.a"].bound == "min" and rules["Tie.b"].bound == "max"


def test_conditional_spacing_over_two_comment_lines(tmp_path):
    rule = case_deck(tmp_path)["Wire.e"]
    assert rule.value == 0.22 and rule.kind == "space"
    assert rule.conditions == {"width": 0.3, "parallel_run": 1.0}
    assert rule.text.endswith("wider than 0.3 µm and the parallel run is more than 1.0 µm is 0.22 um")
    assert case_deck(tmp_path / "again")["Cut.b1"].conditions == {"array": 3}


def test_condition_key_missing(tmp_path):
    with pytest.raises(RuleError, match="no value for Wire_e_cr"):
        case_deck(tmp_path, ("rule_decks/values.json", ', "Wire_e_cr": 1.0', ""))


def test_value_read_before_its_comment(tmp_path):
    rule = case_deck(tmp_path)["Tie.b"]
    assert (rule.kind, rule.value) == ("space", 20.0)


def test_value_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(RuleError, match=r"Tie.b \(space\) has a value that cannot be read"):
        case_deck(tmp_path, ("rule_decks/beol/metal.drc", "is #{tie_b_value} um", "is #{tie_b_limit} um"))
    with pytest.raises(RuleError, match=r"Wire.d \(area\) states no value"):
        case_deck(tmp_path / "extra", ("rule_decks/maximal.drc", "area (µm²) = 0.09", "area (µm²) is set"))


def test_loops_over_pairs_and_picked_names(tmp_path):
    rules = case_deck(tmp_path)
    assert rules["Exit.a_W1"].value == rules["Exit.a_W2"].value == 7.0
    assert (rules["Pin.a"].kind, rules["Pin.a"].value) == ("enclosure", 0.0) and "Pin.b" in rules


def test_region_named_area_is_no_area_rule(tmp_path):
    assert "Gate.f" not in case_deck(tmp_path)


def test_conditions_apply():
    table = RuleTable.load(ROOT / "rules" / "sg13g2.toml")
    assert table.rule("M1.e").conditions == {"width": 0.3, "parallel_run": 1.0}
    assert table.applies("M1.e", 0.44, 1.5) and not table.applies("M1.e", 0.44, 1.0)
    assert not table.applies("M1.e", 0.3, 1.5) and table.applies("M1.e", 0.305, 1.005)
    with pytest.raises(RuleError, match="M1.b has no conditions"):
        table.applies("M1.b", 1, 1)


def test_kit_cut_sizes_are_exact():
    table = RuleTable.load(ROOT / "rules" / "sg13g2.toml")
    for name in ("Cnt.a", "V1.a", "V2.a", "CntB.a"):
        assert table.rule(name).bound == "exact", name
    assert table.value("LU.b") == 20.0
