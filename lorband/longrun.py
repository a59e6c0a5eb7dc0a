import argparse
import re
import sys
from pathlib import Path

from . import measure as m
from .run import figure, main as post_main
from .sweep import differential, measure_point

WINDOW = 100e-9
IF_LIMIT = 1e6
TAP_LIMIT = 1e-3
BANKS = {"h": "xdut.xcore.vbias_h", "l": "xdut.xcore.vbias_l"}


def tank(waves, bank):
    return differential(waves, f"xdut.tank_{bank}_p", f"xdut.tank_{bank}_n")


def measure_record(waves, start, window=WINDOW):
    """IF over whole tank cycles of the record's last window, and each tap's mean there and in its first window.

    Tap means are taken over whole cycles of their own tank, so the ripple that the gates put on a tap
    does not read as a shift."""
    t = m.column(waves, "time")
    if t[-1] - t[0] < 2 * window:
        raise m.MeasurementError(f"record of {(t[-1] - t[0]) * 1e9:.0f} ns is shorter than two {window * 1e9:.0f} ns windows")
    last = (t[-1] - window, t[-1])
    first = (t[0], t[0] + window)
    f_h = m.frequency(*m.window(t, tank(waves, "h"), *last))
    f_l = m.frequency(*m.window(t, tank(waves, "l"), *last))
    result = {"f_h": f_h, "f_l": f_l, "f_if": f_h - f_l}
    for bank, node in BANKS.items():
        reference = tank(waves, bank)
        tap = m.column(waves, f"v({node})")
        means = []
        for low, high in (first, last):
            keep = (t >= low) & (t <= high)
            means.append(m.cycle_mean(t[keep], tap[keep], reference[keep]))
        operating = m.column(start, f"v({node})")
        result[f"tap_{bank}_shift"] = means[1] - operating
        result[f"tap_{bank}_drift"] = means[1] - means[0]
    return result


def print_figures(result):
    figure("fh_ghz", result["f_h"] / 1e9, 7)
    figure("fl_ghz", result["f_l"] / 1e9, 7)
    figure("if_ghz", result["f_if"] / 1e9, 7)
    for bank in BANKS:
        figure(f"tap_{bank}_shift_mv", result[f"tap_{bank}_shift"] * 1e3, 4)
        figure(f"tap_{bank}_drift_mv", result[f"tap_{bank}_drift"] * 1e3, 4)


def measure_run(folder):
    print_figures(measure_record(m.read_wrdata(folder / "longrun"), m.read_values(folder / "start")))


def runs(folder):
    """Run folders of the long runs under a signoff output folder, by tuning voltage."""
    found = {}
    for path in sorted(Path(folder).glob("spec/longrun/*_vt_*")):
        match = re.search(r"_vt_([0-9.]+)$", path.name)
        if match and path.is_dir():
            found[float(match.group(1))] = path
    if not found:
        raise m.MeasurementError(f"{folder}: no long-run folders under spec/longrun")
    return found


def sweep_point(folder, tuning):
    """The sweep's own figures at one of its points, from its run folder."""
    label = f"{tuning:.2f}"
    runs_found = sorted(Path(folder).glob("spec/sweep/*"))
    if len(runs_found) != 1:
        raise m.MeasurementError(f"{folder}: expected one sweep run folder, found {len(runs_found)}")
    run = runs_found[0]
    return measure_point(m.read_wrdata(run / f"point_{label}"), m.read_values(run / f"start_{label}"))


def compare(long_folder, sweep_folder):
    lines, missed = [], []
    lines.append("vtune (V) | IF, long run (GHz) | IF, sweep (GHz) | difference (MHz) | vbias_h (mV) | vbias_l (mV) | drift h, l over the last 0.4 us (mV)")
    for tuning, folder in runs(long_folder).items():
        record = measure_record(m.read_wrdata(folder / "longrun"), m.read_values(folder / "start"))
        reference = sweep_point(sweep_folder, tuning)
        difference = record["f_if"] - reference["f_if"]
        lines.append(
            f"{tuning:.2f} | {record['f_if'] / 1e9:.5f} | {reference['f_if'] / 1e9:.5f} | {difference / 1e6:+.2f} | "
            f"{record['tap_h_shift'] * 1e3:+.3f} | {record['tap_l_shift'] * 1e3:+.3f} | "
            f"{record['tap_h_drift'] * 1e3:+.3f}, {record['tap_l_drift'] * 1e3:+.3f}"
        )
        if abs(difference) > IF_LIMIT:
            missed.append(f"IF at {tuning:.2f} V {difference / 1e6:+.2f} MHz from the sweep's")
        for bank in BANKS:
            shift = record[f"tap_{bank}_shift"]
            if abs(shift) > TAP_LIMIT:
                missed.append(f"vbias_{bank} at {tuning:.2f} V {shift * 1e3:+.3f} mV from its operating point")
    lines.append("verdict: " + ("miss, " + "; ".join(missed) if missed else "within 1 MHz and 1 mV at every point"))
    return lines, not missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorband.longrun")
    parser.add_argument("runs", type=Path, help="signoff output folder of the long runs")
    parser.add_argument("sweep", type=Path, help="signoff output folder of the sweep")
    arguments = parser.parse_args(argv)
    try:
        lines, met = compare(arguments.runs, arguments.sweep)
    except m.MeasurementError as error:
        print(f"record failed: {error}")
        return 1
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(main())
    post_main(measure_run)
