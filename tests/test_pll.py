import json
import math

import numpy as np
import pytest

from lorband import pll
from lorband.measure import MeasurementError

TWO_PI = 2 * math.pi


def integrator(unity):
    return lambda frequency: unity / (1j * frequency)


def type_two(unity, margin_deg):
    """Integrator pair with a zero and a pole placed about unity for the given margin."""
    ratio = math.tan(math.radians(45 + margin_deg / 2))
    zero, pole = unity / ratio, unity * ratio

    def gain(frequency):
        s = 1j * np.asarray(frequency)
        shape = (1 + s / zero) / (s * s * (1 + s / pole))
        return shape / abs((1 + 1j * unity / zero) / ((1j * unity) ** 2 * (1 + 1j * unity / pole)))
    return gain


def test_crossover_of_integrator():
    unity, margin = pll.crossover(integrator(3e6))
    assert unity == pytest.approx(3e6, rel=1e-6)
    assert margin == pytest.approx(90, abs=0.01)


def test_crossover_catches_a_factor_of_two():
    unity, _ = pll.crossover(lambda frequency: 2 * integrator(3e6)(frequency))
    assert unity == pytest.approx(6e6, rel=1e-6)


def test_type_two_margin():
    unity, margin = pll.crossover(type_two(2e6, 60))
    assert unity == pytest.approx(2e6, rel=1e-6)
    assert margin == pytest.approx(60, abs=0.01)


def test_margin_below_zero_reads_negative():
    base = type_two(2e6, 30)
    # an extra pole at the crossover takes 45 degrees
    unity, margin = pll.crossover(lambda frequency: base(frequency) / (1 + 1j * np.asarray(frequency) / 2e6)
                                  * math.sqrt(2))
    assert unity == pytest.approx(2e6, rel=1e-6)
    assert margin == pytest.approx(-15, abs=0.01)


def test_crossover_outside_range_fails():
    with pytest.raises(MeasurementError):
        pll.crossover(integrator(3e6), low=1e7)
    with pytest.raises(MeasurementError):
        pll.crossover(integrator(3e6), high=1e6)


def test_crossover_of_garbled_gain_fails():
    with pytest.raises(MeasurementError):
        pll.crossover(lambda frequency: np.full(np.shape(frequency), np.nan, dtype=complex))


def test_loop_at_design_gain():
    unity, margin = pll.crossover(lambda frequency: pll.loop_gain(frequency, 1.0e9))
    assert unity == pytest.approx(2.0e6, rel=0.03)
    assert margin == pytest.approx(60, abs=1.5)

    # twice the VCO gain must move the crossover well away
    doubled, _ = pll.crossover(lambda frequency: pll.loop_gain(frequency, 2.0e9))
    assert doubled > 1.5 * unity


def test_filter_integrates_at_low_frequency():
    # the buffer keeps R_in off the filter, so both capacitors integrate the pump current
    low = pll.filter_impedance(10.0)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 10.0 * (pll.ZERO_F + pll.RIPPLE_F)), rel=0.01)
    assert pll.buffer_division() == pytest.approx(1 - pll.BUFFER_OHM / pll.SPLITTER_OHM, rel=1e-3)


def test_bandwidths_pick_worst_in_both_orders():
    for gains in ([0.7, 1.4], [1.4, 0.7]):
        figures = pll.bandwidths(gains)
        assert figures["fc_ratio"] == pytest.approx(figures["fc_max_mhz"] / figures["fc_min_mhz"])
        assert 1.6 < figures["fc_ratio"] < 2.1
        assert figures["pm_min_deg"] == pytest.approx(min(figures["pm_deg"]))
        assert figures["fc_min_mhz"] == pytest.approx(figures["fc_mhz"][gains.index(0.7)])


