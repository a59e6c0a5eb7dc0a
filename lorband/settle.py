from . import measure as m
from .run import figure, main
from .startup import enable_time

BAND = 2e-3


def measure_run(folder):
    waves = m.read_wrdata(folder / "settle")
    t = m.column(waves, "time")
    t_enable = enable_time(t, m.column(waves, "v(en_bias)"))
    taps = [m.band_entry(t, m.column(waves, f"v(xdut.xcore.vbias_{bank})"), t_enable, BAND) for bank in "hl"]
    split = m.band_entry(t, m.column(waves, "v(xdut.xcore.vtune_l)"), t_enable, BAND)
    figure("tap_h_settle_us", taps[0] * 1e6)
    figure("tap_l_settle_us", taps[1] * 1e6)
    figure("tap_settle_us", max(taps) * 1e6)
    figure("split_settle_ns", split * 1e9)


if __name__ == "__main__":
    main(measure_run)
