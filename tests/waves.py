import os
import subprocess
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "vin", "vout", "fire", "pg", "iin", "iout")
CYCLE_COLUMNS = COLUMNS + ("s",)
STEP = 1e-3            # coarse sample step (s)
FIRE_EDGE = 1e-6       # FIRE moves from 0 to 50% of vin, and 50% to 100%, in this time
CLOSE_DELAY = 0.5e-6   # pg starts to fall this long after a fire
OPEN_DELAY = 1e-6      # pg starts to rise this long after a release
DROP = 0.01            # vin - vout while the gate is closed (V)
LOAD = 2e-6            # iout while fired (A)
QUIESCENT = 150e-12    # iin - iout (A)
OVERSHOOT = 0.01       # s - vin at a release, as a share of the fire level


def pwl(time, points):
    times, values = zip(*sorted(points))
    return np.interp(time, times, values)


def trip_run(cycles, slope=1.0, tail=0.1, closing=2.5e-6, opening=5e-6, extra=None):
    """Columns of a run in which vin ramps at slope (V/s) between the given levels.

    cycles lists (fire level, release level) pairs, and the last release may be None.
    After the last event vin goes on for tail seconds, down if the run ends fired.
    closing and opening give the full pg swing time per edge, as one number or a
    list, and a closing time of None makes pg dip to 50% and come back instead.
    extra maps a column to PWL points added on top of it. Returns the columns and
    the fire and release times.
    """
    count = len(cycles)
    closing = closing if isinstance(closing, list) else [closing] * count
    opening = opening if isinstance(opening, list) else [opening] * count

    # VIN AND EVENT TIMES
    now, level = 0.0, 0.0
    vin_points = [(now, level)]
    fires, releases = [], []
    for fire_level, release_level in cycles:
        now = round(now + abs(fire_level - level) / slope, 9)
        level = fire_level
        vin_points.append((now, level))
        fires.append(now)
        if release_level is None:
            break
        now = round(now + abs(fire_level - release_level) / slope, 9)
        level = release_level
        vin_points.append((now, level))
        releases.append(now)
    end = round(now + tail, 9)
    falling = len(releases) < len(fires)
    vin_points.append((end, level + (-tail if falling else tail) * slope))

    # FIRE AND GATE SHAPES
    fire_points = [(0.0, 0.0)]
    gate_points = [(0.0, 1.0)]
    for index, fire in enumerate(fires):
        fire_points += [(fire - FIRE_EDGE, 0.0), (fire, 0.5), (fire + FIRE_EDGE, 1.0)]
        begin = fire + CLOSE_DELAY
        if closing[index] is None:
            gate_points += [(begin, 1.0), (begin + 1e-6, 0.5), (begin + 2e-6, 1.0)]
        else:
            gate_points += [(begin, 1.0), (begin + closing[index], 0.0)]
        if index < len(releases):
            release = releases[index]
            fire_points += [(release - FIRE_EDGE, 1.0), (release, 0.5), (release + FIRE_EDGE, 0.0)]
            if closing[index] is not None:
                begin = release + OPEN_DELAY
                gate_points += [(begin, 0.0), (begin + opening[index], 1.0)]

    # SAMPLED LEVEL
    # s follows vin until a fire and holds just above the release level while fired.
    held = []
    for index, fire in enumerate(fires):
        fire_level = cycles[index][0]
        if index < len(releases):
            held.append((fire, releases[index], cycles[index][1] + OVERSHOOT * fire_level))
        else:
            held.append((fire, end, 0.88 * fire_level))

    # SAMPLES
    extra = extra or {}
    breakpoints = [point[0] for points in [vin_points, fire_points, gate_points, *extra.values()] for point in points]
    time = np.unique(np.round(np.concatenate((np.arange(0.0, end, STEP), breakpoints, [end])), 9))
    time = time[(time >= 0) & (time <= end)]
    vin = pwl(time, vin_points)
    fired = pwl(time, fire_points)
    gate = pwl(time, gate_points)
    iout = LOAD * fired
    wave = {
        "time": time,
        "vin": vin,
        "vout": (1 - gate) * np.maximum(vin - DROP, 0),
        "fire": fired * vin,
        "pg": gate * vin,
        "iin": iout + QUIESCENT,
        "iout": iout,
    }
    wave["s"] = vin.copy()
    for start, stop, level in held:
        wave["s"][(time > start) & (time <= stop)] = level
    for name, points in extra.items():
        wave[name] = wave[name] + pwl(time, points)
    return wave, fires, releases


def write_wave(path, wave, columns=COLUMNS):
    """Write columns in the wrdata layout (set wr_singlescale, set wr_vecnames)."""
    table = np.column_stack([wave[name] for name in columns])
    header = " ".join(f"{name:<20s}" for name in columns)
    np.savetxt(path, table, fmt="% .12e", delimiter="  ", header=header, comments=" ")
    return Path(path)


def figures(lines):
    """Judged figures of the printed lines, as name: list of values."""
    result = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            result.setdefault(name, []).append(float(value))
    return result


def run_script(script, folder=None, signoff_dir=None):
    """Run measure/<script>.py from the project root as the sign-off does."""
    root = Path(__file__).resolve().parent.parent
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, f"measure/{script}.py"] + ([str(folder)] if folder is not None else [])
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=60)
