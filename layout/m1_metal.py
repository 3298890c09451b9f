"""Metal that feeds M1's gates and collects its sources, solved from layout/lusir_core.tcl."""

import argparse
import re
import sys
import warnings
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import MatrixRankWarning, spsolve

sys.path.insert(0, str(Path(__file__).parent))
from core_metal import CORNERS, KIT, TCL, cut_count, tcl_values  # noqa: E402

# the generator's gate contact: one mcon on each end of each finger
GATE_MCON = 1

# a stripe's via 1 on one source strap is 0.26 um wide, 0.2 um short of the strap
STRIPE_VIA = (0.26, 0.2)


# Every active finger draws an equal share: gate charge on the IN side,
# channel current on the S side. The noise resistance of a network is the sum
# of R (I / I_total)^2 over its pieces, the real part of its input impedance
# at low frequency. Solved at the kit's typical values it splits into one
# coefficient for each sheet and cut resistance, so the .param lines follow
# the kit's corner parameters. Away from typical the currents keep their
# typical paths and the lines err high, by the margin that main() prints.
class Network:
    def __init__(self):
        self.nodes = {}
        self.edges = []       # (node a, node b, material, factor): R = factor * value
        self.sinks = defaultdict(float)
        self.lumped = []      # (material, factor, load weight through it)

    def node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def add(self, a, b, material, factor):
        if factor <= 0:
            raise ValueError(f"{a} to {b}: no {material}")
        self.edges.append((self.node(a), self.node(b), material, factor))

    def sink(self, name, weight):
        self.sinks[self.node(name)] += weight

    def lump(self, material, factor, weight):
        self.lumped.append((material, factor, weight))

    def solve(self, source, values):
        """Noise resistance and its coefficient for each material."""
        count = len(self.nodes)
        source = self.nodes[source]
        total = sum(self.sinks.values())
        if total <= 0:
            raise ValueError("network has no load")
        rows, columns, entries = [], [], []
        for a, b, material, factor in self.edges:
            g = 1 / (factor * values[material])
            rows += [a, b, a, b]
            columns += [a, b, b, a]
            entries += [g, g, -g, -g]
        conductance = coo_matrix((entries, (rows, columns)), shape=(count, count)).tocsc()
        load = np.zeros(count)
        for node, weight in self.sinks.items():
            load[node] = weight / total
        keep = np.array([node for node in range(count) if node != source])
        voltage = np.zeros(count)
        with warnings.catch_warnings():
            warnings.simplefilter("error", MatrixRankWarning)
            try:
                voltage[keep] = spsolve(conductance[keep][:, keep], -load[keep])
            except MatrixRankWarning:
                raise ValueError("network has a part that no current reaches") from None
        if not np.all(np.isfinite(voltage)):
            raise ValueError("network has a part that no current reaches")

        coefficients = defaultdict(float)
        for a, b, material, factor in self.edges:
            current = (voltage[a] - voltage[b]) / (factor * values[material])
            coefficients[material] += factor * current * current
        lumped = 0.0
        for material, factor, weight in self.lumped:
            share = weight / total
            coefficients[material] += factor * share * share
            lumped += values[material] * factor * share * share
        resistance = sum(values[m] * k for m, k in coefficients.items())
        through_nodes = -float(load @ voltage) + lumped
        if abs(resistance - through_nodes) > 1e-9 * max(1.0, abs(through_nodes)):
            raise ArithmeticError(f"power sum {resistance} and node sum {through_nodes} disagree")
        return resistance, dict(coefficients)


def tcl_lists(path):
    lists = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*set (\w+) \{(\{[-0-9. ]+\}(?:\s*\{[-0-9. ]+\})*)\}\s*$", line)
        if match:
            pairs = re.findall(r"\{([-0-9.]+)\s+([-0-9.]+)\}", match.group(2))
            lists[match.group(1)] = [(float(a), float(b)) for a, b in pairs]
    return lists


def drawing(path=TCL):
    values = tcl_values(path)
    values.update(tcl_lists(path))
    return values


