"""ngspice wrdata files, written with wr_vecnames and wr_singlescale set."""
import math
from bisect import bisect_left

from . import MeasureError


class Table:
    def __init__(self, names, rows, path):
        self.names = names
        self.path = path
        self.columns = {n: [r[i] for r in rows] for i, n in enumerate(names)}

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})")
        return self.columns[name]

    @property
    def time(self):
        return self.columns[self.names[0]]


def read(path):
    """Read a wrdata file; every row must have one number a name, time must rise."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from e
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    if not names or any(_is_number(n) for n in names):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{k}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError as e:
            raise MeasureError(f"{path}:{k}: not a number: {ln.strip()}") from e
        if any(math.isnan(x) or math.isinf(x) for x in row):
            raise MeasureError(f"{path}:{k}: nan or inf")
        rows.append(row)
    t = [r[0] for r in rows]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return Table(names, rows, path)


def value_at(t, y, t0):
    """y at time t0, linearly interpolated; t0 must lie inside the record."""
    if not t or t0 < t[0] or t0 > t[-1]:
        raise MeasureError(f"time {t0:g} outside the record")
    k = bisect_left(t, t0)
    if t[k] == t0 or k == 0:
        return y[k]
    t1, t2, y1, y2 = t[k - 1], t[k], y[k - 1], y[k]
    return y1 + (y2 - y1) * (t0 - t1) / (t2 - t1)


def crossings(t, y, level, rising=True):
    """Times where y crosses level upwards (or downwards), linearly interpolated."""
    out = []
    for k in range(1, len(t)):
        a, b = y[k - 1] - level, y[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def logic_edges(t, y, rising=True):
    """Edges of a logic-level column, at half its swing; the column must really swing."""
    lo, hi = min(y), max(y)
    if hi - lo < 0.5:
        raise MeasureError(f"control swings only {hi - lo:.3g} V: no edges to find")
    return crossings(t, y, 0.5 * (lo + hi), rising)


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False
