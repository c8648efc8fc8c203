"""Tests of the channel model's parameter fits."""
import io
import math
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout

from mourix import MeasureError, curves, model, sides, sweep
from mourix.wrdata import read

from tests.test_measure import run_main, write_table


def euler_lag_charge(i1, i2, k, ta, tb, steps=200000):
    """The lag's equation k di/dt = i (i2 - i) by small steps, for the closed form's test."""
    dt = tb / steps
    i, q = i1, 0.0
    for n in range(steps):
        if n * dt >= ta:
            q += i * dt
        i += i * (i2 - i) / k * dt
    return q


def integ_table(c_int, k, n_vt, fs, leak=0.0, step=0.021):
    """A synthetic group run as benches/model/integ.sp records it."""
    t_end = model.TREL + model.INTEGRATION_CLOCKS * model.TCLK
    times = [n * 10e-9 for n in range(int((t_end + 20 * model.TCLK) / 10e-9))]
    g_fs = 1.35
    g = {0: g_fs, 1: g_fs - 0.25, 2: g_fs + n_vt * math.log(0.25), 3: g_fs + n_vt * math.log(2)}
    i_dark = fs * math.exp(-0.25 / n_vt)

    def ramp(current_charge, t, floor=0.0):
        if t <= model.TREL or t > t_end + model.TCLK:
            return 1.8
        return max(floor, 1.8 + step - current_charge(t - model.TREL) / c_int)

    def lagged(t):
        return model.lag_charge(0.25 * fs, 0.5 * fs, k, 0.0, t) + leak * t if t > 0 else 0.0

    cols = {
        0: [ramp(lambda s: (fs + leak) * s, t) for t in times],
        1: [ramp(lambda s: (i_dark + leak) * s, t) for t in times],
        2: [ramp(lagged, t) for t in times],
        3: [ramp(lambda s: (2 * fs + leak) * s, t, floor=0.9) for t in times],
    }
    names = ["time", "v(rstb)"] + [f"v(xgrp.xch{c}_int)" for c in range(4)] + [f"v(xgrp.xch{c}_g)" for c in range(4)]
    columns = [times, [0.0] * len(times)] + [cols[c] for c in range(4)] + [[g[c]] * len(times) for c in range(4)]
    return write_table(names, columns)


