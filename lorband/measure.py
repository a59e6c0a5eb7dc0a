import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasurementError(f"{path}: first line is not a header starting with '{scale}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than three samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {scale} does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def read_values(path):
    """Named values of a file that holds one 'name value' pair a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected a name and a value in {line.strip()!r}")
        try:
            values[fields[0].lower()] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasurementError(f"waveform {name} was not saved")
    return waves[key]


def window(t, x, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"fewer than three samples between {start:g} and {stop:g} s")
    return t[keep], x[keep]


def crossings(t, x, level=0.0, edge="rising"):
    """Times where x passes level, linearly interpolated between samples."""
    y = np.asarray(x) - level
    below = y[:-1] < 0
    above = y[1:] >= 0
    if edge == "rising":
        hit = below & above
    elif edge == "falling":
        hit = (~below) & (~above)
    elif edge == "both":
        hit = (below & above) | ((~below) & (~above))
    else:
        raise ValueError(f"unknown edge {edge!r}")
    index = np.nonzero(hit)[0]
    t0, t1 = t[index], t[index + 1]
    y0, y1 = y[index], y[index + 1]
    return t0 + (t1 - t0) * (-y0) / (y1 - y0)


def frequency(t, x, min_cycles=3):
    """Frequency over whole cycles between the first and last rising crossings."""
    edges = crossings(t, x)
    if len(edges) < min_cycles + 1:
        raise MeasurementError(f"{len(edges)} rising crossings, need {min_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def drift(t, x):
    """Change of frequency from the first half of the record to the second."""
    middle = 0.5 * (t[0] + t[-1])
    first = frequency(*window(t, x, t[0], middle))
    second = frequency(*window(t, x, middle, t[-1]))
    return second - first


def uniform(t, x, step=None):
    if step is None:
        step = float(np.min(np.diff(t)))
        step = max(step, (t[-1] - t[0]) / 200000)
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, x)


def fit_lines(t, x, freqs):
    """Least-squares amplitudes (peak) of sines at known frequencies, with an offset."""
    freqs = [float(f) for f in freqs]
    if any(f <= 0 for f in freqs):
        raise MeasurementError("fit frequencies must be positive")
    span = t[-1] - t[0]
    ordered = sorted(freqs)
    for low, high in zip(ordered, ordered[1:]):
        if (high - low) * span < 1.0:
            raise MeasurementError(f"lines at {low:.4g} and {high:.4g} Hz are not resolved in {span:.3g} s")
    grid, y = uniform(t, x)
    basis = [np.ones_like(grid)]
    for f in freqs:
        basis.append(np.cos(2 * math.pi * f * grid))
        basis.append(np.sin(2 * math.pi * f * grid))
    solution, *_ = np.linalg.lstsq(np.array(basis).T, y, rcond=None)
    return [float(math.hypot(solution[1 + 2 * k], solution[2 + 2 * k])) for k in range(len(freqs))]


def dbc(line, carrier):
    if carrier <= 0:
        raise MeasurementError("carrier amplitude is zero")
    return 20 * math.log10(max(line, 1e-30) / carrier)


def step_gains(tuning, freqs):
    tuning = np.asarray(tuning, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(tuning) != len(freqs) or len(tuning) < 2:
        raise MeasurementError("step gains need two or more points of tuning and frequency")
    steps = np.diff(tuning)
    if np.any(steps <= 0):
        raise MeasurementError("tuning points must rise")
    return np.diff(freqs) / steps


def gain_ratio(gains):
    """Largest step gain over the smallest; below 1 when any step does not rise."""
    gains = np.asarray(gains, dtype=float)
    largest, smallest = float(np.max(gains)), float(np.min(gains))
    if smallest <= 0:
        return smallest / largest if largest > 0 else 0.0
    return largest / smallest


def edge_error(t, x, f_expected):
    """Zero crossings that a clean line at f_expected does not account for, extra or missing."""
    counted = len(crossings(t, x, edge="both"))
    expected = 2 * f_expected * (t[-1] - t[0])
    if counted > math.ceil(expected):
        return counted - math.ceil(expected)
    if counted < math.floor(expected):
        return math.floor(expected) - counted
    return 0


def envelope(t, x):
    """Peak of |x| in each half cycle, at the time of that peak."""
    edges = crossings(t, x, edge="both")
    times, peaks = [], []
    for start, stop in zip(edges, edges[1:]):
        keep = (t >= start) & (t <= stop)
        if not np.any(keep):
            continue
        segment = np.abs(x[keep])
        index = int(np.argmax(segment))
        times.append(t[keep][index])
        peaks.append(segment[index])
    if len(peaks) < 4:
        raise MeasurementError("too few half cycles for an envelope")
    return np.array(times), np.array(peaks)


def startup_time(t, x, t_enable, settle_span=10e-9, max_slope=0.01):
    """Time from t_enable until the envelope first reaches 90 % of its settled value."""
    times, peaks = envelope(t, x)
    tail = times >= times[-1] - settle_span
    if np.count_nonzero(tail) < 4 or times[-1] - times[0] < settle_span:
        raise MeasurementError("record too short to judge the settled envelope")
    settled = float(np.mean(peaks[tail]))
    slope = np.polyfit(times[tail], peaks[tail], 1)[0] * settle_span
    if abs(slope) > max_slope * settled:
        raise MeasurementError(f"envelope still moves {100 * slope / settled:.2f} % per {settle_span * 1e9:g} ns")
    reached = np.nonzero((times > t_enable) & (peaks >= 0.9 * settled))[0]
    if len(reached) == 0:
        raise MeasurementError("envelope never reaches 90 % of its settled value")
    return float(times[reached[0]] - t_enable), settled


def settle_time(t, x, t_start, tolerance=0.1, average=1e-9):
    """Time from t_start after which the moving mean of x stays within tolerance of its final value."""
    grid, y = uniform(t, x)
    step = grid[1] - grid[0]
    width = max(1, int(round(average / step)))
    mean = np.convolve(y, np.ones(width) / width, mode="valid")
    centre = grid[width // 2: width // 2 + len(mean)]
    final = float(np.mean(mean[-width:]))
    if final == 0:
        raise MeasurementError("final value is zero")
    outside = np.nonzero(np.abs(mean - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = centre[outside[-1]]
    if last >= centre[-1] - average:
        raise MeasurementError("never settles within the record")
    return float(max(0.0, last - t_start))


def band_entry(t, x, t_start, band, hold=0.2):
    """Time from t_start after which x stays within band of its final value.

    The record must end with at least hold (a share of its length after t_start) inside the band,
    so that a value still moving at the end is never taken as settled."""
    final = float(x[-1])
    outside = np.nonzero(np.abs(x - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = t[outside[-1]]
    if t[-1] - last < hold * (t[-1] - t_start):
        raise MeasurementError(f"still outside {band:g} of its final value {t[-1] - last:.3g} s before the end")
    return float(max(0.0, last - t_start))


def stress(waves, devices, ground=("0", "vss")):
    """Largest voltage across any two terminals of any listed device, over the record."""
    if not devices:
        raise MeasurementError("no devices to judge for stress")
    worst, where = 0.0, None
    for name, nodes in devices.items():
        traces = []
        for node in nodes:
            if node in ground:
                traces.append(None)
            else:
                traces.append(column(waves, f"v({node})"))
        if all(trace is None for trace in traces):
            raise MeasurementError(f"device {name} has no saved terminal")
        length = len(next(trace for trace in traces if trace is not None))
        stack = np.array([np.zeros(length) if trace is None else trace for trace in traces])
        across = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        if across > worst:
            worst, where = across, name
    return worst, where


def cycle_means(t, x, reference):
    """Mean of x over each cycle of the reference signal."""
    edges = crossings(t, reference)
    if len(edges) < 2:
        raise MeasurementError("fewer than two cycles to average over")
    grid, y = uniform(t, x)
    sums = np.cumsum(np.concatenate(([0.0], y)))
    bounds = np.searchsorted(grid, edges)
    counts = np.diff(bounds)
    if np.any(counts == 0):
        raise MeasurementError("a cycle holds no samples")
    return (sums[bounds[1:]] - sums[bounds[:-1]]) / counts


def cycle_mean(t, x, reference):
    """Mean of x over whole cycles of the reference signal."""
    edges = crossings(t, reference)
    if len(edges) < 2:
        raise MeasurementError("fewer than two cycles to average over")
    grid, y = uniform(t, x)
    keep = (grid >= edges[0]) & (grid <= edges[-1])
    return float(np.mean(y[keep]))
