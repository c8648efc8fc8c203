"""Least-squares line, integral nonlinearity and gain error."""
from . import MeasureError


def line(x, y):
    """Least-squares slope and intercept of y over x."""
    n = len(x)
    if n != len(y) or n < 2:
        raise MeasureError(f"a line needs two or more pairs, got {len(x)} x and {len(y)} y")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("all x equal: no line")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return slope, my - slope * mx


def inl_pct(x, y, full_scale):
    """Largest distance of a point from the least-squares line, as % of the line's span
    from 0 to full scale."""
    slope, icpt = line(x, y)
    span = abs(slope * full_scale)
    if span == 0:
        raise MeasureError("the line has no span over full scale")
    return 100.0 * max(abs(b - (slope * a + icpt)) for a, b in zip(x, y)) / span


def gain_err_pct(x, y, nominal):
    """Slope of y over x against its nominal value, in %."""
    slope, _ = line(x, y)
    return 100.0 * (slope / nominal - 1.0)


def worst(values):
    """The value of largest magnitude, sign kept (the order of the list does not matter)."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)
