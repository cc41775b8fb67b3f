#!/usr/bin/env python3
"""CH_B's and CH_A's charge injection as input offset at CLK 1 and 2 MHz, from the drivers bench.

The post of bench chop_drivers: it reads that run's own log (run.log in its folder), where
benches/chop_drivers.sp prints the mean charge that an edge of PH moves into FB (chb_qfb_fc) and
the difference of INP's and INN's (cha_qinp_fc, cha_qinn_fc). A net charge dq each edge, two edges
a chop period, is a current 2 f_chop dq into the node's source resistance R: the divider's tap,
R1 || R2 = 17.5 kohm, for FB; the bridge's 2.5 kohm for INP and INN. Prints 2 f_chop dq R for each
at CLK 1 and 2 MHz (f_chop = CLK/64), in uV at the input.
"""

import os
import re
import sys
from pathlib import Path

TAP_OHM = 17.5e3
BRIDGE_OHM = 2.5e3
CLOCKS_MHZ = (1.0, 2.0)
DIVIDE = 64
NAMES = ("chb_qfb_fc", "cha_qinp_fc", "cha_qinn_fc")


class InjectionError(Exception):
    pass


def figures(log):
    if not log.is_file():
        raise InjectionError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    found = {}
    for name in NAMES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise InjectionError(f"{log}: {name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise InjectionError(f"{log}: {name} = {values[0]!r} is no number") from None
    return found


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise InjectionError("give the run's folder, or run as the post of bench chop_drivers (SIGNOFF_DIR)")
    found = figures(work / "run.log")
    for clock in CLOCKS_MHZ:
        f_chop = clock * 1e6 / DIVIDE
        name = f"{clock:g}mhz"
        chb = 2 * f_chop * found["chb_qfb_fc"] * 1e-15 * TAP_OHM
        cha = 2 * f_chop * (found["cha_qinp_fc"] - found["cha_qinn_fc"]) * 1e-15 * BRIDGE_OHM
        print(f"chb_injection_{name}_uv = {1e6 * chb:.6g}")
        print(f"chb_injection_abs_{name}_uv = {1e6 * abs(chb):.6g}")
        print(f"cha_injection_{name}_uv = {1e6 * cha:.6g}")


if __name__ == "__main__":
    try:
        main()
    except InjectionError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
