"""The datasheet's typical curves (needs matplotlib)."""
import argparse
import csv
import os
import sys

from . import FULL_SCALE_A, MeasureError
from .fit import line
from .wrdata import logic_edges, read

RANGE_LABELS = {0: "high range (3 nA full scale)", 1: "low range (33 nA full scale)"}


def sweeps(paths):
    """{corner: {range: [(current, out)]}}, the corner taken from the file name sweep_CORNER.csv."""
    found = {}
    for path in paths:
        corner = os.path.basename(path).removeprefix("sweep_").removesuffix(".csv")
        try:
            with open(path) as f:
                rows = list(csv.DictReader(f))
        except OSError as e:
            raise MeasureError(f"{path}: cannot read: {e}") from e
        by_range = {}
        for row in rows:
            try:
                by_range.setdefault(int(row["range"]), []).append((float(row["current_a"]), float(row["out_v"])))
            except (KeyError, ValueError) as e:
                raise MeasureError(f"{path}: garbled row {row}") from e
        if set(by_range) != {0, 1}:
            raise MeasureError(f"{path}: not both ranges")
        found[corner] = by_range
    return found


def residual_pct(points, full_scale):
    """Each point's distance from the least-squares line, as % of the line's span over full scale."""
    x, y = [p[0] for p in points], [p[1] for p in points]
    slope, icpt = line(x, y)
    return [100.0 * (b - slope * a - icpt) / (slope * full_scale) for a, b in zip(x, y)]


def figure(rows=1, cols=2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(rows, cols, figsize=(6.4, 2.8))


def save(fig, png, source):
    fig.tight_layout()
    fig.savefig(png, dpi=90, metadata={"Software": "python3 -m mourix.curves (make plots)",
                                       "Description": f"generated from {source}"})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kind", choices=["transfer", "inl", "settling"])
    ap.add_argument("png")
    ap.add_argument("inputs", nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.kind == "settling":
            tab = read(a.inputs[0])
            t, out, step = tab.time, tab["v(out)"], tab["v(step)"]
            edges = sorted(logic_edges(t, step, True) + logic_edges(t, step, False))
        else:
            data = sweeps(a.inputs)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1

    fig, axes = figure()
    if a.kind == "settling":
        for ax, te, name in zip(axes, edges, ("rising step", "falling step")):
            keep = [k for k, tk in enumerate(t) if te - 20e-9 <= tk <= te + 400e-9]
            final = out[keep[-1]]
            ax.plot([(t[k] - te) * 1e9 for k in keep], [1e3 * (out[k] - final) for k in keep], lw=1.0)
            ax.axhspan(-1, 1, color="0.85")
            ax.set_ylim(-20, 20)
            ax.set_xlabel("time after the step (ns)")
            ax.set_title(f"OUT, {name}", fontsize=9)
        axes[0].set_ylabel("OUT - final (mV)")
    else:
        for ax, rng in zip(axes, (0, 1)):
            fs = FULL_SCALE_A[rng]
            for corner, by_range in sorted(data.items()):
                points = by_range[rng]
                x = [100.0 * c / fs for c, _ in points]
                y = [v for _, v in points] if a.kind == "transfer" else residual_pct(points, fs)
                ax.plot(x, y, lw=1.0, label=corner)
            ax.set_xlabel("input current (% of full scale)")
            ax.set_title(RANGE_LABELS[rng], fontsize=9)
            ax.legend(fontsize=7)
        axes[0].set_ylabel("OUT (V)" if a.kind == "transfer" else "INL (% FS)")
    save(fig, a.png, ", ".join(os.path.basename(p) for p in a.inputs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
