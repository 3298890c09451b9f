"""The committed bias drawing is what its script types."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_script_types_the_committed_drawing(tmp_path):
    shutil.copy(ROOT / "cells" / "draw_bias.py", tmp_path / "draw_bias.py")
    subprocess.run([sys.executable, str(tmp_path / "draw_bias.py")], check=True, timeout=60)
    typed = (tmp_path / "lusir_bias.sch").read_text()
    assert typed == (ROOT / "cells" / "lusir_bias.sch").read_text()
