"""Interpolation over temperature, for a held-out operating corner of a session's sweep.

Tables and capacitances are interpolated quadratically through the three nearest swept
temperatures. Leakage has a temperature grid of its own (leakage_grid): its logarithm is
interpolated cubically through the four nearest nodes, because its slope over temperature
changes too much for nodes 30 to 65 C apart (the plan, Corners).
"""

import math

import numpy as np

# nodes of each interpolation: a quadratic through the three nearest swept temperatures
NODES = 3
# leakage: a cubic in the logarithm through the four nearest nodes of the leakage grid
LEAKAGE_NODES = 4
# the leakage grid's largest gap between nodes, in C; the plan's 20 C gave 23 pW at worst
# at 55 C in the study of 2026-12-21 (doc/power.rst)
LEAKAGE_STEP_C = 20.0


class InterpolationError(Exception):
    pass


def nodes(swept, target, count=NODES):
    """The count swept temperatures nearest the target, in order; a tie goes to the colder one."""
    swept = sorted(float(temp) for temp in swept)
    if len(set(swept)) != len(swept):
        raise InterpolationError(f"swept temperatures repeat: {swept}")
    if len(swept) < count:
        raise InterpolationError(f"{target} C needs {count} swept temperatures, and the sweep has {swept}")
    if not swept[0] < target < swept[-1]:
        raise InterpolationError(f"{target} C lies outside the swept range {swept[0]} to {swept[-1]} C")
    if target in swept:
        raise InterpolationError(f"{target} C was swept, so it is not interpolated")
    chosen = sorted(swept, key=lambda temp: (abs(temp - target), temp))[:count]
    return sorted(chosen)


def weights(temps, target):
    """Lagrange weights of the nodes at the target: a polynomial through every node."""
    result = []
    for i, ti in enumerate(temps):
        weight = 1.0
        for j, tj in enumerate(temps):
            if i != j:
                weight *= (target - tj) / (ti - tj)
        result.append(weight)
    return result


def interpolate(values, target, logarithm=False, count=NODES):
    """values: {temperature: number or array} over the whole sweep. Each entry is interpolated
    through the count nearest temperatures, in its logarithm where asked (leakage, which grows
    roughly exponentially with temperature and reads far too high from a polynomial in the value)."""
    temps = nodes(values, target, count)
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


def interpolate_leakage(values, target):
    """A leakage figure at a held-out temperature from {node: figure} over the leakage grid
    and the swept temperatures: its logarithm, cubically through the four nearest nodes."""
    return interpolate(values, target, logarithm=True, count=LEAKAGE_NODES)


def leakage_grid(swept, held_out, step=LEAKAGE_STEP_C):
    """Temperatures, besides the swept ones, at which a session runs its leakage states: each
    gap between neighbouring swept temperatures split into equal parts of at most step C.
    A gap whose split would put a node on a held-out temperature is split into one part more,
    until none does, so that the held-out temperature stays held out."""
    if step <= 0:
        raise InterpolationError(f"the leakage grid's step is {step} C, and must be positive")
    swept = sorted(float(temp) for temp in swept)
    held = {float(temp) for temp in held_out}
    grid = []
    for low, high in zip(swept, swept[1:]):
        parts = math.ceil((high - low) / step - 1e-9)
        for _ in range(8):
            nodes_ = [round(low + (high - low) * k / parts, 2) for k in range(1, parts)]
            if not held & set(nodes_):
                break
            parts += 1
        else:
            raise InterpolationError(f"no split of {low:g} to {high:g} C keeps {sorted(held)} C off the leakage grid")
        grid += nodes_
    return grid


def check_held_out(swept, held_out):
    """Each held-out temperature can be interpolated from the sweep, and its leakage from the
    leakage grid; raises otherwise."""
    for temp in held_out:
        nodes(swept, temp)
        nodes(list(swept) + leakage_grid(swept, held_out), temp, LEAKAGE_NODES)
    return True
