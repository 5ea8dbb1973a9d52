from pathlib import Path

import pytest

from acorn_ecrl.build import cell_names, load_layout
from acorn_ecrl.rules import RuleTable
from acorn_ecrl.template import Template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def rules():
    return RuleTable.load(ROOT / "rules" / "sg13g2.toml")


@pytest.fixture(scope="session")
def template():
    return Template.load(ROOT / "tech" / "template.toml")


@pytest.fixture(scope="session")
def cells():
    return {name: load_layout(ROOT, name) for name in cell_names(ROOT)}
