import math
import shutil
import subprocess
from pathlib import Path

import pytest

from lusir.measure import BOLTZMANN, noise_generators, read_raw_point
from post_runs import run_post

CASES = Path(__file__).parent / "cases"

RS = 50.0
GAIN = 1000.0
REFERENCE = 4 * BOLTZMANN * 290 * RS

BIAS_R0 = "onoise.m.xdut.xamp.xbias.xr0.msky130_fd_pr__nfet_01v8"
BIAS_FNS = "onoise_r.xdut.xamp.xbias.xfns.rbody"
BIAS_L1 = "onoise.m.xdut.xamp.xbias.xl1.msky130_fd_pr__nfet_01v8"
SINK = "onoise.m.xdut.xamp.xstage1.xmk.msky130_fd_pr__nfet_01v8"


def output_density(share):
    """Output density of a generator whose input-referred power is `share` of 4kT0Rs."""
    return GAIN * math.sqrt(share * REFERENCE)


def generators():
    """Bias shares 0.9, 0.4 and 0.2, each total followed by its parts, and the sink's 5 outside."""
    r0 = output_density(0.9)
    fns = output_density(0.4)
    return [
        (BIAS_R0, r0),
        (BIAS_R0 + ".1overf", r0 * math.sqrt(0.75)),
        (BIAS_R0 + ".id", r0 * math.sqrt(0.25)),
        (BIAS_FNS, fns),
        (BIAS_FNS + "_1overf", 0.0),
        (BIAS_FNS + "_thermal", fns),
        (BIAS_L1, output_density(0.2)),
        (SINK, output_density(5.0)),
        ("onoise_rsource", output_density(1.0)),
    ]


def raw_text(entries, frequency=10e3, source_resistance=RS):
    """One .noise point in the layout of ngspice's ASCII raw file."""
    output = math.sqrt(sum(value**2 for value in noise_generators(dict(entries)).values()))
    variables = [("frequency", frequency), ("inoise_spectrum", output / GAIN)] + list(entries)
    variables += [("onoise_spectrum", output), ("source_resistance", source_resistance)]

    lines = [
        "Title: * hand-made noise point",
        "Date: Fri Dec 25 09:00:00  2026",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(variables)}",
        "No. Points: 1",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(variables)]
    lines.append("Values:")
    for index, (_, value) in enumerate(variables):
        lines.append((" 0" if index == 0 else "") + f"\t{value:.15e}")
    return "\n".join(lines) + "\n"


def run(folder):
    return run_post("benches/noise_post.py", folder, figures_only=False)


def test_shares_of_a_hand_made_point(tmp_path):
    (tmp_path / "noise10k.raw").write_text(raw_text(generators()))
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures == {"bias_share10k": pytest.approx(1.5, rel=1e-5)}
    assert "xr0" in result.stdout.splitlines()[1]


def test_sum_in_both_orders(tmp_path):
    forward = tmp_path / "forward"
    backward = tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    (forward / "noise10k.raw").write_text(raw_text(generators()))
    (backward / "noise10k.raw").write_text(raw_text(generators()[::-1]))

    shares = [run(folder)[1]["bias_share10k"] for folder in (forward, backward)]
    assert shares[0] == pytest.approx(1.5, rel=1e-5)
    assert shares[1] == pytest.approx(shares[0], rel=1e-9)


@pytest.fixture
def bias_noise_raw(tmp_path_factory):
    """The record that ngspice writes from tests/cases/bias_noise.cir."""
    folder = tmp_path_factory.mktemp("bias_noise")
    shutil.copy(CASES / "bias_noise.cir", folder)
    result = subprocess.run(
        ["ngspice", "-b", "bias_noise.cir"], cwd=folder, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stdout + result.stderr
    raw = folder / "bias_noise.raw"
    assert raw.is_file(), result.stdout + result.stderr
    return raw


def test_ngspice_point(tmp_path, bias_noise_raw):
    # A 1 kohm shunt in xbias behind the 50 ohm source, at 27 C: (T/T0) Rs/Rb
    shutil.copy(bias_noise_raw, tmp_path / "noise10k.raw")
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["bias_share10k"] == pytest.approx(300.15 / 290 * 50 / 1000, rel=1e-5)


def test_resistor_named_like_a_part_is_a_generator(bias_noise_raw):
    values = read_raw_point(bias_noise_raw)
    assert set(noise_generators(values)) == {"onoise_r.xbias.rs", "onoise_r.xload.rs", "onoise_rsource"}


def test_missing_record(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "noise10k.raw" in result.stderr


def test_record_cut_off(tmp_path):
    text = raw_text(generators())
    (tmp_path / "noise10k.raw").write_text(text[: text.index("Values:") + 40])
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert figures == {}


@pytest.mark.parametrize("line, text", [
    (3, "Flags: complex"),
    (4, "No. Variables: 14"),
    (9, "\t2\tonoise.m.xdut.xamp.xbias.xr0"),
    (23, "\t8.4e-07x"),
    (23, "\tnan"),
    (21, " 0\t1.1e+04"),
])
def test_garbled_record(tmp_path, line, text):
    lines = raw_text(generators()).splitlines()
    lines[line] = text
    (tmp_path / "noise10k.raw").write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert figures == {}


def test_no_generator_in_the_bias_block(tmp_path):
    (tmp_path / "noise10k.raw").write_text(raw_text(generators()).replace(".xbias.", ".xother."))
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "no generator inside xbias" in result.stderr


def test_no_signoff_dir():
    result, figures = run(None)
    assert result.returncode == 1
    assert figures == {}
    assert "SIGNOFF_DIR" in result.stderr
