#!/usr/bin/env python3
# ==============================================================================
# study/window.py      erase window from measured terms
# ==============================================================================
"""Slack of the trimmed kick at each process, from a file of measured terms.

    python3 study/window.py study/window/NAME.toml

Depth lines are given per process and point in V (depth = [at code 0, step]),
or as the plate level VK per process and point with the bank's ratio
(depth = VK x [a, b]); with search = true the ratio with the largest worst
slack is found on a grid and printed.

For each process the trim point (27 C, 1.08 V) gives the lowest code whose
depth reaches the nominal flip kick plus the checkerboard's droop; four codes
more is the trimmed code. At each cold point the trimmed code's depth must
cover the flip kick, the worst seed's excess, the all-zero droop beyond the
checkerboard's, one LSB of quantisation and the 30 mV margin. Code 15 must
stay 10 mV short of 0.6 V at every point given.
"""

import math
import sys
import tomllib

MARGIN = 0.030
RAIL_BOUND = 0.600
RAIL_GUARD = 0.010
LAST_TRIM_CODE = 11
COLD_POINTS = ("cold_low", "cold_high")


class TermsError(ValueError):
    pass


def depth(line, code):
    depth0, step = line
    return depth0 + step * code


def lowest_code(line, need):
    depth0, step = line
    if step <= 0:
        raise TermsError("a depth step must be positive")
    return max(0, math.ceil((need - depth0) / step - 1e-9))


def window(process, terms):
    """Rows of the window table for one process: one per cold point."""
    try:
        flip = terms["flip"][process]
        lines = terms["depth"][process]
        droop = terms["droop"]
        trim_need = flip["trim"] + droop["checker"]
        lowest = lowest_code(lines["trim"], trim_need)
        rows = []
        for point in COLD_POINTS:
            line = lines[point]
            code = lowest + 4
            need = (flip[point] + flip["seed_" + point] + droop["zeros"] - droop["checker"]
                    + line[1] + MARGIN)
            have = depth(line, min(code, 15))
            rows.append({
                "process": process,
                "point": point,
                "lowest": lowest,
                "code": code,
                "rejected": lowest > LAST_TRIM_CODE,
                "depth": have,
                "need": need,
                "slack": have - need if code <= 15 else float("nan"),
            })
        deepest = max(depth(line, 15) for line in lines.values())
    except KeyError as missing:
        raise TermsError("{}: term {} is missing".format(process, missing))
    return rows, RAIL_BOUND - deepest


def lines_from_level(terms, ratio):
    """Depth lines of every process and point from VK and the bank's ratio."""
    a, b = ratio
    return {process: {point: [level * a, level * b] for point, level in points.items()}
            for process, points in terms["level"].items()}


def worst_slack(terms):
    worst = float("inf")
    for process in terms["flip"]:
        rows, room = window(process, terms)
        for row in rows:
            worst = min(worst, float("-inf") if row["rejected"] else row["slack"])
        worst = min(worst, room - RAIL_GUARD)
    return worst


def best_ratio(terms):
    """The bank ratio (a, b) with the largest worst slack, on a 5 mV / 0.5 mV grid of VK."""
    best = (float("-inf"), (0.0, 0.0))
    for a in range(0, 800, 5):
        for b in range(5, 80):
            ratio = (a / 1000.0, b / 1000.0)
            trial = dict(terms, depth=lines_from_level(terms, ratio))
            best = max(best, (worst_slack(trial), ratio))
    return best[1]


def main(path):
    with open(path, "rb") as handle:
        terms = tomllib.load(handle)
    if "level" in terms:
        ratio = best_ratio(terms) if terms.get("search") else tuple(terms["ratio"])
        print("bank ratio: depth = VK x ({:.3f} + {:.4f} code)".format(*ratio))
        terms["depth"] = lines_from_level(terms, ratio)
    print("| process | point | lowest code | trimmed code | depth (mV) | needs (mV) | slack (mV) | code 15 to -0.6 V (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    worst = float("inf")
    for process in terms["flip"]:
        rows, room = window(process, terms)
        for row in rows:
            code = "{} (rejected)".format(row["code"]) if row["rejected"] else str(row["code"])
            print("| {} | {} | {} | {} | {:.1f} | {:.1f} | {:.1f} | {:.1f} |".format(
                process, row["point"], row["lowest"], code, row["depth"] * 1e3, row["need"] * 1e3,
                row["slack"] * 1e3, room * 1e3))
            worst = min(worst, row["slack"] if not row["rejected"] else float("-inf"))
        if room < RAIL_GUARD:
            worst = min(worst, room - RAIL_GUARD)
    print("worst_slack_mv = {:.1f}".format(worst * 1e3))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "study/window_terms.toml")
