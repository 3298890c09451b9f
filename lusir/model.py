"""LUSIR model: noise, gain and distortion from block runs at one corner.

Quantities are in SI units. Noise densities are one-sided, in V^2/Hz or A^2/Hz.
The source sits at T0 = 290 K and the amplifier at the corner's temperature.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
T0 = 290.0


# Input device

def thermal_density(g_m, gamma, temperature):
    """Channel noise of M1 referred to its gate, 4kT gamma/g_m."""
    return 4 * BOLTZMANN * temperature * gamma / g_m


def flicker_density(f, k_f, alpha):
    """Flicker noise of M1 referred to its gate, k_f/f^alpha."""
    return k_f / np.asarray(f, dtype=float) ** alpha


def en_squared(f, device, temperature):
    """e_n^2 of M1: channel noise plus flicker."""
    return thermal_density(device.g_m, device.gamma, temperature) + flicker_density(
        f, device.k_f, device.alpha
    )


@dataclass
class InputDevice:
    g_m: float
    g_ds: float
    c_in: float
    gamma: float
    k_f: float
    alpha: float


def fit_input_device(freq, density, g_m, g_ds, c_in, temperature, flicker_band=(10.0, 1e4),
                     thermal_band=(1e6, 1e7)):
    """gamma from the flat top of M1's gate-referred spectrum, k_f and alpha below it."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size != power.size or freq.size < 4:
        raise ValueError("M1 spectrum needs matching frequency and density of 4 points or more")
    if g_m <= 0 or c_in <= 0:
        raise ValueError(f"M1 needs a positive g_m and C_in, got {g_m!r} and {c_in!r}")

    top = (freq >= thermal_band[0]) & (freq <= thermal_band[1])
    low = (freq >= flicker_band[0]) & (freq <= flicker_band[1])
    if top.sum() < 2 or low.sum() < 3:
        raise ValueError("M1 spectrum does not cover the thermal and flicker bands")

    thermal = float(np.min(power[top]))
    gamma = thermal * g_m / (4 * BOLTZMANN * temperature)

    excess = power[low] - thermal
    if np.any(excess <= 0):
        raise ValueError("M1 spectrum shows no flicker noise in the flicker band")
    slope, intercept = np.polyfit(np.log(freq[low]), np.log(excess), 1)
    return InputDevice(g_m, g_ds, c_in, gamma, math.exp(intercept), -slope)


# Feedback string

def string_impedances(f, string):
    """Z_G (S to ground through CAP) and Z_F (S to OUT) at f."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    z_g = string.r_g_total + 1 / (1j * omega * string.c_cap)
    z_f = np.full_like(z_g, string.r_f)
    return z_g, z_f


@dataclass
class String:
    r_g: float          # R_G in the core, from S to the CAP pin
    r_series: float     # strap metal, bond and the capacitor's ESR
    c_cap: float        # the capacitor on CAP
    r_f: float          # R_F of the range, from S to OUT

    @property
    def r_g_total(self):
        return self.r_g + self.r_series


def ideal_gain(f, string):
    """Gain with infinite loop gain, 1 + Z_F/Z_G."""
    z_g, z_f = string_impedances(f, string)
    return 1 + z_f / z_g


def string_noise_resistance(f, string):
    """The string's thermal noise at the input over 4kT: R_G|Z_F/(Z_F+Z_G)|^2 + R_F|Z_G/(Z_F+Z_G)|^2."""
    z_g, z_f = string_impedances(f, string)
    total = z_f + z_g
    return string.r_g_total * np.abs(z_f / total) ** 2 + string.r_f * np.abs(z_g / total) ** 2


# Loop

@dataclass
class Loop:
    """T(s) = T0 (1 + s/z_l)(1 + s/z_m)(1 + s/z) / ((1 + s/p_l)(1 + s/p_m)(1 + s/p_1)(1 + s/(w_2 Q) + s^2/w_2^2)).

    p_l and z_l come from CAP, which opens the ground leg of the string at low
    frequency. p_1 is the dominant pole, set by C_C at X. p_m and z_m are the
    doublet of the stage-2 sink's gate path, and w_2, Q the pole pair at
    the output. Frequencies are in rad/s.
    """
    t0: float
    low_pole: float
    low_zero: float
    dominant: float
    doublet_pole: float
    doublet_zero: float
    pair: float
    quality: float
    zero: float

    def poles_hz(self):
        return {
            "low": self.low_pole / (2 * np.pi),
            "dominant": self.dominant / (2 * np.pi),
            "doublet": self.doublet_pole / (2 * np.pi),
            "pair": self.pair / (2 * np.pi),
        }


