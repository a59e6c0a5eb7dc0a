import numpy as np

from . import measure as m
from .probes import GATES, STRESS_DEVICES
from .run import figure, main

POINTS = ["0.30", "0.45", "0.60", "0.75", "0.90", "1.05", "1.20", "1.35", "1.50"]
SETTLE = 13e-9


def differential(waves, positive, negative):
    return m.column(waves, f"v({positive})") - m.column(waves, f"v({negative})")


def measure_point(waves, start, gates=GATES, devices=STRESS_DEVICES, settle=SETTLE):
    keep = m.column(waves, "time") >= settle
    if np.count_nonzero(keep) < 3:
        raise m.MeasurementError("no samples after the settling time")
    clipped = {key: value[keep] for key, value in waves.items()}
    t = clipped["time"]
    tank_h = differential(clipped, "xdut.tank_h_p", "xdut.tank_h_n")
    tank_l = differential(clipped, "xdut.tank_l_p", "xdut.tank_l_n")
    output = differential(clipped, "if_p", "if_n")

    f_h = m.frequency(t, tank_h)
    f_l = m.frequency(t, tank_l)
    f_if = f_h - f_l
    if f_if <= 0:
        raise m.MeasurementError(f"f_H {f_h / 1e9:.4f} GHz is not above f_L {f_l / 1e9:.4f} GHz")

    lines = {"if": f_if, "sum": f_h + f_l, "fh": f_h, "fl": f_l}

    def resolvable(frequency):
        return all(abs(frequency - f) * (t[-1] - t[0]) >= 1.0 for f in lines.values())

    spur = abs(2 * f_l - f_h)
    if resolvable(spur):
        lines["spur"] = spur

    # the IF's own harmonics reach -18 dBc at the buffer output, and a line left out of the fit
    # leaks into its neighbours, so each is fitted wherever the window tells it from the rest
    for order in range(2, 6):
        if resolvable(order * f_if):
            lines[f"if{order}"] = order * f_if
    amplitudes = dict(zip(lines, m.fit_lines(t, output, list(lines.values()))))
    carrier = amplitudes["if"]

    # gates and taps against the tap's operating point, which the oscillation must not move; the
    # tap is taken cycle by cycle, because its ripple at 2f comes from the gates and is no shift
    offsets, shifts = [], []
    for gate, tap, tank in gates:
        reference = tank_h if tank == "h" else tank_l
        operating = m.column(start, f"v({tap})")
        gate_mean = m.cycle_mean(t, m.column(clipped, f"v({gate})"), reference)
        offsets.append(abs(gate_mean - operating))
        tap_cycles = m.cycle_means(t, m.column(clipped, f"v({tap})"), reference)
        shifts.append(float(np.max(np.abs(tap_cycles - operating))))

    stress, where = m.stress(clipped, devices)

    return {
        "f_h": f_h,
        "f_l": f_l,
        "f_if": f_if,
        "drift": m.drift(t, tank_h) - m.drift(t, tank_l),
        "swing": 2 * carrier,
        "sideband": m.dbc(amplitudes["sum"], carrier),
        "fh_feedthrough": m.dbc(amplitudes["fh"], carrier),
        "fl_feedthrough": m.dbc(amplitudes["fl"], carrier),
        "spur": m.dbc(amplitudes["spur"], carrier) if "spur" in amplitudes else None,
        "edges": m.edge_error(t, output, f_if),
        "gate_offset": max(offsets) if offsets else None,
        "tap_shift": max(shifts) if shifts else None,
        "stress": stress,
        "stress_at": where,
    }


def summarise(tuning, points):
    f_if = np.array([p["f_if"] for p in points])
    gains = m.step_gains(tuning, f_if)
    spurs = [p["spur"] for p in points if p["spur"] is not None]
    offsets = [p["gate_offset"] for p in points if p["gate_offset"] is not None]
    shifts = [p["tap_shift"] for p in points if p["tap_shift"] is not None]
    low, high = float(f_if.min()), float(f_if.max())
    result = {
        "if_low_ghz": f_if[0] / 1e9,
        "if_high_ghz": f_if[-1] / 1e9,
        "if_mid_ghz": f_if[len(f_if) // 2] / 1e9,
        "kvco_ratio": m.gain_ratio(gains),
        "kvco_min_mhz_v": float(gains.min()) / 1e6,
        "kvco_max_mhz_v": float(gains.max()) / 1e6,
        "rel_bandwidth_pct": 200 * (high - low) / (high + low),
        "if_swing_mvppd": min(p["swing"] for p in points) * 1e3,
        "sideband_dbc": max(p["sideband"] for p in points),
        "fh_feedthrough_dbc": max(p["fh_feedthrough"] for p in points),
        "fl_feedthrough_dbc": max(p["fl_feedthrough"] for p in points),
        "extra_edges": max(p["edges"] for p in points),
        "drift_mhz": max(abs(p["drift"]) for p in points) / 1e6,
        "stress_max_v": max(p["stress"] for p in points),
        "fh_low_ghz": points[0]["f_h"] / 1e9,
        "fh_high_ghz": points[-1]["f_h"] / 1e9,
        "fl_low_ghz": points[-1]["f_l"] / 1e9,
        "fl_high_ghz": points[0]["f_l"] / 1e9,
    }
    if spurs:
        result["spur_dbc"] = max(spurs)
    if offsets:
        result["gate_offset_mv"] = max(offsets) * 1e3
    if shifts:
        result["tap_shift_mv"] = max(shifts) * 1e3
    return result


def measure_run(folder, gates=GATES, devices=STRESS_DEVICES):
    tuning, points = [], []
    for label in POINTS:
        waves = m.read_wrdata(folder / f"point_{label}")
        start = m.read_values(folder / f"start_{label}")
        point = measure_point(waves, start, gates, devices)
        tuning.append(float(label))
        points.append(point)
        spur = "n/a" if point["spur"] is None else f"{point['spur']:.1f}"
        print(
            f"point {label} V: f_H {point['f_h'] / 1e9:.4f} GHz, f_L {point['f_l'] / 1e9:.4f} GHz, "
            f"IF {point['f_if'] / 1e9:.4f} GHz, swing {point['swing'] * 1e3:.0f} mVppd, "
            f"sideband {point['sideband']:.1f} dBc, f_H {point['fh_feedthrough']:.1f} dBc, "
            f"f_L {point['fl_feedthrough']:.1f} dBc, spur {spur} dBc, edges {point['edges']}, "
            f"drift {point['drift'] / 1e6:.2f} MHz, gate {point['gate_offset'] * 1e3:.2f} mV, "
            f"tap {point['tap_shift'] * 1e3:.2f} mV, stress {point['stress']:.3f} V at {point['stress_at']}"
        )
    for name, value in summarise(tuning, points).items():
        figure(name, value)


if __name__ == "__main__":
    main(measure_run)
