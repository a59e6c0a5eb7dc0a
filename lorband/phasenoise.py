"""Phase-noise estimates for the datasheet, from the noise, sweep and tank benches of one sign-off run.

usage: python3 -m lorband.phasenoise [RUN] > build/phasenoise.rst
RUN is the spec folder of a sign-off run (default build/signoff/lorband/spec).
"""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure as m
from .noise import BOLTZMANN, index_at

CORNERS = ("tt", "ss_cold", "ff_hot")
POINTS = ("0.30", "0.90", "1.50")
OFFSETS = (("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7))

# the active devices' noise factor in Leeson's formula, an assumption
NOISE_FACTOR = 3.0

# vref may take this share of the tuning paths' budget at 1 MHz
BUDGET_DBC = -100.0
VREF_SHARE_DB = -10.0


def fm_dbc(frequency_noise, offset):
    """Single-sideband phase noise in dBc/Hz of a frequency-noise density (Hz/sqrt(Hz)) at an offset."""
    return 10 * math.log10(frequency_noise**2 / (2 * offset**2))


def frequency_noise_for(dbc, offset):
    """Frequency-noise density (Hz/sqrt(Hz)) that gives dbc at the offset."""
    return offset * math.sqrt(2 * 10 ** (dbc / 10))


def leeson(f0, q, swing, rp, offset, temperature, factor=NOISE_FACTOR):
    """Leeson's phase noise in dBc/Hz of a tank with loaded Q, differential peak swing and parallel resistance."""
    power = swing**2 / (2 * rp)
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / power
                           * (1 + (f0 / (2 * q * offset)) ** 2))


def device_densities(spectrum, frequency):
    """Each noise source's own density at the frequency, its components left out."""
    names = sorted(name for name in spectrum if name.startswith("onoise") and name != "onoise_spectrum")
    totals = [name for name in names
              if not any(name.startswith(other + sep) for other in names if other != name for sep in "._")]
    if not totals:
        raise m.MeasurementError("no noise source in the record")
    index = index_at(spectrum, frequency)
    densities = {name: float(spectrum[name][index]) for name in totals}
    total = float(spectrum["onoise_spectrum"][index])
    if abs(math.sqrt(sum(value**2 for value in densities.values())) / total - 1) > 0.02:
        raise m.MeasurementError(f"the sources do not add up to the output's noise at {frequency:g} Hz")
    return densities


def if_frequency_noise(spectrum_h, spectrum_l, k_h, k_l, frequency):
    """IF frequency-noise density (Hz/sqrt(Hz)) from both VCOs' control noise.

    Sources are independent of each other, so they add as powers, but one source that reaches both
    VCOs (vref, the shared bias) adds its two shares in amplitude, a bound whatever their signs.
    """
    high = device_densities(spectrum_h, frequency)
    low = device_densities(spectrum_l, frequency)
    return math.sqrt(sum((k_h * high.get(name, 0.0) + k_l * low.get(name, 0.0)) ** 2
                         for name in set(high) | set(low)))


def point_gains(tuning, f_h, f_l):
    """|df/dvtune| of each VCO at the bottom, middle and top of the sweep, in Hz/V."""
    tuning, f_h, f_l = (np.asarray(values, dtype=float) for values in (tuning, f_h, f_l))
    middle = int(np.argmin(abs(tuning - 0.90)))
    gains = {}
    for label, index in (("0.30", (0, 1)), ("0.90", (middle - 1, middle + 1)), ("1.50", (-2, -1))):
        low, high = index
        step = tuning[high] - tuning[low]
        gains[label] = (abs(f_h[high] - f_h[low]) / step, abs(f_l[high] - f_l[low]) / step)
    return gains


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise m.MeasurementError(f"{path}: not a number in {text!r}") from None
    if not math.isfinite(value):
        raise m.MeasurementError(f"{path}: {text} is not a finite number")
    return value


def read_figures(path):
    if not path.is_file():
        raise m.MeasurementError(f"{path}: no log")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            figures[match.group(1)] = number(match.group(2), path)
    return figures


def read_sweep(path):
    if not path.is_file():
        raise m.MeasurementError(f"{path}: no log")
    found = re.findall(r"^point (\S+) V: f_H (\S+) GHz, f_L (\S+) GHz", path.read_text(), re.MULTILINE)
    if len(found) != 9:
        raise m.MeasurementError(f"{path}: {len(found)} sweep points, expected 9")
    return {label: (number(f_h, path) * 1e9, number(f_l, path) * 1e9) for label, f_h, f_l in found}


def sweep_gains(sweep):
    """point_gains of a sweep as read_sweep gives it."""
    labels = sorted(sweep, key=float)
    return point_gains([float(label) for label in labels], [sweep[label][0] for label in labels],
                       [sweep[label][1] for label in labels])


def tuning_path_levels(folder, gains, label, offsets):
    """IF phase noise in dBc/Hz from the tuning paths at one tuning point, at each offset."""
    k_h, k_l = gains[label]
    spectrum_h = m.read_wrdata(folder / f"noise_h_{label}", scale="frequency")
    spectrum_l = m.read_wrdata(folder / f"noise_l_{label}", scale="frequency")
    levels = []
    for offset in offsets:
        noise = if_frequency_noise(spectrum_h, spectrum_l, k_h, k_l, offset)
        if not 0 < noise < math.inf:
            raise m.MeasurementError(f"{folder}: IF frequency noise {noise:g} at {label} V, {offset:g} Hz")
        levels.append(fm_dbc(noise, offset))
    return levels


DENSITIES = ("vco_l_noise_nv", "vco_h_noise_nv", "split_noise_nv")


def crossing_densities(path):
    """The noise bench's worst densities at 1 MHz over the three points, in nV/rtHz, from its post log."""
    figures = read_figures(path)
    missing = [name for name in DENSITIES if name not in figures]
    if missing:
        raise m.MeasurementError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in DENSITIES}


