import pytest

from lorband import measure as m
from lorband import sweep_table
from lorband.sweep import POINTS


def point_line(vtune, f_if, stress=1.8, device="vco_h varactor n"):
    f_l = 2.2 - 0.1 * (vtune - 0.3)
    return (f"point {vtune:.2f} V: f_H {f_l + f_if:.4f} GHz, f_L {f_l:.4f} GHz, IF {f_if:.4f} GHz, "
            f"swing 900 mVppd, sideband -30.0 dBc, f_H -60.0 dBc, f_L -60.0 dBc, spur n/a dBc, edges 0, "
            f"drift 0.10 MHz, gate 0.20 mV, tap 0.05 mV, stress {stress:.3f} V at {device}")


def write_log(path, lines):
    path.write_text("\n".join(lines + ["if_low_ghz = 0.2", "stress_max_v = 1.9"]) + "\n")
    return path


def linear_lines():
    return [point_line(float(label), 0.2 + (float(label) - 0.3) * 0.8, stress=1.7 + 0.01 * index)
            for index, label in enumerate(POINTS)]


def test_step_gain_of_a_straight_tuning_law(tmp_path):
    points = sweep_table.read_points(write_log(tmp_path / "post.log", linear_lines()))
    rows = sweep_table.table(points).splitlines()
    assert len(rows) == 2 + len(POINTS)
    first, last = rows[2].split("|"), rows[-1].split("|")
    assert first[1].strip() == "0.30"
    assert first[5].strip() == "800"
    assert last[5].strip() == ""
    assert first[8].strip() == "1.700 (vco_h varactor n)"
    assert last[8].strip() == "1.780 (vco_h varactor n)"


def test_falling_law_gives_negative_gains(tmp_path):
    lines = [point_line(float(label), 1.2 - (float(label) - 0.3) * 0.8) for label in POINTS]
    rows = sweep_table.table(sweep_table.read_points(write_log(tmp_path / "post.log", lines))).splitlines()
    assert rows[2].split("|")[5].strip() == "-800"


def test_points_out_of_order_fail(tmp_path):
    lines = linear_lines()
    lines[0], lines[1] = lines[1], lines[0]
    with pytest.raises(m.MeasurementError, match="expected"):
        sweep_table.read_points(write_log(tmp_path / "post.log", lines))


def test_garbled_point_fails(tmp_path):
    lines = linear_lines()
    lines[4] = lines[4].replace("stress", "strain")
    with pytest.raises(m.MeasurementError, match="0.75, 1.05, .* read of 9 reported"):
        sweep_table.read_points(write_log(tmp_path / "post.log", lines))


def test_missing_log_fails(tmp_path):
    with pytest.raises(m.MeasurementError, match="no log"):
        sweep_table.read_points(tmp_path / "post.log")


def test_command_exits_non_zero_without_a_run(tmp_path):
    with pytest.raises(SystemExit) as stop:
        sweep_table.main([str(tmp_path)])
    assert stop.value.code != 0
