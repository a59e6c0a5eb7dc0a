import math

import numpy as np
import pytest

from lorband import phasenoise


def test_budget_density_is_minus_100_dbc_at_1_mhz():
    assert phasenoise.fm_dbc(14.142, 1e6) == pytest.approx(-100.0, abs=0.01)
    assert phasenoise.frequency_noise_for(-100.0, 1e6) == pytest.approx(14.142, rel=1e-4)
    # 20 dB per decade of offset
    assert phasenoise.fm_dbc(14.142, 1e7) == pytest.approx(-120.0, abs=0.01)


def test_leeson_known_tank():
    # 3 GHz, Q 10, 1.2 V peak across 1 kohm, F 3, 300 K: about -121 dBc/Hz at 1 MHz
    level = phasenoise.leeson(3e9, 10, 1.2, 1000, 1e6, 300)
    power = 1.2**2 / 2000
    expected = 10 * math.log10(2 * 3 * phasenoise.BOLTZMANN * 300 / power * (1 + (3e9 / 2e7) ** 2))
    assert level == pytest.approx(expected, abs=1e-9)
    assert level == pytest.approx(-121.1, abs=0.1)
    # twice the swing is 6 dB less noise
    assert phasenoise.leeson(3e9, 10, 2.4, 1000, 1e6, 300) == pytest.approx(level - 6.02, abs=0.01)


@pytest.mark.parametrize("direction", [1, -1])
def test_point_gains_take_magnitudes_at_the_ends_and_middle(direction):
    tuning = [0.30 + 0.15 * k for k in range(9)]
    f_h = [2.4e9 + 1e9 * (v - 0.30) ** 2 for v in tuning]
    f_l = [2.2e9 - direction * 0.3e9 * v for v in tuning]
    gains = phasenoise.point_gains(tuning, f_h, f_l)
    assert gains["0.30"][0] == pytest.approx(1e9 * 0.15, rel=1e-6)
    assert gains["0.90"][0] == pytest.approx(1e9 * 2 * 0.60, rel=1e-6)
    assert gains["1.50"][0] == pytest.approx(1e9 * (1.2**2 - 1.05**2) / 0.15, rel=1e-6)
    for label in ("0.30", "0.90", "1.50"):
        assert gains[label][1] == pytest.approx(0.3e9, rel=1e-6)


def test_sweep_log_needs_nine_points(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("".join(f"point {0.30 + 0.15 * k:.2f} V: f_H 2.5 GHz, f_L 2.1 GHz, IF 0.4 GHz\n" for k in range(8)))
    with pytest.raises(phasenoise.m.MeasurementError, match="8 sweep points"):
        phasenoise.read_sweep(path)
    with pytest.raises(phasenoise.m.MeasurementError):
        phasenoise.read_sweep(tmp_path / "none.log")


def test_tank_log_needs_both_vcos_at_each_point(tmp_path):
    path = tmp_path / "run.log"
    lines = [f"tank {vco} (1 VCO_H, 2 VCO_L) at vtune {label}: resonance 2.5E+09 Hz, Rp 900 ohm, bias network 5 %"
             for vco in "12" for label in ("0.30", "0.90", "1.50")]
    path.write_text("\n".join(lines) + "\n")
    assert phasenoise.read_tanks(path)[("l", "0.90")] == (2.5e9, 900.0)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(phasenoise.m.MeasurementError, match="no tank result"):
        phasenoise.read_tanks(path)


def spectrum(sources, freqs=(1e5, 1e6, 1e7)):
    """A noise record with the given sources, each flat, and a component of the first."""
    record = {"frequency": np.array(freqs)}
    for name, level in sources.items():
        record[name] = np.full(len(freqs), level)
    first = next(iter(sources))
    record[first + ".id"] = np.full(len(freqs), sources[first])
    record["onoise_spectrum"] = np.full(len(freqs), math.sqrt(sum(v**2 for v in sources.values())))
    return record


def test_separate_sources_add_as_powers_and_a_shared_one_in_amplitude():
    high = spectrum({"onoise.m.xdut.xcore.xbias.xm21": 3e-9, "onoise_r.xfixture.rref": 1e-9})
    low = spectrum({"onoise_r.xdut.xcore.xsplit.xr2": 4e-9, "onoise_r.xfixture.rref": 2e-9})
    noise = phasenoise.if_frequency_noise(high, low, 1e9, 0.5e9, 1e6)
    expected = math.sqrt(3.0**2 + 2.0**2 + (1.0 + 1.0) ** 2)
    assert noise == pytest.approx(expected, rel=1e-9)
    # a bound between the powers of the two outputs and their amplitudes
    assert math.hypot(1e9 * math.hypot(3e-9, 1e-9), 0.5e9 * math.hypot(4e-9, 2e-9)) < noise
    assert noise < 1e9 * math.hypot(3e-9, 1e-9) + 0.5e9 * math.hypot(4e-9, 2e-9)


def test_sources_that_miss_the_output_noise_fail():
    record = spectrum({"onoise_r.a": 1e-9, "onoise_r.b": 1e-9})
    record["onoise_spectrum"] = record["onoise_spectrum"] * 1.1
    with pytest.raises(phasenoise.m.MeasurementError, match="add up"):
        phasenoise.device_densities(record, 1e6)
    with pytest.raises(phasenoise.m.MeasurementError, match="no analysis point"):
        phasenoise.device_densities(spectrum({"onoise_r.a": 1e-9}), 2e6)
