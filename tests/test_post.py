import math

import numpy as np
import pytest

from lorband import measure as m
from lorband import startup, sweep
from lorband.run import main

STEP = 2e-12
NAMES = ["time", "v(xdut.tank_h_p)", "v(xdut.tank_h_n)", "v(xdut.tank_l_p)", "v(xdut.tank_l_n)",
         "v(if_p)", "v(if_n)", "v(gate)", "v(tap)"]
DEVICES = {"pair": ["xdut.tank_h_p", "xdut.tank_h_n", "0"]}
GATES = [("gate", "tap", "h")]


def write_start(path, tap=0.8):
    path.write_text(f"v(tap) {tap}\n")
    return {"v(tap)": tap}


def write_point(path, f_h, f_l, carrier=0.3, gate_offset=0.0, tap_shift=0.0):
    t = np.arange(sweep.SETTLE, sweep.SETTLE + 15e-9, STEP)
    h = 0.4 * np.sin(2 * math.pi * f_h * t)
    low = 0.35 * np.sin(2 * math.pi * f_l * t + 0.5)
    output = carrier * np.sin(2 * math.pi * (f_h - f_l) * t + 0.2)
    tap = 0.8 + tap_shift * (t - t[0]) / (t[-1] - t[0])
    gate = tap + gate_offset + 0.3 * np.sin(2 * math.pi * f_h * t)
    columns = [t, 1.8 + h / 2, 1.8 - h / 2, 1.8 + low / 2, 1.8 - low / 2,
               1.2 + output / 2, 1.2 - output / 2, gate, tap]
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def plan(tuning):
    f_h = 2.4e9 + 0.6e9 * (tuning - 0.3) / 1.2
    f_l = 2.2e9 - 0.35e9 * (tuning - 0.3) / 1.2
    return f_h, f_l


