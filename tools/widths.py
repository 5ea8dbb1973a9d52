"""Characterise one cell with device widths edited in its extracted netlist, wiring kept, for a
sizing sweep: one run a width, each into its own folder under --out."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from acorn_ecrl.char import CharError
from acorn_ecrl.char.run import characterise_library
from acorn_ecrl.char.setuphold import DRIVER

DEVICE = re.compile(r"^M(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_\w+)", re.IGNORECASE)
EXTRACTED = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_\w+)(.*)$")


def schematic_devices(cdl: Path) -> dict[str, tuple]:
    """Schematic name to (model, gate, {drain, source}) of every MOS of a hand-written CDL."""
    devices = {}
    for line in cdl.read_text().splitlines():
        found = DEVICE.match(line)
        if found:
            name, drain, gate, source, model = found.groups()
            devices[name.upper()] = (model, gate.upper(), frozenset({drain.upper(), source.upper()}))
    return devices


def edit_widths(netlist: str, devices: dict, widths: dict[str, float]) -> str:
    """The extracted netlist with each named device's w replaced; a device that matches no line,
    or more than one, is an error."""
    lines = netlist.splitlines()
    for name, width in widths.items():
        if name not in devices:
            raise CharError(f"the schematic has no device {name}")
        model, gate, ends = devices[name]
        matches = []
        for index, line in enumerate(lines):
            found = EXTRACTED.match(line)
            if found and found.group(5) == model and found.group(3).upper() == gate \
                    and frozenset({found.group(2).upper(), found.group(4).upper()}) == ends:
                matches.append(index)
        if len(matches) != 1:
            raise CharError(f"{name} matches {len(matches)} extracted devices")
        lines[matches[0]], count = re.subn(r" w=\S+", f" w={width:g}u", lines[matches[0]])
        if count != 1:
            raise CharError(f"{name}: no w on its line")
    return "\n".join(lines) + "\n"


def on_grid(widths: list[float], grid: float) -> None:
    """Every width a whole number of grid steps, since the generator draws no other."""
    off = [width for width in widths if abs(round(width / grid) * grid - width) > 1e-9]
    if off:
        raise CharError(f"{', '.join(f'{width:g}' for width in off)} um is off the {grid:g} um grid")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("devices", help="schematic names that take each width, comma-separated (N1,N2,N3,N4)")
    parser.add_argument("widths", type=float, nargs="+", help="widths in um")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--out", type=Path, default=Path("build/widths"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    on_grid(arguments.widths, tomllib.loads((root / "tech" / "template.toml").read_text())["grid"])
    names = arguments.devices.upper().split(",")
    devices = schematic_devices(root / "cells" / arguments.cell / f"{arguments.cell}.cdl")
    netlist = (arguments.extracted / f"{arguments.cell}.spice").read_text()
    for width in arguments.widths:
        folder = arguments.out / f"{arguments.cell}_{width:g}"
        extracted = folder / "extracted"
        extracted.mkdir(parents=True, exist_ok=True)
        (extracted / f"{arguments.cell}.spice").write_text(edit_widths(netlist, devices,
                                                                      {name: width for name in names}))
        (extracted / f"{DRIVER}.spice").write_text((arguments.extracted / f"{DRIVER}.spice").read_text())
        print(f"== {arguments.cell}, {', '.join(names)} at {width:g} um, {arguments.corner}")
        try:
            lines = characterise_library(root, [arguments.cell], [arguments.corner], folder, extracted, arguments.lef,
                                         arguments.workers)
            print("\n".join(line for line in lines if " of the peak" in line or "characterised" in line))
        except CharError as error:
            print(f"fails: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
