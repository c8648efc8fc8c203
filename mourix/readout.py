"""CDS outputs at the read, the last rising edge of a strobe."""
from . import MeasureError
from .wrdata import logic_edges, value_at


def read_instant(tab, strobe, gate=None):
    """Time of the last rising edge of the strobe column (inside gate's high time, if given)."""
    t = tab.time
    edges = logic_edges(t, tab[strobe], rising=True)
    if gate is not None:
        g = tab[gate]
        mid = 0.5 * (min(g) + max(g))
        if max(g) - min(g) < 0.5:
            raise MeasureError(f"{gate} never switches")
        edges = [te for te in edges if value_at(t, g, te) > mid]
    if not edges:
        raise MeasureError(f"no rising edge of {strobe}" + (f" while {gate} is high" if gate else ""))
    return edges[-1]


def sample(tab, outs, strobe, gate=None):
    """Values of the output columns at the read instant."""
    t0 = read_instant(tab, strobe, gate)
    return t0, [value_at(tab.time, tab[o], t0) for o in outs]
