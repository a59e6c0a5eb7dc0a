import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure as m
from . import vamodel
from .run import figure, main
from .sweep import POINTS, SETTLE, measure_point

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lorband.osdi"
MIDPOINTS = [f"{0.375 + 0.15 * k:.3f}" for k in range(8)]

# without the splitter, VCO_L's tuning node is held by the bench source, so its varactors' sd
# node has nothing to recover from and the table runs settle in 6 ns
TABLE_SETTLE = 6e-9
TABLE_WINDOW = "tran 2p 16n 6n 4p"
CIRCUIT_WINDOW = "tran 2p 28n 13n 4p"

# the model is evaluated at the pins as measured, because the fixture's source resistances
# move them by millivolts with the splitter's input current and the taps' draw on vref
PINS = ("v(vtune)", "v(vref)")
PIN_GRID_TOLERANCE = 0.5e-3
VREF_SPREAD_TOLERANCE = 2e-3

# ngspice lines that void a run, though it may still exit 0
FAILED = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|interrupted", re.IGNORECASE)


def expand(text):
    """Inline the project's own includes, as signoff does for a deck."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            path = ROOT / match.group(1)
            if not path.is_file():
                raise m.MeasurementError(f"{path}: included file is missing")
            lines.append(expand(path.read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise m.MeasurementError(f"expected one {what} ({old.strip()!r}), found {text.count(old)}")
    return text.replace(old, new)


def split_sweep(path=ROOT / "benches" / "sweep.sp"):
    """The sweep deck's circuit and its control block, the start of every frequency run here."""
    text = path.read_text()
    head, marker, rest = text.partition("\n.control\n")
    if not marker or "\n.endc" not in rest:
        raise m.MeasurementError(f"{path}: no control block")
    control = rest.split("\n.endc")[0]
    vref = re.search(r"^vref vref_src 0 ([0-9.]+)\s*$", head, re.MULTILINE)
    if not vref:
        raise m.MeasurementError(f"{path}: no bench reference vref_src")
    body = head.split("\n", 1)[1]
    return body, control, float(vref.group(1))


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise m.MeasurementError(f"no {name} subcircuit in the top level")
    return match.group(0)


def pair_subckt(text):
    """lorband with the splitter taken out of its core and VCO_L's tuning node brought to a pin."""
    core = subckt(text, "lorband_core")
    core = replace_once(core, ".subckt lorband_core vdd vss vtune vref",
                        ".subckt lorband_core_pair vdd vss vtune vtune_l vref", "core pin list")
    core = re.sub(r"^\.ends lorband_core\s*$", ".ends lorband_core_pair", core, flags=re.MULTILINE)
    kept = [line for line in core.splitlines() if not line.lower().startswith("xsplit ")]
    if len(kept) != len(core.splitlines()) - 1:
        raise m.MeasurementError("expected one splitter instance in the core")

    top = subckt(text, "lorband")
    top = replace_once(top, ".subckt lorband vdd vss vtune vref",
                       ".subckt lorband_pair vdd vss vtune vtune_l vref", "top-level pin list")
    top = re.sub(r"^\.ends lorband\s*$", ".ends lorband_pair", top, flags=re.MULTILINE)
    top = re.sub(r"^(xcore vdd vss vtune) (vref .*) lorband_core\s*$", r"\1 vtune_l \2 lorband_core_pair",
                 top, count=1, flags=re.MULTILINE)
    if "lorband_core_pair" not in top:
        raise m.MeasurementError("expected one core instance in the top level")
    return "\n".join(kept) + "\n\n" + top


