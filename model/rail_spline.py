# keeprail model, rail interpolation

import numpy as np


class SplineError(Exception):
    pass


def spline(knots, values, at):
    """Not-a-knot cubic spline through (knots, values), taken at the points at.

    The knots must rise, number four or more, and span every point asked for.
    """
    x = np.asarray(knots, dtype=float)
    y = np.asarray(values, dtype=float)
    at = np.asarray(at, dtype=float)
    n = x.size
    if n < 4 or y.shape != x.shape:
        raise SplineError("a spline needs four knots or more, each with a value")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SplineError("a knot or value is not finite")
    h = np.diff(x)
    if not np.all(h > 0):
        raise SplineError("the knots must rise")
    span = 1e-9 * (x[-1] - x[0])
    if at.size and (at.min() < x[0] - span or at.max() > x[-1] + span):
        raise SplineError(f"points outside the knots' span {x[0]:g} to {x[-1]:g}")

    # solve for the second derivatives
    slopes = np.diff(y) / h
    system = np.zeros((n, n))
    right = np.zeros(n)
    for i in range(1, n - 1):
        system[i, i - 1:i + 2] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        right[i] = 6 * (slopes[i] - slopes[i - 1])

    # hold the third derivative across the second and the last but one knots
    system[0, :3] = h[1], -(h[0] + h[1]), h[0]
    system[-1, -3:] = h[-1], -(h[-2] + h[-1]), h[-2]
    curve = np.linalg.solve(system, right)

    # evaluate each point on its interval
    i = np.clip(np.searchsorted(x, at, side="right") - 1, 0, n - 2)
    left, right_x, width = at - x[i], x[i + 1] - at, h[i]
    return (curve[i] * right_x ** 3 / (6 * width) + curve[i + 1] * left ** 3 / (6 * width)
            + (y[i] / width - curve[i] * width / 6) * right_x
            + (y[i + 1] / width - curve[i + 1] * width / 6) * left)


def through_rails(knots, values, at):
    """A quantity on the rails at, from its values at the knots.

    A quantity that is positive at every knot, as a delay is, is splined in its
    logarithm, which follows the rail far more closely than the delay itself.
    """
    values = np.asarray(values, dtype=float)
    if np.all(values > 0):
        return np.exp(spline(knots, np.log(values), at))
    return spline(knots, values, at)


def spread(results, knots, temp, rails):
    """Per-rail results at (rail, temp) for every rail of rails, splined from those at the knots.

    Each result is a dict of numbers or of dicts of numbers (per data state).
    A rail among the knots keeps its simulated result exactly.
    """
    keys = [(rail, temp) for rail in knots]
    missing = [key for key in keys if key not in results]
    if missing:
        raise SplineError(f"no simulated result at {missing[0][0]:.2f} V, {temp:g} C")

    # collect each number's path through the nested dicts
    first = results[keys[0]]
    paths = []
    for name, value in first.items():
        if isinstance(value, dict):
            paths += [(name, state) for state in value]
        else:
            paths.append((name,))

    def read(result, path):
        value = result
        for part in path:
            if not isinstance(value, dict) or part not in value:
                raise SplineError(f"a simulated result lacks {'/'.join(map(str, path))}")
            value = value[part]
        return float(value)

    # spline each number onto the rails
    fitted = {path: through_rails(knots, [read(results[key], path) for key in keys], rails) for path in paths}
    spread_results = {}
    for index, rail in enumerate(rails):
        if (rail, temp) in results and rail in knots:
            spread_results[rail, temp] = results[rail, temp]
            continue
        entry = {}
        for path, curve in fitted.items():
            if len(path) == 1:
                entry[path[0]] = float(curve[index])
            else:
                entry.setdefault(path[0], {})[path[1]] = float(curve[index])
        spread_results[rail, temp] = entry
    return spread_results
