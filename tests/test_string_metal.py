"""Link metal of the R_F and R_B strings, on meshes whose answer is worked by hand."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
SPEC = importlib.util.spec_from_file_location("string_metal", ROOT / "layout" / "string_metal.py")
string_metal = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(string_metal)
heads = string_metal.heads

UNIT = {"m2": 0.2, "m3": 0.1, "via1": 0.9}
A, B = ("a",), ("b",)


def strip(rows):
    """A metal 2 strip of 1 um cells, 10 long and rows wide, fed through via 1 at both ends."""
    mesh = string_metal.Mesh(1.0)
    mesh.plate("m2", (0.0, 0.0, 10.0, float(rows)))
    mesh.array("via1", A, "m2", (0.0, 0.0, 1.0, float(rows)))
    mesh.array("via1", B, "m2", (9.0, 0.0, 10.0, float(rows)))
    mesh.sink(B, 1.0)
    return mesh


def test_strip_of_one_row():
    # a 1 um square of via 1 holds 9 cuts; nine squares lie between the end cells
    resistance, coefficients = strip(1).network().solve(A, UNIT)
    assert resistance == pytest.approx(2 * 0.9 / 9 + 9 * 0.2)
    assert coefficients == pytest.approx({"via1": 2 / 9, "m2": 9.0})


def test_strip_of_two_rows_halves_its_squares():
    # 1 by 2 um of via 1 holds 3 by 6 cuts, and two rows run side by side
    resistance, coefficients = strip(2).network().solve(A, UNIT)
    assert resistance == pytest.approx(2 * 0.9 / 18 + 4.5 * 0.2)
    assert coefficients["m2"] == pytest.approx(4.5)


def test_sink_over_a_side_takes_the_current_evenly():
    mesh = string_metal.Mesh(1.0)
    mesh.plate("m2", (0.0, 0.0, 10.0, 2.0))
    mesh.array("via1", A, "m2", (0.0, 0.0, 1.0, 2.0))
    mesh.sink_cells("m2", (9.0, 0.0, 10.0, 2.0))
    resistance, _ = mesh.network().solve(A, UNIT)
    assert resistance == pytest.approx(0.9 / 18 + 4.5 * 0.2)


def test_stacked_plates_share_the_current():
    # metal 2 and 3 joined by via 2 all along: 0.2 and 0.1 ohm/sq side by side
    mesh = strip(1)
    mesh.plate("m3", (0.0, 0.0, 10.0, 1.0))
    mesh.array("via2", "m2", "m3", (0.0, 0.0, 10.0, 1.0))
    values = dict(UNIT, via2=1e-6)
    resistance, _ = mesh.network().solve(A, values)
    assert resistance == pytest.approx(2 * 0.9 / 9 + 9 * 0.2 * 0.1 / 0.3, rel=1e-3)


def test_cuts_off_the_metal_fail():
    mesh = strip(1)
    mesh.array("via2", "m2", "m3", (0.0, 0.0, 2.0, 1.0))
    with pytest.raises(ValueError, match="off the m3"):
        mesh.network()


def test_sink_off_the_metal_fails():
    with pytest.raises(ValueError, match="no m3 under the sink"):
        strip(1).sink_cells("m3", (0.0, 0.0, 1.0, 1.0))


def test_array_without_a_cut_fails():
    mesh = strip(1)
    mesh.array("via1", ("c",), "m2", (4.0, 0.0, 4.2, 1.0))
    with pytest.raises(ValueError, match="holds no cut"):
        mesh.network()


V = string_metal.tcl_values(string_metal.TCL)


def test_row_follows_the_drawing():
    row = string_metal.Row(V)
    assert len(row.f_units) == 32 and len(row.b_units) == 8
    links = row.links(row.f_units)
    assert {side for _, _, side in links[::2]} == {1}
    assert {side for _, _, side in links[1::2]} == {-1}
    skips = [(a, b, side) for a, b, side in links if b - a == 2]
    assert len(skips) == 8 and {side for _, _, side in skips} == {-1}
    assert [(a, b) for a, b, _ in row.links(row.b_units)][:2] == [(2, 7), (7, 12)]


def test_adjacent_link_within_hand_bounds():
    # Two via 1 arrays of 21 by 5 cuts, and between them metal 2 and 3 in
    # parallel (0.0336 ohm/sq): at least the heads' 0.25 um gap across the
    # whole plate, at most their 7.21 um pitch across the heads alone.
    row = string_metal.Row(V)
    mesh, source = string_metal.f_link(row, 0, 1, 1)
    resistance, _ = mesh.network().solve(source, string_metal.CORNERS["typical"])
    cuts = 2 * 4.5 / 105
    sheet = 1 / (1 / 0.124 + 1 / 0.046)
    assert cuts + sheet * 0.25 / 7.045 < resistance < cuts + sheet * 7.21 / 2.045


def test_links_of_one_shape_agree():
    row = string_metal.Row(V)
    values = string_metal.CORNERS["typical"]
    first = string_metal.f_link(row, 0, 1, 1)
    later = string_metal.f_link(row, 30, 31, 1)
    below = string_metal.f_link(row, 4, 5, -1)
    figures = [mesh.network().solve(source, values)[0] for mesh, source in (first, later, below)]
    assert figures == pytest.approx([figures[0]] * 3, rel=0.01)


def test_term_is_shared_by_the_units():
    assert string_metal.term({"m2": 3.2, "via1": 0.32}, 32) == \
        "0.1*sw_sky130_fd_pr__res_generic_m2_rs+0.01*sw_rcvia"


def test_switch_devices_are_read(tmp_path):
    assert [name for name, _, _ in string_metal.switches()] == ["sp", "sn"]
    script = tmp_path / "core.tcl"
    script.write_text("switch_mos pfet_01v8_lvt sp $xc 163.0 0.35 RANGE NW\n")
    with pytest.raises(ValueError, match="1 range switch devices"):
        string_metal.switches(script)


def test_unknown_layer_fails():
    mesh = strip(1)
    mesh.array("via1", "a", "m2", (0.0, 0.0, 1.0, 1.0))
    with pytest.raises(ValueError, match="no layer a"):
        mesh.network()


def test_schematic_carries_the_drawn_metal():
    text = (ROOT / "cells" / "lusir_core.sch").read_text()
    written = dict(re.findall(r"\{name=(R[GFB])\S*.*?\nr=\"\\(\{.*?)\\\}\"", text))
    shares = {name: heads.metal_term(value + "}", written["RG"] + "}") for name, value in written.items()}
    drawn = string_metal.terms(V)
    assert shares == {"RG": "", "RF": drawn["R_F"], "RB": drawn["R_B"]}
