import math

import numpy as np
import pytest

from lusir import model

K = model.BOLTZMANN


def quiet(level=1e-30):
    freq = np.array([1.0, 1e9])
    return model.NoiseSpectrum(freq, np.full(2, level))


def flat_loop(t0):
    """A loop with gain t0 from DC to far above every frequency used here."""
    return model.Loop(t0=t0, low_pole=1e-3, low_zero=1e-3, dominant=1e15, doublet_pole=1e15,
                      doublet_zero=1e15, pair=1e16, quality=1.0, zero=1e16)


def amplifier(temperature=300.0, r_gate=0.2, r_g=5.0, r_f=1e9, gamma=2 / 3, g_m=0.04,
              c_in=20e-12, k_f=0.0, stage1=None, gate_line=None, c_couple=1e3, r_bias=1e15):
    device = model.InputDevice(g_m=g_m, g_ds=0.0, c_in=c_in, gamma=gamma, k_f=k_f, alpha=1.0)
    string = model.String(r_g=r_g, r_series=0.0, c_cap=1e9, r_f=r_f)
    return model.Amplifier(
        temperature=temperature, device=device, string=string, loop=flat_loop(1e6),
        r_gate=r_gate, c_couple=c_couple, r_bias=r_bias, stage1=stage1 or quiet(),
        gate_line=gate_line or quiet(),
    )


# Noise

def test_thermal_density_of_the_input_device():
    assert model.thermal_density(0.04, 2 / 3, 300.0) == pytest.approx(
        4 * K * 300 * (2 / 3) / 0.04, rel=1e-12, abs=0)


def test_noise_factor_worked_by_hand():
    # r_g 0.2, R_G 5, e_n^2 = 4kT(2/3)/40 mS at 300 K, R_s 50 at 290 K, 100 kHz
    amp = amplifier()
    e_n2 = 4 * K * 300 * (2 / 3) / 0.04
    source = 4 * K * 290 * 50
    by_hand = (1 + (300 / 290) * 5.2 / 50 + e_n2 / source
               + e_n2 * (2 * math.pi * 1e5 * 20e-12 * 50) ** 2 / source)
    assert model.noise_factor(1e5, 50.0, amp) == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(1.4524, abs=1e-4)


def test_string_noise_is_that_of_rg_parallel_rf():
    amp = amplifier(r_g=5.0, r_f=995.0)
    assert model.string_noise_resistance(1e5, amp.string) == pytest.approx(
        5 * 995 / 1000, rel=1e-6)


def test_stage1_noise_adds_to_the_gate_voltage_noise():
    # M1 silent: e_n^2 is stage 1's 0.7 nV/rtHz alone, and F - 1 its share of 4kT0 50 ohm
    amp = amplifier(gamma=1e-12, stage1=quiet(0.7e-9))
    assert model.voltage_noise(1e5, amp) == pytest.approx(0.49e-18, rel=1e-6, abs=0)
    assert model.noise_terms(1e5, 50.0, amp)["voltage"] == pytest.approx(
        0.49e-18 / (4 * K * 290 * 50), rel=1e-6)


def test_stage1_noise_is_interpolated_in_log_log():
    # 10 nV at 1 kHz and 1 nV at 100 kHz, so 1/f in power: 10 kHz reads 10 nV^2
    stage1 = model.NoiseSpectrum(np.array([1e3, 1e5]), np.array([10e-9, 1e-9]))
    assert stage1.squared(1e4) == pytest.approx(10e-18, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="outside"):
        stage1.squared(2e5)


def test_gate_bias_divider_at_10_hz():
    # 50 ohm and 1 uF against 40 kohm: |1 + Z_s/R_B|^2 - 1 = 0.1608 at 10 Hz
    amp = amplifier(gamma=1e-12, stage1=quiet(1e-9), c_couple=1e-6, r_bias=40e3)
    z_s = 50 + 1 / (2j * math.pi * 10 * 1e-6)
    factor = abs(1 + z_s / 40e3) ** 2 - 1
    assert factor == pytest.approx(0.1608, abs=1e-4)
    share = model.noise_terms(10.0, 50.0, amp)["gate_bias"]
    assert share == pytest.approx(factor * 1e-18 / (4 * K * 290 * 50), rel=1e-6)
    # at 100 kHz only R_s/R_B is left, twice over
    assert model.noise_terms(1e5, 50.0, amp)["gate_bias"] == pytest.approx(
        2 * 50 / 40e3 * 1e-18 / (4 * K * 290 * 50), rel=2e-3)


