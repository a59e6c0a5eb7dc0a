from . import measure as m
from .run import figure, main
from .sweep import measure_point


def measure_run(folder):
    start = m.read_values(folder / "start")
    point = measure_point(m.read_wrdata(folder / "chain"), start)
    reference = measure_point(m.read_wrdata(folder / "reference"), start)
    figure("if_ghz", point["f_if"] / 1e9)
    figure("if_error_mhz", (point["f_if"] - reference["f_if"]) / 1e6)
    figure("fh_ghz", point["f_h"] / 1e9)
    figure("fl_ghz", point["f_l"] / 1e9)
    figure("if_swing_mvppd", point["swing"] * 1e3)
    figure("sideband_dbc", point["sideband"])
    figure("fh_feedthrough_dbc", point["fh_feedthrough"])
    figure("drift_mhz", abs(point["drift"]) / 1e6)
    figure("gate_offset_mv", point["gate_offset"] * 1e3)
    figure("tap_shift_mv", point["tap_shift"] * 1e3)
    figure("reference_tap_shift_mv", reference["tap_shift"] * 1e3)
    figure("stress_max_v", point["stress"])


if __name__ == "__main__":
    main(measure_run)
