import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lusir import blockruns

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
