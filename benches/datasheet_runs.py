#!/usr/bin/env python3
"""Run the datasheet benches at the corners and write doc/datasheet_runs.csv and .rst."""

import csv
import math
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/datasheet.toml"
OUTPUT_CSV = ROOT / "doc" / "datasheet_runs.csv"
OUTPUT_RST = ROOT / "doc" / "datasheet_runs.rst"
RUNS_FOLDER = ROOT / "build" / "datasheet"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CORNER_WORDS = {
    "tt": "tt, 1.8 V, 27 C",
    "ss_cold": "ss, 1.62 V, -40 C",
    "ss_hot": "ss, 1.62 V, 105 C",
    "ff_cold": "ff, 1.98 V, -40 C",
    "ff_hot": "ff, 1.62 V, 105 C",
}
SAMPLES = 30

# figure, what it is
FIGURES = {
    "ds_dc": [
        ("out46_v", "OUT at the operating point, 46 dB range"),
        ("out60_v", "OUT at the operating point, 60 dB range"),
        ("idd46_ma", "supply current, 46 dB range"),
        ("idd60_ma", "supply current, 60 dB range"),
        ("idd_off_na", "supply current with EN low"),
        ("ibias_v", "IBIAS pin voltage with 10 uA in"),
        ("en_high_na", "current into EN, EN high"),
        ("en_low_na", "current into EN, EN low"),
    ],
    "psrr": [
        ("supply46_db", "VDD to OUT gain at 100 kHz, 46 dB range"),
        ("supply60_db", "VDD to OUT gain at 100 kHz, 60 dB range"),
        ("supply46_10k_db", "VDD to OUT gain at 10 kHz, 46 dB range"),
        ("supply60_10k_db", "VDD to OUT gain at 10 kHz, 60 dB range"),
        ("psrr46_db", "PSRR at 100 kHz, 46 dB range"),
        ("psrr60_db", "PSRR at 100 kHz, 60 dB range"),
    ],
    "ds_wakeup": [
        (f"recovery{gain}_{low}_us", f"EN recovery to 10 mV after {words} low, {gain} dB range")
        for low, words in (("20u", "20 us"), ("200u", "200 us"), ("1m", "1 ms"), ("10m", "10 ms"))
        for gain in (46, 60)
    ],
    "ds_overload": [
        (f"overload{gain}_{shape}_us", f"overload recovery to 10 mV after {words}, {gain} dB range")
        for shape, words in (("pair", "+20 mV then -20 mV"), ("positive", "+20 mV"), ("negative", "-20 mV"))
        for gain in (46, 60)
    ],
    "ds_powerup": [
        ("within10mv46_ms", "power-up, OUT within 10 mV, 46 dB range"),
        ("within10mv60_ms", "power-up, OUT within 10 mV, 60 dB range"),
        ("within100mv46_ms", "power-up, OUT within 100 mV, 46 dB range"),
        ("within100mv60_ms", "power-up, OUT within 100 mV, 60 dB range"),
    ],
}
SPREAD_FIGURES = [
    ("out46_v", "OUT at the operating point, 46 dB range"),
    ("out60_v", "OUT at the operating point, 60 dB range"),
]

# bench, corners, schematic, samples
# The power-up record is 400 ms long and takes about 6 minutes a corner with
# the extracted core, so the corners run on the schematic and tt runs both.
# psrr is a sign-off bench, run here for the figures that no row holds.
SIGNOFF_BENCHES = {"psrr"}
RUNS = [
    ("ds_dc", CORNERS, False, 0),
    ("ds_dc", ["tt"], False, SAMPLES),
    ("psrr", CORNERS, False, 0),
    ("ds_wakeup", CORNERS, False, 0),
    ("ds_overload", CORNERS, False, 0),
    ("ds_powerup", ["tt"], False, 0),
    ("ds_powerup", CORNERS, True, 0),
]