class Array:
    """Positions of M1's fingers, stripes, rows and gate bands."""

    def __init__(self, v):
        self.v = v
        self.fingers = int(v["nf1"])
        self.row_count = int(v["row_count"])
        self.columns = [v["x0"] - v["col_offset"], v["x0"] + v["col_offset"]]
        self.row_top = v["y_row0"] + (self.row_count - 1) * v["row_pitch"]
        self.y_mid = (v["y_row0"] + self.row_top) / 2
        self.active = range(1, self.fingers - 1)

    def gate_x(self, cx, i):
        return cx + (i - (self.fingers - 1) / 2) * self.v["p1"]

    def stripe_x(self, cx, j):
        return cx + (j - self.fingers / 2) * self.v["p1"]

    def row_y(self, r):
        return self.v["y_row0"] + r * self.v["row_pitch"]

    def band(self, r):
        v = self.v
        low = self.row_y(r) + v["band_inner"]
        high = self.row_y(r + 1) - v["band_inner"]
        if r == -1:
            low = v["y_row0"] - v["band_outer"]
        if r == self.row_count - 1:
            high = self.row_top + v["band_outer"]
        return low, high

    def bands(self):
        return range(-1, self.row_count)


# Metal 1 and metal 2 of a gate band are joined by a continuous via 1 array
# and are taken as one conductor, the array lumped per band and column.
def gate_network(v):
    """IN pad to every gate contact's metal 1."""
    array = Array(v)
    net = Network()
    x0 = v["x0"]
    lines = [x0 - v["in_pitch"], x0, x0 + v["in_pitch"]]
    line_width = 2 * v["in_half"]
    ends = 0

    # gate bands: metal 1 over each column's fingers, metal 2 across both
    for r in array.bands():
        low, high = array.band(r)
        height = high - low
        adjacent = sum(1 for row in (r, r + 1) if 0 <= row < array.row_count)
        spans = []
        xs = set(lines)
        for cx in array.columns:
            fingers = [array.gate_x(cx, i) for i in array.active]
            spans.append((fingers[0], fingers[-1]))
            xs.update(fingers)
            for x in fingers:
                net.sink(("band", r, x), adjacent)
            ends += adjacent * len(fingers)
            net.lump("via1", 1 / cut_count("via1", fingers[-1] - fingers[0] + 0.36, height - 0.06),
                     adjacent * len(fingers))
        xs = sorted(xs)
        if xs[0] < x0 - v["band_half"] or xs[-1] > x0 + v["band_half"]:
            raise ValueError("a gate or line lies beyond the metal 2 band")
        for a, b in zip(xs, xs[1:]):
            net.add(("band", r, a), ("band", r, b), "m2", (b - a) / height)
            if any(start <= a and b <= stop for start, stop in spans):
                net.add(("band", r, a), ("band", r, b), "m1", (b - a) / height)

        # taps onto the IN lines
        for index, x in enumerate(lines):
            net.add(("band", r, x), ("line", index, r), "via2",
                    1 / cut_count("via2", line_width - 0.2, height - 0.1))

    # IN lines on metal 3, met by the metal 4 feed at the array's middle
    for index in range(len(lines)):
        stops = [(sum(array.band(r)) / 2, ("line", index, r)) for r in array.bands()]
        middle = [name for y, name in stops if abs(y - array.y_mid) < 1e-6]
        if not middle:
            raise ValueError("the feed does not meet a gate band")
        for (ya, a), (yb, b) in zip(stops, stops[1:]):
            net.add(a, b, "m3", (yb - ya) / line_width)
        net.add(("feed", lines[index]), middle[0], "via3",
                1 / cut_count("via3", line_width - 0.2, 2 * v["feed_half"] - 0.2))

    # metal 4 feed and the metal 5 pad
    pad_x = x0 - (v["pad_inner"] + v["pad_outer"]) / 2
    feed = sorted(set(lines) | {pad_x})
    for a, b in zip(feed, feed[1:]):
        net.add(("feed", a), ("feed", b), "m4", (b - a) / (2 * v["feed_half"]))
    net.add("IN", ("feed", pad_x), "via4",
            1 / cut_count("via4", v["pad_outer"] - v["pad_inner"] - 0.4, 2 * v["feed_half"] - 0.4))

    # every gate contact's mcon, each carrying one end's share
    net.lump("mcon", 1 / (GATE_MCON * ends), ends)
    return net, ends


