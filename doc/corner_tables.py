"""Print the corner tables of doc/corners.rst from the logs of `make -j3 crossed` and `make crossings`.

usage: python3 doc/corner_tables.py > build/crossed/tables.rst
       python3 doc/corner_tables.py crossings [--rst] [--out build/crossings]
       PYTHONPATH=. python3 doc/corner_tables.py noise [--rst] [--out build/crossings]
       python3 doc/corner_tables.py mismatch CROSSING [RUN_FOLDER]
"""

import argparse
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


def worst_stress(out, corner):
    """Device and tuning point of the largest stress, from the sweep's own report of each point."""
    post = out / corner / "spec" / "sweep" / corner / "post.log"
    if not post.is_file():
        return "not printed"
    points = re.findall(r"^point (\S+) V: .* stress (\S+) V at (.+)$", post.read_text(), re.MULTILINE)
    if not points:
        return "not printed"
    tuning, _, device = max(points, key=lambda point: float(point[1]))
    return f"{device} at {tuning} V"


def read_crossing(path, corner, bench="sweep"):
    """Figures and verdicts of one run, from its log, or from the partial log of a failed run."""
    status = "complete"
    if not path.is_file():
        path = path.with_suffix(".log.part")
        status = "failed" if path.is_file() else "not run"
    text = path.read_text() if path.is_file() else ""
    summary = re.search(rf"^{bench} {corner}: (.*)$", text, re.MULTILINE)
    values = {}
    if summary:
        for pair in summary.group(1).split(", "):
            name, _, value = pair.partition("=")
            values[name] = value
    verdicts = dict(re.findall(rf"^row (\w+), (met|missed)\b.* at {corner}$", text, re.MULTILINE))
    return status, values, verdicts


def print_table(header, table, rst):
    if rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header] + table:
            print(f"   * - {line[0]}")
            for cell in line[1:]:
                print(f"     - {cell}".rstrip())
        return
    widths = [max(len(line[i]) for line in [header] + table) for i in range(len(header))]
    for line in [header] + table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


