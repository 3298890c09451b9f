"""Runs a bench's post script on a folder of records, as the sign-off does."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder, *arguments, figures_only=True):
    """Return the script's result and its printed figures.

    With figures_only, every line on stdout must read NAME = VALUE; otherwise
    other lines are passed over.
    """
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    if folder is None:
        env.pop("SIGNOFF_DIR", None)
    else:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, script, *arguments],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if figures_only or " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures
