"""Contact heads of the drawn res_generic_po units, measured in the built GDS (run with $PYTHON_EXE)."""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from core_metal import CORNERS, KIT  # noqa: E402

POLY = (66, 20)
MARKER = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)

RESISTOR = "sky130_fd_pr__res_generic_po"
STRINGS = ("R_G", "R_F", "R_B")
UNIT_LINE = re.compile(rf"^(X\S*\s+\S+\s+\S+\s+{RESISTOR}\b.*?)\s*$", re.IGNORECASE)

# the kit's electrical width correction of poly, in um, at every corner
POLY_DW = -0.056

# positions closer than this (um) count as one
TOLERANCE = 0.005


@dataclass(frozen=True)
class Head:
    width: float       # poly width, um
    gap: float         # poly from the marker's end to the licon row, um
    licons: int        # licon cuts in the row
    rows: int          # mcon rows
    row_cuts: int      # mcon cuts in each row
    row_pitch: float   # between mcon rows, um
    li_width: float    # local interconnect across the mcon field, um


def _centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def _same(values):
    values = sorted(values)
    return values[-1] - values[0] < TOLERANCE


def _rows(boxes):
    rows = {}
    for box in boxes:
        y = round(_centre(box)[1] / TOLERANCE) * TOLERANCE
        rows.setdefault(y, []).append(box)
    return [rows[y] for y in sorted(rows)]


# The generator draws each head as poly running on past the marker to one
# row of licon cuts, local interconnect over the head and rows of mcon cuts
# up to metal 1.
def measure_end(marker, layers, side):
    """Head at one end of a marker: side 1 is the upper end, -1 the lower."""
    x1, y1, x2, y2 = marker
    end = y2 if side == 1 else y1

    def in_head(box):
        x, y = _centre(box)
        return x1 < x < x2 and (y - end) * side > 0

    licons = [box for box in layers.get(LICON, []) if in_head(box)]
    mcons = [box for box in layers.get(MCON, []) if in_head(box)]
    if not licons or not mcons:
        raise ValueError(f"marker {marker}: no licon or mcon beyond its {'upper' if side == 1 else 'lower'} end")
    licon_rows = _rows(licons)
    if len(licon_rows) != 1:
        raise ValueError(f"marker {marker}: {len(licon_rows)} licon rows in one head")
    inner = min(box[1] for box in licons) if side == 1 else max(box[3] for box in licons)
    gap = (inner - end) * side

    rows = _rows(mcons)
    counts = {len(row) for row in rows}
    if len(counts) != 1:
        raise ValueError(f"marker {marker}: mcon rows of unequal length {sorted(counts)}")
    ys = [_centre(row[0])[1] for row in rows]
    pitches = [b - a for a, b in zip(ys, ys[1:])]
    if len(rows) > 1 and not _same(pitches):
        raise ValueError(f"marker {marker}: uneven mcon rows")
    outer = ys[-1] if side == 1 else ys[0]
    if abs(outer - _centre(licons[0])[1]) > 0.05:
        raise ValueError(f"marker {marker}: the licon row is not under the outer mcon row")

    left, right = min(b[0] for b in mcons), max(b[2] for b in mcons)
    low, high = min(b[1] for b in mcons), max(b[3] for b in mcons)
    fields = [box for box in layers.get(LI, [])
              if box[0] <= left and box[2] >= right and box[1] < high and box[3] > low]
    if not fields:
        raise ValueError(f"marker {marker}: no local interconnect across the mcon field")
    li_width = min(box[2] - box[0] for box in fields)

    polys = [box for box in layers.get(POLY, [])
             if box[0] <= x1 + TOLERANCE and box[2] >= x2 - TOLERANCE
             and box[1] <= min(b[1] for b in licons) and box[3] >= max(b[3] for b in licons)]
    if not polys:
        raise ValueError(f"marker {marker}: no poly under the licon row")

    return Head(width=round(x2 - x1, 3), gap=round(gap, 3), licons=len(licons),
                rows=len(rows), row_cuts=counts.pop(),
                row_pitch=round(pitches[0], 3) if pitches else 0.0, li_width=round(li_width, 3))


