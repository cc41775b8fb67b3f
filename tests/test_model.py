import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import model_inputs  # noqa: E402
import raw_files  # noqa: E402
from model import blocks, table  # noqa: E402
from model import yelta_model as model  # noqa: E402
from model.measure import bandwidth  # noqa: E402
from model.rawfile import RawFileError  # noqa: E402

TEMP_C = 27.0
UT = model.thermal_voltage(TEMP_C)


# gain

def test_gain_of_an_ideal_loop():
    assert model.closed_loop_gain(1e-4, 1e-4, 9.0, 1e12) == pytest.approx(10.0, rel=1e-9)


def test_gain_with_finite_loop_gain_and_unequal_pairs():
    # 1 + 10/1000 in the denominator, gmA/gmB = 1.002 in front: 10.02 / 1.01
    assert model.closed_loop_gain(1.002e-4, 1e-4, 9.0, 1000) == pytest.approx(10.02 / 1.01)
    # the ratio's sense: swapping the pairs must move the gain the other way
    assert model.closed_loop_gain(1e-4, 1.002e-4, 9.0, 1000) == pytest.approx(10 / 1.002 / 1.01)


def test_reference_source_lifts_the_channel_gain():
    # 50 ohm against 200 kohm of divider
    assert model.channel_gain(1, 1, 9.0, 1e12, 200e3) == pytest.approx(10 * (1 + 50 / 200e3))


def test_agreement_in_percent():
    assert model.agreement_pct(9.98, 10.0) == pytest.approx(0.2)
    assert model.agreement_pct(10.02, 10.0) == pytest.approx(0.2)


# loop and bandwidth

def test_bandwidth_of_a_one_pole_loop():
    # Aol = 1e4 / (1 + j f/100 Hz), beta 0.1 with no gate pole: closed-loop pole at about 100 kHz
    f = np.logspace(0, 8, 801)
    aol = 1e4 / (1 + 1j * f / 100)
    beta = model.feedback_factor(f, 9.0, 200e3, 0.0, 0.0)
    response = model.closed_loop_response(1, 1, aol, beta)
    assert bandwidth(f, response) == pytest.approx(100 * (1 + 1e3), rel=1e-3)


def test_feedback_pole_from_source_resistance_and_gate():
    # R1 || R2 = 18 kohm for 200 kohm at 9:1, 2 kohm of switch, 1 pF: pole at 1/(2 pi 20k 1p)
    pole = 1 / (2 * math.pi * 20e3 * 1e-12)
    beta = model.feedback_factor(np.array([pole]), 9.0, 200e3, 2e3, 1e-12)[0]
    assert abs(beta) == pytest.approx(0.1 / math.sqrt(2))
    assert math.degrees(np.angle(beta)) == pytest.approx(-45)


def test_switch_resistance_from_its_noise():
    density = math.sqrt(4 * model.BOLTZMANN * (TEMP_C + 273.15) * 330)
    assert model.thermal_resistance(density, TEMP_C) == pytest.approx(330)


# offset

def test_offset_sign():
    # current pushed into O1 raises O1 and lowers OUT: the input that nulls it is positive
    assert model.systematic_offset(1e-9, 1e-4) == pytest.approx(-10e-6)
    assert model.systematic_offset(-1e-9, 1e-4) == pytest.approx(10e-6)


def test_offset_sigma_of_one_pair():
    # two 800 um2 NMOS: 3.9 mV um / sqrt(800) each, and their current factors at 5 uA and 100 uS
    sigma = model.offset_sigma([800, 800], [], [], [], 1e-4, 1e-4, 1e-4, 10e-6, 10e-6, 20)
    threshold = 3.9e-3 / math.sqrt(800)
    factor = 5e-6 * 0.005 / math.sqrt(800) / 1e-4
    assert sigma == pytest.approx(math.sqrt(2 * threshold ** 2 + 2 * factor ** 2))


def test_offset_sigma_refers_loads_by_their_gm():
    # a load of twice pair A's gm counts twice its threshold sigma
    one = model.offset_sigma([], [], [360], [], 1e-4, 1e-4, 2e-4, 0.0, 0.0, 20)
    assert one == pytest.approx(2 * 2.2e-3 / math.sqrt(360))


