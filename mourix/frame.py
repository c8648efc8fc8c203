"""Gain of the whole circuit from the frame bench's read of row 0."""
import argparse
import os
import sys

from . import FULL_SCALE_A, GAIN_OHM, MeasureError
from .fit import line, gain_err_pct
from .readout import sample
from .wrdata import read, logic_edges, value_at


def bench_range(arg, tab=None):
    """The range of the run, from --range, $SIGNOFF_RANGE and the record's own range_pin column
    (which the bench writes), whichever are given; at least one, and they must agree."""
    found = []
    if arg is not None:
        found.append(("--range", arg))
    if os.environ.get("SIGNOFF_RANGE") is not None:
        found.append(("SIGNOFF_RANGE", os.environ["SIGNOFF_RANGE"]))
    if tab is not None and "range_pin" in tab.names:
        col = tab["range_pin"]
        if max(col) != min(col):
            raise MeasureError("the record's range_pin column is not constant")
        found.append(("the record", col[0]))
    if not found:
        raise MeasureError("no range given (--range, SIGNOFF_RANGE or a range_pin column)")
    values = set()
    for where, value in found:
        try:
            r = int(float(value))
        except ValueError as e:
            raise MeasureError(f"range {value!r} from {where} is not a number") from e
        if r not in FULL_SCALE_A or float(value) != r:
            raise MeasureError(f"range {value!r} from {where} is neither 0 nor 1")
        values.add(r)
    if len(values) > 1:
        raise MeasureError("the range differs between " + ", ".join(w for w, _ in found))
    return values.pop()


def floats(text):
    try:
        return [float(v) for v in text.split(",")]
    except ValueError as e:
        raise MeasureError(f"not a list of numbers: {text!r}") from e


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--outs", required=True)
    ap.add_argument("--valid", required=True)
    ap.add_argument("--frame", required=True)
    ap.add_argument("--fracs", required=True)
    ap.add_argument("--range", dest="rng")
    a = ap.parse_args(argv)
    path = a.file if os.path.isabs(a.file) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), a.file)
    try:
        outs = a.outs.split(",")
        fracs = floats(a.fracs)
        if len(fracs) != len(outs):
            raise MeasureError(f"{len(outs)} outputs but {len(fracs)} input fractions")
        tab = read(path)
        rng = bench_range(a.rng, tab)
        t0, v = sample(tab, outs, a.valid, a.frame)
        falls = [te for te in logic_edges(tab.time, tab[a.valid], rising=False) if te > t0]
        if not falls:
            raise MeasureError("VALID does not fall after the read")
        v_end = [value_at(tab.time, tab[o], falls[0]) for o in outs]
        currents = [f * FULL_SCALE_A[rng] for f in fracs]
        slope, icpt = line(currents, v)
        err = gain_err_pct(currents, v, GAIN_OHM[rng])
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"read_time_us = {t0 * 1e6:.4f}")
    for k, vk in enumerate(v):
        print(f"out{k}_v = {vk:.5f}")
    # largest move of an output from the read to VALID's fall
    print(f"out_hold_mv = {1000 * max(abs(b - c) for b, c in zip(v, v_end)):.3f}")
    print(f"gain_mohm = {slope * 1e-6:.3f}")
    print(f"offset_v = {icpt:.5f}")
    print(f"gain_err_pct = {err:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
