"""Print the corner tables of doc/corners.rst from the logs of `make -j3 crossed` and `make crossings`.

usage: python3 doc/corner_tables.py > build/crossed/tables.rst
       python3 doc/corner_tables.py crossings [--rst]
       python3 doc/corner_tables.py mismatch CROSSING
"""

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("corners/crossed.toml")
LOGS = Path("build/crossed")
BENCHES = ["taps", "stability", "startup", "poles", "tank", "sweep"]
CORNERS = ["ss_cold_low", "ff_hot_1v7", "ff_hot_high", "sf", "fs"]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def read_run(bench, corner):
    path = LOGS / bench / f"{corner}.log"
    if not path.is_file():
        sys.exit(f"{path}: no log; run make -j3 crossed first")
    text = path.read_text()
    summary = re.search(rf"^{bench} {corner}: (.*)$", text, re.MULTILINE)
    if not summary:
        sys.exit(f"{path}: no figures")
    # a loop's intermediate measures print as ranges (a..b) and are left out
    values = {}
    for pair in summary.group(1).split(", "):
        name, _, value = pair.partition("=")
        if ".." not in value:
            values[name] = value
    verdicts = dict(re.findall(rf"^row (\w+), (met|missed)\b.* at {corner}$", text, re.MULTILINE))
    return values, verdicts


def main():
    specs = tomllib.loads(CONFIG.read_text()).get("spec", [])
    rows = {spec["figure"]: spec for spec in specs}
    for bench in BENCHES:
        runs = {corner: read_run(bench, corner) for corner in CORNERS}
        names = list(runs[CORNERS[0]][0])
        print(f".. list-table:: {bench}\n   :header-rows: 1\n")
        print("   * - figure\n     - row\n     - limit")
        for corner in CORNERS:
            print(f"     - {corner}")
        for name in names:
            spec = rows.get(f"{bench}.{name}")
            print(f"   * - {name}")
            print(f"     - {spec['name'] if spec else 'no row'}")
            print(f"     - {limit_text(spec) if spec else 'none'}")
            for corner in CORNERS:
                values, verdicts = runs[corner]
                value = values.get(name, "not printed")
                verdict = verdicts.get(spec["name"], "") if spec else ""
                print(f"     - {value} {verdict}".rstrip())
        print()


CROSSINGS_CONFIG = Path("corners/crossings.toml")
CROSSINGS_LOGS = Path("build/crossings")
CROSSINGS_FIGURES = ["stress_max_v", "if_swing_mvppd", "if_low_ghz", "if_high_ghz", "kvco_ratio"]


def worst_stress(corner):
    """Device and tuning point of the largest stress, from the sweep's own report of each point."""
    post = CROSSINGS_LOGS / corner / "spec" / "sweep" / corner / "post.log"
    if not post.is_file():
        return "not printed"
    points = re.findall(r"^point (\S+) V: .* stress (\S+) V at (.+)$", post.read_text(), re.MULTILINE)
    if not points:
        return "not printed"
    tuning, _, device = max(points, key=lambda point: float(point[1]))
    return f"{device} at {tuning} V"


def read_crossing(corner):
    """Figures and verdicts of one crossing, from its log, or from the partial log of a failed run."""
    path = CROSSINGS_LOGS / f"{corner}.log"
    status = "complete"
    if not path.is_file():
        path = path.with_suffix(".log.part")
        status = "failed" if path.is_file() else "not run"
    text = path.read_text() if path.is_file() else ""
    summary = re.search(rf"^sweep {corner}: (.*)$", text, re.MULTILINE)
    values = {}
    if summary:
        for pair in summary.group(1).split(", "):
            name, _, value = pair.partition("=")
            values[name] = value
    verdicts = dict(re.findall(rf"^row (\w+), (met|missed)\b.* at {corner}$", text, re.MULTILINE))
    return status, values, verdicts


def crossings(rst):
    config = tomllib.loads(CROSSINGS_CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = {spec["figure"]: spec["name"] for spec in config.get("spec", []) if not spec.get("stretch")}
    header = ["crossing", "run"] + CROSSINGS_FIGURES + ["largest stress"]
    table = []
    for corner in corners:
        status, values, verdicts = read_crossing(corner)
        line = [corner, status]
        for name in CROSSINGS_FIGURES:
            value = values.get(name, "not printed")
            verdict = verdicts.get(rows.get(f"sweep.{name}"), "")
            line.append(f"{value} {verdict}".strip())
        line.append(worst_stress(corner))
        table.append(line)
    if rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header] + table:
            print(f"   * - {line[0]}")
            for cell in line[1:]:
                print(f"     - {cell}")
        return
    widths = [max(len(line[i]) for line in [header] + table) for i in range(len(header))]
    for line in [header] + table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


MISMATCH_RUNS = Path("build/mismatch/spec/sweep")
MISMATCH_SAMPLES = 32
# figures whose worst sample is the smallest; for the rest it is the largest
MISMATCH_FIGURES = {
    "fh_feedthrough_dbc": max,
    "if_swing_mvppd": min,
    "if_low_ghz": max,
    "if_high_ghz": min,
    "kvco_ratio": max,
    "sideband_dbc": max,
    "stress_max_v": max,
    "tap_shift_mv": max,
}


def sweep_figures(folder):
    post = folder / "post.log"
    if not post.is_file():
        sys.exit(f"{post}: no figures; run make mismatch first")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", post.read_text(), re.MULTILINE)}


def mismatch(corner):
    nominal = sweep_figures(MISMATCH_RUNS / corner)
    samples = [sweep_figures(MISMATCH_RUNS / f"{corner}_sample_{n}") for n in range(1, MISMATCH_SAMPLES + 1)]
    print(".. list-table::\n   :header-rows: 1\n   :widths: 26 14 14 26 20\n")
    print("   * - figure\n     - nominal\n     - mean\n     - worst (sample)\n     - sigma")
    for name, worst_of in MISMATCH_FIGURES.items():
        values = [sample[name] for sample in samples]
        worst = worst_of(values)
        mean = sum(values) / len(values)
        sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
        print(f"   * - {name}\n     - {nominal[name]:.4g}\n     - {mean:.4g}")
        print(f"     - {worst:.4g} ({values.index(worst) + 1})\n     - {sigma:.2g}")
    limit = 1.95
    over = [n + 1 for n, sample in enumerate(samples) if sample["stress_max_v"] > limit]
    print(f"\nsamples over {limit} V: {over or 'none'}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["crossings"]:
        crossings("--rst" in sys.argv[2:])
    elif sys.argv[1:2] == ["mismatch"] and len(sys.argv) == 3:
        mismatch(sys.argv[2])
    else:
        main()
