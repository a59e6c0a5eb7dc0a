"""Print the crossed-corner tables of doc/corners.rst from the logs that `make -j3 crossed` leaves.

usage: python3 doc/corner_tables.py > build/crossed/tables.rst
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


if __name__ == "__main__":
    main()
