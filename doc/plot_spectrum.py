"""Draws doc/spectrum.png from the sweep point at vtune 0.90 V of a sweep run at one corner."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lorband import measure as m
from lorband.sweep import SETTLE, measure_point

RUN = "build/signoff/lorband/spec/sweep/tt"
POINT = "0.90"
STEP = 2e-12
PADDING = 8
FLOOR_DBC = -80


def spectrum(t, x):
    """Hann-windowed amplitude spectrum in dB against the strongest line, zero-padded for a smooth trace."""
    _, y = m.uniform(t, x, STEP)
    window = np.hanning(len(y))

    # remove the offset as the window weighs it, because a plain mean over a part cycle of the IF
    # leaves a false line at zero frequency
    y = y - np.sum(y * window) / np.sum(window)
    size = PADDING * len(y)
    amplitude = np.abs(np.fft.rfft(y * window, n=size))
    frequency = np.fft.rfftfreq(size, STEP)
    level = 20 * np.log10(np.maximum(amplitude / np.max(amplitude), 1e-12))
    return frequency, level


def main(run, output):
    folder = Path(run)
    waves = m.read_wrdata(folder / f"point_{POINT}")
    point = measure_point(waves, m.read_values(folder / f"start_{POINT}"))

    t = m.column(waves, "time")
    keep = t >= SETTLE
    output_wave = (m.column(waves, "v(if_p)") - m.column(waves, "v(if_n)"))[keep]
    frequency, level = spectrum(t[keep], output_wave)

    # fitted lines labelled above the plot, the IF's own harmonic beside its peak
    lines = [
        ("IF", point["f_if"], f"{point['swing'] * 1e3:.0f} mVppd", 4),
        ("f_L", point["f_l"], f"{point['fl_feedthrough']:.1f} dBc", 4),
        ("f_H", point["f_h"], f"{point['fh_feedthrough']:.1f} dBc", 4),
        ("f_H + f_L", point["f_h"] + point["f_l"], f"{point['sideband']:.1f} dBc", 4),
        ("3 IF", 3 * point["f_if"], "harmonic", -20),
    ]

    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(frequency / 1e9, level, color="tab:blue", linewidth=0.8)
    for name, line, label, height in lines:
        axes.axvline(line / 1e9, color="0.6", linestyle=":", linewidth=0.8)
        axes.annotate(f"{name}\n{label}", (line / 1e9, height), ha="center", va="bottom", fontsize=7,
                      backgroundcolor="white")
    axes.set_xlim(0, 6)
    axes.set_ylim(FLOOR_DBC, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB against the strongest line")
    axes.grid(True, alpha=0.4)
    span = (t[keep][-1] - t[keep][0]) * 1e9
    axes.set_title(f"v(if_p) - v(if_n) at vtune {POINT} V, {span:.0f} ns Hann window, "
                   f"IF {point['f_if'] / 1e9:.3f} GHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else RUN,
         sys.argv[2] if len(sys.argv) > 2 else "doc/spectrum.png")
