"""Integral nonlinearity of the worst channel from five runs, one a point."""
import argparse
import os
import sys

from . import FULL_SCALE_A, MeasureError
from .fit import inl_pct, worst
from .frame import bench_range, floats
from .readout import sample
from .wrdata import read


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--fracs", required=True)
    ap.add_argument("--outs", required=True)
    ap.add_argument("--strobe", required=True)
    ap.add_argument("--range", dest="rng")
    a = ap.parse_args(argv)
    base = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rng = bench_range(a.rng)
        fracs = floats(a.fracs)
        if len(fracs) != len(a.files):
            raise MeasureError(f"{len(a.files)} files but {len(fracs)} input fractions")
        outs = a.outs.split(",")
        points = []          # points[k][ch]
        for f in a.files:
            tab = read(f if os.path.isabs(f) else os.path.join(base, f))
            points.append(sample(tab, outs, a.strobe)[1])
        fs = FULL_SCALE_A[rng]
        x = [fr * fs for fr in fracs]
        per_channel = [inl_pct(x, [p[ch] for p in points], fs) for ch in range(len(outs))]
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for ch, v in enumerate(per_channel):
        print(f"inl_pct_ch{ch} = {v:.4f}")
    print(f"inl_pct = {worst(per_channel):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
