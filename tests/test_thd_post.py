import math
from pathlib import Path

import numpy as np
import pytest

from lusir.measure import read_wrdata
from post_runs import run_post

CASES = Path(__file__).parent / "cases"

F0 = 100e3
OMEGA = 2 * math.pi * F0
T_STOP = 350e-6


def wrdata_text(time, columns):
    """A record the way ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    for row in zip(time, *columns.values()):
        lines.append("".join(f"{number: .8e} " for number in row))
    return "\n".join(lines) + "\n"


def record(path, seed, second_db, third_db, amplitude=0.4, t_stop=T_STOP):
    """Output of 0.9 V plus a 100 kHz sine with a set 2nd and an inverted 3rd harmonic."""
    rng = np.random.default_rng(seed)
    steps = 40e-9 * rng.uniform(0.2, 1.0, size=int(2 * t_stop / 40e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < t_stop], t_stop)
    out = (
        0.9
        + amplitude * np.sin(OMEGA * time)
        + amplitude * 10 ** (second_db / 20) * np.sin(2 * OMEGA * time + 0.5)
        - amplitude * 10 ** (third_db / 20) * np.sin(3 * OMEGA * time)
    )
    path.write_text(wrdata_text(time, {"v(out)": out}))


def run(folder):
    return run_post("benches/thd_post.py", folder)


def expected_thd(second_db, third_db):
    return 10 * math.log10(10 ** (second_db / 10) + 10 ** (third_db / 10))


def test_writer_matches_ngspice():
    time, columns = read_wrdata(CASES / "rc_tran.txt")
    assert wrdata_text(time, columns) == (CASES / "rc_tran.txt").read_text()


def test_both_ranges(tmp_path):
    record(tmp_path / "thd46.txt", seed=46, second_db=-66, third_db=-75)
    record(tmp_path / "thd60.txt", seed=60, second_db=-56, third_db=-60, amplitude=0.39)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert list(figures) == ["thd46_db", "vpp46", "thd60_db", "vpp60"]
    assert figures["thd46_db"] == pytest.approx(expected_thd(-66, -75), abs=0.01)
    assert figures["thd60_db"] == pytest.approx(expected_thd(-56, -60), abs=0.01)
    assert figures["vpp46"] == pytest.approx(0.8, abs=1e-4)
    assert figures["vpp60"] == pytest.approx(0.78, abs=1e-4)


def test_missing_record(tmp_path):
    record(tmp_path / "thd46.txt", seed=46, second_db=-66, third_db=-75)
    result, figures = run(tmp_path)

    assert result.returncode == 1
    assert list(figures) == ["thd46_db", "vpp46"]
    assert "thd60.txt" in result.stderr


def test_record_stopping_short(tmp_path):
    record(tmp_path / "thd46.txt", seed=46, second_db=-66, third_db=-75, t_stop=340e-6)
    record(tmp_path / "thd60.txt", seed=60, second_db=-56, third_db=-60)
    result, figures = run(tmp_path)

    assert result.returncode == 1
    assert list(figures) == ["thd60_db", "vpp60"]
    assert "window needs" in result.stderr


def test_record_cut_mid_row(tmp_path):
    record(tmp_path / "thd46.txt", seed=46, second_db=-66, third_db=-75)
    record(tmp_path / "thd60.txt", seed=60, second_db=-56, third_db=-60)
    text = (tmp_path / "thd60.txt").read_text()
    cut = text.index("\n", len(text) // 2) + 10
    (tmp_path / "thd60.txt").write_text(text[:cut])
    result, figures = run(tmp_path)

    assert result.returncode == 1
    assert list(figures) == ["thd46_db", "vpp46"]
    assert "cut off" in result.stderr


def test_no_signoff_dir():
    result, figures = run(None)
    assert result.returncode == 1
    assert figures == {}
    assert "SIGNOFF_DIR" in result.stderr
