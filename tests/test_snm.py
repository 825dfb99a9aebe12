# ==============================================================================
# tests/test_snm.py    butterfly static noise margin
# ==============================================================================
import numpy as np
import pytest

from meas import snm

VDD = 1.2


def vtc(trip, gain=400.0):
    vin = np.linspace(0, VDD, 1201)
    return vin, VDD / 2 * (1 - np.tanh(gain * (vin - trip)))


def test_symmetric_sharp_inverters_give_half_supply():
    vin, out = vtc(0.6)
    assert snm.hold_snm(vin, out, vin, out) == pytest.approx(0.6, abs=0.01)


def test_unequal_trips_known_lobes():
    vin_l, q = vtc(0.6)      # left trip 0.6 V
    vin_r, qb = vtc(0.4)     # right trip 0.4 V
    high, low = snm.lobes(vin_l, q, vin_r, qb)
    assert high == pytest.approx(0.6, abs=0.01)
    assert low == pytest.approx(0.4, abs=0.01)
    assert snm.hold_snm(vin_l, q, vin_r, qb) == pytest.approx(0.4, abs=0.01)


def test_unequal_trips_other_order():
    vin_l, q = vtc(0.4)
    vin_r, qb = vtc(0.6)
    high, low = snm.lobes(vin_l, q, vin_r, qb)
    assert high == pytest.approx(0.4, abs=0.01)
    assert low == pytest.approx(0.6, abs=0.01)


def test_monostable_gives_zero():
    vin = np.linspace(0, VDD, 1201)
    weak = VDD - 0.5 * vin     # no gain: one crossing only
    assert snm.hold_snm(vin, weak, vin, weak) == 0.0


def test_garbled_input_fails():
    vin, out = vtc(0.6)
    bad = out.copy()
    bad[10] = np.nan
    with pytest.raises(snm.SnmError):
        snm.hold_snm(vin, bad, vin, out)
    with pytest.raises(snm.SnmError):
        snm.hold_snm(vin[:3], out[:3], vin, out)
