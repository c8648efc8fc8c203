"""Tests of the measurement code."""
import io
import math
import os
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

from mourix import MeasureError, fit, settle, frame, inl
from mourix.wrdata import read, value_at, logic_edges
from mourix.readout import sample

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(names, columns):
    fd, path = tempfile.mkstemp(suffix=".txt")
    with os.fdopen(fd, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*columns):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return path


def run_main(main, argv, env=None):
    out, err = io.StringIO(), io.StringIO()
    old = dict(os.environ)
    try:
        os.environ.pop("SIGNOFF_RANGE", None)
        os.environ.update(env or {})
        with redirect_stdout(out), redirect_stderr(err):
            rc = main(argv)
    finally:
        os.environ.clear()
        os.environ.update(old)
    figs = {}
    for ln in out.getvalue().splitlines():
        k, v = ln.split(" = ")
        figs[k] = float(v)
    return rc, figs, err.getvalue()


class Fit(unittest.TestCase):
    def test_line_slope_and_intercept(self):
        s, c = fit.line([0, 1, 2, 3], [1, 3, 5, 7])
        self.assertAlmostEqual(s, 2.0, places=12)
        self.assertAlmostEqual(c, 1.0, places=12)

    def test_inl_of_a_mid_point_bump(self):
        # y = x plus d at the middle point: the line keeps slope 1 and rises by d/5,
        # so the middle point lies 0.8 d off the line: 0.8 % of a span of 1 for d = 0.01.
        x = [0, 0.25, 0.5, 0.75, 1.0]
        for d in (0.01, -0.01):
            y = [xi + (d if i == 2 else 0) for i, xi in enumerate(x)]
            self.assertAlmostEqual(fit.inl_pct(x, y, 1.0), 0.8, places=9)
        # the span is the line's over full scale: halving the gain doubles the share
        y = [0.5 * xi + (0.01 if i == 2 else 0) for i, xi in enumerate(x)]
        self.assertAlmostEqual(fit.inl_pct(x, y, 1.0), 1.6, places=9)

    def test_gain_error_sign(self):
        x = [0, 1e-9, 2e-9, 3e-9]
        self.assertAlmostEqual(fit.gain_err_pct(x, [1.05 * 2e8 * i for i in x], 2e8), 5.0, places=9)
        self.assertAlmostEqual(fit.gain_err_pct(x, [0.95 * 2e8 * i for i in x], 2e8), -5.0, places=9)
        self.assertAlmostEqual(fit.gain_err_pct(x, [0.8 + 2e8 * i for i in x], 2e8), 0.0, places=9)

    def test_worst_in_both_orders(self):
        self.assertEqual(fit.worst([0.2, -0.7, 0.5]), -0.7)
        self.assertEqual(fit.worst([0.5, -0.7, 0.2]), -0.7)
        self.assertEqual(fit.worst([0.9, 0.1]), 0.9)
        self.assertEqual(fit.worst([0.1, 0.9]), 0.9)

    def test_no_line(self):
        with self.assertRaises(MeasureError):
            fit.line([1, 1, 1], [0, 1, 2])
        with self.assertRaises(MeasureError):
            fit.line([1], [0])
        with self.assertRaises(MeasureError):
            fit.worst([])


def two_steps(tau_up, tau_down, t_up=1e-6, t_down=3e-6, t_end=5e-6, dt=1e-9):
    """An output stepping 0.6 V up at t_up and back down at t_down with single poles."""
    t, y, c = [], [], []
    n = int(round(t_end / dt))
    for k in range(n + 1):
        tk = k * dt
        if tk < t_up:
            v = 0.8
        elif tk < t_down:
            v = 0.8 + 0.6 * (1 - math.exp(-(tk - t_up) / tau_up))
        else:
            top = 0.8 + 0.6 * (1 - math.exp(-(t_down - t_up) / tau_up))
            v = 0.8 + (top - 0.8) * math.exp(-(tk - t_down) / tau_down)
        ctl = 1.8 if t_up <= tk < t_down else 0.0
        t.append(tk); y.append(v); c.append(ctl)
    return t, y, c


class Settle(unittest.TestCase):
    def test_exponential_steps_each_direction(self):
        # 0.6 V through a single pole settles to 1 mV in tau ln(600)
        t, y, c = two_steps(50e-9, 30e-9)
        res = {d: ts for d, _, ts in settle.step_settling(t, y, c, 1e-3)}
        self.assertAlmostEqual(res["up"] * 1e9, 50 * math.log(600), delta=1.0)
        self.assertAlmostEqual(res["down"] * 1e9, 30 * math.log(600), delta=1.0)

    def test_worse_direction_in_both_orders(self):
        for tu, td, name in ((50e-9, 30e-9, "up"), (30e-9, 50e-9, "down")):
            path = write_table(["time", "v(out)", "v(step)"], two_steps(tu, td))
            try:
                rc, figs, _ = run_main(settle.main, [path, "--out", "v(out)", "--step", "v(step)"])
            finally:
                os.remove(path)
            self.assertEqual(rc, 0)
            self.assertAlmostEqual(figs["settle_ns"], 50 * math.log(600), delta=1.0)
            self.assertEqual(figs["settle_ns"], figs[f"settle_ns_{name}"])

    def test_window_too_short_fails(self):
        t, y, c = two_steps(500e-9, 30e-9)   # 0.5 us pole in a 2 us window: still moving
        with self.assertRaises(MeasureError):
            settle.step_settling(t, y, c, 1e-3)

    def test_control_without_edges_fails(self):
        t, y, _ = two_steps(50e-9, 30e-9)
        with self.assertRaises(MeasureError):
            settle.step_settling(t, y, [0.0] * len(t), 1e-3)


