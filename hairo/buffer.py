"""Gain and bandwidth of the output buffer, v(outp, outn) over v(amp_p, amp_n) into its loads."""

import sys

from hairo.ac import REFERENCE_HZ, bandwidth, magnitude_db_at
from hairo.table import main_wrapper, read_columns


def measure(folder):
    freq, gain = read_columns(folder / "buffer.dat", "frequency", "gain")
    return {
        "buffer_gain": 10 ** (magnitude_db_at(freq, gain, REFERENCE_HZ) / 20),
        "buffer_bw_ghz": bandwidth(freq, gain) / 1e9,
    }


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
