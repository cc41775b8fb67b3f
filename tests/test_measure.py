import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import raw_files  # noqa: E402
from model import measure, rawfile  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.rawfile import RawFileError  # noqa: E402

# 15 uV of input offset behind a gain of 10, swept as the transfer bench sweeps the bridge
GAIN = 10.0
VOS = 15e-6
VIN = np.linspace(-20e-3, 20e-3, 41)
FORMATS = [pytest.param(True, id="binary"), pytest.param(False, id="ascii")]


def fit(plot):
    v = plot.vectors
    return measure.fit_line(v["v(v-sweep)"], v["v(out)"] - v["v(ref)"])


def ngspice_files(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the reader's ngspice cases can't run")
    run = subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "cases" / "sweep.sp")],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return {True: tmp_path / "sweep_binary.raw", False: tmp_path / "sweep_ascii.raw"}


# sweep of known gain and offset

@pytest.mark.parametrize("binary", FORMATS)
def test_known_sweep(tmp_path, binary):
    path = raw_files.write(tmp_path / "sweep.raw", [raw_files.sweep(VIN, GAIN, VOS)], binary)
    plot = rawfile.read_plot(path)
    assert plot.name == "DC transfer characteristic"
    assert plot.axis == "v(v-sweep)"
    line = fit(plot)
    # tight enough that half or twice either figure fails
    assert line.gain == pytest.approx(GAIN, rel=1e-9)
    assert line.vos == pytest.approx(VOS, rel=1e-6)
    assert line.intercept == pytest.approx(GAIN * VOS, rel=1e-6)


@pytest.mark.parametrize("binary", FORMATS)
def test_swapped_input_polarity_is_seen(tmp_path, binary):
    # INP and INN swapped: OUT - REF = 10 (-vin + vos) = -10 (vin - vos)
    swapped = raw_files.sweep(VIN, -GAIN, -VOS)
    line = fit(rawfile.read_plot(raw_files.write(tmp_path / "swapped.raw", [swapped], binary)))
    assert line.gain == pytest.approx(-GAIN, rel=1e-9)
    assert line.vos == pytest.approx(-VOS, rel=1e-6)
    assert line.gain != pytest.approx(GAIN, rel=0.5)


@pytest.mark.parametrize("binary", FORMATS)
def test_ngspice_sweep_and_loop(tmp_path, binary):
    path = ngspice_files(tmp_path)[binary]
    plots = rawfile.read(path)
    assert [plot.name for plot in plots] == ["DC transfer characteristic", "AC Analysis"]
    line = fit(rawfile.read_plot(path, "DC transfer characteristic"))
    assert line.gain == pytest.approx(GAIN, rel=1e-9)
    assert line.vos == pytest.approx(VOS, rel=1e-6)
    ac = rawfile.read_plot(path, "AC Analysis")
    assert ac.axis == "frequency"
    assert ac.vectors["frequency"].dtype == float
    assert ac.vectors["v(t)"].dtype == complex
    crossover, margin = measure.loop_margin(ac.vectors["frequency"], ac.vectors["v(t)"])
    expected_crossover, expected_margin = two_pole_figures(1e4, 10.0, 1e6)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)


def test_binary_and_ascii_agree(tmp_path):
    plots = [raw_files.sweep(VIN, GAIN, VOS), raw_files.two_pole(np.logspace(0, 8, 33), 1e3, 1e2, 1e6)]
    binary = rawfile.read(raw_files.write(tmp_path / "b.raw", plots, True))
    ascii_ = rawfile.read(raw_files.write(tmp_path / "a.raw", plots, False))
    for one, other in zip(binary, ascii_):
        assert one.name == other.name and one.axis == other.axis
        assert list(one.vectors) == list(other.vectors)
        for name in one.vectors:
            np.testing.assert_allclose(one.vectors[name], other.vectors[name], rtol=1e-14)


# worst case over named values

def test_worst_largest_and_smallest_in_both_orders():
    values = {"tt": 1.7, "ss_cold": 6.7, "fs_hot": 7.3, "ff_cold": 1.5, "ff_hot": 14.4}
    backward = dict(reversed(list(values.items())))
    for order in (values, backward):
        assert measure.worst(order) == ("ff_hot", 14.4)
        assert measure.worst(order, largest=False) == ("ff_cold", 1.5)


def test_worst_of_negative_values():
    values = {"a": -3.0, "b": -1.0, "c": -2.0}
    assert measure.worst(values) == ("b", -1.0)
    assert measure.worst(values, largest=False) == ("a", -3.0)


def test_worst_tie_keeps_the_first():
    assert measure.worst({"a": 2.0, "b": 5.0, "c": 5.0}) == ("b", 5.0)
    assert measure.worst({"c": 5.0, "b": 5.0, "a": 2.0}) == ("c", 5.0)
    assert measure.worst({"a": 1.0, "b": 1.0, "c": 3.0}, largest=False) == ("a", 1.0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError, match="no values"):
        measure.worst({})
    with pytest.raises(MeasureError, match="tt = nan is no finite number"):
        measure.worst({"ss": 1.0, "tt": float("nan")})