def test_gate_line_current_rises_with_source_resistance():
    amp = amplifier(gate_line=quiet(1e-12))
    share = model.noise_terms(1e5, 1e3, amp)["gate_line"]
    assert share == pytest.approx((1e-12) ** 2 * 1e3 / (4 * K * 290), rel=1e-6, abs=0)


def test_optimum_source_resistance_balances_both_sides():
    # F - 1 = a/R_s + b R_s, least at sqrt(a/b)
    amp = amplifier(gate_line=quiet(2e-12), c_in=1e-18)
    a = (model.noise_factor(1e5, 1.0, amp) - 1) * 1.0
    b = (2e-12) ** 2 / (4 * K * 290)
    assert model.optimum_source_resistance(1e5, amp) == pytest.approx(math.sqrt(a / b), rel=0.03)


def test_fit_recovers_gamma_and_flicker():
    freq = np.logspace(1, 7, 61)
    g_m, gamma, k_f = 0.04, 0.7, 3e-15
    density = np.sqrt(4 * K * 300 * gamma / g_m + k_f / freq)
    device = model.fit_input_device(freq, density, g_m, 1e-3, 20e-12, 300.0)
    assert device.gamma == pytest.approx(gamma, rel=0.01)
    assert device.k_f == pytest.approx(k_f, rel=0.05, abs=0)
    assert device.alpha == pytest.approx(1.0, abs=0.02)


def test_fit_rejects_a_spectrum_without_flicker():
    freq = np.logspace(1, 7, 61)
    density = np.full(freq.size, 1e-9)
    with pytest.raises(ValueError, match="no flicker"):
        model.fit_input_device(freq, density, 0.04, 1e-3, 20e-12, 300.0)


def test_output_noise_of_a_flat_density_through_a_flat_gain():
    # 1 nV/rtHz from 10 kHz to 500 kHz through a gain of 200 is 200*1n*sqrt(490k)
    # A cold amplifier adds nothing, so only the source's 1 nV/rtHz is left
    amp = amplifier(temperature=1e-9, r_gate=0.0, r_g=1.0, r_f=199.0)
    r_s = 1e-9**2 / (4 * K * 290)
    rms = model.output_noise_rms(amp, r_s, 1e4, 5e5, points=2000)
    assert rms == pytest.approx(200 * 1e-9 * math.sqrt(4.9e5), rel=1e-3)


# Loop

def test_loop_fit_recovers_its_poles():
    truth = model.Loop(t0=2000.0, low_pole=2 * math.pi * 200, low_zero=2 * math.pi * 2500,
                       dominant=2 * math.pi * 45e3, doublet_pole=2 * math.pi * 30e3,
                       doublet_zero=2 * math.pi * 15e3, pair=2 * math.pi * 30e6,
                       quality=0.7, zero=2 * math.pi * 1e9)
    freq = np.logspace(1, 9, 81)
    loop, error_db, error_deg = model.fit_loop(freq, model.loop_gain(freq, truth))
    assert error_db < 0.05 and error_deg < 0.5
    assert loop.dominant == pytest.approx(truth.dominant, rel=0.05)
    assert loop.pair == pytest.approx(truth.pair, rel=0.05)


def test_closed_loop_gain_is_the_ratio_when_the_loop_is_large():
    amp = amplifier(r_g=5.0, r_f=995.0)
    gain = model.closed_loop_gain(1e5, amp.string, amp.loop)
    assert abs(gain) == pytest.approx(200.0, rel=1e-4)


def test_bandwidth_of_a_one_pole_loop():
    # T = T0/(1 + s/p): closed loop -3 dB at (1 + T0) p
    loop = model.Loop(t0=99.0, low_pole=1e-3, low_zero=1e-3, dominant=2 * math.pi * 1e4,
                      doublet_pole=1e15, doublet_zero=1e15, pair=1e16, quality=1.0, zero=1e16)
    string = model.String(r_g=1.0, r_series=0.0, c_cap=1e3, r_f=9.0)
    assert model.bandwidth(string, loop, f_reference=10.0) == pytest.approx(1e6, rel=1e-3)


# Distortion

def stage(coefficients, swing=1.0):
    freq = np.arange(1, 7) * 1e5
    b1 = coefficients[0]
    return model.OutputStage(np.asarray(coefficients, dtype=float), swing, freq,
                             np.full(6, 1 / b1, dtype=complex), np.full(6, 1e-6, dtype=complex),
                             np.zeros(6, dtype=complex))


