"""Resistor heads on hand-drawn units and netlists."""

import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("heads", ROOT / "layout" / "heads.py")
heads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(heads)


def unit_shapes(x=0.0, top_gap=1.9, bottom_gap=1.9, licons=20, rows=6, row_cuts=19):
    """One generated unit, 7 um wide with a 22.7 um marker, as the generator draws it."""
    marker = (x, -11.35, x + 7.0, 11.35)
    layers = {heads.MARKER: [marker], heads.POLY: [(x, -15.5, x + 7.0, 15.5)],
              heads.LICON: [], heads.MCON: [], heads.LI: []}
    for side, gap in ((1, top_gap), (-1, bottom_gap)):
        inner = 11.35 + gap
        for k in range(licons):
            left = x + 0.185 + 0.34 * k
            low, high = (inner, inner + 0.17) if side == 1 else (-inner - 0.17, -inner)
            layers[heads.LICON].append((left, low, left + 0.17, high))
        outer = inner + 0.085
        for row in range(rows):
            centre = side * (outer - 0.36 * row)
            for k in range(row_cuts):
                left = x + 0.165 + 0.36 * k
                layers[heads.MCON].append((left, centre - 0.085, left + 0.17, centre + 0.085))
        edge = side * (outer - 0.36 * (rows - 1) - 0.1)
        far = side * (outer + 0.1)
        layers[heads.LI].append((x + 0.08, min(edge, far), x + 6.92, max(edge, far)))
    return layers


def test_drawn_head_is_measured():
    head = heads.measure(unit_shapes())
    assert head == heads.Head(width=7.0, gap=1.9, licons=20, rows=6, row_cuts=19,
                              row_pitch=0.36, li_width=6.84)


def test_every_unit_of_an_array_counts():
    layers = unit_shapes()
    for name, boxes in unit_shapes(x=7.21).items():
        layers[name] += boxes
    assert heads.measure(layers).licons == 20


def test_heads_that_differ_fail():
    with pytest.raises(ValueError, match="differ"):
        heads.measure(unit_shapes(bottom_gap=2.1))


def test_head_without_contacts_fails():
    layers = unit_shapes()
    layers[heads.LICON] = []
    with pytest.raises(ValueError, match="no licon"):
        heads.measure(layers)


def test_ladder_by_hand():
    # r_l 1, r_c 2: one row is r_c, two rows are 2 || (1 + 2) = 1.2, and
    # the endless ladder solves z = 2 (1 + z) / (3 + z), so z = 1
    assert heads.ladder(1.0, 2.0, rows=1) == pytest.approx(2.0)
    assert heads.ladder(1.0, 2.0, rows=2) == pytest.approx(1.2)
    assert heads.ladder(1.0, 2.0) == pytest.approx(1.0)
    assert heads.ladder(1.0, 2.0, rows=30) == pytest.approx(1.0, rel=1e-9)


def test_unit_value_by_hand():
    # w_eff = 5.056 - 0.056 = 5 um, so 1 um of poly at 50 ohm/sq is 10 ohm;
    # 10 licons of 100 ohm are 10 ohm; r_l = 10 * 0.5 / 5 = 1 and
    # r_c = 20 / 10 = 2 give a ladder of 1 ohm. Each head is 21 ohm.
    head = heads.Head(width=5.056, gap=1.0, licons=10, rows=6, row_cuts=10,
                      row_pitch=0.5, li_width=5.0)
    sheet = {"poly": 50.0, "licon": 100.0, "li": 10.0, "mcon": 20.0}
    assert heads.unit_value(head, sheet) == pytest.approx(42.0)


def evaluate(expression, sheet):
    names = {heads.KIT[name]: value for name, value in sheet.items()}
    names.update({"sw_polycd": 0.0, "poly_dw": -0.056e-6, "sqrt": math.sqrt})
    body = expression.strip("{}")
    return eval(body, {"__builtins__": {}}, names)


@pytest.mark.parametrize("corner", ["typical", "high", "low"])
def test_expression_follows_the_corner(corner):
    head = heads.Head(width=7.0, gap=1.9, licons=20, rows=6, row_cuts=19,
                      row_pitch=0.36, li_width=6.84)
    sheet = heads.CORNERS[corner]
    assert evaluate(heads.expression(head), sheet) == pytest.approx(heads.unit_value(head, sheet))


def test_typical_head_is_near_42_ohm():
    head = heads.Head(width=7.0, gap=1.9, licons=20, rows=6, row_cuts=19,
                      row_pitch=0.36, li_width=6.84)
    value = heads.unit_value(head, heads.CORNERS["typical"])
    assert value == pytest.approx(41.53, abs=0.01)
    assert heads.unit_value(head, heads.CORNERS["typical"], rows=6) == pytest.approx(value, rel=1e-3)