def test_worst_error_against_ideal_gain():
    out = GAIN * VIN + 1e-3 * (VIN / 20e-3) ** 3
    at, error = measure.worst_error(VIN, out, GAIN)
    assert abs(at) == pytest.approx(20e-3)
    assert abs(error) == pytest.approx(1e-3)


# files that can't be read

@pytest.mark.parametrize("binary", FORMATS)
@pytest.mark.parametrize("cut", [1, 9, 200])
def test_truncated_file(tmp_path, binary, cut):
    path = raw_files.write(tmp_path / "sweep.raw", [raw_files.sweep(VIN, GAIN, VOS)], binary)
    data = path.read_bytes()
    path.write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match=r"sweep\.raw: plot 1: truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("binary", FORMATS)
def test_every_cut_fails_but_at_a_plot_end(tmp_path, binary):
    plots = [raw_files.sweep(VIN[::10], GAIN, VOS), raw_files.two_pole([1.0, 10.0, 100.0], 1e3, 1, 1e3)]
    path = raw_files.write(tmp_path / "two.raw", plots, binary)
    data = path.read_bytes()
    first_end = len(raw_files.plot_bytes(*plots[0], binary))
    cut = tmp_path / "cut.raw"
    for end in range(len(data)):
        cut.write_bytes(data[:end])
        if end == first_end:
            assert [plot.name for plot in rawfile.read(cut)] == ["DC transfer characteristic"]
            continue
        with pytest.raises(RawFileError):
            rawfile.read(cut)


def test_ascii_cut_inside_its_last_value(tmp_path):
    # "5.000000000000000e-01" cut to "5.0000000000000" still parses, as 5: the line end is missing
    path = raw_files.write(tmp_path / "sweep.raw", [raw_files.sweep(VIN, GAIN, VOS)], False)
    text = path.read_bytes()
    path.write_bytes(text[:text.rindex(b"e", 0, len(text) - 2)])
    with pytest.raises(RawFileError, match="truncated: DC transfer characteristic ends inside point 40"):
        rawfile.read(path)


@pytest.mark.parametrize("binary", FORMATS)
def test_cut_in_a_second_header(tmp_path, binary):
    plots = [raw_files.sweep(VIN, GAIN, VOS), raw_files.sweep(VIN, GAIN, 0.0)]
    path = raw_files.write(tmp_path / "two.raw", plots, binary)
    data = path.read_bytes()
    path.write_bytes(data[:data.rindex(b"No. Points")])
    with pytest.raises(RawFileError, match="plot 2 ends inside its header"):
        rawfile.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match=r"nothere\.raw: no such file"):
        rawfile.read(tmp_path / "nothere.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty file"):
        rawfile.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("binary", FORMATS)
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 41\n", b"", "garbled header: no No. Points"),
    (b"Variables:\n", b"", "garbled header: unknown line"),
    (b"Flags: real\n", b"Flags: real forward\n", "garbled header: unknown flag 'real forward'"),
    (b"No. Points: 41\n", b"No. Points: 4l\n", "garbled header: No. Points '4l' is no number"),
    (b"No. Variables: 5\n", b"No. Variables: five\n", "No. Variables 'five' is no number"),
    (b"No. Variables: 5\n", b"No. Variables: 6\n", "No. Variables 6 but 5 variables listed"),
    (b"\t2\tv(ref)", b"\tx\tv(ref)", r"garbled header: variable line"),
])
def test_garbled_header(tmp_path, binary, old, new, message):
    path = raw_files.write(tmp_path / "sweep.raw", [raw_files.sweep(VIN, GAIN, VOS)], binary)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        rawfile.read(path)


def test_garbled_ascii_value(tmp_path):
    path = raw_files.write(tmp_path / "sweep.raw", [raw_files.sweep(VIN, GAIN, VOS)], False)
    text = path.read_text()
    path.write_text(text.replace("\t6.000", "\t6.0x0", 1))
    with pytest.raises(RawFileError, match="garbled data"):
        rawfile.read(path)


def test_vector_not_there(tmp_path):
    plot = rawfile.read_plot(raw_files.write(tmp_path / "s.raw", [raw_files.sweep(VIN, GAIN, VOS)]))
    with pytest.raises(RawFileError, match=r"has no vector v\(test\); it holds v\(v-sweep\), v\(out\)"):
        plot.vectors["v(test)"]


def test_plot_not_there_or_not_named(tmp_path):
    plots = [raw_files.sweep(VIN, GAIN, VOS), raw_files.two_pole(np.logspace(0, 8, 33), 1e3, 1e2, 1e6)]
    path = raw_files.write(tmp_path / "two.raw", plots)
    with pytest.raises(RawFileError, match="holds 2 plots .* name one"):
        rawfile.read_plot(path)
    with pytest.raises(RawFileError, match="holds 0 plots named 'Noise Spectral Density Curves'"):
        rawfile.read_plot(path, "Noise Spectral Density Curves")


# loop, bandwidth, settling, noise

