"""Block bench results of known figures, and netlist openings, written for the model's test cases."""

import numpy as np

import raw_files

DC = "DC transfer characteristic"


def stage2(folder, a2, o1_ref, span, steps=100, ref=0.6):
    """Stage 2's two sweeps from O1_ref outward: OUT - REF = -a2 (O1 - O1_ref)."""
    for name, sign in (("stage2_up.raw", 1), ("stage2_down.raw", -1)):
        o1 = o1_ref + sign * np.linspace(0, span, steps + 1)
        out = ref - a2 * (o1 - o1_ref)
        raw_files.write(folder / name, [(DC, [("v(v-sweep)", "voltage", o1),
                                              ("v(out)", "voltage", out),
                                              ("v(ref)", "voltage", np.full_like(o1, ref))])])


def pairs(folder, current_a, current_b, n, ut, offset_current=0.0, common_mode=0.0, span=0.04,
          step=0.002):
    """The pairs bench: a tanh pair A and B, pair B's tail following its common mode."""
    def pair(v, tail, slope=0.0):
        return tail * (1 + slope * v / 2) * np.tanh(v / (2 * n * ut))

    def write(name, v, current):
        raw_files.write(folder / name, [(DC, [("v(v-sweep)", "voltage", v),
                                              ("i(vhold)", "current", current)])])

    write("pairs_balance.raw", np.array([0.0]), np.array([offset_current]))
    steer_a = np.array([-0.2, 0.2])
    write("pairs_a.raw", steer_a, offset_current - pair(2 * steer_a, current_a))
    steer_b = np.array([-0.4, 0.4])
    write("pairs_b_steered.raw", steer_b, offset_current + pair(steer_b, current_b))
    for name, sign in (("pairs_b_up.raw", 1), ("pairs_b_down.raw", -1)):
        v = sign * np.arange(0, span + step / 2, step)
        write(name, v, offset_current + pair(v, current_b, common_mode))


def channel(folder, gain, glitch=None, ref=0.6):
    """The transfer bench's sweep of the bridge; glitch puts one point off the line."""
    vin = np.linspace(-0.01, 0.01, 9)
    vdiff = 2 * vin
    out = ref + gain * vdiff
    if glitch is not None:
        out[glitch] = ref
    raw_files.write(folder / "channel.raw", [(DC, [
        ("v(v-sweep)", "voltage", vin), ("v(out)", "voltage", out),
        ("v(ref)", "voltage", np.full_like(vin, ref)), ("v(inp)", "voltage", 0.6 + vin),
        ("v(inn)", "voltage", 0.6 - vin)])])


EXTRACTED = """* the cells
.subckt yelta_core VDD VSS NB INP INN FB REF OUT TON TONB
X8 xdda_sa INN xdda_d1 VSS sg13_lv_nmos w=10u l=8u
.ends
"""

SCHEMATIC = """* the cells
.subckt yelta_core VDD VSS NB INP INN FB REF OUT TON TONB
xdda VDD VSS NB INP INN FB REF O1 yelta_dda
.ends yelta_core
.subckt yelta_dda VDD VSS NB INP INN FB REF O1
xma1 D1 INN SA VSS sg13_lv_nmos w=100u l=8u ng=10
.ends yelta_dda
"""

RENAMED = """* the cells
.subckt yelta_core VDD VSS NB INP INN FB REF OUT TON TONB
X8 n_12 INN n_13 VSS sg13_lv_nmos w=10u l=8u
.ends
"""
