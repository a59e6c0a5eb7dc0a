import math

import numpy as np
import pytest

from lorband import cosim
from lorband import measure as m

WAITS = {"CLOCK_PERIOD_NS": 10, "BIAS_WAIT_CYCLES": 20, "IF_WAIT_CYCLES": 1, "READY_WAIT_CYCLES": 4}
HIGH = 1.8
F_H, F_L = 2.95e9, 2.14e9
TAP_H, TAP_L = 1.2, 1.1
STEP = 5e-12


def logic(t, rise):
    return np.clip((t - rise) / 100e-12, 0.0, 1.0) * HIGH


def tanks(t, f_h, f_l):
    return {
        "v(xdut.tank_h_p)": 1.8 + 0.4 * np.sin(2 * math.pi * f_h * t),
        "v(xdut.tank_h_n)": 1.8 - 0.4 * np.sin(2 * math.pi * f_h * t),
        "v(xdut.tank_l_p)": 1.8 + 0.3 * np.sin(2 * math.pi * f_l * t),
        "v(xdut.tank_l_n)": 1.8 - 0.3 * np.sin(2 * math.pi * f_l * t),
    }


def sequence(edges=None, f_h=F_H, f_l=F_L, tap_h=TAP_H, stop_after_ready=20e-9):
    """A run of the controller's edges (times in s) with both VCOs running from en_h."""
    edges = {"release": 25e-9, "en_bias": 50e-9, "en_h": 250e-9, "en_l": 250e-9, "en_if": 260e-9, "ready": 300e-9} | (edges or {})
    t = np.arange(0.0, edges["ready"] + stop_after_ready, STEP)
    waves = {"time": t, "v(vdd)": np.full_like(t, HIGH)}
    for name, node in cosim.EDGES.items():
        waves[node] = logic(t, edges[name])
    waves["v(xdut.xcore.vbias_h)"] = np.full_like(t, tap_h)
    waves["v(xdut.xcore.vbias_l)"] = np.full_like(t, TAP_L)
    running = t >= edges["en_h"]
    for node, x in tanks(t, f_h, f_l).items():
        waves[node] = np.where(running, x, 1.8)
    return waves


def reference(f_h=F_H, f_l=F_L):
    t = np.arange(10e-9, 25e-9, STEP)
    return {"time": t, **tanks(t, f_h, f_l)}


START = {"v(xdut.xcore.vbias_h)": TAP_H, "v(xdut.xcore.vbias_l)": TAP_L}


def test_rise_time_is_the_half_level_crossing():
    t = np.arange(0.0, 100e-9, 10e-12)
    assert cosim.rise_time(t, logic(t, 40e-9), HIGH, "x") == pytest.approx(40.05e-9, abs=1e-12)


@pytest.mark.parametrize("x", [
    lambda t: np.full_like(t, HIGH),
    lambda t: logic(t, 20e-9) - logic(t, 50e-9),
    lambda t: logic(t, 20e-9) - logic(t, 50e-9) + logic(t, 70e-9),
    lambda t: np.zeros_like(t),
    lambda t: HIGH - logic(t, 40e-9),
])
def test_a_signal_that_is_not_one_clean_rise_fails(x):
    t = np.arange(0.0, 100e-9, 10e-12)
    with pytest.raises(m.MeasurementError):
        cosim.rise_time(t, x(t), HIGH, "x")


def test_settled_sequence_passes():
    figures = cosim.record(sequence(), reference(), START)
    assert figures["times"]["ready"] == pytest.approx(300.05e-9, abs=1e-12)
    assert figures["f_if"] == pytest.approx(F_H - F_L, rel=1e-4)
    assert figures["if_error"] == pytest.approx(0.0, abs=0.1e6)
    assert figures["step_max"] == pytest.approx(STEP, rel=1e-3)
    assert cosim.failures(figures, WAITS) == []


@pytest.mark.parametrize("shift", [3e6, -3e6])
def test_if_error_keeps_its_sign(shift):
    figures = cosim.record(sequence(f_h=F_H + shift), reference(), START)
    assert figures["if_error"] == pytest.approx(shift, abs=0.1e6)
    assert cosim.failures(figures, WAITS) == []


@pytest.mark.parametrize("f_h, f_reference", [(F_H + 6e6, F_H), (F_H, F_H + 6e6), (F_H - 6e6, F_H)])
def test_if_off_its_settled_value_fails(f_h, f_reference):
    figures = cosim.record(sequence(f_h=f_h), reference(f_h=f_reference), START)
    found = cosim.failures(figures, WAITS)
    assert len(found) == 1 and "IF" in found[0]


