"""Channel model bench: parameters from block runs, then the model against the transistors."""
import argparse
import math
import os
import shutil
import subprocess
import sys

from . import FULL_SCALE_A, MeasureError
from .readout import sample
from .settle import settle_time
from .wrdata import read, value_at

TCLK = 39.0625e-9
TREL = 0.5e-6
INTEGRATION_CLOCKS = 512
RANGE_NAMES = ("high", "low")

# readout run's INT swings, reset level minus signal level
# HIGH_SWING and LOW_SWING drive the CDS output into its limits.
LINEAR_SWINGS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7)
HIGH_SWING = 1.2
LOW_SWING = -0.5
FULL_SWING = 0.6
READOUT_START = 1.0e-6


# G-E charge lag

def lag_charge(i1, i2, k, ta, tb):
    """Charge through M9 between ta and tb after the input steps from i1 to i2 at t = 0, with
    k = Cc n Vt: M9's current follows the logistic i2 / (1 + (i2/i1 - 1) exp(-i2 t / k))."""
    if i1 <= 0 or i2 <= 0 or k <= 0 or tb < ta:
        raise MeasureError(f"lag needs positive currents and k, got {i1:g} {i2:g} {k:g}")
    a = i2 / i1 - 1.0
    b = i2 / k

    def tail(t):
        return math.log1p(a * math.exp(-b * t))

    return i2 * (tb - ta) + k * (tail(tb) - tail(ta))


def fit_lag(i1, i2, ta, tb, charge):
    """k = Cc n Vt that makes lag_charge equal the measured charge (bisection in log k)."""
    lo, hi = 1e-20, 1e-9
    q_lo, q_hi = lag_charge(i1, i2, lo, ta, tb), lag_charge(i1, i2, hi, ta, tb)
    if not min(q_lo, q_hi) < charge < max(q_lo, q_hi):
        raise MeasureError(f"charge {charge:g} C lies outside what a lag can give "
                           f"({min(q_lo, q_hi):g} to {max(q_lo, q_hi):g} C)")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        q = lag_charge(i1, i2, mid, ta, tb)
        if (q > charge) == (q_lo > charge):
            lo, q_lo = mid, q
        else:
            hi = mid
        if hi / lo < 1 + 1e-9:
            break
    return math.sqrt(lo * hi)


# integrator and loop

def integrator(tab, rng):
    """Parameters of one range from the group run (benches/model/integ.sp): channel 0 at full
    scale, 1 at zero, 2 stepped from 25% to 50% of full scale at the reset's end, 3 at twice
    full scale."""
    fs = FULL_SCALE_A[rng]
    t = tab.time
    t1 = TREL + 4 * TCLK
    t_end = TREL + INTEGRATION_CLOCKS * TCLK
    t_read = t_end + 17 * TCLK
    span = t_end - t1

    def v(name, k, at):
        return value_at(t, tab[f"v(xgrp.xch{k}_{name})"], at)

    g_fs, g_dark, g_quarter = v("g", 0, 0.0), v("g", 1, 0.0), v("g", 2, 0.0)
    n_vt = (g_fs - g_quarter) / math.log(4.0)
    if not 0.01 < n_vt < 0.2:
        raise MeasureError(f"G moves {1e3 * (g_fs - g_quarter):.1f} mV from 25% to 100% of full scale: no slope n Vt")
    if g_dark >= g_quarter:
        raise MeasureError("G at zero input is not below G at 25% of full scale")
    i_dark_m9 = fs * math.exp((g_dark - g_fs) / n_vt)

    drop_full = v("int", 0, t1) - v("int", 0, t_end)
    drop_dark = v("int", 1, t1) - v("int", 1, t_end)
    if drop_full < 0.1:
        raise MeasureError(f"INT falls only {drop_full:.3f} V at full scale")
    c_int = (fs - i_dark_m9) * span / (drop_full - drop_dark)
    i_leak = c_int * drop_dark / span - i_dark_m9

    charge_step = c_int * (v("int", 2, t1) - v("int", 2, t_end)) - i_leak * span
    k = fit_lag(0.25 * fs, 0.5 * fs, t1 - TREL, t_end - TREL, charge_step)

    # the floor: INT at twice full scale, once its fall has slowed to a fifth
    int_min = v("int", 3, t_end)
    slope_start = 2 * fs / c_int
    slope_end = (v("int", 3, t_end - 2e-6) - int_min) / 2e-6
    if slope_end > 0.2 * slope_start:
        raise MeasureError("INT at twice full scale is still falling at the integration's end: no floor")

    name = RANGE_NAMES[rng]
    return {
        f"c_int_{name}": c_int,
        f"i_leak_{name}": i_leak,
        f"int_reset_{name}": v("int", 0, t_read),
        f"int_step_{name}": v("int", 1, t1) - v("int", 1, TREL),
        f"cc_{name}": k / n_vt,
        f"n_vt_{name}": n_vt,
        f"i_fs_{name}": fs,
        f"g_fs_{name}": g_fs,
        f"g_dark_{name}": g_dark,
        f"int_min_{name}": int_min,
    }


