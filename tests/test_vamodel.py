import json
import math
from pathlib import Path

import numpy as np
import pytest

from lorband import vamodel
from lorband.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lorband.osdi"
CASES = ROOT / "tests" / "cases"

VSTART, VSTEP, VREF = 0.30, 0.15, 0.90
GRID = VSTART + VSTEP * np.arange(9)
MIDPOINTS = GRID[:-1] + VSTEP / 2


def reference_pchip(x, start, step, values):
    """Value and slope of the monotone cubic through equally spaced values, linear outside."""
    y = np.asarray(values, dtype=float)
    secants = np.diff(y) / step
    slopes = np.zeros_like(y)
    same = secants[:-1] * secants[1:] > 0
    slopes[1:-1][same] = 2 / (1 / secants[:-1][same] + 1 / secants[1:][same])
    for node, near, far in ((0, secants[0], secants[1]), (-1, secants[-1], secants[-2])):
        slope = (3 * near - far) / 2
        if np.sign(slope) != np.sign(near):
            slope = 0.0
        elif np.sign(near) != np.sign(far) and abs(slope) > 3 * abs(near):
            slope = 3 * near
        slopes[node] = slope

    x = np.atleast_1d(np.asarray(x, dtype=float))
    position = (x - start) / step
    k = np.clip(np.floor(position).astype(int), 0, len(y) - 2)
    t = position - k
    value = ((2 * t**3 - 3 * t**2 + 1) * y[k] + (-2 * t**3 + 3 * t**2) * y[k + 1]
             + step * ((t**3 - 2 * t**2 + t) * slopes[k] + (t**3 - t**2) * slopes[k + 1]))
    slope = ((6 * t**2 - 6 * t) * (y[k] - y[k + 1]) / step
             + (3 * t**2 - 4 * t + 1) * slopes[k] + (3 * t**2 - 2 * t) * slopes[k + 1])
    low, high = position < 0, position > len(y) - 1
    value[low] = y[0] + slopes[0] * (x[low] - start)
    slope[low] = slopes[0]
    value[high] = y[-1] + slopes[-1] * (x[high] - start - (len(y) - 1) * step)
    slope[high] = slopes[-1]
    return value, slope


def make_tables(fh, fl, swing, vref=VREF):
    return {
        "corner": "tt",
        "source": "made-up curves with known answers",
        "vref": vref,
        "vstart": VSTART,
        "vstep": VSTEP,
        "fh_ghz": [float(value) for value in fh],
        "fl_ghz": [float(value) for value in fl],
        "swing_v": [float(value) for value in swing],
    }


def linear_tables():
    return make_tables(2.40 + 0.55 * (GRID - VSTART), 1.90 + 0.25 * (GRID - VSTART), 0.80 - 0.20 * (GRID - VSTART))


def smooth_fh(v):
    return 2.75 + 0.35 * np.tanh((v - 0.6) / 0.35)


def smooth_fl(v):
    return 1.85 + 0.10 * v + 0.12 * v**2


def smooth_tables(vref=VREF):
    return make_tables(smooth_fh(GRID), smooth_fl(GRID), 0.5 + 0.3 * np.exp(-GRID), vref)


@pytest.fixture(scope="module")
def osdi():
    assert OSDI.is_file(), f"{OSDI} is missing; build it with make model"
    return OSDI


# reference interpolant

def test_reference_pchip_by_hand():
    # secants 1 and 2 give node slopes 0.5, 4/3 and 2.5
    value, slope = reference_pchip([0.5, 1.5, -1.0, 3.0], 0.0, 1.0, [0.0, 1.0, 3.0])
    assert value[0] == pytest.approx(0.125 * 0.5 + 0.5 - 0.125 * 4 / 3, abs=1e-12)
    assert slope[0] == pytest.approx(1.5 + 0.5 * (-0.25) + (4 / 3) * (-0.25), abs=1e-12)
    assert value[2] == pytest.approx(-0.5) and slope[2] == pytest.approx(0.5)
    assert value[3] == pytest.approx(3.0 + 2.5) and slope[3] == pytest.approx(2.5)


# known curves between the points

