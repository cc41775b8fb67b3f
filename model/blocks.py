#!/usr/bin/env python3
"""The model's block benches at one corner, the model built from them, and the channel's gain."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import yelta_model as model  # noqa: E402
from model.measure import MeasureError, bandwidth, loop_margin  # noqa: E402
from model.rawfile import RawFileError, read_plot  # noqa: E402

# ngspice's names of the plots that each analysis leaves
AC, DC, NOISE = "AC Analysis", "DC transfer characteristic", "Noise Spectral Density Curves"

# stage 2 swept on O1 each way from its balanced level: 2.5 times the full-scale swing over the
# small-signal A2, as A2 falls towards the ends
STAGE2_REACH = 2.5
STAGE2_STEPS = 100
# pairs steered fully for their tail currents, and pair B swept for its common-mode slope
STEER_A_V = 0.2
STEER_B_V = 0.4
PAIR_B_SPAN_V = 0.04
PAIR_B_STEP_V = 0.002
# the tails' gate stepped for gm's sensitivity to the tail current
TAIL_STEP_V = 1e-3
# the bridge sweep: the transfer bench's own steps (finer ones met a false DC point at 1.08 V,
# -40 C); the model's in 0.05 mV steps
TRANSFER_VIN_STEP_V = 2.5e-3
MODEL_POINTS = 801
NOISE_HZ = 10e3
# pair B's gate capacitance, read where the gate's leakage is long negligible
GATE_HZ = 1e6


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run through signoff sim")
    return value


# the netlist's names for the core's inner nets

def inner_names(netlist):
    """D1 as the netlist names it: xdda.d1 in the schematic's hierarchy, xdda_d1 once extracted."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+yelta_dda\b", text, re.M | re.I):
        return {"o1": "xcore.o1", "d1": "xcore.xdda.d1"}
    core = re.search(r"^\.subckt\s+yelta_core\b(.*?)^\.ends", text, re.M | re.I | re.S)
    if not core:
        raise BenchError(f"{netlist} holds no yelta_core")
    if not re.search(r"\bxdda_d1\b", core.group(1), re.I):
        raise BenchError(f"{netlist}: yelta_core has neither xdda.d1 nor a net xdda_d1")
    return {"o1": "xcore.o1", "d1": "xcore.xdda_d1"}


# device sizes from the schematics, for the kit's mismatch

