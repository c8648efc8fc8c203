"""Settling time of an output after each edge of a step control."""
import argparse
import os
import sys

from . import MeasureError
from .wrdata import read, logic_edges


def settle_time(t, y, t_step, t_end, tol):
    """Time after t_step at which y last leaves final +- tol within [t_step, t_end]. The final
    value is y at t_end; it must have been held within tol/2 over the window's last tenth."""
    idx = [k for k, tk in enumerate(t) if t_step <= tk <= t_end]
    if len(idx) < 10:
        raise MeasureError(f"too few points between {t_step:g} and {t_end:g}")
    final = y[idx[-1]]
    tail = [k for k in idx if t[k] >= t_end - 0.1 * (t_end - t_step)]
    if max(abs(y[k] - final) for k in tail) > tol / 2:
        raise MeasureError(f"not settled at {t_end:g}: the window is too short to tell")
    last_out = None
    for k in idx:
        if abs(y[k] - final) > tol:
            last_out = k
    if last_out is None:
        return 0.0
    # interpolate the last exit from the band between last_out and the next point
    k = last_out
    if k + 1 >= len(t):
        raise MeasureError("the output leaves the band at the record's end")
    edge = final + (tol if y[k] > final else -tol)
    frac = (y[k] - edge) / (y[k] - y[k + 1]) if y[k] != y[k + 1] else 0.0
    return t[k] + frac * (t[k + 1] - t[k]) - t_step


def step_settling(t, y, ctl, tol):
    """Settling after every edge of ctl (rising and falling), each to the next edge or the
    record's end. Returns a list of (direction, step time, settling time)."""
    edges = sorted([(te, "up") for te in logic_edges(t, ctl, True)] +
                   [(te, "down") for te in logic_edges(t, ctl, False)])
    if not edges:
        raise MeasureError("the control has no edge")
    out = []
    for i, (te, d) in enumerate(edges):
        t_end = edges[i + 1][0] if i + 1 < len(edges) else t[-1]
        out.append((d, te, settle_time(t, y, te, t_end, tol)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--out", required=True, help="name of the output vector")
    ap.add_argument("--step", required=True, help="name of the step's control vector")
    ap.add_argument("--tol", type=float, default=1e-3, help="band, volts")
    ap.add_argument("--name", default="settle_ns")
    a = ap.parse_args(argv)
    path = a.file if os.path.isabs(a.file) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), a.file)
    try:
        tab = read(path)
        steps = step_settling(tab.time, tab[a.out], tab[a.step], a.tol)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for d, te, ts in steps:
        print(f"{a.name}_{d} = {ts * 1e9:.2f}")
    print(f"{a.name} = {max(ts for _, _, ts in steps) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
