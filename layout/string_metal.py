"""Metal of the R_F and R_B strings, solved from layout/lusir_core.tcl."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import heads  # noqa: E402
from core_metal import CORNERS, KIT, TCL, cut_count, tcl_values  # noqa: E402

# GDS layers of the metals and cuts that the strings use
GDS = {"m2": (69, 20), "m3": (70, 20), "m4": (71, 20), "m5": (72, 20),
       "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}

# cell sides of the meshes, um
STEP_PLATE = 0.1
STEP_B = 0.2
STEP_TRUNK = 0.5

# the switch's stripe via on one strap, as stripe_via draws it
STRIPE_VIA_WIDTH = 0.26

# lumped ends of the S column's via 4: the trunk taken as ideal, and the column
TRUNK = ("trunk",)
COLUMN = ("column",)


def box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# A mesh holds the metal of one path in square cells, each cell joined to
# its neighbours by one square of its layer. A cut array between two meshed
# layers, or between a lumped node and a meshed layer, is spread evenly over
# the cells it covers. Lumped pieces (a pad under its own cuts, a strap or a
# wire of one width) join lumped nodes, which are tuples, where layers are
# named by strings.
class Mesh:
    def __init__(self, step):
        self.step = step
        self.cells = set()
        self.plates = []
        self.arrays = []
        self.pieces = []
        self.sinks = []

    def _indices(self, low, high):
        first = math.ceil(low / self.step - 0.5 - 1e-9)
        last = math.floor(high / self.step - 0.5 + 1e-9)
        return range(first, last + 1)

    def covered(self, layer, area):
        x1, y1, x2, y2 = area
        return [(layer, i, j) for i in self._indices(x1, x2) for j in self._indices(y1, y2)]

    def plate(self, layer, area):
        self.plates.append((layer, area))
        self.cells.update(self.covered(layer, area))

    def array(self, kind, lower, upper, area):
        """Cuts of one drawn array; lower and upper are layers or lumped nodes."""
        self.arrays.append((kind, lower, upper, area))

    def piece(self, a, b, material, factor):
        self.pieces.append((a, b, material, factor))

    def drawn(self, layer, area):
        """Metal that a lumped piece stands for, for the check against the drawing."""
        self.plates.append((layer, area))

    def sink(self, node, weight):
        self.sinks.append((node, weight))

    def sink_cells(self, layer, area):
        cells = [cell for cell in self.covered(layer, area) if cell in self.cells]
        if not cells:
            raise ValueError(f"no {layer} under the sink {area}")
        for cell in cells:
            self.sinks.append((cell, 1.0 / len(cells)))

    def _ends(self, end, area):
        if isinstance(end, str):
            if end not in GDS:
                raise ValueError(f"no layer {end}")
            cells = self.covered(end, area)
            missing = [cell for cell in cells if cell not in self.cells]
            if missing or not cells:
                raise ValueError(f"cut array {area} lies off the {end} drawn here")
            return cells
        return None

    def network(self):
        from m1_metal import Network

        net = Network()
        for layer, i, j in sorted(self.cells):
            for di, dj in ((1, 0), (0, 1)):
                other = (layer, i + di, j + dj)
                if other in self.cells:
                    net.add((layer, i, j), other, layer, 1.0)
        for kind, lower, upper, area in self.arrays:
            cuts = cut_count(kind, area[2] - area[0], area[3] - area[1])
            if cuts == 0:
                raise ValueError(f"{kind} array {area} holds no cut")
            low, high = self._ends(lower, area), self._ends(upper, area)
            if low is None and high is None:
                pairs = [(lower, upper)]
            elif low is None:
                pairs = [(lower, cell) for cell in high]
            elif high is None:
                pairs = [(cell, upper) for cell in low]
            else:
                pairs = list(zip(low, high))
            for a, b in pairs:
                net.add(a, b, kind, len(pairs) / cuts)
        for a, b, material, factor in self.pieces:
            net.add(a, b, material, factor)
        for node, weight in self.sinks:
            net.sink(node, weight)
        return net


class Row:
    """Units, heads and links of the R_F and R_B row."""

    def __init__(self, v):
        self.v = v
        self.count = int(v["nrf"])
        # every fifth unit belongs to R_B, as in the layout script
        self.b_units = [u for u in range(self.count) if u % 5 == 2]
        self.f_units = [u for u in range(self.count) if u % 5 != 2]

    def x(self, u):
        return self.v["x0"] + (u - (self.count - 1) / 2) * self.v["unit_pitch"]

    def y(self, side, distance):
        return self.v["y_rf"] + side * distance

    @staticmethod
    def links(units):
        return [(units[k], units[k + 1], 1 if k % 2 == 0 else -1) for k in range(len(units) - 1)]

    def across(self, u, side, half, near, far):
        """Area over one head: half either side of the unit, near to far off the middle."""
        return box(self.x(u) - half, self.y(side, near), self.x(u) + half, self.y(side, far))

    def head_cuts(self, u, side):
        v = self.v
        return self.across(u, side, v["head_half"] - v["via_edge"],
                           v["head_inner"] + v["via_edge"], v["head_outer"] - v["via_edge"])

    def stack_cuts(self, u, side):
        v = self.v
        return self.across(u, side, v["head_half"] - v["inset3"] - v["via_edge"],
                           v["head_inner"] + v["via_edge"], v["head_outer"] - v["via_edge"])


def head(u, side):
    return ("head", u, side)


def stack(mesh, row, u, side, meshed):
    """Pad over one head up to the lowest meshed layer: metal 2 lumped, and metal 3 unless meshed."""
    pad2 = ("pad", u, side, "m2")
    mesh.array("via1", head(u, side), pad2, row.head_cuts(u, side))
    if meshed == "m3":
        mesh.array("via2", pad2, "m3", row.stack_cuts(u, side))
        return
    pad3 = ("pad", u, side, "m3")
    mesh.array("via2", pad2, pad3, row.stack_cuts(u, side))
    mesh.array("via3", pad3, "m4", row.stack_cuts(u, side))


def f_link(row, ua, ub, side):
    """R_F link: metal 2 and 3 plates from one head to the next."""
    v = row.v
    mesh = Mesh(STEP_PLATE)
    h = v["head_half"]
    band = (v["head_inner"] - v["f_body"], v["head_inner"] - v["neck_clear"])
    crown = (v["head_inner"] - v["neck_clear"], v["head_outer"])
    spans = [(ua, ub)] if ub == ua + 1 else [(ua, ua), (ub, ub)]
    for layer, inset in (("m2", v["inset2"]), ("m3", v["inset3"])):
        mesh.plate(layer, box(row.x(ua) - h + inset, row.y(side, band[0]),
                              row.x(ub) + h - inset, row.y(side, band[1])))
        for a, b in spans:
            mesh.plate(layer, box(row.x(a) - h + inset, row.y(side, crown[0]),
                                  row.x(b) + h - inset, row.y(side, crown[1])))
    edge = v["via_edge"]
    c = h - v["inset3"] - edge
    mesh.array("via2", "m2", "m3", box(row.x(ua) - c, row.y(side, band[0] + edge),
                                       row.x(ub) + c, row.y(side, band[1] - edge)))
    for a, b in spans:
        mesh.array("via2", "m2", "m3", box(row.x(a) - c, row.y(side, crown[0] + edge),
                                           row.x(b) + c, row.y(side, crown[1] - edge)))
    for u in (ua, ub):
        mesh.array("via1", head(u, side), "m2", row.head_cuts(u, side))
    mesh.sink(head(ub, side), 1.0)
    return mesh, head(ua, side)


def b_link(row, ua, ub, side):
    """R_B link: a metal 4 plate between the stacks on two heads."""
    v = row.v
    mesh = Mesh(STEP_B)
    mesh.plate("m4", box(row.x(ua) - v["head_half"] + v["inset3"], row.y(side, v["b_inner"]),
                         row.x(ub) + v["head_half"] - v["inset3"], row.y(side, v["head_outer"])))
    for u in (ua, ub):
        stack(mesh, row, u, side, "m4")
    mesh.sink(head(ub, side), 1.0)
    return mesh, head(ua, side)


def fb_end(row, string):
    """From the FB end of one string to the FB pin on the joining plate."""
    v = row.v
    mesh = Mesh(STEP_PLATE)
    f_end, b_end = row.f_units[0], row.b_units[0]
    mesh.plate("m4", box(row.x(f_end) - v["head_half"] + v["inset3"], v["fb_lo"],
                         row.x(b_end) + v["head_half"] - v["inset3"], row.y(-1, v["head_inner"])))
    for u in (f_end, b_end):
        stack(mesh, row, u, -1, "m4")
    mesh.sink_cells("m4", box(row.x(f_end) - 1.0, v["fb_lo"], row.x(f_end) + 1.0, v["fb_lo"] + 2.0))
    return mesh, head(f_end if string == "R_F" else b_end, -1)


def column(mesh, row, u, low):
    """Metal 3 and 4 column under one unit's lower head, with the head's stack."""
    v = row.v
    x1 = row.x(u) - v["head_half"] + v["inset3"]
    x2 = row.x(u) + v["head_half"] - v["inset3"]
    top = row.y(-1, v["head_inner"])
    for layer in ("m3", "m4"):
        mesh.plate(layer, box(x1, low, x2, top))
    edge = v["via_edge"]
    mesh.array("via3", "m3", "m4", box(x1 + edge, low + edge, x2 - edge, row.y(-1, v["head_outer"] + edge)))
    stack(mesh, row, u, -1, "m3")
    mesh.array("via3", "m3", "m4", row.stack_cuts(u, -1))
    return x1, x2


def trunk(mesh, v, x1, x2, column_node=None):
    """Via 4 from the S column, the metal 5 trunk and its drop onto R_G's S strap."""
    mesh.array("via4", column_node or "m4", "m5",
               box(x1 + 0.2, v["trunk_lo"] + 0.2, x2 - 0.2, v["trunk_hi"] - 0.2))
    x0 = v["x0"]
    strap_edge = v["y_rg"] + v["strap_outer"]
    notch = x0 - v["pad_inner"] + v["in_clear"]
    row_top = v["y_row0"] + (int(v["row_count"]) - 1) * v["row_pitch"]
    y_mid = (v["y_row0"] + row_top) / 2
    mesh.plate("m5", box(x0 - v["drop_half"], v["trunk_lo"], x2, v["trunk_hi"]))
    mesh.plate("m5", box(notch, strap_edge, x0 + v["drop_half"], v["trunk_lo"]))
    mesh.plate("m5", box(x0 - v["drop_half"], strap_edge, notch, y_mid - v["feed_half"] - v["in_clear"]))
    mesh.plate("m5", box(x0 - v["drop_half"], y_mid + v["feed_half"] + v["in_clear"], notch, v["trunk_lo"]))
    mesh.sink_cells("m5", box(x0 - v["drop_half"], strap_edge, x0 + v["drop_half"], strap_edge + mesh.step))


