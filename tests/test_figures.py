import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import figures  # noqa: E402
from cells import CORE_ONLY, EXTRACTED, MERGED, SCHEMATIC, cells  # noqa: E402


@pytest.mark.parametrize("text, level", [
    (EXTRACTED, "extracted"), (MERGED, "extracted"), (SCHEMATIC, "schematic"),
    (CORE_ONLY, "extracted core, schematic bias, divider, test mode"),
    (cells(["yelta_core", "yelta_bias", "yelta_divider"]), "extracted core, bias, divider, schematic test mode")])
def test_run_level_reads_every_leaf(tmp_path, text, level):
    (tmp_path / "cells.spice").write_text(text)
    assert figures.run_level(tmp_path) == level


def test_run_level_without_a_leaf_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("yelta_divider", "other"))
    with pytest.raises(figures.FigureError, match="holds no yelta_divider"):
        figures.run_level(tmp_path)


def test_run_level_without_cells_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="cells.spice is missing"):
        figures.run_level(tmp_path)


def git(root, *args):
    subprocess.run(["git", "-c", "user.name=yelta", "-c", "user.email=yelta@example.com", *args],
                   cwd=root, check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    for folder in (*figures.SOURCES, "doc"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "a.txt").write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_tree_names_its_commit(repo):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repo, capture_output=True,
                          text=True).stdout.strip()
    assert figures.commit(repo) == head
    # a change outside the sources (a page being regenerated) is no reason to refuse
    (repo / "doc" / "a.txt").write_text("two\n")
    assert figures.commit(repo) == head


@pytest.mark.parametrize("change", ["unstaged", "staged", "untracked"])
def test_dirty_sources_are_refused_with_their_paths(repo, change):
    if change == "untracked":
        (repo / "benches" / "new.sp").write_text("x\n")
        path = "benches/new.sp"
    else:
        (repo / "ip" / "a.txt").write_text("two\n")
        path = "ip/a.txt"
        if change == "staged":
            git(repo, "add", "ip/a.txt")
    with pytest.raises(figures.FigureError, match=f"uncommitted changes in ip, benches, layout, signoff: {path}"):
        figures.commit(repo)


def test_generator_writes_nothing_from_a_dirty_tree(repo, monkeypatch, capsys):
    # production_limits with the known case, its commit() read from the dirty repository
    import production_limits
    import production_runs as cases
    (repo / "layout" / "a.txt").write_text("two\n")
    monkeypatch.setattr(production_limits, "commit", lambda: figures.commit(repo))
    roots = cases.known_case(repo / "runs")
    out = repo / "doc" / "production_test.rst"
    assert production_limits.main(cases.arguments(roots, out)) == 1
    assert "layout/a.txt" in capsys.readouterr().err
    assert not out.exists()
