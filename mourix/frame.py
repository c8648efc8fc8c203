"""Gain of the whole circuit from the frame bench: four channels at known input currents, the
CDS outputs of row 0 in the last frame, a least-squares line through the four, its slope
against the nominal transimpedance of the range.

    python3 -m mourix.frame FILE --outs V0,V1,V2,V3 --valid VALID --frame FRAME
                            --fracs 0,0.3333333,0.6666667,1 [--range 0|1]

The range comes from --range or from $SIGNOFF_RANGE (the bench's parameter); without either
it fails. Prints gain_err_pct and, for the record, each output (out<k>_v) and the line's offset.
"""
import argparse
import os
import sys

from . import FULL_SCALE_A, GAIN_OHM, MeasureError
from .fit import line, gain_err_pct
from .readout import sample
from .wrdata import read


def bench_range(arg):
    value = arg if arg is not None else os.environ.get("SIGNOFF_RANGE")
    if value is None:
        raise MeasureError("no range given (--range or SIGNOFF_RANGE)")
    r = int(float(value))
    if r not in FULL_SCALE_A:
        raise MeasureError(f"range {value!r} is neither 0 nor 1")
    return r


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
        rng = bench_range(a.rng)
        outs = a.outs.split(",")
        fracs = floats(a.fracs)
        if len(fracs) != len(outs):
            raise MeasureError(f"{len(outs)} outputs but {len(fracs)} input fractions")
        tab = read(path)
        t0, v = sample(tab, outs, a.valid, a.frame)
        currents = [f * FULL_SCALE_A[rng] for f in fracs]
        slope, icpt = line(currents, v)
        err = gain_err_pct(currents, v, GAIN_OHM[rng])
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"read_time_us = {t0 * 1e6:.4f}")
    for k, vk in enumerate(v):
        print(f"out{k}_v = {vk:.5f}")
    print(f"gain_mohm = {slope * 1e-6:.3f}")
    print(f"offset_v = {icpt:.5f}")
    print(f"gain_err_pct = {err:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