def loop_gain(f, loop):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    numerator = (1 + s / loop.low_zero) * (1 + s / loop.doublet_zero) * (1 + s / loop.zero)
    denominator = (
        (1 + s / loop.low_pole) * (1 + s / loop.doublet_pole) * (1 + s / loop.dominant)
        * (1 + s / (loop.pair * loop.quality) + (s / loop.pair) ** 2)
    )
    return loop.t0 * numerator / denominator


def fit_loop(freq, t_measured):
    """Fit the loop's poles to a measured return ratio.

    Returns the loop and the worst error of the fit in dB and degrees over the
    band where |T| is above -20 dB.
    """
    freq = np.asarray(freq, dtype=float)
    t_measured = np.asarray(t_measured, dtype=complex)
    band = np.abs(t_measured) > 0.1
    if band.sum() < 12:
        raise ValueError("loop record has too few points above -20 dB")
    f_fit = freq[band]
    t_fit = t_measured[band]

    # Start from the shape of |T|
    magnitude = np.abs(t_fit)
    t0 = float(magnitude[0])
    low_pole = f_fit[np.argmax(magnitude < t0 / math.sqrt(2))]
    plateau = float(np.max(magnitude[f_fit > 10 * low_pole]))
    dominant = f_fit[np.argmax((f_fit > 10 * low_pole) & (magnitude < plateau / math.sqrt(2)))]
    crossover = f_fit[np.argmax(magnitude < 1)] if np.any(magnitude < 1) else f_fit[-1]

    def unpack(x):
        return Loop(*np.exp(x))

    def residual(x):
        error = np.log(loop_gain(f_fit, unpack(x)) / t_fit)
        return np.concatenate((error.real, error.imag))

    # The doublet may sit either side of the dominant pole, so we start from
    # a few placements and keep the best fit.
    best = None
    for zero_ratio, pole_ratio in ((0.3, 0.6), (2.0, 3.0), (0.1, 0.3)):
        start = np.concatenate((
            [math.log(t0)],
            np.log(2 * np.pi * np.array([
                low_pole, low_pole * t0 / plateau, dominant, pole_ratio * dominant,
                zero_ratio * dominant, 2 * crossover,
            ])),
            [0.0, math.log(2 * np.pi * 10 * crossover)],
        ))
        result = least_squares(residual, start, method="trf", max_nfev=20000,
                               bounds=(start - 12, start + 12))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ValueError("loop fit did not converge")
    loop = unpack(best.x)
    error = np.log(loop_gain(f_fit, loop) / t_fit)
    return loop, float(np.max(np.abs(error.real)) * 20 / math.log(10)), float(
        np.max(np.abs(error.imag)) * 180 / math.pi
    )


def closed_loop_gain(f, string, loop):
    """A = G T/(1 + T), G the string's ideal gain."""
    t = loop_gain(f, loop)
    return ideal_gain(f, string) * t / (1 + t)


