#!/usr/bin/env python3
"""Tests of the distortion measurement on sampled records with known harmonics."""
import math
import os
import tempfile

import numpy as np

from harness import check, finish, poison, run_script, write_columns  # noqa: E402
import thd  # noqa: E402

PERIOD = thd.PERIOD
VDD = 1.32
CYCLES = 60
AMPLITUDE = 0.15



def output_samples(harmonics, third=0.0, amplitude=AMPLITUDE):
    """OUT at the end of p1 of every cycle: fundamental at bin 6, relative harmonics {k: (level, phase)}."""
    n = np.arange(CYCLES)
    phase = 2 * np.pi * thd.FUNDAMENTAL_BIN / thd.RECORD * n + 0.4
    wave = VDD / 2 + amplitude * np.cos(phase)
    for k, (level, offset) in harmonics.items():
        wave += amplitude * level * np.cos(k * phase + offset)
    wave += third * np.cos(2 * np.pi * n / 3 + 1.1)
    return wave


def write_record(path, samples, invert_clock=False, garble=False, drop=None):
    """CLK low in p1 from t = 0; OUT holds its sample through p1 and the 0.3 V reset level through p2."""
    rows = []
    for m, value in enumerate(samples):
        start = m * PERIOD
        rise = start + PERIOD / 2
        rows += [(start + 1e-9, 0.0, value), (rise - 1e-9, 0.0, value),
                 (rise + 1e-9, VDD, 0.3), (start + PERIOD - 1e-9, VDD, 0.3)]
    table = np.array(rows)
    if invert_clock:
        table[:, 1] = VDD - table[:, 1]
    columns = {"time": table[:, 0], "v(clk)": table[:, 1], "v(out)": table[:, 2]}
    if drop:
        del columns[drop]
    write_columns(path, columns, digits=12, garble="1.0 0.5" if garble else None)



def run(path):
    return run_script("thd.py", path, VDD)


def thd_of(path):
    return thd.measure(thd.read_table(path), VDD)["thd_db"]


with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "thd.dat")

    print("known harmonics")
    write_record(path, output_samples({2: (0.01, 0.3)}))
    value = thd_of(path)
    check("1% second harmonic reads -40 dB", abs(value + 40) < 0.01, f"{value:.3f} dB")
    finished = run(path)
    check("script prints the figure", finished.returncode == 0 and "thd_db = -40" in finished.stdout,
          finished.stdout.strip().replace("\n", "; "))

    write_record(path, output_samples({2: (0.01, 0.3)}, third=0.02))
    value = thd_of(path)
    check("an fs/3 tone leaves the result alone", abs(value + 40) < 0.01, f"{value:.3f} dB")

    write_record(path, output_samples({2: (0.02, 0.3)}))
    value = thd_of(path)
    check("2% second harmonic reads -34 dB", abs(value - 20 * math.log10(0.02)) < 0.01, f"{value:.3f} dB")

    write_record(path, output_samples({2: (0.01, 0.3)}, amplitude=2 * AMPLITUDE))
    value = thd_of(path)
    check("twice the signal with the same relative harmonic is still -40 dB", abs(value + 40) < 0.01,
          f"{value:.3f} dB")

    print("aliased harmonics")
    levels = {3: (0.005, 1.0), 7: (0.003, -0.7), 9: (0.002, 2.0)}
    write_record(path, output_samples(levels, third=0.01))
    value = thd_of(path)
    expected = 10 * math.log10(sum(level ** 2 for level, _ in levels.values()))
    check("3rd, 7th and 9th harmonics sum in power", abs(value - expected) < 0.02,
          f"{value:.3f} dB against {expected:.3f} dB")

    print("wrong edge and bad input")
    write_record(path, output_samples({2: (0.01, 0.3)}), invert_clock=True)
    check("sampling in p2 finds no fundamental and fails", run(path).returncode != 0)
    write_record(path, np.full(CYCLES, VDD / 2))
    check("a flat output fails", run(path).returncode != 0)
    check("missing file fails", run(os.path.join(folder, "none.dat")).returncode != 0)
    write_record(path, output_samples({2: (0.01, 0.3)}), garble=True)
    check("garbled file fails", run(path).returncode != 0)
    write_record(path, output_samples({2: (0.01, 0.3)}), drop="v(out)")
    check("missing column fails", run(path).returncode != 0)
    write_record(path, output_samples({2: (0.01, 0.3)}))
    poison(path, row=200)
    check("nan in the output fails", run(path).returncode != 0)
    write_record(path, output_samples({2: (0.01, 0.3)})[:50])
    check("short record fails", run(path).returncode != 0)

finish()
