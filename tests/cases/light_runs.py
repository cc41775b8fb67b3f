"""Run folders in signoff's layout for benches/light_decks.py, with differences and times known by
hand."""

import os

END = "Note: Simulation executed from .control section"
SAMPLES = 3
CORNERS = ["tt", "ss_cold", "fs_hot", "ff_cold", "ff_hot"]

# per run folder: its bench, its conditions, the light and the full figures; the light decks' runs
# take 1 s, the full benches' 3 s
OFFSET_LIGHT = [12.0, -250.5, 1999.0]
OFFSET_FULL = [12.004, -250.5, 1999.0]        # largest difference 0.004 uV, on sample 1
AGREEMENT_LIGHT = [0.10, 0.2, 0.3]
AGREEMENT_FULL = [0.10, 0.2005, 0.3]          # largest difference 0.0005, on sample 2
GAIN_LIGHT = [9.98, 9.99, 10.0]
GAIN_FULL = [9.98, 9.99, 10.0000002]          # largest difference 2e-7 V/V, on sample 3
SYS_LIGHT = [9.5, 8.7, 5.2, 7.0, 7.3]
SYS_FULL = [9.5, 8.7, 5.21, 7.0, 7.3]         # largest difference 0.01 uV, at fs_hot
LIGHT_S, FULL_S = 1.0, 3.0


def write(root, folder, bench, name, text, seconds, end=END):
    path = root / folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text("* deck\n")
    (path / "run.log").write_text(f"Circuit: * run\n{text}\n{end}\n")
    deck = (path / "run.sp").stat().st_mtime
    os.utime(path / "run.log", (deck + seconds, deck + seconds))


def offset(v):
    return (f"vos_uv = {v}\nvos_abs_uv = {abs(v)}\nwithin_3mv = {int(abs(v) <= 3000)}\n"
            f"within_2mv = {int(abs(v) <= 2000)}")


def testmode(ratio):
    return f"vos_normal_uv = -30.16\nvos_test_uv = -27.89\nagreement_ratio = {ratio}"


def known_case(root):
    for k in range(SAMPLES):
        name = f"tt_temp_85.0_vdd_1.08_sample_{k + 1}"
        write(root, "offset", "offset", name, offset(OFFSET_LIGHT[k]), LIGHT_S)
        write(root, "offset", "offset_sweep", name, offset(OFFSET_FULL[k]), FULL_S)
        name = f"tt_temp_85.0_vdd_1.32_sample_{k + 1}"
        write(root, "testmode", "testmode", name, testmode(AGREEMENT_LIGHT[k]), LIGHT_S)
        write(root, "testmode", "testmode_sweep", name, testmode(AGREEMENT_FULL[k]), FULL_S)
        name = f"tt_sample_{k + 1}"
        write(root, "gain", "transfer_ends", name, f"gain_vv = {GAIN_LIGHT[k]}", LIGHT_S)
        write(root, "gain", "transfer", name, f"gain_vv = {GAIN_FULL[k]}\nbw_khz = 547.9", FULL_S)
    for corner, light, full in zip(CORNERS, SYS_LIGHT, SYS_FULL):
        write(root, "corners", "offset", corner, offset(light), LIGHT_S)
        write(root, "corners", "offset_sweep", corner, offset(full), FULL_S)