def devices(path):
    """name -> (model, w, l) in um for every device line of a block's schematic."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        width = re.search(r"\bw=([0-9.]+)u\b", line)
        length = re.search(r"\bl=([0-9.]+)u\b", line)
        model_name = next((w for w in words[1:] if w.startswith(("sg13_lv_", "rppd", "cap_"))),
                          None)
        if model_name and width and length:
            found[words[0].lower()] = (model_name, float(width.group(1)), float(length.group(1)))
    if not found:
        raise BenchError(f"{path} holds no sized device")
    return found


def areas(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"no device {', '.join(missing)} in the schematics")
    return [table[name][1] * table[name][2] for name in names]


def sizes():
    dda = devices("ip/yelta_dda.spice")
    stage2 = devices("ip/yelta_stage2.spice")
    divider = devices("ip/yelta_divider.spice")
    r2 = ["xr2" + unit for unit in "abcdefghi"] + ["xr2t"]
    return {
        "pair_a": areas(dda, "xma1", "xma2"),
        "pair_b": areas(dda, "xmb1", "xmb2"),
        "loads": areas(dda, "xmp3", "xmp4"),
        "stage2": areas(stage2, "xmp5"),
        "tail": sum(areas(dda, "xmta1_upper", "xmta1_lower", "xmta2_upper", "xmta2_lower")),
        "r1": [(divider["xr1"][2], areas(divider, "xr1")[0])],
        "r2": [(divider[name][2], areas(divider, name)[0]) for name in r2],
    }


# decks

SOLVER = """
* solver start as in the channel's DC benches: NB at a diode's VGS, gmin stepping first
.nodeset v(nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
"""

# the channel's surroundings, and its top cell wired out with FB and NB open for the benches
SURROUNDINGS = """
* supply
vdd vdd 0 {vdd}

* bridge on its own supply, imbalanced by vin
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0 ac {bridge_ac}
ein inn bn inp bp -1

* reference through 50 ohm, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p
"""

# the bias block, with the tails' gate stepped in series
BIAS = """
* bias current beside 10 Mohm
ibias 0 ibias 5u
rbias ibias 0 10meg
xbias vdd 0 ibias en nbias eni yelta_bias
vnb nb nbias dc {tail_step}
"""

# fbg is pair B's gate, fbr the return from TG_N
TOP = """
xcore vdd 0 nb inp inn fbg ref out ton tonb eni yelta_core
xdivider out tap ref 0 yelta_divider
xtestmode vdd 0 tm tap out fbr test ton tonb yelta_testmode
"""


def held_bias(level):
    """NB held at its balanced level while O1 is held.

    NB only gates load, so in a long sweep it trails its solution by a few microvolts (half a
    millivolt at OUT), and far from balance the bias filter's rppd can leave its model's range and
    the solver lands on a false point (stage 2 at ss_cold).
    """
    return f"""
* NB held at balance, the core enabled as the bias block's decode leaves it
vnb nb 0 dc {level:.9f}
veni eni 0 {{vdd}}
"""


def channel(bias=BIAS):
    return SURROUNDINGS + bias + TOP


PARAMETERS = ".param bridge_ac=0 feedback_ac=0 load_ac=0 tail_step=0 feedback_step=0\n"

# loop at rest, as in the loop bench: without it the first point can land with OUT near VSS
REST = ".nodeset v(out)={vdd/2} v(fbg)={vdd/2} v(fbr)={vdd/2}\n"


def dda_deck(names):
    """gmA, gmB and the load's gm with O1 held at AC by 1 F; the loop closed at DC."""
    o1, d1 = names["o1"], names["d1"]
    return PARAMETERS + channel() + f"""
* feedback drive in series with pair B's gate, O1 to ground at AC, a test current into D1
vfeedback fbg fbr dc 0 ac {{feedback_ac}}
cshort {o1} o1short 1
vshort o1short 0 dc 0
iload 0 {d1} dc 0 ac {{load_ac}}
""" + SOLVER + REST + f"""
.control
save v({o1}) v(out) v(ref) v(fbg) v(nb) v({d1}) i(vshort) i(vfeedback)
dc vfeedback 0 0 1
write dda_op.raw v({o1}) v(out) v(ref) v(fbg) v(nb)

alterparam bridge_ac=0.5
reset
ac lin 1 1 1
write dda_pair_a.raw i(vshort)

alterparam bridge_ac=0
alterparam feedback_ac=1
reset
ac lin 1 1 1
write dda_pair_b.raw i(vshort)

ac lin 1 {GATE_HZ} {GATE_HZ}
write dda_gate.raw i(vfeedback)

alterparam feedback_ac=0
alterparam load_ac=1
reset
ac lin 1 1 1
write dda_load.raw v({d1})

alterparam load_ac=0
alterparam bridge_ac=0.5
alterparam tail_step={TAIL_STEP_V}
reset
ac lin 1 1 1
write dda_tail_up.raw i(vshort)

alterparam tail_step={-TAIL_STEP_V}
reset
ac lin 1 1 1
write dda_tail_down.raw i(vshort)
.endc
.end
"""


def loop_deck(names):
    """A1, A2 and Aol(f): the loop closed at DC through 1 GH, pair B driven through 1 F."""
    o1 = names["o1"]
    return PARAMETERS + channel() + """
lbreak fbr fbg 1g
cdrive fbg drive 1
vdrive drive 0 dc 0 ac 1
""" + SOLVER + REST + f"""
.control
save v({o1}) v(out) v(ref) v(fbg)
ac dec 20 1 1g
write loop.raw v({o1}) v(out) v(ref) v(fbg)
.endc
.end
"""


def stage2_deck(names, o1_level, nb_level, span):
    """OUT against O1, held by a source that takes the DDA's current; both sweeps start at balance."""
    o1 = names["o1"]
    step = span / STAGE2_STEPS
    return PARAMETERS + channel(held_bias(nb_level)) + f"""
vfeedback fbg fbr dc 0
vhold {o1} 0 dc {o1_level:.9f}
""" + SOLVER + f"""
.control
save v(out) v(ref)
dc vhold {o1_level:.9f} {o1_level + span:.9f} {step:.6g}
write stage2_up.raw v(out) v(ref)
dc vhold {o1_level:.9f} {o1_level - span:.9f} {-step:.6g}
write stage2_down.raw v(out) v(ref)
.endc
.end
"""


def pairs_deck(names, o1_level, nb_level):
    """The DDA's current into O1 held where stage 2 puts OUT at REF: balance, steering, pair B.

    The balanced point is solved afresh, never reached by a sweep from a steered point.
    """
    o1 = names["o1"]
    return PARAMETERS + channel(held_bias(nb_level)) + f"""
vfeedback fbg fbr dc {{feedback_step}}
vhold {o1} 0 dc {o1_level:.9f}
""" + SOLVER + f"""
.control
save i(vhold)
dc vin 0 0 1
write pairs_balance.raw i(vhold)
dc vin {-STEER_A_V} {STEER_A_V} {2 * STEER_A_V}
write pairs_a.raw i(vhold)
dc vfeedback {-STEER_B_V} {STEER_B_V} {2 * STEER_B_V}
write pairs_b_steered.raw i(vhold)
dc vfeedback 0 {PAIR_B_SPAN_V} {PAIR_B_STEP_V}
write pairs_b_up.raw i(vhold)
dc vfeedback 0 {-PAIR_B_SPAN_V} {-PAIR_B_STEP_V}
write pairs_b_down.raw i(vhold)
.endc
.end
"""


def divider_deck():
    """The divider alone between REF and OUT: its ratio from DC points and its noise at TAP."""
    swing = model.FULL_SCALE_V
    return f"""
vref ref 0 {{vdd/2}}
vswing out ref dc 0 ac 1
xdivider out tap ref 0 yelta_divider
.option reltol=1e-6 vntol=1e-10
.control
noise v(tap) vswing lin 1 {NOISE_HZ} {NOISE_HZ}
setplot noise1
write divider_noise.raw onoise_spectrum
save v(out) v(tap) v(ref) i(vswing)
dc vswing {-swing} {swing} {swing}
write divider.raw v(out) v(tap) v(ref) i(vswing)
.endc
.end
"""


def switch_deck():
    """TG_N alone in normal mode: its noise at FB with TAP held."""
    return f"""
vdd vdd 0 {{vdd}}
vtap tap 0 dc {{vdd/2}} ac 1
vout out 0 {{vdd/2}}
vtm tms 0 0
rtm tms tm 1k
rtest test 0 1g
ctest test 0 10p
xtestmode vdd 0 tm tap out fb test ton tonb yelta_testmode
.control
noise v(fb) vtap lin 1 {NOISE_HZ} {NOISE_HZ}
setplot noise1
write switch_noise.raw onoise_spectrum
.endc
.end
"""


def core_noise_deck(r1, r2):
    """The core and its bias closed by a noiseless divider of the measured values."""
    return f"""
vdd vdd 0 {{vdd}}

* bridge noiseless, the differential source split evenly
vbr vbr 0 {{vdd}}
rb1 vbr bp 5k noisy=0
rb2 bp 0 5k noisy=0
rb3 vbr bn 5k noisy=0
rb4 bn 0 5k noisy=0
vdm dm 0 dc 0 ac 1
eip inp bp dm 0 0.5
ein inn bn dm 0 -0.5

vref refs 0 {{vdd/2}}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg

* normal mode on the CT switches
vton ton 0 0
vtonb tonb 0 {{vdd}}

xcl out 0 cap_cmim w=36.5u l=36.5u
ven ens 0 {{vdd}}
ren ens en 1k noisy=0
xbias vdd 0 ibias en nb eni yelta_bias
xcore vdd 0 nb inp inn fb ref out ton tonb eni yelta_core
rfeedback2 out fb {r2:.6g} noisy=0
rfeedback1 fb ref {r1:.6g} noisy=0
.nodeset v(nb)=0.35
.option noopiter
.control
noise v(out,ref) vdm lin 1 {NOISE_HZ} {NOISE_HZ}
setplot noise1
write core_noise.raw inoise_spectrum
.endc
.end
"""


def channel_deck(netlist):
    """The transfer bench's circuit and sweep."""
    deck = (ROOT / "benches" / "transfer.sp").read_text().splitlines()
    if ".control" not in deck:
        raise BenchError("benches/transfer.sp has no .control block")
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = []
    for line in deck[1:deck.index(".control")]:
        include = re.match(r"^\.include\s+(\S+)", line, re.I)
        if include:
            path = ROOT / include.group(1)
            if not path.is_file():
                raise BenchError(f"benches/transfer.sp includes {include.group(1)}, which is missing")
            cells = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
            if cells & defined:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + f"""
.control
save v(out) v(ref) v(inp) v(inn)
dc vin -10m 10m {TRANSFER_VIN_STEP_V}
write channel.raw v(out) v(ref) v(inp) v(inn)
.endc
.end
"""


def run(work, header, netlist, name, body):
    deck = work / f"{name}.sp"
    deck.write_text(f"yelta model: {name}\n.include {header}\n.include {netlist}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = work / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    errors = re.findall(r"^\s*error\b.*$", result.stdout + result.stderr, re.M | re.I)
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}"
                         + (f", {errors[0].strip()}" if errors else "") + f"), see {log}")


