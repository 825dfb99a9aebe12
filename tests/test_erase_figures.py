# ==============================================================================
# tests/test_erase_figures.py   figures of the erase bench from known runs
# ==============================================================================
import numpy as np
import pytest

from benches import erase
from meas import crossing


def test_cells_one_full_marks():
    assert erase.cells_one([0, 0, 0, 0]) == 512


def test_one_failing_cell_in_all_zeros_fails_the_row():
    # checkerboard, inverse, all zeros, one zero among ones
    assert erase.cells_one([0, 0, 1, 0]) == 511


def test_half_the_zeros_falling_back_is_not_hidden():
    assert erase.cells_one([0, 0, 256, 0]) == 256


def test_garbled_counts_fail():
    with pytest.raises(crossing.WaveformError):
        erase.cells_one([])
    with pytest.raises(crossing.WaveformError):
        erase.cells_one([0, -1, 0, 0])


def synthetic_run(supply=1.2, flip_at=14e-9, fall_back=False):
    time = np.linspace(0, 75e-9, 7501)
    ramp = lambda start, low, high: np.clip(low + (high - low) * (time - start) / 0.2e-9, min(low, high), max(low, high))
    v = {
        "tamper": ramp(10e-9, 0, supply),
        "xtop.holdoff": ramp(10.4e-9, 0, supply) - ramp(40e-9, 0, supply),
        "xtop.rail": ramp(13e-9, 0, -0.5) - ramp(40e-9, 0, -0.5),
        "xtop.nwe": ramp(13e-9, supply, supply - 0.3) + ramp(45e-9, 0, 0.3),
        "i(vdd)": -1e-6 * np.ones_like(time),
    }
    # wordlines follow RAIL, the drivers' inputs and the holder's gate drive sit at the rails
    for wordline, driver in zip(erase.WORDLINES, erase.DRIVER_INPUTS):
        v[wordline] = v["xtop.rail"].copy()
        v[driver] = supply * np.ones_like(time)
    for node in ("gh", "gn"):
        v["{}.{}".format(erase.HOLDER, node)] = v["xtop.rail"].copy()
    for node in ("gp", "hd"):
        v["{}.{}".format(erase.HOLDER, node)] = supply * np.ones_like(time)
    for cell in erase.CELLS:
        q = ramp(flip_at, 0, supply)
        if fall_back and cell == erase.CELLS[-1]:
            q = q - ramp(41e-9, 0, supply)
        v[cell + ".q"] = q
        v[cell + ".qb"] = supply - q
    return time, v


def test_judge_known_run():
    time, v = synthetic_run()
    figures = erase.judge(time, v, 1.2)
    assert figures["failing"] == 0
    # tamper 50% at 10.1 ns, cells past 90% at 14.18 ns
    assert figures["seconds"] == pytest.approx(4.08e-9, abs=0.02e-9)
    assert figures["well_fbb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["rail_min"] == pytest.approx(-0.5, abs=1e-3)


def test_judge_counts_a_cell_that_falls_back_after_release():
    time, v = synthetic_run(fall_back=True)
    assert erase.judge(time, v, 1.2)["failing"] == 1


# ---- trim search: bisection over the 16 codes --------------------------------
def _search(threshold):
    asked = []

    def erases_at(code):
        asked.append(code)
        return code >= threshold

    return erase.lowest_code(erases_at), asked


@pytest.mark.parametrize("threshold", [0, 1, 7, 8, 9, 14])
def test_lowest_code_found_in_four_runs(threshold):
    found, asked = _search(threshold)
    assert found == threshold
    assert len(asked) <= 4


def test_code_15_alone_is_run_to_confirm_it():
    found, asked = _search(15)
    assert found == 15
    assert asked[-1] == 15 and len(asked) == 5


def test_nothing_erases_rejects_after_running_code_15():
    found, asked = _search(16)
    assert found is None
    assert asked[-1] == 15 and len(asked) == 5


def test_a_failed_run_is_not_taken_as_a_code():
    def erases_at(code):
        raise crossing.WaveformError("run stopped")

    with pytest.raises(crossing.WaveformError):
        erase.lowest_code(erases_at)


# ---- device stress ---------------------------------------------------------------
def test_stress_known_run():
    # VDD 1.2 V over a rail at -0.5 V: NR's gate, MPO's drain and the holder's gate stack
    time, v = synthetic_run()
    drain_source, gate_source = erase.stress(v, 1.2)
    assert drain_source == pytest.approx(1.7, abs=1e-6)
    assert gate_source == pytest.approx(1.7, abs=1e-6)


def test_stress_takes_a_wordline_below_rail():
    time, v = synthetic_run()
    v[erase.WORDLINES[5]] = v[erase.WORDLINES[5]] - 0.1
    drain_source, gate_source = erase.stress(v, 1.2)
    # MPO from VDD to the wordline, and the pass gates' gate against Q at VDD
    assert drain_source == pytest.approx(1.8, abs=1e-6)
    assert gate_source == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("dip, rise", [(0.05, 0.2), (0.2, 0.05)])
def test_stress_takes_the_larger_of_holder_and_wordline_in_both_orders(dip, rise):
    # a wordline under RAIL against the holder's gate drive over VDD: 1.9 V either way
    time, v = synthetic_run()
    v[erase.WORDLINES[2]] = v[erase.WORDLINES[2]] - dip
    v[erase.HOLDER + ".hd"] = v[erase.HOLDER + ".hd"] + rise
    assert erase.stress(v, 1.2)[1] == pytest.approx(1.9, abs=1e-6)


def test_stress_fails_without_the_holder():
    time, v = synthetic_run()
    del v[erase.HOLDER + ".gh"]
    with pytest.raises(crossing.WaveformError):
        erase.stress(v, 1.2)
