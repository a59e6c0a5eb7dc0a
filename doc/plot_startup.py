"""Draws doc/startup.png from the tank waveforms of a startup run at one corner."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lorband import measure as m
from lorband.startup import ENDS, enable_time, measure_end

RUN = "build/signoff/lorband/spec/startup/ss_cold"
VCOS = {"h": ("VCO_H", "tab:blue"), "l": ("VCO_L", "tab:orange")}


def main(run, output):
    folder = Path(run)
    figure, panels = plt.subplots(1, len(ENDS), figsize=(7, 3.2), sharey=True)
    for panel, label in zip(panels, ENDS):
        waves = m.read_wrdata(folder / f"startup_{label}")
        end = measure_end(waves)
        t = m.column(waves, "time")
        for vco, (name, colour) in VCOS.items():
            tank = m.column(waves, f"v(xdut.tank_{vco}_p)") - m.column(waves, f"v(xdut.tank_{vco}_n)")
            t_enable = enable_time(t, m.column(waves, f"v(en_{vco})"))
            times, peaks = m.envelope(t, tank)
            delay, settled = end[vco]
            panel.plot((times - t_enable) * 1e9, peaks, color=colour, linewidth=1,
                       label=f"{name}, 90 % at {delay * 1e9:.1f} ns")
            panel.axhline(0.9 * settled, color=colour, linestyle=":", linewidth=0.8)
            panel.plot(delay * 1e9, 0.9 * settled, marker="o", markersize=4, color=colour)
        panel.set_title(f"vtune {label} V", fontsize=9)
        panel.set_xlabel("time from the enable edge (ns)")
        panel.set_xlim(left=0)
        panel.set_ylim(bottom=0)
        panel.grid(True, alpha=0.4)
        panel.legend(fontsize=7, loc="lower right")
    panels[0].set_ylabel("tank envelope (V, differential peak)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else RUN,
         sys.argv[2] if len(sys.argv) > 2 else "doc/startup.png")