def test_l_shift_moves_the_if_the_other_way():
    figures = cosim.record(sequence(f_l=F_L + 6e6), reference(), START)
    assert figures["if_error"] == pytest.approx(-6e6, abs=0.1e6)


@pytest.mark.parametrize("edges, word", [
    ({"en_h": 240e-9, "en_l": 240e-9}, "en_h"),
    ({"en_l": 260e-9, "en_if": 270e-9, "ready": 310e-9}, "en_l"),
    ({"en_h": 260e-9, "en_if": 270e-9, "ready": 310e-9}, "en_l"),
    ({"en_if": 255e-9}, "en_if"),
    ({"ready": 290e-9}, "ready"),
])
def test_an_edge_sooner_than_its_wait_fails(edges, word):
    figures = cosim.record(sequence(edges), reference(), START)
    found = cosim.failures(figures, WAITS)
    assert len(found) == 1 and found[0].startswith(word)


def test_edges_a_clock_late_pass():
    edges = {"en_h": 260e-9, "en_l": 260e-9, "en_if": 280e-9, "ready": 330e-9}
    assert cosim.failures(cosim.record(sequence(edges), reference(), START), WAITS) == []


def test_tap_error_at_en_h_is_signed():
    figures = cosim.record(sequence(tap_h=TAP_H - 3e-3), reference(), START)
    assert figures["tap_h"] == pytest.approx(-3e-3, abs=1e-9)
    assert figures["tap_l"] == pytest.approx(0.0, abs=1e-9)
    lines, passed = cosim.report(figures, WAITS)
    assert passed and any("outside 2 mV" in line for line in lines)


def test_record_short_of_the_window_fails():
    with pytest.raises(m.MeasurementError):
        cosim.record(sequence(stop_after_ready=10e-9), reference(), START)


def test_missing_node_fails():
    waves = sequence()
    del waves["v(ready)"]
    with pytest.raises(m.MeasurementError):
        cosim.record(waves, reference(), START)


def write_run(folder, waves, name):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(waves)
    rows = np.column_stack([waves[key] for key in names])
    np.savetxt(folder / name, rows, header=" ".join(names), comments="")


def test_main_reports_a_pass(tmp_path, capsys):
    waves = sequence()
    keep = (np.arange(len(waves["time"])) % 20 == 0) | (waves["time"] >= 250e-9)
    write_run(tmp_path / "cosim", {key: value[keep] for key, value in waves.items()}, "sequence")
    write_run(tmp_path / "reference", reference(), "reference")
    (tmp_path / "reference" / "start").write_text(f"v(xdut.xcore.vbias_h) {TAP_H}\nv(xdut.xcore.vbias_l) {TAP_L}\n")
    waits = tmp_path / "waits.svh"
    waits.write_text("".join(f"localparam int {name} = {value};\n" for name, value in WAITS.items()))

    status = cosim.main([str(tmp_path / "cosim"), str(tmp_path / "reference"), "--waits", str(waits)])
    output = capsys.readouterr().out
    assert status == 0, output
    assert output.splitlines()[-1] == "verdict: pass"
    assert "if_error_mhz = " in output


@pytest.mark.parametrize("damage", ["no sequence", "garbled start", "no waits"])
def test_main_fails_on_missing_or_garbled_input(tmp_path, capsys, damage):
    write_run(tmp_path / "reference", reference(), "reference")
    (tmp_path / "reference" / "start").write_text("v(xdut.xcore.vbias_h) 1.2\nv(xdut.xcore.vbias_l) 1.1\n")
    waits = tmp_path / "waits.svh"
    waits.write_text("".join(f"localparam int {name} = {value};\n" for name, value in WAITS.items()))
    if damage == "garbled start":
        (tmp_path / "reference" / "start").write_text("v(xdut.xcore.vbias_h) 1.2x\n")
    if damage == "no waits":
        waits.unlink()
    if damage != "no sequence":
        waves = sequence()
        write_run(tmp_path / "cosim", waves, "sequence")

    status = cosim.main([str(tmp_path / "cosim"), str(tmp_path / "reference"), "--waits", str(waits)])
    assert status == 1
    assert capsys.readouterr().out.startswith("record failed")