def vectors(work, raw, plotname):
    return read_plot(work / raw, plotname).vectors


def single(values, what):
    values = np.asarray(values)
    if values.size != 1:
        raise BenchError(f"{what}: {values.size} points where one was due")
    return values[0]


# the measurements

def measure_dda(work, names):
    op = vectors(work, "dda_op.raw", DC)
    gm_a = -single(vectors(work, "dda_pair_a.raw", AC)["i(vshort)"], "gmA").real
    gm_b = single(vectors(work, "dda_pair_b.raw", AC)["i(vshort)"], "gmB").real
    load = single(vectors(work, "dda_load.raw", AC)[f"v({names['d1']})"], "D1")
    up = -single(vectors(work, "dda_tail_up.raw", AC)["i(vshort)"], "gmA, tails up").real
    down = -single(vectors(work, "dda_tail_down.raw", AC)["i(vshort)"], "gmA, tails down").real
    gate = single(vectors(work, "dda_gate.raw", AC)["i(vfeedback)"], "FB gate")
    if not (gm_a > 0 and gm_b > 0):
        raise BenchError(f"gmA {gm_a} and gmB {gm_b} must both be positive: a polarity is wrong")
    return {
        "o1_op": single(op[f"v({names['o1']})"], "O1"),
        "nb_op": single(op["v(nb)"], "NB"),
        "out_op": single(op["v(out)"], "OUT") - single(op["v(ref)"], "REF"),
        "gm_a": gm_a,
        "gm_b": gm_b,
        "gm_load": 1 / abs(load),
        "gm_sensitivity": (up - down) / (2 * TAIL_STEP_V * gm_a),
        "gate_farad": abs(gate.imag) / (2 * math.pi * GATE_HZ),
    }


