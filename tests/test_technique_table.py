import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import technique_table  # noqa: E402


def write_log(root, corner, text):
    folder = root / "spec" / "technique" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def figures(half, conventional, reduction):
    return (f"vds_sink_conventional_mv = 598.6\nvds_tail_mv = 376.7\nvos_half_uv = {half}\n"
            f"vos_conventional_uv = {conventional}\nreduction_pct = {reduction}\n")


def test_page_carries_the_figures(tmp_path):
    write_log(tmp_path, "tt", figures(-1.9, -136.0, 98.6))
    out = tmp_path / "technique.rst"
    assert technique_table.main([str(tmp_path), "--corners", "tt", "--command", "make technique",
                                 "--out", str(out)]) == 0
    text = out.read_text()
    assert "-136" in text and "98.6" in text and "make technique" in text


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_least_reduction_in_both_orders(order):
    table = {"tt": {"reduction_pct": 98.6}, "ff_hot": {"reduction_pct": 86.4}}
    assert technique_table.least_reduction({c: table[c] for c in order}) == "ff_hot"


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "tt", "vos_half_uv = -1.9\n")
    assert technique_table.main([str(tmp_path), "--corners", "tt", "--command", "x",
                                 "--out", str(tmp_path / "t.rst")]) == 1


def test_missing_log_fails(tmp_path):
    assert technique_table.main([str(tmp_path), "--corners", "tt", "--command", "x",
                                 "--out", str(tmp_path / "t.rst")]) == 1


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "tt", figures("abc", -136.0, 98.6))
    assert technique_table.main([str(tmp_path), "--corners", "tt", "--command", "x",
                                 "--out", str(tmp_path / "t.rst")]) == 1
