"""Trim levels, their f0 steps and span, and the three ways of sizing them."""

import math

import numpy as np
import pytest

from cual import equations
from cual.equations import TrimCorner, TrimError

TARGET = 10e6
STEP = 0.045
LIMIT = 0.05
SPAN = 1.9
TUNED = 8

# Gm of the landed cell at 2.5, 5 and 10 uA; the multiplier m is on 5 uA
LANDED = np.polyfit(np.log([0.5, 1.0, 2.0]), np.log([103e-6, 151e-6, 203e-6]), 2)


def landed_f0(level: float) -> float:
    """f0 in proportion to Gm, on target at m = 1."""
    return TARGET * math.exp(np.polyval(LANDED, math.log(level)) - np.polyval(LANDED, 0.0))


def scaled(function, factor: float, power: float):
    """factor * f0 with the leverage multiplied by power."""
    return lambda level: factor * TARGET * (function(level) / TARGET) ** power


def identity(level: float) -> float:
    return 1e7 * level


def levels_with_steps(rises: list[float], base: float = 0.6) -> list[float]:
    levels = [base]
    for rise in rises:
        levels.append(levels[-1] * (1 + rise))
    return levels


def corner(name: str, f0: list[float], target: float = TARGET) -> TrimCorner:
    return TrimCorner(name, tuple(f0), target)


# finding 10

def test_leverage_of_the_landed_cell_falls_with_the_current():
    assert equations.trim_leverage(landed_f0, 0.5) == pytest.approx(0.62, abs=0.01)
    assert equations.trim_leverage(landed_f0, 2.0) == pytest.approx(0.36, abs=0.01)


@pytest.mark.parametrize("sizing", [equations.size_binary, equations.size_cascade])
def test_binary_and_cascade_fall_short_of_the_span(sizing):
    f0_of = {"tt": landed_f0}
    levels = sizing(f0_of, STEP, TUNED, 1.0)
    corners = equations.trim_corners(levels, f0_of, TARGET)

    assert levels[TUNED] == pytest.approx(1.0, rel=1e-12)
    assert corners[0].tuned_code == TUNED
    assert corners[0].step_max == pytest.approx(STEP, abs=1e-9)
    assert corners[0].span < SPAN
    misses = equations.trim_misses(corners, LIMIT, span=SPAN)
    assert len(misses) == 1 and "span" in misses[0]


def test_thermometer_reaches_the_span():
    f0_of = {"tt": landed_f0}
    levels = equations.size_thermometer(f0_of, STEP, TUNED, 1.0)
    corners = equations.trim_corners(levels, f0_of, TARGET)

    assert levels[TUNED] == pytest.approx(1.0, rel=1e-12)
    assert corners[0].tuned_code == TUNED
    assert max(equations.steps(list(corners[0].f0))) <= STEP + 1e-9
    assert corners[0].span >= SPAN
    assert corners[0].span == pytest.approx((1 + STEP) ** 15, rel=1e-6)
    assert equations.trim_misses(corners, LIMIT, span=SPAN) == []


def test_solver_levels_rebuild_from_their_cells():
    f0_of = {"tt": landed_f0}

    cascade = equations.size_cascade(f0_of, STEP, TUNED, 1.0)
    ratio = cascade[1] / cascade[0]
    rebuilt = equations.cascade_levels(cascade[0], (ratio, ratio ** 2, ratio ** 4, ratio ** 8))
    assert rebuilt == pytest.approx(cascade, rel=1e-12)

    binary = equations.size_binary(f0_of, STEP, TUNED, 1.0)
    rebuilt = equations.binary_levels(binary[0], binary[1] - binary[0])
    assert rebuilt == pytest.approx(binary, rel=1e-12)

    thermometer = equations.size_thermometer(f0_of, STEP, TUNED, 1.0)
    segments = [later - earlier for earlier, later in zip(thermometer, thermometer[1:])]
    assert equations.thermometer_levels(thermometer[0], segments) == pytest.approx(thermometer, rel=1e-12)


# two corners

@pytest.mark.parametrize("steep", ["tt", "ss"])
def test_thermometer_sized_at_the_steeper_corner(steep):
    f0_of = {"tt": landed_f0, "ss": landed_f0}
    f0_of[steep] = scaled(landed_f0, 0.55, 1.3)
    levels = equations.size_thermometer(f0_of, STEP, TUNED, 1.0)
    corners = equations.trim_corners(levels, f0_of, TARGET)

    for item in corners:
        assert max(equations.steps(list(item.f0))) <= STEP + 1e-9
    name, _, value = equations.worst_step(corners)
    assert name == steep
    assert value == pytest.approx(STEP, abs=1e-9)


# a step just past the limit