# follower and CDS

def readout_slots(v_reset):
    """Each slot's (signal level, read level) of INT: a positive swing falls from the reset
    level, a negative one rises above the signal level at the reset."""
    slots = []
    for dv in LINEAR_SWINGS + (HIGH_SWING, LOW_SWING):
        slots.append((v_reset - dv, v_reset) if dv >= 0 else (v_reset, v_reset + dv))
    return slots


def readout_stimulus(v_reset, vdd, c_int, edge=1e-9):
    """PWL strings for the readout deck: row 0 and the driven load row take turns, 20 clocks
    a slot; CLAMP is on for the first 8 clocks of every slot; INT is driven from clock 9 of
    row 0's slot to clock 15 of the load row's, and floats in between."""
    slots = readout_slots(v_reset)
    slot = 20 * TCLK
    int_pts, sel, selx, clamp = [(0.0, slots[0][0])], [(0.0, 0.0)], [(0.0, vdd)], [(0.0, vdd)]
    rstb = [(0.0, 0.0)]
    for j, (v_sig, v_read) in enumerate(slots):
        t0 = READOUT_START + 2 * j * slot
        int_pts += [(t0 - slot + 5 * TCLK, int_pts[-1][1]), (t0 - slot + 5 * TCLK + edge, v_sig),
                    (t0 + 9 * TCLK, v_sig), (t0 + 9 * TCLK + edge, v_read)]
        rstb += [(t0 - 5 * TCLK, 0.0), (t0 - 5 * TCLK + edge, vdd), (t0 + 9 * TCLK, vdd),
                 (t0 + 9 * TCLK + edge, 0.0)]
        sel += [(t0, 0.0), (t0 + edge, vdd), (t0 + 19 * TCLK, vdd), (t0 + 19 * TCLK + edge, 0.0)]
        selx += [(t0 - TCLK, vdd), (t0 - TCLK + edge, 0.0), (t0 + slot, 0.0), (t0 + slot + edge, vdd)]
        for start in (t0 - slot, t0):
            clamp += [(start, 0.0), (start + edge, vdd), (start + 8 * TCLK, vdd), (start + 8 * TCLK + edge, 0.0)]
    stop = READOUT_START + 2 * len(slots) * slot

    def pwl(points):
        times = [p[0] for p in points]
        if any(b <= a for a, b in zip(times, times[1:])):
            raise MeasureError("a stimulus's times do not rise")
        return " ".join(f"{tp:.9e} {vp:.6f}" for tp, vp in points)

    return {"INT_PWL": pwl(int_pts), "SEL_PWL": pwl(sel), "SELX_PWL": pwl(selx),
            "CLAMP_PWL": pwl(clamp), "RSTB_PWL": pwl(rstb), "C_INT": f"{c_int:.6e}",
            "TSTOP": f"{stop:.9e}"}


def quadratic(x, y):
    """Least-squares y = c0 + c1 x + c2 x^2."""
    n = len(x)
    if n != len(y) or n < 3:
        raise MeasureError(f"a quadratic needs three or more pairs, got {len(x)} x and {len(y)} y")
    s = [sum(a ** p for a in x) for p in range(5)]
    r = [sum(b * a ** p for a, b in zip(x, y)) for p in range(3)]
    m = [[s[i + j] for j in range(3)] + [r[i]] for i in range(3)]
    for i in range(3):
        piv = max(range(i, 3), key=lambda q: abs(m[q][i]))
        if abs(m[piv][i]) < 1e-30:
            raise MeasureError("the swings do not fix a quadratic")
        m[i], m[piv] = m[piv], m[i]
        for q in range(3):
            if q != i:
                f = m[q][i] / m[i][i]
                m[q] = [a - f * b for a, b in zip(m[q], m[i])]
    return [m[i][3] / m[i][i] for i in range(3)]


