#!/usr/bin/env python3
"""Harmonic distortion of the sampled filter output."""
import math
import sys

import numpy as np

from notchfit import PERIOD, MeasurementError, crossings, read_table, report

RECORD = 32
SETTLE_CYCLES = 24
FUNDAMENTAL_BIN = 3
HARMONICS = range(2, 10)
SAMPLE_LEAD = 1e-9
MIN_FUNDAMENTAL = 0.01


def folded(cycles_per_sample):
    """Frequency aliased into the first Nyquist zone, in cycles per sample."""
    f = cycles_per_sample % 1.0
    return min(f, 1.0 - f)


TONES = {"fundamental": folded(FUNDAMENTAL_BIN / RECORD)}
TONES.update({f"h{k}": folded(k * FUNDAMENTAL_BIN / RECORD) for k in HARMONICS})
# The hold rotation leaves a tone at fs/3 that is not coherent with the record, so it gets its own pair of
# columns; otherwise its leakage would land in the harmonic bins.
TONES["third"] = 1.0 / 3.0


def fit(samples):
    """Amplitude of every tone by a least-squares fit of DC plus a cosine and sine per tone."""
    n = np.arange(len(samples))
    columns = [np.ones(len(samples))]
    for f in TONES.values():
        columns += [np.cos(2 * np.pi * f * n), np.sin(2 * np.pi * f * n)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank != basis.shape[1]:
        raise MeasurementError("the tones of the fit are not independent")
    return {name: math.hypot(coefficients[1 + 2 * index], coefficients[2 + 2 * index])
            for index, name in enumerate(TONES)}


def sample_times(time, clk, vdd):
    """End of p1 in each recorded cycle, 1 ns before the CLK rising crossing."""
    rises = crossings(time, clk, vdd / 2, rising=True)
    if len(rises) < SETTLE_CYCLES + RECORD:
        raise MeasurementError(f"only {len(rises)} clock cycles, {SETTLE_CYCLES + RECORD} needed")
    chosen = rises[SETTLE_CYCLES:SETTLE_CYCLES + RECORD]
    periods = np.diff(chosen)
    if np.any(np.abs(periods / PERIOD - 1) > 0.01):
        raise MeasurementError(f"clock period {1e9 * periods.min():.1f} to {1e9 * periods.max():.1f} ns, "
                               f"expected {1e9 * PERIOD:.2f} ns")
    return chosen - SAMPLE_LEAD


def measure(table, vdd):
    for name, column in table.items():
        if not np.all(np.isfinite(column)):
            raise MeasurementError(f"{name} holds a value that is not a number")
    time = table["time"]
    samples = np.interp(sample_times(time, table["v(clk)"], vdd), time, table["v(out)"])
    amplitudes = fit(samples)
    fundamental = amplitudes["fundamental"]
    if fundamental < MIN_FUNDAMENTAL:
        raise MeasurementError(f"fundamental of {1e3 * fundamental:.2f} mV is too small to judge")
    harmonic_power = sum(amplitudes[f"h{k}"] ** 2 for k in HARMONICS)
    if harmonic_power <= 0:
        raise MeasurementError("no harmonic power at all, the record is not a simulation")
    return {
        "thd_db": 10 * math.log10(harmonic_power / fundamental ** 2),
        "fundamental_mv": 1e3 * fundamental,
        "third_mv": 1e3 * amplitudes["third"],
    }


if __name__ == "__main__":
    sys.exit(report(sys.argv, "thd.dat", measure))
