import math

import numpy as np
import pytest

from lorband import measure as m
from lorband import noise

FREQS = 1e5 * 10 ** (np.arange(21) / 10)
RESISTORS = {
    "vco_l": ["xdut.xcore.xsplit.xr2", "xdut.xcore.xbias.xr1", "xdut.xcore.xvcol.x17.x0"],
    "vco_h": ["xdut.xcore.xbias.xr1", "xdut.xcore.xvcoh.x19.x0"],
    "split": ["xdut.xcore.xsplit.xr2"],
}


def write_spectrum(path, level, resistors=("xdut.xcore.xsplit.xr2",), silent=(), freqs=FREQS, gain=1.5):
    """A record with a 1/f corner at 1 MHz above a flat floor, and each resistor's body at a tenth of it."""
    density = level * np.sqrt(1 + 1e6 / freqs)
    names = ["frequency", "frequency", "onoise_spectrum", "inoise_spectrum", "onoise_m.xdut.xcore.xsplit.xm1.m0"]
    columns = [freqs, freqs, density, density / gain, density / 2]
    for resistor in resistors:
        body = np.zeros_like(freqs) if resistor in silent else density / 10
        names += [f"onoise_r.{resistor}.rbody", f"onoise_r.{resistor}.rbody_thermal", f"onoise_r.{resistor}.rhead"]
        columns += [body, body, body / 100]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_all(folder, levels, silent=(), ratio=1.0, temperature=27.0):
    for output, prefix in noise.FILES.items():
        for point in noise.POINTS:
            write_spectrum(folder / f"{prefix}_{point}", levels[output][point], RESISTORS[output], silent)
    density = math.sqrt(4 * noise.BOLTZMANN * (temperature + 273.15) * 1e5) * ratio
    (folder / "probe").write_text(f"probe_ohm 100000\nprobe_density {density}\n")


def even(level=10e-9):
    return {output: {point: level for point in noise.POINTS} for output in noise.OUTPUTS}


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_density_at_reads_the_analysis_point(tmp_path):
    write_spectrum(tmp_path / "record", 10e-9)
    spectrum = m.read_wrdata(tmp_path / "record", scale="frequency")
    assert noise.density_at(spectrum, 1e6) == pytest.approx(10e-9 * np.sqrt(2), rel=1e-6)
    assert noise.density_at(spectrum, 1e5) == pytest.approx(10e-9 * np.sqrt(11), rel=1e-6)
    assert noise.density_at(spectrum, 1e7) == pytest.approx(10e-9 * np.sqrt(1.1), rel=1e-6)


def test_density_at_refuses_a_frequency_between_points(tmp_path):
    write_spectrum(tmp_path / "record", 10e-9, freqs=FREQS * 1.05)
    spectrum = m.read_wrdata(tmp_path / "record", scale="frequency")
    with pytest.raises(m.MeasurementError):
        noise.density_at(spectrum, 1e6)


@pytest.mark.parametrize("order", [(5e-9, 20e-9), (20e-9, 5e-9)])
def test_worst_point_in_either_order(tmp_path, capsys, order):
    levels = {output: {"0.30": order[0], "0.90": 8e-9, "1.50": order[1]} for output in noise.OUTPUTS}
    write_all(tmp_path, levels)
    noise.measure_run(tmp_path)
    figures = printed(capsys)
    for output in noise.OUTPUTS:
        assert figures[f"{output}_noise_nv"] == pytest.approx(20 * np.sqrt(2), rel=1e-4)
    assert figures["vco_h_noise_0v90_1mhz_nv"] == pytest.approx(8 * np.sqrt(2), rel=1e-4)
    assert figures["split_vref_gain_1v50"] == pytest.approx(1.5, rel=1e-6)
    assert figures["silent_resistors"] == 0
    assert figures["poly_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.0, 0.5, 2.0])
def test_probe_ratio_reads_the_kit_resistor_against_4ktr(tmp_path, capsys, ratio):
    write_all(tmp_path, even(), ratio=ratio)
    noise.measure_run(tmp_path)
    assert printed(capsys)["poly_noise_ratio"] == pytest.approx(ratio, abs=1e-6)


def test_resistor_head_and_body_add_as_powers(tmp_path):
    write_spectrum(tmp_path / "record", 10e-9, RESISTORS["vco_l"])
    spectrum = m.read_wrdata(tmp_path / "record", scale="frequency")
    found = noise.poly_resistors(spectrum, noise.PATHS["vco_l"])
    assert sorted(found) == sorted(RESISTORS["vco_l"])
    body = 10e-9 * np.sqrt(2) / 10
    assert found["xdut.xcore.xbias.xr1"] == pytest.approx(body * math.hypot(1, 0.01), rel=1e-6)


def test_a_silent_resistor_is_counted(tmp_path, capsys):
    write_all(tmp_path, even(), silent=("xdut.xcore.xbias.xr1",))
    noise.measure_run(tmp_path)
    output = capsys.readouterr().out
    assert "poly resistor xdut.xcore.xbias.xr1 at vco_l, 0.30 V: 0.000 nV/rtHz at 1 MHz (silent)" in output
    # three points at each of the two outputs that the bias cell steers
    assert "silent_resistors = 6" in output


def test_a_cell_with_no_resistor_in_the_record_fails(tmp_path):
    write_spectrum(tmp_path / "record", 10e-9, ["xdut.xcore.xsplit.xr2", "xdut.xcore.xbias.xr1"])
    spectrum = m.read_wrdata(tmp_path / "record", scale="frequency")
    with pytest.raises(m.MeasurementError, match="xdut.xcore.xvcol"):
        noise.poly_resistors(spectrum, noise.PATHS["vco_l"])


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_vref_gain_is_output_over_referred_noise(tmp_path, gain):
    write_spectrum(tmp_path / "record", 10e-9, gain=gain)
    spectrum = m.read_wrdata(tmp_path / "record", scale="frequency")
    assert noise.vref_gain(spectrum) == pytest.approx(gain, rel=1e-6)


def test_a_record_without_referred_noise_fails(tmp_path):
    write_spectrum(tmp_path / "record", 10e-9)
    spectrum = m.read_wrdata(tmp_path / "record", scale="frequency")
    del spectrum["inoise_spectrum"]
    with pytest.raises(m.MeasurementError):
        noise.vref_gain(spectrum)


def test_missing_or_garbled_record_fails(tmp_path):
    write_all(tmp_path, even())
    (tmp_path / "noise_h_0.90").unlink()
    with pytest.raises(m.MeasurementError):
        noise.measure_run(tmp_path)
    write_all(tmp_path, even())
    (tmp_path / "noise_l_1.50").write_text("time onoise_spectrum\n1 2\n3 4\n5 6\n")
    with pytest.raises(m.MeasurementError):
        noise.measure_run(tmp_path)
    write_all(tmp_path, even())
    (tmp_path / "probe").write_text("probe_ohm 100000\n")
    with pytest.raises(m.MeasurementError, match="probe_density"):
        noise.measure_run(tmp_path)