def test_sweep_run_prints_every_figure(tmp_path, capsys):
    for label in sweep.POINTS:
        write_point(tmp_path / f"point_{label}", *plan(float(label)),
                    carrier=0.3 if label != "0.90" else 0.2)
        write_start(tmp_path / f"start_{label}")
    sweep.measure_run(tmp_path, GATES, DEVICES)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["if_low_ghz"]) == pytest.approx(0.2, abs=1e-3)
    assert float(printed["if_high_ghz"]) == pytest.approx(1.15, abs=1e-3)
    assert float(printed["kvco_ratio"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["kvco_min_mhz_v"]) == pytest.approx(950 / 1.2, rel=0.01)
    assert float(printed["if_swing_mvppd"]) == pytest.approx(400, rel=0.02)
    assert float(printed["fh_low_ghz"]) == pytest.approx(2.4, abs=1e-3)
    assert float(printed["fl_low_ghz"]) == pytest.approx(1.85, abs=1e-3)
    assert float(printed["fl_high_ghz"]) == pytest.approx(2.2, abs=1e-3)
    assert float(printed["gate_offset_mv"]) < 0.5
    assert float(printed["tap_shift_mv"]) < 0.01
    assert float(printed["extra_edges"]) == 0


def test_worst_point_is_taken_in_both_orders():
    base = {"f_h": 2.5e9, "f_l": 2.2e9, "drift": 0.0, "swing": 0.5, "sideband": -30.0,
            "fh_feedthrough": -40.0, "fl_feedthrough": -40.0, "spur": None, "edges": 0,
            "gate_offset": 0.001, "tap_shift": 0.0002, "stress": 1.5}
    tuning = [0.3, 0.45, 0.6]
    for order in ((0, 1), (1, 0)):
        points = []
        for k in range(3):
            point = dict(base, f_if=(0.3 + 0.1 * k) * 1e9)
            points.append(point)
        worse = dict(swing=0.35, sideband=-20.0, fh_feedthrough=-22.0, stress=1.9, gate_offset=0.004,
                     tap_shift=0.0015)
        points[order[0]].update(worse)
        result = sweep.summarise(tuning, points)
        assert result["if_swing_mvppd"] == pytest.approx(350)
        assert result["sideband_dbc"] == pytest.approx(-20)
        assert result["fh_feedthrough_dbc"] == pytest.approx(-22)
        assert result["stress_max_v"] == pytest.approx(1.9)
        assert result["gate_offset_mv"] == pytest.approx(4)
        assert result["tap_shift_mv"] == pytest.approx(1.5)


def test_unsettled_gate_is_reported(tmp_path):
    write_point(tmp_path / "point", 2.5e9, 2.2e9, gate_offset=0.005)
    start = write_start(tmp_path / "start")
    point = sweep.measure_point(m.read_wrdata(tmp_path / "point"), start, GATES, DEVICES)
    assert point["gate_offset"] == pytest.approx(0.005, abs=2e-4)


def test_tap_ripple_is_no_shift(tmp_path):
    write_point(tmp_path / "point", 2.5e9, 2.2e9)
    waves = m.read_wrdata(tmp_path / "point")
    waves["v(tap)"] = waves["v(tap)"] + 0.5e-3 * np.sin(4 * math.pi * 2.5e9 * waves["time"])
    point = sweep.measure_point(waves, {"v(tap)": 0.8}, GATES, DEVICES)
    assert point["tap_shift"] < 0.05e-3


def test_gate_and_tap_off_together_are_reported(tmp_path):
    # the gate follows its tap exactly, but both sit 3 mV below the tap's operating point
    write_point(tmp_path / "point", 2.5e9, 2.2e9, tap_shift=-0.003)
    start = write_start(tmp_path / "start")
    point = sweep.measure_point(m.read_wrdata(tmp_path / "point"), start, GATES, DEVICES)
    assert point["tap_shift"] == pytest.approx(0.003, abs=1.5e-4)
    assert point["gate_offset"] == pytest.approx(0.0015, abs=2e-4)


@pytest.mark.parametrize("content", ["", "v(tap)\n", "v(tap) x\n", "v(tap) 0.8 0.9\n"])
def test_garbled_start_files_are_refused(tmp_path, content):
    path = tmp_path / "start"
    path.write_text(content)
    with pytest.raises(m.MeasurementError):
        m.read_values(path)


def test_missing_start_file_is_refused(tmp_path):
    with pytest.raises(m.MeasurementError):
        m.read_values(tmp_path / "start")


@pytest.mark.parametrize("content", ["", "time v(a)\n", "time v(a)\n0 1\n1e-12 x\n2e-12 3\n",
                                     "v(a) time\n0 1\n1 2\n2 3\n", "time v(a)\n0 1\n1e-12\n2e-12 3\n"])
def test_garbled_waveform_files_are_refused(tmp_path, content):
    path = tmp_path / "point"
    path.write_text(content)
    with pytest.raises(m.MeasurementError):
        m.read_wrdata(path)


def test_missing_file_stops_the_post_script_with_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        main(sweep.measure_run)
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert "measurement failed" in out
    assert " = " not in out


def test_dead_oscillator_is_refused(tmp_path):
    write_point(tmp_path / "point", 2.5e9, 2.2e9)
    waves = m.read_wrdata(tmp_path / "point")
    waves["v(xdut.tank_l_p)"] = np.full_like(waves["time"], 1.8)
    waves["v(xdut.tank_l_n)"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(m.MeasurementError):
        sweep.measure_point(waves, {"v(tap)": 0.8}, GATES, DEVICES)


def test_tail_ripple_does_not_read_as_unsettled():
    # 2 mA tail with 90 % ripple at a 1.85 GHz tank's frequency and 50 % at twice it, as VCO_L's
    # tail at the sf crossing; a fixed 1 ns mean holds 1.85 cycles and keeps part of the ripple
    t = np.arange(0, 45e-9, STEP)
    f_tank = 1.85e9
    tank = 0.8 * np.sin(2 * math.pi * f_tank * t)
    clean = 2e-3 * (1 - np.exp(-np.clip(t - 2e-9, 0, None) / 0.2e-9))
    tail = clean * (1 + 0.9 * np.cos(2 * math.pi * f_tank * t) + 0.5 * np.cos(4 * math.pi * f_tank * t))
    settle = startup.tail_settle(t, tail, tank, 2e-9)
    # the mean over two cycles (1.08 ns) delays a clean step's 90 % point by about half its width
    assert settle == pytest.approx(startup.tail_settle(t, clean, tank, 2e-9), abs=0.05e-9)
    assert settle < 1e-9
    with pytest.raises(m.MeasurementError, match="never settles"):
        m.settle_time(t, tail, 2e-9, tolerance=0.1, average=1e-9)
