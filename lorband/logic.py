import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/lorband_ctrl.sv"]
INCLUDE = "rtl"
BENCH = "benches/lorband_ctrl_tb.sv"
WAIT_NAMES = ["CLOCK_PERIOD_NS", "BIAS_WAIT_CYCLES", "IF_WAIT_CYCLES", "READY_WAIT_CYCLES"]


class LogicError(Exception):
    pass


def read_waits(text):
    """The localparam lines of the waits table as {name: value}."""
    waits = {}
    for line in text.splitlines():
        code = line.split("//")[0].strip()
        if not code:
            continue
        match = re.fullmatch(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", code)
        if not match:
            raise LogicError(f"waits table line not understood: {line.strip()}")
        waits[match[1]] = int(match[2])
    missing = [name for name in WAIT_NAMES if name not in waits]
    if missing:
        raise LogicError(f"waits table lacks {', '.join(missing)}")
    if any(waits[name] < 1 for name in WAIT_NAMES):
        raise LogicError("every wait and the clock period must be at least 1")
    return waits


def waits_spice(waits):
    period = waits["CLOCK_PERIOD_NS"]
    times = {
        "t_clock": period,
        "t_bias_wait": waits["BIAS_WAIT_CYCLES"] * period,
        "t_if_wait": waits["IF_WAIT_CYCLES"] * period,
        "t_ready_wait": waits["READY_WAIT_CYCLES"] * period,
    }
    values = " ".join(f"{name}={value}n" for name, value in times.items())
    return f"* lorband_ctrl clock and waits\n.param {values}\n"


def read_counts(text):
    """failures and checks from the bench's closing lines; each must be there exactly once."""
    counts = {}
    for name in ("failures", "checks"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise LogicError(f"the bench printed {len(found)} lines '{name} = N'")
        if not found[0].isdigit():
            raise LogicError(f"'{name} = {found[0]}' is not a count")
        counts[name] = int(found[0])
    return counts


def run(command, log):
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"{command[0]} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


def run_bench(folder):
    for path in [*RTL, BENCH]:
        if not Path(path).is_file():
            raise LogicError(f"{path} is missing; run from the project's root")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "lorband_ctrl_tb.vvp"
    run(["iverilog", "-g2012", "-I", INCLUDE, "-o", str(program), BENCH, *RTL], folder / "compile.log")
    output = run(["vvp", "-n", str(program)], folder / "bench.log")
    for line in output.splitlines():
        if line.startswith("failure at "):
            print(line)
    return read_counts(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorband.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="compile and run the controller's Icarus bench")
    bench.add_argument("--out", type=Path, help="work folder, $SIGNOFF_DIR by default")
    bench.add_argument("--strict", action="store_true", help="exit 1 when the bench reports a failure")
    waits = commands.add_parser("waits", help="write the waits table as SPICE parameters")
    waits.add_argument("table", type=Path)
    waits.add_argument("spice", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "waits":
            text = waits_spice(read_waits(arguments.table.read_text()))
            arguments.spice.parent.mkdir(parents=True, exist_ok=True)
            arguments.spice.write_text(text)
            return 0
        folder = arguments.out or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LogicError("give --out or set SIGNOFF_DIR")
        counts = run_bench(Path(folder))
    except (LogicError, OSError) as error:
        print(f"logic: {error}")
        return 1
    print(f"failures = {counts['failures']}")
    print(f"checks = {counts['checks']}")
    return 1 if arguments.strict and counts["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
