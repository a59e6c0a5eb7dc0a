import pytest

from lorband import wiring
from lorband.measure import MeasurementError

CASE = wiring.Path(__file__).parent / "cases" / "wiring"


def test_core_keeps_its_instances_and_gains_the_wiring(tmp_path):
    output = tmp_path / "core.spice"
    wiring.main(CASE / "hierarchy.spice", CASE / "core.spice", output)
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt lorband_core vdd vss in out"
    assert "xa vdd vss in link cell_a" in lines and "xb vdd vss link out cell_a" in lines
    caps = {tuple(line.split()[1:3]): line.split()[3] for line in lines if line.startswith("cw")}
    # the two pieces to vss add up, and the cell's inner net counts as vss
    assert caps[("link", "vss")] == "5.25f"
    assert caps[("in", "link")] == "0.5f"
    assert caps[("vdd", "vss")] == "3f"
    assert lines[-1] == ".ends lorband_core"


def test_unnamed_top_level_net_fails(tmp_path):
    text = (CASE / "hierarchy.spice").read_text().replace("C1 in link", "C1 a_10_20# link")
    path = tmp_path / "hierarchy.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="a_10_20#"):
        wiring.main(path, CASE / "core.spice", tmp_path / "core.spice")


def test_missing_top_cell_fails(tmp_path):
    path = tmp_path / "hierarchy.spice"
    path.write_text(".subckt cell_a a b\n.ends\n")
    with pytest.raises(MeasurementError, match="lorband_core"):
        wiring.main(path, CASE / "core.spice", tmp_path / "core.spice")


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("0", 0.0), ("2p", 2e-12), ("3.25e-1f", 0.325e-15)])
def test_capacitance_units(text, value):
    assert wiring.farads(text) == pytest.approx(value)
