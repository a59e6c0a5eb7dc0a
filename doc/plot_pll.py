"""Draws doc/pll.png from the record of the last `make pll` run."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}


def main(record, output):
    results = json.loads(Path(record).read_text())
    failed = [result["corner"] for result in results if "error" in result]
    if failed or not results:
        sys.exit(f"{record}: no figures for {', '.join(failed) or 'any corner'}")

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for result in results:
        colour = COLOURS.get(result["corner"])
        vtune = result["points"]["vtune"]
        axes.plot(vtune, result["equivalent"]["fc_mhz"], color=colour, marker="o", markersize=3,
                  label=f"{result['corner']}, equivalent VCO")
        axes.plot(vtune, result["vco_h"]["fc_mhz"], color=colour, linestyle="--",
                  label=f"{result['corner']}, VCO_H alone")
    axes.set_xlabel("vtune along the chirp (V)")
    axes.set_ylabel("unity-gain frequency (MHz)")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("PLL loop bandwidth over the 0.35 to 1.0 GHz chirp, model", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/pll/record.json",
         sys.argv[2] if len(sys.argv) > 2 else "doc/pll.png")
