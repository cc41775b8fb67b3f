import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gain_spread  # noqa: E402


def write_run(root, corner, gains):
    for k, gain in enumerate(gains, start=1):
        folder = root / "spec" / "transfer" / f"{corner}_sample_{k}"
        folder.mkdir(parents=True)
        text = gain if isinstance(gain, str) else f"gain_vv = {gain:.10e}"
        (folder / "run.log").write_text(f"Circuit: yelta transfer\n{text}\nworst_error_mv = 1.0\n")


def test_known_spread(tmp_path):
    # mean 10.02, one of four outside 9.9 to 10.1, sample sigma from the two 0.12 deviations
    gains = [9.9, 10.14, 10.02, 10.02]
    write_run(tmp_path, "tt", gains)
    figures = gain_spread.statistics(gain_spread.corner_gains(tmp_path, "tt", 4))
    assert figures["mean"] == pytest.approx(10.02)
    assert figures["sigma"] == pytest.approx((0.12 ** 2 * 2 / 3) ** 0.5)
    assert figures["share"] == pytest.approx(0.75)
    assert figures["margin"] == pytest.approx(0.02 + 3 * figures["sigma"])


def test_low_gain_counts_as_far_from_target(tmp_path):
    # a mean below 10 is as bad as one above: a swapped sign would halve this margin
    write_run(tmp_path, "tt", [9.95, 9.95])
    assert gain_spread.statistics(gain_spread.corner_gains(tmp_path, "tt", 2))["margin"] == \
        pytest.approx(0.05)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_in_both_orders(order):
    figures = {"tt": {"margin": 0.06}, "ss_cold": {"margin": 0.09}}
    assert gain_spread.worst({name: figures[name] for name in order}) == "ss_cold"


def test_missing_sample_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", [10.0, 10.01])
    assert gain_spread.main([str(tmp_path), "--corners", "tt", "--samples", "3"]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["gain_vv = nan", "gain_vv = 9.9x", "gain_vv =", "gain_vv =\n9.95", ""])
def test_garbled_sample_fails(tmp_path, line):
    write_run(tmp_path, "tt", [10.0, line])
    assert gain_spread.main([str(tmp_path), "--corners", "tt", "--samples", "2"]) == 1


def test_missed_target_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", [9.95, 10.05])
    assert gain_spread.main([str(tmp_path), "--corners", "tt", "--samples", "2"]) == 1
    assert "missed" in capsys.readouterr().out


def test_met_target_passes(tmp_path):
    write_run(tmp_path, "tt", [10.0, 10.01, 9.99])
    assert gain_spread.main([str(tmp_path), "--corners", "tt", "--samples", "3"]) == 0