NETLIST = """* cell, extracted by Magic
.subckt cell FB S B CAP
X0 FB n1 sky130_fd_pr__res_generic_po w=7 l=22.7
X1 S n1 sky130_fd_pr__res_generic_po w=7 l=22.7
X2 m1 FB sky130_fd_pr__res_generic_po w=7 l=22.7
X3 m1 m2 sky130_fd_pr__res_generic_po w=7 l=22.7
X4 b m2 sky130_fd_pr__res_generic_po w=7 l=22.7
X5 S CAP sky130_fd_pr__res_generic_po w=7 l=22.7
X6 CAP S sky130_fd_pr__res_generic_po w=7 l=22.7
X7 B S FB FB sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5
.ends cell
"""
VALUES = {"R_G": "{42}", "R_F": "{42+1}", "R_B": "{42+2}"}


def test_strings_follow_each_chain_from_fb():
    found = heads.strings(NETLIST)
    names = [found[index] for index in sorted(found)]
    assert names == ["R_F", "R_F", "R_B", "R_B", "R_B", "R_G", "R_G"]
    assert heads.counts(found) == {"R_G": 2, "R_F": 2, "R_B": 3}


def test_strings_in_the_other_order():
    lines = NETLIST.splitlines()
    units = [line for line in lines if "res_generic_po" in line]
    reordered = "\n".join(lines[:2] + units[::-1] + lines[2 + len(units):]) + "\n"
    assert heads.counts(heads.strings(reordered)) == {"R_G": 2, "R_F": 2, "R_B": 3}


def test_branching_string_fails():
    with pytest.raises(ValueError, match="joins 3 units"):
        heads.strings(NETLIST.replace("X3 m1 m2", "X3 n1 m2"))


def test_unit_on_no_string_fails():
    with pytest.raises(ValueError, match="units on no string: 1"):
        heads.strings(NETLIST.replace("X6 CAP S", "X6 CAP q"))


def test_annotate_gives_each_string_its_r():
    text, found = heads.annotate(NETLIST, VALUES)
    assert found == {"R_G": 2, "R_F": 2, "R_B": 3}
    assert "X1 S n1 sky130_fd_pr__res_generic_po w=7 l=22.7 r={42+1}\n" in text
    assert "X3 m1 m2 sky130_fd_pr__res_generic_po w=7 l=22.7 r={42+2}\n" in text
    assert "X6 CAP S sky130_fd_pr__res_generic_po w=7 l=22.7 r={42}\n" in text
    assert "pfet_01v8_lvt ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5\n" in text
    assert heads.schematic_values(text) == (VALUES, found)


def test_annotate_refuses_a_unit_with_r():
    with pytest.raises(ValueError, match="already"):
        heads.annotate(NETLIST.replace("l=22.7\nX1", "l=22.7 r=3\nX1"), VALUES)


def test_annotate_refuses_a_netlist_without_units():
    with pytest.raises(ValueError, match="no sky130_fd_pr__res_generic_po"):
        heads.annotate(".subckt cell A\n.ends cell\n", VALUES)


def test_string_whose_units_differ_fails():
    text, _ = heads.annotate(NETLIST, VALUES)
    with pytest.raises(ValueError, match="R_B: its units carry 2 values"):
        heads.schematic_values(text.replace("m2 sky130_fd_pr__res_generic_po w=7 l=22.7 r={42+2}",
                                            "m2 sky130_fd_pr__res_generic_po w=7 l=22.7 r={42+3}"))


def test_metal_term_follows_the_heads():
    head = "{2*(a+b)}"
    assert heads.unit_r(head, "") == head
    assert heads.unit_r(head, "0.5*m2") == "{2*(a+b)+0.5*m2}"
    assert heads.metal_term("{2*(a+b)+0.5*m2}", head) == "0.5*m2"
    assert heads.metal_term(head, head) == ""
    for wrong in ("{2*(a+c)+0.5*m2}", "{2*(a+b)+}", "{0.5*m2+2*(a+b)}"):
        with pytest.raises(ValueError, match="does not begin"):
            heads.metal_term(wrong, head)


def test_schematic_units_share_one_head():
    text = (ROOT / "cells" / "lusir_core.sch").read_text()
    values = [value + "}" for value in re.findall(r"sky130_fd_pr/res_generic_po\.sym.*?\nr=\"\\(\{.*?)\\\}\"", text)]
    assert len(values) == 3
    head = min(values, key=len)
    terms = sorted(heads.metal_term(value, head) for value in values)
    assert terms[0] == "" and all(terms[1:])
