"""Settling time of each output in the judged hold, for a sweep of the drive's move of one
constraint family, as the searches see it."""

import argparse
import sys
from pathlib import Path

import numpy

from acorn_ecrl.char import CharError, setuphold
from acorn_ecrl.char.characterise import Places
from acorn_ecrl.char.constraints import settling_time
from acorn_ecrl.char.decks import header
from acorn_ecrl.char.settings import load_corners, load_settings
from acorn_ecrl.description import load_description


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("kind", choices=["setup_rising", "hold_rising", "hold_falling"])
    parser.add_argument("corner")
    parser.add_argument("segment_ns", type=float)
    parser.add_argument("--moves-ps", type=float, nargs=3, default=[-60, 70, 14], metavar=("FIRST", "LAST", "COUNT"))
    parser.add_argument("--load-ff", type=float, default=40)
    parser.add_argument("--step", type=float, default=setuphold.STEP_SHARE, help="time step, share of the segment")
    parser.add_argument("--out", type=Path, default=Path("build/settling"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    settings = load_settings(root / "tech" / "char.toml")
    corner = load_corners(root / "signoff" / "ecrl.limits.toml", [arguments.corner])[0]
    cell, driver = load_description(root, arguments.cell), load_description(root, setuphold.DRIVER)
    places = Places(arguments.extracted, arguments.out)
    preamble = header(cell.name, f"{arguments.kind} of {arguments.pin}", corner, places.netlist(cell.name), {})
    if cell.name != driver.name:
        preamble.append(f".include {places.netlist(driver.name).resolve()}")
    setuphold.STEP_SHARE = arguments.step
    segment, load = arguments.segment_ns * 1e-9, arguments.load_ff * 1e-15
    first, last, count = arguments.moves_ps
    hold = setuphold.HOLD_START * segment
    with setuphold.Family(cell, driver, arguments.pin, arguments.kind, preamble, places.runs / "settling", corner.vdd,
                          settings.thresholds) as family:
        for case in family.cases:
            settled = family.reference(case, segment, load)
            print(f"{case.side}: reference " + ", ".join(f"{output} {(time - hold) * 1e12:.2f} ps"
                                                          for output, time in settled.items()) + " into the hold")
            for move in numpy.linspace(first, last, int(count)) * 1e-12:
                outcome = family.run(case, segment, load, move)
                found = []
                for output, value in case.expected:
                    rail = corner.vdd if value else 0.0
                    try:
                        time = settling_time(*outcome.waves[output], rail, corner.vdd, setuphold.JUDGE * segment)
                        found.append(f"{output} {(time - hold) * 1e12:.2f} ps")
                    except CharError:
                        found.append(f"{output} never")
                print(f"  move {move * 1e12:7.1f} ps, entry {outcome.entry * 1e9:.4f} ns, works {outcome.works}: "
                      + ", ".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