UNITS = {"v": "V", "mv": "mV", "ma": "mA", "na": "nA", "ua": "uA", "us": "us", "ms": "ms", "db": "dB"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")


def unit_of(figure):
    return UNITS[figure.rsplit("_", 1)[1]]


def read_printed(log):
    """Figures printed by a run's deck, and by its post script where the bench has one."""
    values = {}
    post = log.with_name("post.log")
    for path in (log, post) if post.exists() else (log,):
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line.strip())
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    return values


def simulate(bench, corner, schematic, samples):
    """Run one bench at one corner and return the printed figures of each run."""
    label = f"{bench}_{corner}" + "_schematic" * schematic + f"_{samples}" * bool(samples)
    out = RUNS_FOLDER / label
    command = ["signoff", "sim", "-j", "2", "--out", str(out.relative_to(ROOT)), CONFIG, bench, "--corner", corner]
    if schematic:
        command.append("--schematic")
    if samples:
        command += ["--samples", str(samples)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    print(f"datasheet-runs: {' '.join(command)}: {seconds:.0f} s", file=sys.stderr)
    # A sign-off bench exits 1 when one of its rows is missed, which still
    # leaves its figures; a run that failed leaves none, and is caught below.
    missed_row = bench in SIGNOFF_BENCHES and result.returncode == 1
    if result.returncode != 0 and not missed_row:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"datasheet-runs: {bench} at {corner} exited {result.returncode}")
    if missed_row:
        print(f"datasheet-runs: {bench} at {corner} misses a row of signoff/lusir.toml, "
              "its figures are read all the same", file=sys.stderr)

    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    if len(logs) != max(samples, 1):
        raise SystemExit(f"datasheet-runs: {bench} at {corner} left {len(logs)} run logs, not {max(samples, 1)}")
    runs = [read_printed(log) for log in logs]
    wanted = [name for name, _ in (SPREAD_FIGURES if samples else FIGURES[bench])]
    for log, values in zip(logs, runs):
        missing = [name for name in wanted if not math.isfinite(values.get(name, math.nan))]
        if missing:
            raise SystemExit(f"datasheet-runs: {log.relative_to(ROOT)} gave no value for {', '.join(missing)}")
    return runs


def commit_of():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "cells", "layout", "signoff"],
                             cwd=ROOT, capture_output=True, text=True)
    commit = head.stdout.strip() or "unknown"
    return commit + " with uncommitted changes" * bool(changed.stdout.strip())


def shown(value):
    # -0 from ngspice reads as 0
    return f"{value + 0.0:.4g}"


def write_csv(rows):
    with OUTPUT_CSV.open("w", newline="") as file:
        file.write("# Generated by benches/datasheet_runs.py (make datasheet-runs), do not edit\n")
        writer = csv.writer(file)
        writer.writerow(["bench", "figure", "corner", "value", "unit", "source"])
        writer.writerows(rows)


def corner_table(rows, source, corners):
    values = {(bench, figure, corner): value for bench, figure, corner, value, _, where in rows if where == source}
    if not values:
        return ["No figure was run this way.", ""]
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Unit",
    ] + [f"     - {corner}" for corner in corners]
    for bench, figures in FIGURES.items():
        for figure, words in figures:
            if not any((bench, figure, corner) in values for corner in corners):
                continue
            lines += [f"   * - {words} (``{bench}.{figure}``)", f"     - {unit_of(figure)}"]
            lines += [f"     - {shown(values[(bench, figure, corner)])}" if (bench, figure, corner) in values else "     -"
                      for corner in corners]
    return lines + [""]


