import math

import numpy as np

from . import measure as m
from .run import figure, main

ENDS = ["0.30", "1.50"]
LOGIC_HALF = 0.5


def enable_time(t, enable):
    supply = float(np.max(enable))
    if supply < 1.0:
        raise m.MeasurementError("the enable never rises")
    edges = m.crossings(t, enable, level=LOGIC_HALF * supply)
    if len(edges) == 0:
        raise m.MeasurementError("no enable edge")
    return float(edges[0])


def tail_settle(t, tail, tank, t_enable, tolerance=0.1):
    """Settling of the tail current, averaged over whole tank cycles so that its ripple at f and 2f cancels."""
    settled = t >= t[-1] - 5e-9
    period = 1.0 / m.frequency(t[settled], tank[settled])
    cycles = max(1, math.ceil(1e-9 / period))
    return m.settle_time(t, tail, t_enable, tolerance=tolerance, average=cycles * period)


def measure_end(waves):
    t = m.column(waves, "time")
    result = {}
    for name, enable in (("h", "v(en_h)"), ("l", "v(en_l)")):
        tank = m.column(waves, f"v(xdut.tank_{name}_p)") - m.column(waves, f"v(xdut.tank_{name}_n)")
        t_enable = enable_time(t, m.column(waves, enable))
        delay, settled = m.startup_time(t, tank, t_enable)
        result[name] = (delay, settled)
        tail = m.column(waves, f"tail_{name}")
        result[f"tail_{name}"] = tail_settle(t, tail, tank, t_enable)
    return result


def measure_run(folder):
    worst = {"h": 0.0, "l": 0.0, "tail": 0.0}
    for label in ENDS:
        end = measure_end(m.read_wrdata(folder / f"startup_{label}"))
        print(
            f"vtune {label} V: VCO_H {end['h'][0] * 1e9:.2f} ns to {end['h'][1]:.3f} V, "
            f"VCO_L {end['l'][0] * 1e9:.2f} ns to {end['l'][1]:.3f} V, "
            f"tails settle in {end['tail_h'] * 1e9:.2f} and {end['tail_l'] * 1e9:.2f} ns"
        )
        worst["h"] = max(worst["h"], end["h"][0])
        worst["l"] = max(worst["l"], end["l"][0])
        worst["tail"] = max(worst["tail"], end["tail_h"], end["tail_l"])
    figure("vco_h_ns", worst["h"] * 1e9)
    figure("vco_l_ns", worst["l"] * 1e9)
    figure("tail_settle_ns", worst["tail"] * 1e9)


if __name__ == "__main__":
    main(measure_run)
