import math

import numpy as np
import pytest

from lorband import measure as m
from lorband import sweep

STEP = 2e-12


def tone(t, f, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * math.pi * f * t + phase)


def tank_waves(t, f_h, f_l, output):
    """Both tanks at 0.4 V differential peak and a differential output around 1 V."""
    waves = {
        "time": t,
        "v(xdut.tank_h_p)": 1.8 + tone(t, f_h, 0.2),
        "v(xdut.tank_h_n)": 1.8 - tone(t, f_h, 0.2),
        "v(xdut.tank_l_p)": 1.8 + tone(t, f_l, 0.2, 1.0),
        "v(xdut.tank_l_n)": 1.8 - tone(t, f_l, 0.2, 1.0),
        "v(if_p)": 1.0 + 0.5 * output,
    }
    waves["v(if_n)"] = 2.0 - waves["v(if_p)"]
    return waves


def test_frequency_of_clean_sine():
    t = np.arange(0, 15e-9, STEP)
    assert m.frequency(t, tone(t, 0.35e9, phase=0.3)) == pytest.approx(0.35e9, abs=0.1e6)
    assert m.frequency(t, tone(t, 3.05e9, 0.4)) == pytest.approx(3.05e9, abs=0.1e6)


def test_rising_and_falling_crossings_differ_by_half_period():
    t = np.arange(0, 10e-9, STEP)
    x = tone(t, 1e9)
    rising = m.crossings(t, x, edge="rising")
    falling = m.crossings(t, x, edge="falling")
    assert rising[0] == pytest.approx(1e-9, abs=1e-14)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_f1_case_lines_at_known_frequencies():
    t = np.arange(0, 25e-9, STEP)
    f_h, f_l = 2.44e9, 2.09e9
    carrier = 0.25
    waves = tank_waves(t, f_h, f_l, tone(t, f_h - f_l, carrier, 0.7)
                       + tone(t, f_h + f_l, carrier * 10 ** (-12 / 20), 2.1)
                       + tone(t, f_h, carrier * 10 ** (-20 / 20), 0.2))
    devices = {"pair": ["xdut.tank_h_p", "xdut.tank_h_n", "0"]}
    point = sweep.measure_point(waves, {}, gates=[], devices=devices)
    assert point["f_if"] == pytest.approx(0.35e9, abs=1e6)
    assert point["swing"] / 2 == pytest.approx(carrier, rel=0.02)
    assert 10 ** (point["sideband"] / 20) == pytest.approx(10 ** (-12 / 20), rel=0.02)
    assert 10 ** (point["fh_feedthrough"] / 20) == pytest.approx(10 ** (-20 / 20), rel=0.02)
    assert point["fl_feedthrough"] < -40
    # the output's own crossings would read the IF wrong
    output = waves["v(if_p)"] - waves["v(if_n)"]
    assert point["edges"] > 0
    assert abs(m.frequency(t, output) - 0.35e9) > 50e6


def test_clean_output_has_no_extra_edges():
    t = np.arange(0, 15e-9, STEP)
    assert m.edge_error(t, tone(t, 0.35e9, 0.3, 0.4), 0.35e9) == 0
    assert m.edge_error(t, tone(t, 0.70e9, 0.3, 0.4), 0.35e9) > 0
    assert m.edge_error(t, tone(t, 0.175e9, 0.3, 0.4), 0.35e9) > 0


def test_fit_refuses_unresolved_lines():
    t = np.arange(0, 15e-9, STEP)
    with pytest.raises(m.MeasurementError):
        m.fit_lines(t, tone(t, 1e9), [1.0e9, 1.03e9])


def test_step_gains_and_ratio_in_both_orders():
    tuning = [0.3, 0.45, 0.6]
    gains = m.step_gains(tuning, [1.0e9, 1.15e9, 1.45e9])
    assert gains == pytest.approx([1e9, 2e9])
    assert m.gain_ratio([1e9, 2e9]) == pytest.approx(2.0)
    assert m.gain_ratio([2e9, 1e9]) == pytest.approx(2.0)
    assert m.gain_ratio([3e9, 1e9, 2e9]) == pytest.approx(3.0)


def test_step_that_does_not_rise_gives_ratio_below_one():
    assert m.gain_ratio([1e9, -0.2e9]) < 1
    assert m.gain_ratio([-0.2e9, 1e9]) < 1
    assert m.gain_ratio([1e9, 0.0]) < 1


def test_step_gains_refuse_unordered_tuning():
    with pytest.raises(m.MeasurementError):
        m.step_gains([0.45, 0.3], [1e9, 2e9])


