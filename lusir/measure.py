"""Figures from simulator output: records, THD, integrated noise, worst corner."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

MIN_ROWS = 4
BOLTZMANN = 1.380649e-23
SAMPLES_PER_PERIOD = 64
MIN_STEPS_PER_PERIOD = 4

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


# Simulator records

def _parse_field(token, line_number, path):
    if _NUMBER.fullmatch(token):
        return float(token)
    if token.lower().lstrip("+-") == "nan":
        raise ValueError(f"{path}: line {line_number}: NaN in the record")
    raise ValueError(f"{path}: line {line_number}: field {token!r} is not a number")


def read_wrdata(path, scale="time", columns=None):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of the other columns by name, as float arrays.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the record ({error.strerror})") from None

    if not text.strip():
        raise ValueError(f"{path}: empty record")

    # A writer that died mid-row leaves no final newline, and the cut field may
    # still parse as a number, so we reject the whole file.
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last row has no newline, the record was cut off")

    lines = text.splitlines()

    # Header
    names = lines[0].split()
    if all(_NUMBER.fullmatch(name) for name in names):
        raise ValueError(f"{path}: no header line (the deck needs set wr_vecnames)")
    if names[0] != scale:
        raise ValueError(f"{path}: scale is {names[0]!r}, expected {scale!r}")
    if len(names) < 2:
        raise ValueError(f"{path}: header names no column besides the scale")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: header repeats a name: {' '.join(names)}")
    if columns is not None and names[1:] != list(columns):
        raise ValueError(f"{path}: columns are {names[1:]}, expected {list(columns)}")

    # Rows
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise ValueError(
                f"{path}: line {line_number}: {len(tokens)} fields, expected {len(names)}"
            )
        rows.append([_parse_field(token, line_number, path) for token in tokens])

    if len(rows) < MIN_ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, need at least {MIN_ROWS}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a field is not finite")

    # Steps finer than the printed digits print as equal times; set numdgt
    # higher in the deck then, since the spline and the FFT need distinct times.
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        kind = "repeats" if steps[row - 3] == 0 else "goes back"
        raise ValueError(
            f"{path}: line {row}: scale {kind}, it must be strictly increasing "
            "(for steps finer than the printed digits, set numdgt higher)"
        )

    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


# Coherent window

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if time.size < MIN_ROWS:
        raise ValueError(f"record has {time.size} points, need at least {MIN_ROWS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _whole_number(count, name, least):
    if isinstance(count, bool) or not isinstance(count, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a whole number, got {count!r}")
    if not float(count).is_integer() or count < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, got {count!r}")
    return int(count)


def _window_spectrum(time, value, f0, t_start, cycles, highest):
    """Rectangular-window FFT of exactly `cycles` periods, so harmonic k sits in bin cycles*k."""
    time, value = _record(time, value)
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be a positive frequency, got {f0!r}")
    if not math.isfinite(t_start):
        raise ValueError(f"t_start must be finite, got {t_start!r}")
    cycles = _whole_number(cycles, "cycles", 1)

    length = cycles / f0
    t_stop = t_start + length

    # Printed times carry 9 digits, so we let the ends miss by a part per million
    # of the window; a truncated record misses by at least one simulator step.
    slack = 1e-6 * length
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise ValueError(
            f"record spans {time[0]:.6g} s to {time[-1]:.6g} s, "
            f"window needs {t_start:.6g} s to {t_stop:.6g} s"
        )

    # Steps in the window, with one neighbour each side
    first = max(int(np.searchsorted(time, t_start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, t_stop, side="left")) + 1, time.size)
    largest_step = float(np.max(np.diff(time[first:last])))
    if largest_step > 1 / (MIN_STEPS_PER_PERIOD * highest * f0):
        raise ValueError(
            f"record step of {largest_step:.3g} s in the window is too coarse for "
            f"harmonic {highest} of {f0:.6g} Hz"
        )

    # We resample with a cubic spline rather than straight lines: at the coarsest
    # step allowed, straight lines over uneven steps add their own THD near -75 dB,
    # the spline stays below -130 dB.
    samples = cycles * highest * SAMPLES_PER_PERIOD
    grid = t_start + np.arange(samples) * (length / samples)
    uniform = CubicSpline(time, value)(grid)
    return np.fft.rfft(uniform) / samples, cycles


def thd_db(time, value, f0, t_start, cycles, harmonics=9):
    """THD in dB of harmonics 2..harmonics over `cycles` periods from t_start."""
    harmonics = _whole_number(harmonics, "harmonics", 2)
    spectrum, cycles = _window_spectrum(time, value, f0, t_start, cycles, harmonics)

    power = np.abs(spectrum[cycles * np.arange(1, harmonics + 1)]) ** 2
    if power[0] == 0:
        raise ValueError("no fundamental in the window")
    distortion = float(np.sum(power[1:]))
    if distortion == 0:
        return -math.inf
    return 10 * math.log10(distortion / power[0])


def fundamental_amplitude(time, value, f0, t_start, cycles):
    """Peak amplitude of the fundamental over `cycles` periods from t_start."""
    spectrum, cycles = _window_spectrum(time, value, f0, t_start, cycles, 1)
    return 2 * float(np.abs(spectrum[cycles]))


# Edges and settling

def crossing(time, value, level, rising, start=-math.inf):
    """First time at or after `start` that value crosses level upward (rising) or downward."""
    time, value = _record(time, value)
    offset = value - level
    before, after = offset[:-1], offset[1:]
    if rising:
        found = (before < 0) & (after >= 0)
    else:
        found = (before > 0) & (after <= 0)
    index = np.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    times = time[index] + share * (time[index + 1] - time[index])
    times = times[times >= start]
    if times.size == 0:
        sense = "rising" if rising else "falling"
        raise ValueError(f"no {sense} crossing of {level:.6g} after {start:.6g} s")
    return float(times[0])


def settling_time(time, value, final, band, start):
    """Time from `start` until value stays within `band` of `final`.

    Returns 0 when it never leaves the band after `start`, and None when it is
    still outside at the record's end.
    """
    time, value = _record(time, value)
    if not band > 0:
        raise ValueError(f"band must be positive, got {band!r}")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s is outside the record, {time[0]:.6g} to {time[-1]:.6g} s")

    excess = np.abs(value - final) - band
    first = int(np.searchsorted(time, start, side="left"))
    if excess[-1] > 0:
        return None
    outside = np.nonzero(excess[first:] > 0)[0]
    if outside.size == 0:
        return 0.0
    index = first + int(outside[-1])
    share = excess[index] / (excess[index] - excess[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]) - start)


# Noise

def integrated_noise(freq, density, f_lo, f_hi):
    """Rms value over [f_lo, f_hi] of a one-sided density in V/sqrt(Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("freq and density must be 1-D arrays of the same length, at least 2")
    if not np.all(np.isfinite(freq)):
        raise ValueError("freq holds NaN or infinity")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq is not strictly increasing")
    if np.any(np.isnan(density)):
        raise ValueError("density holds NaN")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite and not negative")
    if not (math.isfinite(f_lo) and math.isfinite(f_hi) and f_lo < f_hi):
        raise ValueError(f"band {f_lo!r} to {f_hi!r} Hz is not a band")

    # Band edges, with slack for printed frequencies
    if f_lo < freq[0] * (1 - 1e-9) or f_hi > freq[-1] * (1 + 1e-9):
        raise ValueError(
            f"band {f_lo:.6g} to {f_hi:.6g} Hz is not covered by "
            f"{freq[0]:.6g} to {freq[-1]:.6g} Hz"
        )
    f_lo = max(f_lo, freq[0])
    f_hi = min(f_hi, freq[-1])

    power = density**2
    inside = (freq > f_lo) & (freq < f_hi)
    grid = np.concatenate(([f_lo], freq[inside], [f_hi]))
    values = np.concatenate(
        ([np.interp(f_lo, freq, power)], power[inside], [np.interp(f_hi, freq, power)])
    )
    return math.sqrt(float(np.trapezoid(values, grid)))


# Noise generators

# Parts that ngspice splits a generator into, each listed after its total
_GENERATOR_PARTS = re.compile(
    r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$"
)


def read_raw_point(path):
    """Names and values of the first point of a real ASCII raw file from ngspice's write."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the raw file ({error.strerror})") from None

    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII raw file with variables and values") from None
    if "Flags: real" not in lines:
        raise ValueError(f"{path}: values are not real")
    if count < 1 or values_at < start + count:
        raise ValueError(f"{path}: variable list is shorter than its count of {count}")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: variable line {line!r} is not 'index name type'")
        names.append(fields[1])
    if len(set(names)) != count:
        raise ValueError(f"{path}: a variable name repeats")

    rows = lines[values_at:values_at + count]
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} values for {count} variables")
    values = []
    for index, line in enumerate(rows):
        fields = line.split()
        expected = 2 if index == 0 else 1
        if len(fields) != expected or (index == 0 and fields[0] != "0"):
            raise ValueError(f"{path}: value line {values_at + index + 1} is {line!r}")
        if not _NUMBER.fullmatch(fields[-1]) or not math.isfinite(float(fields[-1])):
            raise ValueError(f"{path}: value line {values_at + index + 1}: {fields[-1]!r} is not a number")
        values.append(float(fields[-1]))
    return dict(zip(names, values))


def noise_generators(values):
    """Output noise density of each generator in a .noise point, each counted once.

    ngspice lists a device's total and then its parts (channel, flicker, ...);
    a name is taken as a part only when its total is listed too.
    """
    generators = {}
    for name, value in values.items():
        if not name.startswith(("onoise.", "onoise_")) or name in ("onoise_spectrum", "onoise_total"):
            continue
        part = _GENERATOR_PARTS.search(name)
        if part and name[:part.start()] in values:
            continue
        generators[name] = value
    return generators


def input_share(values, generators, source_resistance, kelvin=290.0):
    """Sum of the named generators' input-referred noise power over 4kTRs."""
    missing = [name for name in ("inoise_spectrum", "onoise_spectrum", *generators) if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    if not (values["inoise_spectrum"] > 0 and values["onoise_spectrum"] > 0):
        raise ValueError("input and output noise must be positive")
    if not source_resistance > 0:
        raise ValueError(f"source resistance must be positive, got {source_resistance!r}")

    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    reference = 4 * BOLTZMANN * kelvin * source_resistance
    return math.fsum((values[name] / gain) ** 2 for name in generators) / reference


# Corners

def worst(values, sense):
    """Worst (name, value) of a mapping; sense is the limit's kind, "max" or "min"."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    if not values:
        raise ValueError("no values to judge")

    items = [(name, float(value)) for name, value in values.items()]
    for name, value in items:
        if math.isnan(value):
            raise ValueError(f"{name}: value is NaN")

    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])
