"""Plot of the frame bench's outputs around row 0's last read (needs matplotlib)."""
import argparse
import sys

from . import MeasureError
from .readout import read_instant
from .wrdata import read


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("png")
    ap.add_argument("--title", default="Mourix frame bench, tt")
    a = ap.parse_args(argv)
    try:
        tab = read(a.file)
        t_read = read_instant(tab, "v(valid)", "v(frame)")
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t0, t1 = t_read - 3.0e-6, t_read + 0.5e-6
    keep = [k for k, t in enumerate(tab.time) if t0 <= t <= t1]
    us = [tab.time[k] * 1e6 for k in keep]
    fig, (ax, axd) = plt.subplots(2, 1, figsize=(6.4, 3.8), sharex=True,
                                  gridspec_kw={"height_ratios": [4, 1]})
    labels = ["0", "1/3 FS", "2/3 FS", "FS"]
    for k in range(4):
        ax.plot(us, [tab[f"v(out{k})"][i] for i in keep], lw=1.0, label=f"OUT{k} ({labels[k]})")
    ax.axvline(t_read * 1e6, color="k", lw=0.6, ls="--")
    ax.set_ylabel("V")
    ax.legend(fontsize=7, loc="upper left", ncol=2)
    ax.set_title(a.title, fontsize=9)
    axd.plot(us, [tab["v(valid)"][i] for i in keep], lw=0.8, label="VALID")
    axd.plot(us, [tab["v(frame)"][i] for i in keep], lw=0.8, label="FRAME")
    axd.set_xlabel("time (us)")
    axd.legend(fontsize=7, loc="upper left", ncol=2)
    fig.tight_layout()
    fig.savefig(a.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
