# ==============================================================================
# meas/snm.py          static noise margin from a butterfly plot
# ==============================================================================
"""Seevinck's method: the largest square in each lobe of the butterfly.

Both VTCs are given in the (QB, Q) plane. The left inverter gives Q = f(QB),
the right one QB = g(Q). Along a line of slope +1 the distance between the two
curves is the square's diagonal, so each lobe's margin is the largest such
distance over root 2. The hold margin is the smaller lobe. In the rotated
frame the difference d of the curves falls through the metastable crossing
exactly when the loop gain there exceeds one.
"""

import numpy as np

ROOT2 = np.sqrt(2.0)


class SnmError(ValueError):
    pass


def _rotated(x, y):
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u)
    return u[order], v[order]


def lobes(vin_left, q_out, vin_right, qb_out, points=4001):
    """Margins of both lobes, in volts, as (lobe where Q is high, lobe where Q is low)."""
    arrays = [np.asarray(a, dtype=float) for a in (vin_left, q_out, vin_right, qb_out)]
    for a in arrays:
        if a.ndim != 1 or a.size < 5 or not np.all(np.isfinite(a)):
            raise SnmError("a transfer curve is missing, too short or not finite")
    vin_left, q_out, vin_right, qb_out = arrays
    if vin_left.size != q_out.size or vin_right.size != qb_out.size:
        raise SnmError("input and output sweeps differ in length")

    # curve 1: (QB, Q) = (vin_left, q_out); curve 2: (QB, Q) = (qb_out, vin_right)
    u1, v1 = _rotated(vin_left, q_out)
    u2, v2 = _rotated(qb_out, vin_right)
    if np.any(np.diff(u1) <= 0) or np.any(np.diff(u2) <= 0):
        u1, keep1 = np.unique(u1, return_index=True)
        v1 = v1[keep1]
        u2, keep2 = np.unique(u2, return_index=True)
        v2 = v2[keep2]
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if high <= low:
        raise SnmError("the two curves do not overlap")
    u = np.linspace(low, high, points)
    d = np.interp(u, u1, v1) - np.interp(u, u2, v2)

    sign = np.where(d >= 0, 1, -1)
    changes = np.nonzero(np.diff(sign) != 0)[0]
    if changes.size == 0:
        raise SnmError("the curves do not cross")
    # the metastable point is the crossing nearest Q = QB; the cell is
    # bistable only where d falls through it (loop gain above one there)
    middle = int(np.argmin(np.abs(u[changes])))
    centre = changes[middle] + 1
    if sign[centre] > sign[centre - 1]:
        return 0.0, 0.0
    # a stable point beyond the curves' common range ends its lobe at the edge
    before = changes[middle - 1] + 1 if middle > 0 else 0
    after = changes[middle + 1] + 1 if middle + 1 < changes.size else d.size
    lobe_a = np.max(np.abs(d[before:centre])) / ROOT2
    lobe_b = np.max(np.abs(d[centre:after])) / ROOT2
    # lobe_a lies at small u = (QB - Q) / root 2, where Q is high
    return float(lobe_a), float(lobe_b)


def hold_snm(vin_left, q_out, vin_right, qb_out):
    return min(lobes(vin_left, q_out, vin_right, qb_out))