def measure(layers):
    """The one head that every end of every unit in these shapes has."""
    markers = layers.get(MARKER, [])
    if not markers:
        raise ValueError("no res_generic_po marker")
    heads = {measure_end(marker, layers, side) for marker in markers for side in (1, -1)}
    if len(heads) != 1:
        raise ValueError(f"the units' heads differ: {sorted(heads, key=str)}")
    return heads.pop()


def read_gds(path):
    """Shapes of every generated res_generic_po cell, each as {layer: [boxes in um]}."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    cells = []
    for cell in layout.each_cell():
        if not cell.name.startswith(RESISTOR):
            continue
        layers = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            boxes = [shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(index).each()]
            if boxes:
                layers[(info.layer, info.datatype)] = [(b.left, b.bottom, b.right, b.top) for b in boxes]
        cells.append(layers)
    if not cells:
        raise ValueError(f"{path}: no {RESISTOR} cell")
    return cells


# The licon row lies under the outermost mcon row, and the current spreads
# from there through the local interconnect to the other rows. The endless
# ladder is within a part in a thousand of the drawn six rows, and is what
# the expression carries.
def ladder(r_l, r_c, rows=None):
    """Input resistance of the li and mcon ladder, endless when rows is None."""
    if rows is None:
        return (math.sqrt(r_l * r_l + 4 * r_l * r_c) - r_l) / 2
    value = r_c
    for _ in range(rows - 1):
        value = r_c * (r_l + value) / (r_c + r_l + value)
    return value


def unit_value(head, sheet, rows=None):
    """Both heads of one unit, in ohm, at one corner's values."""
    r_l = sheet["li"] * head.row_pitch / head.li_width
    r_c = sheet["mcon"] / head.row_cuts
    width = head.width + POLY_DW
    one = sheet["poly"] * head.gap / width + sheet["licon"] / head.licons + ladder(r_l, r_c, rows)
    return 2 * one


# w_eff is the kit's own electrical width, w less 4 sw_polycd - poly_dw. The
# kit gives r its body's temperature coefficient while its poly contacts
# (mrcp1) rise about 40% faster, so a unit errs by under 0.2% at either end
# of the temperature range, alike in every unit.
def expression(head):
    """The head term of one unit as an expression of the kit's corner parameters."""
    r_l = f"{KIT['li']}*{head.row_pitch:g}/{head.li_width:g}"
    r_c = f"{KIT['mcon']}/{head.row_cuts}"
    poly = f"{KIT['poly']}*{head.gap:g}/({head.width:g}-1e6*(sw_polycd*4-poly_dw))"
    licon = f"{KIT['licon']}/{head.licons}"
    spread = f"(sqrt({r_l}*({r_l}+4*{r_c}))-{r_l})/2"
    return f"{{2*({poly}+{licon}+{spread})}}"


def _units(text):
    """(line index, nets) of every res_generic_po line, net names in upper case."""
    units = []
    for index, line in enumerate(text.splitlines()):
        if UNIT_LINE.match(line):
            fields = line.split()
            units.append((index, fields[1].upper(), fields[2].upper()))
    if not units:
        raise ValueError(f"no {RESISTOR} line")
    return units


# R_G's units lie between S and CAP. Every other unit lies on a chain from
# FB, which ends at S for R_F and at B for R_B.
def strings(text):
    """The string of every res_generic_po line, by line index."""
    found = {}
    on_net = defaultdict(list)
    for index, a, b in _units(text):
        if {a, b} == {"S", "CAP"}:
            found[index] = "R_G"
        else:
            on_net[a].append((index, b))
            on_net[b].append((index, a))
    for start, net in on_net["FB"]:
        chain = [start]
        while net not in ("S", "B"):
            following = [(index, far) for index, far in on_net[net] if index not in chain]
            if len(following) != 1:
                raise ValueError(f"string node {net} joins {len(following) + 1} units")
            index, net = following[0]
            chain.append(index)
        for index in chain:
            if index in found:
                raise ValueError(f"unit on line {index + 1} lies on two strings")
            found[index] = "R_F" if net == "S" else "R_B"
    stray = sum(1 for index, _, _ in _units(text) if index not in found)
    if stray:
        raise ValueError(f"units on no string: {stray}")
    return found