def test_linear_table_is_exact_between_points(osdi, tmp_path):
    tables = linear_tables()
    tuning = np.concatenate([MIDPOINTS, GRID, [0.10, 1.70]])
    result = vamodel.simulate(osdi, tables, tuning, tmp_path)

    tuning_l = 2 * VREF - tuning
    fh = 2.40 + 0.55 * (tuning - VSTART)
    fl = 1.90 + 0.25 * (tuning_l - VSTART)
    assert result["vtune"] == pytest.approx(tuning, abs=1e-9)
    assert result["fh"] == pytest.approx(fh, abs=1e-6)
    assert result["fl"] == pytest.approx(fl, abs=1e-6)
    assert result["fif"] == pytest.approx(fh - fl, abs=1e-6)
    assert result["ke"] == pytest.approx(np.full(len(tuning), 0.80), abs=1e-6)
    assert result["amp"] == pytest.approx(0.80 - 0.20 * (tuning - VSTART), abs=1e-6)


def test_smooth_curve_follows_pchip_and_its_derivative(osdi, tmp_path):
    tables = smooth_tables()
    tuning = np.concatenate([MIDPOINTS, GRID + 0.04, [0.20, 1.60]])
    result = vamodel.simulate(osdi, tables, tuning, tmp_path)

    fh, kh = reference_pchip(tuning, VSTART, VSTEP, tables["fh_ghz"])
    fl, kl = reference_pchip(2 * VREF - tuning, VSTART, VSTEP, tables["fl_ghz"])
    swing, _ = reference_pchip(tuning, VSTART, VSTEP, tables["swing_v"])
    assert result["fh"] == pytest.approx(fh, abs=1e-6)
    assert result["fl"] == pytest.approx(fl, abs=1e-6)
    assert result["fif"] == pytest.approx(fh - fl, abs=1e-6)
    assert result["ke"] == pytest.approx(kh + kl, abs=1e-5)
    assert result["amp"] == pytest.approx(swing, abs=1e-6)

    # against the curves themselves, inside the table
    inside = MIDPOINTS
    true_fif = smooth_fh(inside) - smooth_fl(2 * VREF - inside)
    true_ke = (1 - np.tanh((inside - 0.6) / 0.35) ** 2) + 0.10 + 0.24 * (2 * VREF - inside)
    assert result["fif"][:8] == pytest.approx(true_fif, abs=3e-3)
    assert result["ke"][:8] == pytest.approx(true_ke, rel=0.05)


def test_ke_is_the_slope_of_fif(osdi, tmp_path):
    centres = np.array([0.41, 0.66, 0.93, 1.22, 1.44])
    offset = 1e-4
    tuning = np.concatenate([centres, centres - offset, centres + offset])
    result = vamodel.simulate(osdi, smooth_tables(), tuning, tmp_path)
    count = len(centres)
    difference = (result["fif"][2 * count:] - result["fif"][count:2 * count]) / (2 * offset)
    assert result["ke"][:count] == pytest.approx(difference, rel=1e-3)
    assert np.all(result["ke"][:count] > 0)


# splitter

def test_vref_shift_moves_fl_argument_by_twice(osdi, tmp_path):
    shift = 0.05
    tuning = MIDPOINTS[1:-1]
    base = vamodel.simulate(osdi, smooth_tables(), np.concatenate([tuning, tuning - 2 * shift]), tmp_path / "base")
    moved = vamodel.simulate(osdi, smooth_tables(), tuning, tmp_path / "moved", vref=VREF + shift)

    count = len(tuning)
    assert moved["fl"] == pytest.approx(base["fl"][count:], abs=1e-6)
    assert moved["fh"] == pytest.approx(base["fh"][:count], abs=1e-6)
    assert np.all(np.abs(moved["fl"] - base["fl"][:count]) > 0.01)

    expected, _ = reference_pchip(2 * (VREF + shift) - tuning, VSTART, VSTEP, smooth_tables()["fl_ghz"])
    assert moved["fl"] == pytest.approx(expected, abs=1e-6)


def test_tables_taken_off_the_nominal_vref_give_their_entries_back(osdi, tmp_path):
    vref = VREF - 0.0096
    tables = smooth_tables(vref)
    result = vamodel.simulate(osdi, tables, GRID, tmp_path)
    assert result["fl"] == pytest.approx(tables["fl_ghz"][::-1], abs=1e-6)
    assert result["fh"] == pytest.approx(tables["fh_ghz"], abs=1e-6)

    # evaluated at the nominal vref, f_L's argument sits 2 * 9.6 mV above the table's grid
    nominal = vamodel.simulate(osdi, tables, GRID, tmp_path / "nominal", vref=VREF)
    assert nominal["fl"] == pytest.approx(
        reference_pchip(2 * VREF - GRID, 2 * vref - VSTART - 8 * VSTEP, VSTEP, tables["fl_ghz"])[0], abs=1e-6)
    assert np.all(nominal["fl"] > result["fl"])


