import pytest

from lorband import logic

TABLE = """// waits
localparam int CLOCK_PERIOD_NS = 10;
localparam int BIAS_WAIT_CYCLES = 2560;  // 25.6 us
localparam int IF_WAIT_CYCLES = 2;
localparam int READY_WAIT_CYCLES = 4;
"""


def test_waits_become_spice_times():
    text = logic.waits_spice(logic.read_waits(TABLE))
    assert ".param t_clock=10n t_bias_wait=25600n t_if_wait=20n t_ready_wait=40n" in text.splitlines()


def test_waits_follow_the_clock_period():
    text = logic.waits_spice(logic.read_waits(TABLE.replace("= 10;", "= 20;")))
    assert "t_bias_wait=51200n" in text
    assert "t_if_wait=40n" in text


@pytest.mark.parametrize("table", [
    TABLE.replace("localparam int IF_WAIT_CYCLES = 2;\n", ""),
    TABLE.replace("= 2560;", "= 25.6e2;"),
    TABLE.replace("= 4;", "= 0;"),
    TABLE + "parameter BIAS = 3;\n",
    "",
])
def test_garbled_or_missing_waits_fail(table):
    with pytest.raises(logic.LogicError):
        logic.read_waits(table)


def test_counts_are_read_exactly():
    output = "failure at 10.0 ns: en_h rose early\nfailures = 3\nchecks = 4735\n"
    assert logic.read_counts(output) == {"failures": 3, "checks": 4735}


@pytest.mark.parametrize("output", [
    "checks = 40\n",
    "failures = 0\n",
    "failures = 0\nfailures = 1\nchecks = 40\n",
    "failures = x\nchecks = 40\n",
    "failures = -1\nchecks = 40\n",
    "",
])
def test_missing_or_garbled_counts_fail(output):
    with pytest.raises(logic.LogicError):
        logic.read_counts(output)


def test_bench_outside_the_project_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert logic.main(["bench", "--out", str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().out