@pytest.mark.parametrize("mean", [0.5, -0.5])
def test_outside_share_in_both_directions(mean):
    # 1.96 sigma each side of 0 leaves 5%; a shifted mean gives the same share either way
    assert model.outside_ppm(0, 1, -1.96, 1.96) == pytest.approx(49996, rel=1e-3)
    expected = 1e6 * (0.5 * math.erfc(1.5 / math.sqrt(2)) + 0.5 * math.erfc(2.5 / math.sqrt(2)))
    assert model.outside_ppm(mean, 1, -2, 2) == pytest.approx(expected)


def test_outside_share_needs_a_sigma():
    with pytest.raises(model.ModelError):
        model.outside_ppm(0, 0, -1, 1)


# gain spread

def test_divider_ratio_sigma():
    # R1 one unit, R2 nine equal units: R2's relative sigma is a third of a unit's
    unit = 0.015 / math.sqrt(432)
    sigma = model.divider_ratio_sigma([(180, 432)], [(180, 432)] * 9)
    assert sigma == pytest.approx(unit * math.sqrt(1 + 1 / 9))


def test_gain_sigma_from_its_sensitivities():
    # with a near-ideal loop, dG/dln(gm ratio) = G and dG/dln(ratio) = G r/(1 + r)
    sigma = model.gain_sigma(1, 1, 9.0, 1e12, 1e12, 0.001, 0.002)
    assert sigma == pytest.approx(math.hypot(10 * 0.001, 9 * 0.002), rel=1e-4)


# large signal

def figures(**change):
    values = {"current_a": 10e-6, "current_b": 10e-6, "n_a": 1.5, "n_b": 1.5, "lambda_b": 0.0,
              "i_sys": 0.0, "gm_b": 10e-6 / (2 * 1.5 * UT), "a1": 20.0, "ratio": 9.0,
              "o1_ref": 0.7}
    values.update(change)
    return values


def stage2_curve(a2, o1_ref=0.7):
    # OUT - REF over +-1 V
    span = 1 / abs(a2)
    o1 = np.linspace(o1_ref - span, o1_ref + span, 2001)
    return o1, -a2 * (o1 - o1_ref)


def test_transfer_of_matched_pairs_is_the_small_signal_gain():
    vin = np.linspace(-0.001, 0.001, 41)
    o1, out = stage2_curve(100)
    result = model.transfer(vin, figures(), o1, out, TEMP_C)
    expected = model.closed_loop_gain(1, 1, 9.0, 20 * 100)
    assert model.chord_gain(vin, result) == pytest.approx(expected, rel=1e-5)


def test_transfer_loses_loop_gain_on_the_tanh():
    # at 20 mV the tanh's slope is sech^2(x) of its centre, so the loop error grows by cosh^2(x)
    vin = np.array([-0.02, 0.02])
    o1, out = stage2_curve(100)
    result = model.transfer(vin, figures(), o1, out, TEMP_C)
    error = 1 - model.chord_gain(vin, result) / 10
    x = 0.02 * (1 - error) / (2 * 1.5 * UT)
    assert error == pytest.approx(10 / 2000 * np.cosh(x) ** 2, rel=0.01)


def test_transfer_holds_the_offset():
    # a current into O1 of gmA x 100 uV: OUT - REF = G (vin - 100 uV)
    f = figures(i_sys=10e-6 / (2 * 1.5 * UT) * 100e-6)
    o1, out = stage2_curve(1e4)
    result = model.transfer(np.array([0.0]), f, o1, out, TEMP_C)
    assert result[0] == pytest.approx(-10 * 100e-6, rel=1e-3)


def test_transfer_bows_with_the_common_mode_of_pair_b():
    vin = np.linspace(-0.02, 0.02, 81)
    o1, out = stage2_curve(1e4)
    flat = model.transfer(vin, figures(), o1, out, TEMP_C)
    bowed = model.transfer(vin, figures(lambda_b=0.2), o1, out, TEMP_C)
    assert model.line_deviation(vin, flat) < 1e-6
    assert model.line_deviation(vin, bowed) > 50e-6


def test_transfer_refuses_a_swapped_stage():
    # OUT rising with O1 is the wrong polarity: the loop has no root on the curve
    o1, out = stage2_curve(-100)
    with pytest.raises(model.ModelError):
        model.transfer(np.array([0.01]), figures(), o1, out, TEMP_C)


def test_line_deviation_of_a_parabola():
    # x^2 on -1..1: the best line is 1/3, worst deviation 2/3 at the ends
    x = np.linspace(-1, 1, 20001)
    assert model.line_deviation(x, x ** 2) == pytest.approx(2 / 3, rel=1e-3)


