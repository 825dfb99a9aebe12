# ==============================================================================
# tests/test_window.py  erase window arithmetic on known terms
# ==============================================================================
import pytest

from study import window

TERMS = {
    "flip": {"ss": {"trim": 0.400, "cold_low": 0.450, "cold_high": 0.470,
                    "seed_cold_low": 0.010, "seed_cold_high": 0.020}},
    "depth": {"ss": {"trim": [0.100, 0.030], "cold_low": [0.110, 0.033],
                     "cold_high": [0.110, 0.033]}},
    "droop": {"checker": 0.020, "zeros": 0.040},
}


def test_trimmed_code_and_slack_known_answer():
    rows, room = window.window("ss", TERMS)
    # 0.42 V needed at the trim point: code 11 (0.43 V) is the first, 15 the trimmed
    assert rows[0]["lowest"] == 11 and rows[0]["code"] == 15
    # cold_high: 0.110 + 15 x 0.033 = 0.605 against 0.47 + 0.02 + 0.02 + 0.033 + 0.03
    assert rows[1]["slack"] == pytest.approx(0.605 - 0.573)
    assert room == pytest.approx(0.600 - 0.605)


def test_deeper_zero_droop_costs_slack():
    deeper = dict(TERMS, droop={"checker": 0.020, "zeros": 0.060})
    rows, _ = window.window("ss", deeper)
    assert rows[1]["slack"] == pytest.approx(0.605 - 0.593)


def test_missing_term_fails():
    broken = {"flip": TERMS["flip"], "depth": TERMS["depth"], "droop": {"checker": 0.02}}
    with pytest.raises(window.TermsError):
        window.window("ss", broken)


def test_part_past_code_eleven_is_rejected():
    slow = dict(TERMS, flip={"ss": dict(TERMS["flip"]["ss"], trim=0.450)})
    rows, _ = window.window("ss", slow)
    assert rows[0]["rejected"]
