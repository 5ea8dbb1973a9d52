"""The `acorn-ecrl` command."""

import argparse
import sys
from pathlib import Path

from . import project_root


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="acorn-ecrl", description="ECRL cells for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    from . import rules
    rules.add_parser(commands)

    build = commands.add_parser("build", help="draw cells and write their views")
    cell_arguments(build)
    build.add_argument("--rules", type=Path, help="rule table (default rules/sg13g2.toml)")
    build.set_defaults(handler=run_build)

    char = commands.add_parser("char", help="characterise cells and write their Liberty")
    cell_arguments(char)
    char.add_argument("--corners", nargs="*", help="corner names (default every corner of the specification)")
    char.add_argument("--workers", type=int, help="ngspice runs at once (default the number of cores)")
    char.add_argument("--extracted", type=Path, default=Path("build/extracted"),
                      help="folder of the netlists that `signoff extract` wrote (default build/extracted)")
    char.add_argument("--lef", type=Path, default=Path("build/lef"),
                      help="folder of the built LEF, for the cell areas (default build/lef)")
    char.add_argument("--base", type=Path,
                      help="folder of Liberty files whose other cells the new files take over unchanged")
    char.set_defaults(handler=run_char)

    verilog = commands.add_parser("verilog", help="write Verilog models with delays from a Liberty file")
    cell_arguments(verilog)
    verilog.add_argument("--liberty", type=Path, required=True, help="the typical Liberty")
    verilog.set_defaults(handler=run_verilog)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except Exception as error:
        from .build import BuildError
        from .char import CharError
        from .description import DescriptionError
        from .layout.canvas import LayoutError
        from .rules import RuleError
        from .template import TemplateError
        if isinstance(error, (BuildError, CharError, DescriptionError, LayoutError, RuleError, TemplateError,
                              FileNotFoundError)):
            print(f"acorn-ecrl: {error}", file=sys.stderr)
            return 1
        raise


def cell_arguments(parser):
    parser.add_argument("cells", nargs="*", help="cell names")
    parser.add_argument("--all", action="store_true", help="every cell under cells/")
    parser.add_argument("--out", type=Path, default=Path("build"), help="output folder (default build)")


def named_cells(root, arguments) -> list[str]:
    from .build import BuildError, cell_names
    names = cell_names(root) if arguments.all else arguments.cells
    if not names:
        raise BuildError("name the cells, or give --all")
    return names


def run_build(arguments) -> int:
    from .build import build
    root = project_root()
    written, notes = build(root, named_cells(root, arguments), arguments.out, arguments.rules)
    for path in written:
        print(path)
    for note in notes:
        print(note)
    return 0


def run_char(arguments) -> int:
    from .char.run import characterise_library
    root = project_root()
    for line in characterise_library(root, named_cells(root, arguments), arguments.corners, arguments.out,
                                     arguments.extracted, arguments.lef, arguments.workers, arguments.base):
        print(line)
    return 0


def run_verilog(arguments) -> int:
    from .views.verilog import write_models
    root = project_root()
    for path in write_models(root, named_cells(root, arguments), arguments.liberty, arguments.out):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