class WrData(unittest.TestCase):
    def test_read_and_interpolate(self):
        path = write_table(["time", "v(a)"], [[0, 1e-9, 2e-9], [0.0, 1.0, 3.0]])
        try:
            tab = read(path)
        finally:
            os.remove(path)
        self.assertEqual(tab.names, ["time", "v(a)"])
        self.assertAlmostEqual(value_at(tab.time, tab["v(a)"], 1.5e-9), 2.0)
        with self.assertRaises(MeasureError):
            tab["v(b)"]
        with self.assertRaises(MeasureError):
            value_at(tab.time, tab["v(a)"], 3e-9)

    def test_garbled_files_fail(self):
        for name in ("wr_garbled.txt", "wr_short_row.txt", "wr_no_header.txt", "absent.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                read(os.path.join(CASES, name))

    def test_nan_fails(self):
        path = write_table(["time", "v(a)"], [[0, 1e-9, 2e-9], [0.0, float("nan"), 1.0]])
        try:
            with self.assertRaises(MeasureError):
                read(path)
        finally:
            os.remove(path)

    def test_cli_fails_on_garbled_input(self):
        rc, figs, err = run_main(settle.main, [os.path.join(CASES, "wr_garbled.txt"),
                                               "--out", "v(out)", "--step", "v(step)"])
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})
        self.assertIn("not a number", err)


def frame_record(values, t_valid=(1.0e-6, 2.0e-6, 3.0e-6), frame_at=2.0e-6, dt=1e-8):
    """Outputs that ramp with time; VALID pulses; FRAME high around one of them. At the
    pulse inside FRAME the outputs hold `values`; elsewhere they hold other numbers."""
    n = int(4e-6 / dt)
    t = [k * dt for k in range(n + 1)]
    valid = [1.8 if any(tv <= tk < tv + 0.08e-6 for tv in t_valid) else 0.0 for tk in t]
    frm = [1.8 if frame_at - 0.5e-6 <= tk < frame_at + 0.3e-6 else 0.0 for tk in t]
    outs = [[v if frame_at - 0.1e-6 <= tk < frame_at + 0.2e-6 else v + 0.3 for tk in t] for v in values]
    return t, outs, valid, frm


