"""Two records of the same figures side by side."""
import argparse
import re
import sys

from . import MeasureError


# a run's line in signoff sim's summary: bench corner [name=value ...]: figure=value, ...
SIM_RUN = re.compile(r"^([a-z0-9_]+) ([a-z0-9_]+)((?: [a-z0-9_]+=[^ :]+)*): (.+)$")


def sim_figures(lines):
    """Figures of signoff sim's run lines, named bench.figure@corner,settings."""
    found = {}
    for line in lines:
        m = SIM_RUN.match(line)
        if not m or line.startswith("row "):
            continue
        bench, corner, at, rest = m.groups()
        where = ",".join([corner] + at.split())
        for item in rest.split(", "):
            name, sep, value = item.partition("=")
            try:
                found[f"{bench}.{name}@{where}"] = float(value)
            except ValueError:
                raise MeasureError(f"not a figure: {item} in {line}") from None
            if not sep:
                raise MeasureError(f"not a figure: {item} in {line}")
    return found


def figures(path, sim=False):
    """Every `name = number` line of a record (or signoff sim's run lines); other lines are notes."""
    found = {}
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from e
    if sim:
        found = sim_figures(lines)
        if not found:
            raise MeasureError(f"{path}: no figures")
        return found
    for line in lines:
        parts = line.split(" = ")
        if len(parts) != 2 or line.startswith("#"):
            continue
        try:
            found[parts[0].strip()] = float(parts[1])
        except ValueError as e:
            raise MeasureError(f"{path}: not a number: {line}") from e
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("first")
    ap.add_argument("second")
    ap.add_argument("--names", default="first,second")
    ap.add_argument("--sim", action="store_true", help="both files are signoff sim's output")
    a = ap.parse_args(argv)
    try:
        left, right = figures(a.first, a.sim), figures(a.second, a.sim)
        shared = [n for n in left if n in right]
        if not shared:
            raise MeasureError("the two records share no figure")
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    first, second = a.names.split(",")
    print(f"figure {first} {second} difference")
    for n in shared:
        print(f"{n} {left[n]:.6f} {right[n]:.6f} {right[n] - left[n]:+.6f}")
    for n in sorted(set(left) ^ set(right)):
        print(f"note: {n} is in one record only")
    return 0


if __name__ == "__main__":
    sys.exit(main())
