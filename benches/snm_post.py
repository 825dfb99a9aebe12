#!/usr/bin/env python3
# ==============================================================================
# benches/snm_post.py  hold SNM from the butterfly curves
# ==============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import snm  # noqa: E402

folder = os.environ["SIGNOFF_DIR"]
left = np.loadtxt(os.path.join(folder, "left.txt"), ndmin=2)
right = np.loadtxt(os.path.join(folder, "right.txt"), ndmin=2)
high, low = snm.lobes(left[:, 0], left[:, 1], right[:, 0], right[:, 1])
print("hold_high_mv = {:.1f}".format(high * 1e3))
print("hold_low_mv = {:.1f}".format(low * 1e3))
print("hold_mv = {:.1f}".format(min(high, low) * 1e3))
