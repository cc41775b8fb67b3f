import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASE = (Path(__file__).resolve().parent / "cases" / "fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if re.match(r"^X\S* ", line) and "sg13_lv" in line]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge_with_their_sums():
    text, merged = merge_fingers.merge(CASE)
    assert merged == 3
    found = devices(text)
    assert [words[0] for words in found] == ["X0", "X3", "X4"]
    first = params(found[0])
    assert first["ng"] == "3" and first["w"] == "30u" and first["l"] == "8u"
    # X1 is drawn the other way round: its drain junction joins X0's source
    assert first["ad"] == "7.2p" and first["as"] == "7.3p"
    assert first["pd"] == "41.44u" and first["ps"] == "41.44u"
    assert params(found[1])["ng"] == "1"
    assert params(found[2])["ng"] == "4" and params(found[2])["w"] == "4u"


def test_other_elements_and_the_header_stay():
    text, _ = merge_fingers.merge(CASE)
    assert "X6 D S VSS rppd l=10u w=1u b=0" in text and "Cw0 D S 1.5e-15" in text
    assert text.startswith("* cell, extracted by Magic, parallel fingers merged")
    assert text.rstrip().endswith(".ends cell")


def test_a_netlist_not_from_magic_fails():
    with pytest.raises(merge_fingers.MergeError, match="Magic's extraction"):
        merge_fingers.merge(CASE.replace("extracted by Magic", "written by hand"))


@pytest.mark.parametrize("old, new, message", [
    ("w=10u l=3u", "w=10u l=3u m=2", "m= on a finger"),
    ("ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=3u", "ad=1.9p pd=10.38u as=1.9p ps=10.38u l=3u", "has no w"),
    ("w=2u l=0.13u ng=2 pre_layout=0\nX5", "w=2x l=0.13u ng=2 pre_layout=0\nX5", "no number"),
    ("X3 D G S VSS sg13_lv_nmos", "X3 D G S sg13_lv_nmos", "not in the form"),
    (".ends cell\n", "", "ends inside"),
])
def test_garbled_netlists_fail(old, new, message):
    assert old in CASE
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(CASE.replace(old, new, 1))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
