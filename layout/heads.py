"""Contact heads of the drawn res_generic_po units, measured in the built GDS (run with $PYTHON_EXE)."""

import argparse
import math
import re
import sys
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


def annotate(text, head_r):
    """The extracted netlist with r on every res_generic_po line."""
    lines = text.splitlines()
    units = 0
    for index, line in enumerate(lines):
        match = UNIT_LINE.match(line)
        if not match:
            continue
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise ValueError(f"unit line continues on the next line: {line}")
        if re.search(r"\br\s*=", line, re.IGNORECASE):
            raise ValueError(f"unit already has r: {line}")
        lines[index] = f"{match.group(1)} r={head_r}"
        units += 1
    if units == 0:
        raise ValueError(f"no {RESISTOR} line")
    lines.insert(1, f"* r on every {RESISTOR} unit: its contact heads, from layout/heads.py")
    return "\n".join(lines) + "\n", units


def schematic_heads(text):
    """The r of every res_generic_po unit in a netlist, as written."""
    values = []
    for line in text.splitlines():
        if UNIT_LINE.match(line):
            match = re.search(r"\br=(\{[^}]*\}|\S+)", line)
            values.append(match.group(1) if match else None)
    if not values:
        raise ValueError(f"no {RESISTOR} line")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--annotate", nargs=2, type=Path, metavar=("EXTRACTED", "OUT"),
                        help="write the extracted netlist again with the heads")
    parser.add_argument("--schematic", type=Path, help="netlist whose units must carry the same r")
    args = parser.parse_args()

    heads = {measure(layers) for layers in read_gds(args.gds)}
    if len(heads) != 1:
        raise SystemExit(f"{args.gds}: the resistor cells' heads differ: {sorted(heads, key=str)}")
    head = heads.pop()
    head_r = expression(head)

    if args.annotate:
        if args.schematic is None:
            raise SystemExit("--annotate needs --schematic")
        written = schematic_heads(args.schematic.read_text())
        wrong = [value for value in written if value != head_r]
        if wrong:
            raise SystemExit(f"{args.schematic}: {len(wrong)} of {len(written)} units do not carry "
                             f"r={head_r} (one has {wrong[0]})")
        extracted, out = args.annotate
        text, units = annotate(extracted.read_text(), head_r)
        out.write_text(text)
        print(f"{out}: heads on {units} units")
        return

    print(f"head: {head}")
    for corner, sheet in CORNERS.items():
        endless = unit_value(head, sheet)
        finite = unit_value(head, sheet, rows=head.rows)
        print(f"{corner}: {endless:.2f} ohm a unit ({finite:.3f} with {head.rows} rows of mcon)")
    print(f"r={head_r}")


if __name__ == "__main__":
    main()
