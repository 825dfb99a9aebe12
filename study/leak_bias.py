#!/usr/bin/env python3
# ==============================================================================
# study/leak_bias.py   leak bench rerun with a standby source bias
# ==============================================================================
"""Reruns a leak bench deck with both pull-downs' sources raised in standby.

Takes the deck and cells that `signoff sim signoff/gopzero.toml leak` left in
its run folder, gives the bitcell's NL stack its own source port NLS, joins
NLS and the array's RAIL to a bias held by a bench source, and leaves the kick
block's RAIL output on its own node. The bias block is not designed; this
measures the array in the biased state. Run from the project root:

    python3 study/leak_bias.py --bias 0.25 [--run build/signoff/gopzero.sim.leak/spec/leak/ff_hot]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
from cell_mismatch import StudyError, biased_copy  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
RUN = "build/signoff/gopzero.sim.leak/spec/leak/ff_hot"


def biased_cells(source, target):
    text = open(source).read()
    match = re.search(r"^\.subckt bitcell .*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise StudyError("no bitcell in {}".format(source))
    scratch = target + ".bitcell.spice"
    with open(scratch, "w") as handle:
        handle.write(match.group(0) + "\n")
    cell = open(biased_copy(scratch)).read()
    with open(target, "w") as handle:
        handle.write(text[:match.start()] + cell + text[match.end():])


def biased_deck(source, target, bias):
    lines = []
    copies = 0
    for line in open(source).read().splitlines():
        if re.match(r"^\.subckt array ", line, re.I):
            line += " NLS"
        elif re.match(r"^xr\d+c\d+ .* bitcell$", line, re.I):
            line = line[:-len("bitcell")] + "NLS bitcell"
        else:
            match = re.search(r" (nwe\d) (rail\d) (vdd\d) 0 array$", line, re.I)
            if match:
                copies += 1
                node = "bias" + match.group(2)[-1]
                line = line[:match.start()] + " {} {} {} 0 {} array".format(
                    match.group(1), node, match.group(3), node)
                lines.append(line)
                lines.append("v{} {} 0 {}".format(node, node, bias))
                continue
        lines.append(line)
    if copies != 2:
        raise StudyError("expected two array copies in {}, found {}".format(source, copies))
    text = "\n".join(lines) + "\n"
    text = text.replace('echo "standby_na = $&standby"',
                        'echo "standby_na = $&standby"\n'
                        'meas tran s0 avg i(vbias0) from=4u to=5u\n'
                        'meas tran s1 avg i(vbias1) from=4u to=5u\n'
                        'let sink0_na = s0 * 1e9\n'
                        'let sink1_na = s1 * 1e9\n'
                        'echo "bias_sink_zeros_na = $&sink0_na"\n'
                        'echo "bias_sink_ones_na = $&sink1_na"')
    with open(target, "w") as handle:
        handle.write(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bias", type=float, required=True)
    parser.add_argument("--run", default=RUN, help="folder of a leak bench run")
    args = parser.parse_args()
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(args.run, name)):
            raise SystemExit("{} missing in {}: run the leak bench first".format(name, args.run))

    folder = os.path.join("build", "leak_bias", "{:.2f}".format(args.bias))
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(args.run, "..", "..", "..", "spice", ".spiceinit"), folder)
    biased_cells(os.path.join(args.run, "cells.spice"), os.path.join(folder, "cells.spice"))
    biased_deck(os.path.join(args.run, "run.sp"), os.path.join(folder, "run.sp"), args.bias)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"\berror\b", text, re.I):
        raise SystemExit("ngspice failed; see {}/run.log".format(folder))
    figures = re.findall(r"^(\w+_(?:na|v|mv)) = (\S+)$", text, re.M)
    if not figures:
        raise SystemExit("no figures in {}/run.log".format(folder))
    print("bias = {:.2f} V".format(args.bias))
    for name, value in figures:
        print("{} = {}".format(name, value))


if __name__ == "__main__":
    main()
