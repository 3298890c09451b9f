#!/usr/bin/env python3
"""THD and output level of both gain ranges from the THD bench's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lusir.measure import fundamental_amplitude, read_wrdata, thd_db  # noqa: E402

F0 = 100e3
T_START = 300e-6
CYCLES = 5
RANGES = ("46", "60")


def measure_range(folder, gain):
    time, columns = read_wrdata(folder / f"thd{gain}.txt", scale="time", columns=["v(out)"])
    out = columns["v(out)"]
    thd = thd_db(time, out, F0, T_START, CYCLES)
    vpp = 2 * fundamental_amplitude(time, out, F0, T_START, CYCLES)
    return thd, vpp


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thd_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    status = 0
    for gain in RANGES:
        try:
            thd, vpp = measure_range(Path(folder), gain)
        except (OSError, ValueError) as error:
            print(f"thd_post: {gain} dB range: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"thd{gain}_db = {thd:.3f}")
        print(f"vpp{gain} = {vpp:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
