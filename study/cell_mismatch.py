#!/usr/bin/env python3
# ==============================================================================
# study/cell_mismatch.py   seeded single-cell flip kick, hold SNM, leakage
# ==============================================================================
"""Flip kick, hold SNM and standby leakage of one cell with the kit's mismatch.

Each seed is one ngspice run on the kit's mos_<process>_mismatch section with
.option seed=N, as signoff's --samples runs are. RAIL and NWE come from ideal
sources: this is a study of the cell, not a bench. Run from the project root
after `make netlist`:

    python3 study/cell_mismatch.py [--cell study/candidates/bitcell_first.spice]
        [--sizes pll=0.5] [--stack nr=2] [--seeds 40] [--bias 0.25]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
from meas import snm  # noqa: E402
from cell_window import FBB  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech/ngspice/models/cornerMOSlv.lib")
PROCESSES = ["ss", "sf", "fs", "ff", "tt"]
KICK_POINTS = [(-40, 1.08), (-40, 1.32), (27, 1.08)]
HOLD_TEMPS = [125, -40]
HOLD_VDD = 1.08
READ_VDD = 1.2
LEAK_VDD = 1.32
JOBS = 2

# ---- decks ---------------------------------------------------------------------
# One cell, both feedback links through resistors so that the same devices give
# the closed loop (flip kick) and each open-loop curve (butterfly).
HEADER = """* cell mismatch study
.lib {models} {section}
.option {seed}method=gear reltol=1e-4
.temp {temp}
.include {cell}
vdd vdd 0 {vdd}
vnwe nwe 0 {vnwe}
vrail rail 0 0
vnls nls 0 0
vbl bl 0 0
vblb blb 0 0
vwl wl 0 0
xc bl blb wl nwe rail vdd 0 {extra_port}bitcell
"""

SWEEP = """vin in 0 0
rfq in xc.q 1e12
rfqb in xc.qb 1e12
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
.control
set num_threads=1
{steps}
.endc
.end
"""

KICK_STEP = """option temp={temp}
alter vdd dc={vdd}
alter vnwe dc={vnwe}
alter vrail dc=0
alter vnls dc=0
dc vrail 0 -0.7 -0.002
let start = v(xc.q)[0]
echo "kick_start_{tag} = $&start"
meas dc kick_{tag} when v(xc.q)={half} cross=1"""

BUTTERFLY_STEP = """option temp={temp}
alter vdd dc={vdd}
alter vnwe dc={vdd}
alter vrail dc={bias}
alter vnls dc={bias}
alter vbl dc={level}
alter vblb dc={level}
alter vwl dc={level}
alter rfq r=1e12
alter rfqb r=1e-3
dc vin 0 {vdd} 0.002
wrdata {folder}/left_{tag}.txt v(xc.q)
alter rfq r=1e-3
alter rfqb r=1e12
dc vin 0 {vdd} 0.002
wrdata {folder}/right_{tag}.txt v(xc.qb)
alter rfq r=1e12
alter rfqb r=1e12"""

# Without uic the operating point under .ic sets a stack's inner node; from uic
# it would still be charging through nA at 20 ns.
LEAK = """.ic v(xc.q)={q} v(xc.qb)={qb}
.control
set num_threads=1
tran 10p 20n
meas tran ivdd avg i(vdd) from=15n to=20n
meas tran ibl avg i(vbl) from=15n to=20n
meas tran iblb avg i(vblb) from=15n to=20n
meas tran inwe avg i(vnwe) from=15n to=20n
echo "leak = $&ivdd $&ibl $&iblb $&inwe"
.endc
.end
"""


class StudyError(RuntimeError):
    pass


def run(deck, folder):
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", text, re.I):
        raise StudyError("ngspice failed in {}:\n{}".format(folder, text[-2000:]))
    return result.stdout


def figure(text, name):
    match = re.search(r"^\s*{}\s*=\s*(\S+)".format(re.escape(name)), text, re.M)
    if not match:
        raise StudyError("{} missing from the ngspice output".format(name))
    return float(match.group(1))


def header(cell, process, seed, temp, vdd, biased):
    section = "mos_{}_mismatch".format(process) if seed else "mos_{}".format(process)
    return HEADER.format(models=MODELS, section=section,
                         seed="seed={} ".format(seed) if seed else "",
                         temp=temp, cell=cell, vdd=vdd, vnwe=vdd,
                         extra_port="nls " if biased else "")


# ---- one process and seed: every kick point and butterfly ----------------------
def sample(cell, process, seed, bias, biased, root):
    folder = os.path.join(root, "{}_{}".format(process, seed))
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
    steps = []
    for temp, vdd in KICK_POINTS:
        steps.append(KICK_STEP.format(temp=temp, vdd=vdd, vnwe=vdd - FBB, half=vdd / 2,
                                      tag=kick_tag(temp, vdd)))
    for temp in HOLD_TEMPS:
        steps.append(BUTTERFLY_STEP.format(temp=temp, vdd=HOLD_VDD, bias=bias, level=0,
                                           folder=folder, tag="hold{}".format(temp)))
    if not seed:
        steps.append(BUTTERFLY_STEP.format(temp=125, vdd=READ_VDD, bias=0, level=READ_VDD,
                                           folder=folder, tag="read125"))
    deck = header(cell, process, seed, 27, HOLD_VDD, biased)
    deck += SWEEP.format(vdd=HOLD_VDD, steps="\n".join(steps))
    out = run(deck, folder)

    result = {}
    for temp, vdd in KICK_POINTS:
        tag = kick_tag(temp, vdd)
        if figure(out, "kick_start_" + tag) > 0.1:
            raise StudyError("{} seed {}: the cell did not start at 0 for {}".format(process, seed, tag))
        result[tag] = -figure(out, "kick_" + tag)
    for tag in ["hold{}".format(t) for t in HOLD_TEMPS] + ([] if seed else ["read125"]):
        left = np.loadtxt(os.path.join(folder, "left_{}.txt".format(tag)), ndmin=2)
        right = np.loadtxt(os.path.join(folder, "right_{}.txt".format(tag)), ndmin=2)
        result[tag] = snm.hold_snm(left[:, 0], left[:, 1], right[:, 0], right[:, 1])
    return result


def kick_tag(temp, vdd):
    return "{}c{}".format(str(temp).replace("-", "m"), int(round(vdd * 100)))


def leakage(cell, stored, bias, biased, root):
    folder = os.path.join(root, "leak_{}".format(stored))
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
    q, qb = (LEAK_VDD, bias) if stored else (bias, LEAK_VDD)
    deck = header(cell, "ff", 0, 125, LEAK_VDD, biased)
    deck = deck.replace("vrail rail 0 0", "vrail rail 0 {}".format(bias))
    deck = deck.replace("vnls nls 0 0", "vnls nls 0 {}".format(bias))
    for name in ("vbl bl", "vblb blb"):
        deck = deck.replace("{} 0 0".format(name), "{} 0 {}".format(name, LEAK_VDD))
    deck += LEAK.format(q=q, qb=qb)
    out = run(deck, folder)
    match = re.search(r"leak = (\S+) (\S+) (\S+) (\S+)", out)
    if not match:
        raise StudyError("leakage figures missing")
    # the bias source returns what the cell sinks, so only the sources above it count
    currents = [-float(x) for x in match.groups()]
    return sum(currents), currents[1] + currents[2]


# ---- candidate sizes and topologies ---------------------------------------------
def sized(base, sizes, folder):
    """A copy of the base netlist with device widths and lengths replaced."""
    text = open(base).read()
    for key, value in sizes.items():
        device, dim = key[:-1], key[-1]
        pattern = r"^(X{}\b[^\n]*?\b{}=)(\S+?)u".format(device.upper(), dim)
        text, count = re.subn(pattern, r"\g<1>{}u".format(value), text, flags=re.I | re.M)
        if count != 1:
            raise StudyError("size {} not found in {}".format(key, base))
    path = os.path.join(folder, "bitcell.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def stacked_copy(cell, stacks):
    """Splits each named device into a series stack of equal devices."""
    lines = []
    found = set()
    for line in open(cell).read().splitlines():
        fields = line.split()
        name = fields[0].upper()[1:] if fields else ""
        if name.lower() in stacks:
            count = stacks[name.lower()]
            drain, gate, source, bulk = fields[1:5]
            nodes = [drain] + ["{}_{}".format(name.lower(), k) for k in range(1, count)] + [source]
            for k in range(count):
                lines.append(" ".join(["X{}{}".format(name, k + 1), nodes[k], gate, nodes[k + 1], bulk]
                                      + fields[5:]))
            found.add(name.lower())
            continue
        lines.append(line)
    if found != set(stacks):
        raise StudyError("devices {} not found in {}".format(sorted(set(stacks) - found), cell))
    with open(cell, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def biased_copy(cell):
    text = open(cell).read()
    text, count = re.subn(r"^(\.subckt bitcell .*)$", r"\1 NLS", text, count=1, flags=re.M | re.I)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XNL") and fields[3].upper() == "VSS":
            fields[3] = "NLS"
            count += 1
            line = " ".join(fields)
        lines.append(line)
    if count != 2:
        raise StudyError("NL or the subckt line not found in {}".format(cell))
    path = cell.replace(".spice", "_nls.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# ---- statistics and report -----------------------------------------------------
def low_three_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise StudyError("three sigma needs at least two finite samples")
    return float(values.mean() - 3 * values.std(ddof=1))


def summarise(results, seeds):
    table = {}
    for process in PROCESSES:
        nominal = results[(process, 0)]
        drawn = [results[(process, s)] for s in range(1, seeds + 1)]
        row = {}
        for key in nominal:
            values = np.array([d[key] for d in drawn]) if key in drawn[0] else np.array([])
            row[key] = (nominal[key], values)
        table[process] = row
    return table


def name(args):
    base = os.path.basename(args.cell) if args.cell else "committed"
    return base + (" " + args.sizes if args.sizes else "")


def report(table, leaks, args):
    print("candidate: {} {}  seeds: {}  bias: {} V".format(
        name(args), args.stack, args.seeds, args.bias))
    print()
    print("Flip kick (mV), well at VDD - {:.2f} V: nominal / worst seed / sigma.".format(FBB))
    print()
    print("| process | -40 C 1.08 V | -40 C 1.32 V | 27 C 1.08 V |")
    print("|---|---|---|---|")
    for process in ["ss", "sf", "fs", "ff"]:
        cells = []
        for temp, vdd in KICK_POINTS:
            nominal, values = table[process][kick_tag(temp, vdd)]
            cells.append("{:.0f} / {:.0f} / {:.1f}".format(nominal * 1e3, values.max() * 1e3,
                                                             values.std(ddof=1) * 1e3))
        print("| {} | {} |".format(process, " | ".join(cells)))
    print()
    print("Hold SNM (mV) at {} V: nominal / mean - 3 sigma / lowest seed.".format(HOLD_VDD))
    print()
    print("| process | 125 C | -40 C |")
    print("|---|---|---|")
    for process in PROCESSES:
        cells = []
        for temp in HOLD_TEMPS:
            nominal, values = table[process]["hold{}".format(temp)]
            cells.append("{:.0f} / {:.0f} / {:.0f}".format(
                nominal * 1e3, low_three_sigma(values) * 1e3, values.min() * 1e3))
        print("| {} | {} |".format(process, " | ".join(cells)))
    print()
    reads = ", ".join("{} {:.0f}".format(p, table[p]["read125"][0] * 1e3) for p in ("ff", "fs", "tt"))
    print("Read SNM (mV), nominal, 125 C, {} V: {}".format(READ_VDD, reads))
    print("Leakage (nA a cell), ff, 125 C, {} V, bitlines at VDD: holding 0 {:.2f} ({:.2f} from the bitlines), "
          "holding 1 {:.2f} ({:.2f})".format(LEAK_VDD, leaks[0][0] * 1e9, leaks[0][1] * 1e9,
                                            leaks[1][0] * 1e9, leaks[1][1] * 1e9))
    print()
    ss = table["ss"]
    hold = min(low_three_sigma(v) for p in PROCESSES
               for k, (n, v) in table[p].items() if k.startswith("hold"))
    print("summary | {} | {:.0f} | {:.0f} | {:.0f} | {:.0f} | {:.0f} | {:.2f} | {:.2f} | {:.2f} | {:.2f} |".format(
        " ".join(filter(None, [name(args), args.stack])),
        ss["m40c132"][0] * 1e3, ss["m40c132"][1].max() * 1e3, ss["27c108"][0] * 1e3,
        hold * 1e3, table["ff"]["read125"][0] * 1e3, leaks[0][0] * 1e9, leaks[1][0] * 1e9,
        (leaks[0][0] - leaks[0][1]) * 1e9, (leaks[1][0] - leaks[1][1]) * 1e9))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="", help="e.g. pll=0.5,nrw=0.6 (device + w or l)")
    parser.add_argument("--stack", default="", help="e.g. nr=2: the device as a series stack")
    parser.add_argument("--cell", default="", help="base netlist (default: the committed cell)")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--bias", type=float, default=0.0,
                        help="standby source bias of NL and RAIL for hold SNM and leakage (V)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=[1, 2])
    parser.add_argument("--keep", action="store_true")
    args = parser.parse_args()
    if args.seeds < 20:
        raise SystemExit("at least 20 seeds")

    root = tempfile.mkdtemp(prefix="cellmm_")
    sizes = dict(item.split("=") for item in args.sizes.split(",") if item)
    cell = sized(args.cell or "build/spice/bitcell.spice", sizes, root)
    if args.stack:
        stacked_copy(cell, {k: int(v) for k, v in (i.split("=") for i in args.stack.split(","))})
    biased = args.bias != 0.0
    if biased:
        cell = biased_copy(cell)

    jobs = [(p, s) for p in PROCESSES for s in range(args.seeds + 1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(sample, cell, job[0], job[1], args.bias, biased, root)
                   for job in jobs}
        leak_jobs = [pool.submit(leakage, cell, stored, args.bias, biased, root) for stored in (0, 1)]
        results = {job: future.result() for job, future in futures.items()}
        leaks = [job.result() for job in leak_jobs]
    report(summarise(results, args.seeds), leaks, args)
    if not args.keep:
        shutil.rmtree(root)


if __name__ == "__main__":
    main()
