"""Run folders in signoff's layout for benches/production_limits.py, with answers known by hand."""

EXTRACTED = "* The cells of bench x\n* yelta_core, extracted by Magic\n.subckt yelta_core VDD\n"
SCHEMATIC = "* The cells of bench x\n* yelta_core\n.subckt yelta_core VDD\n"

CORNERS = ["tt", "hot"]
TEST = "temp_27.0_vdd_1.2"
EXTREMES = ["temp_-40.0_vdd_1.08", "temp_85.0_vdd_1.32"]

# production and power-up benches at each corner
POWERUP = {"power_wait_us": 69.8, "idd_ua": 105.22}
BENCH = {"test_wait_us": 3.02, "normal_wait_us": 1.71, "point_high_wait_us": 12.5,
         "point_low_wait_us": 14.25, "test_ref_uv": -5.97, "out_ref_normal_uv": -72.3, "gain_vv": 9.9741,
         "idd_normal_ua": 105.14, "idd_test_ua": 105.13, "tail_drift_uv": 0.001, "tm_pin_ua": 0.82}

# four samples: at the cold extreme every offset is 1.1 Vos + 10 uV and every gain 0.01 V/V higher;
# at the hot one 0.9 Vos - 20 uV and 0.02 V/V lower
OFFSETS = [100.0, -200.0, 300.0, -400.0]
GAINS = [9.98, 10.0, 10.02, 10.04]
IDD = [105.0, 105.2, 104.8, 105.4]
EXTREME_OFFSETS = {EXTREMES[0]: [1.1 * v + 10 for v in OFFSETS], EXTREMES[1]: [0.9 * v - 20 for v in OFFSETS]}
EXTREME_GAINS = {EXTREMES[0]: [g + 0.01 for g in GAINS], EXTREMES[1]: [g - 0.02 for g in GAINS]}

# mismatch off: tt moves 5 uV to the cold extreme and 0 to the hot one; the process "slow" moves
# 30 uV and 0, so its process term is 25 uV at the cold extreme; gains move alike in both
SYSTEMATIC = {("tt", TEST): (0.0, 10.0), ("tt", EXTREMES[0]): (5.0, 10.01), ("tt", EXTREMES[1]): (0.0, 9.98),
              ("slow", TEST): (50.0, 10.0), ("slow", EXTREMES[0]): (80.0, 10.01),
              ("slow", EXTREMES[1]): (50.0, 9.98)}

# the answers: offset window min((3000 - 10 - 25)/1.1, (3000 - 20)/0.9, 3000), reading limit
# 0.95 window - 10 - 5; gain window max(9.9, 9.9 - 0.01, 9.9 + 0.02) to min(10.1, 10.09, 10.12),
# less 10 (0.05% + 5 mV x 1.404% per 100 mV) = 0.01202 V/V a side
OFFSET_WINDOW_UV = 2965.0 / 1.1
OFFSET_READ_UV = 0.95 * 2965.0 / 1.1 - 15.0
GAIN_LOW_VV = 9.92 + 0.01202
GAIN_HIGH_VV = 10.09 - 0.01202


def write(root, bench, folder, text, cells=EXTRACTED):
    path = root / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"Circuit: yelta {bench}\n{text}\n")
    (path / "cells.spice").write_text(cells)


def write_samples(root, bench, folder, name, values):
    for number, value in enumerate(values, start=1):
        write(root, bench, f"{folder}_sample_{number}", f"{name} = {value}")


def production(root, figures=None, powerup=None):
    for corner in CORNERS:
        text = "\n".join(f"{name} = {value}" for name, value in (figures or BENCH).items())
        write(root, "production", corner, text)
        text = "\n".join(f"{name} = {value}" for name, value in (powerup or POWERUP).items())
        write(root, "powerup", corner, text)


def mismatch(test_root, extremes_root, offsets=OFFSETS, gains=GAINS):
    write_samples(test_root, "offset_sweep", f"tt_{TEST}", "vos_uv", offsets)
    write_samples(test_root, "transfer", f"tt_{TEST}", "gain_vv", gains)
    write_samples(test_root, "supply", f"tt_{TEST}", "idd_ua", IDD)
    for extreme in EXTREMES:
        write_samples(extremes_root, "offset_sweep", f"tt_{extreme}", "vos_uv", EXTREME_OFFSETS[extreme])
        write_samples(extremes_root, "transfer", f"tt_{extreme}", "gain_vv", EXTREME_GAINS[extreme])


def systematic(test_root, extremes_root, process_root):
    for (corner, condition), (offset, gain) in SYSTEMATIC.items():
        root = process_root if corner != "tt" else test_root if condition == TEST else extremes_root
        write(root, "offset_sweep", f"{corner}_{condition}", f"vos_uv = {offset}")
        write(root, "transfer", f"{corner}_{condition}", f"gain_vv = {gain}")


def known_case(root):
    """The whole set of runs; returns the roots in the order the script takes them."""
    roots = [root / name for name in ("production", "test", "extremes", "process")]
    production(roots[0])
    mismatch(roots[1], roots[2])
    systematic(roots[1], roots[2], roots[3])
    return roots


def arguments(roots, out, samples=4, extremes=EXTREMES):
    return [str(roots[0]), "--powerup", str(roots[0])] + [str(r) for r in roots[1:]] + [
        "--corners", ",".join(CORNERS), "--sampled", "tt", "--test", TEST, "--extremes", ",".join(extremes),
        "--processes", "slow", "--samples", str(samples), "--command", "make production-test A",
        "--command", "make production-test B", "--out", str(out)]
