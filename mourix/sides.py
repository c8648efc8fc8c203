"""Two records of the same figures side by side."""
import argparse
import os
import re
import sys

from . import MeasureError


# what a run prints, in the order signoff's run folder holds it
RUN_LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def run_figures(folder, drop=()):
    """Every figure of every run under signoff's --out folder, named bench.figure@run.

    A figure printed again in the same run gets #2, #3 and so on. The settings named in drop
    are cut from the run's name, so that runs of other settings pair up."""
    spec = os.path.join(folder, "spec")
    found = {}
    if not os.path.isdir(spec):
        raise MeasureError(f"{folder}: no spec folder")
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            seen = {}
            where = run
            for setting in drop:
                where = re.sub(rf"_{re.escape(setting)}_[^_]+", "", where)
            for log in RUN_LOGS:
                path = os.path.join(spec, bench, run, log)
                if not os.path.isfile(path):
                    continue
                with open(path, errors="replace") as f:
                    for line in f:
                        m = FIGURE.match(line.strip())
                        if not m:
                            continue
                        try:
                            value = float(m.group(2))
                        except ValueError:
                            raise MeasureError(f"{path}: not a number: {line.strip()}") from None
                        name = m.group(1)
                        seen[name] = seen.get(name, 0) + 1
                        key = f"{bench}.{name}@{where}" + (f"#{seen[name]}" if seen[name] > 1 else "")
                        found[key] = value
    if not found:
        raise MeasureError(f"{folder}: no figures")
    return found


def figures(path):
    """Every `name = number` line of a record; other lines are notes."""
    found = {}
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from e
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
    ap.add_argument("--runs", action="store_true", help="both are signoff's run folders (--out)")
    ap.add_argument("--drop", default="", help="settings cut from the run names, with commas")
    a = ap.parse_args(argv)
    drop = [d for d in a.drop.split(",") if d]
    read_both = (lambda path: run_figures(path, drop)) if a.runs else figures
    try:
        left, right = read_both(a.first), read_both(a.second)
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
