import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import chop_seeds_pairing  # noqa: E402
import chop_seeds_table  # noqa: E402
import chop_seeds_runs as cases  # noqa: E402


def run(tmp_path, samples=cases.SAMPLES):
    out = tmp_path / "chop_seeds.rst"
    runs = tmp_path / "runs"
    code = chop_seeds_table.main([str(runs / "channel"), "--dc-run", str(runs / "dc"),
                                  "--dc-check-run", str(runs / "dc_check"),
                                  "--pairing", str(runs / "pairing.log"), "--samples", str(samples),
                                  "--command", "make chop-seeds", "--out", str(out)])
    return code, out


def line(text, first):
    """The fields of the table's line that starts with first."""
    found = next(row for row in text.splitlines() if row.startswith(first + "  "))
    return re.split(r"\s{2,}", found.strip())


@pytest.fixture
def runs(tmp_path):
    cases.known_case(tmp_path / "runs")
    return tmp_path / "runs"


def fails(tmp_path, capsys, named):
    """The generator stops with exit 1, names the file in its message and writes no page."""
    code, out = run(tmp_path)
    error = capsys.readouterr().err
    assert code == 1 and not out.exists()
    assert str(named) in error, error


def test_known_figures(tmp_path, runs):
    code, out = run(tmp_path)
    assert code == 0
    text = out.read_text()
    assert "``benches/chop_seeds_table.py``" in text and "make chop-seeds" in text
    assert "0123abc" in text and "Edit the generator, not the page." in text
    # seed, settled error, gain, ripple, offset, DC residual, difference, current
    assert line(text, "1") == ["1", "0.500", "10.0000", "30.00", "10.0", "28.0", "-18.0", "105.0"]
    assert line(text, "2") == ["2", "1.500", "9.9500", "32.50", "-10.0", "8.5", "-18.5", "106.0"]
    assert line(text, "3")[4:7] == ["30.0", "48.0", "-18.0"]
    assert line(text, "none")[4:7] == ["10.0", "9.0", "1.0"]
    assert line(text, "worst") == ["worst", "1.500", "9.9500", "32.50", "30.0", "48.0", "-18.5", "106.0"]
    assert line(text, "mean")[4] == "10.0" and line(text, "sigma")[4] == "20.0"
    assert line(text, "limit")[1:3] == ["at most 2", "9.9 to 10.1"]
    assert "3 samples bound no 3-sigma figure" in text
    assert re.search(r"all\s+191\s+such devices", text)
    assert re.search(r"the balanced transient make\s+-7\.0 uV", text)


def test_a_seed_beyond_a_limit_is_said(tmp_path, runs):
    log = runs / "channel" / "spec" / "chop_channel" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("settled_error_mv = 1.5", "settled_error_mv = 2.5"))
    code, out = run(tmp_path)
    assert code == 0 and "Some seeds miss the limits of ``function``" in out.read_text()


def test_missing_log_fails(tmp_path, runs, capsys):
    log = runs / "channel" / "spec" / "chop_channel" / "tt_sample_2" / "run.log"
    log.unlink()
    fails(tmp_path, capsys, log)


def test_cut_short_log_fails(tmp_path, runs, capsys):
    log = runs / "dc" / "spec" / "chop_residual" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace(cases.END, ""))
    fails(tmp_path, capsys, log)


def test_error_line_fails(tmp_path, runs, capsys):
    log = runs / "channel" / "spec" / "chop_channel" / "tt" / "run.log"
    log.write_text("Error: measure vo_avg failed\n" + log.read_text())
    fails(tmp_path, capsys, log)


def test_missing_figure_fails(tmp_path, runs, capsys):
    log = runs / "channel" / "spec" / "chop_channel" / "tt_sample_1" / "run.log"
    log.write_text(re.sub(r"(?m)^out_neg2_mv = .*\n", "", log.read_text()))
    fails(tmp_path, capsys, log)


@pytest.mark.parametrize("text", ["gain_vv = 1.0x", "gain_vv = nan", "gain_vv = inf"])
def test_figure_not_a_number_fails(tmp_path, runs, capsys, text):
    log = runs / "channel" / "spec" / "chop_channel" / "tt_sample_3" / "run.log"
    log.write_text(re.sub(r"(?m)^gain_vv = .*$", text, log.read_text()))
    fails(tmp_path, capsys, log)


def test_more_seeds_than_asked_fails(tmp_path, runs, capsys):
    code, out = run(tmp_path, samples=cases.SAMPLES - 1)
    assert code == 1 and not out.exists()
    assert f"tt_sample_{cases.SAMPLES}" in capsys.readouterr().err


def test_fewer_seeds_than_asked_fails(tmp_path, runs, capsys):
    code, out = run(tmp_path, samples=cases.SAMPLES + 1)
    assert code == 1 and not out.exists()
    assert f"tt_sample_{cases.SAMPLES + 1}" in capsys.readouterr().err


def test_dc_seed_missing_fails(tmp_path, runs, capsys):
    folder = runs / "dc" / "spec" / "chop_residual" / "tt_sample_2"
    shutil.rmtree(folder)
    fails(tmp_path, capsys, folder / "run.log")


def test_plain_run_missing_fails(tmp_path, runs, capsys):
    log = runs / "channel" / "spec" / "chop_channel" / "tt" / "run.log"
    log.unlink()
    fails(tmp_path, capsys, log)


def test_dc_check_without_a_figure_fails(tmp_path, runs, capsys):
    log = runs / "dc_check" / "spec" / "chop_dc_check" / "tt" / "command.log"
    log.write_text(cases.DC_CHECK.replace("tran_uv = 17.0\n", ""))
    fails(tmp_path, capsys, log)


