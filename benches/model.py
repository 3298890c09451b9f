#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model built on them, and its figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lusir import blockruns as runs  # noqa: E402
from lusir import model  # noqa: E402
from lusir import record  # noqa: E402
from lusir.measure import integrated_noise, read_wrdata  # noqa: E402

R_SOURCE = 50.0
F_NOISE = 100e3
BAND = (10e3, 500e3)
BAND_EDGES = {"10k": 10e3, "500k": 500e3}
LINES_S_ERROR = 5e-3            # S in the lines run against the amplifier's operating point
THD_LIMIT_DB = -60.0
THD_LEVEL = 0.4                 # 0.8 V peak-to-peak
STAGE2_WINDOW = 3               # last periods of the stage-2 run that are fitted


def corner_from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    return runs.Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        root=Path(__file__).resolve().parent.parent,
    )


# Whole amplifier

def amplifier_run(corner):
    log = runs.run_deck(corner, "amp", runs.amp_deck(corner))
    names = [f"op{gain}_{node}" for gain in runs.RANGES for node in runs.AMP_OP]
    values = runs.printed(log, names + [f"fix_{name}" for name in runs.FIXTURE], "amp")
    op = {gain: {node: values[f"op{gain}_{node}"] for node in runs.AMP_OP} for gain in runs.RANGES}
    fixture = {name: values[f"fix_{name}"] for name in runs.FIXTURE}
    return op, fixture


def transistor_budget(corner, gain):
    """Input-referred noise of each block at 100 kHz in the 60 dB range, from .noise."""
    blocks = runs.read_breakdown(corner.folder / "breakdown.raw")
    return {block: math.sqrt(power) / gain for block, power in blocks.items()}


def transistor_noise_figures(corner, fixture, temperature, record):
    """NF from 50 ohm at 290 K at each point of a noise record, as the noise bench
    takes it, with the source's share and the gain from IN to OUT."""
    freq, data = read_wrdata(corner.folder / record, scale="frequency",
                             columns=["inoise_spectrum", "onoise_spectrum", "source_out"])
    gain = data["onoise_spectrum"] / data["inoise_spectrum"]
    source_in = data["source_out"] / gain
    share = source_in**2 / (4 * model.BOLTZMANN * temperature * fixture["rs"])
    amplifier = data["inoise_spectrum"] ** 2 - source_in**2
    source_290 = 4 * model.BOLTZMANN * model.T0 * fixture["rs"]
    return freq, 10 * np.log10((amplifier + source_290) / source_290), share, gain


def transistor_noise_figure(corner, fixture, temperature, record="noise_point.txt",
                            frequency=F_NOISE):
    """NF, the source's share and the gain at one point of a noise record."""
    freq, nf, share, gain = transistor_noise_figures(corner, fixture, temperature, record)
    match = np.nonzero(np.abs(freq / frequency - 1) < 1e-6)[0]
    if match.size == 0:
        raise ValueError(f"{record}: no point at {frequency:.6g} Hz")
    at = match[0]
    return float(nf[at]), float(share[at]), float(gain[at])


def transistor_output_noise(corner, gain, temperature):
    """Output noise over the band with the source moved to 290 K."""
    freq, data = read_wrdata(corner.folder / f"noise{gain}.txt", scale="frequency",
                             columns=["inoise_spectrum", "onoise_spectrum", "source_out"])
    power = data["onoise_spectrum"] ** 2 - data["source_out"] ** 2 * (1 - model.T0 / temperature)
    return integrated_noise(freq, np.sqrt(power), *BAND)


# Blocks

def core_run(corner, op, fixture, temperature):
    log = runs.run_deck(corner, "core", runs.core_deck(corner, op))
    currents = runs.printed(log, [f"core{gain}_id" for gain in runs.RANGES], "core")
    drain_current = {gain: currents[f"core{gain}_id"] for gain in runs.RANGES}
    folder = corner.folder

    freq, (gm, admittance) = runs.read_phasors(folder / "core_input60.txt", "gm", "yin")
    _, (gds,) = runs.read_phasors(folder / "core_output60.txt", "gds")
    at = int(np.argmin(np.abs(freq - F_NOISE)))
    g_m = float(gm[at].real)
    c_in = float(admittance[at].imag / (2 * math.pi * freq[at]))

    noise_freq, noise = read_wrdata(folder / "core_noise.txt", scale="frequency", columns=["en_m1"])
    device = model.fit_input_device(noise_freq, noise["en_m1"], g_m, float(gds[at].real), c_in,
                                    temperature)

    strings, curves = {}, {}
    for gain in runs.RANGES:
        sweep, current = read_wrdata(folder / f"core_dc{gain}.txt", scale="v-sweep",
                                     columns=["i_string"])
        curves[gain] = model.fit_string_curve(-current["i_string"], sweep - op[gain]["s"])
        _, (y_cap, y_fb) = runs.read_phasors(folder / f"core_string{gain}.txt", "ycap", "yfb")
        strings[gain] = model.String(
            r_g=float(1 / y_cap[at].real),
            r_series=fixture["rcapmetal"] + fixture["rbond"] + fixture["resr"],
            c_cap=fixture["cext"],
            r_f=float(1 / y_fb[at].real),
        )
    return device, strings, curves, drain_current


