import math

import numpy as np
import pytest

from lusir.measure import crossing, settling_time
from post_runs import run_post


VDD = 1.8
OUT_OP = 0.9
CAP_OP = 0.9065
TAU = 48.5e-6
FALL = 10e-6
EDGE = 0.1e-6


def wrdata_text(time, columns):
    """A record the way ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    for row in zip(time, *columns.values()):
        lines.append("".join(f"{number: .12e} " for number in row))
    return "\n".join(lines) + "\n"


def record(path, low, step, tau=TAU, shift=0.0, after=500e-6, bump=None, seed=1):
    """EN low for `low`, then OUT back from OP + step with `tau` and CAP settling to OP + shift."""
    rise = FALL + low
    stop = rise + EDGE + after
    rng = np.random.default_rng(seed)
    fine = np.cumsum(rng.uniform(0.1e-6, 0.5e-6, size=int(2 * (after + 20e-6) / 0.1e-6)))
    time = np.concatenate((
        np.linspace(0, FALL, 41),
        FALL + np.linspace(0, EDGE, 5)[1:],
        np.linspace(FALL + EDGE, rise, 400)[1:],
        rise + np.linspace(0, EDGE, 5)[1:],
        rise + EDGE + fine,
    ))
    time = np.append(time[time < stop], stop)

    en = np.interp(time, [0, FALL, FALL + EDGE, rise, rise + EDGE], [VDD, VDD, 0, 0, VDD])
    since = np.clip(time - (rise + EDGE / 2), 0, None)
    awake = time >= rise + EDGE / 2
    asleep = (time > FALL) & ~awake
    out = np.where(awake, OUT_OP + step * np.exp(-since / tau), OUT_OP - 0.004 * asleep)
    if bump is not None:
        start, width, height = bump
        out = out + np.where((since > start) & (since < start + width), height, 0.0)
    cap = np.where(awake, CAP_OP + shift * (1 - np.exp(-since / TAU)), CAP_OP)
    columns = {"v(out)": out, "v(capc)": cap, "v(en)": en, "v(vdd)": np.full_like(time, VDD)}
    path.write_text(wrdata_text(time, columns))


def standard(folder):
    """Four cases with known answers, as listed in each test below."""
    record(folder / "recovery46_200u.txt", 200e-6, step=0.1, shift=20e-6)
    record(folder / "recovery60_200u.txt", 200e-6, step=-0.3, shift=-30e-6)
    record(folder / "recovery46_10m.txt", 10e-3, step=0.005, shift=5e-6)
    record(folder / "recovery60_10m.txt", 10e-3, step=1.0, tau=200e-6, shift=-0.1e-3)


def run(folder, *arguments):
    return run_post("benches/recovery_post.py", folder, *arguments)


def test_four_cases(tmp_path):
    standard(tmp_path)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert list(figures) == [
        "recovery46_200u_us", "charge46_200u_nc",
        "recovery60_200u_us", "charge60_200u_nc",
        "recovery46_10m_us", "charge46_10m_nc",
        "recovery60_10m_us", "charge60_10m_nc",
    ]
    # 100 mV back to 10 mV, then 300 mV below back to 10 mV
    assert figures["recovery46_200u_us"] == pytest.approx(TAU * math.log(10) * 1e6, abs=0.05)
    assert figures["recovery60_200u_us"] == pytest.approx(TAU * math.log(30) * 1e6, abs=0.05)
    assert figures["charge46_200u_nc"] == pytest.approx(0.2, abs=1e-3)
    assert figures["charge60_200u_nc"] == pytest.approx(-0.3, abs=1e-3)

    # 5 mV never leaves the band
    assert figures["recovery46_10m_us"] == 0
    assert figures["charge46_10m_nc"] == pytest.approx(0.05, abs=1e-3)

    # 1 V with 200 us is still 82 mV out at the end: the record's length, and
    # CAP's departure at the end
    assert figures["recovery60_10m_us"] == pytest.approx(500.05, abs=1e-3)
    assert "60_10m: OUT is still outside" in result.stderr
    assert figures["charge60_10m_nc"] == pytest.approx(-1.0 * (1 - math.exp(-500e-6 / TAU)), abs=2e-3)


def test_other_low_times(tmp_path):
    record(tmp_path / "recovery46_20u.txt", 20e-6, step=0.1, after=2e-3)
    record(tmp_path / "recovery60_20u.txt", 20e-6, step=1.0, tau=200e-6, shift=0.1e-3, after=2e-3)
    record(tmp_path / "recovery46_1m.txt", 1e-3, step=0.1, after=2e-3)
    record(tmp_path / "recovery60_1m.txt", 1e-3, step=0.1, after=1.9e-3)
    result, figures = run(tmp_path, "--lows", "20u", "1m", "--after-us", "2000")

    assert result.returncode == 1
    assert list(figures)[:5] == [
        "recovery46_20u_us", "charge46_20u_nc", "recovery60_20u_us", "charge60_20u_nc", "recovery46_1m_us",
    ]
    assert figures["recovery60_20u_us"] == pytest.approx(200 * math.log(100), abs=0.05)
    assert figures["charge60_20u_nc"] == pytest.approx(1.0, abs=1e-3)
    assert "recovery60_1m_us" not in figures
    assert "the record ends" in result.stderr


def test_late_return_still_gives_charge(tmp_path):
    standard(tmp_path)
    record(tmp_path / "recovery46_200u.txt", 200e-6, step=1.0, tau=70e-6, shift=20e-6)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["recovery46_200u_us"] == pytest.approx(70 * math.log(100), abs=0.05)
    assert figures["charge46_200u_nc"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("height", [40e-6, -40e-6])
def test_charge_is_the_largest_departure(tmp_path, height):
    # CAP leaves by 40 uV and comes back to 5 uV: the figure is the 0.4 nC, with its sign
    standard(tmp_path)
    path = tmp_path / "recovery46_200u.txt"
    record(path, 200e-6, step=0.1, shift=5e-6)
    lines = path.read_text().splitlines()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    for row in rows:
        since = row[0] - (FALL + 200e-6 + EDGE / 2)
        if 20e-6 < since < 40e-6:
            row[2] += height
    path.write_text(lines[0] + "\n" + "".join("".join(f"{n: .12e} " for n in row) + "\n" for row in rows))
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["charge46_200u_nc"] == pytest.approx(height * 10e-6 * 1e9, abs=0.06)


def test_last_exit_counts(tmp_path):
    standard(tmp_path)
    record(tmp_path / "recovery46_200u.txt", 200e-6, step=0.1, shift=20e-6, bump=(200e-6, 10e-6, 0.02))
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert 209 < figures["recovery46_200u_us"] < 210.5
    assert "charge46_200u_nc" in figures


def test_records_swapped(tmp_path):
    standard(tmp_path)
    (tmp_path / "recovery60_200u.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "recovery60_10m.txt").rename(tmp_path / "recovery60_200u.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "recovery60_10m.txt")
    result, figures = run(tmp_path)

    assert result.returncode == 1
    assert not any(name.startswith(("recovery60", "charge60")) for name in figures)
    assert "EN is low for" in result.stderr


def test_missing_record(tmp_path):
    standard(tmp_path)
    (tmp_path / "recovery46_10m.txt").unlink()
    result, figures = run(tmp_path)

    assert result.returncode == 1
    assert "recovery46_10m_us" not in figures
    assert "recovery60_10m_us" in figures
    assert "recovery46_10m.txt" in result.stderr


def test_short_record(tmp_path):
    standard(tmp_path)
    record(tmp_path / "recovery46_200u.txt", 200e-6, step=1.0, tau=200e-6, after=150e-6)
    result, figures = run(tmp_path)

    assert result.returncode == 1
    assert "recovery46_200u_us" not in figures
    assert "the record ends" in result.stderr


def test_record_cut_mid_row(tmp_path):
    standard(tmp_path)
    path = tmp_path / "recovery60_200u.txt"
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) + 20])
    result, figures = run(tmp_path)

    assert result.returncode == 1
    assert "recovery60_200u_us" not in figures
    assert "cut off" in result.stderr


def test_no_signoff_dir():
    result, figures = run(None)
    assert result.returncode == 1
    assert figures == {}


# Edges and settling

def test_crossing_both_senses():
    time = np.linspace(0, 4, 5)
    value = np.array([1.0, 0.0, 1.0, 0.0, 1.0])
    assert crossing(time, value, 0.25, rising=False) == pytest.approx(0.75)
    assert crossing(time, value, 0.25, rising=True) == pytest.approx(1.25)
    assert crossing(time, value, 0.25, rising=True, start=2) == pytest.approx(3.25)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing(time, value, 2.0, rising=True)


def test_settling_sign_and_end():
    time = np.linspace(0, 10, 101)
    assert settling_time(time, 1 - np.exp(-time), 1.0, 0.1, 0.0) == pytest.approx(math.log(10), abs=0.01)
    assert settling_time(time, 1 + np.exp(-time), 1.0, 0.1, 0.0) == pytest.approx(math.log(10), abs=0.01)
    assert settling_time(time, np.exp(-time / 100), 0.0, 0.1, 0.0) is None