def test_spread_in_both_orders():
    assert pll.spread([1.0, 3.0]) == pytest.approx(3.0)
    assert pll.spread([3.0, 1.0]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        pll.spread([1.0, -2.0])
    with pytest.raises(MeasurementError):
        pll.spread([])


def tuning_grid(gain_low=1.2, gain_high=0.7):
    vtune = np.round(np.arange(0.30, 1.50 + 1e-9, pll.GRID_STEP), 6)
    gain = gain_low + (gain_high - gain_low) * (vtune - 0.30) / 1.2
    fif = 0.2 + np.concatenate([[0], np.cumsum(0.5 * (gain[1:] + gain[:-1]) * np.diff(vtune))])
    fh = 2.4 + 0.5 * (vtune - 0.30)
    return {"vtune": vtune, "fif": fif, "fh": fh, "ke": gain}


def test_chirp_span_and_points():
    grid = tuning_grid()
    start, stop = pll.chirp_span(grid)
    assert np.interp(start, grid["vtune"], grid["fif"]) == pytest.approx(0.35, abs=1e-6)
    assert np.interp(stop, grid["vtune"], grid["fif"]) == pytest.approx(1.0, abs=1e-6)
    points = pll.operating_points(grid, start, stop)
    assert len(points["vtune"]) == pll.POINTS
    assert points["kh"] == pytest.approx(np.full(pll.POINTS, 0.5), rel=1e-6)
    assert points["ke"][0] > points["ke"][-1]


def test_band_not_covered_fails():
    grid = tuning_grid()
    grid["fif"] = grid["fif"] * 0.5
    with pytest.raises(MeasurementError):
        pll.chirp_span(grid)


def test_falling_if_fails():
    grid = tuning_grid()
    middle = len(grid["fif"]) // 2
    grid["fif"][middle] = grid["fif"][middle - 1] - 0.01
    with pytest.raises(MeasurementError):
        pll.chirp_span(grid)


def test_ke_with_wrong_sign_fails():
    grid = tuning_grid()
    grid["ke"] = -grid["ke"]
    start, stop = pll.chirp_span(grid)
    with pytest.raises(MeasurementError):
        pll.operating_points(grid, start, stop)


def chirp_waves(phase_amplitude=0.5, offset_ghz=0.002, vtune_top=1.1):
    t = np.linspace(0, pll.HOLD + pll.RAMP + pll.TAIL, 2001)
    fref = np.full_like(t, 0.35 / pll.DIVIDER)
    fif = pll.DIVIDER * fref + np.where(t >= pll.HOLD, offset_ghz, -0.05)
    return {
        "time": t,
        "v(phase)": -phase_amplitude * np.sin(TWO_PI * t / 20e-6),
        "v(vtune)": np.linspace(0.45, vtune_top, len(t)),
        "v(fref)": fref,
        "v(fif)": fif,
    }


def test_lock_figures_known_answer():
    figures = pll.lock_figures(chirp_waves(), "fif")
    assert figures["phase_max_deg"] == pytest.approx(math.degrees(0.5), rel=1e-3)
    # the error before the chirp starts is left out
    assert figures["error_max_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert figures["error_end_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert figures["locked"]


def test_lock_lost_on_phase_or_range():
    assert not pll.lock_figures(chirp_waves(phase_amplitude=7.0), "fif")["locked"]
    assert not pll.lock_figures(chirp_waves(vtune_top=1.6), "fif")["locked"]


def test_lock_figures_need_their_waves():
    waves = chirp_waves()
    del waves["v(phase)"]
    with pytest.raises(MeasurementError):
        pll.lock_figures(waves, "fif")
    with pytest.raises(MeasurementError):
        pll.lock_figures(chirp_waves(), "fh")


def test_grid_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        pll.read_grid(tmp_path / "none.dat", 3)
    path = tmp_path / "tuning.dat"
    path.write_text("v-sweep v(fh) v(fif) v(ke)\n0.3 2.4 0.2 1.0\n0.4 2.5 zero 1.0\n0.5 2.6 0.4 1.0\n")
    with pytest.raises(MeasurementError):
        pll.read_grid(path, 3)
    path.write_text("v-sweep v(fh) v(fif) v(ke)\n0.3 2.4 0.2 1.0\n0.4 2.5 0.3 1.0\n")
    with pytest.raises(MeasurementError):
        pll.read_grid(path, 3)


def test_tables_folder_needs_exactly_one(tmp_path):
    with pytest.raises(MeasurementError):
        pll.find_tables(tmp_path)
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "tables.json").write_text("{}")
    with pytest.raises(MeasurementError):
        pll.find_tables(tmp_path)


def test_missing_or_garbled_tables_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"corner": "tt", "fh_ghz": [2.4] * 9}))
    for path in (tmp_path / "none.json", garbled):
        assert pll.main([str(path), "--out", str(tmp_path / "out"), "--osdi", __file__]) == 1
        record = (tmp_path / "out" / "record.txt").read_text()
        assert "failed" in record
