from . import measure as m
from .run import figure, main


def differential(waves, p, n):
    return m.column(waves, f"v({p})") - m.column(waves, f"v({n})")


def measure_run(folder):
    waves = m.read_wrdata(folder / "core")
    t = m.column(waves, "time")
    f_h = m.frequency(t, differential(waves, "tank_h_p", "tank_h_n"))
    f_l = m.frequency(t, differential(waves, "tank_l_p", "tank_l_n"))
    f_if = f_h - f_l
    if f_if <= 0:
        raise m.MeasurementError(f"f_H {f_h / 1e9:.4f} GHz is not above f_L {f_l / 1e9:.4f} GHz")

    # the IF's harmonics and the tank lines are fitted with it, or they leak into its amplitude
    lines = [f_if, f_h + f_l, f_h, f_l]
    span = t[-1] - t[0]
    lines += [order * f_if for order in range(2, 6)
              if all(abs(order * f_if - f) * span >= 1.0 for f in lines)]
    carrier = m.fit_lines(t, differential(waves, "if_p", "if_n"), lines)[0]
    figure("fh_ghz", f_h / 1e9)
    figure("fl_ghz", f_l / 1e9)
    figure("if_ghz", f_if / 1e9)
    figure("if_swing_mvppd", 2 * carrier * 1e3)


if __name__ == "__main__":
    main(measure_run)
