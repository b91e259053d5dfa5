#!/usr/bin/env python3
"""Tests of the notch measurement on records with a known answer."""
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

from harness import BENCH, check, finish, run_script, write_columns  # noqa: E402
import notchfit  # noqa: E402

PERIOD = notchfit.PERIOD
FS = 1 / PERIOD
VDD = 1.2


def ideal_output(x, a, imbalance=0.0):
    """out[k] = ((1 + d/2) y[k] + (1 - d/2) x[k-1]) / 2 with y = A(z^2) x and summer imbalance d."""
    y = np.zeros_like(x)
    for n in range(len(x)):
        y[n] = (x[n - 2] if n >= 2 else 0) + a * (x[n] - (y[n - 2] if n >= 2 else 0))
    return 0.5 * ((1 + imbalance / 2) * y + (1 - imbalance / 2) * np.concatenate([[0.0], x[:-1]]))


def ideal_response(f, a, imbalance=0.0):
    z = np.exp(-2j * np.pi * f / FS)
    return 0.5 * ((1 + imbalance / 2) * (a + z ** 2) / (1 + a * z ** 2) + (1 - imbalance / 2) * z)


def true_minimum(a, imbalance):
    """Frequency of the smallest |H| near 3fs/8, on a fine grid refined twice."""
    centre, span = 3 * FS / 8, 0.03 * FS
    for _ in range(3):
        grid = np.linspace(centre - span, centre + span, 2001)
        centre = grid[np.argmin(np.abs(ideal_response(grid, a, imbalance)))]
        span /= 100
    return centre


def search_columns(time, release, patterns, drop):
    """DET_CMP, DET_SEL and DET as notch_cal and the detector drive them, a compare every fourth CLK rise.

    Counted compares take their decisions from patterns {window: six values}, else 1 0 1 0 1 0; drop removes
    one (window, compare) pulse.
    """
    rises = (np.arange(int(time[-1] / PERIOD)) + 0.5) * PERIOD
    rises = rises[rises > release * PERIOD]
    compare, det, select = (np.zeros_like(time) for _ in range(3))
    state = 0
    for k in range(3, len(rises), 4):
        window, place = divmod(k - 16, 32)
        counted = 0 <= window < 5 and place >= 11
        index = (place - 11) // 4
        decision = patterns.get(window, [1, 0] * 3)[index] if counted else 0
        during = (time > rises[k - 1]) & (time <= rises[k])
        if not (counted and (window, index) == drop):
            compare[during] = VDD
        det[during] = VDD * decision
        select[during] = VDD * state
        state ^= 1
        select[time > rises[k]] = VDD * state
    return {"v(det_cmp)": compare, "v(det)": det, "v(det_sel)": select}


