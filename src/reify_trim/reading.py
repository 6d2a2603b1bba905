"""The temperature reading T = A*mu + B, mu = alpha*dVBE / (VBE + alpha*dVBE), and its fit."""

import math


class FitError(ValueError):
    pass


def mu(vbe, dvbe, alpha):
    return alpha * dvbe / (vbe + alpha * dvbe)


def reading(vbe, dvbe, alpha, a, b):
    return a * mu(vbe, dvbe, alpha) + b


def line_fit(xs, ys):
    """Least-squares y = a*x + b."""
    count = len(xs)
    if count < 2 or count != len(ys):
        raise FitError(f"a line fit needs two or more equal-length series, got {len(xs)} and {len(ys)} points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("a line fit needs at least two different x values")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def fit_ab(temps_c, vbe, dvbe, alpha):
    """A and B by least squares of the reading in degrees C against mu."""
    mus = [mu(v, d, alpha) for v, d in zip(vbe, dvbe)]
    return line_fit(mus, list(temps_c))


def errors(temps_c, vbe, dvbe, alpha, a, b):
    return [reading(v, d, alpha, a, b) - t for t, v, d in zip(temps_c, vbe, dvbe)]


def fit(temps_c, vbe, dvbe, low=5.0, high=20.0, tolerance=1e-4):
    """alpha for the most linear mu (least largest residual), then A and B at that alpha.

    The largest residual is searched on a grid and refined by golden section, because it
    has one minimum over any sensible range of alpha but kinks where the worst point moves.
    """
    if len(temps_c) < 3:
        raise FitError(f"the reading fit needs three or more temperatures, got {len(temps_c)}")
    for value in list(vbe) + list(dvbe):
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"VBE and dVBE must be positive and finite, got {value}")

    def worst(alpha):
        a, b = fit_ab(temps_c, vbe, dvbe, alpha)
        return max(abs(e) for e in errors(temps_c, vbe, dvbe, alpha, a, b))

    grid = [low + (high - low) * k / 60 for k in range(61)]
    best = min(grid, key=worst)
    step = (high - low) / 60
    left, right = max(low, best - step), min(high, best + step)
    ratio = (math.sqrt(5) - 1) / 2
    while right - left > tolerance:
        one = right - ratio * (right - left)
        two = left + ratio * (right - left)
        if worst(one) <= worst(two):
            right = two
        else:
            left = one
    alpha = (left + right) / 2
    a, b = fit_ab(temps_c, vbe, dvbe, alpha)
    return {"alpha": alpha, "a": a, "b": b, "residual_c": worst(alpha),
            "errors_c": errors(temps_c, vbe, dvbe, alpha, a, b)}
