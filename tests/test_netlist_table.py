import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import netlist_table  # noqa: E402
from figures import FigureError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, name, text):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(text)
    return tmp_path / name


def test_the_largest_difference_of_each_row_in_both_orders(tmp_path):
    merged = run(tmp_path, "merged", HEADER + "gain,tt,10.0,V/V,x\ngain,ff_hot,9.98,V/V,x\n"
                 "sys_offset,tt,9.5,uV,x\nsys_offset,ff_hot,-7.0,uV,x\n")
    fingers = run(tmp_path, "fingers", HEADER + "gain,ff_hot,9.99,V/V,x\ngain,tt,10.0,V/V,x\n"
                  "sys_offset,ff_hot,-7.3,uV,x\nsys_offset,tt,9.4,uV,x\n")
    lines = netlist_table.compare(netlist_table.values(merged), netlist_table.values(fingers))
    assert [(row, where) for row, _, where, *_ in lines] == [("gain", "ff_hot"), ("sys_offset", "ff_hot")]
    assert lines[0][5] == pytest.approx(-0.01)
    assert lines[1][5] == pytest.approx(0.3)
    swapped = netlist_table.compare(netlist_table.values(fingers), netlist_table.values(merged))
    assert swapped[1][5] == pytest.approx(-0.3)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (HEADER, "holds no figure"),
    (HEADER + "gain,tt,ten,V/V,x\n", "no number"),
    (HEADER + "gain,tt,10.0,V/V\n", "4 fields"),
    (HEADER + "gain,tt,nan,V/V,x\n", "not finite"),
    (HEADER + "gain,tt,10,V/V,x\ngain,tt,10,V/V,x\n", "twice"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(FigureError, match=message):
        netlist_table.values(run(tmp_path, "merged", text))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(FigureError, match="is missing"):
        netlist_table.values(tmp_path / "none")


def test_runs_of_other_rows_fail(tmp_path):
    merged = run(tmp_path, "merged", HEADER + "gain,tt,10.0,V/V,x\n")
    fingers = run(tmp_path, "fingers", HEADER + "gain,ff_hot,10.0,V/V,x\n")
    with pytest.raises(FigureError, match="differ in their rows"):
        netlist_table.compare(netlist_table.values(merged), netlist_table.values(fingers))


def test_a_row_missing_from_both_runs_fails(tmp_path):
    merged = run(tmp_path, "merged", HEADER + "gain,tt,10.0,V/V,x\n")
    fingers = run(tmp_path, "fingers", HEADER + "gain,tt,10.0,V/V,x\n")
    with pytest.raises(FigureError, match="no gain at ff_hot"):
        netlist_table.compare(netlist_table.values(merged), netlist_table.values(fingers), ["gain"], ["tt", "ff_hot"])
