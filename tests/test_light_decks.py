import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import light_decks  # noqa: E402
import light_runs as cases  # noqa: E402


def run(tmp_path, samples=cases.SAMPLES):
    out = tmp_path / "light_decks.rst"
    code = light_decks.main([str(tmp_path / "runs"), "--samples", str(samples),
                             "--command", "make light-decks", "--out", str(out)])
    return code, out


def line(text, figure):
    """The fields of the table's line of one figure."""
    found = next(row for row in text.splitlines() if re.search(rf"\s{figure}\s", row))
    return re.split(r"\s{2,}", found.strip())


def test_known_differences_and_times(tmp_path):
    cases.known_case(tmp_path / "runs")
    code, out = run(tmp_path)
    assert code == 0
    text = out.read_text()
    assert "``benches/light_decks.py``" in text and "make light-decks" in text
    assert line(text, "vos_uv")[-1] == "0.004"
    assert line(text, "within_3mv")[-4:] == ["0", "1.00", "3.00", "3"]
    assert line(text, "agreement_ratio")[-4:] == ["0.0005", "1.00", "3.00", "3"]
    assert line(text, "gain_vv")[-4] == "2e-07"
    assert line(text, "vos_abs_uv")[-4:] == ["0.01", "1.00", "3.00", "5"]


def test_missing_log_fails(tmp_path):
    cases.known_case(tmp_path / "runs")
    (tmp_path / "runs" / "testmode" / "spec" / "testmode_sweep" / "tt_temp_85.0_vdd_1.32_sample_2"
     / "run.log").unlink()
    code, out = run(tmp_path)
    assert code == 1 and not out.exists()


def test_missing_figure_fails(tmp_path):
    cases.known_case(tmp_path / "runs")
    log = tmp_path / "runs" / "gain" / "spec" / "transfer_ends" / "tt_sample_3" / "run.log"
    log.write_text(f"bw_khz = 547.9\n{cases.END}\n")
    assert run(tmp_path)[0] == 1


@pytest.mark.parametrize("text", ["agreement_ratio = 0.1x", "agreement_ratio = nan"])
def test_garbled_figure_fails(tmp_path, text):
    cases.known_case(tmp_path / "runs")
    log = tmp_path / "runs" / "testmode" / "spec" / "testmode" / "tt_temp_85.0_vdd_1.32_sample_1" / "run.log"
    log.write_text(f"vos_normal_uv = -30.16\nvos_test_uv = -27.89\n{text}\n{cases.END}\n")
    assert run(tmp_path)[0] == 1


def test_cut_short_log_fails(tmp_path):
    cases.known_case(tmp_path / "runs")
    log = tmp_path / "runs" / "offset" / "spec" / "offset" / "tt_temp_85.0_vdd_1.08_sample_1" / "run.log"
    log.write_text(log.read_text().replace(cases.END, ""))
    assert run(tmp_path)[0] == 1


def test_error_line_fails(tmp_path):
    cases.known_case(tmp_path / "runs")
    log = tmp_path / "runs" / "corners" / "spec" / "offset" / "ff_hot" / "run.log"
    log.write_text(f"error: no null of OUT - REF within +-8 mV at the input\n{cases.END}\n")
    assert run(tmp_path)[0] == 1


def test_count_that_differs_fails(tmp_path):
    cases.known_case(tmp_path / "runs")
    log = tmp_path / "runs" / "offset" / "spec" / "offset" / "tt_temp_85.0_vdd_1.08_sample_3" / "run.log"
    log.write_text(log.read_text().replace("within_2mv = 1", "within_2mv = 0"))
    assert run(tmp_path)[0] == 1


def test_more_samples_than_asked_fails(tmp_path):
    cases.known_case(tmp_path / "runs")
    assert run(tmp_path, samples=cases.SAMPLES - 1)[0] == 1
