import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
FINISH = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 4, "finish__timing__drv__max_fanout": 0}


def test_slacks_are_read_by_corner():
    text = "[INFO ORD-0030] Using 2 thread(s).\nslack slow 3.5151 0.2756\nslack fast 6.5657 -0.1194\n"
    assert flow.read_slacks(text) == {"slow": (3.5151, 0.2756), "fast": (6.5657, -0.1194)}


@pytest.mark.parametrize("slacks", [
    {"slow": (1.5, 0.30), "fast": (6.0, -0.20)},
    {"fast": (6.0, -0.20), "slow": (1.5, 0.30)},
])
def test_worst_takes_each_minimum_in_either_order(slacks):
    assert flow.worst(slacks) == (1.5, -0.20)


@pytest.mark.parametrize("slacks", [
    {"slow": (-1.5, 0.30), "fast": (2.0, 0.10)},
    {"slow": (2.0, 0.10), "fast": (-1.5, 0.30)},
])
def test_worst_keeps_the_sign(slacks):
    assert flow.worst(slacks) == (-1.5, 0.10)


@pytest.mark.parametrize("text", [
    "slack slow 3.5 0.2\n",
    "slack slow 3.5 0.2\nslack fast nan? 0.1\n",
    "slack slow 3.5 0.2\nslack fast inf 0.1\n",
    "slack slow 1e+30 0.2\nslack fast 6.5 0.1\n",
    "slack slow 3.5 0.2\nslack slow 3.4 0.2\nslack fast 6.5 0.1\n",
    "",
])
def test_missing_or_garbled_slacks_fail(text):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


def test_violations_add_every_kind():
    counts = flow.read_violations(ROUTE, FINISH)
    assert counts == {"routing_drc": 2, "antenna_nets": 1, "max_slew": 0, "max_cap": 4, "max_fanout": 0}
    assert sum(counts.values()) == 7


@pytest.mark.parametrize("route, finish", [
    ({"detailedroute__antenna__violating__nets": 0}, FINISH),
    (ROUTE, {**FINISH, "finish__timing__drv__max_cap": "ERR"}),
    (ROUTE, {**FINISH, "finish__timing__drv__max_slew": -1}),
    (ROUTE, {**FINISH, "finish__timing__drv__max_fanout": 1.5}),
])
def test_missing_or_garbled_metrics_fail(route, finish):
    with pytest.raises(flow.FlowError):
        flow.read_violations(route, finish)
