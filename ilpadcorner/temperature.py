"""Interpolation over temperature, for a held-out operating corner of a session's sweep."""

import numpy as np

# nodes of each interpolation: a quadratic through the three nearest swept temperatures
NODES = 3


class InterpolationError(Exception):
    pass


def nodes(swept, target):
    """The three swept temperatures nearest the target, in order; a tie goes to the colder one."""
    swept = sorted(float(temp) for temp in swept)
    if len(set(swept)) != len(swept):
        raise InterpolationError(f"swept temperatures repeat: {swept}")
    if len(swept) < NODES:
        raise InterpolationError(f"{target} C needs {NODES} swept temperatures, and the sweep has {swept}")
    if not swept[0] < target < swept[-1]:
        raise InterpolationError(f"{target} C lies outside the swept range {swept[0]} to {swept[-1]} C")
    if target in swept:
        raise InterpolationError(f"{target} C was swept, so it is not interpolated")
    chosen = sorted(swept, key=lambda temp: (abs(temp - target), temp))[:NODES]
    return sorted(chosen)


def weights(temps, target):
    """Lagrange weights of the nodes at the target: a quadratic through three nodes."""
    result = []
    for i, ti in enumerate(temps):
        weight = 1.0
        for j, tj in enumerate(temps):
            if i != j:
                weight *= (target - tj) / (ti - tj)
        result.append(weight)
    return result


def interpolate(values, target, logarithm=False):
    """values: {temperature: number or array} over the whole sweep. Each entry is interpolated
    through the three nearest temperatures, in its logarithm where asked (leakage, which grows
    roughly exponentially with temperature and reads far too high from a quadratic)."""
    temps = nodes(values, target)
    arrays = []
    for temp in temps:
        value = np.asarray(values[temp], dtype=float)
        if not np.all(np.isfinite(value)):
            raise InterpolationError(f"a value at {temp} C is not finite")
        if logarithm and np.any(value <= 0):
            raise InterpolationError(f"a value at {temp} C is not positive, so it has no logarithm: {value}")
        arrays.append(np.log(value) if logarithm else value)
    shapes = {array.shape for array in arrays}
    if len(shapes) != 1:
        raise InterpolationError(f"values at {temps} C differ in shape: {sorted(shapes)}")
    result = sum(weight * array for weight, array in zip(weights(temps, target), arrays))
    result = np.exp(result) if logarithm else result
    return float(result) if result.ndim == 0 else result


def check_held_out(swept, held_out):
    """Each held-out temperature can be interpolated from the sweep; raises otherwise."""
    for temp in held_out:
        nodes(swept, temp)
    return True

