import numpy as np
import pytest

from measure import accumulate
from measure.events import MeasureError
from waves import DROP, LOAD, QUIESCENT, figures, run_script, trip_run, write_wave

CYCLES = [(1.1, 0.968), (1.12, 0.99), (1.1, None)]
LAG = [(0.1, 0.0), (0.2, -0.12), (0.3, -0.02), (0.6, -0.08), (0.7, -0.02), (1.0, -0.02), (1.05, 0.0)]
BUMP = [(0.39, 0.0), (0.4, 0.15), (0.41, 0.0)]


def write_run(folder, cycles=CYCLES, tail=0.1):
    wave, _, _ = trip_run(cycles, tail=tail, extra={"pg": LAG, "vout": BUMP})
    write_wave(folder / "accumulate.txt", wave)
    return folder


def test_three_fires_with_gate_left_closed(tmp_path):
    result = figures(accumulate.report(write_run(tmp_path)))
    assert result["acc_fires"] == [3]
    assert result["acc_gate_closed"] == [1]
    assert result["acc_vin_end_v"] == pytest.approx([1.0], abs=1e-9)
    assert result["acc_vout_end_v"] == pytest.approx([1.0 - DROP], abs=1e-9)


def test_charge_per_fire(tmp_path):
    result = figures(accumulate.report(write_run(tmp_path)))
    fired = [0.132, 0.13, 0.1]
    # the last fire runs to the end of the run, so only its leading FIRE edge is lost
    handed = [LOAD * (duration - lost) * 1e9 for duration, lost in zip(fired, [0.5e-6, 0.5e-6, 0.25e-6])]
    assert result["acc_charge_fired_pc"] == pytest.approx([QUIESCENT * duration * 1e12 for duration in fired], rel=1e-5)
    assert result["acc_charge_handed_nc"] == pytest.approx(handed, rel=1e-5)


def test_startup_vout_and_gate_lag(tmp_path):
    result = figures(accumulate.report(write_run(tmp_path)))
    assert result["acc_startup_vout_v"] == pytest.approx([0.15], abs=1e-9)
    # the 0.12 V lag at vin = 0.2 V lies below the 0.3 V floor
    assert result["acc_startup_pg_lag_v"] == pytest.approx([0.08], abs=1e-6)


def test_run_without_fire(tmp_path):
    result = figures(accumulate.report(write_run(tmp_path, cycles=[], tail=0.9)))
    assert result["acc_fires"] == [0]
    assert result["acc_gate_closed"] == [0]
    assert "acc_charge_fired_pc" not in result
    assert result["acc_startup_pg_lag_v"] == pytest.approx([0.08], abs=1e-6)


def test_lag_needs_vin_above_300_mv(tmp_path):
    write_run(tmp_path, cycles=[], tail=0.25)
    with pytest.raises(MeasureError, match="acc_startup_pg_lag_v"):
        list(accumulate.report(tmp_path))


def test_script(tmp_path):
    process = run_script("accumulate", signoff_dir=write_run(tmp_path))
    assert process.returncode == 0, process.stderr
    assert "acc_fires = 3" in process.stdout.splitlines()


def test_script_fails_on_nan(tmp_path):
    wave, _, _ = trip_run(CYCLES)
    wave["iin"][100] = float("nan")
    write_wave(tmp_path / "accumulate.txt", wave)
    process = run_script("accumulate", folder=tmp_path)
    assert process.returncode == 1
    assert "accumulate.txt:102: value is not finite" in process.stderr


# HOLD

def test_hold_current_after_the_last_fire(tmp_path):
    result = figures(accumulate.report(write_run(tmp_path)))
    assert result["acc_hold_pa"] == pytest.approx([QUIESCENT * 1e12], rel=1e-6)


def test_hold_current_reads_only_the_window(tmp_path):
    # 1 nA more for 10 ms inside the window, and 5 nA more just before it
    wave, fires, _ = trip_run(CYCLES, tail=0.1, extra={"pg": LAG, "vout": BUMP})
    start = fires[-1]
    bumps = [(start + 0.04, 0.0), (start + 0.0400001, 5e-9), (start + 0.0499, 5e-9), (start + 0.04991, 0.0),
             (start + 0.06, 0.0), (start + 0.0600001, 1e-9), (start + 0.07, 1e-9), (start + 0.0700001, 0.0)]
    wave["iin"] = wave["iin"] + np.interp(wave["time"], *zip(*bumps))
    write_wave(tmp_path / "accumulate.txt", wave)
    result = figures(accumulate.report(tmp_path))
    assert result["acc_hold_pa"] == pytest.approx([150 + 1000 * 0.01 / 0.05], rel=1e-3)


def test_open_gate_prints_no_hold_current(tmp_path):
    lines = list(accumulate.report(write_run(tmp_path, cycles=[(1.1, 0.968), (1.12, 0.99)])))
    assert "acc_hold_pa" not in figures(lines)
    assert "acc_hold_pa not measured: the gate is open at the end of the run" in lines


def test_short_hold_fails(tmp_path):
    with pytest.raises(MeasureError, match="acc_hold_pa: run ends 0.03 s after the last fire"):
        list(accumulate.report(write_run(tmp_path, tail=0.03)))
