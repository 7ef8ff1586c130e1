"""The relative error of an equation against a simulation."""

import math

import pytest

from comparison import TOLERANCE, relative_error


@pytest.mark.parametrize("predicted_value, inside", [(32.9, True), (33.1, False), (27.1, True), (26.9, False)])
def test_relative_error_just_past_the_limit(predicted_value, inside):
    assert (relative_error(predicted_value, 30.0) <= TOLERANCE) is inside


@pytest.mark.parametrize("predicted_value, simulated_value", [(30.0, 0.0), (30.0, -30.0), (30.0, math.nan),
                                                              (math.inf, 30.0)])
def test_relative_error_refuses_a_garbled_value(predicted_value, simulated_value):
    with pytest.raises(ValueError):
        relative_error(predicted_value, simulated_value)
