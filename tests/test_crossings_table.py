import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings_table  # noqa: E402

CONFIG = """
[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"

[[spec]]
name = "sys_offset"
figure = "offset.vos_abs_uv"
max = 50
unit = "uV"

[[spec]]
name = "gain"
figure = "transfer.gain_vv"
min = 9.9
max = 10.1
unit = "V/V"

[[spec]]
name = "spread"
figure = "transfer.gain_vv"
statistic = "3sigma"
samples = 200
min = 9.9
max = 10.1
unit = "V/V"
"""


def write_run(root, figures):
    for (corner, bench), text in figures.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: yelta {bench}\n{text}\n")


def run(tmp_path, figures):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    write_run(tmp_path / "run", figures)
    out = tmp_path / "crossings.rst"
    code = crossings_table.main([str(tmp_path / "run"), "--config", str(config),
                                 "--benches", "offset,transfer", "--corners", "hot,cold",
                                 "--command", "make crossings", "--out", str(out)])
    return code, out


def test_all_met(tmp_path):
    code, out = run(tmp_path, {("hot", "offset"): "vos_abs_uv = 12.5",
                               ("cold", "offset"): "vos_abs_uv = 3",
                               ("hot", "transfer"): "gain_vv = 9.95",
                               ("cold", "transfer"): "gain_vv = 10.05"})
    assert code == 0
    text = out.read_text()
    assert "make crossings" in text and "every row met" in text
    assert "spread" not in text


@pytest.mark.parametrize("gains", [("9.85", "10.0"), ("10.0", "10.15")])
def test_miss_at_either_crossing_and_either_side(tmp_path, gains):
    code, out = run(tmp_path, {("hot", "offset"): "vos_abs_uv = 12.5",
                               ("cold", "offset"): "vos_abs_uv = 3",
                               ("hot", "transfer"): f"gain_vv = {gains[0]}",
                               ("cold", "transfer"): f"gain_vv = {gains[1]}"})
    assert code == 2
    assert "missed: gain" in out.read_text()


def test_judge_bounds():
    row = {"min": 9.9, "max": 10.1}
    assert crossings_table.judge(9.9, row) == "met"
    assert crossings_table.judge(9.89, row) == "missed"
    assert crossings_table.judge(10.11, row) == "missed"
    assert crossings_table.judge(-60.0, {"max": 50}) == "met"


def test_missing_log_fails(tmp_path):
    code, _ = run(tmp_path, {("hot", "offset"): "vos_abs_uv = 12.5",
                             ("hot", "transfer"): "gain_vv = 10.0",
                             ("cold", "transfer"): "gain_vv = 10.0"})
    assert code == 1


@pytest.mark.parametrize("text", ["vos_abs_uv = nan", "vos_abs_uv = 1.2.3", "nothing here"])
def test_garbled_or_absent_figure_fails(tmp_path, text):
    code, _ = run(tmp_path, {("hot", "offset"): text,
                             ("cold", "offset"): "vos_abs_uv = 3",
                             ("hot", "transfer"): "gain_vv = 10.0",
                             ("cold", "transfer"): "gain_vv = 10.0"})
    assert code == 1
