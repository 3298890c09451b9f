#!/usr/bin/env python3
"""Wake-up time and CAP's charge after each EN cycle of the recovery bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lusir.measure import crossing, read_wrdata, settling_time  # noqa: E402

LOW_TIMES = {"20u": 20e-6, "200u": 200e-6, "1m": 1e-3, "10m": 10e-3}
GAINS = (46, 60)
COLUMNS = ["v(out)", "v(capc)", "v(en)", "v(vdd)"]
BAND = 0.01
C_CAP = 10e-6
LEAD = 1e-6



def measure_case(path, low, record_after):
    """Wake-up time in seconds, whether OUT came back, and CAP's largest charge in coulombs.

    The loop puts CAP back at its DC level in the end, so the net change after
    a cycle says little. What OUT shows is CAP's largest departure from its
    value before EN fell, taken from the fall to the record's end, with its sign.
    """
    time, columns = read_wrdata(path, scale="time", columns=COLUMNS)
    out, cap = columns["v(out)"], columns["v(capc)"]
    en = columns["v(en)"] - columns["v(vdd)"] / 2

    fall = crossing(time, en, 0.0, rising=False)
    rise = crossing(time, en, 0.0, rising=True, start=fall)
    if abs((rise - fall) / low - 1) > 0.01:
        raise ValueError(f"{path}: EN is low for {(rise - fall) * 1e6:.6g} us, not {low * 1e6:.6g} us")
    if fall - LEAD < time[0]:
        raise ValueError(f"{path}: EN falls at {fall:.6g} s, before the operating point is recorded")
    if time[-1] - rise < record_after * (1 - 1e-6):
        raise ValueError(f"{path}: the record ends {(time[-1] - rise) * 1e6:.6g} us after EN rises, "
                         f"not {record_after * 1e6:.6g} us")

    final = float(np.interp(fall - LEAD, time, out))
    cap_before = float(np.interp(fall - LEAD, time, cap))
    cycle = time >= fall
    departure = cap[cycle] - cap_before
    charge = float(departure[np.argmax(np.abs(departure))]) * C_CAP
    wake = settling_time(time, out, final, BAND, rise)
    if wake is None:
        return time[-1] - rise, False, charge
    return wake, True, charge


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lows", nargs="+", choices=LOW_TIMES, default=["200u", "10m"],
                        help="EN-low times that the deck ran, in its order")
    parser.add_argument("--after-us", type=float, default=500.0,
                        help="record length after EN rises that the deck ran")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("recovery_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    status = 0
    cases = [(gain, name) for name in options.lows for gain in GAINS]
    for gain, name in cases:
        case = f"{gain}_{name}"
        path = Path(folder) / f"recovery{case}.txt"
        try:
            wake, recovered, charge = measure_case(path, LOW_TIMES[name], options.after_us * 1e-6)
        except (OSError, ValueError) as error:
            print(f"recovery_post: {gain} dB range, EN low for {name}s: {error}", file=sys.stderr)
            status = 1
            continue

        if not recovered:
            print(f"recovery_post: {case}: OUT is still outside {BAND * 1e3:g} mV of its operating point at "
                  "the record's end, so the wake-up time given is the record's length after EN rises",
                  file=sys.stderr)
        print(f"recovery{case}_us = {wake * 1e6:.6g}")
        print(f"charge{case}_nc = {charge * 1e9:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
