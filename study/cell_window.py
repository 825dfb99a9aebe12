#!/usr/bin/env python3
# ==============================================================================
# study/cell_window.py   single-cell window: flip kick, trips, SNM, leakage
# ==============================================================================
"""Maps the erase window of the split-well cell on one cell.

Runs ngspice on the bitcell netlist (build/spice/bitcell.spice, or a sized
copy with --sizes) at each process corner and temperature and prints a
Markdown table. Run from the project root after `make netlist`:

    python3 study/cell_window.py [--sizes wpr=0.15,lpr=2 ...] [--quick]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import snm  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]
FBB = 0.37

DECK = """* cell window
.lib cornerMOSlv.lib mos_{proc}
.option method=gear reltol=1e-4 temp={temp}
.include {cell}
vdd vdd 0 {vdd}
vnwe nwe 0 {vnwe}
vrail rail 0 0
vbl bl 0 {vbl}
vblb blb 0 {vblb}
vwl wl 0 {vwl}
xc bl blb wl nwe rail vdd 0 bitcell
{extra}
.control
set num_threads=1
{control}
.endc
.end
"""


def run(deck, workdir):
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    return result.stdout


def flip_kick(cell, proc, temp, vdd, workdir):
    """Rail depth at which a stored 0 (Q low) flips, well at VDD - FBB."""
    extra = ".nodeset v(xc.q)=0 v(xc.qb)={}".format(vdd)
    control = "dc vrail 0 -0.7 -0.002\nmeas dc dflip when v(xc.q)={} cross=1\necho \"dflip=$&dflip\"".format(vdd / 2)
    out = run(DECK.format(proc=proc, temp=temp, cell=cell, vdd=vdd, vnwe=vdd - FBB,
                          vbl=0, vblb=0, vwl=0, extra=extra, control=control), workdir)
    match = re.search(r"dflip=(\S+)", out)
    try:
        return -float(match.group(1))
    except (AttributeError, ValueError):
        return float("nan")


def vtcs(cell, proc, temp, vdd, workdir, read=False, fbb=0.0, rail=0.0):
    """Open-loop VTCs of both inverters: each one's input forced by a source."""
    cut = cell.replace(".spice", "_cut.spice")
    level = vdd if read else 0
    control = "\n".join([
        "dc vin 0 {v} 0.004".format(v=vdd),
        "wrdata {w}/vtc.txt v(xc.q) v(xc.qb) v(xl.q) v(xr.qb)".format(w=workdir),
    ])
    extra = "\n".join([
        "vin in 0 0",
        "xl bl blb wl nwe rail vdd 0 in 0 bitcell_cut",
        "xr bl blb wl nwe rail vdd 0 0 in bitcell_cut",
        ".include {}".format(cut),
    ])
    run(DECK.format(proc=proc, temp=temp, cell=cell, vdd=vdd, vnwe=vdd - fbb,
                    vbl=level, vblb=level, vwl=level, extra=extra, control=control)
        .replace("vrail rail 0 0", "vrail rail 0 {}".format(rail)), workdir)
    data = np.loadtxt(os.path.join(workdir, "vtc.txt"))
    vin = data[:, 0]
    return vin, data[:, 5], vin, data[:, 7]


def make_cut(cell):
    """A copy of the cell with the feedback opened: extra ports drive each gate."""
    text = open(cell).read()
    text = re.sub(r"\.subckt bitcell ([^\n]*)", r".subckt bitcell_cut \1 GQB GQ", text, count=1)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5:
            name = fields[0].upper()
            if name.endswith(("PL", "NL")):
                fields[2] = "GQB"
            elif name.endswith(("PR", "NR")):
                fields[2] = "GQ"
            line = " ".join(fields)
        lines.append(line)
    cut = cell.replace(".spice", "_cut.spice")
    with open(cut, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def leakage(cell, proc, temp, vdd, workdir, stored):
    """Supply current of one cell in standby, bitlines at VDD, from a transient."""
    q, qb = (vdd, 0) if stored else (0, vdd)
    extra = ".ic v(xc.q)={} v(xc.qb)={}".format(q, qb)
    control = "tran 10p 20n uic\nmeas tran ivdd avg i(vdd) from=15n to=20n\nmeas tran ibl avg i(vbl) from=15n to=20n\nmeas tran iblb avg i(vblb) from=15n to=20n\nmeas tran inwe avg i(vnwe) from=15n to=20n\necho \"leak=$&ivdd $&ibl $&iblb $&inwe\""
    out = run(DECK.format(proc=proc, temp=temp, cell=cell, vdd=vdd, vnwe=vdd,
                          vbl=vdd, vblb=vdd, vwl=0, extra=extra, control=control), workdir)
    match = re.search(r"leak=(\S+) (\S+) (\S+) (\S+)", out)
    return -sum(float(x) for x in match.groups())


def sized_copy(sizes, workdir):
    text = open("build/spice/bitcell.spice").read()
    for key, value in sizes.items():
        device, dim = key[:-1], key[-1]
        pattern = r"^(X{}\b[^\n]*?\b{}=)(\S+?)u".format(device.upper(), dim)
        text, count = re.subn(pattern, r"\g<1>{}u".format(value), text, flags=re.I | re.M)
        if count != 1:
            raise SystemExit("size {} not found in the bitcell netlist".format(key))
    path = os.path.join(workdir, "bitcell.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="", help="e.g. prl=2,nrw=1.0 (device + w or l)")
    parser.add_argument("--quick", action="store_true", help="tt only")
    args = parser.parse_args()
    workdir = tempfile.mkdtemp(prefix="cellwin_")
    shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), workdir)
    sizes = dict(item.split("=") for item in args.sizes.split(",") if item)
    cell = sized_copy(sizes, workdir)
    make_cut(cell)
    print("| corner | T (C) | flip kick 1.08 V (V) | flip kick 1.32 V (V) | left trip (V) | right trip (V) | hold SNM 1.08 V (mV) | read SNM 1.2 V (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for proc in (["tt"] if args.quick else PROCESSES):
        for temp in TEMPS:
            d108 = flip_kick(cell, proc, temp, 1.08, workdir)
            d132 = flip_kick(cell, proc, temp, 1.32, workdir)
            vl, ql, vr, qbr = vtcs(cell, proc, temp, 1.08, workdir)
            trip_left = float(np.interp(0.54, ql[::-1], vl[::-1]))
            trip_right = float(np.interp(0.54, qbr[::-1], vr[::-1]))
            hold = snm.hold_snm(vl, ql, vr, qbr)
            vl, ql, vr, qbr = vtcs(cell, proc, temp, 1.2, workdir, read=True)
            read = snm.hold_snm(vl, ql, vr, qbr)
            print("| {} | {} | {:.3f} | {:.3f} | {:.3f} | {:.3f} | {:.0f} | {:.0f} |".format(
                proc, temp, d108, d132, trip_left, trip_right, hold * 1e3, read * 1e3), flush=True)
    for stored in (0, 1):
        amps = leakage(cell, "ff", 125, 1.32, workdir, stored)
        print("leakage ff 125 C 1.32 V, stored {}: {:.2f} nA a cell".format(stored, amps * 1e9))
    shutil.rmtree(workdir)


if __name__ == "__main__":
    main()
