"""Block runs that give the model its parameters at one corner."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lusir.measure import noise_generators, read_raw_point, read_wrdata

RANGES = {46: 0, 60: 1}
F_SIGNAL = 100e3
SPECTRUM = "dec 10 10 10meg"
BAND = "lin 50 10k 500k"
SWEEP = "dec 10 10 1g"
HARMONIC_SWEEP = "lin 6 100k 600k"

_FAILURES = ("fatal", "singular matrix", "timestep too small", "not available or has zero length")
_PRINTED = re.compile(r"^(\w+) = ([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*$")


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    root: Path


# ngspice

def run_deck(corner, name, text):
    """Run one deck in the corner's folder and return its log."""
    deck = corner.folder / f"{name}.cir"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as out:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=corner.folder,
            stdout=out,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, ROOT=str(corner.root)),
            check=False,
        )
    text = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(sign in lowered for sign in _FAILURES):
            raise RuntimeError(f"{name}: {line.strip()} (see {log})")
    return text


def printed(log, names, run):
    """Values printed as 'name = number', each exactly once."""
    found = {}
    for line in log.splitlines():
        match = _PRINTED.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{run}: {match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{run}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{run}: no value printed for {', '.join(missing)}")
    return found


def _head(corner, title):
    return (
        f"{title}\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
    )


def _control(body):
    return (
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "option numdgt=9\n"
        f"{body}"
        ".endc\n"
        ".end\n"
    )


# Whole amplifier

AMP_OP = ["in", "s", "d1", "x", "out", "cap"]
AMP_OP_NODES = {
    "in": "v(in)",
    "s": "v(xdut.xamp.s)",
    "d1": "v(xdut.xamp.d1)",
    "x": "v(xdut.xamp.x)",
    "out": "v(out)",
    "cap": "v(cap)",
}
FIXTURE = ["rs", "rg", "rcapmetal", "rbond", "resr", "cext", "ccouple"]


# A noise run leaves its integrated plot current, with its density plot just
# before it. ngspice numbers plots across kinds, so noise1 is not always there.
SPECTRUM_PLOT = "setplot previous"


def amp_deck(corner):
    ops = []
    for gain, code in RANGES.items():
        lines = [f"alter vrange dc = {code * corner.vdd:.6g}", "op"]
        for name in AMP_OP:
            lines.append(f"let op{gain}_{name} = {AMP_OP_NODES[name]}")
        lines.append("print " + " ".join(f"op{gain}_{name}" for name in AMP_OP))

        # Spectrum with one summary a point, so the source's share is known at each
        lines += [
            f"noise v(out) vsrc {SPECTRUM} 1",
            SPECTRUM_PLOT,
            "let source_out = onoise_rsource",
            f"wrdata noise{gain}.txt inoise_spectrum onoise_spectrum source_out",
            "setplot const",
            f"ac {SWEEP}",
            "let gain_re = real(v(out)/v(pin))",
            "let gain_im = imag(v(out)/v(pin))",
            f"wrdata gain{gain}.txt gain_re gain_im",
        ]
        ops.append("\n".join(lines))

    # The noise bench's own figure, at 100 kHz in the 60 dB range, with every
    # generator's share. Several points keep the integrated plot, which the
    # density plot must follow.
    figure = "\n".join([
        f"alter vrange dc = {corner.vdd:.6g}",
        "noise v(out) vsrc lin 4 100k 103k 1",
        SPECTRUM_PLOT,
        "let source_out = onoise_rsource",
        "wrdata noise_point.txt inoise_spectrum onoise_spectrum source_out",
        "set filetype=ascii",
        "write breakdown.raw",
        "setplot const",

        # the signal band, in steps of 10 kHz
        f"noise v(out) vsrc {BAND} 1",
        SPECTRUM_PLOT,
        "let source_out = onoise_rsource",
        "wrdata noise_band.txt inoise_spectrum onoise_spectrum source_out",
        "setplot const",
    ])
    fixture = "\n".join([
        "let fix_rs = @rsource[resistance]",
        "let fix_rg = @rgate[resistance]",
        "let fix_rcapmetal = @rcapmetal[resistance]",
        "let fix_rbond = @rbond[resistance]",
        "let fix_resr = @resr[resistance]",
        "let fix_cext = @cext[capacitance]",
        "let fix_ccouple = @ccouple[capacitance]",
        "print " + " ".join(f"fix_{name}" for name in FIXTURE),
    ])
    return (
        _head(corner, "LUSIR model: whole amplifier")
        + ".param range=1\n"
        + f".include {corner.root}/benches/fixture.spice\n"
        + f".include {corner.root}/cells/lusir_amp.spice\n"
        + f".include {corner.root}/cells/lusir.spice\n"
        + "vdd VDD 0 {vdd}\n"
        + "ven ENS 0 {vdd}\n"
        + "vsrc SRC 0 dc 0 ac 1\n"
        + "xdut VDD 0 IN OUT CAP IBIAS EN RANGE lusir\n"
        + _control(fixture + "\n" + "\n".join(ops) + "\n" + figure + "\n")
    )


def loop_deck(corner):
    body = []
    for gain, code in RANGES.items():
        body += [
            f"alter vrange dc = {code * corner.vdd:.6g}",
            "alter vprobe ac = 1",
            "alter iprobe ac = 0",
            f"ac {SWEEP}",
            "let tv = -v(out)/v(fb)",
            "set vplot = $curplot",
            "alter vprobe ac = 0",
            "alter iprobe ac = 1",
            f"ac {SWEEP}",
            "let ti = 1/(-i(vprobe)) - 1",
            "let tvv = {$vplot}.tv",
            "let t = (tvv*ti - 1)/(tvv + ti + 2)",
            "let t_re = real(t)",
            "let t_im = imag(t)",
            f"wrdata loop{gain}.txt t_re t_im",
        ]
    return (
        _head(corner, "LUSIR model: main loop broken at the FB pair")
        + ".param range=0\n"
        + f".include {corner.root}/benches/fixture.spice\n"
        + f".include {corner.root}/cells/lusir_amp.spice\n"
        + "vdd VDD 0 {vdd}\n"
        + "ven ENS 0 {vdd}\n"
        + "vsrc SRC 0 dc 0\n"
        + "xdut VDD 0 IN OUT FB CAP IBIAS EN RANGE FV FV SG SG lusir_amp\n"
        + "* double injection at the break\n"
        + "vprobe FB OUT dc 0 ac 0\n"
        + "iprobe 0 OUT dc 0 ac 0\n"
        + _control("\n".join(body) + "\n")
    )


# The core alone, its pins held at the amplifier's operating point

STRING_SWING = 0.7

def core_deck(corner, op):
    body = []
    for gain, code in RANGES.items():
        point = op[gain]
        body += [
            f"alter vrange dc = {code * corner.vdd:.6g}",
            f"alter vin dc = {point['in']:.9g}",
            f"alter vsp dc = {point['s']:.9g}",
            f"alter vdp dc = {point['d1']:.9g}",
            f"alter vfb dc = {point['out']:.9g}",
            f"alter vcap dc = {point['cap']:.9g}",
            "op",
            f"let core{gain}_id = i(vd)",
            f"print core{gain}_id",

            # input: g_m and C_in
            "alter vin ac = 1",
            "alter vsp ac = 0",
            "alter vdp ac = 0",
            f"ac {SPECTRUM}",
            "let gm_re = real(-i(vd))",
            "let gm_im = imag(-i(vd))",
            "let yin_re = real(-i(vin))",
            "let yin_im = imag(-i(vin))",
            f"wrdata core_input{gain}.txt gm_re gm_im yin_re yin_im",

            # string seen from S, and M1's source admittance
            "alter vin ac = 0",
            "alter vsp ac = 1",
            f"ac {SPECTRUM}",
            "let ycap_re = real(i(vcap))",
            "let ycap_im = imag(i(vcap))",
            "let yfb_re = real(i(vfb))",
            "let yfb_im = imag(i(vfb))",
            f"wrdata core_string{gain}.txt ycap_re ycap_im yfb_re yfb_im",

            # output conductance
            "alter vsp ac = 0",
            "alter vdp ac = 1",
            f"ac {SPECTRUM}",
            "let gds_re = real(-i(vd))",
            "let gds_im = imag(-i(vd))",
            f"wrdata core_output{gain}.txt gds_re gds_im",
            "alter vdp ac = 0",

            # the string's large-signal current, for the range switch's distortion
            f"dc vfb {point['out'] - STRING_SWING:.6g} {point['out'] + STRING_SWING:.6g} 0.005",
            "let i_string = i(vfb)",
            f"wrdata core_dc{gain}.txt i_string",
        ]

    # M1's own noise, referred to its gate with S and D1 held
    body += [
        "alter vin ac = 1",
        f"noise v(sense_d) vin {SPECTRUM}",
        SPECTRUM_PLOT,
        "let en_m1 = inoise_spectrum",
        "wrdata core_noise.txt en_m1",
        "setplot const",
    ]
    return (
        _head(corner, "LUSIR model: core with its pins held")
        + "vdd VDD 0 {vdd}\n"
        + "vrange RANGE 0 0\n"
        + "vin IN 0 dc 0 ac 0\n"
        + "vs S SP 0\n"
        + "vsp SP 0 dc 0 ac 0\n"
        + "vd D1 DP 0\n"
        + "vdp DP 0 dc 0 ac 0\n"
        + "hd SENSE_D 0 vd 1\n"
        + "vfb FB 0 dc 0 ac 0\n"
        + "vcap CAP 0 dc 0 ac 0\n"
        + "xcore IN S D1 FB CAP RANGE VDD 0 lusir_core\n"
        + _control("\n".join(body) + "\n")
    )


# Stage 1 and its bias lines, loaded as the loop loads them

BIAS_BLOCKS = (
    "ibias 0 IBIAS 10u\n"
    "rbiaspar IBIAS 0 10meg\n"
    "ren VDD EN 1k\n"
    "xbias IBIAS EN VDD 0 PS PSC PCG PT NS N2 PG ENB ENI END SET HB VREF lusir_bias\n"
    "xgatebias IN VDD 0 PS PSC PG N2 ENB END SET HB FV FV VREF SG SG lusir_gatebias\n"
    "* wire loads as in lusir_amp\n"
    "cwps PS 0 80f\n"
    "cwpc PCG 0 80f\n"
    "cwpt PT 0 60f\n"
    "cwns NS 0 80f\n"
    "cwn2 N2 0 40f\n"
    "cwpg PG 0 60f\n"
    "cwvref VREF 0 40f\n"
)

# M1 as its small-signal model and the string with OUT held, both noiseless
# because the model carries their noise itself. S and D1 must not be held. The
# S source and the sink share their reference and only the difference of their
# noise flows in the string, which dominates below CAP's corner. The cascode's
# noise and its gate's reach M1 through g_ds.
LOOP_LOADS = (
    "vgate G 0 dc {vg0} ac 0\n"
    "gm1 S D1 S G {gm}\n"
    "gds1 S D1 S D1 {gds}\n"
    "grg S CAPN S CAPN {1/rgt}\n"
    "ccap CAPN 0 {ccap}\n"
    "grf S OUTH S OUTH {1/rf}\n"
    "vouth OUTH 0 dc {vout0}\n"
)
LOOP_PARAMS = ("vg0", "gm", "gds", "rgt", "ccap", "rf", "vout0")


def linear_gate(point, drain_current, device):
    """Gate voltage at which the small-signal M1 carries its drain current at the operating point."""
    if device.g_m <= 0:
        raise ValueError(f"M1 needs a positive g_m, got {device.g_m!r}")
    return point["s"] - (drain_current - device.g_ds * (point["s"] - point["d1"])) / device.g_m


def loop_values(point, drain_current, device, string):
    return {
        "vg0": linear_gate(point, drain_current, device),
        "gm": device.g_m,
        "gds": device.g_ds,
        "rgt": string.r_g_total,
        "ccap": string.c_cap,
        "rf": string.r_f,
        "vout0": point["out"],
    }


def lines_deck(corner, op, device, drain_current, strings):
    body = []
    for gain in RANGES:
        point = op[gain]
        values = dict(loop_values(point, drain_current[gain], device, strings[gain]),
                      vin0=point["in"], vx0=point["x"])
        body += [f"alterparam {name} = {value:.9g}" for name, value in values.items()]
        body += [
            "reset",
            "op",
            f"let lines{gain}_ix = i(vx)",
            f"let lines{gain}_ds = v(s) - {point['s']:.9g}",
            f"print lines{gain}_ix lines{gain}_ds",

            # X's current referred to M1's gate
            f"noise v(sense_x) vgate {SPECTRUM}",
            SPECTRUM_PLOT,
            "let e_stage1 = inoise_spectrum",
            f"wrdata lines_stage1_{gain}.txt e_stage1",
            "setplot const",
        ]

    # current into IN with IN held, and the gate bias's resistance at IN
    body += [
        f"noise v(sense_in) vip {SPECTRUM}",
        SPECTRUM_PLOT,
        "let i_gate = onoise_spectrum",
        "wrdata lines_gate.txt i_gate",
        "setplot const",
        "alter vip ac = 1",
        f"ac lin 1 {F_SIGNAL:.6g} {F_SIGNAL:.6g}",
        "let lines_rbias = -1/real(i(vi))",
        "print lines_rbias",
    ]
    return (
        _head(corner, "LUSIR model: stage 1 and the bias lines into M1 and the string")
        + ".param " + " ".join(f"{name}=1" for name in LOOP_PARAMS + ("vin0", "vx0")) + "\n"
        + "vdd VDD 0 {vdd}\n"
        + BIAS_BLOCKS
        + "xstage1 S D1 X VDD 0 PS PCG PT NS ENI ENB lusir_stage1\n"
        + "cwx X 0 60f\n"
        + "vx X XP 0\nvxp XP 0 dc {vx0}\n"
        + "hx SENSE_X 0 vx 1\n"
        + "vi IN IP 0\nvip IP 0 dc {vin0} ac 0\n"
        + "hi SENSE_IN 0 vi 1\n"
        + LOOP_LOADS
        + _control("\n".join(body) + "\n")
    )


# Stage 1's output admittance at X, with M1 as its Norton equivalent at D1

FOLD_SWING = 0.05

def fold_deck(corner, op, drain_current, g_ds):
    point = op[46]
    body = [
        f"ac {HARMONIC_SWEEP}",
        "let y1_re = real(-i(vx)/v(x))",
        "let y1_im = imag(-i(vx)/v(x))",
        "wrdata fold46.txt y1_re y1_im",

        # large signal, for the distortion of stage 1's output current
        f"dc vx {point['x'] - FOLD_SWING:.6g} {point['x'] + FOLD_SWING:.6g} {FOLD_SWING / 50:.6g}",
        "let i_fold = i(vx)",
        "wrdata fold_dc46.txt i_fold",
    ]
    return (
        _head(corner, "LUSIR model: stage 1 seen from X")
        + "vdd VDD 0 {vdd}\n"
        + BIAS_BLOCKS
        + "xstage1 S D1 X VDD 0 PS PCG PT NS ENI ENB lusir_stage1\n"
        + f"vsp S 0 dc {point['s']:.9g}\n"
        + f"vip IN 0 dc {point['in']:.9g}\n"
        + f"vx X 0 dc {point['x']:.9g} ac 1\n"
        + "* M1: its current and output conductance\n"
        + f"im1 0 D1 dc {drain_current:.9g}\n"
        + f"rm1 D1 DM {1 / g_ds:.9g}\n"
        + f"vdm DM 0 dc {point['d1']:.9g}\n"
        + _control("\n".join(body) + "\n")
    )


# Output stage, X driven by a sine, OUT into the string's load. A second copy,
# with X and OUT held, gives the admittance from OUT into X.

STAGE2_SWING = 0.6
STAGE2_PERIODS = 6


def stage2_deck(corner, op, load):
    body = []
    for gain in RANGES:
        point = op[gain]
        body += [
            f"alterparam vin0 = {point['in']:.9g}",
            f"alterparam rl = {load[gain]:.9g}",
            f"alterparam vret0 = {point['s']:.9g}",
            f"alterparam vx0 = {point['x']:.9g}",
            f"alterparam vout0 = {point['out']:.9g}",
            "alterparam ax = 0",
            "reset",

            # gain and X-node admittances at the harmonics
            "alter vx ac = 1",
            "alter vheld ac = 0",
            f"ac {HARMONIC_SWEEP}",
            "let a2 = v(out)/v(x)",
            "let y_driven = -i(vx)/v(x)",
            "set driven = $curplot",
            "alter vx ac = 0",
            "alter vheld ac = 1",
            f"ac {HARMONIC_SWEEP}",
            "let y_across = -i(vxheld)/v(outheld)",
            "let a2_re = real({$driven}.a2)",
            "let a2_im = imag({$driven}.a2)",
            "let yd_re = real({$driven}.y_driven)",
            "let yd_im = imag({$driven}.y_driven)",
            "let ya_re = real(y_across)",
            "let ya_im = imag(y_across)",
            f"wrdata stage2_ac{gain}.txt a2_re a2_im yd_re yd_im ya_re ya_im",
            "alter vheld ac = 0",
            f"let ax{gain} = {STAGE2_SWING}/abs({{$driven}}.a2[0])",

            # large signal
            f"alterparam ax = $&ax{gain}",
            "reset",
            f"tran 2n {STAGE2_PERIODS / F_SIGNAL:.6g} 0 2n",
            f"wrdata stage2_{gain}.txt v(x) v(out)",
        ]
    return (
        _head(corner, "LUSIR model: output stage driven at X")
        + ".param vx0=0 ax=0 vin0=0 rl=1k vret0=0 vout0=0\n"
        + "vdd VDD 0 {vdd}\n"
        + BIAS_BLOCKS
        + "vsp IN 0 dc {vin0}\n"
        + "xstage2 X OUT VDD 0 N2 ENB END lusir_stage2\n"
        + f"vx X 0 dc {{vx0}} ac 0 sin({{vx0}} {{ax}} {F_SIGNAL:.6g} 0 0 0)\n"
        + "cwx X 0 60f\n"
        + "* the string from OUT to S, which follows IN, and the pin's load\n"
        + "rload OUT RET {rl}\n"
        + "vret RET 0 dc {vret0}\n"
        + "cwo OUT 0 100f\n"
        + "cload OUT 0 5p\n"
        + "xheld XHELD OUTHELD VDD 0 N2 ENB END lusir_stage2\n"
        + "vxheld XHELD 0 dc {vx0}\n"
        + "vheld OUTHELD 0 dc {vout0} ac 0\n"
        + _control("\n".join(body) + "\n")
    )


# Records

def read_phasors(path, *names):
    """Frequency and the complex columns NAME_re + j NAME_im of one record, in order."""
    freq, data = read_wrdata(path, scale="frequency")
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    missing = [column for column in columns if column not in data]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return freq, [data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names]


_BLOCK = re.compile(r"^onoise[._](?:m\.|r\.)?xdut\.xamp\.(x\w+)\.")


def read_breakdown(path):
    """Output noise power of each block at the first point of an ASCII noise raw file."""
    try:
        generators = noise_generators(read_raw_point(path))
    except ValueError as error:
        raise ValueError(f"cannot read the breakdown: {error}") from None

    blocks = {}
    for name, value in generators.items():
        match = _BLOCK.match(name)
        block = match.group(1)[1:] if match else ("source" if name == "onoise_rsource" else "fixture")
        blocks[block] = blocks.get(block, 0.0) + value**2
    if not blocks:
        raise ValueError(f"{path}: no generator in the breakdown")
    return blocks