def bandwidth(string, loop, f_reference=100e3, f_max=1e9):
    """Upper -3 dB frequency of the closed-loop gain, referred to its value at f_reference."""
    reference = abs(closed_loop_gain(f_reference, string, loop))
    grid = np.logspace(math.log10(f_reference), math.log10(f_max), 2000)
    gain = np.abs(closed_loop_gain(grid, string, loop))
    below = np.nonzero(gain < reference / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("closed-loop gain does not fall by 3 dB below 1 GHz")
    first = below[0]
    return brentq(lambda f: abs(closed_loop_gain(f, string, loop)) - reference / math.sqrt(2),
                  grid[first - 1], grid[first])


# Noise at the input

@dataclass
class NoiseSpectrum:
    """A measured noise density, interpolated in log-log."""
    freq: np.ndarray
    density: np.ndarray     # V/sqrt(Hz) or A/sqrt(Hz)

    def squared(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f < self.freq[0] * (1 - 1e-9)) or np.any(f > self.freq[-1] * (1 + 1e-9)):
            raise ValueError("frequency outside the measured noise spectrum")
        return np.exp(np.interp(np.log(f), np.log(self.freq), np.log(self.density**2)))


@dataclass
class Amplifier:
    temperature: float
    device: InputDevice
    string: String
    loop: Loop
    r_gate: float               # r_g, M1's poly gate resistance
    c_couple: float             # the input coupling capacitor
    r_bias: float               # R_B, from IN to the gate bias
    stage1: NoiseSpectrum       # stage 1 and its bias lines, referred to M1's gate
    gate_line: NoiseSpectrum    # current into IN from the gate bias


def voltage_noise_terms(f, amp):
    """The parts of e_n^2 at the gate: M1, and stage 1 with its bias lines."""
    return {
        "m1": en_squared(f, amp.device, amp.temperature),
        "stage1": amp.stage1.squared(f),
    }


def voltage_noise(f, amp):
    """e_n^2 at the gate, without r_g and the string."""
    return sum(voltage_noise_terms(f, amp).values())


def source_impedance(f, r_s, amp):
    """R_s and the coupling capacitor, as M1's gate sees them."""
    return r_s + 1 / (2j * np.pi * np.asarray(f, dtype=float) * amp.c_couple)


def noise_terms(f, r_s, amp):
    """Each term of F - 1 at f from R_s."""
    source = 4 * BOLTZMANN * T0 * r_s
    hot = 4 * BOLTZMANN * amp.temperature
    e_n2 = voltage_noise(f, amp)
    impedance = source_impedance(f, r_s, amp)
    z_s = np.abs(impedance)
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return {
        "gate_and_string": hot * (amp.r_gate + string_noise_resistance(f, amp.string)) / source,
        "voltage": e_n2 / source,
        "input_capacitance": e_n2 * (omega * amp.device.c_in * z_s) ** 2 / source,
        "gate_bias": e_n2 * (np.abs(1 + impedance / amp.r_bias) ** 2 - 1) / source,
        "gate_line": amp.gate_line.squared(f) * z_s**2 / source,
    }


def noise_factor(f, r_s, amp):
    """F = 1 + (r_g + R_G)/R_s + e_n^2/(4kT R_s) + e_n^2 (2 pi f C_in)^2 R_s/(4kT)
    + e_n^2 (|1 + Z_s/R_B|^2 - 1)/(4kT R_s) + i_n^2 R_s/(4kT).

    The R_B term is the divider that R_B makes with the coupling capacitor,
    which matters only below about 100 Hz.
    """
    return 1 + sum(noise_terms(f, r_s, amp).values())


def noise_figure_db(f, r_s, amp):
    return 10 * np.log10(noise_factor(f, r_s, amp))


def input_noise(f, r_s, amp):
    """Input-referred density with the source, V^2/Hz."""
    return noise_factor(f, r_s, amp) * 4 * BOLTZMANN * T0 * r_s


def optimum_source_resistance(f, amp, low=0.1, high=1e6):
    """R_s where F is least at f."""
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    factor = noise_factor(f, grid, amp)
    best = int(np.argmin(factor))
    if best in (0, grid.size - 1):
        raise ValueError("noise factor has no minimum inside the searched range")
    return float(grid[best])


def output_noise_rms(amp, r_s, f_lo, f_hi, points=400):
    """Output noise over [f_lo, f_hi] with the source connected."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    density = input_noise(f, r_s, amp) * np.abs(closed_loop_gain(f, amp.string, amp.loop)) ** 2
    return math.sqrt(float(np.trapezoid(density, f)))


# Distortion

@dataclass
class OutputStage:
    """Stage 2 inverted, x = b_1 y + D(y) with D(y) = sum_(k>=2) b_k y^k, and its linear
    parts at the harmonics: A_2 = y/x, Y_xx the admittance into X with OUT held
    (stage 1's output admittance included), Y_xy that from OUT into X with X
    held. y is taken from its mean.
    """
    coefficients: np.ndarray    # b_1 .. b_n
    swing: float                # largest |y| that the fit covers
    freq: np.ndarray            # f, 2f, ...
    gain: np.ndarray            # A_2
    y_xx: np.ndarray
    y_xy: np.ndarray
    drive: np.ndarray = None    # h_2 .. h_n of the current that stage 1 takes from X beyond
                                # Y_xx x, in A/V^k, x from its operating point


def fit_inverse(time, x, y, degree=7):
    """Least-squares fit of x against y over whole periods, with a dy/dt term for
    the stage's phase shift. Returns b_1 .. b_n, the swing and the relative residual."""
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if time.size < 16 or x.shape != time.shape or y.shape != time.shape:
        raise ValueError("output-stage record is too short or its columns differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("output-stage record holds NaN or infinity")
    y_centre = y - np.mean(y)
    x_centre = x - np.mean(x)
    columns = [y_centre**k for k in range(1, degree + 1)]
    columns += [np.gradient(y_centre, time), np.ones_like(y)]
    matrix = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(matrix, x_centre, rcond=None)
    residual = float(np.std(x_centre - matrix @ solution) / np.std(x_centre))
    return solution[:degree], float(np.max(np.abs(y_centre))), residual


def fit_sweep(x, y, degree, what):
    """Polynomial of y in x/span by least squares; returns the coefficients and span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < degree + 4 or x.shape != y.shape:
        raise ValueError(f"{what} is too short or its columns differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what} holds NaN or infinity")
    span = float(np.max(np.abs(x)))
    matrix = np.stack([(x / span) ** k for k in range(degree + 1)], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return solution, span


def fit_drive(x, current, degree=4):
    """h_2 .. h_n of the current taken from X, -i(x) + i(0) + i'(0) x, against x."""
    solution, span = fit_sweep(x, -np.asarray(current, dtype=float), degree, "stage 1's sweep")
    return solution[2:] / span ** np.arange(2, degree + 1)


def harmonics(amplitude, frequency, stage, loop, count=5, iterations=60):
    """Output harmonics 2..count+1 in the closed loop, by harmonic balance.

    At X the loop and C_C's local loop meet: stage 1's current answers y
    through T, and the X node takes Y_xx x + Y_xy y + H(x), H being the
    nonlinear part of stage 1's output current. With x = b_1 y + D(y) this gives
    Y_k = -(Y_xx D_k + H_k)/(L_k (1 + T(k f))), with L_k = Y_xx/A_2 + Y_xy at k f.
    """
    if not 0 < amplitude <= stage.swing * (1 + 1e-9):
        raise ValueError(
            f"amplitude {amplitude:.4g} V is outside the fitted swing of {stage.swing:.4g} V"
        )
    orders = np.arange(2, count + 2)
    at = [int(np.argmin(np.abs(stage.freq - order * frequency))) for order in orders]
    if any(abs(stage.freq[i] - order * frequency) > 1e-6 * frequency for i, order in zip(at, orders)):
        raise ValueError("output stage's admittances do not cover the harmonics")
    y_xx = stage.y_xx[at]
    linear = y_xx / stage.gain[at] + stage.y_xy[at]
    feedback = 1 + loop_gain(orders * frequency, loop)

    samples = 64 * (count + 2)
    phase = 2 * np.pi * np.arange(samples) / samples
    output = np.zeros(count, dtype=complex)
    for _ in range(iterations):
        y = amplitude * np.cos(phase)
        for index, order in enumerate(orders):
            y = y + np.real(output[index] * np.exp(1j * order * phase))
        nonlinear = sum(b * y**k for k, b in enumerate(stage.coefficients[1:], start=2))
        current = y_xx * (2 * np.fft.fft(nonlinear) / samples)[orders]
        if stage.drive is not None:
            x = stage.coefficients[0] * y + nonlinear
            drive = sum(h * x**k for k, h in enumerate(stage.drive, start=2))
            current = current + (2 * np.fft.fft(drive) / samples)[orders]
        updated = -current / (linear * feedback)
        converged = np.allclose(updated, output, rtol=1e-9, atol=1e-15)
        output = updated
        if converged:
            break
    return output


@dataclass
class StringCurve:
    """OUT - S against the current i from OUT into the string: sum_k r_k (i/span)^k."""
    coefficients: np.ndarray    # r_0 .. r_n, in volts
    span: float                 # largest |i| that the fit covers


def fit_string_curve(current, voltage, degree=5):
    return StringCurve(*fit_sweep(current, voltage, degree, "string sweep"))


def string_harmonics(amplitude, curve, count=5):
    """Output harmonics 2..count+1 from the string, which the loop cannot correct.

    The loop holds S to the input, so the string carries a sine current and OUT
    is S plus the string's drop.
    """
    samples = 64 * (count + 2)
    phase = 2 * np.pi * np.arange(samples) / samples
    slope = curve.coefficients[1] / curve.span

    def drop(peak):
        current = peak * np.cos(phase) / curve.span
        return sum(r * current**k for k, r in enumerate(curve.coefficients[1:], start=1))

    def fundamental(peak):
        return 2 * np.real(np.fft.fft(drop(peak))[1]) / samples

    peak = brentq(lambda p: fundamental(p) - amplitude, 0.2 * amplitude / slope,
                  2 * amplitude / slope)
    if peak > curve.span * (1 + 1e-9):
        raise ValueError(f"string current {peak:.4g} A is outside the fitted {curve.span:.4g} A")
    spectrum = 2 * np.fft.fft(drop(peak)) / samples
    return spectrum[2:count + 2]


def thd_db(amplitude, frequency, stage, loop, curve=None):
    distortion = harmonics(amplitude, frequency, stage, loop)
    if curve is not None:
        distortion = distortion + string_harmonics(amplitude, curve, distortion.size)
    return 20 * math.log10(math.sqrt(float(np.sum(np.abs(distortion) ** 2))) / amplitude)


def largest_output(limit_db, frequency, stage, loop, curve=None, smallest=1e-3):
    """Largest amplitude with THD at most limit_db, up to the fitted swing."""
    def excess(amplitude):
        return thd_db(amplitude, frequency, stage, loop, curve) - limit_db

    top = stage.swing
    if excess(top) <= 0:
        return top, True
    if excess(smallest) > 0:
        raise ValueError(f"THD exceeds {limit_db} dB even at {smallest} V")
    return brentq(excess, smallest, top, xtol=1e-6), False


def dynamic_range_db(amplitude, noise_rms):
    """Sine of the given peak over the rms noise."""
    return 20 * math.log10(amplitude / math.sqrt(2) / noise_rms)
