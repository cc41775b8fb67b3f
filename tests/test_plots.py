import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import plots  # noqa: E402
import raw_files  # noqa: E402
from cells import CORE_ONLY, EXTRACTED, SCHEMATIC  # noqa: E402


def test_missing_runs_fail_with_the_file(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--samples", "2", "--command", "make plots",
                       "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "transfer_error/tt/transfer_error.raw: no such file" in error
    assert not list(tmp_path.glob("*.png"))


def test_a_run_without_the_extraction_reads_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.level(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.level(tmp_path) == "core, bias, divider and test mode extracted (Magic, fingers merged)"
    (tmp_path / "cells.spice").write_text(CORE_ONLY)
    assert plots.level(tmp_path) == "extracted core, schematic bias, divider, test mode"


def loop_run(tmp_path, ref_loops, drop=None):
    # T0 of two poles, the REF loop L0/(1 + s/p1) beside it, and T = T0/(1 + L) as the bench reads
    f = np.logspace(-1, 9, 401)
    first, second = 1.4e3, 1e6
    for corner, ref_loop in ref_loops.items():
        folder = tmp_path / "loop" / "spec" / "loop_gain" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
        t0 = 360 / ((1 + 1j * f / first) * (1 + 1j * f / second))
        t = t0 / (1 + ref_loop / (1 + 1j * f / first))
        vectors = [("frequency", "frequency", f.astype(complex))]
        for name in ("t_n", "t_f"):
            vectors.append((name, "voltage", t))
        for name in ("t0_n", "t0_f"):
            vectors.append((name, "voltage", t0))
        vectors = [vector for vector in vectors if vector[0] != drop]
        raw_files.write(folder / "loop_gain.raw", [("AC Analysis", vectors)])


def test_the_ref_loop_is_read_from_both_breaks(tmp_path, capsys):
    loop_run(tmp_path, {"tt": -0.66, "ff_cold": -1.04})
    assert plots.main([str(tmp_path), "--only", "loop_gain", "--command", "make plot-loop-gain",
                       "--out", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(figures["ref_loop_gain10_tt"]) == pytest.approx(-0.66, abs=1e-4)
    assert float(figures["ref_loop_follower_ff_cold"]) == pytest.approx(-1.04, abs=1e-4)
    assert float(figures["t_dc_gain10_ff_cold"]) == pytest.approx(360 / (1 - 1.04), rel=1e-4)
    assert float(figures["t_dc_ref_held_gain10_ff_cold"]) == pytest.approx(360, rel=1e-4)
    # one pole in the right half plane at ff_cold: 1 + T turns by +180 deg, by none at tt
    assert float(figures["turn_gain10_ff_cold_deg"]) == pytest.approx(180, abs=1)
    assert float(figures["turn_gain10_tt_deg"]) == pytest.approx(0, abs=1)
    # near the crossover the REF loop has faded, so both breaks read about the same margin
    assert abs(float(figures["pm_gain10_ff_cold_deg"])
               - float(figures["pm_ref_held_gain10_ff_cold_deg"])) < 1
    assert (tmp_path / "loop_gain.png").is_file()


def test_a_loop_run_without_the_ref_held_curve_fails(tmp_path, capsys):
    loop_run(tmp_path, {"tt": -0.66, "ff_cold": -1.04}, drop="t0_f")
    assert plots.main([str(tmp_path), "--only", "loop_gain", "--command", "make plot-loop-gain",
                       "--out", str(tmp_path)]) == 1
    assert "has no vector t0_f" in capsys.readouterr().err
    assert not (tmp_path / "loop_gain.png").exists()
