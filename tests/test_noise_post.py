import numpy as np
import pytest

from lorband import measure as m
from lorband import noise

FREQS = 1e5 * 10 ** (np.arange(21) / 10)


def write_spectrum(path, level, standins=("rs_a", "rs_b"), silent=(), freqs=FREQS, gain=1.5):
    """A record with a 1/f corner at 1 MHz above a flat floor, and each stand-in at a tenth of it."""
    density = level * np.sqrt(1 + 1e6 / freqs)
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"] + [f"onoise_{name}" for name in standins]
    columns = [freqs, density, density / gain] + [np.zeros_like(freqs) if name in silent else density / 10
                                  for name in standins]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_all(folder, levels, silent=()):
    for output, prefix in noise.FILES.items():
        for point in noise.POINTS:
            write_spectrum(folder / f"{prefix}_{point}", levels[output][point], silent=silent)


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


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
    assert figures["silent_standins"] == 0


def test_a_silent_standin_is_counted(tmp_path, capsys):
    levels = {output: {point: 10e-9 for point in noise.POINTS} for output in noise.OUTPUTS}
    write_all(tmp_path, levels, silent=("rs_b",))
    noise.measure_run(tmp_path)
    output = capsys.readouterr().out
    assert "silent stand-in: rs_b (vco_l, 0.30 V)" in output
    assert "silent_standins = 9" in output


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


def test_a_record_without_standins_fails(tmp_path):
    write_spectrum(tmp_path / "record", 10e-9, standins=())
    spectrum = m.read_wrdata(tmp_path / "record", scale="frequency")
    with pytest.raises(m.MeasurementError):
        noise.silent_standins(spectrum)


def test_missing_or_garbled_record_fails(tmp_path):
    levels = {output: {point: 10e-9 for point in noise.POINTS} for output in noise.OUTPUTS}
    write_all(tmp_path, levels)
    (tmp_path / "noise_h_0.90").unlink()
    with pytest.raises(m.MeasurementError):
        noise.measure_run(tmp_path)
    write_all(tmp_path, levels)
    (tmp_path / "noise_l_1.50").write_text("time onoise_spectrum\n1 2\n3 4\n5 6\n")
    with pytest.raises(m.MeasurementError):
        noise.measure_run(tmp_path)
