from . import measure as m
from .run import figure, main

POINTS = ("0.30", "0.90", "1.50")
OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
OUTPUTS = ("vco_l", "vco_h", "split")
FILES = {"vco_l": "noise_l", "vco_h": "noise_h", "split": "noise_split"}

# a stand-in below this at 1 MHz is taken as not wired into its output
SILENT = 1e-12


def density_at(spectrum, frequency, name="onoise_spectrum"):
    """Density at one analysis frequency, which must be a point of the sweep."""
    freqs = spectrum["frequency"]
    index = int(abs(freqs - frequency).argmin())
    if abs(freqs[index] / frequency - 1) > 1e-3:
        raise m.MeasurementError(f"no analysis point at {frequency:g} Hz")
    if name not in spectrum:
        raise m.MeasurementError(f"no {name} in the noise record")
    return spectrum[name][index]


def vref_gain(spectrum, frequency=1e6):
    """Gain from vref to the output, as output noise over noise referred to vref."""
    referred = density_at(spectrum, frequency, "inoise_spectrum")
    if not referred > 0:
        raise m.MeasurementError(f"noise referred to vref is {referred:g} at {frequency:g} Hz")
    return density_at(spectrum, frequency) / referred


def silent_standins(spectrum, frequency=1e6):
    """Names of the stand-ins whose contribution at the frequency is missing or below SILENT."""
    freqs = spectrum["frequency"]
    index = int(abs(freqs - frequency).argmin())
    names = [name for name in spectrum if name.startswith("onoise_rs_")]
    if not names:
        raise m.MeasurementError("no stand-in contributions in the noise record")
    return [name[len("onoise_"):] for name in names if not spectrum[name][index] > SILENT]


def measure_run(folder):
    worst = {}
    silent = []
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
            silent += [f"{name} ({output}, {point} V)" for name in silent_standins(spectrum)]
    for output in OUTPUTS:
        figure(f"{output}_noise_nv", worst[output])
    for name in silent:
        print(f"silent stand-in: {name}")
    figure("silent_standins", len(silent))


if __name__ == "__main__":
    main(measure_run)
