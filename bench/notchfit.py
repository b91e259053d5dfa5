#!/usr/bin/env python3
"""Notch measurement from a sampled record."""
import math
import os
import sys

import numpy as np

PERIOD = 1464.84375e-9
NOTCH_TARGET = 3 / (8 * PERIOD)
RECORD = 64
BLOCKER_BIN = 24
WANTED_BIN = 6
SAMPLE_LEAD = 1e-9
VG_LEVEL = 0.3
# the tone plays from the end of the reset flush to the start of the live-input flush
TONE_FROM_RELEASE = 16
TONE_BEFORE_DONE = 16
# search schedule of notch_cal, counted in CLK rises after reset release
RESET_CYCLES = 16
BIT_CYCLES = 32
BITS = 5
FIRST_COUNTED = 11
VOTES = 6


class MeasurementError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasurementError(f"no data file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        rows = []
        for number, line in enumerate(stream, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number") from None
    if len(rows) < 10 or not names:
        raise MeasurementError(f"{path} holds no waveform")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1] == rising]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = wave[change], wave[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def response(record_in, record_out, bins):
    spectrum_in = np.fft.fft(record_in)
    spectrum_out = np.fft.fft(record_out)
    return {b: spectrum_out[b] / spectrum_in[b] for b in bins}


def blocker_fit(h):
    """Complex quadratic in the bin offset through the responses at the blocker bin and its two neighbours."""
    bins = [BLOCKER_BIN - 1, BLOCKER_BIN, BLOCKER_BIN + 1]
    offsets = np.array([b - BLOCKER_BIN for b in bins], dtype=float)
    return np.polyfit(offsets, np.array([h[b] for b in bins]), 2)


def notch_offset(coefficients):
    """Bin offset of the smallest magnitude of the fitted quadratic, and that magnitude.

    A summer imbalance leaves no zero on the unit circle, so a root of the quadratic moves off the true minimum;
    the minimum of |Q|^2, a real quartic, does not.
    """
    power = np.real(np.polymul(coefficients, np.conj(coefficients)))
    stationary = np.roots(np.polyder(power))
    candidates = [u.real for u in stationary if abs(u.imag) < 1e-9 and abs(u.real) <= 3]
    if not candidates:
        raise MeasurementError("the response has no minimum within 3 bins of the blocker")
    best = min(candidates, key=lambda u: np.polyval(power, u))
    if np.polyval(np.polyder(power, 2), best) <= 0:
        raise MeasurementError("the response has no minimum within 3 bins of the blocker")
    return best, abs(np.polyval(coefficients, best))


def calibration_times(table, vdd):
    """Reset release and CAL_DONE, with the clock edges of the run."""
    time = table["time"]
    half = vdd / 2
    falls = crossings(time, table["v(clk)"], half, rising=False)
    rises = crossings(time, table["v(clk)"], half, rising=True)
    release = crossings(time, table["v(rst_n)"], half, rising=True)
    done = crossings(time, table["v(cal_done)"], half, rising=True)
    if len(release) == 0:
        raise MeasurementError("reset is never released")
    if len(done) == 0:
        raise MeasurementError("CAL_DONE never rises")
    done = done[done > release[0]]
    if len(done) == 0:
        raise MeasurementError("CAL_DONE rises only before reset release")
    return release[0], done[0], falls, rises


def take_record(table, vdd):
    """The input and output records after calibration, and the cycles from reset release to CAL_DONE."""
    time = table["time"]
    release, done, falls, rises = calibration_times(table, vdd)
    cycles = (done - release) / PERIOD

    # x[m] is IN at the end of cycle m-1; out[m] is OUT at the end of p1 of cycle m+1
    start = np.searchsorted(falls, done)
    if start + RECORD + 3 > len(falls):
        raise MeasurementError("the run ends before the record is complete")
    x_times = falls[start:start + RECORD]
    out_times = []
    for m in range(start, start + RECORD):
        after = rises[(rises > falls[m + 1]) & (rises < falls[m + 2])]
        if len(after) != 1:
            raise MeasurementError(f"no single p1 end after clock fall {m + 1}")
        out_times.append(after[0] - SAMPLE_LEAD)
    record_in = np.interp(x_times, time, table["v(in_src)"])
    record_out = np.interp(out_times, time, table["v(out)"])
    return record_in, record_out, cycles


def reference_ripple(table, vdd):
    """Largest peak-to-peak swing of VMID or VG at the ends of p1 or of p2 while the tone plays, in uV."""
    time = table["time"]
    release, done, falls, rises = calibration_times(table, vdd)
    start, end = release + TONE_FROM_RELEASE * PERIOD, done - TONE_BEFORE_DONE * PERIOD
    worst = 0.0
    for edges in (rises, falls):
        times = edges[(edges > start) & (edges < end)] - SAMPLE_LEAD
        if len(times) < 8:
            raise MeasurementError(f"only {len(times)} clock edges while the tone plays")
        for name, level in (("v(vmid)", vdd / 2), ("v(vg)", VG_LEVEL)):
            samples = np.interp(times, time, table[name])
            if np.any(np.abs(samples - level) > 0.1):
                raise MeasurementError(f"{name} is more than 100 mV off its level")
            worst = max(worst, np.ptp(samples))
    return 1e6 * worst


def search_decisions(table, vdd):
    """DET at each counted compare of every vote window, split by DET_SEL, and the number of tied windows.

    A compare is a CLK rise with DET_CMP high just before it, and DET just before that rise is the decision.
    """
    time = table["time"]
    release, done, falls, rises = calibration_times(table, vdd)
    after = rises[(rises > release) & (rises < done)]
    level = lambda name: np.interp(after - SAMPLE_LEAD, time, table[name]) > vdd / 2
    compare, det, select = level("v(det_cmp)"), level("v(det)"), level("v(det_sel)")
    # Count from two cycles ahead of the first counted compare, so an edge off by one still lands in its window.
    position = np.arange(len(after)) - RESET_CYCLES - (FIRST_COUNTED - 2)
    window, place = position // BIT_CYCLES, position % BIT_CYCLES
    counted = compare & (window >= 0) & (window < BITS) & (place <= BIT_CYCLES - 8)
    figures = {}
    tied = 0
    for bit in range(BITS):
        chosen = counted & (window == bit)
        if np.count_nonzero(chosen) != VOTES:
            raise MeasurementError(f"vote window {bit} holds {np.count_nonzero(chosen)} compares, not {VOTES}")
        decisions = det[chosen].astype(int)
        signs = (-1) ** np.arange(VOTES)
        tied += int(np.sum(signs * (2 * decisions - 1)) == 0)
        for state in (0, 1):
            figures[f"window{bit}_sel{state}_high"] = int(np.count_nonzero(decisions[select[chosen] == state]))
    figures["tied_windows"] = tied
    return figures


def response_figures(record_in, record_out):
    """Notch frequency in Hz, attenuation of the blocker below the wanted tone in dB, effective imbalance."""
    h = response(record_in, record_out, [WANTED_BIN, BLOCKER_BIN - 1, BLOCKER_BIN, BLOCKER_BIN + 1])
    offset, floor = notch_offset(blocker_fit(h))
    notch = (BLOCKER_BIN + offset) / (PERIOD * RECORD)
    wanted = abs(h[WANTED_BIN])
    return notch, 20 * math.log10(wanted / abs(h[BLOCKER_BIN])), 2 * floor / wanted


def trim_code(table, vdd):
    """Trim code at the end of the run."""
    return sum(int(table[f"v(trim{bit})"][-1] > vdd / 2) << bit for bit in range(5))


def record_figures(table, vdd):
    """Figures of the probe record from CAL_DONE on, and the cycles from reset release to CAL_DONE."""
    record_in, record_out, cycles = take_record(table, vdd)
    notch, attenuation, imbalance = response_figures(record_in, record_out)
    figures = {
        "notch_error_pct": 100 * (notch / NOTCH_TARGET - 1),
        "atten_db": attenuation,
        "imbalance_pct": 100 * imbalance,
        "trim_code": trim_code(table, vdd),
        "notch_khz": notch / 1e3,
    }
    return figures, cycles


def measure(table, vdd):
    figures, cycles = record_figures(table, vdd)
    figures["cal_cycles"] = round(cycles)
    figures["ref_ripple_uv"] = reference_ripple(table, vdd)
    figures.update(search_decisions(table, vdd))
    return figures


def measure_forced(table, vdd):
    """Figures of a record taken with FORCE high, which has no search."""
    return record_figures(table, vdd)[0]


def latch_inputs(table, vdd):
    """Differential latch input of the detector at every compare, 1 ns after the CLK fall that ends its p2.

    The latch fires at the P1 rise of the cycle in which DET_CMP is high, so its input is read in the gap ahead.
    """
    time = table["time"]
    falls = crossings(time, table["v(clk)"], vdd / 2, rising=False)
    rises = crossings(time, table["v(clk)"], vdd / 2, rising=True)
    compare = np.interp(rises - SAMPLE_LEAD, time, table["v(det_cmp)"]) > vdd / 2
    figures = {}
    for end in rises[compare]:
        inside = falls[(falls < end) & (falls > end - PERIOD)]
        if len(inside) != 1:
            raise MeasurementError(f"no single CLK fall in the compare cycle ending at {1e6 * end:.3f} us")
        at = inside[0] + SAMPLE_LEAD
        figures[f"latch_input_mv_{len(figures)}"] = 1e3 * (np.interp(at, time, table["v(xdut.xdet.lp)"])
                                                          - np.interp(at, time, table["v(xdut.xdet.ln)"]))
    if len(figures) < 2 * VOTES:
        raise MeasurementError(f"only {len(figures)} compares in the record")
    return figures


def report(argv, data_name, measure_function):
    """Read the bench's waveform file (argument 1, else the run folder), print its figures; 1 on any failure."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, data_name)
    vdd = float(os.environ.get("SIGNOFF_VDD", argv[2] if len(argv) > 2 else 1.2))
    print(f"reading {path}")
    try:
        figures = measure_function(read_table(path), vdd)
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


MODES = {"--latch": ("search_head.dat", latch_inputs), "--forced": ("forced.dat", measure_forced)}

if __name__ == "__main__":
    flags = [word for word in sys.argv if word in MODES]
    data_name, measure_function = MODES[flags[0]] if flags else ("calnotch.dat", measure)
    sys.exit(report([word for word in sys.argv if word not in MODES], data_name, measure_function))