def deck(title, circuit, control):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise m.MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return (f"{title}\n.include {header}\n.include {netlist}\n{circuit}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def with_pins(control):
    """The sweep's control block with the pins added to its probes."""
    return replace_once(control, "set probes = ( ", "set probes = ( " + " ".join(PINS) + " ", "probe list")


def table_deck(body, control):
    circuit = expand(body)
    circuit += "\n" + pair_subckt(expand((ROOT / "spice" / "lorband.spice").read_text()))
    # VCO_L is tuned by the splitter's ideal equation on the pins, which the model takes as its own
    circuit = re.sub(
        r"^xdut vdd 0 vtune vref (.*) lorband\s*$",
        r"xdut vdd 0 vtune vtune_l vref \1 lorband_pair\nesplit vtune_l 0 vol='2*v(vref)-v(vtune)'",
        circuit, count=1, flags=re.MULTILINE)
    if "lorband_pair\nesplit" not in circuit:
        raise m.MeasurementError("no xdut line to replace in the sweep deck")
    control = replace_once(control, CIRCUIT_WINDOW, TABLE_WINDOW, "main transient")
    return deck("lorband model tables, both VCOs into the mixer without the splitter", circuit, control)


def circuit_deck(body, control, charges):
    probes = re.search(r"^set probes = .*?^save \$probes$", control, re.MULTILINE | re.DOTALL)
    if not probes:
        raise m.MeasurementError("no probe list in the sweep's control block")
    lines = ["set wr_singlescale", "set wr_vecnames", probes.group(0)]
    for label in MIDPOINTS:
        charge_h, charge_l = charges[label]
        lines += [
            "",
            f"alterparam vt = {label}",
            f"alterparam charge_h = {charge_h:.6g}",
            f"alterparam charge_l = {charge_l:.6g}",
            "reset",
            "op",
            "let tap_h = v(xdut.xcore.vbias_h)",
            "let tap_l = v(xdut.xcore.vbias_l)",
            f'echo "v(xdut.xcore.vbias_h) $&tap_h" > start_{label}',
            f'echo "v(xdut.xcore.vbias_l) $&tap_l" >> start_{label}',
            "destroy all",
            CIRCUIT_WINDOW,
            f"wrdata point_{label} $probes",
            "destroy all",
        ]
    return deck("lorband whole circuit at the model's midpoints", expand(body), "\n".join(lines))


def simulate(text, folder, name):
    # the kit's models need the start-up file that signoff writes (ngbehavior=hsa among others);
    # a .spiceinit of our own in the run folder would be read in its place
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise m.MeasurementError("SPICE_USERINIT_DIR is not set, so ngspice would miss the kit's start-up settings")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines() if FAILED.search(line)]
    if status != 0 or errors:
        raise m.MeasurementError(f"{log}: ngspice ended with status {status}: {'; '.join(errors[:3])}")
    return text


