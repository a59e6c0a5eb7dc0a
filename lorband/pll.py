import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import vamodel
from .measure import MeasurementError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lorband.osdi"

# loop, the same for both VCOs and at every corner
DIVIDER = 8
PUMP_A = 200e-6
ZERO_OHM = 540.0
ZERO_F = 550e-12
RIPPLE_F = 42e-12
SPLITTER_OHM = 8.0e3
BUFFER_OHM = 100.0

# chirp in IF, held at its start to lock and at its top to settle
IF_START_GHZ = 0.35
IF_STOP_GHZ = 1.0
HOLD = 10e-6
RAMP = 50e-6
TAIL = 5e-6
MAX_STEP = 2e-9

TUNING = (0.30, 1.50)
GRID_STEP = 1e-3
POINTS = 21

# the model's ke must match the slope of its own f_IF
SLOPE_TOLERANCE = 0.02

VCOS = {"equivalent": ("fif", "equivalent VCO"), "vco_h": ("fh", "VCO_H alone")}

# ngspice prints these for a failed load, a $fatal in the model or a failed time step
TROUBLE = re.compile(r"\berror\b|fatal|abort|can't|cannot|unable|not found|singular|timestep too small"
                     r"|interrupted", re.IGNORECASE)


def filter_impedance(frequency):
    """Impedance that the charge pump drives, the passive filter ahead of its buffer."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    admittance = s * RIPPLE_F + 1 / (ZERO_OHM + 1 / (s * ZERO_F))
    return 1 / admittance


def buffer_division():
    """Share of the buffer's output that reaches vtune across R_in."""
    return SPLITTER_OHM / (SPLITTER_OHM + BUFFER_OHM)


def loop_gain(frequency, gain_hz_per_v):
    """Open-loop gain of the phase-domain loop with a VCO gain in Hz/V."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    pump = PUMP_A / (2 * math.pi)
    vco = 2 * math.pi * gain_hz_per_v / s
    return pump * filter_impedance(frequency) * buffer_division() * vco / DIVIDER


def crossover(gain, low=1e3, high=1e9, count=4001):
    """Unity-gain frequency and phase margin in degrees of gain(frequency in Hz)."""
    frequency = np.logspace(math.log10(low), math.log10(high), count)
    values = np.asarray(gain(frequency), dtype=complex)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("loop gain is not finite over the search range")
    magnitude = np.log(np.abs(values))
    above = magnitude > 0
    if not above[0]:
        raise MeasurementError(f"loop gain is below 1 already at {low:g} Hz")
    if above[-1]:
        raise MeasurementError(f"loop gain is still above 1 at {high:g} Hz")
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) != 1:
        raise MeasurementError(f"loop gain crosses 1 at {len(changes)} places")
    index = int(changes[0])

    # bisect in log frequency between the two grid points
    lower, upper = math.log(frequency[index]), math.log(frequency[index + 1])
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if abs(complex(gain(np.array([math.exp(middle)]))[0])) > 1:
            lower = middle
        else:
            upper = middle
    unity = math.exp(0.5 * (lower + upper))

    # phase unwrapped from the low end, so a margin below zero reads as such
    phase = np.unwrap(np.angle(values))
    angle = np.angle(complex(gain(np.array([unity]))[0]))
    reference = phase[index]
    angle += 2 * math.pi * round((reference - angle) / (2 * math.pi))
    return unity, 180.0 + math.degrees(angle)


def spread(values):
    """Largest over smallest of positive values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("a spread needs positive finite values")
    return float(values.max() / values.min())


def tuning_at(vtune, frequency, target):
    """vtune where a rising frequency curve passes target, by linear interpolation."""
    vtune = np.asarray(vtune, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] > target or frequency[-1] < target:
        raise MeasurementError(f"{target:g} GHz lies outside {frequency[0]:.4g} to {frequency[-1]:.4g} GHz "
                               f"over vtune {vtune[0]:g} to {vtune[-1]:g} V")
    index = int(np.argmax(frequency >= target))
    if index == 0:
        return float(vtune[0])
    return float(np.interp(target, frequency[index - 1:index + 1], vtune[index - 1:index + 1]))


def chirp_span(grid):
    """vtune at the ends of the IF chirp, on a curve that rises all the way between them."""
    start = tuning_at(grid["vtune"], grid["fif"], IF_START_GHZ)
    stop = tuning_at(grid["vtune"], grid["fif"], IF_STOP_GHZ)
    inside = (grid["vtune"] >= start - GRID_STEP) & (grid["vtune"] <= stop + GRID_STEP)
    if np.any(np.diff(grid["fif"][inside]) <= 0):
        raise MeasurementError(f"f_IF does not rise all the way from vtune {start:.3f} to {stop:.3f} V")
    return start, stop