def crossings(out, rst):
    config = tomllib.loads(CROSSINGS_CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = {spec["figure"]: spec["name"] for spec in config.get("spec", []) if not spec.get("stretch")}
    header = ["crossing", "run"] + CROSSINGS_FIGURES + ["largest stress"]
    table = []
    for corner in corners:
        status, values, verdicts = read_crossing(out / f"{corner}.log", corner)
        line = [corner, status]
        for name in CROSSINGS_FIGURES:
            value = values.get(name, "not printed")
            verdict = verdicts.get(rows.get(f"sweep.{name}"), "")
            line.append(f"{value} {verdict}".strip())
        line.append(worst_stress(out, corner))
        table.append(line)
    print_table(header, table, rst)


def noise_crossing(out, corner, rows, phasenoise):
    """One crossing's line of the noise table, and what kept any of its figures out."""
    noise_status, _, verdicts = read_crossing(out / "noise" / f"{corner}.log", corner, "noise")
    sweep_status, _, _ = read_crossing(out / f"{corner}.log", corner)
    line = [corner, noise_status]
    problems = [f"{bench} run not run" for bench, status in (("noise", noise_status), ("sweep", sweep_status))
                if status == "not run"]
    noise_folder = out / "noise" / corner / "spec" / "noise" / corner

    # a failed run's folder holds what that run wrote, a run not made only older files
    densities = {}
    if noise_status != "not run":
        try:
            densities = phasenoise.crossing_densities(noise_folder / "post.log")
        except phasenoise.m.MeasurementError as error:
            problems.append(str(error))
    for name in phasenoise.DENSITIES:
        if name in densities:
            line.append(f"{densities[name]:.5g} {verdicts.get(rows.get(f'noise.{name}'), '')}".strip())
        else:
            line.append("not printed")

    line.append(sweep_status)
    levels = {}
    if "not run" not in (noise_status, sweep_status):
        try:
            levels = phasenoise.crossing_levels(noise_folder, out / corner / "spec" / "sweep" / corner / "post.log")
        except phasenoise.m.MeasurementError as error:
            problems.append(str(error))
    if levels:
        point, level = phasenoise.worst_of(levels)
        verdict = "met" if level <= phasenoise.BUDGET_DBC else "missed"
        line += [f"{level:.1f} {verdict}", f"{point} V"]
    else:
        line += ["not converted", ""]
        level = None
    return line, level, problems


def noise(out, rst):
    # imported here, so that the other tables need no PYTHONPATH
    from lorband import phasenoise

    config = tomllib.loads(CROSSINGS_CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = {spec["figure"]: spec["name"] for spec in config.get("spec", [])}
    header = ["crossing", "noise run"] + list(phasenoise.DENSITIES) + ["sweep run", "if_1mhz_dbc", "at vtune"]
    table, worst, failures = [], {}, []
    for corner in corners:
        line, level, problems = noise_crossing(out, corner, rows, phasenoise)
        table.append(line)
        if level is not None:
            worst[corner] = level
        failures += [f"{corner}: {problem}" for problem in problems]
    print_table(header, table, rst)

    print()
    if worst:
        corner, level = phasenoise.worst_of(worst)
        point = table[corners.index(corner)][-1]
        print(f"Worst crossing: {corner}, {level:.1f} dBc/Hz at 1 MHz at vtune {point}, "
              f"against {phasenoise.BUDGET_DBC:g} dBc/Hz.")
    else:
        print("Worst crossing: none, since no crossing could be converted.")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


MISMATCH_OUT = Path("build/mismatch")
MISMATCH_SAMPLES = 32
STRESS_BOUND = 1.95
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


def mismatch_samples(runs, corner):
    """Each sample's number and figures, in the order of their numbers."""
    found = {}
    for folder in runs.glob(f"{corner}_sample_*"):
        number = folder.name.rpartition("_")[2]
        if number.isdigit():
            found[int(number)] = sweep_figures(folder)
    if len(found) != MISMATCH_SAMPLES:
        sys.exit(f"{runs}: {len(found)} samples of {corner}, expected {MISMATCH_SAMPLES}")
    return [(number, found[number]) for number in sorted(found)]


def mismatch(corner, out=MISMATCH_OUT):
    runs = out / "spec" / "sweep"
    nominal = sweep_figures(runs / corner)
    samples = mismatch_samples(runs, corner)
    print(".. list-table::\n   :header-rows: 1\n   :widths: 24 12 12 22 12 18\n")
    print("   * - figure\n     - nominal\n     - mean\n     - worst (sample)\n     - sigma\n     - 3 sigma from the mean, toward the worst")
    for name, worst_of in MISMATCH_FIGURES.items():
        values = [figures[name] for _, figures in samples]
        worst = worst_of(values)
        mean = sum(values) / len(values)
        sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
        toward = mean + 3 * sigma if worst_of is max else mean - 3 * sigma
        print(f"   * - {name}\n     - {nominal[name]:.4g}\n     - {mean:.4g}")
        print(f"     - {worst:.4g} ({samples[values.index(worst)][0]})\n     - {sigma:.2g}\n     - {toward:.4g}")
        if name == "stress_max_v":
            stress_toward = toward
    over = [number for number, figures in samples if figures["stress_max_v"] > STRESS_BOUND]
    print(f"\nsamples over {STRESS_BOUND} V: {over or 'none'}")
    held = stress_toward <= STRESS_BOUND
    print(f"stress mean + 3 sigma {stress_toward:.4f} V, {'within' if held else 'over'} {STRESS_BOUND} V")
    return 0 if held and not over else 1


def crossings_options(arguments):
    parser = argparse.ArgumentParser(prog=f"corner_tables.py {arguments[0]}")
    parser.add_argument("--rst", action="store_true")
    parser.add_argument("--out", type=Path, default=CROSSINGS_LOGS)
    return parser.parse_args(arguments[1:])


if __name__ == "__main__":
    if sys.argv[1:2] == ["crossings"]:
        options = crossings_options(sys.argv[1:])
        crossings(options.out, options.rst)
    elif sys.argv[1:2] == ["noise"]:
        options = crossings_options(sys.argv[1:])
        sys.exit(noise(options.out, options.rst))
    elif sys.argv[1:2] == ["mismatch"] and len(sys.argv) in (3, 4):
        sys.exit(mismatch(sys.argv[2], *map(Path, sys.argv[3:])))
    else:
        main()