def counts(found):
    return {name: sum(1 for value in found.values() if value == name) for name in STRINGS}


def unit_r(head_r, metal):
    """A unit's r: its heads, with its share of its string's metal if it has one."""
    return "{" + head_r[1:-1] + "+" + metal + "}" if metal else head_r


def metal_term(r, head_r):
    """The metal share in a unit's r, which must begin with its heads."""
    if r == head_r:
        return ""
    lead = "{" + head_r[1:-1] + "+"
    if not (r.startswith(lead) and r.endswith("}")) or len(r) == len(lead) + 1:
        raise ValueError(f"r={r} does not begin with the heads {head_r}")
    return r[len(lead):-1]


def annotate(text, values):
    """The extracted netlist with r on every res_generic_po line, by its string."""
    found = strings(text)
    lines = text.splitlines()
    for index, name in found.items():
        match = UNIT_LINE.match(lines[index])
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise ValueError(f"unit line continues on the next line: {lines[index]}")
        if re.search(r"\br\s*=", lines[index], re.IGNORECASE):
            raise ValueError(f"unit already has r: {lines[index]}")
        lines[index] = f"{match.group(1)} r={values[name]}"
    lines.insert(1, f"* r on every {RESISTOR} unit: its contact heads, from layout/heads.py, "
                    "and its share of its string's metal, from layout/string_metal.py")
    return "\n".join(lines) + "\n", counts(found)


def schematic_values(text):
    """The one r of each string's units in a netlist, with the units' counts."""
    found = strings(text)
    lines = text.splitlines()
    values = defaultdict(set)
    for index, name in found.items():
        match = re.search(r"\br=(\{[^}]*\}|\S+)", lines[index])
        values[name].add(match.group(1) if match else None)
    for name in STRINGS:
        if len(values[name]) != 1:
            raise ValueError(f"{name}: its units carry {len(values[name])} values of r")
    return {name: values[name].pop() for name in STRINGS}, counts(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--annotate", nargs=2, type=Path, metavar=("EXTRACTED", "OUT"),
                        help="write the extracted netlist again with each unit's r")
    parser.add_argument("--schematic", type=Path,
                        help="netlist whose strings' r the extraction takes, once their heads are checked")
    args = parser.parse_args()

    heads = {measure(layers) for layers in read_gds(args.gds)}
    if len(heads) != 1:
        raise SystemExit(f"{args.gds}: the resistor cells' heads differ: {sorted(heads, key=str)}")
    head = heads.pop()
    head_r = expression(head)

    if args.annotate:
        if args.schematic is None:
            raise SystemExit("--annotate needs --schematic")
        values, drawn = schematic_values(args.schematic.read_text())
        for name, r in values.items():
            if r is None:
                raise SystemExit(f"{args.schematic}: {name} carries no r")
            try:
                metal = metal_term(r, head_r)
            except ValueError as error:
                raise SystemExit(f"{args.schematic}: {name}: {error}") from None
            if (name == "R_G") != (metal == ""):
                raise SystemExit(f"{args.schematic}: {name} carries r={r}")
        extracted, out = args.annotate
        text, found = annotate(extracted.read_text(), values)
        for name in ("R_F", "R_B"):
            if found[name] != drawn[name]:
                raise SystemExit(f"{extracted}: {found[name]} {name} units, the schematic has {drawn[name]}")
        out.write_text(text)
        print(f"{out}: heads on {sum(found.values())} units, link metal on "
              f"{found['R_F']} R_F and {found['R_B']} R_B units")
        return

    print(f"head: {head}")
    for corner, sheet in CORNERS.items():
        endless = unit_value(head, sheet)
        finite = unit_value(head, sheet, rows=head.rows)
        print(f"{corner}: {endless:.2f} ohm a unit ({finite:.3f} with {head.rows} rows of mcon)")
    print(f"r={head_r}")


if __name__ == "__main__":
    main()