def operating_points(grid, start, stop):
    """Model outputs and gains at evenly spaced points of the chirp's vtune."""
    vtune = grid["vtune"]
    wanted = np.linspace(start, stop, POINTS)
    index = np.clip(np.rint((wanted - vtune[0]) / GRID_STEP).astype(int), 1, len(vtune) - 2)
    if np.any(np.abs(vtune[index] - wanted) > GRID_STEP):
        raise MeasurementError("the tuning grid does not reach the chirp's points")
    width = vtune[index + 1] - vtune[index - 1]
    points = {
        "vtune": vtune[index],
        "fif": grid["fif"][index],
        "fh": grid["fh"][index],
        "ke": grid["ke"][index],
        "kh": (grid["fh"][index + 1] - grid["fh"][index - 1]) / width,
    }
    slope = (grid["fif"][index + 1] - grid["fif"][index - 1]) / width
    error = np.abs(points["ke"] - slope) / np.abs(slope)
    if np.any(error > SLOPE_TOLERANCE):
        worst = int(np.argmax(error))
        raise MeasurementError(f"the model's ke reads {points['ke'][worst]:.4g} GHz/V at vtune "
                               f"{points['vtune'][worst]:.3f} V, its f_IF slope {slope[worst]:.4g} GHz/V")
    return points


def bandwidths(gains_ghz_per_v):
    rows = [crossover(lambda frequency, gain=gain: loop_gain(frequency, gain * 1e9)) for gain in gains_ghz_per_v]
    unity = np.array([row[0] for row in rows])
    margin = np.array([row[1] for row in rows])
    return {
        "fc_mhz": unity / 1e6,
        "pm_deg": margin,
        "fc_min_mhz": float(unity.min() / 1e6),
        "fc_max_mhz": float(unity.max() / 1e6),
        "fc_ratio": spread(unity),
        "pm_min_deg": float(margin.min()),
    }


def lock_figures(waves, output, start=HOLD):
    """Phase and frequency error of a chirp run, and whether the loop held lock."""
    t = column(waves, "time")
    phase = column(waves, "v(phase)")
    vtune = column(waves, "v(vtune)")
    error_mhz = (column(waves, f"v({output})") - DIVIDER * column(waves, "v(fref)")) * 1e3
    chirp = t >= start
    if np.count_nonzero(chirp) < 3:
        raise MeasurementError(f"the run ends before the chirp starts at {start:g} s")
    figures = {
        "phase_max_deg": float(np.degrees(np.max(np.abs(phase)))),
        "error_max_mhz": float(np.max(np.abs(error_mhz[chirp]))),
        "error_end_mhz": float(error_mhz[-1]),
        "vtune_min": float(vtune.min()),
        "vtune_max": float(vtune.max()),
    }

    # a phase-frequency detector slips a cycle past 2 pi, and vtune must stay in range
    figures["locked"] = bool(figures["phase_max_deg"] < 360.0
                             and TUNING[0] <= figures["vtune_min"] and figures["vtune_max"] <= TUNING[1])
    return figures


def run_ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                 stdout=stream, stderr=subprocess.STDOUT)
    trouble = [line.strip() for line in log.read_text(errors="replace").splitlines() if TROUBLE.search(line)]
    if process.returncode != 0 or trouble:
        detail = "; ".join(dict.fromkeys(trouble[:4])) or "no message"
        raise MeasurementError(f"ngspice failed on {path} (exit {process.returncode}): {detail}")


def model_lines(tables, osdi):
    return (f"vreference vref 0 {float(tables['vref']):.6g}\n"
            f"nmodel vtune vref fh fl fif ke amp lorband\n"
            f"{vamodel.card(tables, 'lorband')}")