def readout(tab, v_reset, rng):
    """Gain, offset, hold error, settling and swing limits of follower and CDS in one range.
    Each slot's swing is INT at the read less INT just before SEL rises, so that the
    follower's turn-on kick is part of the offset."""
    t, out, v_int = tab.time, tab["v(out)"], tab["v(int)"]
    slot = 20 * TCLK
    slots = readout_slots(v_reset)
    swings, reads, holds, steps = [], [], [], []
    for j, _ in enumerate(slots):
        t0 = READOUT_START + 2 * j * slot
        swings.append(value_at(t, v_int, t0 + 17 * TCLK) - value_at(t, v_int, t0 - 0.25 * TCLK))
        reads.append(value_at(t, out, t0 + 17 * TCLK))
        holds.append(value_at(t, out, t0 + 19 * TCLK - 2e-9))
        steps.append(t0 + 9 * TCLK)
    full = LINEAR_SWINGS.index(FULL_SWING)
    hold_rate = (holds[full] - reads[full]) / (2 * TCLK - 2e-9)
    n = len(LINEAR_SWINGS)
    fit_y = [r - hold_rate * 8 * TCLK for r in reads[:n]]
    out_zero, gain1, gain2 = quadratic(swings[:n], fit_y)
    if not 0.5 < gain1 < 2.0:
        raise MeasureError(f"follower and CDS gain {gain1:.3f}: not a working read-out")

    settle = settle_time(t, out, steps[full], steps[full] + 10 * TCLK - 2e-9, 1e-3)
    rise = reads[full] - value_at(t, out, steps[full])
    if settle <= 0 or rise < 0.1:
        raise MeasureError("the full-scale read shows no step to settle")
    tau_cds = settle / math.log(rise / 1e-3)

    def predicted(dv):
        return out_zero + gain1 * dv + gain2 * dv * dv

    out_max, out_min = reads[n], reads[n + 1]
    if out_max > predicted(swings[n]) - 0.01 or out_min < predicted(swings[n + 1]) + 0.01:
        raise MeasureError("the CDS output reached no limit at the end swings")
    name = RANGE_NAMES[rng]
    return {f"out_zero_{name}": out_zero, f"gain1_{name}": gain1, f"gain2_{name}": gain2,
            f"hold_rate_{name}": hold_rate, f"tau_cds_{name}": tau_cds,
            f"out_max_{name}": out_max, f"out_min_{name}": out_min}


# runs

def write_deck(template, path, subs):
    with open(template) as f:
        text = f.read()
    for key in sorted(subs, key=len, reverse=True):
        text = text.replace("$" + key, subs[key])
    if "$" in text.replace("$$", ""):
        left = sorted({w.split()[0] for w in text.split("$")[1:]})
        raise MeasureError(f"{template}: unresolved {', '.join(left)}")
    with open(path, "w") as f:
        f.write(text)


def ngspice(folder, deck, outputs):
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=subprocess.STDOUT)
    if rc != 0:
        raise MeasureError(f"ngspice {deck} exited {rc} (log {log})")
    for name in outputs:
        if not os.path.isfile(os.path.join(folder, name)):
            raise MeasureError(f"ngspice {deck} wrote no {name} (log {log})")


