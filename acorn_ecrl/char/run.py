"""One Liberty file a corner for the named cells."""

import dataclasses
import re
import time
from pathlib import Path

from . import CharError
from .characterise import characterise
from .liberty import header, library, parse, read_thresholds
from .settings import load_corners, load_settings

SOURCE = "acorn_ecrl/char, tech/char.toml"


def cell_area(root: Path, cell: str) -> float:
    lef = root / "build" / "lef" / f"{cell}.lef"
    if not lef.is_file():
        raise CharError(f"no {lef}: build the cell first")
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), flags=re.MULTILINE)
    if not found:
        raise CharError(f"{lef}: no SIZE")
    return float(found.group(1)) * float(found.group(2))


def characterise_library(root: Path, cells: list[str], corner_names: list[str] | None, out: Path,
                         workers: int | None = None) -> list[str]:
    settings = load_settings(root / "tech" / "char.toml")
    corners = load_corners(root / "signoff" / "ecrl.limits.toml", corner_names)

    # every edge is built from the thresholds of the header that the Liberty carries
    written = "\n".join(header(corners[0], settings, SOURCE)) + "\n}\n"
    settings = dataclasses.replace(settings, thresholds=read_thresholds(parse(written)))

    areas = {cell: cell_area(root, cell) for cell in cells}
    start = time.monotonic()
    results, usage = characterise(root, cells, corners, settings, areas, workers)
    lines = []
    (out / "lib").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = out / "lib" / f"{corner.library}.lib"
        path.write_text(library(corner, settings, [result for result in results if result.corner == corner], SOURCE))
        lines.append(str(path))
    for result in results:
        lines += result.report
    lines.append(f"characterised {len(cells)} cells at {len(corners)} corners: {usage['decks']} decks"
                 f" ({usage['searches']} of them setup and hold searches of {usage['transients']} transients),"
                 f" {usage['cpu_seconds']:.1f} CPU seconds ({usage['search_seconds']:.1f} in the searches),"
                 f" {time.monotonic() - start:.1f} s wall")
    return lines
