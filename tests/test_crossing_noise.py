import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lorband import phasenoise

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "crossing_noise"
CROSSINGS = [corner["name"] for corner in tomllib.loads((ROOT / "corners/crossings.toml").read_text())["corner"]]


def copy_case(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for path in CASE.glob("noise_[hl]_*"):
        shutil.copy(path, folder)
    shutil.copy(CASE / "post.log", folder)
    return folder


def expected_dbc(scale, k_h=0.8e9, k_l=0.4e9):
    # VCO_H's own 10 nV, VCO_L's own 20 nV, and one source of 5 and 10 nV into both
    own = (k_h * 10e-9 * scale) ** 2 + (k_l * 20e-9 * scale) ** 2
    shared = (k_h * 5e-9 + k_l * 10e-9) * scale
    return 10 * math.log10((own + shared**2) / (2 * 1e6**2))


def test_levels_at_each_point_have_a_known_answer():
    levels = phasenoise.crossing_levels(CASE, CASE / "sweep_post.log")
    # 4 Hz from each of the three, so 6.93 Hz/rtHz and -106.20 dBc/Hz at the first point
    assert levels["0.30"] == pytest.approx(-106.20, abs=0.01)
    for label, scale in (("0.30", 0.5), ("0.90", 0.75), ("1.50", 0.25)):
        assert levels[label] == pytest.approx(expected_dbc(scale), abs=1e-6)
    # a sweep twice as steep is 6 dB more
    steep = phasenoise.crossing_levels(CASE, CASE / "sweep_post_steep.log")
    assert steep["0.30"] == pytest.approx(levels["0.30"] + 20 * math.log10(2), abs=1e-6)


def test_densities_are_the_worst_that_the_bench_prints():
    assert phasenoise.crossing_densities(CASE / "post.log") == {
        "vco_l_noise_nv": 20.044, "vco_h_noise_nv": 9.71, "split_noise_nv": 17.684}


@pytest.mark.parametrize("levels, worst", [({"0.30": -104.0, "0.90": -101.5, "1.50": -109.0}, "0.90"),
                                           ({"0.30": -109.0, "0.90": -104.0, "1.50": -101.5}, "1.50"),
                                           ({"0.30": -101.5, "0.90": -109.0, "1.50": -104.0}, "0.30")])
def test_worst_is_the_highest_level_in_any_order(levels, worst):
    assert phasenoise.worst_of(levels) == (worst, -101.5)
    assert phasenoise.worst_of(dict(reversed(levels.items()))) == (worst, -101.5)


@pytest.mark.parametrize("levels", [{}, {"0.30": -104.0, "0.90": math.nan, "1.50": -109.0}])
def test_worst_of_nothing_or_of_a_nan_fails(levels):
    with pytest.raises(phasenoise.m.MeasurementError):
        phasenoise.worst_of(levels)


def test_missing_or_garbled_inputs_fail(tmp_path):
    folder = copy_case(tmp_path / "noise")
    (folder / "noise_l_0.90").unlink()
    with pytest.raises(phasenoise.m.MeasurementError, match="noise_l_0.90"):
        phasenoise.crossing_levels(folder, CASE / "sweep_post.log")

    folder = copy_case(tmp_path / "noise")
    (folder / "noise_h_1.50").write_text((CASE / "noise_h_1.50").read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(phasenoise.m.MeasurementError, match="not a number"):
        phasenoise.crossing_levels(folder, CASE / "sweep_post.log")

    sweep = tmp_path / "sweep.log"
    sweep.write_text((CASE / "sweep_post.log").read_text().replace("f_L 1.9600", "f_L 1.96O0"))
    with pytest.raises(phasenoise.m.MeasurementError, match="not a number"):
        phasenoise.crossing_levels(CASE, sweep)
    with pytest.raises(phasenoise.m.MeasurementError, match="no log"):
        phasenoise.crossing_levels(CASE, tmp_path / "none.log")

    post = tmp_path / "post.log"
    post.write_text((CASE / "post.log").read_text().replace("split_noise_nv = 17.684\n", ""))
    with pytest.raises(phasenoise.m.MeasurementError, match="no split_noise_nv"):
        phasenoise.crossing_densities(post)
    post.write_text((CASE / "post.log").read_text().replace("vco_h_noise_nv = 9.71", "vco_h_noise_nv = nan"))
    with pytest.raises(phasenoise.m.MeasurementError, match="not a finite number"):
        phasenoise.crossing_densities(post)


def write_crossings(out, steep):
    """Logs and run folders of every crossing, as make crossings leaves them."""
    for corner in CROSSINGS:
        copy_case(out / "noise" / corner / "spec" / "noise" / corner)
        (out / "noise" / f"{corner}.log").write_text((CASE / "noise_run.log").read_text().replace("CROSSING", corner))
        sweep = out / corner / "spec" / "sweep" / corner
        sweep.mkdir(parents=True)
        shutil.copy(CASE / ("sweep_post_steep.log" if corner == steep else "sweep_post.log"), sweep / "post.log")
        (out / f"{corner}.log").write_text(f"sweep {corner}: kvco_ratio=1\n")


def print_noise(out):
    return subprocess.run([sys.executable, "doc/corner_tables.py", "noise", "--out", str(out)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)


@pytest.mark.parametrize("steep", [CROSSINGS[1], CROSSINGS[-2]])
def test_printer_names_the_worst_crossing(tmp_path, steep):
    write_crossings(tmp_path, steep)
    result = print_noise(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len([line for line in lines if line.startswith(CROSSINGS[0] + " ")]) == 1
    assert f"{expected_dbc(0.75):.1f} met" in next(line for line in lines if line.startswith(CROSSINGS[0] + " "))
    assert "  20.044  " in lines[1]
    worst = expected_dbc(0.75) + 20 * math.log10(2)
    assert lines[-1] == (f"Worst crossing: {steep}, {worst:.1f} dBc/Hz at 1 MHz at vtune 0.90 V, "
                         "against -100 dBc/Hz.")
    assert f"{worst:.1f} missed" in next(line for line in lines if line.startswith(steep + " "))


def test_printer_fails_on_a_missing_or_garbled_log(tmp_path):
    write_crossings(tmp_path, CROSSINGS[0])
    (tmp_path / "noise" / CROSSINGS[3] / "spec" / "noise" / CROSSINGS[3] / "noise_l_0.30").unlink()
    post = tmp_path / CROSSINGS[5] / "spec" / "sweep" / CROSSINGS[5] / "post.log"
    post.write_text(post.read_text().replace("point 0.45", "pt 0.45"))
    (tmp_path / "noise" / f"{CROSSINGS[7]}.log").unlink()
    # a run that missed a row exits non-zero but leaves its figures
    (tmp_path / "noise" / f"{CROSSINGS[9]}.log").rename(tmp_path / "noise" / f"{CROSSINGS[9]}.log.part")
    result = print_noise(tmp_path)
    assert result.returncode == 1
    assert CROSSINGS[9] not in result.stderr
    assert f"{CROSSINGS[9]} " in next(line for line in result.stdout.splitlines() if " failed " in line)
    assert f"{CROSSINGS[3]}: " in result.stderr and "noise_l_0.30" in result.stderr
    assert f"{CROSSINGS[5]}: " in result.stderr and "8 sweep points" in result.stderr
    assert f"{CROSSINGS[7]}: noise run not run" in result.stderr
    # the others are still printed, and the worst named
    assert result.stdout.splitlines()[-1].startswith(f"Worst crossing: {CROSSINGS[0]}, ")
    assert len(result.stdout.splitlines()) == len(CROSSINGS) + 3