def measure_loop(work, names):
    v = vectors(work, "loop.raw", AC)
    frequency = np.asarray(v["frequency"]).real
    error = v["v(fbg)"] - v["v(ref)"]
    aol_f = -(v["v(out)"] - v["v(ref)"]) / error
    a1 = abs(v[f"v({names['o1']})"][0] / error[0])
    a2 = abs(v["v(out)"][0] / v[f"v({names['o1']})"][0])
    return {"frequency": frequency, "aol_f": aol_f, "a1": a1, "a2": a2}


def joined(work, down, up, name):
    """Two sweeps from the balanced point, outward, as one sweep in rising order."""
    low = vectors(work, down, DC)
    high = vectors(work, up, DC)
    axis = np.concatenate((low["v(v-sweep)"][:0:-1], high["v(v-sweep)"]))
    if np.any(np.diff(axis) <= 0):
        raise BenchError(f"{down} and {up} do not join into one rising sweep")
    return axis, {key: np.concatenate((low[key][:0:-1], high[key])) for key in name}


def measure_stage2(work):
    o1, v = joined(work, "stage2_down.raw", "stage2_up.raw", ["v(out)", "v(ref)"])
    out = v["v(out)"] - v["v(ref)"]
    # OUT falls as O1 rises (MP5 is a common source)
    if not np.all(np.diff(out) < 0):
        raise BenchError("stage 2's OUT does not fall steadily as O1 rises")
    swing = model.FULL_SCALE_V
    if out[0] < swing or out[-1] > -swing:
        raise BenchError(f"stage 2's sweep of O1 {o1[0]:.4f} to {o1[-1]:.4f} V spans OUT - REF "
                         f"{out[-1]:.3f} to {out[0]:.3f} V, short of +-{swing} V")

    def o1_at(level):
        return float(np.interp(-level, -out, o1))

    return {"o1": o1, "out": out, "o1_ref": o1_at(0.0),
            "a2_sweep": 2 * swing / (o1_at(-swing) - o1_at(swing))}