# The two source straps of a row are taken as one, the stripes' own metal 1
# is left to the device, and each via array is lumped.
def source_network(v):
    """Every source stripe to the bridge onto R_G's S strap."""
    array = Array(v)
    net = Network()
    x0 = v["x0"]
    straps = v["s_straps"]
    strap_height = sum(b - a for a, b in straps)
    strap_centre = sum((a + b) / 2 for a, b in straps) / len(straps)
    stripe_width = 2 * v["stripe_half"]
    bus_y = (v["s_bus_lo"] + v["s_bus_hi"]) / 2
    bus_height = v["s_bus_hi"] - v["s_bus_lo"]
    stripe_cuts = sum(cut_count("via1", STRIPE_VIA[0], b - a - STRIPE_VIA[1]) for a, b in straps)
    tap_cuts = sum(cut_count("via2", stripe_width - 0.2, b - a - 0.2) for a, b in straps)

    taps = []
    for c, cx in enumerate(array.columns):
        taps += [(c, k, cx + (k - 3.5) * v["stripe_pitch"]) for k in range(0, 8, 2)]
    for r in range(array.row_count):
        for c, cx in enumerate(array.columns):
            xs = set()
            for j in range(1, array.fingers, 2):
                served = sum(1 for g in (j - 1, j) if g in array.active)
                x = array.stripe_x(cx, j)
                xs.add(x)
                net.sink(("stripe", r, c, j), served)
                net.add(("stripe", r, c, j), ("strap", r, c, x), "via1", 1 / stripe_cuts)
            for column, k, x in taps:
                if column == c:
                    xs.add(x)
                    net.add(("strap", r, c, x), ("sline", c, k, r), "via2", 1 / tap_cuts)
            xs = sorted(xs)
            for a, b in zip(xs, xs[1:]):
                net.add(("strap", r, c, a), ("strap", r, c, b), "m2", (b - a) / strap_height)

    # S stripes on metal 3 down to the bus on metal 4
    for c, k, x in taps:
        stops = [(bus_y, ("sline", c, k, "bus"))]
        stops += [(array.row_y(r) + strap_centre, ("sline", c, k, r)) for r in range(array.row_count)]
        for (ya, a), (yb, b) in zip(stops, stops[1:]):
            net.add(a, b, "m3", (yb - ya) / stripe_width)
        net.add(("sline", c, k, "bus"), ("bus", x), "via3",
                1 / cut_count("via3", stripe_width - 0.2, bus_height - 0.2))

    # bus to the bridge, whose two halves drop onto the strap
    half = v["bridge_half"]
    xs = sorted({x for _, _, x in taps} | {x0 - half, x0 + half})
    if xs[0] < x0 - v["s_bus_half"] or xs[-1] > x0 + v["s_bus_half"]:
        raise ValueError("an S stripe lies beyond the bus")
    for a, b in zip(xs, xs[1:]):
        if b <= x0 - half or a >= x0 + half:
            net.add(("bus", a), ("bus", b), "m4", (b - a) / bus_height)
    strap_edge = v["y_rg"] + v["strap_outer"]
    for x in (x0 - half, x0 + half):
        net.add(("bus", x), "S", "m4", (bus_y - strap_edge) / half)
    return net


def param_line(name, coefficients):
    terms = " + ".join(f"{k:.6g}*{KIT[material]}" for material, k in sorted(coefficients.items()))
    return f".param {name} = {{{terms}}}"


def solved(v):
    gate, _ = gate_network(v)
    return {"rgmetal": (gate, "IN"), "rsmetal": (source_network(v), "S")}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--param", action="store_true", help="print only the .param lines")
    args = parser.parse_args()

    networks = solved(drawing())
    lines = {}
    for name, (net, source) in networks.items():
        typical, coefficients = net.solve(source, CORNERS["typical"])
        lines[name] = param_line(name, coefficients)
        if args.param:
            continue
        shares = ", ".join(f"{material} {1e3 * k * CORNERS['typical'][material]:.1f}"
                           for material, k in sorted(coefficients.items()))
        print(f"{name}: {len(net.nodes)} nodes, typical {1e3 * typical:.1f} mohm ({shares})")
        for corner, values in CORNERS.items():
            exact, _ = net.solve(source, values)
            line = sum(k * values[m] for m, k in coefficients.items())
            print(f"  {corner}: {1e3 * exact:.2f} mohm, the .param line {1e3 * line:.2f}")
    for line in lines.values():
        print(line)


if __name__ == "__main__":
    main()
