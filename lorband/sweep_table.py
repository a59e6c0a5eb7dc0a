"""Print the nine-point table of one sweep run from its post script's log.

usage: python3 -m lorband.sweep_table RUN_FOLDER
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure as m
from .sweep import POINTS

LINE = re.compile(
    r"^point (?P<vtune>\S+) V: f_H (?P<f_h>\S+) GHz, f_L (?P<f_l>\S+) GHz, IF (?P<f_if>\S+) GHz, "
    r"swing (?P<swing>\S+) mVppd, sideband (?P<sideband>\S+) dBc, .* "
    r"stress (?P<stress>\S+) V at (?P<device>.+)$",
    re.MULTILINE,
)


def read_points(path):
    """The sweep's own report of each point, in tuning order."""
    path = Path(path)
    if not path.is_file():
        raise m.MeasurementError(f"{path}: no log")
    text = path.read_text()
    points = []
    for match in LINE.finditer(text):
        point = {key: float(value) for key, value in match.groupdict().items() if key != "device"}
        point["device"] = match.group("device")
        points.append(point)
    found = [f"{point['vtune']:.2f}" for point in points]
    if found != POINTS:
        reported = len(re.findall(r"^point ", text, re.MULTILINE))
        raise m.MeasurementError(f"{path}: points {', '.join(found) or 'none'} read of {reported} reported, "
                                 f"expected {', '.join(POINTS)}")
    return points


def table(points):
    """Markdown rows: each point with the step gain of the IF to the next point."""
    tuning = [point["vtune"] for point in points]
    gains = m.step_gains(tuning, [point["f_if"] * 1e9 for point in points]) / 1e6
    rows = ["| vtune (V) | f_H (GHz) | f_L (GHz) | IF (GHz) | K_E to the next point (MHz/V) "
            "| swing (mVppd) | sideband (dBc) | stress (V) |",
            "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for index, point in enumerate(points):
        gain = f"{gains[index]:.0f}" if index < len(gains) else ""
        rows.append(f"| {point['vtune']:.2f} | {point['f_h']:.4f} | {point['f_l']:.4f} | {point['f_if']:.4f} "
                    f"| {gain} | {point['swing']:.0f} | {point['sideband']:.1f} "
                    f"| {point['stress']:.3f} ({point['device']}) |")
    return "\n".join(rows)


def main(argv):
    if len(argv) != 1:
        sys.exit(__doc__.strip())
    try:
        print(table(read_points(Path(argv[0]) / "post.log")))
    except m.MeasurementError as error:
        sys.exit(f"sweep table: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