def icarus(folder, root, params, rng, points=2, read_frame=1):
    """The model on the linearity run's stimulus (benches/model/tb_sweep.sv): each point's
    current from zero to full scale and its output, read in the frame asked for."""
    vvp = os.path.abspath(os.path.join(folder, f"tb_sweep_{rng}_{points}_{read_frame}.vvp"))
    cmd = ["iverilog", "-g2012", "-Wall", f"-Ptb_sweep.PARAMETER_FILE=\"{params}\"", f"-Ptb_sweep.RANGE={rng}",
           f"-Ptb_sweep.POINTS={points}", f"-Ptb_sweep.READ_FRAME={read_frame}", "-o", vvp,
           os.path.join(root, "rtl/mx_channel_model.sv"), os.path.join(root, "benches/model/tb_sweep.sv")]
    built = subprocess.run(cmd, capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0 or "FATAL" in ran.stdout:
        raise MeasureError(f"the model's run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    rows = []
    for line in ran.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2:
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                pass
    if len(rows) != points or any(math.isnan(v) or math.isinf(v) for _, v in rows):
        raise MeasureError(f"the model's run gave {len(rows)} finite points of {points}")
    return rows


def write_params(path, params, corner):
    with open(path, "w") as f:
        f.write(f"# mx_channel_model parameters at {corner}, written by python3 -m mourix.model from\n"
                "# block runs on the transistors (benches/model/integ.sp, readout.sp)\n")
        for key in sorted(params):
            f.write(f"{key} {params[key]:.9g}\n")


def gain_err_pct(model_gain, chain_gain):
    """The model's gain against the transistors', in %."""
    if chain_gain == 0:
        raise MeasureError("the transistors' gain is zero")
    return 100.0 * (model_gain / chain_gain - 1.0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", dest="rng", default=os.environ.get("SIGNOFF_RANGE"))
    a = ap.parse_args(argv)
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                          "SIGNOFF_CORNER", "PDK_ROOT") if k in os.environ}
        missing = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"} - set(env)
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(sorted(missing))} unset")
        if a.rng not in ("0", "1"):
            raise MeasureError(f"range must be 0 or 1, got {a.rng!r}")
        rng = int(a.rng)
        root = os.getcwd()
        folder = env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
        shutil.copy(os.path.join(env.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/spinit"),
                    os.path.join(folder, ".spiceinit"))
        subs = {"SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
                "PDK_ROOT": env.get("PDK_ROOT", "/opt/pdk"), "ROOT": root}

        params = {}
        for r in (0, 1):
            header = os.path.join(folder, f"header_range{r}.spice")
            with open(env["SIGNOFF_HEADER"]) as f:
                lines = [ln for ln in f.read().splitlines() if not ln.startswith(".param range=")]
            with open(header, "w") as f:
                f.write("\n".join(lines + [f".param range={r}"]) + "\n")
            deck = f"integ_range{r}.sp"
            write_deck(os.path.join(root, "benches/model/integ.sp"), os.path.join(folder, deck),
                       dict(subs, SIGNOFF_HEADER=header))
            ngspice(folder, deck, ["integ.txt"])
            os.replace(os.path.join(folder, "integ.txt"), os.path.join(folder, f"integ_range{r}.txt"))
            params.update(integrator(read(os.path.join(folder, f"integ_range{r}.txt")), r))

        for r in (0, 1):
            v_reset = params[f"int_reset_{RANGE_NAMES[r]}"]
            deck = f"readout_range{r}.sp"
            write_deck(os.path.join(root, "benches/model/readout.sp"), os.path.join(folder, deck),
                       dict(subs, **readout_stimulus(v_reset, vdd, params[f"c_int_{RANGE_NAMES[r]}"])))
            ngspice(folder, deck, ["readout.txt"])
            os.replace(os.path.join(folder, "readout.txt"), os.path.join(folder, f"readout_range{r}.txt"))
            params.update(readout(read(os.path.join(folder, f"readout_range{r}.txt")), v_reset, r))
        params_path = os.path.join(folder, "mx_channel.params")
        write_params(params_path, params, env["SIGNOFF_CORNER"])

        write_deck(os.path.join(root, "benches/model/chain.sp"), os.path.join(folder, "chain.sp"), subs)
        ngspice(folder, "chain.sp", ["chain_zero.txt", "chain_full.txt"])
        outs = [f"v(out{k})" for k in range(4)]
        zero = sample(read(os.path.join(folder, "chain_zero.txt")), outs, "v(strobe)")[1]
        full = sample(read(os.path.join(folder, "chain_full.txt")), outs, "v(strobe)")[1]
        (_, model_zero), (_, model_full) = icarus(folder, root, params_path, rng)
    except (MeasureError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1

    fs = FULL_SCALE_A[rng]
    name = RANGE_NAMES[rng]
    chain_gains = [(f - z) / fs for f, z in zip(full, zero)]
    model_gain = (model_full - model_zero) / fs
    print(f"c_int_ff = {params[f'c_int_{name}'] * 1e15:.2f}")
    print(f"cc_pf = {params[f'cc_{name}'] * 1e12:.4f}")
    print(f"n_vt_mv = {params[f'n_vt_{name}'] * 1e3:.2f}")
    print(f"lag_tau_fs_us = {params[f'cc_{name}'] * params[f'n_vt_{name}'] / fs * 1e6:.3f}")
    print(f"int_step_mv = {params[f'int_step_{name}'] * 1e3:.2f}")
    print(f"readout_gain = {params[f'gain1_{name}']:.5f}")
    print(f"out_zero_v = {params[f'out_zero_{name}']:.5f}")
    print(f"tau_cds_ns = {params[f'tau_cds_{name}'] * 1e9:.2f}")
    print(f"hold_mv_per_us = {params[f'hold_rate_{name}'] * 1e-3:.4f}")
    print(f"chain_zero_v = {zero[0]:.5f}")
    print(f"model_zero_v = {model_zero:.5f}")
    print(f"chain_gain_mohm = {chain_gains[0] * 1e-6:.3f}")
    print(f"model_gain_mohm = {model_gain * 1e-6:.3f}")
    spread = 100.0 * (max(chain_gains) - min(chain_gains)) / chain_gains[0]
    print(f"chain_channel_spread_pct = {spread:.3f}")
    print(f"gain_err_pct = {gain_err_pct(model_gain, chain_gains[0]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