def readout_table(out_zero, gain1, gain2, tau, out_max, out_min, v_reset=1.8, kick=0.02):
    """A synthetic readout run: INT floats at its signal level and drops by a kick when SEL
    rises; each slot's OUT settles after the reset step with one pole."""
    slots = model.readout_slots(v_reset)
    slot = 20 * model.TCLK
    stop = model.READOUT_START + 2 * len(slots) * slot
    times = [n * 1e-9 for n in range(int(stop / 1e-9))]
    out, v_int = [], []
    for t in times:
        j = int((t - model.READOUT_START + slot) // (2 * slot))
        if t < model.READOUT_START - slot or j >= len(slots):
            out.append(out_zero)
            v_int.append(v_reset)
            continue
        t0 = model.READOUT_START + 2 * j * slot
        t_step = t0 + 9 * model.TCLK
        v_sig, v_read = slots[j]
        v_int.append(v_sig if t < t0 else v_sig - kick if t < t_step else v_read)
        dv = v_read - v_sig
        final = min(out_max, max(out_min, out_zero + gain1 * dv + gain2 * dv * dv))
        out.append(out_zero if t < t_step else final + (out_zero - final) * math.exp(-(t - t_step) / tau))
    return write_table(["time", "v(out)", "v(int)"], [times, out, v_int])


class Lag(unittest.TestCase):
    def test_closed_form_against_small_steps(self):
        for i1, i2 in ((0.75e-9, 1.5e-9), (1.5e-9, 0.75e-9)):
            q = model.lag_charge(i1, i2, 18e-15, 0.16e-6, 20e-6)
            self.assertAlmostEqual(q / euler_lag_charge(i1, i2, 18e-15, 0.16e-6, 20e-6), 1.0, places=3)

    def test_no_lag_passes_all_charge(self):
        self.assertAlmostEqual(model.lag_charge(1e-9, 2e-9, 1e-22, 0.0, 20e-6) / 40e-15, 1.0, places=6)

    def test_fit_recovers_k(self):
        for k in (5e-15, 18e-15, 60e-15):
            q = model.lag_charge(0.75e-9, 1.5e-9, k, 0.16e-6, 20e-6)
            self.assertAlmostEqual(model.fit_lag(0.75e-9, 1.5e-9, 0.16e-6, 20e-6, q) / k, 1.0, places=5)

    def test_more_charge_than_the_input_fails(self):
        with self.assertRaises(MeasureError):
            model.fit_lag(0.75e-9, 1.5e-9, 0.0, 20e-6, 1.5e-9 * 20e-6 * 1.01)

    def test_bad_currents_fail(self):
        with self.assertRaises(MeasureError):
            model.lag_charge(0.0, 1e-9, 1e-15, 0.0, 1e-6)


class Integrator(unittest.TestCase):
    def test_known_capacitance_lag_and_leak(self):
        path = integ_table(c_int=101e-15, k=18e-15, n_vt=0.034, fs=3e-9, leak=2e-12)
        try:
            p = model.integrator(read(path), 0)
        finally:
            os.remove(path)
        self.assertAlmostEqual(p["c_int_high"] / 101e-15, 1.0, places=3)
        self.assertAlmostEqual(p["n_vt_high"], 0.034, places=6)
        self.assertAlmostEqual(p["cc_high"] * p["n_vt_high"] / 18e-15, 1.0, places=2)
        self.assertAlmostEqual(p["i_leak_high"] / 2e-12, 1.0, places=1)
        self.assertAlmostEqual(p["int_step_high"], 0.021, places=4)
        self.assertAlmostEqual(p["int_min_high"], 0.9, places=6)

    def test_low_range_names_and_full_scale(self):
        path = integ_table(c_int=1100e-15, k=50e-15, n_vt=0.04, fs=33e-9)
        try:
            p = model.integrator(read(path), 1)
        finally:
            os.remove(path)
        self.assertAlmostEqual(p["c_int_low"] / 1100e-15, 1.0, places=3)
        self.assertEqual(p["i_fs_low"], 33e-9)

    def test_flat_integrator_fails(self):
        path = integ_table(c_int=1e-9, k=18e-15, n_vt=0.034, fs=3e-9)
        try:
            with self.assertRaises(MeasureError):
                model.integrator(read(path), 0)
        finally:
            os.remove(path)

    def test_missing_channel_fails(self):
        path = write_table(["time", "v(xgrp.xch0_int)"], [[0, 1e-6, 2e-6], [1.8, 1.7, 1.6]])
        try:
            with self.assertRaises(MeasureError):
                model.integrator(read(path), 0)
        finally:
            os.remove(path)


class Readout(unittest.TestCase):
    def test_quadratic_known_answer(self):
        x = [0, 0.1, 0.2, 0.4, 0.7]
        c = model.quadratic(x, [0.8 + 1.02 * a - 0.03 * a * a for a in x])
        for got, want in zip(c, (0.8, 1.02, -0.03)):
            self.assertAlmostEqual(got, want, places=9)

    def test_quadratic_needs_three_points(self):
        with self.assertRaises(MeasureError):
            model.quadratic([0, 1], [0, 1])

    def test_known_gain_settling_and_limits(self):
        path = readout_table(0.81, 1.03, -0.02, 25e-9, out_max=1.62, out_min=0.55)
        try:
            p = model.readout(read(path), 1.8, 0)
        finally:
            os.remove(path)
        self.assertAlmostEqual(p["out_zero_high"], 0.81, places=4)
        self.assertAlmostEqual(p["gain1_high"], 1.03, places=3)
        self.assertAlmostEqual(p["gain2_high"], -0.02, places=3)
        self.assertAlmostEqual(p["tau_cds_high"] / 25e-9, 1.0, places=1)
        self.assertAlmostEqual(p["out_max_high"], 1.62, places=4)
        self.assertAlmostEqual(p["out_min_high"], 0.55, places=4)

    def test_no_limit_reached_fails(self):
        path = readout_table(0.81, 1.0, 0.0, 25e-9, out_max=5.0, out_min=-5.0)
        try:
            with self.assertRaises(MeasureError):
                model.readout(read(path), 1.8, 1)
        finally:
            os.remove(path)

    def test_stimulus_has_every_slot(self):
        s = model.readout_stimulus(1.8, 1.8, 100e-15)
        slots = len(model.readout_slots(1.8))
        self.assertEqual(s["SEL_PWL"].count(" 1.800000"), 2 * slots)
        self.assertEqual(s["RSTB_PWL"].count(" 1.800000"), 2 * slots)
        self.assertEqual(s["C_INT"], "1.000000e-13")
        self.assertAlmostEqual(float(s["TSTOP"]), model.READOUT_START + 40 * slots * model.TCLK, places=12)


class Compare(unittest.TestCase):
    def test_gain_error_in_both_orders(self):
        self.assertAlmostEqual(model.gain_err_pct(1.02, 1.0), 2.0, places=9)
        self.assertAlmostEqual(model.gain_err_pct(1.0, 1.02), -1.960784, places=5)

    def test_zero_chain_gain_fails(self):
        with self.assertRaises(MeasureError):
            model.gain_err_pct(1.0, 0.0)

    def test_deck_with_unresolved_token_fails(self):
        fd, template = tempfile.mkstemp(suffix=".sp")
        with os.fdopen(fd, "w") as f:
            f.write("title\n.include $SIGNOFF_HEADER\n.include $UNKNOWN\n")
        try:
            with self.assertRaises(MeasureError):
                model.write_deck(template, template + ".out", {"SIGNOFF_HEADER": "h.spice"})
        finally:
            os.remove(template)

    def test_main_outside_signoff_fails(self):
        rc, figs, err = run_main(model.main, ["--range", "0"],
                                 env={"SIGNOFF_DIR": "", "SIGNOFF_HEADER": ""})
        self.assertEqual(rc, 1)
        self.assertEqual(figs, {})


class Sweep(unittest.TestCase):
    def rows(self, bump_at, bump):
        return [(k * 3e-11, 0.8 + 2e8 * k * 3e-11 + (bump if k == bump_at else 0.0)) for k in range(101)]

    def test_five_point_sees_a_bump_on_its_points(self):
        self.assertAlmostEqual(sweep.five_point_inl(self.rows(50, 0.006), 3e-9), 0.8 * 100 * 0.006 / 0.6, places=6)

    def test_five_point_misses_a_bump_between_its_points(self):
        rows = self.rows(40, 0.006)
        self.assertAlmostEqual(sweep.five_point_inl(rows, 3e-9), 0.0, places=9)
        self.assertGreater(sweep.all_point_inl(rows, 3e-9), 0.9)

    def test_missing_point_fails(self):
        rows = [r for k, r in enumerate(self.rows(0, 0.0)) if k != 75]
        with self.assertRaises(MeasureError):
            sweep.five_point_inl(rows, 3e-9)


class Curves(unittest.TestCase):
    def test_residual_of_a_bump(self):
        points = [(k * 1e-9, 0.8 + 0.2 * k + (0.003 if k == 1 else 0.0)) for k in range(4)]
        got = curves.residual_pct(points, 3e-9)
        # a bump d on the second of four points: residual 0.7 d, slope lowered by 0.1 d per nA
        slope = 0.2e9 - 0.1e9 * 0.003
        self.assertAlmostEqual(got[1], 100 * 0.7 * 0.003 / (slope * 3e-9), places=9)
        self.assertAlmostEqual(sum(got), 0.0, places=9)

    def test_sweep_file_needs_both_ranges(self):
        fd, path = tempfile.mkstemp(prefix="sweep_tt", suffix=".csv")
        with os.fdopen(fd, "w") as f:
            f.write("range,current_a,out_v\n0,0,0.8\n0,3e-9,1.4\n")
        self.addCleanup(os.remove, path)
        with self.assertRaises(MeasureError):
            curves.sweeps([path])


class Sides(unittest.TestCase):
    def record(self, text):
        fd, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_difference_in_both_orders(self):
        a = self.record("# note\nout0_f1 = 0.80\nout1_f1 = 1.00\n")
        b = self.record("out0_f1 = 0.81\nout1_f1 = 0.95\nextra = 1\n")
        for first, second, line in ((a, b, "out1_f1 1.000000 0.950000 -0.050000"),
                                    (b, a, "out1_f1 0.950000 1.000000 +0.050000")):
            out = io.StringIO()
            with redirect_stdout(out):
                rc = sides.main([first, second])
            self.assertEqual(rc, 0)
            self.assertIn(line, out.getvalue().splitlines())
            self.assertIn("note: extra is in one record only", out.getvalue())

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(MeasureError):
            sides.figures(self.record("out0_f1 = x\n"))
        with self.assertRaises(MeasureError):
            sides.figures(self.record("no figures here\n"))
        with self.assertRaises(MeasureError):
            sides.figures("/nonexistent/record.txt")

    def run_folder(self, runs):
        top = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, top)
        for (bench, run, log), text in runs.items():
            os.makedirs(os.path.join(top, "spec", bench, run), exist_ok=True)
            with open(os.path.join(top, "spec", bench, run, log), "w") as f:
                f.write(text)
        return top

    def test_run_folders(self):
        top = self.run_folder({("inl", "tt_range_1", "run.log"): "Note: x\nrng_drop_mv = 0.391\n",
                               ("inl", "tt_range_1", "post.log"): "inl_pct = 0.0765\n",
                               ("vcl", "tt", "run.log"): "pm_deg = 82.4\npm_deg = 77.7\n"})
        self.assertEqual(sides.run_figures(top),
                         {"inl.rng_drop_mv@tt_range_1": 0.391, "inl.inl_pct@tt_range_1": 0.0765,
                          "vcl.pm_deg@tt": 82.4, "vcl.pm_deg@tt#2": 77.7})

    def test_run_folders_pair_up_without_dropped_settings(self):
        top = self.run_folder({("inl", "tt_range_0_rtol_1e-05_tmax_2n", "post.log"): "inl_pct = 0.07\n"})
        self.assertEqual(sides.run_figures(top, ["rtol", "tmax"]), {"inl.inl_pct@tt_range_0": 0.07})

    def test_run_folders_garbled_and_empty_fail(self):
        with self.assertRaises(MeasureError):
            sides.run_figures(self.run_folder({("inl", "tt", "post.log"): "inl_pct = x\n"}))
        with self.assertRaises(MeasureError):
            sides.run_figures(self.run_folder({("inl", "tt", "post.log"): "nothing\n"}))
        with self.assertRaises(MeasureError):
            sides.run_figures("/nonexistent/folder")

if __name__ == "__main__":
    unittest.main()
