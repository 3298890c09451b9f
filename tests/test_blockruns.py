import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lusir import blockruns, model

K = model.BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402


# Printed values

def test_printed_reads_each_name():
    log = "junk\nop46_s = 9.065871945e-01\nfix_rs = 5.0e+01\n"
    assert blockruns.printed(log, ["op46_s", "fix_rs"], "amp") == {"op46_s": 0.9065871945,
                                                                  "fix_rs": 50.0}


@pytest.mark.parametrize("log, message", [
    ("op46_s = 0.9\n", "no value printed for fix_rs"),
    ("op46_s = 0.9\nfix_rs = 50\nfix_rs = 50\n", "printed twice"),
    ("op46_s = 0.9\nfix_rs = nan\n", "no value printed for fix_rs"),
    ("op46_s = 0.9\nfix_rs = 5.0e+0x\n", "no value printed for fix_rs"),
])
def test_printed_rejects_garbled_logs(log, message):
    with pytest.raises(ValueError, match=message):
        blockruns.printed(log, ["op46_s", "fix_rs"], "amp")


# Per-generator breakdown

def test_breakdown_groups_generators_by_block():
    blocks = blockruns.read_breakdown(CASES / "breakdown_small.txt")
    assert blocks["core"] == pytest.approx(9e-14, rel=1e-6, abs=0)
    assert blocks["stage1"] == pytest.approx(4e-14, rel=1e-6, abs=0)
    assert blocks["bias"] == pytest.approx(1e-14, rel=1e-6, abs=0)
    assert blocks["source"] == pytest.approx(9e-14, rel=1e-6, abs=0)
    assert set(blocks) == {"core", "stage1", "bias", "source"}


def test_breakdown_rejects_a_cut_file():
    with pytest.raises(ValueError):
        blockruns.read_breakdown(CASES / "breakdown_cut.txt")


def test_breakdown_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        blockruns.read_breakdown(tmp_path / "breakdown.raw")


# The bench's own readers

def corner(folder):
    return blockruns.Corner("tt", 1.8, 27.0, folder, folder / "header.spice",
                            folder / "cells.spice", ROOT)


def test_transistor_noise_figure_of_a_recorded_run(tmp_path):
    shutil.copy(CASES / "noise_point.txt", tmp_path / "noise_point.txt")
    nf, share, gain = bench.transistor_noise_figure(corner(tmp_path), {"rs": 50.0}, 300.15)
    assert nf == pytest.approx(4.609, abs=0.002)
    assert share == pytest.approx(1.0, abs=1e-3)
    assert gain == pytest.approx(1.539318981e-06 / 1.530499474e-09, rel=1e-9)


def test_transistor_noise_figure_rejects_a_cut_record(tmp_path):
    shutil.copy(CASES / "noise_point_cut.txt", tmp_path / "noise_point.txt")
    with pytest.raises(ValueError):
        bench.transistor_noise_figure(corner(tmp_path), {"rs": 50.0}, 300.15)