def test_worst_error_against_ten():
    vin = np.array([-0.02, 0.0, 0.02])
    assert model.worst_error(vin, np.array([-0.2, 0.0005, 0.1998])) == pytest.approx(0.0005)


# the block benches' measurements on results of known figures

def test_stage2_chord_and_level(tmp_path):
    model_inputs.stage2(tmp_path, 100, 0.7, 0.005)
    stage2 = blocks.measure_stage2(tmp_path)
    assert stage2["a2_sweep"] == pytest.approx(100)
    assert stage2["o1_ref"] == pytest.approx(0.7)


def test_stage2_of_the_wrong_polarity_fails(tmp_path):
    model_inputs.stage2(tmp_path, -100, 0.7, 0.005)
    with pytest.raises(blocks.BenchError):
        blocks.measure_stage2(tmp_path)


def test_stage2_short_of_full_scale_fails(tmp_path):
    model_inputs.stage2(tmp_path, 100, 0.7, 0.001)
    with pytest.raises(blocks.BenchError):
        blocks.measure_stage2(tmp_path)


def test_pairs(tmp_path):
    gm = 10e-6 / (2 * 1.6 * UT)
    model_inputs.pairs(tmp_path, 10e-6, 9e-6, 1.6, UT, offset_current=2e-9, common_mode=0.15)
    pairs = blocks.measure_pairs(tmp_path, TEMP_C, gm, gm * 0.9)
    assert pairs["current_a"] == pytest.approx(10e-6, rel=1e-3)
    assert pairs["current_b"] == pytest.approx(9e-6, rel=1e-3)
    assert pairs["n_a"] == pytest.approx(1.6, rel=1e-3)
    assert pairs["lambda_b"] == pytest.approx(0.15, rel=0.02)
    assert pairs["i_sys"] == pytest.approx(2e-9)


def test_pairs_of_the_wrong_polarity_fail(tmp_path):
    model_inputs.pairs(tmp_path, -10e-6, 10e-6, 1.6, UT)
    with pytest.raises(blocks.BenchError):
        blocks.measure_pairs(tmp_path, TEMP_C, 1e-4, 1e-4)


def test_channel_gain(tmp_path):
    model_inputs.channel(tmp_path, 9.99)
    assert blocks.measure_channel(tmp_path)["gain"] == pytest.approx(9.99)


def test_channel_with_a_false_point_fails(tmp_path):
    model_inputs.channel(tmp_path, 9.99, glitch=6)
    with pytest.raises(blocks.BenchError):
        blocks.measure_channel(tmp_path)


def test_truncated_result_fails(tmp_path):
    model_inputs.channel(tmp_path, 9.99)
    raw = tmp_path / "channel.raw"
    raw.write_bytes(raw.read_bytes()[:-40])
    with pytest.raises(RawFileError):
        blocks.measure_channel(tmp_path)


def test_missing_result_fails(tmp_path):
    with pytest.raises(RawFileError):
        blocks.measure_channel(tmp_path)


@pytest.mark.parametrize("text, d1", [(model_inputs.EXTRACTED, "xcore.xdda_d1"),
                                       (model_inputs.SCHEMATIC, "xcore.xdda.d1")])
def test_inner_names(tmp_path, text, d1):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert blocks.inner_names(netlist)["d1"] == d1


def test_unknown_inner_names_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(model_inputs.RENAMED)
    with pytest.raises(blocks.BenchError):
        blocks.inner_names(netlist)


def test_sizes_from_the_schematics():
    size = blocks.sizes()
    assert size["pair_a"] == [800, 800]
    assert size["tail"] == pytest.approx(1200)
    assert len(size["r2"]) == 10


# the page's script

def test_table_fails_on_a_missing_run(tmp_path, capsys):
    code = table.main([str(tmp_path), "--corners", "tt", "--yield-run", str(tmp_path),
                       "--offset-run", str(tmp_path), "--yield-conditions", "tt_temp_85.0_vdd_1.08",
                       "--sample-conditions", "tt_temp_85.0_vdd_1.08", "--samples", "2",
                       "--command", "make model", "--offset-command", "signoff sim"])
    assert code == 1
    assert "missing" in capsys.readouterr().err


def test_gain_spread_page_is_read():
    run, rows = table.gain_spread()
    assert run
    assert set(rows) >= {"tt", "ss_cold", "fs_hot", "ff_cold", "ff_hot"}
