"""The crossing table's introduction is the one that benches/crossings.py writes."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402


def test_introduction_names_every_signoff_bench():
    text = " ".join(crossings.introduction())
    for name in ["function", "noise", "startup", "overload", "recovery", "psrr", "model"]:
        assert f" {name}" in text


def test_table_starts_with_the_introduction():
    lines = (ROOT / "doc" / "crossings.rst").read_text().splitlines()
    introduction = crossings.introduction()
    assert lines[: len(introduction)] == introduction