def test_vref_for_each_point(osdi, tmp_path):
    references = [VREF - 0.01, VREF, VREF + 0.02]
    tuning = [0.6, 0.9, 1.2]
    each = vamodel.simulate(osdi, smooth_tables(), tuning, tmp_path / "each", vref=references)
    for index, (value, reference) in enumerate(zip(tuning, references)):
        alone = vamodel.simulate(osdi, smooth_tables(), [value], tmp_path / f"alone{index}", vref=reference)
        assert each["fl"][index] == pytest.approx(alone["fl"][0], abs=1e-9)
    with pytest.raises(MeasurementError, match="values of vref"):
        vamodel.simulate(osdi, smooth_tables(), tuning, tmp_path / "short", vref=references[:2])


# table order

@pytest.mark.parametrize("key, label", [("fh_ghz", "f_H"), ("fl_ghz", "f_L")])
def test_swapped_table_fails(key, label):
    tables = smooth_tables()
    tables[key] = tables[key][::-1]
    with pytest.raises(MeasurementError, match=label):
        vamodel.check_tables(tables)
    with pytest.raises(MeasurementError, match=label):
        vamodel.card(tables)


def test_saturating_end_with_small_dip_passes():
    tables = vamodel.read_tables(CASES / "model_tables_ss_cold.json")
    tables["fh_ghz"][7] = 3.0936
    tables["fl_ghz"][7] = 2.1513
    vamodel.check_tables(tables)


# card

def test_card_holds_every_parameter_once():
    tables = smooth_tables()
    text = vamodel.card(tables, name="vco_eq")
    assert text.startswith(".model vco_eq lorband_model ")
    pairs = [field.split("=") for field in text.replace("\n+", " ").split()[3:]]
    values = {name: float(value) for name, value in pairs}
    assert len(values) == len(pairs) == 30
    assert values["vstart"] == VSTART and values["vstep"] == VSTEP
    assert values["vref_table"] == VREF
    for index in range(9):
        assert values[f"fh{index}"] == pytest.approx(tables["fh_ghz"][index], rel=1e-9)
        assert values[f"fl{index}"] == pytest.approx(tables["fl_ghz"][index], rel=1e-9)
        assert values[f"amp{index}"] == pytest.approx(tables["swing_v"][index], rel=1e-9)


# missing or garbled tables

def broken(change):
    tables = smooth_tables()
    change(tables)
    return tables


