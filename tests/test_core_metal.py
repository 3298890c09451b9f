"""Metal in series with R_G, on straps whose resistance is worked by hand."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("core_metal", ROOT / "layout" / "core_metal.py")
core_metal = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_metal)


def test_centre_fed_strap_is_a_sixth_of_its_end_to_end_resistance():
    # 200 um of 10 um metal at 0.1 ohm/sq is 2 ohm end to end. Fed at the
    # middle, each half collects its current evenly and reads 1/3 of its own
    # 1 ohm, and the two halves in parallel give 1/6 ohm.
    lateral, contacts = core_metal.strap_value(
        100.0, {"m1": 10.0}, {"mcon": 100}, {"m1": 0.1, "mcon": 9.0}
    )
    assert lateral == pytest.approx(1 / 6, rel=1e-9)
    assert contacts == pytest.approx(0.09, rel=1e-9)


def test_stacked_layers_add_as_conductances():
    one, _ = core_metal.strap_value(50.0, {"m2": 4.0}, {}, {"m2": 0.2})
    two, _ = core_metal.strap_value(50.0, {"m2": 4.0, "m3": 4.0}, {}, {"m2": 0.2, "m3": 0.2})
    assert two == pytest.approx(one / 2, rel=1e-9)


def test_cut_count_of_a_square_via1_array():
    # 1 um square, 0.055 um border: (1 - 0.11 + 0.17) // 0.32 = 3 cuts a side
    assert core_metal.cut_count("via1", 1.0, 1.0) == 9
    assert core_metal.cut_count("mcon", 0.1, 5.0) == 0


def test_drawn_straps_give_the_committed_parameter():
    half, widths, cuts = core_metal.strap_terms(core_metal.tcl_values(core_metal.TCL))
    committed = (ROOT / "benches" / "core_metal.spice").read_text()
    assert core_metal.param_line(half, widths, cuts) in committed


def test_script_without_strap_sizes_fails(tmp_path):
    garbled = tmp_path / "lusir_core.tcl"
    garbled.write_text("set unit_pitch 7.21\n")
    with pytest.raises(KeyError):
        core_metal.strap_terms(core_metal.tcl_values(garbled))