def test_transistor_noise_figure_rejects_a_missing_record(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        bench.transistor_noise_figure(corner(tmp_path), {"rs": 50.0}, 300.15)


def test_bench_fails_outside_signoff():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "not set" in result.stderr
    assert " = " not in result.stdout


# ngspice

def test_run_deck_fails_on_a_simulator_error(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nset num_threads=1\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        blockruns.run_deck(corner(tmp_path), "broken", deck)


def test_run_deck_returns_the_log(tmp_path):
    deck = "divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 dc 1\n.control\nset num_threads=1\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    log = blockruns.run_deck(corner(tmp_path), "divider", deck)
    assert math.isclose(blockruns.printed(log, ["half"], "divider")["half"], 0.5, rel_tol=1e-9)


# Stage 1's noise referred through M1 and the string

DEVICE = model.InputDevice(g_m=0.04, g_ds=0.003, c_in=20e-12, gamma=0.7, k_f=1e-15, alpha=1.0)
STRING = model.String(r_g=6.0, r_series=0.1, c_cap=10e-6, r_f=600.0)
POINT = {"s": 0.9, "d1": 0.6, "x": 0.6, "out": 0.92, "in": 0.5}


def test_linear_gate_carries_the_drain_current():
    # 2.5 mA less 3 mS across 0.3 V leaves 1.6 mA for g_m, 40 mV below S
    assert blockruns.linear_gate(POINT, 2.5e-3, DEVICE) == pytest.approx(0.86, abs=1e-12)


def test_linear_gate_rejects_a_dead_device():
    dead = model.InputDevice(g_m=0.0, g_ds=0.003, c_in=20e-12, gamma=0.7, k_f=1e-15, alpha=1.0)
    with pytest.raises(ValueError, match="positive g_m"):
        blockruns.linear_gate(POINT, 2.5e-3, dead)


def referred(tmp_path, noise_resistor, frequency):
    """Gate-referred noise of one 100 kohm resistor with the loop's loads, X held and
    tied to D1 as an ideal cascode would tie it."""
    values = dict(blockruns.loop_values(POINT, 2.5e-3, DEVICE, STRING), vx0=POINT["x"])
    deck = (
        "loop loads\n"
        ".temp 27\n"
        + ".param " + " ".join(f"{name}={value:.12g}" for name, value in values.items()) + "\n"
        + blockruns.LOOP_LOADS
        + "itop 0 S dc 2.5m\n"
        "vlink D1 X 0\n"
        "vx X XP 0\nvxp XP 0 dc {vx0}\n"
        "hx SENSE_X 0 vx 1\n"
        f"rnoise {noise_resistor} 100k\n"
        ".control\nset num_threads=1\n"
        # two points, so the density plot is the one before the integrated plot
        f"noise v(sense_x) vgate lin 2 {frequency} {1.001 * frequency}\n"
        f"{blockruns.SPECTRUM_PLOT}\n"
        "let referred = inoise_spectrum[0]\nprint referred\n.endc\n.end\n"
    )
    log = blockruns.run_deck(corner(tmp_path), "loads", deck)
    return blockruns.printed(log, ["referred"], "loads")["referred"]


@pytest.mark.parametrize("frequency", [1e3, 1e5])
def test_loop_loads_refer_each_current_as_the_loop_does(tmp_path, frequency):
    g_m, g_ds = DEVICE.g_m, DEVICE.g_ds
    current = math.sqrt(4 * K * 300.15 / 100e3)
    z_g = STRING.r_g_total + 1 / (2j * math.pi * frequency * STRING.c_cap)

    # across M1's channel: 1/g_m alone, whatever the string
    assert referred(tmp_path, "S D1", frequency) == pytest.approx(current / g_m, rel=1e-3, abs=0)

    # into S: the string with the resistor beside it, and g_ds
    z_s = 1 / (1 / z_g + 1 / STRING.r_f + 1 / 100e3)
    assert referred(tmp_path, "S 0", frequency) == pytest.approx(
        current * abs(z_s) * (1 + g_ds / g_m), rel=1e-3, abs=0)

    # into D1: what M1 must carry, through 1/g_m and the string
    z_s = 1 / (1 / z_g + 1 / STRING.r_f)
    assert referred(tmp_path, "D1 0", frequency) == pytest.approx(
        current * abs(1 / g_m + z_s * (1 + g_ds / g_m)), rel=1e-3, abs=0)


# The signal band

def test_transistor_noise_figure_at_the_band_edges(tmp_path):
    shutil.copy(CASES / "noise_band.txt", tmp_path / "noise_band.txt")
    nf10k, share, _ = bench.transistor_noise_figure(corner(tmp_path), {"rs": 50.0}, 300.15,
                                                    "noise_band.txt", 10e3)
    nf500k, _, _ = bench.transistor_noise_figure(corner(tmp_path), {"rs": 50.0}, 300.15,
                                                 "noise_band.txt", 500e3)
    assert nf10k == pytest.approx(7.631, abs=0.002)
    assert nf500k == pytest.approx(3.166, abs=0.002)
    assert share == pytest.approx(1.0, abs=1e-3)


def test_transistor_noise_figure_needs_the_point(tmp_path):
    shutil.copy(CASES / "noise_band.txt", tmp_path / "noise_band.txt")
    with pytest.raises(ValueError, match="no point at 505000"):
        bench.transistor_noise_figure(corner(tmp_path), {"rs": 50.0}, 300.15, "noise_band.txt",
                                      505e3)


def test_transistor_noise_figure_rejects_a_garbled_band(tmp_path):
    shutil.copy(CASES / "noise_band_garbled.txt", tmp_path / "noise_band.txt")
    with pytest.raises(ValueError, match="line 20"):
        bench.transistor_noise_figures(corner(tmp_path), {"rs": 50.0}, 300.15, "noise_band.txt")
