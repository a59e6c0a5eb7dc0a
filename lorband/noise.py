import math
import os
import re

from . import measure as m
from .run import figure, main

BOLTZMANN = 1.380649e-23
POINTS = ("0.30", "0.90", "1.50")
OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
OUTPUTS = ("vco_l", "vco_h", "split")
FILES = {"vco_l": "noise_l", "vco_h": "noise_h", "split": "noise_split"}

# the cells whose poly resistors steer each output
PATHS = {
    "vco_l": ("xdut.xcore.xsplit", "xdut.xcore.xbias", "xdut.xcore.xvcol"),
    "vco_h": ("xdut.xcore.xbias", "xdut.xcore.xvcoh"),
    "split": ("xdut.xcore.xsplit",),
}
RESISTOR = re.compile(r"^onoise_r\.(.+)\.(rbody|rhead)$")

# a resistor below this at 1 MHz is taken as making no noise at its output
SILENT = 1e-12


def index_at(spectrum, frequency):
    freqs = spectrum["frequency"]
    index = int(abs(freqs - frequency).argmin())
    if abs(freqs[index] / frequency - 1) > 1e-3:
        raise m.MeasurementError(f"no analysis point at {frequency:g} Hz")
    return index


def density_at(spectrum, frequency, name="onoise_spectrum"):
    """Density at one analysis frequency, which must be a point of the sweep."""
    if name not in spectrum:
        raise m.MeasurementError(f"no {name} in the noise record")
    return spectrum[name][index_at(spectrum, frequency)]


def vref_gain(spectrum, frequency=1e6):
    """Gain from vref to the output, as output noise over noise referred to vref."""
    referred = density_at(spectrum, frequency, "inoise_spectrum")
    if not referred > 0:
        raise m.MeasurementError(f"noise referred to vref is {referred:g} at {frequency:g} Hz")
    return density_at(spectrum, frequency) / referred


def poly_resistors(spectrum, cells, frequency=1e6):
    """Each poly resistor under the cells with its noise at the output, head and body together."""
    index = index_at(spectrum, frequency)
    found = {}
    for name, values in spectrum.items():
        match = RESISTOR.match(name)
        if match and match.group(1).startswith(tuple(cell + "." for cell in cells)):
            found[match.group(1)] = math.hypot(found.get(match.group(1), 0.0), values[index])
    missing = [cell for cell in cells if not any(path.startswith(cell + ".") for path in found)]
    if missing:
        raise m.MeasurementError(f"no poly resistor of {', '.join(missing)} in the noise record")
    return found


def probe_ratio(path, temperature):
    """The lone kit resistor's noise over 4kTR."""
    values = m.read_values(path)
    for name in ("probe_ohm", "probe_density"):
        if name not in values:
            raise m.MeasurementError(f"{path}: no {name}")
    expected = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * values["probe_ohm"])
    return values["probe_density"] / expected


def measure_run(folder):
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise m.MeasurementError("SIGNOFF_TEMP is not set")
    figure("poly_noise_ratio", probe_ratio(folder / "probe", float(temperature)))

    worst = {}
    silent = 0
    for output in OUTPUTS:
        for point in POINTS:
            spectrum = m.read_wrdata(folder / f"{FILES[output]}_{point}", scale="frequency")
            label = point.replace(".", "v")
            for offset, frequency in OFFSETS.items():
                density = density_at(spectrum, frequency) * 1e9
                figure(f"{output}_noise_{label}_{offset}_nv", density)
                if offset == "1mhz":
                    worst[output] = max(worst.get(output, 0.0), density)
            figure(f"{output}_vref_gain_{label}", vref_gain(spectrum))
            for path, density in sorted(poly_resistors(spectrum, PATHS[output]).items()):
                quiet = not density > SILENT
                silent += quiet
                print(f"poly resistor {path} at {output}, {point} V: {density * 1e9:.3f} nV/rtHz at 1 MHz"
                      + (" (silent)" if quiet else ""))
    for output in OUTPUTS:
        figure(f"{output}_noise_nv", worst[output])
    figure("silent_resistors", silent)


if __name__ == "__main__":
    main(measure_run)
