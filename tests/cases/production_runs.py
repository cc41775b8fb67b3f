"""Run folders in signoff's layout for benches/production_limits.py, with answers known by hand."""

from cells import CORE_ONLY, EXTRACTED, SCHEMATIC  # noqa: F401

CORNERS = ["tt", "hot"]
TEST = "temp_27.0_vdd_1.2"
EXTREMES = ["temp_-40.0_vdd_1.08", "temp_85.0_vdd_1.32"]

# production and power-up benches at each corner
POWERUP = {"power_wait_us": 69.8, "idd_ua": 105.22}
BENCH = {"test_wait_us": 3.02, "normal_wait_us": 1.71, "point_high_wait_us": 12.5,
         "point_low_wait_us": 14.25, "test_ref_uv": -5.97, "out_ref_normal_uv": -72.3, "gain_vv": 9.9741,
         "idd_normal_ua": 105.14, "idd_test_ua": 105.13, "tail_drift_uv": 0.001, "tm_pin_ua": 0.82}

# the power-down bench at each corner: the largest reading is hot's 421 nA with EN low, so the
# screen's high limit is min(1000 - 10, 2 x 421) = 842 nA; the wake's limit is 0.2 mV + 2 x 0.05%
# of 200 mV = 0.4 mV
POWERDOWN = {
    "tt": {"pd_open_na": 109.5, "pd_low_na": 109.6, "pd_low_vdd_na": 36.3, "pd_low_ref_na": 73.3,
           "pd_en_open_mv": 1.48, "pd_out_ref_mv": -14.3, "pd_open_wait_us": 11.8, "pd_low_wait_us": 0.02,
           "pd_wake_us": 32.9},
    "hot": {"pd_open_na": 420.0, "pd_low_na": 421.0, "pd_low_vdd_na": 121.0, "pd_low_ref_na": 300.0,
            "pd_en_open_mv": 14.8, "pd_out_ref_mv": -98.1, "pd_open_wait_us": 16.8, "pd_low_wait_us": 0.05,
            "pd_wake_us": 37.7}}
PD_HIGH_NA = 842.0
WAKE_LIMIT_MV = 0.4
# the planted fault at tt: OUT pulled up, VDD's current returned through REF; over the limit
FAULT = {"pd_open_na": 3165.1, "pd_low_na": 3166.6, "pd_low_vdd_na": 3166.6, "pd_low_ref_na": -3057.2,
         "pd_en_open_mv": 1.48, "pd_out_ref_mv": 596.3, "pd_open_wait_us": 59.2, "pd_low_wait_us": 37.7,
         "pd_wake_us": 34.1}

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


def lines(figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items())


def production(root, figures=None, powerup=None, powerdown=None):
    for corner in CORNERS:
        write(root, "production", corner, lines(figures or BENCH))
        write(root, "powerup", corner, lines(powerup or POWERUP))
        write(root, "production_powerdown", corner, lines((powerdown or POWERDOWN)[corner]))


def fault(root, figures=None):
    """The planted fault's power-down run at tt."""
    write(root, "production_powerdown", "tt", lines(figures or FAULT))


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
    fault(root / "fault")
    mismatch(roots[1], roots[2])
    systematic(roots[1], roots[2], roots[3])
    return roots


def arguments(roots, out, samples=4, extremes=EXTREMES, corners=CORNERS, fault_root=None):
    fault_root = fault_root or roots[1].parent / "fault"
    return [str(roots[0]), "--powerup", str(roots[0]), "--powerdown", str(roots[0]),
            "--fault", f"o1_hold_missing={fault_root}"] + [str(r) for r in roots[1:]] + [
        "--corners", ",".join(corners), "--sampled", "tt", "--test", TEST, "--extremes", ",".join(extremes),
        "--processes", "slow", "--samples", str(samples), "--command", "make production-test A",
        "--command", "make production-test B", "--out", str(out)]
