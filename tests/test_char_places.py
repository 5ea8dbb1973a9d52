"""Where the characteriser reads and writes, the Liberty merge, and the waveform reader."""

import re

import pytest

from acorn_ecrl.char import CharError, characterise, ngspice, run
from acorn_ecrl.char.results import Found
from acorn_ecrl.char.settings import load_settings
from conftest import ROOT

TYPICAL = ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib"
SETTINGS = load_settings(ROOT / "tech" / "char.toml")
CELLS = ["ecrl_and2_1", "ecrl_buf_1"]


def fake_value(name, vdd=1.2):
    prefix = name.split("_", 1)[0]
    return {"rd": 1e-10, "fd": 2e-11, "rs": 2e-10, "fs": 3e-10, "level": vdd, "residue": 0.3 * vdd, "start": 0.0,
            "qr": -2e-15, "qf": 1e-15, "ci": 1e-8}[prefix]


@pytest.fixture
def recorded(monkeypatch):
    """Run folders that the characteriser asks for, with ngspice replaced by plausible values."""
    folders = []

    def run_deck(text, folder, names):
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(text)
        folders.append(folder)
        return {name: fake_value(name) for name in names}, 0.0

    def search(description, driver, corner, settings, pin, kind, places):
        folder = places.runs / description.name / corner.name / f"{kind}_{pin}"
        folder.mkdir(parents=True)
        folders.append(folder)
        peak = None if kind == "hold_rising" else 0.5
        found = [Found(segment, -1e-10, 1e-11, 1e-15, "none", peak, 0) for segment in settings.segments]
        return found, 0.0, 0

    monkeypatch.setattr(characterise, "run_deck", run_deck)
    monkeypatch.setattr(characterise, "search_constraints", search)
    return folders