def lines_run(corner, op, device, drain_current, strings):
    deck = runs.lines_deck(corner, op, device, drain_current, strings)
    log = runs.run_deck(corner, "lines", deck)
    names = [f"lines{gain}_{name}" for gain in runs.RANGES for name in ("ix", "ds")]
    values = runs.printed(log, names + ["lines_rbias"], "lines")
    for gain in runs.RANGES:
        if abs(values[f"lines{gain}_ds"]) > LINES_S_ERROR:
            raise ValueError(f"lines: S sits {values[f'lines{gain}_ds'] * 1e3:.3g} mV from the "
                             f"amplifier's operating point in the {gain} dB range")
    if not values["lines_rbias"] > 0:
        raise ValueError(f"lines: R_B reads {values['lines_rbias']:.4g} ohm")

    stage1 = {}
    for gain in runs.RANGES:
        freq, data = read_wrdata(corner.folder / f"lines_stage1_{gain}.txt", scale="frequency",
                                 columns=["e_stage1"])
        stage1[gain] = model.NoiseSpectrum(freq, data["e_stage1"])
    freq, data = read_wrdata(corner.folder / "lines_gate.txt", scale="frequency",
                             columns=["i_gate"])
    return stage1, model.NoiseSpectrum(freq, data["i_gate"]), values


def loop_run(corner):
    runs.run_deck(corner, "loop", runs.loop_deck(corner))
    loops = {}
    for gain in runs.RANGES:
        freq, (t,) = runs.read_phasors(corner.folder / f"loop{gain}.txt", "t")
        loops[gain] = model.fit_loop(freq, t)
    return loops


def stage2_run(corner, op, strings, device, drain_current):
    runs.run_deck(corner, "fold", runs.fold_deck(corner, op, drain_current[46], device.g_ds))
    _, (stage1,) = runs.read_phasors(corner.folder / "fold46.txt", "y1")
    sweep, fold = read_wrdata(corner.folder / "fold_dc46.txt", scale="v-sweep", columns=["i_fold"])
    drive = model.fit_drive(sweep - op[46]["x"], fold["i_fold"])

    load = {gain: strings[gain].r_f for gain in runs.RANGES}
    runs.run_deck(corner, "stage2", runs.stage2_deck(corner, op, load))
    stages, residuals = {}, {}
    period = 1 / runs.F_SIGNAL
    for gain in runs.RANGES:
        time, data = read_wrdata(corner.folder / f"stage2_{gain}.txt", scale="time",
                                 columns=["v(x)", "v(out)"])
        if time[-1] < runs.STAGE2_PERIODS * period * (1 - 1e-6):
            raise ValueError(f"stage2_{gain}.txt stops at {time[-1]:.4g} s, short of the run")
        keep = time >= (runs.STAGE2_PERIODS - STAGE2_WINDOW) * period
        coefficients, swing, residuals[gain] = model.fit_inverse(
            time[keep], data["v(x)"][keep], data["v(out)"][keep])

        freq, (gain_ac, driven, across) = runs.read_phasors(
            corner.folder / f"stage2_ac{gain}.txt", "a2", "yd", "ya")
        stages[gain] = model.OutputStage(coefficients, swing, freq, gain_ac,
                                         driven - across * gain_ac + stage1, across, drive)
    return stages, residuals


# Figures

