from . import measure as m
from .run import figure, main

F_LO = 2.8e9
F_RF = 2.1e9
F_IF = F_LO - F_RF
SETTLE = 5e-9


def measure_run(folder):
    waves = m.read_wrdata(folder / "mixer_cell")
    t = m.column(waves, "time")
    rf = m.column(waves, "v(rf_p)") - m.column(waves, "v(rf_n)")
    out = m.column(waves, "v(out_p)") - m.column(waves, "v(out_n)")

    # whole IF periods after the bias settles, so the harmonics of F_IF fit apart
    periods = int((t[-1] - SETTLE) * F_IF)
    start = t[-1] - periods / F_IF
    rf_amplitude = m.fit_lines(*m.window(t, rf, start, t[-1]), [F_RF, F_LO])[0]
    if_amplitude = m.fit_lines(*m.window(t, out, start, t[-1]), [F_IF, F_RF, F_LO])[0]
    figure("gain_db", m.dbc(if_amplitude, rf_amplitude))
    figure("if_mv", if_amplitude * 1e3)


if __name__ == "__main__":
    main(measure_run)