def switches(path=TCL):
    """Name, centre height and length of each range switch device."""
    found = re.findall(r"^switch_mos \S+ (\w+) \$xc ([-0-9.]+) ([0-9.]+) ", path.read_text(), re.MULTILINE)
    if len(found) != 2:
        raise ValueError(f"{path}: {len(found)} range switch devices")
    return [(name, float(cy), float(length)) for name, cy, length in found]


def switch_side(mesh, row, net, devices):
    """Each device's strap on one side, its wire to the column and the wire's via 2."""
    v = row.v
    bus = row.x(row.b_units[-1] if net == "B" else row.f_units[-1])
    near, far = v["sw_near"], v["sw_far"]
    height = far - near
    fingers = int(v["sw_nf"])
    sign = -1 if net == "S" else 1
    for name, cy, length in devices:
        pitch = max(length + 0.29, 0.48)
        half = fingers * pitch / 2 + 0.145
        wire = ("wire", name, net)
        strap = ("strap", name, net)
        collected = ("collected", name, net)
        device = ("device", name, net)
        low, high = sorted((cy + sign * near, cy + sign * far))
        mesh.array("via2", wire, "m3", box(bus - 0.9, low + 0.05, bus + 0.9, high - 0.05))
        mesh.drawn("m2", box(v["xc"] + half - 0.5, low, bus + 1.0, high))
        mesh.piece(wire, strap, "m2", (bus - (v["xc"] + half)) / height)

        # the strap collects evenly along its length and feeds its wire at one end
        mesh.drawn("m2", box(v["xc"] - half, low, v["xc"] + half, high))
        mesh.piece(strap, collected, "m2", 2 * half / (3 * height))
        first = 0 if net == "S" else 1
        for j in range(first, fingers + 1, 2):
            x = v["xc"] + (j - fingers / 2) * pitch
            mesh.array("via1", collected, device, box(x - STRIPE_VIA_WIDTH / 2, low + 0.1,
                                                  x + STRIPE_VIA_WIDTH / 2, high - 0.1))

        # the two devices are taken to carry equal halves of the branch current
        mesh.sink(device, 0.5)


