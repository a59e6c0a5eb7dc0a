import os
import sys
from pathlib import Path

from .measure import MeasurementError


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main(measure):
    """Run a post script's measure(folder) and turn any failure into a message and exit 1."""
    try:
        measure(run_dir())
    except MeasurementError as error:
        print(f"measurement failed: {error}")
        sys.exit(1)
