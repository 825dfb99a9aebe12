#!/usr/bin/env python3
# ==============================================================================
# study/crossings.py   short benches at the crossings of the ranges
# ==============================================================================
"""Each block's shortest deck bench once at the crossings of process, supply,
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

# deck benches of signoff/gopzero.toml, shortest first, with their post scripts
BENCHES = ["snm", "kickleak", "vkloop", "vkstart", "leak"]
POSTS = {"snm": "benches/snm_post.py"}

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
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(deck(bench, crossing))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1800)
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
    present = [b for b in benches if os.path.exists(os.path.join(spicerun.ROOT, "benches", b + ".sp"))]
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
    return 1 if failures or missing and benches != BENCHES else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or BENCHES))
