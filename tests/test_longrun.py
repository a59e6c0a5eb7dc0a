import math

import numpy as np
import pytest

from lorband import longrun
from lorband import measure as m

F_H, F_L = 2.95e9, 2.14e9
TAP_H, TAP_L = 1.21, 1.08
STEP = 5e-12
NAMES = ["time", "v(xdut.tank_h_p)", "v(xdut.tank_h_n)", "v(xdut.tank_l_p)", "v(xdut.tank_l_n)",
         "v(xdut.xcore.vbias_h)", "v(xdut.xcore.vbias_l)"]


def record(shift_h=0.0, drift_l=0.0, start=3.5e-6, stop=3.8e-6):
    """Tanks at fixed frequencies, vbias_h off its operating point and vbias_l ramping, with tap ripple at 2 f."""
    t = np.arange(start, stop, STEP)
    h = 0.4 * np.sin(2 * math.pi * F_H * t)
    low = 0.3 * np.sin(2 * math.pi * F_L * t + 0.3)
    ramp = drift_l * (t - t[0]) / (t[-1] - t[0])
    return {
        "time": t,
        "v(xdut.tank_h_p)": 1.8 + h / 2,
        "v(xdut.tank_h_n)": 1.8 - h / 2,
        "v(xdut.tank_l_p)": 1.8 + low / 2,
        "v(xdut.tank_l_n)": 1.8 - low / 2,
        "v(xdut.xcore.vbias_h)": TAP_H + shift_h + 1e-4 * np.cos(4 * math.pi * F_H * t),
        "v(xdut.xcore.vbias_l)": TAP_L + ramp + 1e-4 * np.cos(4 * math.pi * F_L * t),
    }


START = {"v(xdut.xcore.vbias_h)": TAP_H, "v(xdut.xcore.vbias_l)": TAP_L}


def write_run(folder, waves):
    folder.mkdir(parents=True)
    with open(folder / "longrun", "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in np.array([waves[name] for name in NAMES]).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (folder / "start").write_text(f"v(xdut.xcore.vbias_h) {TAP_H}\nv(xdut.xcore.vbias_l) {TAP_L}\n")


def test_record_reads_frequencies_and_taps_over_whole_cycles():
    result = longrun.measure_record(record(shift_h=0.7e-3), START)
    assert result["f_if"] == pytest.approx(F_H - F_L, abs=0.05e6)
    assert result["tap_h_shift"] == pytest.approx(0.7e-3, abs=2e-6)
    assert result["tap_l_shift"] == pytest.approx(0.0, abs=2e-6)
    assert result["tap_h_drift"] == pytest.approx(0.0, abs=2e-6)


def test_drift_is_taken_between_the_first_and_last_windows():
    result = longrun.measure_record(record(drift_l=1e-3), START)
    # windows centred 50 ns from each end of a 300 ns ramp are 200 ns apart
    assert result["tap_l_drift"] == pytest.approx(1e-3 * 200 / 300, rel=0.02)
    assert result["tap_l_shift"] == pytest.approx(1e-3 * 250 / 300, rel=0.02)


def test_short_record_is_refused():
    with pytest.raises(m.MeasurementError):
        longrun.measure_record(record(stop=3.65e-6), START)


def test_compare_judges_each_point_against_the_sweep(tmp_path, monkeypatch):
    write_run(tmp_path / "runs/spec/longrun/tt_vt_0.3", record())
    write_run(tmp_path / "runs/spec/longrun/tt_vt_0.9", record(shift_h=1.5e-3))
    sweep_if = {0.30: F_H - F_L + 0.4e6, 0.90: F_H - F_L - 2.5e6}
    monkeypatch.setattr(longrun, "sweep_point", lambda folder, tuning: {"f_if": sweep_if[round(tuning, 2)]})
    lines, met = longrun.compare(tmp_path / "runs", tmp_path / "sweep")
    assert not met
    assert len(lines) == 4
    assert "IF at 0.90 V +2.50 MHz" in lines[-1]
    assert "vbias_h at 0.90 V +1.500 mV" in lines[-1]
    assert "0.30 V" not in lines[-1]


def test_missing_runs_are_an_error(tmp_path):
    with pytest.raises(m.MeasurementError):
        longrun.runs(tmp_path)