def measure_pairs(work, temp_c, gm_a, gm_b):
    balance = vectors(work, "pairs_balance.raw", DC)["i(vhold)"]
    a = vectors(work, "pairs_a.raw", DC)["i(vhold)"]
    steered = vectors(work, "pairs_b_steered.raw", DC)["i(vhold)"]
    if len(balance) != 1 or len(a) != 2 or len(steered) != 2:
        raise BenchError("the balance and steering sweeps must hold one and two points")
    current_a = (a[0] - a[1]) / 2
    current_b = (steered[1] - steered[0]) / 2
    if not (current_a > 0 and current_b > 0):
        raise BenchError(f"tail currents {current_a}, {current_b} A: a polarity is wrong")
    n_a = model.slope_factor(current_a, gm_a, temp_c)
    n_b = model.slope_factor(current_b, gm_b, temp_c)

    # the even part of pair B's transfer: its tail follows its common mode, vfb/2
    v, sweep = joined(work, "pairs_b_down.raw", "pairs_b_up.raw", ["i(vhold)"])
    i = sweep["i(vhold)"]
    if not np.allclose(v, -v[::-1], atol=1e-9):
        raise BenchError("pair B's sweep is not symmetric about 0")
    even = (i + i[::-1]) / 2 - i[len(i) // 2]
    basis = model.pair_current(v, current_b, n_b, temp_c) * v / 2
    lambda_b = float(np.dot(basis, even) / np.dot(basis, basis))
    return {"current_a": current_a, "current_b": current_b, "n_a": n_a, "n_b": n_b,
            "lambda_b": lambda_b, "i_sys": balance[0]}


def measure_divider(work):
    v = vectors(work, "divider.raw", DC)
    upper = v["v(out)"] - v["v(tap)"]
    lower = v["v(tap)"] - v["v(ref)"]
    ratio = (upper[-1] - upper[0]) / (lower[-1] - lower[0])
    resistance = abs((v["v(out)"][-1] - v["v(out)"][0])
                     / (v["i(vswing)"][-1] - v["i(vswing)"][0]))
    noise = single(vectors(work, "divider_noise.raw", NOISE)["onoise_spectrum"], "divider noise")
    return {"ratio": ratio, "divider_ohm": resistance, "divider_noise": noise}


def measure_channel(work):
    v = vectors(work, "channel.raw", DC)
    vin = np.asarray(v["v(inp)"] - v["v(inn)"])
    out = np.asarray(v["v(out)"])
    relative = out - np.asarray(v["v(ref)"])
    if not np.all(np.diff(out) > 0):
        raise BenchError("the channel's OUT does not rise steadily with the bridge: a false DC point")
    return {
        "gain": model.chord_gain(vin, out),
        "worst_error": model.worst_error(vin, relative),
        "linearity": model.line_deviation(vin, relative),
    }


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = Path(environment("SIGNOFF_DIR"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    names = inner_names(netlist)
    size = sizes()

    def simulate(name, body):
        run(work, header, netlist, name, body)

    # blocks
    simulate("dda", dda_deck(names))
    dda = measure_dda(work, names)
    simulate("loop", loop_deck(names))
    loop = measure_loop(work, names)
    span = STAGE2_REACH * model.FULL_SCALE_V / loop["a2"]
    simulate("stage2", stage2_deck(names, dda["o1_op"], dda["nb_op"], span))
    stage2 = measure_stage2(work)
    simulate("pairs", pairs_deck(names, stage2["o1_ref"], dda["nb_op"]))
    pairs = measure_pairs(work, temp_c, dda["gm_a"], dda["gm_b"])
    simulate("divider", divider_deck())
    divider = measure_divider(work)
    r1 = divider["divider_ohm"] / (1 + divider["ratio"])
    simulate("core_noise", core_noise_deck(r1, divider["divider_ohm"] - r1))
    core_noise = single(vectors(work, "core_noise.raw", NOISE)["inoise_spectrum"], "core noise")
    simulate("switch", switch_deck())
    switch_noise = single(vectors(work, "switch_noise.raw", NOISE)["onoise_spectrum"],
                          "switch noise")
    simulate("channel", channel_deck(netlist))
    channel = measure_channel(work)

    # the model
    gm_a, gm_b, ratio = dda["gm_a"], dda["gm_b"], divider["ratio"]
    aol = model.open_loop_gain(loop["a1"], loop["a2"])
    aol_sweep = model.open_loop_gain(loop["a1"], stage2["a2_sweep"])
    gain = model.channel_gain(gm_a, gm_b, ratio, aol_sweep, divider["divider_ohm"])
    switch_ohm = model.thermal_resistance(switch_noise, temp_c)
    beta_f = model.feedback_factor(loop["frequency"], ratio, divider["divider_ohm"], switch_ohm,
                                   dda["gate_farad"])
    response = model.closed_loop_response(gm_a, gm_b, loop["aol_f"], beta_f)
    bw = bandwidth(loop["frequency"], response)
    margin = loop_margin(loop["frequency"], model.loop_gain(loop["aol_f"], beta_f))
    offset = model.systematic_offset(pairs["i_sys"], gm_a)
    sigma = model.offset_sigma(size["pair_a"], size["pair_b"], size["loads"], size["stage2"],
                               gm_a, gm_b, dda["gm_load"], pairs["current_a"],
                               pairs["current_b"], loop["a1"])
    noise = model.input_noise(core_noise, divider["divider_noise"], switch_noise, gm_a, gm_b)
    sigma_gm = model.tail_ratio_sigma(size["tail"], dda["gm_sensitivity"])
    sigma_ratio = model.divider_ratio_sigma(size["r1"], size["r2"])
    sigma_gain = model.gain_sigma(gm_a, gm_b, ratio, aol_sweep, divider["divider_ohm"],
                                  sigma_gm, sigma_ratio)

    # the sweep, large signal
    figures = dict(pairs, gm_b=gm_b, a1=loop["a1"], ratio=ratio, o1_ref=stage2["o1_ref"])
    vin = np.linspace(-model.BRIDGE_SPAN_V, model.BRIDGE_SPAN_V, MODEL_POINTS)
    out = model.transfer(vin, figures, stage2["o1"], stage2["out"], temp_c)
    sweep_gain = model.chord_gain(vin, out) * (1 + model.REF_SOURCE_OHM / divider["divider_ohm"])

    low, high = model.NOMINAL_GAIN * (1 - model.GAIN_TOLERANCE), \
        model.NOMINAL_GAIN * (1 + model.GAIN_TOLERANCE)
    lines = [
        ("gma_us", 1e6 * gm_a), ("gmb_us", 1e6 * gm_b), ("gm_ratio", gm_a / gm_b),
        ("gm_load_us", 1e6 * dda["gm_load"]),
        ("tail_a_ua", 1e6 * pairs["current_a"]), ("tail_b_ua", 1e6 * pairs["current_b"]),
        ("slope_factor_a", pairs["n_a"]), ("slope_factor_b", pairs["n_b"]),
        ("pair_b_common_mode_per_v", pairs["lambda_b"]),
        ("gm_per_tail_gate_per_v", dda["gm_sensitivity"]),
        ("a1_vv", loop["a1"]), ("a2_vv", loop["a2"]), ("a2_sweep_vv", stage2["a2_sweep"]),
        ("aol_db", 20 * math.log10(aol)), ("aol_sweep_db", 20 * math.log10(aol_sweep)),
        ("divider_ratio", ratio), ("divider_kohm", 1e-3 * divider["divider_ohm"]),
        ("switch_ohm", switch_ohm), ("feedback_gate_pf", 1e12 * dda["gate_farad"]),
        ("bandwidth_khz", 1e-3 * bw), ("loop_crossover_khz", 1e-3 * margin.crossover),
        ("phase_margin_deg", margin.phase_margin),
        ("offset_uv", 1e6 * offset), ("offset_sigma_uv", 1e6 * sigma),
        ("offset_outside_3mv_ppm", model.outside_ppm(offset, sigma, -3e-3, 3e-3)),
        ("offset_outside_2mv_ppm", model.outside_ppm(offset, sigma, -2e-3, 2e-3)),
        ("noise_core_nv", 1e9 * core_noise), ("noise_divider_nv", 1e9 * divider["divider_noise"]),
        ("noise_switch_nv", 1e9 * switch_noise), ("noise_nv", 1e9 * noise),
        ("gain_sigma_vv", sigma_gain),
        ("gain_outside_1pct_ppm", model.outside_ppm(gain, sigma_gain, low, high)),
        ("linearity_mv", 1e3 * model.line_deviation(vin, out)),
        ("linearity_pct", 100 * model.line_deviation(vin, out) / model.FULL_SCALE_V),
        ("worst_error_model_mv", 1e3 * model.worst_error(vin, out)),
        ("gain_sweep_model_vv", sweep_gain),
        ("channel_linearity_mv", 1e3 * channel["linearity"]),
        ("channel_worst_error_mv", 1e3 * channel["worst_error"]),
        ("gain_model_vv", gain), ("gain_channel_vv", channel["gain"]),
        ("gain_agreement_pct", model.agreement_pct(gain, channel["gain"])),
    ]
    for name, value in lines:
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawFileError, MeasureError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
