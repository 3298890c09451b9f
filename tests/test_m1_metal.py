"""M1's gate feed and source metal, on networks whose answer is worked by hand."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
SPEC = importlib.util.spec_from_file_location("m1_metal", ROOT / "layout" / "m1_metal.py")
m1_metal = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(m1_metal)

UNIT = {"m1": 1.0, "m2": 3.0, "via1": 1.0}


def chain(taps):
    net = m1_metal.Network()
    for k in range(taps):
        net.add(k, k + 1, "m1", 1.0)
        net.sink(k + 1, 1.0)
    return net


def test_end_fed_line_of_three_taps():
    # segments carry 1, 2/3 and 1/3 of the current: 1 + 4/9 + 1/9 = 14/9
    resistance, coefficients = chain(3).solve(0, UNIT)
    assert resistance == pytest.approx(14 / 9)
    assert coefficients == pytest.approx({"m1": 14 / 9})


def test_end_fed_line_tends_to_a_third():
    # N taps give (N + 1)(2N + 1) / (6 N^2) of the whole line
    taps = 200
    resistance, _ = chain(taps).solve(0, UNIT)
    assert resistance / taps == pytest.approx((taps + 1) * (2 * taps + 1) / (6 * taps**2))
    assert resistance / taps == pytest.approx(1 / 3, rel=0.01)


def test_parallel_layers_split_the_current():
    # 1 ohm beside 3 ohm: 0.75 ohm, with 3/4 and 1/4 of the current
    net = m1_metal.Network()
    net.add("a", "b", "m1", 1.0)
    net.add("a", "b", "m2", 1.0)
    net.sink("b", 1.0)
    resistance, coefficients = net.solve("a", UNIT)
    assert resistance == pytest.approx(0.75)
    assert coefficients["m1"] == pytest.approx(9 / 16)
    assert coefficients["m2"] == pytest.approx(1 / 16)


def test_lumped_cuts_carry_their_share():
    # half the load through 1/4 ohm of cuts adds 1/4 * (1/2)^2
    net = chain(1)
    net.sink(0, 1.0)
    net.lump("via1", 0.25, 1.0)
    resistance, coefficients = net.solve(0, UNIT)
    assert coefficients["via1"] == pytest.approx(1 / 16)
    assert resistance == pytest.approx(0.25 + 1 / 16)


def test_centre_feed_against_end_feed():
    # eight taps fed from one end: (64 + 49 + 36 + 25 + 16 + 9 + 4 + 1) / 64;
    # fed from the middle, each half of four taps carries 1/2 at most:
    # 2 (16 + 9 + 4 + 1) / 64
    end = chain(8)
    centre = m1_metal.Network()
    for k in range(4):
        for side in (1, -1):
            centre.add(side * k, side * (k + 1), "m1", 1.0)
            centre.sink(side * (k + 1), 1.0)
    assert end.solve(0, UNIT)[0] == pytest.approx(204 / 64)
    assert centre.solve(0, UNIT)[0] == pytest.approx(60 / 64)


def test_load_that_no_metal_reaches_fails():
    net = chain(2)
    net.sink("island", 1.0)
    with pytest.raises(ValueError, match="no current reaches"):
        net.solve(0, UNIT)


def test_network_without_load_fails():
    net = m1_metal.Network()
    net.add("a", "b", "m1", 1.0)
    with pytest.raises(ValueError, match="no load"):
        net.solve("a", UNIT)


def test_piece_of_no_size_fails():
    with pytest.raises(ValueError):
        m1_metal.Network().add("a", "b", "m1", 0.0)


def test_strap_lists_are_read(tmp_path):
    script = tmp_path / "core.tcl"
    script.write_text("set s_straps {{-7.3 -4.1} {0.3 3.5}}\nset x0 153.0\n")
    values = m1_metal.drawing(script)
    assert values["s_straps"] == [(-7.3, -4.1), (0.3, 3.5)]
    assert values["x0"] == 153.0


def test_drawing_without_feed_sizes_fails(tmp_path):
    script = tmp_path / "core.tcl"
    script.write_text((ROOT / "layout" / "lusir_core.tcl").read_text().replace("set feed_half", "set feed"))
    with pytest.raises(KeyError):
        m1_metal.gate_network(m1_metal.drawing(script))


def test_drawn_gate_network_reaches_every_contact():
    net, ends = m1_metal.gate_network(m1_metal.drawing())
    assert ends == 2 * 992
    _, coefficients = net.solve("IN", m1_metal.CORNERS["typical"])
    assert coefficients["mcon"] == pytest.approx(1 / 1984)


def test_drawn_networks_give_the_committed_parameters():
    committed = (ROOT / "benches" / "core_metal.spice").read_text()
    for name, (net, source) in m1_metal.solved(m1_metal.drawing()).items():
        _, coefficients = net.solve(source, m1_metal.CORNERS["typical"])
        assert m1_metal.param_line(name, coefficients) in committed
