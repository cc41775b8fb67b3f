import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts as cases  # noqa: E402


def run(path, *options):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "rules.py"), str(path), *options],
        capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def count(output, rule):
    heading = {"latchup": r"^LU\.b \(", "wide": r"^wide-line spacing \("}[rule]
    found = re.findall(heading + r".*\): (\d+) violations?$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def verdict(output):
    lines = output.strip().splitlines()
    assert lines, "no output"
    return lines[-1]


def passes(path):
    code, output, errors = run(path)
    assert code == 0, output + errors
    assert count(output, "latchup") == 0
    assert count(output, "wide") == 0
    assert verdict(output) == "rules: pass"
    return output


def fails(path, rule, violations=1):
    code, output, errors = run(path)
    assert code == 1, output + errors
    assert count(output, rule) == violations
    assert verdict(output) == "rules: fail"
    return output


# LU.b

def test_nplus_25_um_from_tie_fails_with_place(tmp_path):
    output = fails(cases.tie_at_distance(tmp_path / "far.gds", 25), "latchup")
    assert "at (26.500, 0.500) um: farthest part 26.00 um from a substrate tie" in output


def test_nplus_15_um_from_tie_passes(tmp_path):
    passes(cases.tie_at_distance(tmp_path / "near.gds", 15))


def test_every_part_of_a_long_strip_is_measured(tmp_path):
    output = fails(cases.long_nplus_strip(tmp_path / "strip.gds"), "latchup")
    assert "farthest part 39.00 um" in output
    assert "spans (21.000, 0.000) to (40.000, 1.000) um" in output


def test_tie_ring_covers_its_centre(tmp_path):
    passes(cases.tie_ring(tmp_path / "ring.gds"))


def test_nplus_in_nwell_not_counted(tmp_path):
    output = passes(cases.nplus_in_nwell(tmp_path / "nwell.gds"))
    assert "N+ areas 1," in output


def test_nplus_without_any_tie_fails(tmp_path):
    output = fails(cases.no_tie(tmp_path / "no_tie.gds"), "latchup")
    assert "no substrate tie in the layout" in output


# wide lines

@pytest.mark.parametrize("gap, violations", [(0.20, 1), (0.22, 0)])
def test_metal1_wide_line(tmp_path, gap, violations):
    path = cases.wide_neighbour(tmp_path / "metal1.gds", cases.METAL1, 0.4, gap, 2)
    if violations:
        output = fails(path, "wide")
        assert "M1.e space 0.200 um over a run of 2.000 um" in output
    else:
        passes(path)


@pytest.mark.parametrize("gap, violations", [(0.22, 1), (0.24, 0)])
def test_metal2_wide_line(tmp_path, gap, violations):
    path = cases.wide_neighbour(tmp_path / "metal2.gds", cases.METAL2, 0.5, gap, 2)
    if violations:
        output = fails(path, "wide")
        assert "M2.e space 0.220 um over a run of 2.000 um" in output
    else:
        passes(path)


@pytest.mark.parametrize("gap, violations", [(0.5, 1), (0.6, 0)])
def test_very_wide_line(tmp_path, gap, violations):
    path = cases.very_wide_neighbour(tmp_path / "very_wide.gds", gap)
    if violations:
        output = fails(path, "wide")
        assert "M1.f space 0.500 um over a run of 15.000 um" in output
    else:
        passes(path)


def test_narrow_pair_is_not_a_wide_line_case(tmp_path):
    passes(cases.narrow_pair(tmp_path / "narrow.gds", 0.20))


@pytest.mark.parametrize("run_length, violations", [(1.0, 0), (0.8, 0), (1.1, 1)])
def test_run_of_one_um_or_less_not_counted(tmp_path, run_length, violations):
    path = cases.wide_neighbour(tmp_path / "run.gds", cases.METAL1, 0.4, 0.20, run_length)
    if violations:
        output = fails(path, "wide")
        assert "over a run of 1.100 um" in output
    else:
        passes(path)


@pytest.mark.parametrize("gap, violations", [(4, 1), (5, 0)])
def test_topmetal2_wide_line(tmp_path, gap, violations):
    path = cases.topmetal2_neighbour(tmp_path / "topmetal2.gds", gap)
    if violations:
        output = fails(path, "wide")
        assert "TM2.bR space 4.000 um over a run of 55.000 um" in output
    else:
        passes(path)


# both rules

def test_clean_layout_passes(tmp_path):
    passes(cases.both_clean(tmp_path / "clean.gds"))


def test_layout_violating_both_fails_both(tmp_path):
    path = cases.both_violated(tmp_path / "both.gds")
    code, output, errors = run(path)
    assert code == 1, output + errors
    assert count(output, "latchup") == 1
    assert count(output, "wide") == 1
    assert verdict(output) == "rules: fail"


# bad input

def bad(path, message, *options):
    code, output, errors = run(path, *options)
    assert code == 2, output + errors
    assert verdict(output) == "rules: fail"
    assert message in errors


def test_missing_file_fails(tmp_path):
    bad(tmp_path / "absent.gds", "no such file")


def test_truncated_gds_fails(tmp_path):
    bad(cases.truncated(tmp_path / "truncated.gds"), "unreadable layout")


def test_garbage_fails(tmp_path):
    bad(cases.garbage(tmp_path / "garbage.gds"), "unreadable layout")


def test_wrong_cell_fails(tmp_path):
    bad(cases.both_clean(tmp_path / "clean.gds"), "no cell named nocell", "--cell", "nocell")


def test_two_top_cells_need_a_name(tmp_path):
    bad(cases.two_top_cells(tmp_path / "two.gds"), "several top cells")


def test_named_cell_is_measured(tmp_path):
    code, output, errors = run(cases.two_top_cells(tmp_path / "two.gds"), "--cell", cases.CELL)
    assert code == 0, output + errors


def test_no_active_measures_nothing_and_fails(tmp_path):
    code, output, errors = run(cases.metal_only(tmp_path / "metal.gds"))
    assert code == 1
    assert "Activ 1/0 is absent, so LU.b measured nothing" in output
    assert verdict(output) == "rules: fail"


def test_no_metal_measures_nothing_and_fails(tmp_path):
    code, output, errors = run(cases.latchup_only(tmp_path / "active.gds"))
    assert code == 1
    assert "wide-line spacing measured nothing" in output
    assert verdict(output) == "rules: fail"


def test_no_nplus_measures_nothing_and_fails(tmp_path):
    code, output, errors = run(cases.ties_only(tmp_path / "ties.gds"))
    assert code == 1
    assert "no N+ active outside a well and LU.b measured nothing" in output
    assert verdict(output) == "rules: fail"
