"""The relative error that the tests hold an equation against a simulation to."""

import math

TOLERANCE = 0.10


def relative_error(predicted: float, simulated: float) -> float:
    if not math.isfinite(predicted):
        raise ValueError(f"predicted value {predicted} is not finite")
    if not math.isfinite(simulated) or simulated <= 0:
        raise ValueError(f"simulated value {simulated} is not a positive number")
    return abs(predicted - simulated) / simulated
