import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def largest_path(tmp_path):
    """Draw the core and return the largest tank path resistance that the script prints."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "satlo_core.py"),
                             "--out", str(tmp_path / "satlo_core.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^tank path largest ([0-9.]+) Ohm$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return float(found[0])


def allowance():
    """Return the series resistors between coil and core in the top level."""
    values = {}
    with open(os.path.join(ROOT, "cells", "satlo.spice")) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() in ("rwcp", "rwcn"):
                values[fields[0].lower()] = float(fields[3])
    assert sorted(values) == ["rwcn", "rwcp"]
    return values


def test_allowance_covers_drawn_tank_paths(tmp_path):
    print("drawing the core and reading its tank path resistance")
    drawn = largest_path(tmp_path)
    assert 0.01 < drawn < 10
    for name, value in allowance().items():
        print("%s %.3f Ohm against %.3f Ohm drawn" % (name, value, drawn))
        assert value >= drawn
