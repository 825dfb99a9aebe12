#!/usr/bin/env python3
# ==============================================================================
# study/crossings.py   short benches at the crossings of the ranges
# ==============================================================================
"""Each block's shortest bench once at the crossings of process, supply,
temperature and passives that the locked corners leave out.

    python3 study/crossings.py [BENCH ...]    (make crossings)

Runs outside signoff, in build/crossings/CROSSING/BENCH, two at a time, and
prints each figure the bench prints. A bench that fails to simulate prints
FAILED with its log; the run ends non-zero if any did.
"""

import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun  # noqa: E402

# ---- crossings -------------------------------------------------------------------
# name: process, vdd, temp, res, cap
CROSSINGS = {
    "ss_cold_high": ("ss", 1.32, -40, "res_wcs", "cap_wcs"),
    "ff_hot_low": ("ff", 1.08, 125, "res_bcs", "cap_bcs"),
    "ss_hot": ("ss", 1.08, 125, "res_wcs", "cap_wcs"),
    "ff_cold": ("ff", 1.32, -40, "res_bcs", "cap_bcs"),
    "ff_passives_wcs": ("ff", 1.32, 125, "res_wcs", "cap_wcs"),
    "ss_passives_bcs": ("ss", 1.08, -40, "res_bcs", "cap_bcs"),
}

# benches of signoff/gopzero.toml, shortest first: decks with their post
# scripts, and command benches run with the crossing's header
BENCHES = ["snm", "kickleak", "read", "leak"]
POSTS = {"snm": "benches/snm_post.py"}
COMMANDS = {"read": "benches/read.py"}

def header(process, vdd, temp, res, cap):
    dio = {"ss": "dio_ss", "ff": "dio_ff"}.get(process, "dio_tt")
    return spicerun.kit_header(process, vdd, temp, res, cap, dio)


def cells():
    spice = os.path.join(spicerun.ROOT, "build", "spice")
    names = sorted(name for name in os.listdir(spice) if name.endswith(".spice"))
    return "\n".join(".include {}".format(os.path.join(spice, name)) for name in names)


def deck(bench, crossing):
    path = os.path.join(spicerun.ROOT, "benches", bench + ".sp")
    lines = open(path).read().replace("$ROOT", spicerun.ROOT).splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    return "\n".join([title, header(*CROSSINGS[crossing]), cells(), body])


def run(job):
    bench, crossing = job
    work = os.path.join(spicerun.ROOT, "build", "crossings", crossing, bench)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(spicerun.KIT, "libs.tech/ngspice/.spiceinit")) as source:
        with open(os.path.join(work, ".spiceinit"), "w") as target:
            target.write(source.read())
    env = dict(os.environ, PDK="ihp-sg13g2")
    if bench in COMMANDS:
        process, vdd, temp, res, cap = CROSSINGS[crossing]
        # the same libraries as signoff's header, which the bench trims itself
        models = os.path.join(spicerun.KIT, "libs.tech/ngspice/models")
        hbt = "hbt_wcs" if res == "res_wcs" else "hbt_bcs"
        extra = [".lib {}/cornerMOShv.lib mos_{}".format(models, process),
                 ".lib {}/cornerHBT.lib {}".format(models, hbt),
                 ".include {}/sg13g2_bondpad.lib".format(models)]
        with open(os.path.join(work, "header.spice"), "w") as handle:
            handle.write(header(*CROSSINGS[crossing]) + "\n" + "\n".join(extra) + "\n")
        with open(os.path.join(work, "cells.spice"), "w") as handle:
            handle.write(cells() + "\n")
        env.update(SIGNOFF_DIR=work, SIGNOFF_HEADER=os.path.join(work, "header.spice"),
                   SIGNOFF_NETLIST=os.path.join(work, "cells.spice"), SIGNOFF_VDD="{:g}".format(vdd),
                   SIGNOFF_TEMP="{:g}".format(temp), SIGNOFF_PROCESS=process, SIGNOFF_CORNER=crossing)
        env.pop("SIGNOFF_SEED", None)
        command = [sys.executable, os.path.join(spicerun.ROOT, COMMANDS[bench])]
        result = subprocess.run(command, cwd=spicerun.ROOT, capture_output=True, text=True, env=env,
                                timeout=1800)
    else:
        with open(os.path.join(work, "run.sp"), "w") as handle:
            handle.write(deck(bench, crossing))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                env=env, timeout=1800)
    output = result.stdout + result.stderr
    if bench in POSTS and result.returncode == 0:
        post = subprocess.run([sys.executable, POSTS[bench]], cwd=spicerun.ROOT, capture_output=True,
                              text=True, env=dict(os.environ, SIGNOFF_DIR=work))
        output += post.stdout + post.stderr
        if post.returncode != 0:
            output += "\nerror: post script failed\n"
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(output)
    figures = re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small", output) or not figures
    return bench, crossing, figures, bool(failed), work


def main(benches):
    present = [b for b in benches
               if b in COMMANDS or os.path.exists(os.path.join(spicerun.ROOT, "benches", b + ".sp"))]
    missing = sorted(set(benches) - set(present))
    jobs = [(bench, crossing) for bench in present for crossing in CROSSINGS]
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for bench, crossing, figures, failed, work in pool.map(run, jobs):
            text = ", ".join("{}={}".format(name, value) for name, value in figures)
            if failed:
                failures += 1
                print("{} {}: FAILED, see {}/run.log {}".format(bench, crossing, work, text))
            else:
                print("{} {}: {}".format(bench, crossing, text))
    for bench in missing:
        print("{}: no deck bench".format(bench))
    return 1 if failures or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or BENCHES))
