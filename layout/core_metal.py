"""Metal in series with R_G, from the strap sizes in layout/lusir_core.tcl.

Both straps are fed at their middle (S by the trunk and the bridge, CAP by
its pin) and collect the units' current evenly along their length. A strap
of half-length a with sheet conductance g per unit length then reads
a / (3 g) for each half, and the two halves are in parallel. The via 1
array is lumped; the plate-to-plate arrays above it hold over ten thousand
cuts each and are left out. The units' own contacts, up to their metal 1,
belong to their heads (layout/heads.py).

Prints the figure at each resistor corner of the kit and the .param line
that the benches use, written with the kit's own sheet and via resistances.
"""

import argparse
import re
from pathlib import Path

TCL = Path(__file__).with_name("lusir_core.tcl")

# kit sheet (ohm/sq) and per-cut (ohm) resistances, with the parameter names
# of the kit's continuous model set
KIT = {
    "poly": "sw_rp1",
    "licon": "sw_rcp1",
    "li": "sw_rl1",
    "m1": "sw_sky130_fd_pr__res_generic_m1_rs",
    "m2": "sw_sky130_fd_pr__res_generic_m2_rs",
    "m3": "sw_sky130_fd_pr__res_generic_m3_rs",
    "m4": "sw_sky130_fd_pr__res_generic_m4_rs",
    "m5": "sw_sky130_fd_pr__res_generic_m5_rs",
    "mcon": "sw_rcl1",
    "via1": "sw_rcvia",
    "via2": "sw_rcvia2",
    "via3": "sw_rcvia3",
    "via4": "sw_rcvia4",
}
CORNERS = {
    "typical": {"poly": 48.2, "licon": 145.0, "li": 12.3, "mcon": 9.3,
                "m1": 0.124, "m2": 0.124, "m3": 0.046, "m4": 0.046, "m5": 0.0275,
                "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 3.41},
    "high": {"poly": 55.6, "licon": 229.0, "li": 14.8, "mcon": 18.61,
             "m1": 0.143, "m2": 0.143, "m3": 0.053, "m4": 0.053, "m5": 0.032,
             "via1": 11.85, "via2": 6.623, "via3": 6.623, "via4": 6.623},
    "low": {"poly": 42.1, "licon": 61.0, "li": 9.6, "mcon": 1.6,
            "m1": 0.105, "m2": 0.105, "m3": 0.039, "m4": 0.039, "m5": 0.022,
            "via1": 2.0, "via2": 1.373, "via3": 1.373, "via4": 1.373},
}

# cut rules as Magic draws them: border, cut, spacing
CUTS = {
    "mcon": (0.0, 0.17, 0.19),
    "via1": (0.055, 0.15, 0.17),
    "via2": (0.04, 0.2, 0.2),
    "via3": (0.06, 0.2, 0.2),
    "via4": (0.19, 0.8, 0.8),
}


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
    # sizes from differences of drawn coordinates can fall a hair short of a whole pitch
    along = lambda size: max(int((size - 2 * border + space + 1e-9) // pitch), 0)
    return along(width) * along(height)


def strap_terms(values):
    """Return (sheet layers with widths, cut counts) for one strap."""
    units = int(values["nrg"])
    length = units * values["unit_pitch"] - 0.21
    plate = values["strap_outer"] - values["strap_inner"]
    band = values["strap_outer"] - values["head_inner"]
    widths = {"m1": band, "m2": plate, "m3": plate, "m4": plate, "m5": plate}
    cuts = {"via1": cut_count("via1", length - 0.2, band - 0.2)}
    return length / 2, widths, cuts


def strap_value(half, widths, cuts, sheet):
    conductance = sum(width / sheet[layer] for layer, width in widths.items())
    lateral = half / (3 * conductance) / 2
    contacts = sum(sheet[kind] / count for kind, count in cuts.items())
    return lateral, contacts


def param_line(half, widths, cuts):
    conductance = " + ".join(f"{width:g}/{KIT[layer]}" for layer, width in widths.items())
    contacts = " + ".join(f"{KIT[kind]}/{count}" for kind, count in cuts.items())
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

    print(f"strap half-length {half:.2f} um, widths "
          + ", ".join(f"{layer} {width:.3f}" for layer, width in widths.items())
          + " um, cuts " + ", ".join(f"{kind} {count}" for kind, count in cuts.items()))
    for corner, sheet in CORNERS.items():
        lateral, contacts = strap_value(half, widths, cuts, sheet)
        total = 2 * (lateral + contacts)
        print(f"{corner}: each strap {1e3 * lateral:.1f} mohm lateral + "
              f"{1e3 * contacts:.1f} mohm contacts, S and CAP together {1e3 * total:.1f} mohm")
    print(param_line(half, widths, cuts))


if __name__ == "__main__":
    main()