def test_drift_sign_and_size():
    t = np.arange(0, 15e-9, STEP)
    rate = 2e6 / 7.5e-9
    phase = 2 * math.pi * (1e9 * t + 0.5 * rate * t ** 2)
    assert m.drift(t, np.sin(phase)) == pytest.approx(2e6, rel=0.1)
    falling = 2 * math.pi * (1e9 * t - 0.5 * rate * t ** 2)
    assert m.drift(t, np.sin(falling)) == pytest.approx(-2e6, rel=0.1)


def test_startup_time_of_a_linear_ramp():
    t = np.arange(0, 40e-9, STEP)
    t_enable = 2e-9
    ramp = np.clip((t - t_enable) / 10e-9, 0, 1)
    x = 0.4 * ramp * np.sin(2 * math.pi * 2.5e9 * t) + 1e-4 * np.sin(2 * math.pi * 2.5e9 * t)
    delay, settled = m.startup_time(t, x, t_enable)
    assert settled == pytest.approx(0.4, rel=0.01)
    assert delay == pytest.approx(9e-9, abs=0.3e-9)


def test_startup_time_refuses_an_unsettled_envelope():
    t = np.arange(0, 30e-9, STEP)
    x = (t / 30e-9) * np.sin(2 * math.pi * 2.5e9 * t) + 1e-4
    with pytest.raises(m.MeasurementError):
        m.startup_time(t, x, 1e-9)


def test_stress_takes_the_worst_device_in_both_orders():
    t = np.arange(0, 2e-9, STEP)
    waves = {"v(a)": 1.8 + tone(t, 1e9, 0.3), "v(b)": 1.8 - tone(t, 1e9, 0.3),
             "v(c)": np.full_like(t, 0.8), "v(d)": np.full_like(t, 0.3)}
    small = ["a", "c"]
    large = ["b", "d"]
    for devices in ({"small": small, "large": large}, {"large": large, "small": small}):
        worst, where = m.stress(waves, devices)
        assert where == "large"
        assert worst == pytest.approx(1.8, abs=0.01)
    worst, _ = m.stress(waves, {"to_ground": ["a", "0"]})
    assert worst == pytest.approx(2.1, abs=0.01)


def test_stress_refuses_missing_node():
    with pytest.raises(m.MeasurementError):
        m.stress({"v(a)": np.zeros(4)}, {"pair": ["a", "missing"]})
    with pytest.raises(m.MeasurementError):
        m.stress({"v(a)": np.zeros(4)}, {})


def test_settle_time_of_a_step():
    t = np.arange(0, 30e-9, 10e-12)
    current = np.where(t < 5e-9, 0.0, 1.0 - np.exp(-(t - 5e-9) / 2e-9))
    settle = m.settle_time(t, current, 5e-9, tolerance=0.1, average=0.2e-9)
    assert settle == pytest.approx(2e-9 * math.log(10), abs=0.2e-9)


def test_cycle_mean_over_whole_cycles():
    t = np.arange(0, 10e-9, STEP)
    reference = tone(t, 2.5e9)
    assert m.cycle_mean(t, 0.7 + tone(t, 2.5e9, 0.3), reference) == pytest.approx(0.7, abs=1e-3)


def test_band_entry_of_an_exponential():
    t = np.arange(0, 30e-6, 2e-9)
    x = np.where(t < 1e-6, 0.0, 1.2 * (1 - np.exp(-(t - 1e-6) / 2e-6)))
    entry = m.band_entry(t, x, 1e-6, 2e-3, hold=0.05)
    # the band is judged against the last sample, which is itself 2e-7 short of 1.2 V
    assert entry == pytest.approx(2e-6 * math.log(1.2 / 2e-3), rel=0.02)


def test_band_entry_refuses_a_value_still_moving():
    t = np.arange(0, 10e-6, 2e-9)
    with pytest.raises(m.MeasurementError):
        m.band_entry(t, t / 10e-6, 0.0, 2e-3)


def test_if_harmonic_beside_a_tank_line_is_not_read_as_feedthrough():
    t = np.arange(0, 15e-9, STEP)
    f_h, f_l = 2.85e9, 2.18e9
    f_if = f_h - f_l
    carrier = 0.4
    # third harmonic of the IF 170 MHz below f_L, f_L itself at -70 dBc
    waves = tank_waves(t, f_h, f_l, tone(t, f_if, carrier, 0.7)
                       + tone(t, 3 * f_if, carrier * 10 ** (-27 / 20), 1.3)
                       + tone(t, f_l, carrier * 10 ** (-70 / 20), 0.4))
    point = sweep.measure_point(waves, {}, gates=[], devices={"pair": ["xdut.tank_h_p", "xdut.tank_h_n", "0"]}, settle=0)
    assert point["fl_feedthrough"] == pytest.approx(-70, abs=3)
    assert point["fh_feedthrough"] < -60
    assert point["swing"] / 2 == pytest.approx(carrier, rel=0.01)
