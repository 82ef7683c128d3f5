"""Known-answer runs of the cycle bench's stop logic, on a stand-in that fires at set times."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

STAND_IN = """
.subckt gate VIN VSS
rpg VIN PG 1meg
cpg PG VSS 1p
.ends

.subckt comparator VIN VSS
rs VIN S 1meg
cs S VSS 1p
.ends

.subckt leiharvestgate VIN VSS RSEL VOUT FIRE
vfire FIRE VSS pwl({pwl})
xgate VIN VSS gate
xcomparator VIN VSS comparator
rout VOUT VSS 1g
.ends
"""


def deck_with_stand_in(fire_pwl):
    deck = (ROOT / "bench" / "cycle.sp").read_text()
    include = ".include ../spice/leiharvestgate.spice"
    assert include in deck
    return deck.replace(include, STAND_IN.format(pwl=fire_pwl))


def run(tmp_path, fire_pwl):
    (tmp_path / "deck.sp").write_text(deck_with_stand_in(fire_pwl))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def end_time(path):
    last = path.read_text().strip().splitlines()[-1]
    return float(last.split()[0])


def pulses(edges):
    points = ["0 0"]
    level = 0.0
    for time in edges:
        points.append(f"{time} {level}")
        level = 1.2 - level
        points.append(f"{time + 1e-6} {level}")
    return " ".join(points)


def test_stops_50_ms_after_second_release(tmp_path):
    output = run(tmp_path, pulses([1.0, 1.1, 1.5, 1.6, 2.0, 2.1]))
    assert output.count("stopped 50 ms after the second release") == 2
    assert end_time(tmp_path / "cycle_l.txt") == pytest.approx(1.65, abs=3e-3)
    assert end_time(tmp_path / "cycle_h.txt") == pytest.approx(1.65, abs=3e-3)


def test_stops_at_caps_without_second_release(tmp_path):
    output = run(tmp_path, pulses([1.0, 1.1, 1.5]))
    assert "cycle_l.txt: stopped at the cap of 7 s, after 3 of the 4" in output
    assert "cycle_h.txt: stopped at the cap of 9 s, after 3 of the 4" in output
    assert end_time(tmp_path / "cycle_l.txt") == pytest.approx(7, abs=1e-6)
    assert end_time(tmp_path / "cycle_h.txt") == pytest.approx(9, abs=1e-6)


def test_no_fire_runs_to_the_caps(tmp_path):
    output = run(tmp_path, "0 0 10 0")
    assert "after 0 of the 4" in output
    assert end_time(tmp_path / "cycle_h.txt") == pytest.approx(9, abs=1e-6)