def start_charges(log):
    """Each table point's start charges, from the sweep control block's report."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"start charge at (\S+) V: (\S+) and (\S+) C", line)
        if match:
            found[float(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(found) != [float(label) for label in POINTS]:
        raise m.MeasurementError(f"start charges found for {sorted(found)}, not the nine points")
    tuning = np.array(sorted(found))
    charges = np.array([found[v] for v in tuning])
    return {label: (float(np.interp(float(label), tuning, charges[:, 0])),
                    float(np.interp(float(label), tuning, charges[:, 1])))
            for label in MIDPOINTS}


def pin_means(waves, settle):
    """Mean of each pin over the measured window."""
    t = m.column(waves, "time")
    kept = t >= settle
    if np.count_nonzero(kept) < 3:
        raise m.MeasurementError(f"no samples after {settle * 1e9:g} ns")
    return {pin: float(np.mean(m.column(waves, pin)[kept])) for pin in PINS}


def measure_points(folder, labels, settle):
    points = []
    for label in labels:
        waves = m.read_wrdata(folder / f"point_{label}")
        start = m.read_values(folder / f"start_{label}")
        point = measure_point(waves, start, settle=settle)
        point.update(pin_means(waves, settle))
        points.append(point)
    return points


def tables_from(points, corner):
    tuning = [float(label) for label in POINTS]
    vstart, vstep = tuning[0], tuning[1] - tuning[0]
    off_grid = max(abs(p["v(vtune)"] - v) for p, v in zip(points, tuning))
    if off_grid > PIN_GRID_TOLERANCE:
        raise m.MeasurementError(f"vtune sits {off_grid * 1e3:.2f} mV off a table point")
    references = [p["v(vref)"] for p in points]
    spread = max(references) - min(references)
    if spread > VREF_SPREAD_TOLERANCE:
        raise m.MeasurementError(f"vref moves by {spread * 1e3:.2f} mV across the table runs")
    # point k tunes VCO_L to 2 vref - vtune, so its table reads backwards
    return {
        "corner": corner,
        "source": "model bench: both VCOs into the mixer, VCO_L tuned to 2 v(vref) - v(vtune) at the pins",
        "vref": float(np.mean(references)),
        "vstart": vstart,
        "vstep": vstep,
        "fh_ghz": [p["f_h"] / 1e9 for p in points],
        "fl_ghz": [p["f_l"] / 1e9 for p in reversed(points)],
        "swing_v": [p["swing"] for p in points],
    }


def measure_run(folder):
    body, control, _ = split_sweep()
    control = with_pins(control)
    if not OSDI.is_file():
        raise m.MeasurementError(f"{OSDI}: the compiled model is missing (make model)")

    # tables
    table_log = simulate(table_deck(body, control), folder / "tables", "tables")
    table_points = measure_points(folder / "tables", POINTS, TABLE_SETTLE)
    tables = tables_from(table_points, os.environ.get("SIGNOFF_CORNER", "unknown"))
    vamodel.write_tables(folder / "tables.json", tables)

    # whole circuit between the table points
    charges = start_charges(table_log)
    simulate(circuit_deck(body, control, charges), folder / "circuit", "circuit")
    circuit_points = measure_points(folder / "circuit", MIDPOINTS, SETTLE)

    # model at the table points with the tables' own vref, and at the circuit's pins between them
    tuning = [float(label) for label in POINTS]
    at_table = vamodel.simulate(OSDI, tables, tuning, folder / "model")
    at_middle = vamodel.simulate(OSDI, tables, [p["v(vtune)"] for p in circuit_points], folder / "model_pins",
                                 vref=[p["v(vref)"] for p in circuit_points])

    # the model must give its own tables back at the table points
    residual = np.max(np.abs(at_table["fif"] - (np.array(tables["fh_ghz"]) - np.array(tables["fl_ghz"])[::-1])))
    if residual > 1e-5:
        raise m.MeasurementError(f"the model misses its own tables by {residual * 1e3:.3f} MHz")

    for label, point in zip(POINTS, table_points):
        print(f"table {label} V: f_H {point['f_h'] / 1e9:.4f} GHz, f_L {point['f_l'] / 1e9:.4f} GHz "
              f"at {2 * point['v(vref)'] - point['v(vtune)']:.4f} V, swing {point['swing'] * 1e3:.0f} mVppd, "
              f"tap {point['tap_shift'] * 1e3:.2f} mV, drift {point['drift'] / 1e6:.2f} MHz")
    errors = {"fif": [], "fh": [], "fl": [], "swing": []}
    for index, (label, point) in enumerate(zip(MIDPOINTS, circuit_points)):
        difference = {
            "fif": at_middle["fif"][index] * 1e3 - point["f_if"] / 1e6,
            "fh": at_middle["fh"][index] * 1e3 - point["f_h"] / 1e6,
            "fl": at_middle["fl"][index] * 1e3 - point["f_l"] / 1e6,
            "swing": (at_middle["amp"][index] - point["swing"]) * 1e3,
        }
        for key, value in difference.items():
            errors[key].append(abs(value))
        print(f"middle {label} V: pins {point['v(vtune)']:.4f} and {point['v(vref)']:.4f} V, "
              f"circuit IF {point['f_if'] / 1e9:.4f} GHz, model {at_middle['fif'][index]:.4f} GHz, "
              f"error {difference['fif']:+.1f} MHz (f_H {difference['fh']:+.1f}, f_L {difference['fl']:+.1f}), "
              f"swing {difference['swing']:+.0f} mVppd, tap {point['tap_shift'] * 1e3:.2f} mV, "
              f"drift {point['drift'] / 1e6:.2f} MHz")

    gains = m.step_gains(tuning, at_table["fif"])
    figure("fif_error_mhz", max(errors["fif"]))
    figure("fh_error_mhz", max(errors["fh"]))
    figure("fl_error_mhz", max(errors["fl"]))
    figure("swing_error_mvppd", max(errors["swing"]))
    figure("if_low_ghz", at_table["fif"][0])
    figure("if_high_ghz", at_table["fif"][-1])
    figure("kvco_ratio", m.gain_ratio(gains))
    figure("ke_min_mhz_v", float(np.min(at_middle["ke"])) * 1e3)
    figure("ke_max_mhz_v", float(np.max(at_middle["ke"])) * 1e3)
    shifts = [p["tap_shift"] for p in table_points + circuit_points]
    figure("tap_shift_mv", max(shifts) * 1e3)
    figure("drift_mhz", max(abs(p["drift"]) for p in table_points + circuit_points) / 1e6)


if __name__ == "__main__":
    main(measure_run)
