"""Mourix measurement code: ngspice records reduced to figures."""

# nominal full scale and gain of each range
FULL_SCALE_A = {0: 3e-9, 1: 33e-9}           # range pin 0: high range, 1: low range
GAIN_OHM = {0: 0.6 / 3e-9, 1: 0.6 / 33e-9}   # 200 MOhm and 18.18 MOhm


class MeasureError(RuntimeError):
    """A measurement that cannot be made: missing or garbled data, an undecided edge or level."""