def test_second_harmonic_of_a_square_term_without_feedback():
    # x = b1 y + b2 y^2: the stage alone gives HD2 = b2 A/(2 |b1|) while the
    # harmonics are small enough not to mix again
    harmonics = model.harmonics(0.05, 1e5, stage([-0.04, 0.002]), flat_loop(1e-12))
    assert abs(harmonics[0]) / 0.05 == pytest.approx(0.002 * 0.05 / (2 * 0.04), rel=1e-3)
    assert np.all(np.abs(harmonics[1:]) < 0.01 * abs(harmonics[0]))


def test_third_harmonic_of_a_cubic_term_falls_by_one_plus_t():
    alone = model.harmonics(0.05, 1e5, stage([-0.04, 0.0, 0.003]), flat_loop(1e-12))
    looped = model.harmonics(0.05, 1e5, stage([-0.04, 0.0, 0.003]), flat_loop(9.0))
    assert abs(alone[1]) / 0.05 == pytest.approx(0.003 * 0.05**2 / (4 * 0.04), rel=1e-3)
    assert abs(looped[1]) == pytest.approx(abs(alone[1]) / 10, rel=1e-3)


def test_doubled_coefficient_is_6_db_up_and_sign_flips_phase():
    one = model.harmonics(0.4, 1e5, stage([-0.04, 0.002]), flat_loop(9.0))[0]
    two = model.harmonics(0.4, 1e5, stage([-0.04, 0.004]), flat_loop(9.0))[0]
    minus = model.harmonics(0.4, 1e5, stage([-0.04, -0.002]), flat_loop(9.0))[0]
    assert 20 * math.log10(abs(two) / abs(one)) == pytest.approx(6.0206, abs=1e-3)
    assert minus == pytest.approx(-one, rel=1e-9)


def test_string_third_harmonic():
    # v = R i + r3 (i/span)^3 with a sine current: HD3 = r3 (I/span)^3/4 over the fundamental
    curve = model.StringCurve(np.array([0.0, 1000.0 * 1e-3, 0.0, 1e-3]), 1e-3)
    harmonics = model.string_harmonics(0.4, curve)
    current = 0.4 / 1000.0
    fundamental = 1000.0 * current + 3e-3 * (current / 1e-3) ** 3 / 4
    assert abs(harmonics[1]) == pytest.approx(1e-3 * (current / 1e-3) ** 3 / 4, rel=1e-3)
    assert fundamental == pytest.approx(0.4, rel=2e-3)


def test_largest_output_at_a_thd_limit():
    # THD = b3 A^2/(4 |b1|) alone, so -60 dB falls near A = sqrt(4 |b1| 1e-3/b3);
    # the harmonics' own mixing moves it by a few tenths of a percent
    expected = math.sqrt(4 * 0.04 * 1e-3 / 0.003)
    amplitude, at_swing = model.largest_output(-60.0, 1e5, stage([-0.04, 0.0, 0.003]),
                                               flat_loop(1e-12))
    assert not at_swing
    assert amplitude == pytest.approx(expected, rel=0.01)


def test_largest_output_stops_at_the_fitted_swing():
    amplitude, at_swing = model.largest_output(-60.0, 1e5, stage([-0.04, 0.0, 1e-9], swing=0.5),
                                               flat_loop(1e-12))
    assert at_swing and amplitude == 0.5


def test_amplitude_outside_the_fit_fails():
    with pytest.raises(ValueError, match="outside the fitted swing"):
        model.harmonics(0.6, 1e5, stage([-0.04, 0.002], swing=0.5), flat_loop(1.0))


def test_dynamic_range_of_a_sine_over_noise():
    assert model.dynamic_range_db(math.sqrt(2), 1e-3) == pytest.approx(60.0, abs=1e-9)


def test_inverse_fit_recovers_a_known_polynomial():
    time = np.linspace(0, 3e-5, 3001)
    y = 0.5 * np.cos(2 * math.pi * 1e5 * time) + 0.01
    x = -0.04 * (y - y.mean()) + 0.002 * (y - y.mean()) ** 2 - 0.003 * (y - y.mean()) ** 3
    coefficients, swing, residual = model.fit_inverse(time, x, y)
    assert coefficients[:3] == pytest.approx([-0.04, 0.002, -0.003], rel=1e-3, abs=1e-9)
    assert swing == pytest.approx(0.5, rel=1e-3)
    assert residual < 1e-6
