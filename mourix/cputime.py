"""CPU time of each bench at tt, and CI's sum counted from the configurations."""
import argparse
import glob
import os
import sys
import tomllib

from . import MeasureError

LAYOUT = "layout"


def load(path, seen=None):
    """A configuration with its includes merged: lists joined, tables updated."""
    seen = set() if seen is None else seen
    if path in seen:
        raise MeasureError(f"{path} is included twice")
    seen.add(path)
    with open(path, "rb") as f:
        conf = tomllib.load(f)
    includes = conf.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for part in [load(inc, seen) for inc in includes] + [conf]:
        for key, value in part.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value
    return merged


def jobs(conf):
    """What one configuration's CI run simulates, as {job: runs counted in tt runs}.

    A bench runs at the union of its rows' corners. A [[fault]] on spec:ROW reruns that row at
    each of its corners, counted as the whole bench's tt run again. The layout checks (a kind
    analog configuration's drc, lvs and pex, again for a [[fault]] on lvs) are the job layout."""
    all_corners = [c["name"] for c in conf.get("corner", [])]
    benches = [b["name"] for b in conf.get("bench", [])]
    rows = {}
    for spec in conf.get("spec", []):
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        no_corners = any(b["name"] == bench and "no_corners" in b for b in conf["bench"])
        corners = ["tt"] if no_corners else spec.get("corners", all_corners)
        rows[spec["name"]] = (bench, corners)
    count = {}
    for bench, corners in rows.values():
        count.setdefault(bench, set()).update(corners)
    count = {b: len(c) for b, c in count.items()}
    for fault in conf.get("fault", []):
        fails = fault["fails"]
        if fails.startswith("spec:"):
            bench, corners = rows[fails[5:]]
            count[bench] += len(corners)
        elif fails in ("lvs", "drc"):
            count[LAYOUT] = count.get(LAYOUT, 0) + 1
        else:
            raise MeasureError(f"fault {fault['name']}: no count for {fails}")
    if conf.get("kind") == "analog":
        count[LAYOUT] = count.get(LAYOUT, 0) + 1
    return count


def read_time(path):
    """User + system seconds and wall seconds from /usr/bin/time -f '%U %S %e'."""
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines or len(lines[-1]) != 3:
        raise MeasureError(f"{path}: no '%U %S %e' line")
    try:
        user, system, wall = (float(x) for x in lines[-1])
    except ValueError:
        raise MeasureError(f"{path}: unparsed line {' '.join(lines[-1])}") from None
    return user + system, wall


def table(configs, folder, label, sources):
    out = [f"## {label}: sources {sources}, {os.cpu_count()} cores",
           "# config bench: CPU s at tt (wall s), runs in CI counted in tt runs, CPU s in CI"]
    total = 0.0
    missing = []
    for path in configs:
        name = os.path.basename(path)[:-len(".toml")]
        for job, runs in sorted(jobs(load(path)).items()):
            tfile = os.path.join(folder, f"{name}.{job}.time")
            if not os.path.exists(tfile):
                missing.append(f"{name} {job}")
                continue
            cpu, wall = read_time(tfile)
            total += cpu * runs
            out.append(f"{name} {job}: {cpu:.0f} s ({wall:.0f} s), x{runs}, {cpu * runs:.0f} s")
    if missing:
        raise MeasureError("not timed: " + ", ".join(missing))
    out.append(f"ci_cpu_s = {total:.0f} ({total / 60:.1f} CPU-minutes, counted from the tt runs)")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    ls = sub.add_parser("jobs", help="the jobs of one configuration, one a line")
    ls.add_argument("config")
    tb = sub.add_parser("table", help="the record of the timed jobs")
    tb.add_argument("folder")
    tb.add_argument("configs", nargs="+")
    tb.add_argument("--label", required=True)
    tb.add_argument("--sources", required=True)
    args = ap.parse_args(argv)
    try:
        if args.what == "jobs":
            print("\n".join(sorted(jobs(load(args.config)))))
        else:
            print(table(args.configs, args.folder, args.label, args.sources))
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
