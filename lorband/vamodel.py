import json
import math
import numbers
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasurementError

POINTS = 9
KEYS = ("corner", "source", "vref", "vstart", "vstep", "fh_ghz", "fl_ghz", "swing_v")
TABLES = (("fh_ghz", "fh"), ("fl_ghz", "fl"), ("swing_v", "amp"))
OUTPUTS = ("fh", "fl", "fif", "ke", "amp")
MODULE = "lorband_model"
HEADER = ["vtune", "v(vtune)"] + [f"v({name})" for name in OUTPUTS]

# ngspice reports a failed load, a $fatal in the model or a failed operating point on these lines
TROUBLE = re.compile(r"error|fatal|warning|abort|out of bounds|osdi\(debug\)|can't|cannot|unable"
                     r"|not found|singular|convergence|interrupted", re.IGNORECASE)
CAUSE = re.compile(r"osdi\(debug\)|out of bounds|error opening", re.IGNORECASE)


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check_tables(tables):
    if not isinstance(tables, dict):
        raise MeasurementError("model tables must be a JSON object")
    missing = [key for key in KEYS if key not in tables]
    if missing:
        raise MeasurementError(f"model tables lack {', '.join(missing)}")

    for key in ("corner", "source"):
        if not isinstance(tables[key], str) or not tables[key].strip():
            raise MeasurementError(f"model tables: {key} must be a non-empty string")
    for key in ("vref", "vstart", "vstep"):
        if not _number(tables[key]):
            raise MeasurementError(f"model tables: {key} is {tables[key]!r}, not a finite number")
    if tables["vstep"] <= 0:
        raise MeasurementError(f"model tables: vstep is {tables['vstep']}, must be above zero")

    for key, _ in TABLES:
        entries = tables[key]
        if isinstance(entries, (str, bytes)) or not hasattr(entries, "__len__") or len(entries) != POINTS:
            raise MeasurementError(f"model tables: {key} must be a list of {POINTS} numbers")
        for index, value in enumerate(entries):
            if not _number(value):
                raise MeasurementError(f"model tables: {key}[{index}] is {value!r}, not a finite number")
            if value <= 0:
                raise MeasurementError(f"model tables: {key}[{index}] is {value}, must be above zero")

    # a saturating end may dip slightly, but a table in reverse order must not pass
    for key, label, tuning in (("fh_ghz", "f_H", "vtune"), ("fl_ghz", "f_L", "vtune_l")):
        if tables[key][-1] <= tables[key][0]:
            raise MeasurementError(f"model tables: {label} must rise with {tuning}, but {key} falls "
                                   f"from {tables[key][0]} to {tables[key][-1]} GHz")


def read_tables(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table file")
    try:
        tables = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: not a JSON table file ({error})") from None
    try:
        check_tables(tables)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return tables


def write_tables(path, tables):
    check_tables(tables)
    lines = []
    for key in list(KEYS) + sorted(set(tables) - set(KEYS)):
        value = tables[key]
        if key in ("fh_ghz", "fl_ghz", "swing_v"):
            value = [float(entry) for entry in value]
        elif isinstance(value, numbers.Real) and not isinstance(value, bool):
            value = float(value)
        lines.append(f"  {json.dumps(key)}: {json.dumps(value)}")
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


def card(tables, name="lorband"):
    """ngspice .model card of the compiled model for these tables."""
    check_tables(tables)
    lines = [f".model {name} {MODULE} vstart={float(tables['vstart']):.10g} vstep={float(tables['vstep']):.10g} "
             f"vref_table={float(tables['vref']):.10g}"]
    for key, prefix in TABLES:
        entries = " ".join(f"{prefix}{index}={float(value):.10g}" for index, value in enumerate(tables[key]))
        lines.append(f"+ {entries}")
    return "\n".join(lines) + "\n"


def read_sweep(path, vtune_values):
    """Rows that the sweep deck wrote, one for each value of vtune, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the model sweep wrote no output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == HEADER[0]:
            if [field.lower() for field in fields] != HEADER:
                raise MeasurementError(f"{path}:{number}: unexpected header {line.strip()!r}")
            continue
        if len(fields) != len(HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)

    if len(rows) != len(vtune_values):
        raise MeasurementError(f"{path}: {len(rows)} rows for {len(vtune_values)} tuning values")
    data = np.array(rows)

    # a failed operating point leaves the previous one's row behind
    mismatch = np.abs(data[:, 1] - np.asarray(vtune_values)) > 1e-6 * np.maximum(1.0, np.abs(vtune_values))
    if np.any(mismatch):
        index = int(np.argmax(mismatch))
        raise MeasurementError(f"{path}: row {index + 1} is at vtune = {data[index, 1]:g} V, "
                               f"expected {vtune_values[index]:g} V")
    result = {"vtune": data[:, 1]}
    for column, name in enumerate(OUTPUTS, start=2):
        result[name] = data[:, column]
    return result


def run_card(osdi, model_card, vref, vtune_values, folder):
    """Sweep vtune through the compiled model described by model_card, in one ngspice run.

    vref is one value for every point or a list of one value a point.
    """
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: no compiled model")
    values = [float(value) for value in vtune_values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("the model sweep needs one or more finite tuning values")
    references = list(vref) if isinstance(vref, (list, tuple, np.ndarray)) else [vref] * len(values)
    if len(references) != len(values):
        raise MeasurementError(f"{len(references)} values of vref for {len(values)} tuning values")
    for reference in references:
        if not _number(reference):
            raise MeasurementError(f"vref is {reference!r}, not a finite number")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model.dat"
    output.unlink(missing_ok=True)

    # alter and op for each point, because .dc takes no list of values
    deck = [
        "lorband model sweep",
        f"vsweep vtune 0 {values[0]:.12g}",
        f"vreference vref 0 {float(references[0]):.12g}",
        "nmodel vtune vref fh fl fif ke amp lorband",
        model_card.rstrip("\n"),
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
    ]
    for value, reference in zip(values, references):
        deck += [
            f"alter vsweep dc = {value:.12g}",
            f"alter vreference dc = {float(reference):.12g}",
            "op",
            f"wrdata {output} v(vtune) " + " ".join(f"v({name})" for name in OUTPUTS),
        ]
    deck += ["quit", ".endc", ".end"]
    netlist = folder / "model.cir"
    netlist.write_text("\n".join(deck) + "\n")

    log = folder / "model.log"
    with open(log, "w") as stream:
        process = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, stdin=subprocess.DEVNULL,
                                 stdout=stream, stderr=subprocess.STDOUT)
    # ngspice exits 0 after quit even when every op failed, so the log decides
    trouble = [line.strip() for line in log.read_text(errors="replace").splitlines() if TROUBLE.search(line)]
    trouble = sorted(dict.fromkeys(trouble), key=lambda line: not CAUSE.search(line))
    if process.returncode != 0 or trouble:
        detail = "; ".join(trouble[:4]) or "no message"
        raise MeasurementError(f"ngspice failed on {netlist} (exit {process.returncode}): {detail}")
    return read_sweep(output, values)


def simulate(osdi, tables, vtune_values, folder, vref=None):
    """Outputs of the model at each tuning value: fh, fl, fif in GHz, ke in GHz/V, amp in Vppd.

    vref is the tables' own unless given, as one value or one a point.
    """
    return run_card(osdi, card(tables), tables["vref"] if vref is None else vref, vtune_values, folder)
