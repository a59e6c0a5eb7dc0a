"""Draws doc/tuning.png from the sweep waveforms of the last `make signoff` run."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lorband import measure as m
from lorband.sweep import POINTS, measure_point

RUN = Path("build/signoff/lorband/spec/sweep")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def corner_curve(corner):
    tuning, f_if = [], []
    for label in POINTS:
        folder = RUN / corner
        point = measure_point(m.read_wrdata(folder / f"point_{label}"), m.read_values(folder / f"start_{label}"))
        tuning.append(float(label))
        f_if.append(point["f_if"])
    return np.array(tuning), np.array(f_if)


def main(output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        tuning, f_if = corner_curve(corner)
        gains = m.step_gains(tuning, f_if)
        middles = 0.5 * (tuning[1:] + tuning[:-1])
        upper.plot(tuning, f_if / 1e9, marker="o", label=corner)
        lower.plot(middles, gains / 1e6, marker="o", label=corner)
    upper.axhspan(0.35, 1.0, color="0.9", label="required IF band")
    upper.set_ylabel("IF (GHz)")
    upper.legend(loc="upper left")
    upper.grid(True, alpha=0.4)
    lower.set_ylabel("K_E over each step (MHz/V)")
    lower.set_xlabel("vtune (V)")
    lower.set_ylim(bottom=0)
    lower.grid(True, alpha=0.4)
    figure.suptitle("IF and K_E, sweep bench, drawn macro extracted")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/tuning.png")
