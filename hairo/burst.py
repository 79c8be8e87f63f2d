"""Vertical eye of the PRBS7 burst that starts 2 us after the receiver wakes."""

import sys
from pathlib import Path

from hairo.eye import measure as eye
from hairo.table import main_wrapper

PATTERN = Path("benches/burst_prbs7.inc")


def measure(folder):
    return eye(folder, PATTERN)


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