def main():
    corner = corner_from_environment()
    temperature = corner.temp + 273.15

    op, fixture = amplifier_run(corner)
    device, strings, curves, drain_current = core_run(corner, op, fixture, temperature)
    stage1, gate_line, lines = lines_run(corner, op, device, drain_current, strings)
    loops = loop_run(corner)
    stages, residuals = stage2_run(corner, op, strings, device, drain_current)

    amplifiers = {
        gain: model.Amplifier(
            temperature=temperature, device=device, string=strings[gain], loop=loops[gain][0],
            r_gate=fixture["rg"], c_couple=fixture["ccouple"], r_bias=lines["lines_rbias"],
            stage1=stage1[gain], gate_line=gate_line,
        )
        for gain in runs.RANGES
    }

    # Noise figure against the transistors
    nf_model = float(model.noise_figure_db(F_NOISE, R_SOURCE, amplifiers[60]))
    nf_transistor, source_share, gain60 = transistor_noise_figure(corner, fixture, temperature)
    terms = model.noise_terms(F_NOISE, R_SOURCE, amplifiers[60])
    budget = transistor_budget(corner, gain60)

    # NF over the band
    band, nf_band, _, _ = transistor_noise_figures(corner, fixture, temperature, "noise_band.txt")
    band_error = model.noise_figure_db(band, R_SOURCE, amplifiers[60]) - nf_band
    edges = {}
    for name, frequency in BAND_EDGES.items():
        edges[name] = (float(model.noise_figure_db(frequency, R_SOURCE, amplifiers[60])),
                       transistor_noise_figure(corner, fixture, temperature, "noise_band.txt",
                                               frequency)[0])

    # Dynamic range in the 46 dB range
    amp46 = amplifiers[46]
    noise_model = model.output_noise_rms(amp46, R_SOURCE, *BAND)
    noise_transistor = transistor_output_noise(corner, 46, temperature)
    largest, at_swing = model.largest_output(THD_LIMIT_DB, runs.F_SIGNAL, stages[46], amp46.loop,
                                             curves[46])
    dr46 = model.dynamic_range_db(largest, noise_model)

    figures = {
        "dr46_db": dr46,
        "nf_error_db": abs(nf_model - nf_transistor),
        "nf_model_db": nf_model,
        "nf_transistor_db": nf_transistor,
        "nf10k_model_db": edges["10k"][0],
        "nf10k_transistor_db": edges["10k"][1],
        "nf500k_model_db": edges["500k"][0],
        "nf500k_transistor_db": edges["500k"][1],
        "nf_band_error_db": float(np.max(np.abs(band_error))),
        "source_share": source_share,
        "vpp46_max": 2 * largest,
        "vpp46_max_at_swing": float(at_swing),
        "noise46_model_uv": noise_model * 1e6,
        "noise46_transistor_uv": noise_transistor * 1e6,
        "dr46_transistor_noise_db": model.dynamic_range_db(largest, noise_transistor),
        "gm1_ms": device.g_m * 1e3,
        "gds1_ms": device.g_ds * 1e3,
        "cin_pf": device.c_in * 1e12,
        "gamma": device.gamma,
        "flicker_corner_khz": (device.k_f / model.thermal_density(device.g_m, device.gamma,
                                                                   temperature)) ** (1 / device.alpha) / 1e3,
        "rg_core_ohm": strings[60].r_g,
        "rf46_ohm": strings[46].r_f,
        "rf60_ohm": strings[60].r_f,
        "rgate_ohm": fixture["rg"],
        "gate_line_pa": math.sqrt(gate_line.squared(F_NOISE)) * 1e12,
        "rbias_kohm": lines["lines_rbias"] / 1e3,
        "rs_opt_ohm": model.optimum_source_resistance(F_NOISE, amplifiers[60]),
        "lines_ix_ua": lines["lines60_ix"] * 1e6,
        "lines_s_mv": lines["lines60_ds"] * 1e3,
    }
    for name, value in terms.items():
        figures[f"f_{name}"] = float(value)
    for block, density in sorted(budget.items()):
        figures[f"budget_{block}_nv"] = density * 1e9
    for name, value in model.voltage_noise_terms(F_NOISE, amplifiers[60]).items():
        figures[f"en_{name}_nv"] = math.sqrt(float(value)) * 1e9

    for gain in runs.RANGES:
        loop, error_db, error_deg = loops[gain]
        amp = amplifiers[gain]
        gain_model = float(20 * np.log10(abs(model.closed_loop_gain(F_NOISE, amp.string, loop))))
        gain_freq, (gain_record,) = runs.read_phasors(corner.folder / f"gain{gain}.txt", "gain")
        at = int(np.argmin(np.abs(gain_freq - F_NOISE)))
        figures[f"gain{gain}_model_db"] = gain_model
        figures[f"gain{gain}_error_db"] = gain_model - float(20 * np.log10(abs(gain_record[at])))
        figures[f"bw{gain}_model_khz"] = model.bandwidth(amp.string, loop) / 1e3
        figures[f"loop{gain}_fit_db"] = error_db
        figures[f"loop{gain}_fit_deg"] = error_deg
        for name, value in loop.poles_hz().items():
            figures[f"pole{gain}_{name}_khz"] = value / 1e3
        figures[f"thd{gain}_model_db"] = model.thd_db(THD_LEVEL, runs.F_SIGNAL, stages[gain], loop,
                                                       curves[gain])
        figures[f"thd{gain}_stage2_db"] = model.thd_db(THD_LEVEL, runs.F_SIGNAL, stages[gain], loop)
        figures[f"stage2_b1_{gain}"] = float(stages[gain].coefficients[0])
        figures[f"stage2_fit{gain}"] = residuals[gain]

    # Everything the datasheet's curves need, for the plotting script
    record.save(corner.folder / "model.json", corner.name, temperature, amplifiers, stages, curves,
                figures)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
