"""Least and worst leakage of the gate-length study"""

import math

import pytest

from oxscan.studies.cell_gate_length import summary
from oxscan.studies.gate_length import StudyError

LOW = ({"D": 1, "SI": 0, "SE": 0, "CLK": 1, "Q": 1}, 0.45e-12)
HIGH = ({"D": 0, "SI": 1, "SE": 0, "CLK": 0, "Q": 1}, 1.37e-12)
MIDDLE = ({"D": 0, "SI": 0, "SE": 0, "CLK": 0, "Q": 0}, 0.8e-12)


@pytest.mark.parametrize("states", [[LOW, MIDDLE, HIGH], [HIGH, MIDDLE, LOW], [MIDDLE, HIGH, LOW]])
def test_summary_takes_the_least_and_worst_in_any_order(states):
    mean, worst, least = summary(states)
    print(f"test: states in order {[current for _, current in states]}: worst {worst[1]}, least {least[1]}")
    assert worst == HIGH and least == LOW
    assert mean == pytest.approx((0.45 + 1.37 + 0.8) / 3 * 1e-12)


@pytest.mark.parametrize("bad", [math.nan, None])
def test_summary_refuses_a_garbled_current(bad):
    with pytest.raises(StudyError):
        summary([LOW, (MIDDLE[0], bad), HIGH])


def test_summary_refuses_no_states():
    with pytest.raises(StudyError):
        summary([])
