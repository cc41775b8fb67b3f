#!/usr/bin/env python3
"""Whether the channel bench and the DC method draw the same mismatch for each seed.

signoff runs sample k of a bench with `.option seed=k` and the kit's mismatch models, whose agauss
and gauss calls take the next numbers of ngspice's generator as ngspice expands the netlist, one
device after another. Two decks therefore draw the same mismatch for a device only where both
expand the same devices in the same order before it. This reads that from the decks themselves:
for each seed it loads the deck that signoff wrote for chop_channel and the one for chop_residual,
each with its run's cells.spice and .spiceinit, in a copy whose .control block only writes the
expanded netlist (`listing e`); the residual's deck is listed again after its own alterparam and
reset, as its second phase runs. Then it compares every parameter of each device that holds a
drawn one (DRAWN: delvto and factuo of a MOS device, nsmm_rsh, nsmm_w and nsmm_l of a resistor,
scale of a MIM capacitor, beside their drawn w and l), with the channel bench's instance prefix
xdut.xchannel. taken off, since the DC deck instantiates the same four blocks at its top level.
Devices with no drawn parameter (the sequencer's d_cosim, the benches' own sources) are left out.
As a check that the comparison tells seeds apart, seed k's channel deck is also compared with the
next seed's DC deck.

Prints, per seed k: seedK_devices (drawn devices in both decks), seedK_differing (of those, the
ones whose parameters differ), seedK_channel_only and seedK_dc_only (drawn devices in one deck
alone), seedK_phase2_differing (the residual's deck after alterparam and reset against itself
before) and seedK_other_seed_differing; then paired_seeds, the seeds with no difference at all.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DRAWN = ("delvto", "factuo", "nsmm_rsh", "nsmm_w", "nsmm_l", "scale")
CHANNEL, DC = "chop_channel", "chop_residual"
PREFIX = "xdut.xchannel."
CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc\b")
ENTRY = re.compile(r"^\s*\d+ : (.*)$", re.M)
PARAMETER = re.compile(r"(\w+)=\s*(\S+)")
# ngspice cuts a listed line short on the terminal, not in a file; the width keeps it whole
LISTING = ["set width=1000000"]


class PairingError(Exception):
    pass


def devices(text, prefix=""):
    """{device: {parameter: value}} of each device in a listing that holds a drawn parameter, the
    values as ngspice printed them and the instance prefix taken off names and values."""
    found = {}
    for line in ENTRY.findall(text):
        if line.startswith("."):
            continue
        if prefix:
            line = line.replace(prefix, "")
        name = line.split()[0]
        parameters = dict(PARAMETER.findall(line))
        if not any(key in parameters for key in DRAWN):
            continue
        if name in found:
            raise PairingError(f"{name} is listed twice")
        found[name] = parameters
    return found


def compare(one, other):
    """(devices in both, of those the ones that differ, devices in one alone, in the other alone)."""
    both = one.keys() & other.keys()
    differing = sorted(name for name in both if one[name] != other[name])
    return len(both), differing, sorted(one.keys() - other.keys()), sorted(other.keys() - one.keys())


def listing_deck(deck, control):
    """The deck with its .control block replaced by the given lines."""
    text = deck.read_text(errors="replace")
    if len(CONTROL.findall(text)) != 1:
        raise PairingError(f"{deck} holds no single .control block")
    return CONTROL.sub(lambda _: "\n".join([".control", *LISTING, *control, "quit", ".endc"]), text)


def list_run(run, bench, seed, work, control, outputs):
    """Load sample seed's deck of bench in run in a copy under work, with control in place of its
    .control block; returns the text of each listing that control writes."""
    folder = run / "spec" / bench / f"tt_sample_{seed}"
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PairingError(f"{deck} is missing")
    init = run / "spice"
    if not (init / ".spiceinit").is_file():
        raise PairingError(f"{init / '.spiceinit'} is missing")
    place = work / f"{bench}_{seed}"
    place.mkdir(parents=True, exist_ok=True)
    for source in folder.iterdir():
        if source.name not in ("run.sp", "run.log", "run.log.cmd"):
            link = place / source.name
            link.unlink(missing_ok=True)
            link.symlink_to(source.resolve())
    (place / "listing.sp").write_text(listing_deck(deck, control))
    for name in outputs:
        (place / name).unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    done = subprocess.run(["ngspice", "-b", "listing.sp"], cwd=place, capture_output=True, text=True, env=env)
    text = done.stdout + done.stderr
    (place / "listing.log").write_text(text)
    errors = re.findall(r"(?im)^\s*(?:error|fatal)\b.*$", text)
    if done.returncode != 0 or errors:
        raise PairingError(f"ngspice failed on {place / 'listing.sp'} (exit {done.returncode}"
                           + (f", {errors[0].strip()}" if errors else "") + f"), see {place / 'listing.log'}")
    listings = []
    for name in outputs:
        path = place / name
        if not path.is_file() or not ENTRY.search(path.read_text(errors="replace")):
            raise PairingError(f"ngspice wrote no listing {path}")
        listings.append(path.read_text(errors="replace"))
    return listings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("channel_run", type=Path, help=f"signoff sim's folder of {CHANNEL}'s samples")
    parser.add_argument("dc_run", type=Path, help=f"signoff sim's folder of {DC}'s samples")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--work", type=Path, required=True, help="folder for the listings")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    try:
        channel, phase1, phase2 = {}, {}, {}
        for seed in range(1, args.samples + 1):
            [text] = list_run(args.channel_run, CHANNEL, seed, args.work, ["listing e > channel.txt"],
                              ["channel.txt"])
            channel[seed] = devices(text, PREFIX)
            first, second = list_run(args.dc_run, DC, seed, args.work,
                                     ["listing e > phase1.txt", "alterparam phase2=1", "reset",
                                      "listing e > phase2.txt"], ["phase1.txt", "phase2.txt"])
            phase1[seed], phase2[seed] = devices(first), devices(second)
        paired = 0
        for seed in range(1, args.samples + 1):
            both, differing, channel_only, dc_only = compare(channel[seed], phase1[seed])
            _, phase2_differing, *phase2_alone = compare(phase1[seed], phase2[seed])
            _, other, *_ = compare(channel[seed], phase1[seed % args.samples + 1])
            if not both:
                raise PairingError(f"seed {seed}: the two decks hold no drawn device in common")
            print(f"seed{seed}_devices = {both}")
            print(f"seed{seed}_differing = {len(differing)}")
            print(f"seed{seed}_channel_only = {len(channel_only)}")
            print(f"seed{seed}_dc_only = {len(dc_only)}")
            print(f"seed{seed}_phase2_differing = {len(phase2_differing) + sum(map(len, phase2_alone))}")
            print(f"seed{seed}_other_seed_differing = {len(other)}")
            for name in (differing + channel_only + dc_only)[:5]:
                print(f"# seed {seed}: {name} differs or stands in one deck alone")
            paired += not (differing or channel_only or dc_only or phase2_differing or any(phase2_alone))
        print(f"paired_seeds = {paired}")
    except (PairingError, OSError) as error:
        print(f"chop_seeds_pairing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