def write_rst(rows, commit):
    spread = [row for row in rows if row[2] == "tt_mismatch"]
    lines = [
        ".. Generated by benches/datasheet_runs.py (make datasheet-runs), do not edit.",
        "",
        "Datasheet runs",
        "==============",
        "",
        "These figures are not rows of the specification. They were made by ``make",
        "datasheet-runs`` on commit " + commit + ", which runs ``signoff sim",
        "benches/datasheet.toml BENCH --corner CORNER`` once for each bench and corner",
        "and reads the figures that each run printed. The corners are those of the",
        "specification's table, with res and cap high at ss and low at ff:",
        "",
    ]
    lines += [f"- {corner}: {CORNER_WORDS[corner]}" for corner in CORNERS]
    lines += [
        "",
        "In the extracted runs lusir_core comes from its drawn layout with extracted",
        "capacitance and the other blocks from their schematics with estimated wire",
        "loads. The schematic runs use every block's schematic.",
        "",
        "Extracted",
        "---------",
        "",
    ]
    lines += corner_table(rows, "extracted", CORNERS)
    lines += [
        "Schematic",
        "---------",
        "",
        "The power-up record is 400 ms long, about 6 minutes a corner with the",
        "extracted core, so it runs on the schematic at every corner and extracted",
        "at tt only.",
        "",
    ]
    lines += corner_table(rows, "schematic", CORNERS)
    lines += [
        "Mismatch",
        "--------",
        "",
        f"OUT's DC point over {SAMPLES} fixed-seed mismatch samples at tt, {spread[0][5] if spread else 'not run'}",
        f"(``signoff sim ... ds_dc --corner tt --samples {SAMPLES}``).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Least",
        "     - Mean",
        "     - Greatest",
        "     - Sigma",
    ]
    values = {figure: value for _, figure, _, value, _, _ in spread}
    for figure, words in SPREAD_FIGURES:
        lines += [f"   * - {words} ({unit_of(figure)})"]
        lines += [f"     - {shown(values[f'{figure}_{stat}'])}" for stat in ("min", "mean", "max", "sigma")]
    lines += [
        "",
        "Notes",
        "-----",
        "",
        "EN recovery is timed from EN's rising edge at half the supply to OUT's",
        "last exit from 10 mV of its operating point, with CAP charged, and",
        "overload recovery from the end of the last input edge to OUT's last exit",
        "from 10 mV of its level before the overload. Where OUT is still outside",
        "at the record's end (2 ms after EN rises, 1.5 ms after the overload), the",
        "figure is that record length and the recovery takes longer. Power-up is",
        "timed from the end of a 10 us supply ramp from 0 V, with CAP and the",
        "1 uF coupling capacitor starting at 0 V, to OUT's last exit from 10 mV",
        "(or 100 mV) of the operating point at full supply. It follows IN, which",
        "charges through R_B and the coupling capacitor, so it depends on the",
        "coupling capacitor that the board uses.",
        "PSRR is the gain from IN to OUT over the gain from VDD to OUT, with EN",
        "tied to VDD. The psrr bench is a sign-off bench, whose row holds the",
        "60 dB range at 100 kHz.",
    ]
    en_currents = [abs(value) for _, figure, _, value, _, _ in rows if figure.startswith("en_")]
    if en_currents and max(en_currents) < 1e-3:
        lines += [
            "",
            "The EN currents read zero because EN drives only gates and the kit's MOS",
            "models carry no gate current (igcmod and igbmod are 0), so they do not",
            "bound the leakage of silicon.",
        ]
    OUTPUT_RST.write_text("\n".join(lines) + "\n")


def main():
    started = time.monotonic()
    commit = commit_of()
    rows = []
    for bench, corners, schematic, samples in RUNS:
        source = "schematic" if schematic else "extracted"
        for corner in corners:
            runs = simulate(bench, corner, schematic, samples)
            if samples:
                for figure, _ in SPREAD_FIGURES:
                    numbers = [run[figure] for run in runs]
                    stats = {"min": min(numbers), "mean": statistics.mean(numbers),
                             "max": max(numbers), "sigma": statistics.stdev(numbers)}
                    rows += [(bench, f"{figure}_{stat}", f"{corner}_mismatch", f"{value:.6g}", unit_of(figure), source)
                             for stat, value in stats.items()]
            else:
                rows += [(bench, figure, corner, f"{runs[0][figure] + 0.0:.6g}", unit_of(figure), source)
                         for figure, _ in FIGURES[bench]]

    write_csv(rows)
    write_rst([(bench, figure, corner, float(value), unit, source) for bench, figure, corner, value, unit, source in rows],
              commit)
    minutes = (time.monotonic() - started) / 60
    print(f"datasheet-runs: wrote {OUTPUT_CSV.relative_to(ROOT)} and {OUTPUT_RST.relative_to(ROOT)} "
          f"in {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