def two_pole_figures(dc_gain, first, second):
    # |T| = 1: x = f^2 solves (1 + x/p1^2)(1 + x/p2^2) = A^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    x = (-b + math.sqrt(b * b + 4 * a * (dc_gain ** 2 - 1))) / (2 * a)
    crossover = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


@pytest.mark.parametrize("dc_gain, first, second", [(1e4, 10.0, 1e6), (3e3, 100.0, 2e5)])
def test_two_pole_phase_margin(dc_gain, first, second):
    f = np.logspace(-1, 9, 401)
    _, vectors = raw_files.two_pole(f, dc_gain, first, second)
    crossover, margin = measure.loop_margin(f, vectors[1][2])
    expected_crossover, expected_margin = two_pole_figures(dc_gain, first, second)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)


def test_loop_without_crossing():
    f = np.logspace(0, 2, 21)
    with pytest.raises(MeasureError, match="no crossing in the sweep"):
        measure.loop_margin(f, 100 / (1 + 1j * f / 10))
    with pytest.raises(MeasureError, match="already below"):
        measure.loop_margin(f, 0.5 / (1 + 1j * f / 10))


def test_loop_of_inverted_sign_reads_a_negative_margin():
    f = np.logspace(0, 6, 61)
    _, margin = measure.loop_margin(f, -1e3 / (1 + 1j * f / 10))
    assert margin == pytest.approx(-math.degrees(math.atan(1e4 / 10)), abs=0.01)


def test_loop_with_a_right_half_plane_pole():
    # negative at DC, its pole at 10 Hz in the right half plane: the phase rises from -180 deg,
    # and the second pole takes it back at the crossover
    f = np.logspace(-1, 9, 401)
    t = -1e4 / ((1 - 1j * f / 10) * (1 + 1j * f / 1e6))
    crossover, margin = measure.loop_margin(f, t)
    expected_crossover, _ = two_pole_figures(1e4, 10.0, 1e6)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)
    expected = math.degrees(math.atan(expected_crossover / 10) - math.atan(expected_crossover / 1e6))
    assert margin == pytest.approx(expected, abs=0.01)


def test_bandwidth_of_one_pole():
    # 20 points a decade, as the transfer bench sweeps
    f = np.logspace(3, 8, 101)
    assert measure.bandwidth(f, 10 / (1 + 1j * f / 393e3)) == pytest.approx(393e3, rel=1e-5)


def test_settling_of_a_known_exponential():
    tau, step = 1e-6, 2e-6
    t = np.linspace(0, 20e-6, 20001)
    y = np.where(t < step, 0.0, 1 - np.exp(-(t - step) / tau))
    band = 1e-3
    assert measure.settling_time(t, y, 1.0, band, start=step) == pytest.approx(
        tau * math.log(1 / band), rel=1e-4)


def test_settling_that_never_settles():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(t, 1 - np.exp(-t / 1e-6), 1.0, 1e-3)


def test_noise_of_flat_and_one_over_f():
    f = np.logspace(-1, 6, 141)
    flat, corner = 20e-9, 1e3
    # 1/f density crossing the flat one at 1 kHz: S = flat^2 (1 + corner/f)
    density = flat * np.sqrt(1 + corner / f)
    expected = flat * math.sqrt((10 - 0.1) + corner * math.log(10 / 0.1))
    assert measure.noise_integral(f, density, 0.1, 10) == pytest.approx(expected, rel=1e-4)
    assert measure.noise_integral(f, np.full_like(f, flat), 0.1, 1e6) == pytest.approx(
        flat * math.sqrt(1e6 - 0.1), rel=1e-12)
    one_over_f = flat * np.sqrt(corner / f)
    assert measure.noise_integral(f, one_over_f, 0.1, 1e6) == pytest.approx(
        flat * math.sqrt(corner * math.log(1e7)), rel=1e-12)
    # a band between the sweep's points
    assert measure.noise_integral(f, one_over_f, 0.15, 7.3) == pytest.approx(
        flat * math.sqrt(corner * math.log(7.3 / 0.15)), rel=1e-12)


def test_noise_band_outside_the_sweep():
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.noise_integral(f, np.full_like(f, 1e-8), 0.1, 10)


@pytest.mark.parametrize("call, message", [
    (lambda: measure.fit_line([], []), "two points or more"),
    (lambda: measure.fit_line([0, 1, 2], [0, float("nan"), 2]), "NaN"),
    (lambda: measure.fit_line([0, 2, 1], [0, 1, 2]), "not sorted"),
    (lambda: measure.fit_line([0, 1, 2], [0, 1]), "2 values against 3 axis points"),
    (lambda: measure.bandwidth([1, 2, 3], [1, 1, 1]), "no crossing"),
    (lambda: measure.settling_time([0, 1], [1, 1], 1, 0), "not positive"),
    (lambda: measure.noise_integral([1, 10], [1e-9, -1e-9], 1, 10), "negative"),
])
def test_input_that_cannot_be_measured(call, message):
    with pytest.raises(MeasureError, match=message):
        call()
