import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure as m
from .logic import LogicError, read_waits
from .sweep import differential

EDGES = {
    "release": "v(reset_src)",
    "en_bias": "v(en_bias_in)",
    "en_h": "v(en_h_in)",
    "en_l": "v(en_l_in)",
    "en_if": "v(en_if_in)",
    "ready": "v(ready)",
}
WINDOW = 15e-9
REFERENCE_SETTLE = 13e-9
IF_LIMIT = 5e6
TAP_BAND = 2e-3

# the bridge takes a clock edge at the simulator's next time point, so an interval between
# controller outputs can come out a few tens of picoseconds short of whole clocks
EDGE_SLACK = 0.1e-9


def rise_time(t, x, high, name):
    """Time of a logic signal's one rise through half of high. It must start low and never fall."""
    if not high > 0:
        raise m.MeasurementError(f"logic high of {high} V for {name}")
    if x[0] > 0.1 * high:
        raise m.MeasurementError(f"{name} starts at {x[0]:.3g} V, not low")
    rises = m.crossings(t, x, high / 2, "rising")
    falls = m.crossings(t, x, high / 2, "falling")
    if len(rises) != 1 or len(falls) != 0:
        raise m.MeasurementError(f"{name} rises {len(rises)} and falls {len(falls)} times, not once and never")
    return float(rises[0])


def tank_frequencies(waves, start, stop):
    """f_H and f_L over whole cycles of the tank differentials between start and stop."""
    t = m.column(waves, "time")
    if t[0] > start or t[-1] < stop:
        raise m.MeasurementError(f"the record runs from {t[0]:.4g} to {t[-1]:.4g} s, not over {start:.4g} to {stop:.4g} s")
    tanks = []
    for bank in "hl":
        x = differential(waves, f"xdut.tank_{bank}_p", f"xdut.tank_{bank}_n")
        tanks.append(m.frequency(*m.window(t, x, start, stop)))
    return tuple(tanks)


def record(sequence, reference, start):
    """Figures of the sequence run against the settled reference, times in seconds and frequencies in Hz."""
    t = m.column(sequence, "time")
    high = float(m.column(sequence, "v(vdd)")[0])
    times = {name: rise_time(t, m.column(sequence, node), high, name) for name, node in EDGES.items()}
    if times["ready"] <= times["en_bias"]:
        raise m.MeasurementError("ready rose before en_bias")

    taps = {}
    for bank in "hl":
        node = f"v(xdut.xcore.vbias_{bank})"
        taps[bank] = float(np.interp(times["en_h"], t, m.column(sequence, node))) - m.column(start, node)

    stop = times["ready"] + WINDOW
    f_h, f_l = tank_frequencies(sequence, times["ready"], stop)
    reference_h, reference_l = tank_frequencies(reference, REFERENCE_SETTLE, m.column(reference, "time")[-1])
    inside = t[(t >= times["ready"]) & (t <= stop)]

    return {
        "times": times,
        "tap_h": taps["h"],
        "tap_l": taps["l"],
        "f_h": f_h,
        "f_l": f_l,
        "f_if": f_h - f_l,
        "reference_if": reference_h - reference_l,
        "if_error": (f_h - f_l) - (reference_h - reference_l),
        "step_max": float(np.max(np.diff(inside))),
    }


def wait_times(waits):
    period = waits["CLOCK_PERIOD_NS"] * 1e-9
    return {name: waits[f"{name.upper()}_WAIT_CYCLES"] * period for name in ("bias", "if", "ready")}


def failures(figures, waits):
    """What breaks the record: an enable or ready sooner than the controller's waits, or the IF off its settled value."""
    times, wanted = figures["times"], wait_times(waits)
    found = []
    if times["en_h"] - times["en_bias"] < wanted["bias"] - EDGE_SLACK:
        found.append(f"en_h {(times['en_h'] - times['en_bias']) * 1e6:.4f} us after en_bias")
    if abs(times["en_l"] - times["en_h"]) > EDGE_SLACK:
        found.append(f"en_l {(times['en_l'] - times['en_h']) * 1e9:.3f} ns from en_h")
    first_vco = min(times["en_h"], times["en_l"])
    if times["en_if"] - first_vco < wanted["if"] - EDGE_SLACK:
        found.append(f"en_if {(times['en_if'] - first_vco) * 1e9:.3f} ns after the VCO enables")
    if times["ready"] - times["en_if"] < wanted["ready"] - EDGE_SLACK:
        found.append(f"ready {(times['ready'] - times['en_if']) * 1e9:.3f} ns after en_if")
    if abs(figures["if_error"]) > IF_LIMIT:
        found.append(f"IF {figures['if_error'] / 1e6:+.3f} MHz from its settled value")
    return found


def report(figures, waits):
    times = figures["times"]
    lines = [
        f"release_ns = {times['release'] * 1e9:.3f}",
        *(f"{name}_us = {times[name] * 1e6:.6f}" for name in ("en_bias", "en_h", "en_l", "en_if", "ready")),
        f"bias_wait_us = {(times['en_h'] - times['en_bias']) * 1e6:.6f}",
        f"if_wait_ns = {(times['en_if'] - times['en_h']) * 1e9:.3f}",
        f"ready_wait_ns = {(times['ready'] - times['en_if']) * 1e9:.3f}",
        f"tap_h_error_mv = {figures['tap_h'] * 1e3:.3f}",
        f"tap_l_error_mv = {figures['tap_l'] * 1e3:.3f}",
        f"fh_ghz = {figures['f_h'] / 1e9:.5f}",
        f"fl_ghz = {figures['f_l'] / 1e9:.5f}",
        f"if_ghz = {figures['f_if'] / 1e9:.5f}",
        f"reference_if_ghz = {figures['reference_if'] / 1e9:.5f}",
        f"if_error_mhz = {figures['if_error'] / 1e6:.3f}",
        f"window_step_max_ps = {figures['step_max'] * 1e12:.2f}",
    ]
    taps_settled = max(abs(figures["tap_h"]), abs(figures["tap_l"])) <= TAP_BAND
    lines.append(f"taps at en_h {'within' if taps_settled else 'outside'} {TAP_BAND * 1e3:g} mV of the reference's operating point")
    found = failures(figures, waits)
    lines.append("verdict: fail, " + "; ".join(found) if found else "verdict: pass")
    return lines, not found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lorband.cosim")
    parser.add_argument("sequence", type=Path, help="run folder of the cosim deck")
    parser.add_argument("reference", type=Path, help="run folder of the reference deck")
    parser.add_argument("--waits", type=Path, default=Path("rtl/lorband_waits.svh"))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.waits.is_file():
            raise LogicError(f"{arguments.waits}: no such waits table")
        waits = read_waits(arguments.waits.read_text())
        figures = record(
            m.read_wrdata(arguments.sequence / "sequence"),
            m.read_wrdata(arguments.reference / "reference"),
            m.read_values(arguments.reference / "start"),
        )
    except (m.MeasurementError, LogicError) as error:
        print(f"record failed: {error}")
        return 1
    lines, passed = report(figures, waits)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
