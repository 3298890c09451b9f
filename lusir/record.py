"""The model's parameters at one corner, as the model bench leaves them in model.json."""

import json
from pathlib import Path

import numpy as np

from lusir import model

NOISE = ("stage1", "gate_line")


def _pairs(values):
    return [[float(v.real), float(v.imag)] for v in values]


def _complex(pairs):
    array = np.asarray(pairs, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise ValueError("complex values must be stored as [real, imaginary] pairs")
    return array[:, 0] + 1j * array[:, 1]


def save(path, corner, temperature, amplifiers, stages, curves, figures):
    record = {
        "corner": corner,
        "temperature": temperature,
        "figures": figures,
        "ranges": {},
    }
    for gain, amp in amplifiers.items():
        stage = stages[gain]
        record["ranges"][str(gain)] = {
            "device": vars(amp.device),
            "string": vars(amp.string),
            "loop": vars(amp.loop),
            "r_gate": amp.r_gate,
            "c_couple": amp.c_couple,
            "r_bias": amp.r_bias,
            "noise": {name: {"freq": getattr(amp, name).freq.tolist(),
                             "density": getattr(amp, name).density.tolist()}
                      for name in NOISE},
            "stage": {"coefficients": stage.coefficients.tolist(), "swing": stage.swing,
                      "freq": stage.freq.tolist(), "gain": _pairs(stage.gain),
                      "y_xx": _pairs(stage.y_xx), "y_xy": _pairs(stage.y_xy),
                      "drive": None if stage.drive is None else stage.drive.tolist()},
            "curve": {"coefficients": curves[gain].coefficients.tolist(),
                      "span": curves[gain].span},
        }
    Path(path).write_text(json.dumps(record, indent=1, default=float))


def load(path):
    """The corner's name, temperature, figures and, by range, (amplifier, stage, curve)."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot read the model record ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a model record ({error})") from None
    try:
        ranges = {}
        for gain, part in record["ranges"].items():
            noise = {name: model.NoiseSpectrum(np.asarray(part["noise"][name]["freq"]),
                                               np.asarray(part["noise"][name]["density"]))
                     for name in NOISE}
            amp = model.Amplifier(
                temperature=record["temperature"],
                device=model.InputDevice(**part["device"]),
                string=model.String(**part["string"]),
                loop=model.Loop(**part["loop"]),
                r_gate=part["r_gate"], c_couple=part["c_couple"], r_bias=part["r_bias"],
                stage1=noise["stage1"], gate_line=noise["gate_line"],
            )
            stage = part["stage"]
            stage = model.OutputStage(np.asarray(stage["coefficients"]), stage["swing"],
                                      np.asarray(stage["freq"]), _complex(stage["gain"]),
                                      _complex(stage["y_xx"]), _complex(stage["y_xy"]),
                                      None if stage.get("drive") is None
                                      else np.asarray(stage["drive"]))
            curve = model.StringCurve(np.asarray(part["curve"]["coefficients"]),
                                      part["curve"]["span"])
            ranges[int(gain)] = (amp, stage, curve)
        return record["corner"], record["temperature"], record["figures"], ranges
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: model record lacks {error}") from None
