# ==============================================================================
# tests/test_modes.py  mode changes of the whole macro
# ==============================================================================
"""Tamper during accesses, glitches, repeated edges, key leakage, release bump.

Each test runs the whole macro in ngspice from the netlists in build/spice,
through the bench's pin drivers: at tt and 27 C (1.2 V unless stated), or at
the corner named by GOPZERO_CORNER (make modes runs every corner).
"""

import os

import numpy as np
import pytest

from benches import macro_pins, sequence, spicerun
from meas import crossing

ROWS = COLUMNS = 16
CELLS = ["xtop.xarray.xr{}c{}.q".format(r, c) for r in range(ROWS) for c in range(COLUMNS)]
PINS = ["q{}".format(k) for k in range(8)]
BUSY = ["tamper", "busy", "xtop.rail", "xtop.nwe", "xtop.holdoff", "xtop.erase", "xtop.kick", "xtop.rdy"]
pytestmark = pytest.mark.macro

CORNER = os.environ.get("GOPZERO_CORNER")
VDD = spicerun.corner(CORNER)[1] if CORNER else 1.2
# HOLDOFF falls T_E after the edge: 29.6 ns at tt in the tamper block bench
HOLD_TIME_TT = 30.0e-9
# RDY rises about 430 ns after the second KICK falls at tt in the whole macro
READY_WAIT = 600e-9


@pytest.fixture
def bench(tmp_path, request):
    def run(seq, stop, pattern="checker", vectors=(), vdd=VDD, code=15, ramp=None):
        spicerun.standalone(str(tmp_path), vdd=vdd, corner_name=CORNER)
        seq.initial.update(macro_pins.code_levels(code))
        names = list(BUSY) + list(vectors)
        return macro_pins.simulate(seq.waves, seq.initial, names, stop, request.node.name, pattern=pattern,
                                   ramp=ramp)
    if not os.path.isdir(os.path.join(spicerun.ROOT, "build", "spice")):
        pytest.fail("no netlists: run make netlist first")
    return run


def ones(v, vdd):
    return crossing.cells_holding([v[c][-1] for c in CELLS], vdd)


def pins_byte(v, time, at, vdd):
    byte = 0
    for k in range(8):
        if np.interp(at, time, v["q{}".format(k)]) > 0.5 * vdd:
            byte |= 1 << k
    return byte


def edge(time, v, vdd):
    """The first TAMPER edge; what comes before it is the power-up of the run."""
    return crossing.first_crossing(time, v["tamper"], 0.5 * vdd)


def release(time, v, vdd, after=None):
    start = edge(time, v, vdd) if after is None else after
    return crossing.first_crossing(time, v["busy"], 0.5 * vdd, rising=False, after=start)


def erase_end(time, v, vdd, after=None):
    """ERASE falling: the erase is over, though BUSY waits for V_K."""
    start = edge(time, v, vdd) if after is None else after
    return crossing.first_crossing(time, v["xtop.erase"], 0.5 * vdd, rising=False, after=start)


def pulses(time, values, vdd):
    """Rising crossings of half the supply."""
    high = np.asarray(values) > 0.5 * vdd
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def well_bias(time, v, vdd):
    return vdd - np.min(v["xtop.nwe"][time > edge(time, v, vdd)])


def test_tamper_mid_read(bench):
    seq = sequence.Sequence()
    seq.idle(3)
    seq.read(30)
    seq.tamper(seq.edges[-1] + 2.0e-9)
    seq.wait(70e-9)
    time, v = bench(seq, seq.time, vectors=CELLS + PINS)
    assert ones(v, VDD) == 256
    assert pins_byte(v, time, time[-1], VDD) == 0
    assert erase_end(time, v, VDD) < time[-1] - 5e-9


def test_tamper_mid_write(bench):
    seq = sequence.Sequence()
    seq.idle(3)
    seq.write(30, 0x00)
    seq.tamper(seq.edges[-1] + 2.0e-9)
    seq.wait(70e-9)
    time, v = bench(seq, seq.time, vectors=CELLS)
    assert ones(v, VDD) == 256


def test_tamper_glitch_gives_whole_erase(bench):
    seq = sequence.Sequence()
    seq.idle(3)
    seq.tamper(seq.time, width=1e-9)
    seq.wait(70e-9)
    time, v = bench(seq, seq.time, vectors=CELLS)
    assert erase_end(time, v, VDD) - edge(time, v, VDD) > 25e-9
    assert ones(v, VDD) == 256


def test_second_edge_during_erase_extends_it(bench):
    seq = sequence.Sequence()
    seq.idle(3)
    first = seq.time
    seq.tamper(first)
    seq.tamper(first + 15e-9)
    seq.wait(90e-9)
    time, v = bench(seq, seq.time, vectors=CELLS)
    second = crossing.first_crossing(time, v["tamper"], 0.5 * VDD, after=first + 10e-9)
    assert erase_end(time, v, VDD, after=second) - second > 25e-9
    assert ones(v, VDD) == 256
    assert well_bias(time, v, VDD) <= 0.4