GARBLED = {
    "no fl_ghz": (lambda t: t.pop("fl_ghz"), "lack fl_ghz"),
    "no vref": (lambda t: t.pop("vref"), "lack vref"),
    "no corner": (lambda t: t.pop("corner"), "lack corner"),
    "eight entries": (lambda t: t["fh_ghz"].pop(), "list of 9"),
    "ten entries": (lambda t: t["swing_v"].append(0.4), "list of 9"),
    "nan": (lambda t: t["fl_ghz"].__setitem__(4, float("nan")), r"fl_ghz\[4\].*not a finite number"),
    "string entry": (lambda t: t["swing_v"].__setitem__(2, "0.5"), r"swing_v\[2\].*not a finite number"),
    "string table": (lambda t: t.__setitem__("fh_ghz", "2.4 2.5"), "list of 9"),
    "null entry": (lambda t: t["fh_ghz"].__setitem__(0, None), "not a finite number"),
    "negative frequency": (lambda t: t["fl_ghz"].__setitem__(0, -1.9), "above zero"),
    "zero swing": (lambda t: t["swing_v"].__setitem__(8, 0.0), "above zero"),
    "zero step": (lambda t: t.__setitem__("vstep", 0.0), "vstep"),
    "negative step": (lambda t: t.__setitem__("vstep", -0.15), "vstep"),
    "string vref": (lambda t: t.__setitem__("vref", "0.9"), "vref"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(case):
    change, message = GARBLED[case]
    with pytest.raises(MeasurementError, match=message):
        vamodel.check_tables(broken(change))


def test_table_that_is_not_an_object_fails():
    with pytest.raises(MeasurementError, match="JSON object"):
        vamodel.check_tables([2.4, 2.5])


def test_tables_round_trip(tmp_path):
    tables = vamodel.read_tables(CASES / "model_tables_ss_cold.json")
    assert tables["corner"] == "ss_cold" and len(tables["fh_ghz"]) == 9
    vamodel.write_tables(tmp_path / "tables.json", tables)
    assert vamodel.read_tables(tmp_path / "tables.json") == tables


def test_write_refuses_bad_tables(tmp_path):
    with pytest.raises(MeasurementError, match="list of 9"):
        vamodel.write_tables(tmp_path / "tables.json", broken(lambda t: t["fh_ghz"].pop()))
    assert not (tmp_path / "tables.json").exists()


@pytest.mark.parametrize("text, message", [
    (None, "no such table file"),
    ("", "not a JSON table file"),
    ("fh_ghz = [2.4, 2.5]\n", "not a JSON table file"),
    ('{"corner": "tt", "fh_ghz": [2.4,', "not a JSON table file"),
    ("[1, 2, 3]", "JSON object"),
])
def test_bad_table_file_fails(tmp_path, text, message):
    path = tmp_path / "tables.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        vamodel.read_tables(path)


def test_table_file_with_missing_key_names_the_file(tmp_path):
    tables = smooth_tables()
    del tables["swing_v"]
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(tables))
    with pytest.raises(MeasurementError, match=r"tables\.json: .*lack swing_v"):
        vamodel.read_tables(path)


# simulator failures

def test_missing_osdi_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no compiled model"):
        vamodel.simulate(tmp_path / "none.osdi", smooth_tables(), [0.9], tmp_path)


def test_osdi_that_is_no_library_fails(tmp_path):
    fake = tmp_path / "fake.osdi"
    fake.write_text("not a shared library\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        vamodel.simulate(fake, smooth_tables(), [0.9], tmp_path / "run")


def test_model_stops_on_a_missing_entry(osdi, tmp_path):
    text = vamodel.card(smooth_tables())
    missing = " ".join(field for field in text.split(" ") if not field.startswith("fl5="))
    with pytest.raises(MeasurementError, match="every entry fl0 to fl8"):
        vamodel.run_card(osdi, missing, VREF, [0.9], tmp_path)


def test_model_stops_on_a_negative_entry(osdi, tmp_path):
    text = vamodel.card(smooth_tables()).replace("amp3=", "amp3=-")
    with pytest.raises(MeasurementError, match="amp3 is out of bounds"):
        vamodel.run_card(osdi, text, VREF, [0.9], tmp_path)


# sweep output

def write_sweep(path, rows):
    names = " ".join(vamodel.HEADER)
    lines = []
    for row in rows:
        lines += [names, " ".join(str(value) for value in row)]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_output_reads_back(tmp_path):
    path = tmp_path / "model.dat"
    write_sweep(path, [[0.3, 0.3, 2.4, 2.2, 0.2, 0.6, 0.9], [0.4, 0.4, 2.5, 2.1, 0.4, 0.8, 0.8]])
    result = vamodel.read_sweep(path, [0.3, 0.4])
    assert result["fif"] == pytest.approx([0.2, 0.4])
    assert result["ke"] == pytest.approx([0.6, 0.8])
    assert result["fl"] == pytest.approx([2.2, 2.1])


@pytest.mark.parametrize("rows, message", [
    ([[0.3, 0.3, 2.4, 2.2, 0.2, 0.6, 0.9]], "1 rows for 2"),
    ([[0.3, 0.3, 2.4, 2.2, 0.2, 0.6, 0.9], [0.4, 0.4, 2.5, 2.1, 0.4, 0.8]], "6 fields"),
    ([[0.3, 0.3, 2.4, 2.2, 0.2, 0.6, 0.9], [0.4, 0.4, 2.5, "x", 0.4, 0.8, 0.8]], "not a number"),
    ([[0.3, 0.3, 2.4, 2.2, 0.2, 0.6, 0.9], [0.4, 0.4, 2.5, "nan", 0.4, 0.8, 0.8]], "non-finite"),
    ([[0.3, 0.3, 2.4, 2.2, 0.2, 0.6, 0.9], [0.3, 0.3, 2.4, 2.2, 0.2, 0.6, 0.9]], "expected 0.4"),
])
def test_bad_sweep_output_fails(tmp_path, rows, message):
    path = tmp_path / "model.dat"
    write_sweep(path, rows)
    with pytest.raises(MeasurementError, match=message):
        vamodel.read_sweep(path, [0.3, 0.4])


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wrote no output"):
        vamodel.read_sweep(tmp_path / "model.dat", [0.3])
