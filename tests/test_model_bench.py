import re

import numpy as np
import pytest

from lorband import model, vamodel
from lorband.measure import MeasurementError
from lorband.sweep import POINTS


def fake_points(f_h, f_l, swing, vref=0.8952, vtune_offset=0.0):
    return [{"f_h": h * 1e9, "f_l": l * 1e9, "swing": s, "v(vtune)": float(label) + vtune_offset,
             "v(vref)": vref} for h, l, s, label in zip(f_h, f_l, swing, POINTS)]


def test_vco_l_table_reads_backwards():
    f_h = [2.40 + 0.09 * k for k in range(9)]
    f_l = [2.20 - 0.04 * k for k in range(9)]
    swing = [1.5 - 0.1 * k for k in range(9)]
    tables = model.tables_from(fake_points(f_h, f_l, swing), "tt")
    vamodel.check_tables(tables)
    assert tables["fl_ghz"][0] == pytest.approx(f_l[-1])
    assert tables["fl_ghz"][-1] == pytest.approx(f_l[0])
    assert tables["fh_ghz"] == pytest.approx(f_h)
    assert tables["swing_v"] == pytest.approx(swing)
    assert tables["vstart"] == pytest.approx(0.30) and tables["vstep"] == pytest.approx(0.15)
    assert tables["vref"] == pytest.approx(0.8952)


def test_vtune_off_the_table_grid_fails():
    points = fake_points([2.5] * 9, [2.0] * 9, [1.0] * 9, vtune_offset=1e-3)
    with pytest.raises(MeasurementError, match="off a table point"):
        model.tables_from(points, "tt")


@pytest.mark.parametrize("where", [0, 8])
def test_vref_moving_across_the_table_runs_fails(where):
    points = fake_points([2.5] * 9, [2.0] * 9, [1.0] * 9)
    points[where]["v(vref)"] += 3e-3
    with pytest.raises(MeasurementError, match="vref moves"):
        model.tables_from(points, "tt")


def test_pins_are_averaged_over_the_window():
    waves = {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9], "v(vtune)": [0.0, 0.0, 0.3, 0.4, 0.5],
             "v(vref)": [0.9, 0.9, 0.89, 0.88, 0.87]}
    waves = {name: np.array(values) for name, values in waves.items()}
    pins = model.pin_means(waves, 2e-9)
    assert pins["v(vtune)"] == pytest.approx(0.4)
    assert pins["v(vref)"] == pytest.approx(0.88)
    with pytest.raises(MeasurementError):
        model.pin_means(waves, 3.5e-9)


def test_table_deck_drives_vco_l_from_the_pins(monkeypatch):
    body, control, _ = model.split_sweep()
    control = model.with_pins(control)
    assert "set probes = ( v(vtune) v(vref) " in control
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = model.table_deck(body, control)
    assert "esplit vtune_l 0 vol='2*v(vref)-v(vtune)'" in text
    assert "lorband_pair" in text


def charge_log(labels):
    return "\n".join(f"start charge at {label} V: {float(label) * 1e-13:.6g} and {-float(label) * 2e-13:.6g} C for shifts of 0 and 0 V"
                     for label in labels)


def test_midpoint_charges_lie_between_their_neighbours():
    charges = model.start_charges("noise line\n" + charge_log(POINTS))
    assert sorted(charges) == sorted(model.MIDPOINTS)
    assert charges["0.375"][0] == pytest.approx(0.375e-13)
    assert charges["1.425"][1] == pytest.approx(-1.425 * 2e-13)


def test_missing_start_charge_fails():
    with pytest.raises(MeasurementError, match="start charges"):
        model.start_charges(charge_log(POINTS[:-1]))


def test_pair_has_no_splitter_and_a_vco_l_pin():
    pair = model.pair_subckt(model.expand((model.ROOT / "spice" / "lorband.spice").read_text()))
    assert ".subckt lorband_core_pair vdd vss vtune vtune_l vref" in pair
    assert ".subckt lorband_pair vdd vss vtune vtune_l vref" in pair
    assert "xsplit" not in pair
    assert re.search(r"^xcore vdd vss vtune vtune_l vref .* lorband_core_pair$", pair, re.MULTILINE)
    assert pair.rstrip().endswith(".ends lorband_pair")


def test_core_without_splitter_fails():
    text = (".subckt lorband_core vdd vss vtune vref ibias\nxvcoh a b c vco_core_h\n.ends lorband_core\n"
            ".subckt lorband vdd vss vtune vref ibias\nxcore vdd vss vtune vref ibias lorband_core\n.ends lorband\n")
    with pytest.raises(MeasurementError, match="splitter"):
        model.pair_subckt(text)


def test_top_level_without_core_fails():
    text = (".subckt lorband_core vdd vss vtune vref ibias\nxsplit a b c split\n.ends lorband_core\n"
            ".subckt lorband vdd vss vtune vref ibias\nxvcoh a b c vco_h\n.ends lorband\n")
    with pytest.raises(MeasurementError, match="core instance"):
        model.pair_subckt(text)


def test_sweep_deck_gives_circuit_control_and_reference():
    body, control, vref = model.split_sweep()
    assert vref == pytest.approx(0.9)
    assert control.count(model.CIRCUIT_WINDOW) == 1
    assert "set probes" in control and "xdut vdd 0 vtune vref" in body


def test_deck_without_control_block_fails(tmp_path):
    deck = tmp_path / "sweep.sp"
    deck.write_text("title\nvref vref_src 0 0.9\n.end\n")
    with pytest.raises(MeasurementError, match="control"):
        model.split_sweep(deck)


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted"])
def test_ngspice_failure_lines_are_caught(line):
    assert model.FAILED.search(line)
    assert not model.FAILED.search("Note: no compatibility mode selected!")
