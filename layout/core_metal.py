"""Metal in series with R_G, from the strap sizes in layout/lusir_core.tcl.

Both straps are fed at their middle (S by the trunk and the bridge, CAP by
its pin) and collect the units' current evenly along their length. A strap
of half-length a with sheet conductance g per unit length then reads
a / (3 g) for each half, and the two halves are in parallel. The head
contacts (mcon) and the via 1 array are lumped; the plate-to-plate arrays
above via 1 hold over ten thousand cuts each and are left out.

Prints the figure at each resistor corner of the kit and the .param line
that the benches use, written with the kit's own sheet and via resistances.
"""

import argparse
import math
import re
from pathlib import Path

TCL = Path(__file__).with_name("lusir_core.tcl")

# kit sheet (ohm/sq) and per-cut (ohm) resistances at typical, with the
# parameter names of the kit's continuous model set
KIT = {
    "m1": ("sw_sky130_fd_pr__res_generic_m1_rs", 0.124),
    "m2": ("sw_sky130_fd_pr__res_generic_m2_rs", 0.124),
    "m3": ("sw_sky130_fd_pr__res_generic_m3_rs", 0.046),
    "m4": ("sw_sky130_fd_pr__res_generic_m4_rs", 0.046),
    "m5": ("sw_sky130_fd_pr__res_generic_m5_rs", 0.0275),
    "mcon": ("sw_rcl1", 9.3),
    "via1": ("sw_rcvia", 4.5),
}

# generator head of a res_generic_po unit of width 7 um: mcon area
HEAD_MCON = (6.84, 1.985)

# cut rules as Magic draws them: border, cut, spacing
CUTS = {"mcon": (0.0, 0.17, 0.19), "via1": (0.055, 0.15, 0.17)}


def tcl_values(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*set (\w+) (-?[0-9.]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def cut_count(kind, width, height):
    border, cut, space = CUTS[kind]
    pitch = cut + space
    along = lambda size: max(int((size - 2 * border + space) // pitch), 0)
    return along(width) * along(height)


def strap_terms(values):
    """Return (sheet layers with widths, cut counts) for one strap."""
    units = int(values["nrg"])
    length = units * values["unit_pitch"] - 0.21
    plate = values["strap_outer"] - values["strap_inner"]
    band = values["strap_outer"] - values["head_inner"]
    widths = {"m1": band, "m2": plate, "m3": plate, "m4": plate, "m5": plate}
    cuts = {
        "mcon": units * cut_count("mcon", *HEAD_MCON),
        "via1": cut_count("via1", length - 0.2, band - 0.2),
    }
    return length / 2, widths, cuts


def strap_value(half, widths, cuts, sheet):
    conductance = sum(width / sheet[layer] for layer, width in widths.items())
    lateral = half / (3 * conductance) / 2
    contacts = sum(sheet[kind] / count for kind, count in cuts.items())
    return lateral, contacts


def param_line(half, widths, cuts):
    conductance = " + ".join(f"{width:g}/{KIT[layer][0]}" for layer, width in widths.items())
    contacts = " + ".join(f"{KIT[kind][0]}/{count}" for kind, count in cuts.items())
    one = f"{half:g}/(6*({conductance})) + {contacts}"
    return f".param rcapmetal = {{2*({one})}}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--param", action="store_true", help="print only the .param line")
    args = parser.parse_args()

    half, widths, cuts = strap_terms(tcl_values(TCL))
    if args.param:
        print(param_line(half, widths, cuts))
        return

    corners = {
        "typical": {name: value for name, (_, value) in KIT.items()},
        "high": {"m1": 0.143, "m2": 0.143, "m3": 0.053, "m4": 0.053,
                 "m5": 0.032, "mcon": 18.61, "via1": 11.85},
        "low": {"m1": 0.105, "m2": 0.105, "m3": 0.039, "m4": 0.039,
                "m5": 0.022, "mcon": 1.6, "via1": 2.0},
    }
    print(f"strap half-length {half:.2f} um, widths "
          + ", ".join(f"{layer} {width:.3f}" for layer, width in widths.items())
          + " um, cuts " + ", ".join(f"{kind} {count}" for kind, count in cuts.items()))
    for corner, sheet in corners.items():
        lateral, contacts = strap_value(half, widths, cuts, sheet)
        total = 2 * (lateral + contacts)
        print(f"{corner}: each strap {1e3 * lateral:.1f} mohm lateral + "
              f"{1e3 * contacts:.1f} mohm contacts, S and CAP together {1e3 * total:.1f} mohm")
    print(param_line(half, widths, cuts))


if __name__ == "__main__":
    main()
