import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # allow running as a script

from measure.events import MeasureError, charges, figure, fire_events, integral, read_waveform, run, startup_window

COLUMNS = ("time", "vin", "vout", "fire", "pg", "iin", "iout")
HOLD_DELAY = 50e-3
HOLD_WINDOW = 10e-3


def report(folder):
    """Lines printed for the accumulate bench run in folder."""
    wave = read_waveform(Path(folder) / "accumulate.txt", COLUMNS)
    events = fire_events(wave)

    yield figure("acc_fires", len(events))
    for drawn, handed in charges(wave, events):
        yield figure("acc_charge_fired_pc", drawn * 1e12)
        yield figure("acc_charge_handed_nc", handed * 1e9)

    vin, pg = wave["vin"], wave["pg"]
    closed = bool(wave["fire"][-1] > 0.5 * vin[-1])
    yield figure("acc_gate_closed", int(closed))
    yield figure("acc_vin_end_v", vin[-1])
    yield figure("acc_vout_end_v", wave["vout"][-1])

    # HOLD
    # From 50 ms after the last fire, well after the one-shot, to the end of the run
    if closed and events:
        start, stop = events[-1]["fire"] + HOLD_DELAY, wave["time"][-1]
        if stop - start < HOLD_WINDOW:
            raise MeasureError(f"acc_hold_pa: run ends {stop - events[-1]['fire']:.3g} s after the last fire")
        hold = integral(wave["time"], wave["iin"] - wave["iout"], start, stop) / (stop - start)
        yield figure("acc_hold_pa", hold * 1e12)
    else:
        yield "acc_hold_pa not measured: the gate is open at the end of the run"

    # START-UP
    window = startup_window(wave, events, "accumulate.txt")
    yield figure("acc_startup_vout_v", wave["vout"][:window].max())
    ramp = vin[:window] > 0.3
    if not ramp.any():
        raise MeasureError("acc_startup_pg_lag_v: vin does not exceed 0.3 V before the first fire")
    yield figure("acc_startup_pg_lag_v", (vin[:window] - pg[:window])[ramp].max())


if __name__ == "__main__":
    run(report)
