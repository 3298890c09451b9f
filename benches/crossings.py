#!/usr/bin/env python3
"""Run the benches of BENCHES once at each crossing corner and write doc/crossings.rst."""

import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUTPUT = ROOT / "doc" / "crossings.rst"

CROSSINGS = [
    ("ss_cold_rc_low", "ss, 1.62 V, -40 C, res and cap low"),
    ("ff_hot_rc_high", "ff, 1.62 V, 105 C, res and cap high"),
    ("ss_hot_high_supply_rc_low", "ss, 1.98 V, 105 C, res and cap low"),
    ("tt_hot_low_supply", "tt, 1.62 V, 105 C, res and cap typical"),
    ("ff_hot_high_supply", "ff, 1.98 V, 105 C, res and cap low"),
]
BENCHES = ["function", "ac", "noise", "thd", "loop", "fvf", "shunt", "startup"]

# Rows that the specification sets at typical only
TYPICAL_ONLY = {"function_typ", "nf_stretch", "power"}

ROW = re.compile(r"^row (\w+), (.+?)(?:: (.+))?$")


def run_bench(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    rows = []
    for line in output.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        name, verdict, detail = match.groups()
        if name in TYPICAL_ONLY:
            continue
        rows.append((name, verdict, detail or ""))
    # A missed row makes the command exit 1, so only a run that judged no row
    # at all counts as a failure to run.
    if not rows:
        tail = " ".join(output.strip().splitlines()[-2:])
        rows.append(("(run)", "failed to run", tail))
    return rows


def figure_of(detail):
    # "46.40178 dB (at least 45.5, at most 46.5) at tt_hot_low_supply"
    return detail.rsplit(" at ", 1)[0].strip() if detail else ""


def listed(names):
    return ", ".join(names[:-1]) + " and " + names[-1]


def introduction():
    """The heading and the paragraph that says which benches were run and which were not."""
    signoff_config = ROOT / tomllib.loads((ROOT / CONFIG).read_text())["include"]
    signoff_benches = [bench["name"] for bench in tomllib.loads(signoff_config.read_text())["bench"]]
    not_run = [name for name in signoff_benches if name not in BENCHES]
    text = (
        f"The {listed(BENCHES)} benches were each run once at each crossing of the "
        "specification's ranges that the sign-off corners leave out, by ``make crossings`` "
        "(``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0``) on the "
        "schematic netlists of the commit that carries this file. The "
        f"{listed(not_run)} benches of the sign-off were not run at the crossings. The "
        "verdict is the sign-off command's own, against the specification's limits. "
        "Mismatch is not run here, and rows set at typical only are left out."
    )
    return ["Crossings", "=========", ""] + textwrap.wrap(text, 76, break_on_hyphens=False) + [""]


def main():
    lines = introduction()
    misses = 0
    for corner, words in CROSSINGS:
        lines += [corner, "-" * len(corner), "", words + ".", ""]
        lines += [
            ".. list-table::",
            "   :header-rows: 1",
            "   :widths: 14 22 40 24",
            "",
            "   * - Bench",
            "     - Row",
            "     - Figure and limit",
            "     - Verdict",
        ]
        for bench in BENCHES:
            for name, verdict, detail in run_bench(bench, corner):
                if not verdict.startswith("met"):
                    misses += 1
                lines += [
                    f"   * - {bench}",
                    f"     - {name}",
                    f"     - {figure_of(detail)}",
                    f"     - {verdict}",
                ]
            print(f"crossings: {corner} {bench} done", file=sys.stderr)
        lines.append("")

    OUTPUT.write_text("\n".join(lines))
    print(f"crossings: wrote {OUTPUT.relative_to(ROOT)}, {misses} rows not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
