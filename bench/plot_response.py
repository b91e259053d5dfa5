#!/usr/bin/env python3
"""Plot of the calibrated notch from a calnotch record."""
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import notchfit  # noqa: E402


def main(argv):
    if len(argv) < 3:
        print("usage: plot_response.py calnotch.dat out.png [vdd]", file=sys.stderr)
        return 2
    vdd = float(argv[3]) if len(argv) > 3 else 1.2
    table = notchfit.read_table(argv[1])
    record_in, record_out, _ = notchfit.take_record(table, vdd)
    notch, attenuation, _ = notchfit.response_figures(record_in, record_out)
    code = notchfit.trim_code(table, vdd)
    sample_rate = 1 / notchfit.PERIOD

    # ideal response with the coefficient that puts its zero at the measured notch
    w0 = 2 * math.pi * notch / sample_rate
    a = 1 / (1 - 2 * math.cos(w0))
    f = np.linspace(1e3, sample_rate / 2, 2000)
    z = np.exp(-2j * np.pi * f / sample_rate)
    ideal = 0.5 * ((a + z ** 2) / (1 + a * z ** 2) + z)
    bins = [notchfit.WANTED_BIN, 23, notchfit.BLOCKER_BIN, 25]
    h = notchfit.response(record_in, record_out, bins)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.5))
    left.plot(f / 1e3, 20 * np.log10(np.abs(ideal)), label=f"ideal, a = {a:.5f}")
    left.plot([b * sample_rate / 64e3 for b in bins], [20 * np.log10(abs(h[b])) for b in bins], "o",
              label="measured bins")
    left.set_xlabel("frequency (kHz)")
    left.set_ylabel("gain (dB)")
    left.set_ylim(-80, 5)
    left.grid(True)
    left.legend(fontsize=8)
    spectrum = np.abs(np.fft.rfft(record_out - record_out.mean())) * 2 / len(record_out)
    right.plot(np.arange(len(spectrum)) * sample_rate / 64e3, 20 * np.log10(spectrum + 1e-9), "-o", ms=3)
    right.set_xlabel("frequency (kHz)")
    right.set_ylabel("OUT (dBV)")
    right.grid(True)
    figure.suptitle(f"notch {notch / 1e3:.2f} kHz, {attenuation:.1f} dB, code {code}")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
