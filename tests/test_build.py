import subprocess
import sys

import pytest

from acorn_ecrl.char import CharError
from acorn_ecrl.cli import main
from acorn_ecrl.views.verilog import write_models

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
    for path in ("gds/ecrl_buf_1.gds", "lef/ecrl_buf_1.lef", "lef/acorn_ecrl_site.lef", "cdl/ecrl_buf_1.cdl",
                 "verilog/ecrl_buf_1.v"):
        assert (out / path).is_file(), path
    assert (out / "cdl/ecrl_buf_1.cdl").read_text() == (ROOT / "cells/ecrl_buf_1/ecrl_buf_1.cdl").read_text()


def test_missing_rule_table_fails(tmp_path, capsys):
    assert main(["build", "ecrl_buf_1", "--out", str(tmp_path / "out"), "--rules", str(tmp_path / "none.toml")]) == 1
    assert "no rule table" in capsys.readouterr().err


def test_verilog_takes_delays_from_the_liberty(tmp_path):
    out = tmp_path / "out"
    liberty = ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib"
    assert main(["verilog", "ecrl_buf_1", "--liberty", str(liberty), "--out", str(out)]) == 0
    assert (out / "verilog/ecrl_buf_1.v").read_text() == (ROOT / "verilog/ecrl_buf_1.v").read_text()


def test_verilog_without_liberty_fails(tmp_path, capsys):
    assert main(["verilog", "ecrl_buf_1", "--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path)]) == 1
    assert "none.lib" in capsys.readouterr().err


def test_build_writes_the_verilog_model_with_the_committed_delays(tmp_path):
    out = tmp_path / "out"
    assert main(["build", "ecrl_and2_1", "--out", str(out)]) == 0
    assert (out / "verilog/ecrl_and2_1.v").read_text() == (ROOT / "verilog/ecrl_and2_1.v").read_text()


def test_model_of_a_cell_missing_from_the_liberty_says_it_has_no_delays(tmp_path):
    text = (ROOT / "lib" / "acorn_ecrl_typ_1p20V_25C.lib").read_text().replace("cell (ecrl_buf_1)", "cell (ecrl_nocell)")
    liberty = tmp_path / "typ.lib"
    liberty.write_text(text)
    (path,) = write_models(ROOT, ["ecrl_buf_1"], liberty, tmp_path, missing_ok=True)
    model = path.read_text()
    assert "with no delays: no Liberty has ecrl_buf_1" in model.splitlines()[0]
    assert "specify" not in model and "module ecrl_buf_1" in model
    # the models of the `verilog` command still need every cell
    with pytest.raises(CharError, match="no cell ecrl_buf_1"):
        write_models(ROOT, ["ecrl_buf_1"], liberty, tmp_path)