def test_dc_check_error_fails(tmp_path, runs, capsys):
    log = runs / "dc_check" / "spec" / "chop_dc_check" / "tt" / "command.log"
    log.write_text(cases.DC_CHECK + "error: ngspice failed on transient.sp\n")
    fails(tmp_path, capsys, log)


@pytest.mark.parametrize("changes", [dict(seed2=dict(differing=4)), dict(seed3=dict(dc_only=1)),
                                     dict(seed1=dict(phase2_differing=2)),
                                     dict(seed1=dict(other_seed_differing=0)), dict(paired=2)])
def test_unpaired_seeds_fail(tmp_path, runs, capsys, changes):
    (runs / "pairing.log").write_text(cases.pairing_log(**changes))
    fails(tmp_path, capsys, runs / "pairing.log")


def test_pairing_of_fewer_seeds_fails(tmp_path, runs, capsys):
    (runs / "pairing.log").write_text(cases.pairing_log(samples=cases.SAMPLES - 1))
    fails(tmp_path, capsys, runs / "pairing.log")


def test_seeds_alike_fail(tmp_path, runs, capsys):
    text = cases.channel_log(cases.SEEDS[0])
    for k in range(1, cases.SAMPLES + 1):
        (runs / "channel" / "spec" / "chop_channel" / f"tt_sample_{k}" / "run.log").write_text(text)
    fails(tmp_path, capsys, runs / "channel" / "spec" / "chop_channel")


def test_offset_definition():
    figures = dict(settled_error_mv=0, gain_vv=10.0, ripple_mv=0, idd_ua=0, out_pos2_mv=200.3,
                   out_neg2_mv=-199.7, in_pos2_mv=20.0, in_neg2_mv=-20.0)
    # OUT - REF = G (Vin + Vos): a mean OUT of 0.3 mV at a mean input of 0 is 30 uV
    assert chop_seeds_table.channel_figures(figures)["vos_uv"] == pytest.approx(30.0)


@pytest.mark.parametrize("values, kind, worst", [([9.95, 10.02], "gain", 9.95), ([10.08, 9.95], "gain", 10.08),
                                                 ([-3.0, 2.0], "abs", -3.0), ([1.0, 2.0], "max", 2.0)])
def test_worst(values, kind, worst):
    assert chop_seeds_table.worst(values, kind) == worst


def test_limits_of_the_channel_rows():
    rows = chop_seeds_table.limits()
    assert rows["settled_error_mv"][0] == "function" and rows["gain_vv"][0] == "gain_1mhz"
    assert rows["idd_ua"][0] == "supply_current" and "ripple_mv" not in rows


# ---- the pairing check ----

def test_listing_reads_drawn_devices_only():
    found = chop_seeds_pairing.devices(cases.LISTING, "xdut.")
    assert sorted(found) == ["c.xcl.c1", "n.xcore.xm1.nsg13_lv_nmos", "n.xdivider.xr2.nr1"]
    assert found["n.xcore.xm1.nsg13_lv_nmos"]["delvto"] == "1.200226658992562e-04"


def test_compare_counts_differences_and_lone_devices():
    one = chop_seeds_pairing.devices(cases.LISTING, "xdut.")
    other = chop_seeds_pairing.devices(cases.LISTING.replace("9.996877647962530e-01", "9.9e-01")
                                       .replace("n.xdut.xdivider", "n.xdut.xother"), "xdut.")
    both, differing, alone, other_alone = chop_seeds_pairing.compare(one, other)
    assert (both, differing) == (2, ["c.xcl.c1"])
    assert alone == ["n.xdivider.xr2.nr1"] and other_alone == ["n.xother.xr2.nr1"]


def test_device_listed_twice_fails():
    line = next(row for row in cases.LISTING.splitlines() if "c.xcl.c1" in row)
    with pytest.raises(chop_seeds_pairing.PairingError, match="twice"):
        chop_seeds_pairing.devices(cases.LISTING + line + "\n")


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(chop_seeds_pairing.PairingError, match="no single .control block"):
        chop_seeds_pairing.listing_deck(deck, ["listing e > a.txt"])


def pairing(tmp_path, samples=cases.SAMPLES):
    runs = tmp_path / "runs"
    return chop_seeds_pairing.main([str(runs / "channel"), str(runs / "dc"), "--samples", str(samples),
                                    "--work", str(tmp_path / "work")])


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_decks_that_draw_alike_pair(tmp_path, capsys):
    cases.pairing_runs(tmp_path / "runs")
    assert pairing(tmp_path) == 0
    out = capsys.readouterr().out
    assert "seed1_devices = 4\nseed1_differing = 0\n" in out
    assert "seed2_phase2_differing = 0" in out and "seed3_other_seed_differing = 4" in out
    assert out.endswith(f"paired_seeds = {cases.SAMPLES}\n")


@needs_ngspice
def test_a_draw_more_before_the_cells_unpairs(tmp_path, capsys):
    cases.pairing_runs(tmp_path / "runs", extra=True)
    assert pairing(tmp_path) == 0
    out = capsys.readouterr().out
    assert "seed1_differing = 4\n" in out and "seed1_dc_only = 1\n" in out
    assert out.endswith("paired_seeds = 0\n")


@needs_ngspice
def test_missing_deck_fails(tmp_path, capsys):
    cases.pairing_runs(tmp_path / "runs")
    deck = tmp_path / "runs" / "dc" / "spec" / "chop_residual" / "tt_sample_2" / "run.sp"
    deck.unlink()
    assert pairing(tmp_path) == 1
    assert str(deck) in capsys.readouterr().err
