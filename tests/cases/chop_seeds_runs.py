"""Run folders in signoff's layout for benches/chop_seeds_table.py and benches/chop_seeds_pairing.py,
with figures known by hand."""

END = "Note: Simulation executed from .control section"
SAMPLES = 3

# per seed: gain, OUT - REF at +20 and -20 mV (second periods), settled error, ripple, supply
# current, and the DC method's residual. The input's periods average +20.01 and -19.99 mV, a mean
# of 10 uV, so the transient offsets are 20 - 10 = 10.0, 0 - 10 = -10.0 and 40 - 10 = 30.0 uV
# (mean 10.0, sigma 20.0), and transient - DC is -18.0, -18.5 and -18.0 uV
SEEDS = [dict(gain=10.0, pos=200.2, neg=-199.8, error=0.5, ripple=30.0, idd=105.0, residual=28.0),
         dict(gain=9.95, pos=199.0, neg=-199.0, error=1.5, ripple=32.5, idd=106.0, residual=8.5),
         dict(gain=10.0, pos=200.4, neg=-199.6, error=0.25, ripple=31.0, idd=104.5, residual=48.0)]
# without mismatch: the input's mean 0, so the offset is 0.1 mV / 10 = 10.0 uV; the DC check's
# DC method 9.0 uV, so transient - DC is 1.0 uV, and the levels less the balanced transient -7.0
PLAIN = dict(gain=10.0, pos=200.1, neg=-199.9, error=0.3, ripple=30.5, idd=105.2, residual=None)
DC_CHECK = "dc_ph0_uv = 9.1\ndc_ph1_uv = 8.9\ndc_uv = 9.0\ntran_uv = 17.0\ndiff_uv = 8.0\ndiff_abs_uv = 8.0\n"


def channel_log(seed, vin=(20.01, -19.99)):
    lines = []
    for level, out, v in (("pos", seed["pos"], vin[0]), ("neg", seed["neg"], vin[1])):
        for period in (1, 2):
            lines += [f"out_{level}{period}_mv = {out}", f"in_{level}{period}_mv = {v}",
                      f"err_{level}{period}_mv = 0.1", f"ripple_{level}{period}_mv = {seed['ripple']}",
                      f"period_{level}{period}_us = 64"]
    lines += [f"settled_error_mv = {seed['error']:.10e}", f"ripple_mv = {seed['ripple']:.10e}",
              f"gain_vv = {seed['gain']:.10e}", f"idd_ua = {seed['idd']:.10e}"]
    return "Circuit: * run\n" + "\n".join(lines) + f"\n{END} \n"


def write(path, text):
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.sp").write_text("* deck\n")
    (path / "run.log").write_text(text)


def pairing_log(samples=SAMPLES, **changes):
    lines = []
    for k in range(1, samples + 1):
        figures = dict(devices=191, differing=0, channel_only=0, dc_only=0, phase2_differing=0,
                       other_seed_differing=191)
        figures.update(changes.get(f"seed{k}", {}))
        lines += [f"seed{k}_{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines + [f"paired_seeds = {changes.get('paired', samples)}"]) + "\n"


def known_case(root):
    """The runs under root: channel, dc, dc_check and pairing.log, as the make target lays them."""
    for k, seed in enumerate(SEEDS, 1):
        write(root / "channel" / "spec" / "chop_channel" / f"tt_sample_{k}", channel_log(seed))
        write(root / "dc" / "spec" / "chop_residual" / f"tt_sample_{k}",
              f"residual_uv = {seed['residual']:.10e}\nwithin_25uv = 1\n{END} \n")
    write(root / "channel" / "spec" / "chop_channel" / "tt", channel_log(PLAIN, vin=(20.0, -20.0)))
    check = root / "dc_check" / "spec" / "chop_dc_check" / "tt"
    check.mkdir(parents=True)
    (check / "command.log").write_text(DC_CHECK)
    (root / "pairing.log").write_text(pairing_log())


# ---- decks for the pairing check: a cell of two drawn capacitors, its copies in a top cell ----

CELLS = """.subckt cell a b
.param mm='agauss(1, 0.01, 1)'
c1 a b 1p scale='mm'
.ends cell
.subckt pair a b
x1 a b cell
x2 a b cell
.ends pair
"""


def channel_deck(seed):
    """As the channel bench: the cells inside xdut's channel, and a source that draws nothing."""
    return (f"* channel\n.option seed={seed}\n.include cells.spice\n.subckt channel a b\nxbias a b pair\n"
            f"xcore a b pair\n.ends channel\n.subckt top a b\nxchannel a b channel\n.ends top\n"
            f"vclk a 0 pulse(0 1 0 1n 1n 1u 2u)\nxdut a 0 top\n.control\ntran 1n 2n\n.endc\n.end\n")


def dc_deck(seed, extra=False):
    """As the residual's deck: the same cells at the top, its phase as a parameter; extra draws
    one more capacitor before them, so every later draw moves on."""
    first = "xextra a 0 cell\n" if extra else ""
    return (f"* dc\n.option seed={seed}\n.include cells.spice\n.param phase2=0\n"
            f"vph a 0 {{phase2}}\n{first}xbias a 0 pair\nxcore a 0 pair\n"
            f".control\nop\n.endc\n.end\n")


def pairing_runs(root, samples=SAMPLES, extra=False):
    for run, bench, deck in (("channel", "chop_channel", channel_deck), ("dc", "chop_residual", dc_deck)):
        (root / run / "spice").mkdir(parents=True, exist_ok=True)
        (root / run / "spice" / ".spiceinit").write_text("set num_threads=1\n")
        for k in range(1, samples + 1):
            folder = root / run / "spec" / bench / f"tt_sample_{k}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(CELLS)
            (folder / "run.sp").write_text(deck(k, extra) if bench == "chop_residual" else deck(k))


# a listing as ngspice writes it, with the widths it prints
LISTING = """\t* run

   428 : n.xdut.xcore.xm1.nsg13_lv_nmos xdut.xcore.d g 0 0 xdut.xcore.xm1:sg13g2_lv_nmos_psp w=    3.000441608967932e-05     l=    9.999157732098897e-06     delvto=    1.200226658992562e-04     factuo=    9.999256471561554e-01   
  1356 : n.xdut.xdivider.xr2.nr1 out xdut.xdivider.n2 0 xdut.xdivider.xr2:res_rppd l=    1.8e-04     nsmm_rsh=    1.709171931371469e+00     nsmm_w=    1.180850604026475e+00     nsmm_l=   -2.1e-01   
  1418 : c.xcl.c1 xcl.1 0 cmim_core l=    3.650000000000000e+01     w=    3.650000000000000e+01     scale=    9.996877647962530e-01   
   392 : .model xdut.xcore.xm1:sg13g2_lv_nmos_psp psp103va type=+1 delvto=0.0
     9 : a.xdut.xseq.aseq [ xdut.xseq.dclk ] [ xdut.xseq.dph ] yelta_sequencer_logic
  2231 : vclk clk 0 pulse(0 1.2 5e-07 1n 1n 4.99e-07 1e-06 )
"""
