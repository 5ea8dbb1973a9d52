"""One Liberty file a corner for the named cells."""

import dataclasses
import re
import time
from pathlib import Path

from ..description import load_description
from . import CharError
from .characterise import Places, characterise
from .liberty import header, library, parse, read_thresholds
from .settings import load_corners, load_settings
from .setuphold import DRIVER

SOURCE = "acorn_ecrl/char, tech/char.toml"
CELL_START = re.compile(r"^  cell \((\w+)\) \{$")


def cell_area(lef_folder: Path, cell: str) -> float:
    lef = lef_folder / f"{cell}.lef"
    if not lef.is_file():
        raise CharError(f"no {lef}: build the cell first")
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), flags=re.MULTILINE)
    if not found:
        raise CharError(f"{lef}: no SIZE")
    return float(found.group(1)) * float(found.group(2))


def cell_groups(text: str, source: str) -> list[tuple[str, str]]:
    """(name, text) of every cell group of a Liberty file that this characteriser wrote."""
    parse(text)
    groups, current, lines = [], None, []
    for line in text.splitlines():
        found = CELL_START.match(line)
        if found:
            if current:
                raise CharError(f"{source}: cell {found.group(1)} starts inside cell {current}")
            current, lines = found.group(1), []
        if current:
            lines.append(line)
            if line == "  }":
                groups.append((current, "\n".join(lines)))
                current = None
    if current or not groups:
        raise CharError(f"{source}: no whole cell group")
    return groups


def merged(written: str, base: str, source: str) -> str:
    """The library `written`, with the cells of `base` that it lacks taken over as they stand,
    in the base's order."""
    fresh = dict(cell_groups(written, "the new library"))
    kept = cell_groups(base, source)
    head = written[:written.index("\n  cell (")]
    if base[:base.index("\n  cell (")] != head:
        raise CharError(f"{source}: its header differs from the one written now, so its cells were characterised"
                        " by other thresholds or templates")
    order = [name for name, _ in kept] + [name for name in fresh if name not in dict(kept)]
    groups = [fresh.get(name) or dict(kept)[name] for name in order]
    text = head + "\n" + "\n".join(groups) + "\n}\n"
    parse(text)
    return text


def characterise_library(root: Path, cells: list[str], corner_names: list[str] | None, out: Path,
                         extracted: Path, lef: Path, workers: int | None = None,
                         base: Path | None = None) -> list[str]:
    """Liberty files under OUT/lib from the netlists in `extracted`. With `base`, a folder of
    Liberty files, the cells not named are taken over from it unchanged."""
    settings = load_settings(root / "tech" / "char.toml")
    corners = load_corners(root / "signoff" / "ecrl.limits.toml", corner_names)
    descriptions = [load_description(root, cell) for cell in cells]
    driver = next((item for item in descriptions if item.name == DRIVER), None) or load_description(root, DRIVER)
    bases = {}
    if base is not None:
        for corner in corners:
            path = base / f"{corner.library}.lib"
            if not path.is_file():
                raise CharError(f"no {path} to take the other cells from")
            bases[corner] = path

    # every edge is built from the thresholds of the header that the Liberty carries
    written = "\n".join(header(corners[0], settings, SOURCE)) + "\n}\n"
    settings = dataclasses.replace(settings, thresholds=read_thresholds(parse(written)))

    areas = {cell: cell_area(lef, cell) for cell in cells}
    start = time.monotonic()
    results, usage = characterise(descriptions, driver, corners, settings, areas, Places(extracted, out), workers)
    lines = []
    (out / "lib").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = out / "lib" / f"{corner.library}.lib"
        text = library(corner, settings, [result for result in results if result.corner == corner], SOURCE)
        if corner in bases:
            text = merged(text, bases[corner].read_text(), str(bases[corner]))
            lines.append(f"{path}: other cells as in {bases[corner]}")
            if driver.name in cells:
                lines.append(f"{path}: the setup and hold of the other cells were searched with {driver.name} as"
                             " it was then")
        path.write_text(text)
        lines.append(str(path))
    for result in results:
        lines += result.report
    lines.append(f"characterised {len(cells)} cells at {len(corners)} corners: {usage['decks']} decks"
                 f" ({usage['searches']} of them setup and hold searches of {usage['transients']} transients),"
                 f" {usage['cpu_seconds']:.1f} CPU seconds ({usage['search_seconds']:.1f} in the searches),"
                 f" {time.monotonic() - start:.1f} s wall")
    return lines
