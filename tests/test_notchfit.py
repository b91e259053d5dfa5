#!/usr/bin/env python3
"""Tests of the notch measurement on records with a known answer."""
import math
import os
import tempfile

import numpy as np

from harness import check, finish, run_script, write_columns  # noqa: E402
import notchfit  # noqa: E402

PERIOD = notchfit.PERIOD
FS = 1 / PERIOD
VDD = 1.2


def ideal_output(x, a, summer=1.0):
    """out[k] = (y[k] + summer * x[k-1]) / 2 with y = A(z^2) x."""
    y = np.zeros_like(x)
    for n in range(len(x)):
        y[n] = (x[n - 2] if n >= 2 else 0) + a * (x[n] - (y[n - 2] if n >= 2 else 0))
    return 0.5 * (y + summer * np.concatenate([[0.0], x[:-1]]))


def write_record(path, a, code=17, release=3, done_after=192, cycles=300, garble=False, ripple=None):
    """A waveform file as the calnotch deck writes it, with OUT valid only during p1."""
    steps = 16
    time = np.arange(cycles * 2 * steps) * PERIOD / (2 * steps)
    tones = [(24, 0.05), (23, 0.05), (25, 0.05), (6, 0.05)]

    def source(t):
        return VDD / 2 + sum(amp * np.sin(2 * np.pi * b * FS / 64 * t) for b, amp in tones)

    x = source(np.arange(cycles) * PERIOD) - VDD / 2
    out = ideal_output(x, a) + VDD / 2
    phase = (time % PERIOD) / PERIOD
    clk = np.where(phase >= 0.5, VDD, 0.0)
    cycle = np.floor(time / PERIOD).astype(int)
    # out[k] is valid in p1 of cycle k+1; p2 holds the reset level
    index = np.clip(cycle - 1, 0, cycles - 1)
    vout = np.where(phase < 0.5, out[index], 0.3)
    rst = np.where(time >= release * PERIOD, VDD, 0.0)
    done = np.where(time >= (release + done_after) * PERIOD, VDD, 0.0)
    columns = {"time": time, "v(clk)": clk, "v(in_src)": source(time), "v(out)": vout, "v(rst_n)": rst,
               "v(cal_done)": done}
    for bit in range(5):
        columns[f"v(trim{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    # reference ripple: (column, cycle, phase of the cycle, step in V) held for half a cycle from that instant
    columns["v(vmid)"] = np.full_like(time, VDD / 2)
    columns["v(vg)"] = np.full_like(time, 0.3)
    for name, at_cycle, at_phase, step in ripple or []:
        begin = (at_cycle + at_phase) * PERIOD
        columns[name] = columns[name] + np.where((time >= begin) & (time < begin + PERIOD / 2), step, 0.0)
    write_columns(path, columns, garble=" ".join(["1.0"] * (len(columns) - 1) + ["nan?"]) if garble else None)


def notch_of(a):
    return math.acos((a - 1) / (2 * a)) / (2 * math.pi) * FS


def run(path):
    return run_script("notchfit.py", path, VDD)


with tempfile.TemporaryDirectory() as folder:
    ideal = math.sqrt(2) - 1
    for error in (+0.01, -0.006):
        a = ideal * (1 + error)
        path = os.path.join(folder, "r.dat")
        write_record(path, a, code=19)
        figures = notchfit.measure(notchfit.read_table(path), VDD)
        expected = 100 * (notch_of(a) / (3 * FS / 8) - 1)
        check(f"notch error for a {100 * error:+.1f}%", abs(figures["notch_error_pct"] - expected) < 0.02,
              f"{figures['notch_error_pct']:.4f} against {expected:.4f}")
        z = lambda f: np.exp(-2j * np.pi * f / FS)
        h = lambda f: 0.5 * ((a + z(f) ** 2) / (1 + a * z(f) ** 2) + z(f))
        depth = 20 * math.log10(abs(h(6 * FS / 64)) / abs(h(24 * FS / 64)))
        check(f"attenuation for a {100 * error:+.1f}%", abs(figures["atten_db"] - depth) < 0.1,
              f"{figures['atten_db']:.2f} against {depth:.2f}")
        check("cal cycles", figures["cal_cycles"] == 192, str(figures["cal_cycles"]))
        check("trim code bit order", figures["trim_code"] == 19, str(figures["trim_code"]))

    write_record(path, ideal, code=6, done_after=150)
    figures = notchfit.measure(notchfit.read_table(path), VDD)
    check("other trim code and cycle count", figures["trim_code"] == 6 and figures["cal_cycles"] == 150)
    check("exact ratio gives a deep notch", figures["atten_db"] > 80 and abs(figures["notch_error_pct"]) < 0.01,
          f"{figures['atten_db']:.1f} dB")

    check("no ripple reads zero", figures["ref_ripple_uv"] < 1, f"{figures['ref_ripple_uv']:.2f} uV")

    # ripple at the end of p1 on VMID and at the end of p2 on VG, larger one first and then the other way round
    for vmid_step, vg_step in ((-80e-6, 30e-6), (30e-6, 80e-6)):
        write_record(path, ideal, ripple=[("v(vmid)", 60, 0.4, vmid_step), ("v(vg)", 90, 0.9, vg_step)])
        figures = notchfit.measure(notchfit.read_table(path), VDD)
        expected = 1e6 * max(abs(vmid_step), abs(vg_step))
        check(f"reference ripple {1e6 * vmid_step:+.0f} and {1e6 * vg_step:+.0f} uV",
              abs(figures["ref_ripple_uv"] - expected) < 1, f"{figures['ref_ripple_uv']:.2f} uV")
    write_record(path, ideal, ripple=[("v(vmid)", 60, 0.4, 0.2)])
    check("reference far off its level fails", run(path).returncode != 0)
    write_record(path, ideal, ripple=[("v(vg)", 230, 0.4, 0.01)])
    figures = notchfit.measure(notchfit.read_table(path), VDD)
    check("ripple after the tone is left out", figures["ref_ripple_uv"] < 1, f"{figures['ref_ripple_uv']:.2f} uV")

    check("missing file fails", run(os.path.join(folder, "none.dat")).returncode != 0)
    write_record(path, ideal, garble=True)
    check("garbled file fails", run(path).returncode != 0)
    write_record(path, ideal, done_after=400)
    check("no CAL_DONE fails", run(path).returncode != 0)
    write_record(path, ideal, done_after=250)
    check("short record fails", run(path).returncode != 0)
    write_record(path, ideal, done_after=228)
    check("record starts at CAL_DONE", run(path).returncode == 0)

finish()