@pytest.mark.parametrize("code", [0, 7, 14])
@pytest.mark.parametrize("rise, passes", [(0.051, False), (0.049, True)])
def test_one_step_against_the_limit(code, rise, passes):
    rises = [0.04] * 15
    rises[code] = rise
    corners = equations.trim_corners(levels_with_steps(rises), {"tt": identity}, TARGET)

    misses = equations.trim_misses(corners, LIMIT)
    if passes:
        assert misses == []
    else:
        assert len(misses) == 1 and f"code {code} to {code + 1}" in misses[0]


# worst step in both orders

def test_worst_step_in_either_order():
    smooth = [identity(level) for level in levels_with_steps([0.04] * 15)]
    rough = [identity(level) for level in levels_with_steps([0.04] * 5 + [0.047] + [0.04] * 9)]
    forward = [corner("tt", smooth), corner("ss", rough)]

    assert equations.worst_step(forward) == equations.worst_step(forward[::-1])
    name, code, value = equations.worst_step(forward)
    assert (name, code) == ("ss", 5)
    assert value == pytest.approx(0.047, rel=1e-9)


def test_worst_step_between_equal_corners_in_either_order():
    # halving every f0 leaves each ratio bit for bit the same
    values = [identity(level) for level in levels_with_steps([0.04] * 5 + [0.047] + [0.04] * 9)]
    forward = [corner("tt", values), corner("ss", [value / 2 for value in values])]

    assert equations.worst_step(forward)[2] == pytest.approx(0.047, rel=1e-9)
    assert equations.worst_step(forward) == equations.worst_step(forward[::-1])


@pytest.mark.parametrize("early, late", [(0.047, 0.045), (0.045, 0.047)])
def test_worst_step_within_a_corner_in_either_order(early, late):
    rises = [0.04] * 15
    rises[2], rises[12] = early, late
    values = [identity(level) for level in levels_with_steps(rises)]

    _, code, value = equations.worst_step([corner("tt", values)])
    assert code == (2 if early > late else 12)
    assert value == pytest.approx(0.047, rel=1e-9)


# garbled input

GOOD = levels_with_steps([0.04] * 15)


@pytest.mark.parametrize("levels", [
    GOOD[:-1],
    GOOD + [GOOD[-1] * 1.04],
    GOOD[:6] + [GOOD[5] * 0.99] + GOOD[7:],
    GOOD[:6] + [GOOD[5]] + GOOD[7:],
    [0.0] + GOOD[1:],
    [-0.5] + GOOD[1:],
    GOOD[:6] + [math.nan] + GOOD[7:],
    GOOD[:-1] + [math.inf],
], ids=["15 levels", "17 levels", "falling", "repeated", "zero", "negative", "nan", "inf"])
def test_garbled_levels_fail(levels):
    with pytest.raises(TrimError):
        equations.check_levels(levels)
    with pytest.raises(TrimError):
        equations.trim_corners(levels, {"tt": identity}, TARGET)


@pytest.mark.parametrize("count", [14, 16])
def test_thermometer_needs_fifteen_segments(count):
    with pytest.raises(TrimError):
        equations.thermometer_levels(0.6, [0.02] * count)


def test_worst_step_of_no_corner_fails():
    with pytest.raises(TrimError):
        equations.worst_step([])


def test_no_corner_fails():
    with pytest.raises(TrimError):
        equations.trim_corners(GOOD, {}, TARGET)
    with pytest.raises(TrimError):
        equations.trim_misses([], LIMIT, span=SPAN)


def test_nan_f0_fails():
    values = [identity(level) for level in GOOD]
    values[7] = math.nan
    misses = equations.trim_misses([corner("tt", values)], LIMIT)
    assert len(misses) == 1 and "not a positive number" in misses[0]


def test_falling_step_fails():
    values = [identity(level) for level in GOOD]
    values[8], values[9] = values[9], values[8]
    misses = equations.trim_misses([corner("tt", values)], LIMIT)
    assert any("code 8 to 9 does not raise f0" in miss for miss in misses)


# tuned code and reach

@pytest.mark.parametrize("offset, code", [(0.01, 5), (-0.01, 6), (-0.01, 5), (0.01, 6)])
def test_tuned_code_is_the_nearest(offset, code):
    values = [identity(level) for level in GOOD]
    target = values[code] * (1 + offset)
    item = corner("tt", values, target)

    assert item.tuned_code == code
    assert item.error == pytest.approx(1 / (1 + offset) - 1, rel=1e-9)
    assert item.reaches


@pytest.mark.parametrize("end, ratio, reaches", [
    (0, 1 - 1e-9, False), (0, 1.0, True), (-1, 1.0, True), (-1, 1 + 1e-9, False),
])
def test_reach_at_either_end(end, ratio, reaches):
    values = [identity(level) for level in GOOD]
    item = corner("ss", values, values[end] * ratio)

    assert item.reaches is reaches
    misses = equations.trim_misses([item], LIMIT)
    if reaches:
        assert misses == []
    else:
        assert len(misses) == 1 and misses[0].startswith("ss:") and "misses" in misses[0]
