import subprocess
import sys

from acorn_ecrl.cli import main

from conftest import ROOT


def test_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["build", "nosuchcell", "--out", str(out)]) == 1
    assert "no cell nosuchcell" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_cell_among_good_ones_writes_nothing(tmp_path):
    out = tmp_path / "out"
    assert main(["build", "ecrl_buf_1", "nosuchcell", "--out", str(out)]) == 1
    assert not out.exists()


def test_no_cell_named(tmp_path, capsys):
    assert main(["build", "--out", str(tmp_path / "out")]) == 1
    assert "name the cells" in capsys.readouterr().err


def test_build_writes_every_view(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "acorn_ecrl.cli", "build", "ecrl_buf_1", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for path in ("gds/ecrl_buf_1.gds", "lef/ecrl_buf_1.lef", "lef/acorn_ecrl_site.lef",
                 "verilog/ecrl_buf_1.v", "cdl/ecrl_buf_1.cdl"):
        assert (out / path).is_file(), path
    assert (out / "cdl/ecrl_buf_1.cdl").read_text() == (ROOT / "cells/ecrl_buf_1/ecrl_buf_1.cdl").read_text()


def test_missing_rule_table_fails(tmp_path, capsys):
    assert main(["build", "ecrl_buf_1", "--out", str(tmp_path / "out"), "--rules", str(tmp_path / "none.toml")]) == 1
    assert "no rule table" in capsys.readouterr().err