def read_grid(path, count):
    """Columns of the tuning sweep's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the tuning sweep wrote no output")
    lines = path.read_text().splitlines()
    names = ["v-sweep", "v(fh)", "v(fif)", "v(ke)"]
    if not lines or [name.lower() for name in lines[0].split()] != names:
        raise MeasurementError(f"{path}: header is not {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: not a number in the sweep") from None
    if data.ndim != 2 or data.shape != (count, len(names)) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected {count} finite rows of {len(names)} columns")
    return {"vtune": data[:, 0], "fh": data[:, 1], "fif": data[:, 2], "ke": data[:, 3]}


def sweep_tuning(tables, osdi, folder):
    count = int(round((TUNING[1] - TUNING[0]) / GRID_STEP)) + 1
    output = folder / "tuning.dat"
    output.unlink(missing_ok=True)
    deck = (f"lorband pll tuning sweep\n"
            f"vsweep vtune 0 {TUNING[0]}\n"
            f"{model_lines(tables, osdi)}"
            f".control\npre_osdi {osdi}\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"dc vsweep {TUNING[0]} {TUNING[1]} {GRID_STEP}\n"
            f"wrdata {output} v(fh) v(fif) v(ke)\nquit\n.endc\n.end\n")
    run_ngspice(deck, folder, "tuning")
    return read_grid(output, count)


def chirp_deck(tables, osdi, output, vco, start_ghz, stop_ghz, vtune_start, waves):
    """Phase-domain loop around the model's vco output, the reference chirping from start to stop over N."""
    vref = float(tables["vref"])

    # start locked: the buffer carries R_in's current, so the filter sits a little above vtune
    filter_start = vtune_start + (vtune_start - vref) * BUFFER_OHM / SPLITTER_OHM
    stop = HOLD + RAMP + TAIL
    return (f"lorband pll chirp, {VCOS[vco][1]}\n"
            f"vfref fref 0 pwl(0 {start_ghz / DIVIDER:.9g} {HOLD:g} {start_ghz / DIVIDER:.9g} "
            f"{HOLD + RAMP:g} {stop_ghz / DIVIDER:.9g} {stop:g} {stop_ghz / DIVIDER:.9g})\n"
            f"bphase 0 phase i = {2 * math.pi * 1e9:.12g} * (v(fref) - v({output}) / {DIVIDER})\n"
            f"cphase phase 0 1 ic=0\n"
            f"bpump 0 filter i = {PUMP_A / (2 * math.pi):.12g} * v(phase)\n"
            f"cripple filter 0 {RIPPLE_F:g} ic={filter_start:.9g}\n"
            f"rzero filter zero {ZERO_OHM:g}\n"
            f"czero zero 0 {ZERO_F:g} ic={filter_start:.9g}\n"
            f"ebuffer drive 0 filter 0 1\n"
            f"rbuffer drive vtune {BUFFER_OHM:g}\n"
            f"rsplitter vtune vref {SPLITTER_OHM:g}\n"
            f"{model_lines(tables, osdi)}"
            f".control\npre_osdi {osdi}\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g} uic\n"
            f"wrdata {waves} v(phase) v(vtune) v(fref) v({output})\nquit\n.endc\n.end\n")


def run_chirp(tables, osdi, folder, vco, start_ghz, stop_ghz, vtune_start):
    output = VCOS[vco][0]
    waves = folder / f"chirp_{vco}.dat"
    waves.unlink(missing_ok=True)
    run_ngspice(chirp_deck(tables, osdi, output, vco, start_ghz, stop_ghz, vtune_start, waves),
                folder, f"chirp_{vco}")
    data = read_wrdata(waves)
    end = HOLD + RAMP + TAIL
    if data["time"][-1] < end * (1 - 1e-9):
        raise MeasurementError(f"{waves}: the run stops at {data['time'][-1]:g} s of {end:g} s")
    return lock_figures(data, output)


def find_tables(path):
    """A tables file, or the one tables.json under a run folder."""
    path = Path(path)
    if path.is_dir():
        found = sorted(path.rglob("tables.json"))
        if len(found) != 1:
            raise MeasurementError(f"{path}: expected one tables.json, found {len(found)}")
        return found[0]
    return path


def record_corner(tables_path, folder, osdi):
    tables = vamodel.read_tables(tables_path)
    grid = sweep_tuning(tables, osdi, folder)
    start, stop = chirp_span(grid)
    points = operating_points(grid, start, stop)
    fh_span = np.interp([start, stop], grid["vtune"], grid["fh"])
    result = {
        "tables": str(tables_path),
        "corner": tables["corner"],
        "source": tables["source"],
        "vtune_span": [start, stop],
        "points": {key: values.tolist() for key, values in points.items()},
    }

    for vco, gains, span in (("equivalent", points["ke"], (IF_START_GHZ, IF_STOP_GHZ)),
                             ("vco_h", points["kh"], tuple(fh_span))):
        figures = bandwidths(gains)
        figures = {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in figures.items()}
        figures["span_ghz"] = [float(span[0]), float(span[1])]
        figures["lock"] = run_chirp(tables, osdi, folder, vco, span[0], span[1], start)
        result[vco] = figures
    return result


def loop_text():
    return (f"loop: N = {DIVIDER}, Icp = {PUMP_A * 1e6:g} uA, R = {ZERO_OHM:g} ohm, C1 = {ZERO_F * 1e12:g} pF, "
            f"C2 = {RIPPLE_F * 1e12:g} pF, buffer {BUFFER_OHM:g} ohm, R_in = {SPLITTER_OHM / 1e3:g} kohm to vref\n"
            f"chirp: IF {IF_START_GHZ:.2f} to {IF_STOP_GHZ:.2f} GHz in {RAMP * 1e6:g} us after {HOLD * 1e6:g} us "
            f"at the start, {TAIL * 1e6:g} us at the top; reference chirped, divider fixed\n")


