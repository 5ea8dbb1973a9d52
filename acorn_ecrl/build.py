"""`acorn-ecrl build`: every view of a cell from its layout script, cell description and schematic."""

import importlib.util
import shutil
import tomllib
from pathlib import Path

from .rules import RuleTable
from .template import Template
from .views.lef import cell_lef, site_lef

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


def build(root: Path, names: list[str], out: Path, rules_path: Path | None = None) -> list[Path]:
    # every name is checked before anything is written
    for name in names:
        check_cell(root, name)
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
        description = tomllib.loads((cell / "cell.toml").read_text())
        ports = {}
        for port, kind in description["ports"].items():
            if kind not in LEF_PORTS:
                raise BuildError(f"cells/{name}/cell.toml: port {port} has unknown kind {kind}")
            ports[port] = LEF_PORTS[kind]
        targets = {
            "gds": out / "gds" / f"{name}.gds",
            "lef": out / "lef" / f"{name}.lef",
            "cdl": out / "cdl" / f"{name}.cdl",
        }
        canvas.write_gds(targets["gds"])
        targets["lef"].write_text(cell_lef(canvas, ports, f"cells/{name}/layout.py"))
        shutil.copyfile(cell / f"{name}.cdl", targets["cdl"])
        written += list(targets.values())
    return written
