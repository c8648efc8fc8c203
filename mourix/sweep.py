"""Dense linearity sweep of the channel model."""
import argparse
import os
import sys
import tempfile

from . import FULL_SCALE_A, MeasureError
from .fit import inl_pct, line
from .model import icarus

FIVE_POINTS = (0.0, 0.25, 0.5, 0.75, 1.0)


def five_point_inl(rows, full_scale):
    """INL from the points at 0, 25, 50, 75 and 100% of full scale, as the transistors' run
    takes it; each must be in the sweep."""
    chosen = []
    for frac in FIVE_POINTS:
        match = [r for r in rows if abs(r[0] - frac * full_scale) <= 1e-6 * full_scale]
        if not match:
            raise MeasureError(f"the sweep has no point at {100 * frac:g}% of full scale")
        chosen.append(match[0])
    return inl_pct([c for c, _ in chosen], [v for _, v in chosen], full_scale)


def all_point_inl(rows, full_scale):
    return inl_pct([c for c, _ in rows], [v for _, v in rows], full_scale)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--points", type=int, default=101)
    ap.add_argument("--csv")
    a = ap.parse_args(argv)
    root = os.getcwd()
    try:
        if a.points < 5 or (a.points - 1) % 4:
            raise MeasureError("the points must include 0, 25, 50, 75 and 100% of full scale")
        if not os.path.isfile(a.params):
            raise MeasureError(f"no parameter file {a.params}")
        results = {}
        with tempfile.TemporaryDirectory() as folder:
            for rng in (0, 1):
                results[rng] = icarus(folder, root, os.path.abspath(a.params), rng, a.points, read_frame=2)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for rng, rows in results.items():
        fs = FULL_SCALE_A[rng]
        slope, _ = line([c for c, _ in rows], [v for _, v in rows])
        print(f"{a.corner} range {rng}: gain_mohm = {slope * 1e-6:.3f}")
        print(f"{a.corner} range {rng}: inl_five_point_pct = {five_point_inl(rows, fs):.4f}")
        print(f"{a.corner} range {rng}: inl_all_points_pct = {all_point_inl(rows, fs):.4f}")
    if a.csv:
        with open(a.csv, "w") as f:
            f.write("range,current_a,out_v\n")
            for rng, rows in results.items():
                for c, v in rows:
                    f.write(f"{rng},{c:.6e},{v:.7f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