def s_end(row):
    """R_F's S end: its last head, the S column and the trunk."""
    v = row.v
    mesh = Mesh(STEP_TRUNK)
    u = row.f_units[-1]
    x1, x2 = column(mesh, row, u, v["s_col_lo"])
    trunk(mesh, v, x1, x2)
    return mesh, head(u, -1)


def s_switch(row, devices):
    """The switch's S side up the S column to its via 4, with the trunk taken as ideal."""
    v = row.v
    mesh = Mesh(STEP_TRUNK)
    x1, x2 = column(mesh, row, row.f_units[-1], v["s_col_lo"])
    mesh.array("via4", "m4", TRUNK, box(x1 + 0.2, v["trunk_lo"] + 0.2, x2 - 0.2, v["trunk_hi"] - 0.2))
    switch_side(mesh, row, "S", devices)
    return mesh, TRUNK


def b_end(row, devices):
    """R_B's last head down the B column to the switch's B side."""
    v = row.v
    mesh = Mesh(STEP_TRUNK)
    u = row.b_units[-1]
    column(mesh, row, u, v["b_col_lo"])
    switch_side(mesh, row, "B", devices)
    return mesh, head(u, -1)


def shared(row):
    """The trunk alone, from the S column's via 4 to the strap."""
    v = row.v
    mesh = Mesh(STEP_TRUNK)
    u = row.f_units[-1]
    x1 = row.x(u) - v["head_half"] + v["inset3"]
    x2 = row.x(u) + v["head_half"] - v["inset3"]
    trunk(mesh, v, x1, x2, column_node=COLUMN)
    return mesh, COLUMN