class Readout(unittest.TestCase):
    def test_sample_picks_valid_inside_frame(self):
        t, outs, valid, frm = frame_record([0.8, 1.0, 1.2, 1.4])
        path = write_table(["time", "o0", "o1", "o2", "o3", "valid", "frame"], [t, *outs, valid, frm])
        try:
            t0, v = sample(read(path), ["o0", "o1", "o2", "o3"], "valid", "frame")
        finally:
            os.remove(path)
        self.assertAlmostEqual(t0, 2.0e-6, delta=1e-8)
        self.assertEqual([round(x, 6) for x in v], [0.8, 1.0, 1.2, 1.4])

    def test_frame_gain(self):
        # 200 MOhm high range: 0, 1, 2, 3 nA -> 0.2 V a nA; a 10% steeper line reads +10%
        for scale, expect in ((1.0, 0.0), (1.1, 10.0), (0.9, -10.0)):
            vals = [0.8 + scale * 0.2 * k for k in range(4)]
            t, outs, valid, frm = frame_record(vals)
            path = write_table(["time", "o0", "o1", "o2", "o3", "valid", "frame"], [t, *outs, valid, frm])
            try:
                rc, figs, err = run_main(frame.main, [path, "--outs", "o0,o1,o2,o3", "--valid", "valid",
                                                      "--frame", "frame", "--fracs", "0,0.333333333333,0.666666666667,1"],
                                         env={"SIGNOFF_RANGE": "0"})
            finally:
                os.remove(path)
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(figs["gain_err_pct"], expect, delta=1e-3)
            self.assertAlmostEqual(figs["offset_v"], 0.8, delta=1e-6)

    def test_frame_output_hold(self):
        # OUT3 moves by 2 mV between the read (VALID rise) and VALID's fall: out_hold_mv = 2
        t, outs, valid, frm = frame_record([0.8, 1.0, 1.2, 1.4])
        outs[3] = [v + (0.002 if 2.05e-6 <= tk < 2.2e-6 else 0) for tk, v in zip(t, outs[3])]
        path = write_table(["time", "o0", "o1", "o2", "o3", "valid", "frame"], [t, *outs, valid, frm])
        try:
            rc, figs, err = run_main(frame.main, [path, "--outs", "o0,o1,o2,o3", "--valid", "valid",
                                                  "--frame", "frame", "--fracs", "0,0.33,0.67,1", "--range", "0"])
        finally:
            os.remove(path)
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figs["out_hold_mv"], 2.0, delta=1e-3)

    def test_frame_low_range_nominal(self):
        # low range: 18.18 MOhm; the same voltages over 11 times the current
        vals = [0.8 + 0.2 * k for k in range(4)]
        t, outs, valid, frm = frame_record(vals)
        path = write_table(["time", "o0", "o1", "o2", "o3", "valid", "frame"], [t, *outs, valid, frm])
        try:
            rc, figs, _ = run_main(frame.main, [path, "--outs", "o0,o1,o2,o3", "--valid", "valid",
                                                "--frame", "frame", "--fracs", "0,0.333333333333,0.666666666667,1",
                                                "--range", "1"])
        finally:
            os.remove(path)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(figs["gain_err_pct"], 0.0, delta=1e-3)

    def test_frame_without_range_fails(self):
        t, outs, valid, frm = frame_record([0.8, 1.0, 1.2, 1.4])
        path = write_table(["time", "o0", "o1", "o2", "o3", "valid", "frame"], [t, *outs, valid, frm])
        try:
            rc, figs, err = run_main(frame.main, [path, "--outs", "o0,o1,o2,o3", "--valid", "valid",
                                                  "--frame", "frame", "--fracs", "0,0.33,0.67,1"])
        finally:
            os.remove(path)
        self.assertNotEqual(rc, 0)
        self.assertNotIn("gain_err_pct", figs)

    def test_frame_range_from_the_record(self):
        # low-range voltages over 11 times the current: nominal only if the record's range (1)
        # is used; a range that disagrees with it fails
        vals = [0.8 + 0.2 * k for k in range(4)]
        t, outs, valid, frm = frame_record(vals)
        rp = [1.0] * len(t)
        path = write_table(["time", "o0", "o1", "o2", "o3", "valid", "frame", "range_pin"],
                           [t, *outs, valid, frm, rp])
        argv = [path, "--outs", "o0,o1,o2,o3", "--valid", "valid", "--frame", "frame",
                "--fracs", "0,0.333333333333,0.666666666667,1"]
        try:
            rc, figs, err = run_main(frame.main, argv)
            rc_bad, figs_bad, err_bad = run_main(frame.main, argv, env={"SIGNOFF_RANGE": "0"})
        finally:
            os.remove(path)
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figs["gain_err_pct"], 0.0, delta=1e-3)
        self.assertNotEqual(rc_bad, 0)
        self.assertIn("differs", err_bad)

    def test_strobe_never_high_fails(self):
        t, outs, valid, frm = frame_record([0.8, 1.0, 1.2, 1.4], t_valid=())
        path = write_table(["time", "o0", "o1", "o2", "o3", "valid", "frame"], [t, *outs, valid, frm])
        try:
            with self.assertRaises(MeasureError):
                sample(read(path), ["o0"], "valid", "frame")
        finally:
            os.remove(path)


class Inl(unittest.TestCase):
    def test_worst_channel_in_both_orders(self):
        fracs = [0, 0.25, 0.5, 0.75, 1.0]
        # channel bumps (in volts) at the middle point; gain 0.6 V over full scale
        for bumps in ((0.0012, -0.0048, 0.0, 0.0024), (0.0024, 0.0, -0.0048, 0.0012)):
            paths = []
            for i, fr in enumerate(fracs):
                vals = [0.8 + 0.6 * fr + (b if i == 2 else 0) for b in bumps]
                t, outs, valid, _ = frame_record(vals, t_valid=(2.0e-6,))
                paths.append(write_table(["time", "o0", "o1", "o2", "o3", "valid"], [t, *outs, valid]))
            try:
                rc, figs, err = run_main(inl.main, [*paths, "--fracs", "0,0.25,0.5,0.75,1", "--outs",
                                                    "o0,o1,o2,o3", "--strobe", "valid", "--range", "0"])
            finally:
                for p in paths:
                    os.remove(p)
            self.assertEqual(rc, 0, err)
            # 0.8 x 4.8 mV over a 0.6 V span = 0.64 %
            self.assertAlmostEqual(figs["inl_pct"], 0.64, delta=1e-6)

    def test_missing_point_fails(self):
        rc, figs, err = run_main(inl.main, [os.path.join(CASES, "absent.txt"), "--fracs", "0",
                                            "--outs", "o0", "--strobe", "valid", "--range", "0"])
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})


if __name__ == "__main__":
    unittest.main()
