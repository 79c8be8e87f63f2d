"""Bandwidth, transimpedance and peaking of the input stage alone, from v(outa, outr) over the photodiode current."""

import sys

from hairo.ac import REFERENCE_HZ, bandwidth, magnitude_db_at, peaking_db
from hairo.table import main_wrapper, read_columns


def measure(folder):
    freq, zt = read_columns(folder / "core.dat", "frequency", "zt")
    return {
        "bw_ghz": bandwidth(freq, zt) / 1e9,
        "zt_dbohm": magnitude_db_at(freq, zt, REFERENCE_HZ),
        "peak_db": peaking_db(freq, zt),
    }


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
