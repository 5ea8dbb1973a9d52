"""`acorn-ecrl build`: every view of a cell from its layout script, cell description and schematic."""

import importlib.util
import shutil
import tomllib
from pathlib import Path

from .description import load_description
from .rules import RuleTable
from .template import Template
from .views.lef import cell_lef, site_lef
from .views.verilog import liberty_cells, write_models

LEF_PORTS = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    # a power clock feeds the cell's PMOS sources, and Liberty times the outputs from it
    "clock": ("INPUT", "CLOCK"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}


class BuildError(Exception):
    pass


def cell_names(root: Path) -> list[str]:
    return sorted(folder.name for folder in (root / "cells").iterdir() if (folder / "layout.py").is_file())


def check_cell(root: Path, name: str):
    folder = root / "cells" / name
    for file in ("layout.py", "cell.toml", f"{name}.cdl"):
        if not (folder / file).is_file():
            raise BuildError(f"no cell {name}: cells/{name}/{file} is missing")


def load_layout(root: Path, name: str):
    path = root / "cells" / name / "layout.py"
    spec = importlib.util.spec_from_file_location(f"acorn_ecrl_cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(root: Path, name: str, rules: RuleTable, template: Template):
    canvas = load_layout(root, name).draw(rules, template)
    if canvas.name != name:
        raise BuildError(f"cells/{name}/layout.py draws {canvas.name}")
    return canvas


def typical_liberty(root: Path) -> Path:
    """The committed Liberty of the typical corner, as the locked specification names it."""
    limits = tomllib.loads((root / "signoff" / "ecrl.limits.toml").read_text())
    for corner in limits.get("corner", []):
        if corner.get("name") == "typ" and len(corner.get("lib", [])) == 1:
            return root / corner["lib"][0]
    raise BuildError("signoff/ecrl.limits.toml names no Liberty for the corner typ")


def build(root: Path, names: list[str], out: Path, rules_path: Path | None = None) -> tuple[list[Path], list[str]]:
    """Every view of the cells under `out`, and a note for each model that has no delays."""
    # every name is checked before anything is written
    for name in names:
        check_cell(root, name)
    descriptions = {name: load_description(root, name) for name in names}
    rules = RuleTable.load(rules_path or root / "rules" / "sg13g2.toml")
    template = Template.load(root / "tech" / "template.toml")
    canvases = [draw(root, name, rules, template) for name in names]

    written = []
    for folder in ("gds", "lef", "cdl"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    site = out / "lef" / "acorn_ecrl_site.lef"
    site.write_text(site_lef(template))
    written.append(site)
    for name, canvas in zip(names, canvases):
        cell = root / "cells" / name
        ports = {port: LEF_PORTS[kind] for port, kind in descriptions[name].ports.items()}
        targets = {
            "gds": out / "gds" / f"{name}.gds",
            "lef": out / "lef" / f"{name}.lef",
            "cdl": out / "cdl" / f"{name}.cdl",
        }
        canvas.write_gds(targets["gds"])
        targets["lef"].write_text(cell_lef(canvas, ports, f"cells/{name}/layout.py"))
        shutil.copyfile(cell / f"{name}.cdl", targets["cdl"])
        written += list(targets.values())

    # Verilog delays come from the committed typical Liberty
    liberty = typical_liberty(root)
    present = liberty_cells(liberty) if liberty.is_file() else set()
    notes = [f"{out / 'verilog' / (name + '.v')}: no delays, since {liberty.relative_to(root)} has no {name}"
             for name in names if name not in present]
    written += write_models(root, names, liberty, out, missing_ok=True, descriptions=descriptions)
    return written, notes
