#!/usr/bin/env python3
"""The bias block's share of F - 1 at 10 kHz from the noise bench's generator record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lusir.measure import input_share, noise_generators, read_raw_point  # noqa: E402

RECORD = "noise10k.raw"
BLOCK = ".xbias."
FREQUENCY = 10e3
SHOWN = 5


def bias_shares(path):
    values = read_raw_point(path)
    if "frequency" not in values or abs(values["frequency"] / FREQUENCY - 1) > 1e-6:
        raise ValueError(f"{path}: the record is not at {FREQUENCY:.6g} Hz")
    if "source_resistance" not in values:
        raise ValueError(f"{path}: no source_resistance in the record")

    names = [name for name in noise_generators(values) if BLOCK in name]
    if not names:
        raise ValueError(f"{path}: no generator inside {BLOCK.strip('.')}")
    resistance = values["source_resistance"]
    total = input_share(values, names, resistance)
    each = {name: input_share(values, [name], resistance) for name in names}
    return total, each


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        total, each = bias_shares(Path(folder) / RECORD)
    except ValueError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"bias_share10k = {total:.6g}")
    for name, share in sorted(each.items(), key=lambda item: -item[1])[:SHOWN]:
        print(f"* {share:.4g} {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