def extracted_folder(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text(f"* {cell}\n")
    return folder


def contents(folder):
    return {path: path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def test_two_runs_with_their_own_out_folders_keep_apart(tmp_path, recorded):
    extracted = extracted_folder(tmp_path)
    first, second = tmp_path / "first", tmp_path / "second"
    run.characterise_library(ROOT, CELLS, None, first, extracted, ROOT / "lef")
    before = contents(first)
    used = list(recorded)
    recorded.clear()
    run.characterise_library(ROOT, CELLS, None, second, extracted, ROOT / "lef")
    assert used and all(folder.is_relative_to(first / "char") for folder in used)
    assert recorded and all(folder.is_relative_to(second / "char") for folder in recorded)
    assert contents(first) == before
    assert {path.name for path in (second / "lib").iterdir()} == {TYPICAL.name, "acorn_ecrl_slow_1p08V_125C.lib"}
    # the decks name the netlists of the folder they were given
    deck = (second / "char" / "ecrl_buf_1" / "typ" / "clock_Y" / "deck.sp").read_text()
    assert f".include {(extracted / 'ecrl_buf_1.spice').resolve()}" in deck


def test_missing_netlist_is_an_error(tmp_path, recorded):
    extracted = extracted_folder(tmp_path)
    (extracted / "ecrl_and2_1.spice").unlink()
    with pytest.raises(CharError, match="ecrl_and2_1.spice: run `signoff extract"):
        run.characterise_library(ROOT, CELLS, None, tmp_path / "out", extracted, ROOT / "lef")


def test_missing_lef_is_an_error(tmp_path, recorded):
    with pytest.raises(CharError, match="build the cell first"):
        run.characterise_library(ROOT, CELLS, None, tmp_path / "out", extracted_folder(tmp_path), tmp_path)


def test_one_cell_takes_the_others_from_the_base(tmp_path, recorded):
    run.characterise_library(ROOT, ["ecrl_buf_1"], ["typ"], tmp_path, extracted_folder(tmp_path), ROOT / "lef",
                             base=ROOT / "lib")
    written = (tmp_path / "lib" / TYPICAL.name).read_text()
    groups = dict(run.cell_groups(written, "written"))
    base = dict(run.cell_groups(TYPICAL.read_text(), "base"))
    assert list(groups) == list(base)
    assert groups["ecrl_and2_1"] == base["ecrl_and2_1"]
    # the fake values leave their mark on the cell that was characterised
    assert groups["ecrl_buf_1"] != base["ecrl_buf_1"]
    assert all(folder.parts[-3] == "ecrl_buf_1" for folder in recorded)


def test_merge_with_the_same_cell_gives_the_base_back():
    text = TYPICAL.read_text()
    (buffer,) = [group for name, group in run.cell_groups(text, "base") if name == "ecrl_buf_1"]
    head = text[:text.index("\n  cell (")]
    alone = head + "\n" + buffer + "\n}\n"
    assert run.merged(alone, text, "base") == text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cell (ecrl_and2_1) {", "cell (ecrl_and2_1) {\n  cell (ecrl_inner) {", 1),
     "starts inside|Liberty"),
    (lambda text: re.sub(r"(?s)\n  cell \(.*", "\n}\n", text), "no whole cell group"),
    (lambda text: text[:len(text) // 2], "Liberty"),
])
def test_garbled_base_is_an_error(edit, message):
    with pytest.raises(CharError, match=message):
        run.cell_groups(edit(TYPICAL.read_text()), "base")


def test_missing_base_library_is_an_error(tmp_path, recorded):
    with pytest.raises(CharError, match="to take the other cells from"):
        run.characterise_library(ROOT, ["ecrl_buf_1"], ["typ"], tmp_path, extracted_folder(tmp_path), ROOT / "lef",
                                 base=tmp_path / "none")


# waveforms that wrdata writes

def write(path, text):
    path.write_text(text)
    return path


def test_waves_read_by_name(tmp_path):
    path = write(tmp_path / "wave.data", " time v(y) v(y_n)\n 0 0 1.2\n 1e-9 0.6 0.6\n 2e-9 1.2 0\n")
    waves = ngspice.read_waves(path, ["v(y)", "v(y_n)"])
    assert list(waves) == ["time", "v(y)", "v(y_n)"]
    assert list(waves["v(y)"]) == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("0 0 1.2\n1e-9 0 1.2\n2e-9 0 1.2\n", "no header"),
    ("time v(y)\n0 0\n1e-9 0\n2e-9 0\n", "no column v\\(y_n\\)"),
    ("time v(y) v(y_n)\n0 0 1.2\n", "no waveform"),
    ("time v(y) v(y_n)\n0 0 1.2\n1e-9 0\n2e-9 0 1.2\n", "does not fit"),
    ("time v(y) v(y_n)\n0 0 1.2\n1e-9 0 x\n2e-9 0 1.2\n", "not a number"),
    ("time v(y) v(y_n)\n0 0 1.2\n1e-9 0 nan\n2e-9 0 1.2\n", "not finite"),
    ("time v(y) v(y_n)\n0 0 1.2\n2e-9 0 1.2\n1e-9 0 1.2\n", "backwards"),
])
def test_garbled_waves_are_errors(tmp_path, text, message):
    with pytest.raises(CharError, match=message):
        ngspice.read_waves(write(tmp_path / "wave.data", text), ["v(y)", "v(y_n)"])


def test_missing_waves_are_an_error(tmp_path):
    with pytest.raises(CharError, match="no .*wave.data"):
        ngspice.read_waves(tmp_path / "wave.data", ["v(y)"])


def test_base_with_another_header_is_refused():
    text = TYPICAL.read_text()
    other = text.replace("output_threshold_pct_fall : 80;", "output_threshold_pct_fall : 50;")
    assert other != text
    with pytest.raises(CharError, match="header differs"):
        run.merged(text, other, "base")


def test_driver_characterised_over_a_base_is_noted(tmp_path, recorded):
    lines = run.characterise_library(ROOT, ["ecrl_buf_1"], ["typ"], tmp_path, extracted_folder(tmp_path),
                                     ROOT / "lef", base=ROOT / "lib")
    assert any("searched with ecrl_buf_1 as it was then" in line for line in lines)