def write_record(path, a, code=17, release=3, done_after=192, cycles=300, garble=False, ripple=None, imbalance=0.0,
                 patterns=None, drop=None, forced=False):
    """A waveform file as the calnotch deck writes it, with OUT valid only during p1."""
    # A coarse grid with points 0.5 ns either side of every clock edge, so the crossings and the samples taken
    # 1 ns ahead of them interpolate between points of one phase.
    steps = 16
    edges = np.arange(2 * cycles) * PERIOD / 2
    time = np.sort(np.concatenate([(np.arange(cycles * 2 * steps) + 0.25) * PERIOD / (2 * steps),
                                   edges[1:] - 0.5e-9, edges[1:] + 0.5e-9]))
    tones = [(24, 0.05), (23, 0.05), (25, 0.05), (6, 0.05)]

    def source(t):
        return VDD / 2 + sum(amp * np.sin(2 * np.pi * b * FS / 64 * t) for b, amp in tones)

    x = source(np.arange(cycles) * PERIOD) - VDD / 2
    out = ideal_output(x, a, imbalance) + VDD / 2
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
    if not forced:
        columns.update(search_columns(time, release, patterns or {}, drop))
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

    write_record(path, ideal, code=6, done_after=196)
    figures = notchfit.measure(notchfit.read_table(path), VDD)
    check("other trim code and cycle count", figures["trim_code"] == 6 and figures["cal_cycles"] == 196)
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

    # summer imbalance: the notch is the minimum of |H|, which a root of the fitted quadratic misses
    target = 3 * FS / 8
    for imbalance in (+0.007, -0.007):
        for edge in (0.0, +0.005, -0.005):
            w = 2 * math.pi * target * (1 + edge) / FS
            a = 1 / (1 - 2 * math.cos(w))
            write_record(path, a, imbalance=imbalance)
            figures = notchfit.measure(notchfit.read_table(path), VDD)
            expected = 100 * (true_minimum(a, imbalance) / target - 1)
            check(f"imbalance {100 * imbalance:+.1f}%, notch {100 * edge:+.1f}%",
                  abs(figures["notch_error_pct"] - expected) < 0.04,
                  f"{figures['notch_error_pct']:.4f} against {expected:.4f}")
            floor = abs(ideal_response(true_minimum(a, imbalance), a, imbalance))
            wanted = abs(ideal_response(6 * FS / 64, a, imbalance))
            check(f"effective imbalance {100 * imbalance:+.1f}%, notch {100 * edge:+.1f}%",
                  abs(figures["imbalance_pct"] - 200 * floor / wanted) < 0.02, f"{figures['imbalance_pct']:.4f}%")
    a = ideal
    write_record(path, a, imbalance=0.007)
    record_in, record_out, _ = notchfit.take_record(notchfit.read_table(path), VDD)
    h = notchfit.response(record_in, record_out, [23, 24, 25])
    roots = np.roots(notchfit.blocker_fit(h))
    root = 100 * ((24 + roots[np.argmin(np.abs(roots))].real) / 64 * FS / target - 1)
    expected = 100 * (true_minimum(a, 0.007) / target - 1)
    check("a root of the quadratic misses the minimum at +0.7%", abs(root - expected) > 0.04,
          f"root {root:.4f} against {expected:.4f}")

    # decisions of the search, split by DET_SEL
    write_record(path, ideal)
    figures = notchfit.measure(notchfit.read_table(path), VDD)
    check("alternating decisions follow DET_SEL 0", figures["window0_sel0_high"] == 3
          and figures["window0_sel1_high"] == 0 and figures["tied_windows"] == 0,
          f"{figures['window0_sel0_high']} {figures['window0_sel1_high']} {figures['tied_windows']}")
    for tied, other in ((2, 4), (4, 2)):
        write_record(path, ideal, patterns={tied: [1] * 6, other: [0, 1] * 3})
        figures = notchfit.measure(notchfit.read_table(path), VDD)
        check(f"window {tied} tied, window {other} the other way",
              figures["tied_windows"] == 1 and figures[f"window{tied}_sel0_high"] == 3
              and figures[f"window{tied}_sel1_high"] == 3 and figures[f"window{other}_sel0_high"] == 0
              and figures[f"window{other}_sel1_high"] == 3)
    write_record(path, ideal, drop=(3, 2))
    check("a window with five compares fails", run(path).returncode != 0)

    # forced-code record: no search, CAL_DONE 16 cycles after release
    a = ideal * 1.004
    write_record(path, a, code=18, done_after=16, cycles=90, forced=True)
    figures = notchfit.measure_forced(notchfit.read_table(path), VDD)
    expected = 100 * (notch_of(a) / (3 * FS / 8) - 1)
    check("forced record gives its notch and code", abs(figures["notch_error_pct"] - expected) < 0.02
          and figures["trim_code"] == 18, f"{figures['notch_error_pct']:.4f} against {expected:.4f}")
    forced = subprocess.run([sys.executable, os.path.join(BENCH, "notchfit.py"), path, str(VDD), "--forced"],
                            capture_output=True, text=True)
    check("script reads a forced record", forced.returncode == 0 and "trim_code = 18" in forced.stdout)
    check("a forced record has no search and fails as a calibration record", run(path).returncode != 0)

    # latch input at each compare, read in the gap after the CLK fall of the compare cycle
    write_record(path, ideal, cycles=90, done_after=80)
    table = notchfit.read_table(path)
    time, compare = table["time"], table["v(det_cmp)"] > VDD / 2
    phase = (time % PERIOD) / PERIOD
    wanted = np.where(compare, 1e-3 * (np.floor(time / PERIOD) % 7 - 3), 0.0)
    # the latch input holds its compare value only from the CLK fall until P1 has risen, and is large otherwise
    window = (phase < 0.02) & compare
    lp = np.where(window, 0.4 + wanted / 2, 0.9)
    ln = np.where(window, 0.4 - wanted / 2, 0.1)
    columns = dict(table)
    columns.update({"v(xdut.xdet.lp)": lp, "v(xdut.xdet.ln)": ln})
    write_columns(path, columns)
    figures = notchfit.latch_inputs(notchfit.read_table(path), VDD)
    rises = (np.arange(90) + 0.5) * PERIOD
    cycles = [int(r / PERIOD) for r in rises if np.interp(r - 1e-9, time, table["v(det_cmp)"]) > VDD / 2]
    expected = [(c % 7) - 3 for c in cycles]
    read = [figures[f"latch_input_mv_{i}"] for i in range(len(figures))]
    check("latch input read in the gap of each compare", len(read) == len(expected)
          and np.allclose(read, expected, atol=1e-6), f"{len(read)} compares, {read[:4]}")
    del columns["v(xdut.xdet.ln)"]
    write_columns(path, columns)
    latch = subprocess.run([sys.executable, os.path.join(BENCH, "notchfit.py"), path, str(VDD), "--latch"],
                           capture_output=True, text=True)
    check("a record without the latch input fails", latch.returncode != 0)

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
