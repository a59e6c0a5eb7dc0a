#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "lorband_ctrl"
CORNERS = ["slow", "fast"]
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
THREADS = 2

# both corners read the final database, constraints and extracted parasitics afresh
STA = """read_db {results}/6_final.odb
define_corners {corners}
{liberty}
read_sdc {results}/6_final.sdc
{spef}
foreach corner {{{corners}}} {{
  puts "slack $corner [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]"
}}
"""


class FlowError(Exception):
    pass


def read_slacks(text):
    """{corner: (setup, hold)} from the STA session's slack lines; every corner must be there once."""
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"slack (\w+) (\S+) (\S+)", line.strip())
        if match:
            if match[1] in slacks:
                raise FlowError(f"corner {match[1]} reported twice")
            try:
                slacks[match[1]] = (float(match[2]), float(match[3]))
            except ValueError:
                raise FlowError(f"slack line not understood: {line.strip()}") from None
            # an infinite slack means no path was timed at that corner
            if not all(math.isfinite(value) and abs(value) < 1e6 for value in slacks[match[1]]):
                raise FlowError(f"no timed path: {line.strip()}")
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return slacks


def worst(slacks):
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read_violations(route, finish):
    """The routed design's violations by kind, from the flow's route and finish metrics."""
    keys = {
        "routing_drc": (route, "detailedroute__route__drc_errors"),
        "antenna_nets": (route, "detailedroute__antenna__violating__nets"),
        "max_slew": (finish, "finish__timing__drv__max_slew"),
        "max_cap": (finish, "finish__timing__drv__max_cap"),
        "max_fanout": (finish, "finish__timing__drv__max_fanout"),
    }
    counts = {}
    for name, (metrics, key) in keys.items():
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"metric {key} is missing or not a count: {value!r}")
        counts[name] = value
    return counts


def run(command, log, **options):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n" + "\n".join(tail))


def flow():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    libraries = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for path in [flow_home / "Makefile", *(libraries / name for name in LIBERTY.values())]:
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # every run starts empty, so no stage is taken from an earlier one
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, LORBAND_ROOT=str(ROOT), PDK_ROOT=str(pdk_root), FLOW_HOME=str(flow_home))
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}"], WORK / "flow.log", env=environment)

    results = WORK / "results/sky130hd" / DESIGN / "base"
    logs = WORK / "logs/sky130hd" / DESIGN / "base"
    for path in [results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef"]:
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    script = WORK / "final_sta.tcl"
    script.write_text(STA.format(
        results=results, corners=" ".join(CORNERS),
        liberty="\n".join(f"read_liberty -corner {corner} {libraries / LIBERTY[corner]}" for corner in CORNERS),
        spef="\n".join(f"read_spef -corner {corner} {results / '6_final.spef'}" for corner in CORNERS)))
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(script)], WORK / "final_sta.log")
    slacks = read_slacks((WORK / "final_sta.log").read_text())

    try:
        route = json.loads((logs / "5_2_route.json").read_text())
        finish = json.loads((logs / "6_report.json").read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"flow metrics unreadable: {error}") from None
    return slacks, read_violations(route, finish)


def main():
    try:
        slacks, violations = flow()
    except (FlowError, OSError) as error:
        print(f"flow: {error}")
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    setup, hold = worst(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for name, count in violations.items():
        print(f"{name} = {count}")
    print(f"violations = {sum(violations.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
