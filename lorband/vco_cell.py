from . import measure as m
from .run import figure, main

# the record written by the deck starts after the gate bias network has settled
POINTS = {"low": "0.30", "high": "1.50"}


def measure_run(folder):
    for name, vctl in POINTS.items():
        waves = m.read_wrdata(folder / f"cell_{vctl}")
        t = m.column(waves, "time")
        tank = m.column(waves, "v(tank_p)") - m.column(waves, "v(tank_n)")
        figure(f"f_{name}_ghz", m.frequency(t, tank) / 1e9)
        figure(f"swing_{name}_mvppd", (tank.max() - tank.min()) * 1e3, 4)


if __name__ == "__main__":
    main(measure_run)