def crossing_levels(noise_folder, sweep_log, offset=1e6):
    """IF phase noise in dBc/Hz from the tuning paths at each point, with the gains of the sweep's log."""
    gains = sweep_gains(read_sweep(sweep_log))
    return {label: tuning_path_levels(noise_folder, gains, label, [offset])[0] for label in POINTS}


def worst_of(levels):
    """Key and value of the highest level."""
    if not levels:
        raise m.MeasurementError("no level to compare")
    if not all(math.isfinite(level) for level in levels.values()):
        raise m.MeasurementError(f"a level that is not a number among {levels}")
    key = max(levels, key=levels.get)
    return key, levels[key]


def read_tanks(path):
    if not path.is_file():
        raise m.MeasurementError(f"{path}: no log")
    found = re.findall(r"^tank (\d) .* at vtune (\S+): resonance (\S+) Hz, Rp (\S+) ohm", path.read_text(),
                       re.MULTILINE)
    tanks = {("h" if vco == "1" else "l", label): (float(resonance), float(rp))
             for vco, label, resonance, rp in found}
    missing = [(vco, label) for vco in "hl" for label in POINTS if (vco, label) not in tanks]
    if missing:
        raise m.MeasurementError(f"{path}: no tank result for {missing}")
    return tanks


def tank_swing(path, vco):
    waves = m.read_wrdata(path)
    tank = m.column(waves, f"v(xdut.tank_{vco}_p)") - m.column(waves, f"v(xdut.tank_{vco}_n)")
    return (np.max(tank) - np.min(tank)) / 2


def coil_inductance(path):
    match = re.search(r"\bl=([0-9.]+)n\b", Path(path).read_text())
    if not match:
        raise m.MeasurementError(f"{path}: no coil inductance")
    return float(match.group(1)) * 1e-9


def corner_temperatures(path=Path("signoff/lorband.limits.toml")):
    corners = tomllib.loads(path.read_text())["corner"]
    return {corner["name"]: corner["temp"] + 273.15 for corner in corners}


def tables(run):
    temperatures = corner_temperatures()
    inductance = {"h": coil_inductance("spice/vco_h.spice"), "l": coil_inductance("spice/vco_l.spice")}
    tuning_rows, tank_rows, vref_rows = [], [], []
    for corner in CORNERS:
        noise = read_figures(run / "noise" / corner / "post.log")
        sweep = read_sweep(run / "sweep" / corner / "post.log")
        tanks = read_tanks(run / "tank" / corner / "run.log")
        gains = sweep_gains(sweep)
        worst_vref = math.inf
        for label in POINTS:
            name = label.replace(".", "v")
            k_h, k_l = gains[label]
            levels = tuning_path_levels(run / "noise" / corner, gains, label, [offset for _, offset in OFFSETS])
            tuning_rows.append([corner, label, f"{k_h / 1e6:.0f}", f"{k_l / 1e6:.0f}",
                                f"{noise[f'vco_h_noise_{name}_1mhz_nv']:.1f}",
                                f"{noise[f'vco_l_noise_{name}_1mhz_nv']:.1f}"]
                               + [f"{level:.1f}" for level in levels])
            vref_gain = k_h * noise[f"vco_h_vref_gain_{name}"] + k_l * noise[f"vco_l_vref_gain_{name}"]
            worst_vref = min(worst_vref, frequency_noise_for(BUDGET_DBC + VREF_SHARE_DB, 1e6) / vref_gain)
            for vco in "hl":
                resonance, rp = tanks[(vco, label)]
                q = rp / (2 * math.pi * resonance * inductance[vco])
                f0 = sweep[label][0 if vco == "h" else 1]
                swing = tank_swing(run / "sweep" / corner / f"point_{label}", vco)
                tank_rows.append([corner, f"VCO_{vco.upper()}", label, f"{f0 / 1e9:.3f}", f"{rp:.0f}", f"{q:.1f}",
                                  f"{swing:.2f}"]
                                 + [f"{leeson(f0, q, swing, rp, offset, temperatures[corner]):.1f}"
                                    for _, offset in OFFSETS])
        vref_rows.append([corner, f"{worst_vref * 1e9:.1f}"])
    return tuning_rows, tank_rows, vref_rows


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/lorband/spec")
    try:
        tuning_rows, tank_rows, vref_rows = tables(run)
    except m.MeasurementError as error:
        sys.exit(f"phase-noise tables: {error}")
    offsets = ["100 kHz", "1 MHz", "10 MHz"]
    print(list_table(["corner", "vtune (V)", "K_H (MHz/V)", "K_L (MHz/V)", "VCO_H control at 1 MHz (nV/√Hz)",
                      "VCO_L control at 1 MHz (nV/√Hz)"] + [f"IF at {offset} (dBc/Hz)" for offset in offsets],
                     tuning_rows))
    print(list_table(["corner", "VCO", "vtune (V)", "f0 (GHz)", "Rp (ohm)", "Q", "swing (V peak)"]
                     + [f"Leeson at {offset} (dBc/Hz)" for offset in offsets], tank_rows))
    print(list_table(["corner", "vref noise at 1 MHz, at most (nV/√Hz)"], vref_rows))


if __name__ == "__main__":
    main(sys.argv)
