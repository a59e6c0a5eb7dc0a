import numpy as np

from . import measure as m
from .run import figure, main
from .startup import enable_time

SPAN = 2e-9


def measure_run(folder):
    waves = m.read_wrdata(folder / "disturb")
    t = m.column(waves, "time")
    tank = m.column(waves, "v(xdut.tank_h_p)") - m.column(waves, "v(xdut.tank_h_n)")
    t_edge = enable_time(t, m.column(waves, "v(en_l)"))

    before = m.frequency(*m.window(t, tank, t_edge - 8e-9, t_edge))
    starts = np.arange(t_edge, t[-1] - SPAN, SPAN / 2)
    shift = max(abs(m.frequency(*m.window(t, tank, start, start + SPAN), min_cycles=2) - before) for start in starts)

    times, peaks = m.envelope(*m.window(t, tank, t_edge - 8e-9, t[-1]))
    settled = float(np.mean(peaks[times < t_edge]))
    step = float(np.max(np.abs(peaks[times >= t_edge] - settled)))

    figure("fh_before_ghz", before / 1e9)
    figure("fh_shift_mhz", shift / 1e6)
    figure("amplitude_step_pct", 100 * step / settled)


if __name__ == "__main__":
    main(measure_run)
