#!/usr/bin/env python3
# ==============================================================================
# study/plot_erase.py  erase waveform plot from an erase bench run
# ==============================================================================
"""Plots TAMPER, RAIL, NWE and the Q of a stored 0 from an erase run.

Usage: python3 study/plot_erase.py RUN.txt OUT.png "title"
RUN.txt is the wrdata file an erase run of benches/erase.py writes
(i(vdd), tamper, busy, holdoff, rail, nwe, then every Q and QB).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from benches import erase  # noqa: E402
from meas import crossing  # noqa: E402

NAMES = ["i(vdd)", "tamper", "busy", "xtop.holdoff", "xtop.rail", "xtop.nwe"]


def main():
    path, out, title = sys.argv[1:4]
    names = NAMES + ["{}.q".format(c) for c in erase.CELLS] + ["{}.qb".format(c) for c in erase.CELLS]
    time, v = crossing.read_wrdata(path, names)
    ns = time * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(ns, v["tamper"], label="TAMPER")
    axis.plot(ns, v["xtop.rail"], label="RAIL")
    axis.plot(ns, v["xtop.nwe"], label="NWE")
    axis.plot(ns, v["xtop.xarray.xr0c0.q"], label="Q, row 0 column 0 (stored 0)")
    axis.plot(ns, v["xtop.xarray.xr0c0.qb"], label="QB, row 0 column 0", linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