# Links of one shape (the same unit gap on the same side) differ only in
# where they sit, so one of each shape is solved and counted for the rest.
# The trunk carries both strings' current in the 46 dB range but is counted
# with R_F, which is exact in the 60 dB range. In the 46 dB range R_F's branch
# then carries only about 4% of it, (R_B / (R_F + R_B))^2, so some 0.4 ohm of
# the trunk goes missing there, 0.03% of the two branches in parallel.
def parts(v, path=TCL):
    """Every piece of each string's metal, as (string, label, shape, builder of its mesh and source)."""
    row = Row(v)
    devices = switches(path)
    found = []
    for string, units, link in (("R_F", row.f_units, f_link), ("R_B", row.b_units, b_link)):
        for ua, ub, side in row.links(units):
            found.append((string, f"link {ua}-{ub}", (string, ub - ua, side),
                          lambda link=link, ua=ua, ub=ub, side=side: link(row, ua, ub, side)))
    for string in ("R_F", "R_B"):
        found.append((string, "FB end", None, lambda string=string: fb_end(row, string)))
    found.append(("R_F", "S end and trunk", None, lambda: s_end(row)))
    found.append(("R_B", "B column and switch B side", None, lambda: b_end(row, devices)))
    found.append(("R_B", "switch S side to the trunk", None, lambda: s_switch(row, devices)))
    return found


def units(v):
    row = Row(v)
    return {"R_F": len(row.f_units), "R_B": len(row.b_units)}


def solve(v, path=TCL, values=None):
    """Each string's metal: the typical coefficients of every material, and each part's figure."""
    totals = {"R_F": defaultdict(float), "R_B": defaultdict(float)}
    figures = []
    solved = {}
    for string, label, shape, build in parts(v, path):
        if shape is None or shape not in solved:
            mesh, source = build()
            result = mesh.network().solve(source, values or CORNERS["typical"])
            if shape is not None:
                solved[shape] = result
        else:
            result = solved[shape]
        resistance, coefficients = result
        for material, k in coefficients.items():
            totals[string][material] += k
        figures.append((string, label, resistance))
    return {name: dict(k) for name, k in totals.items()}, figures