def format_record(results):
    lines = ["lorband PLL chirp record, phase-domain bench around the Verilog-A model", loop_text()]
    header = (f"{'corner':<10}{'VCO':<16}{'chirp (GHz)':<14}{'vtune (V)':<13}{'fc min':>8}{'fc max':>8}"
              f"{'ratio':>7}{'PM min':>8}{'phase':>8}{'f err':>8}  lock")
    lines += [header, f"{'':<53}{'(MHz)':>8}{'(MHz)':>8}{'':>7}{'(deg)':>8}{'(deg)':>8}{'(MHz)':>8}"]
    for result in results:
        if "error" in result:
            lines.append(f"{result['corner']:<9} failed: {result['error']}")
            continue
        for vco, (_, label) in VCOS.items():
            figures = result[vco]
            lock = figures["lock"]
            lines.append(
                f"{result['corner']:<10}{label:<16}"
                f"{figures['span_ghz'][0]:.3f}-{figures['span_ghz'][1]:.3f}".ljust(39)
                + f"{lock['vtune_min']:.3f}-{lock['vtune_max']:.3f}".ljust(13)
                + f"{figures['fc_min_mhz']:8.2f}{figures['fc_max_mhz']:8.2f}{figures['fc_ratio']:7.2f}"
                f"{figures['pm_min_deg']:8.1f}{lock['phase_max_deg']:8.1f}{lock['error_max_mhz']:8.2f}  "
                + ("yes" if lock["locked"] else "LOST"))
    lines.append("")
    lines.append("fc is the open-loop unity-gain frequency from the model's ke (equivalent VCO) or the slope of "
                 "its fh (VCO_H alone)")
    lines.append("phase and f err are the largest phase error over the run and frequency error over the chirp")

    for result in results:
        if "error" in result:
            continue
        lines += ["", f"{result['corner']}: {result['tables']}", f"  tables: {result['source']}",
                  f"  {'vtune':>7}{'f_IF':>8}{'K_E':>8}{'fc':>7}{'PM':>6}{'f_H':>8}{'K_H':>8}{'fc':>7}{'PM':>6}",
                  f"  {'(V)':>7}{'(GHz)':>8}{'(GHz/V)':>8}{'(MHz)':>7}{'(deg)':>6}{'(GHz)':>8}{'(GHz/V)':>8}"
                  f"{'(MHz)':>7}{'(deg)':>6}"]
        points = result["points"]
        for k in range(len(points["vtune"])):
            lines.append(
                f"  {points['vtune'][k]:7.3f}{points['fif'][k]:8.3f}{points['ke'][k]:8.3f}"
                f"{result['equivalent']['fc_mhz'][k]:7.2f}{result['equivalent']['pm_deg'][k]:6.1f}"
                f"{points['fh'][k]:8.3f}{points['kh'][k]:8.3f}"
                f"{result['vco_h']['fc_mhz'][k]:7.2f}{result['vco_h']['pm_deg'][k]:6.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorband.pll")
    parser.add_argument("tables", nargs="+", help="tables.json files, or model bench run folders holding one")
    parser.add_argument("--osdi", default=str(OSDI), help="compiled model")
    parser.add_argument("--out", default="build/pll", help="folder for the runs and the record")
    arguments = parser.parse_args(argv)

    osdi = Path(arguments.osdi).resolve()
    out = Path(arguments.out)
    results = []
    for number, given in enumerate(arguments.tables):
        corner = Path(given).stem if Path(given).is_file() else Path(given).name
        try:
            if not osdi.is_file():
                raise MeasurementError(f"{osdi}: no compiled model")
            path = find_tables(given)
            corner = vamodel.read_tables(path)["corner"]
            results.append(record_corner(path, (out / "chirp" / f"{number}_{corner}").resolve(), osdi))
        except MeasurementError as error:
            results.append({"corner": corner, "tables": str(given), "error": str(error)})

    text = format_record(results)
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.txt").write_text(text)
    (out / "record.json").write_text(json.dumps(results, indent=1) + "\n")
    print(text, end="")

    failed = [result["corner"] for result in results if "error" in result]
    lost = [f"{result['corner']} {VCOS[vco][1]}" for result in results if "error" not in result
            for vco in VCOS if not result[vco]["lock"]["locked"]]
    if failed:
        print(f"pll record failed at: {', '.join(failed)}")
    if lost:
        print(f"LOCK LOST: {', '.join(lost)}")
    return 1 if failed or lost else 0


if __name__ == "__main__":
    sys.exit(main())
