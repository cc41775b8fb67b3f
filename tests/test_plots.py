import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plots  # noqa: E402


def test_missing_runs_fail_with_the_file(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--samples", "2", "--command", "make plots",
                       "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "transfer_error/tt/transfer_error.raw: no such file" in error
    assert not list(tmp_path.glob("*.png"))


def test_a_run_without_the_extraction_reads_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench loop_gain\n.subckt yelta_core\n")
    assert plots.level(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* yelta_core, extracted by Magic\n")
    assert plots.level(tmp_path).startswith("extracted core")
