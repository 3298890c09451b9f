import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from lusir.measure import (
    fundamental_amplitude,
    integrated_noise,
    read_wrdata,
    thd_db,
    worst,
)

CASES = Path(__file__).parent / "cases"

F0 = 100e3
OMEGA = 2 * math.pi * F0
T_START = 300e-6
CYCLES = 5
T_STOP = T_START + CYCLES / F0


def simulator_time(t_stop, step, seed):
    """Uneven steps up to `step`, with a run of short ones now and then, ending on t_stop."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.0, size=int(2 * t_stop / step) + 2)
    steps[::97] = 1e-10
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def tone(time, extra, amplitude=0.4, offset=0.9):
    """Sine at F0 plus tones given as {multiple of F0: (dB re fundamental, phase)}."""
    value = offset + amplitude * np.sin(OMEGA * time)
    for multiple, (level_db, phase) in extra.items():
        value += amplitude * 10 ** (level_db / 20) * np.sin(multiple * OMEGA * time + phase)
    return value


@pytest.fixture(scope="module")
def time():
    return simulator_time(T_STOP, 50e-9, seed=7)


# THD of set harmonics

def test_thd_of_two_harmonics(time):
    value = tone(time, {2: (-60, 0.3), 3: (-70, 1.1)})
    expected = 10 * math.log10(10**-6 + 10**-7)
    assert thd_db(time, value, F0, T_START, CYCLES) == pytest.approx(expected, abs=0.01)


def test_thd_doubled_harmonic_is_6_db_up(time):
    single = thd_db(time, tone(time, {2: (-60, 0)}), F0, T_START, CYCLES)
    double = thd_db(time, tone(time, {2: (-60 + 20 * math.log10(2), 0)}), F0, T_START, CYCLES)
    assert single == pytest.approx(-60, abs=0.01)
    assert double == pytest.approx(-53.98, abs=0.01)


def test_thd_negative_harmonic_counts_the_same(time):
    value = 0.9 + 0.4 * np.sin(OMEGA * time) - 0.4e-3 * np.sin(3 * OMEGA * time)
    assert thd_db(time, value, F0, T_START, CYCLES) == pytest.approx(-60, abs=0.01)


def test_thd_of_clean_sine_is_far_below_zero(time):
    assert thd_db(time, tone(time, {}), F0, T_START, CYCLES) < -120


def test_thd_reads_harmonic_bins_only(time):
    # 40 kHz lands in bin 2 and 220 kHz in bin 11 of a 5-cycle window, neither a harmonic
    value = tone(time, {0.4: (-40, 0), 2.2: (-40, 0), 10: (-50, 0)})
    assert thd_db(time, value, F0, T_START, CYCLES) < -120
    assert thd_db(time, value, F0, T_START, CYCLES, harmonics=10) == pytest.approx(-50, abs=0.01)


def test_fundamental_amplitude(time):
    value = tone(time, {2: (-40, 0)}, amplitude=0.4)
    assert fundamental_amplitude(time, value, F0, T_START, CYCLES) == pytest.approx(0.4, rel=1e-6)
    value = tone(time, {}, amplitude=-0.2)
    assert fundamental_amplitude(time, value, F0, T_START, CYCLES) == pytest.approx(0.2, rel=1e-6)


# THD on bad records and arguments

def test_thd_rejects_record_stopping_short(time):
    short = time < T_STOP - 20e-9
    with pytest.raises(ValueError, match="window needs"):
        thd_db(time[short], tone(time[short], {}), F0, T_START, CYCLES)


def test_thd_rejects_record_starting_late(time):
    late = time > T_START + 20e-9
    with pytest.raises(ValueError, match="window needs"):
        thd_db(time[late], tone(time[late], {}), F0, T_START, CYCLES)


def test_thd_rejects_coarse_steps():
    coarse = np.linspace(0, T_STOP, 400)
    with pytest.raises(ValueError, match="too coarse"):
        thd_db(coarse, tone(coarse, {}), F0, T_START, CYCLES)


@pytest.mark.parametrize(
    "f0, cycles, harmonics",
    [(0, 5, 9), (-F0, 5, 9), (math.nan, 5, 9), (F0, 0, 9), (F0, 2.5, 9), (F0, True, 9), (F0, 5, 1)],
)
def test_thd_rejects_bad_arguments(time, f0, cycles, harmonics):
    with pytest.raises(ValueError):
        thd_db(time, tone(time, {}), f0, T_START, cycles, harmonics)


def test_thd_rejects_bad_arrays(time):
    value = tone(time, {})
    with pytest.raises(ValueError, match="same length"):
        thd_db(time[:-1], value, F0, T_START, CYCLES)
    with pytest.raises(ValueError, match="NaN"):
        thd_db(time, np.where(time > T_START, np.nan, value), F0, T_START, CYCLES)
    with pytest.raises(ValueError, match="increasing"):
        thd_db(time[::-1], value, F0, T_START, CYCLES)


def test_thd_rejects_committed_short_record():
    time, columns = read_wrdata(CASES / "rc_tran.txt")
    with pytest.raises(ValueError, match="window needs"):
        thd_db(time, columns["v(out)"], F0, T_START, CYCLES)


# Integrated noise

def test_noise_flat_density_off_grid_band():
    freq = np.logspace(0, 7, 701)
    density = np.full_like(freq, 4e-9)
    rms = integrated_noise(freq, density, 12.3e3, 456e3)
    assert rms == pytest.approx(4e-9 * math.sqrt(456e3 - 12.3e3), rel=1e-9)


# Straight lines between points 100 a decade apart overestimate a falling
# power by about 1e-4, hence the tolerance of the next two.

def test_noise_flicker_density():
    freq = np.logspace(0, 7, 701)
    density = 1e-6 / np.sqrt(freq)
    rms = integrated_noise(freq, density, 10e3, 500e3)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(500e3 / 10e3)), rel=1e-3)


def test_noise_density_falling_as_one_over_f():
    freq = np.logspace(0, 7, 701)
    density = 1e-3 / freq
    rms = integrated_noise(freq, density, 10e3, 500e3)
    assert rms == pytest.approx(1e-3 * math.sqrt(1 / 10e3 - 1 / 500e3), rel=1e-3)


def test_noise_of_seeded_white_noise():
    # Samples at 1 MHz with sigma set for 10 nV/sqrt(Hz), density estimated by Welch
    rate = 1e6
    density = 10e-9
    samples = np.random.default_rng(2024).normal(0, density * math.sqrt(rate / 2), 2**18)
    freq, power = welch(samples, fs=rate, nperseg=1024)

    total = integrated_noise(freq, np.sqrt(power), 0, rate / 2)
    assert total == pytest.approx(np.std(samples), rel=0.02)
    band = integrated_noise(freq, np.sqrt(power), 10e3, 100e3)
    assert band == pytest.approx(density * math.sqrt(90e3), rel=0.03)


@pytest.mark.parametrize(
    "freq, density, f_lo, f_hi, message",
    [
        ([1, 10, 100], [1, 1, 1], 0.5, 50, "not covered"),
        ([1, 10, 100], [1, 1, 1], 2, 200, "not covered"),
        ([1, 100, 10], [1, 1, 1], 2, 5, "increasing"),
        ([1, 10, 10], [1, 1, 1], 2, 5, "increasing"),
        ([1, 10, 100], [1, math.nan, 1], 2, 50, "NaN"),
        ([1, 10, 100], [1, -1, 1], 2, 50, "negative"),
        ([1, 10, 100], [1, 1, 1], 50, 2, "not a band"),
        ([1, 10, 100], [1, 1], 2, 50, "same length"),
    ],
)
def test_noise_rejects(freq, density, f_lo, f_hi, message):
    with pytest.raises(ValueError, match=message):
        integrated_noise(freq, density, f_lo, f_hi)


# Worst corner

def test_worst_both_orders_both_senses():
    for values in ({"tt": -62.0, "ss_hot": -55.5}, {"ss_hot": -55.5, "tt": -62.0}):
        assert worst(values, "max") == ("ss_hot", -55.5)
        assert worst(values, "min") == ("tt", -62.0)


@pytest.mark.parametrize(
    "values, sense",
    [({}, "max"), ({"tt": 1.0, "ss_cold": math.nan}, "min"), ({"tt": 1.0}, "worst")],
)
def test_worst_rejects(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


# Reading ngspice records
# rc_tran.txt is written by ngspice from rc_tran.cir in tests/cases. The three
# broken copies were made from it with a few lines of Python: rc_tran_cut.txt
# stops inside the last row, six characters into its value and with no newline;
# rc_tran_garbled.txt has '#' in place of a digit on line 20; rc_tran_noheader.txt
# lacks the header line.

def test_read_ngspice_record():
    time, columns = read_wrdata(CASES / "rc_tran.txt", columns=["v(out)"])
    assert list(columns) == ["v(out)"]
    assert time.size == columns["v(out)"].size == 59
    assert time[0] == 0 and time[-1] == 5e-6
    assert columns["v(out)"][-1] == 1.81424074e-01


@pytest.mark.parametrize(
    "name, message",
    [
        ("rc_tran_cut.txt", "cut off"),
        ("rc_tran_garbled.txt", "line 20: field '9.309736#0e-02' is not a number"),
        ("rc_tran_noheader.txt", "no header"),
        ("absent.txt", "cannot read"),
    ],
)
def test_read_rejects_broken_case(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


HEADER = " time            v(out)         \n"
ROWS = [f" {t:.8e}  {v:.8e} \n" for t, v in ((0, 0), (1e-9, 0.1), (2e-9, 0.2), (3e-9, 0.3))]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (HEADER, "0 rows"),
        (HEADER + "".join(ROWS[:3]), "3 rows"),
        (" frequency       v(out)         \n" + "".join(ROWS), "scale is 'frequency'"),
        (" time            v(in)          \n" + "".join(ROWS), r"expected \['v\(out\)'\]"),
        (" time            time           \n" + "".join(ROWS), "repeats a name"),
        (" time           \n" + "".join(ROWS), "no column"),
        (HEADER + "".join(ROWS[:2]) + " 2.0e-09  0.2  0.3\n" + ROWS[3], "line 4: 3 fields"),
        (HEADER + "".join(ROWS[:2]) + "\n" + "".join(ROWS[2:]), "line 4: 0 fields"),
        (HEADER + "".join(ROWS[:2]) + " 2.0e-09  nan \n" + ROWS[3], "line 4: NaN"),
        (HEADER + "".join(ROWS[:2]) + " 2.0e-09  -nan \n" + ROWS[3], "line 4: NaN"),
        (HEADER + "".join(ROWS[:2]) + " 2.0e-09  inf \n" + ROWS[3], "not a number"),
        (HEADER + "".join(ROWS[:2]) + " 2.0e-09  2_0 \n" + ROWS[3], "not a number"),
        (HEADER + "".join(ROWS[:3]) + " 2.0e-09  0.3 \n", "line 5: scale repeats"),
        (HEADER + "".join(ROWS[:3]) + " 1.0e-09  0.3 \n", "line 5: scale goes back"),
    ],
)
def test_read_rejects_bad_text(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, columns=["v(out)"])