# The share rides on each unit's r, which the kit scales with the poly's
# temperature coefficient (0.09%/K) where metal has 0.32 to 0.35%/K. At -40 C
# and 105 C the share is then about 20% high and 15% low, under 0.01 dB of
# either ratio.
def term(coefficients, count):
    """One unit's share of its string's metal, as an expression of the kit's parameters."""
    return "+".join(f"{k / count:.6g}*{KIT[material]}" for material, k in sorted(coefficients.items()))


def terms(v, path=TCL):
    totals, _ = solve(v, path)
    count = units(v)
    return {name: term(totals[name], count[name]) for name in ("R_F", "R_B")}


def check_schematic(netlist, expected):
    """The schematic's R_F and R_B units must carry the heads of R_G and these shares."""
    values, drawn = heads.schematic_values(netlist.read_text())
    head_r = values["R_G"]
    for name, metal in expected.items():
        written = heads.metal_term(values[name], head_r)
        if written != metal:
            raise SystemExit(f"{netlist}: {name} carries {written or 'no metal'}, the drawing gives {metal}")
    return drawn


def check_gds(gds, v, path=TCL):
    """Every plate of the model is drawn, and every cut array holds the cuts counted here."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    regions = {}

    def region(layer):
        if layer not in regions:
            index = layout.find_layer(*GDS[layer])
            if index is None:
                raise SystemExit(f"{gds}: no {layer}")
            regions[layer] = db.Region(top.begin_shapes_rec(index))
        return regions[layer]

    def dbox(area):
        return db.Region(db.DBox(*area).to_itype(layout.dbu))

    errors = []
    seen = set()
    for string, label, _, build in parts(v, path):
        mesh, _ = build()
        for layer, area in mesh.plates:
            if (layer, area) not in seen and not (dbox(area) - region(layer)).is_empty():
                errors.append(f"{string} {label}: {layer} {area} is not drawn whole")
            seen.add((layer, area))
        for kind, _, _, area in mesh.arrays:
            if (kind, area) in seen:
                continue
            seen.add((kind, area))
            drawn = region(kind).inside(dbox(area)).count()
            counted = cut_count(kind, area[2] - area[0], area[3] - area[1])
            if drawn != counted:
                errors.append(f"{string} {label}: {kind} {area} holds {drawn} cuts, counted {counted}")
    if errors:
        raise SystemExit(f"{gds}: the drawing and layout/string_metal.py differ\n" + "\n".join(errors))
    return len(seen)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, help="check the model's plates and cuts against the built GDS")
    parser.add_argument("--schematic", type=Path, help="check the R_F and R_B units' r in this netlist")
    parser.add_argument("--terms", action="store_true", help="print only each string's share for one unit")
    args = parser.parse_args()
    v = tcl_values(TCL)

    if args.gds:
        print(f"{args.gds}: {check_gds(args.gds, v)} plates and cut arrays as modelled")
        return
    if args.schematic:
        drawn = check_schematic(args.schematic, terms(v))
        print(f"{args.schematic}: {drawn['R_F']} R_F and {drawn['R_B']} R_B units carry the drawn metal")
        return
    if args.terms:
        for name, metal in terms(v).items():
            print(f"{name}: +{metal}")
        return

    totals, figures = solve(v)
    for string, label, resistance in figures:
        print(f"{string} {label}: {1e3 * resistance:.1f} mohm")
    count = units(v)
    for name in ("R_F", "R_B"):
        line = ", ".join(
            f"{corner} {sum(k * values[m] for m, k in totals[name].items()):.3f}"
            for corner, values in CORNERS.items())
        print(f"{name} over {count[name]} units: {line} ohm")
        print(f"  each unit: +{term(totals[name], count[name])}")
    row = Row(v)
    mesh, source = shared(row)
    common, _ = mesh.network().solve(source, CORNERS["typical"])
    print(f"trunk shared by both strings in the 46 dB range, carried with R_F: {1e3 * common:.1f} mohm")
    for corner, values in CORNERS.items():
        exact, _ = solve(v, values=values)
        line = {name: sum(k * values[m] for m, k in totals[name].items()) for name in totals}
        solved = {name: sum(k * values[m] for m, k in exact[name].items()) for name in exact}
        print(f"  {corner}: " + ", ".join(f"{name} {solved[name]:.3f} ohm, the term {line[name]:.3f}"
                                         for name in totals))


if __name__ == "__main__":
    main()
