#!/usr/bin/env python3
# ==============================================================================
# study/seeded_erase.py  the whole macro with mismatch: all zeros erased at a code
# ==============================================================================
"""Erases all zeros in the whole macro with every device seeded, at one corner's
process, a temperature, a supply and a code, for each seed given.

The margin bench drives one seeded cell with the kick and well drivers' own
waveforms on a lumped array load, without the flip charge of the other 255
cells (signoff/pending, margin.waveforms). Here the whole array flips in the
same run: every cell, the kick block and the well driver carry the seed's
mismatch, and RAIL droops with the flips. Prints, a seed a line, the cells
not holding 1 after release, the erase time, RAIL's lowest point and its
droop up to the last flip (benches/erase.py's judge). Outside CI:

    python3 study/seeded_erase.py CORNER CODE TEMP VDD SEED [SEED ...]

Run folders are build/study/seeded_erase/CORNER_cCODE_SEED; -j N runs N seeds side
by side (default 4); --option adds an .option line to the header (e.g.
trtol=1, which ran the kick through where the erase bench's runs stopped,
design notes section 25).
"""

import argparse
import concurrent.futures
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import erase, spicerun  # noqa: E402


def seeded_header(text, seed, option=None):
    """The standalone header with the kit's mismatch sections, the seed and an extra option."""
    text, count = re.subn(r"(?m)^(\.lib \S+ (mos|cap|res)_\w+?)$", r"\1_mismatch", text)
    if count != 3:
        raise spicerun.SimulationError("expected three model sections to seed, found {}".format(count))
    text, count = re.subn(r"(?m)^\.option ", ".option seed={} ".format(seed), text, count=1)
    if count != 1:
        raise spicerun.SimulationError("no .option line in the header")
    if option:
        text += "\n.option {}\n".format(option)
    return text


def one_seed(args):
    corner, code, temp, vdd, seed, option = args
    work = os.path.join(ROOT, "build", "study", "seeded_erase", "{}_c{}_{}".format(corner, code, seed))
    spicerun.standalone(work, corner_name=corner)
    path = os.path.join(work, "header.spice")
    text = seeded_header(open(path).read(), seed, option)
    with open(path, "w") as handle:
        handle.write(text)
    os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDD"] = "{:g}".format(temp), "{:g}".format(vdd)
    time, v = erase.simulate("zeros", code, temp, vdd)
    return seed, erase.judge(time, v, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    parser.add_argument("code", type=int)
    parser.add_argument("temp", type=float)
    parser.add_argument("vdd", type=float)
    parser.add_argument("seeds", type=int, nargs="+")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--option", default=None)
    args = parser.parse_args()
    jobs = [(args.corner, args.code, args.temp, args.vdd, seed, args.option) for seed in args.seeds]
    print("# {} code {} at {:g} C, {:g} V, all zeros, every device seeded; option {}".format(
        args.corner, args.code, args.temp, args.vdd, args.option))
    print("seed  failing  time_ns  rail_min_v  droop_mv")
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.j) as pool:
        for seed, figures in pool.map(one_seed, jobs):
            print("{:4d}  {:7d}  {:7.3f}  {:10.4f}  {:8.1f}".format(
                seed, figures["failing"], figures["seconds"] * 1e9, figures["rail_min"], figures["droop"] * 1e3),
                flush=True)


if __name__ == "__main__":
    main()