@pytest.mark.parametrize("after_release", [1e-9, 3e-9])
def test_second_edge_after_release_keeps_well_bias(bench, after_release):
    hold_time = HOLD_TIME_TT
    if CORNER:
        # T_E moves over the corners: one erase first finds it
        seq = sequence.Sequence()
        seq.idle(3)
        seq.tamper(seq.time)
        seq.wait(60e-9)
        time, v = bench(seq, seq.time)
        hold_time = crossing.first_crossing(time, v["xtop.holdoff"], 0.5 * VDD, rising=False,
                                            after=edge(time, v, VDD)) - edge(time, v, VDD)
    seq = sequence.Sequence()
    seq.idle(3)
    first = seq.time
    seq.tamper(first)
    seq.tamper(first + hold_time + after_release)
    seq.wait(110e-9)
    time, v = bench(seq, seq.time, vectors=CELLS)
    hold_off = crossing.first_crossing(time, v["xtop.holdoff"], 0.5 * VDD, rising=False, after=edge(time, v, VDD))
    second = crossing.first_crossing(time, v["tamper"], 0.5 * VDD, after=first + 10e-9)
    print("second edge {:.2f} ns after HOLDOFF fell, well bias {:.1f} mV".format(
        (second - hold_off) * 1e9, well_bias(time, v, VDD) * 1e3))
    # the case is an edge during release, after HOLDOFF has fallen
    assert 0 < second - hold_off < 5e-9
    assert well_bias(time, v, VDD) <= 0.4
    assert np.min(v["xtop.rail"]) >= -0.6
    assert ones(v, VDD) == 256
    assert v["xtop.erase"][-1] < 0.5 * VDD


def test_key_not_on_q_after_release(bench):
    seq = sequence.Sequence()
    seq.idle(3)
    seq.write(5, 0xA5)
    seq.read(5)
    key_seen = seq.time - 0.15e-9
    seq.idle(1)
    seq.tamper(seq.time)
    seq.wait(70e-9)
    after_release = seq.time
    seq.idle(1)
    seq.read(5)
    seq.idle(1)
    time, v = bench(seq, seq.time, vectors=PINS)
    assert pins_byte(v, time, key_seen, VDD) == 0xA5
    assert pins_byte(v, time, after_release, VDD) == 0x00
    assert pins_byte(v, time, seq.reads[-1][0], VDD) == 0xFF


def test_release_bump_code15_high_supply(bench):
    seq = sequence.Sequence()
    seq.idle(3)
    seq.tamper(seq.time)
    seq.wait(70e-9)
    supply = VDD if CORNER else 1.32
    time, v = bench(seq, seq.time, pattern="ones", vdd=supply, code=15)
    hold_off = crossing.first_crossing(time, v["xtop.holdoff"], 0.5 * supply, rising=False,
                                       after=edge(time, v, supply))
    bump = float(np.max(v["xtop.rail"][time > hold_off]))
    print("release bump {:.1f} mV".format(bump * 1e3))
    assert bump <= 0.05


def test_power_up_then_early_tamper(bench):
    ramp = 20e-9
    seq = sequence.Sequence(start=40e-9)
    seq.idle(2)
    seq.tamper(seq.time)
    seq.wait(80e-9)
    time, v = bench(seq, seq.time, ramp=ramp)
    powered = time > 2 * ramp
    # the pins start from 0 V with the supply, so the edge is looked for after the ramp
    first = crossing.first_crossing(time, v["tamper"], 0.5 * VDD, after=2 * ramp)
    after = time > first
    kicks = pulses(time[after], v["xtop.kick"][after], VDD)
    print("power-up: KICK pulses {}, ERASE falls {:.1f} ns after the edge, RDY at most {:.3f} V".format(
        kicks, (erase_end(time, v, VDD, after=first) - first) * 1e9, float(np.max(v["xtop.rdy"][powered]))))
    # the erase runs whole although V_K is not up; BUSY holds until it is
    assert kicks == 1
    assert erase_end(time, v, VDD, after=first) - first > 25e-9
    assert np.max(v["xtop.rdy"][powered]) < 0.5 * VDD
    assert np.min(v["busy"][powered]) > 0.5 * VDD


# listed in signoff/pending as modes.back_to_back
@pytest.mark.xfail(strict=True, reason="VREF ends at 0.403 V after two erases with the junction reference and "
                   "the 52 pF bank, so the plates never come back within the replica's trip and RDY stays low")
def test_back_to_back_tamper(bench):
    seq = sequence.Sequence()
    seq.idle(3)
    first = seq.time
    seq.tamper(first)
    second_at = first + HOLD_TIME_TT + 25e-9
    seq.tamper(second_at)
    seq.wait(HOLD_TIME_TT + 20e-9 + READY_WAIT)
    plate = ["xtop.xkick.vk", "xtop.xkick.vref", "xtop.xkick.xready.r"]
    time, v = bench(seq, seq.time, pattern="zeros", vectors=CELLS + plate)
    second = crossing.first_crossing(time, v["tamper"], 0.5 * VDD, after=first + 10e-9)
    print("at the end: VK {:.4f} V, VREF {:.4f} V, replica plate {:.4f} V".format(*(v[name][-1] for name in plate)))
    first_end = erase_end(time, v, VDD)
    ready = crossing.first_crossing(time, v["xtop.rdy"], 0.5 * VDD, after=second)
    busy_end = release(time, v, VDD, after=second)
    print("second edge {:.1f} ns after the first ERASE fell, RDY {:.1f} ns and BUSY {:.1f} ns after it".format(
        (second - first_end) * 1e9, (ready - second) * 1e9, (busy_end - second) * 1e9))
    # the second edge comes while V_K is still recharging, and erases again
    assert first_end < second < crossing.first_crossing(time, v["xtop.rdy"], 0.5 * VDD, after=first_end)
    assert pulses(time, v["xtop.kick"], VDD) == 2
    assert ones(v, VDD) == 256
    window = (time > edge(time, v, VDD) + 1e-9) & (time < ready)
    assert np.min(v["busy"][window]) > 0.5 * VDD
    assert busy_end >= ready
