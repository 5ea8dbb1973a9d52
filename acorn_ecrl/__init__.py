"""Energy-recovery (ECRL) cells for IHP SG13G2."""

from pathlib import Path

__version__ = "0.1.0"


def project_root() -> Path:
    """The checkout that holds tech/template.toml, found from the working folder upward."""
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if (folder / "tech" / "template.toml").is_file():
            return folder
    raise FileNotFoundError("no tech/template.toml in the working folder or above it")
