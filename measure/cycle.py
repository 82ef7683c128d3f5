import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # allow running as a script

from measure.events import (charges, count_chatter, event_lines, figure, fire_events, hysteresis_pct,
                            overshoot_pct, pg_edges, read_waveform, repeat_pct, run, startup_window)

COLUMNS = ("time", "vin", "vout", "fire", "pg", "iin", "iout", "s")
RANGES = ("l", "h")


def report(folder):
    """Lines printed for the cycle bench run in folder."""
    waves = {name: read_waveform(Path(folder) / f"cycle_{name}.txt", COLUMNS) for name in RANGES}
    events = {name: fire_events(waves[name]) for name in RANGES}

    # LEVELS AND HYSTERESIS
    for name in RANGES:
        yield from event_lines(name.upper(), events[name])
        complete = [event for event in events[name] if event["release"] is not None]
        for event in events[name]:
            yield figure(f"fire_{name}_v", event["fire_v"])
        for event in complete:
            yield figure(f"hyst_{name}_pct", hysteresis_pct(event))
        yield figure(f"cycles_{name}", len(complete))
        if len(events[name]) > 1:
            yield figure(f"fire_repeat_{name}_pct", repeat_pct(events[name]))
        for event in complete:
            yield figure(f"overshoot_{name}_pct", overshoot_pct(waves[name], event))

    yield figure("chatter", sum(count_chatter(waves[name], events[name]) for name in RANGES))

    # START-UP
    windows = {name: startup_window(waves[name], events[name], f"cycle_{name}.txt") for name in RANGES}
    for name in RANGES:
        yield figure("startup_vout_v", waves[name]["vout"][:windows[name]].max())
    for name in RANGES:
        yield figure("startup_fire_v", waves[name]["fire"][:windows[name]].max())

    # GATE EDGES
    incomplete = 0
    for name in RANGES:
        durations, missed = pg_edges(waves[name], events[name])
        incomplete += missed
        for duration in durations:
            yield figure("edge_us", duration * 1e6)
    yield figure("edge_incomplete", incomplete)

    # CHARGE
    for name in RANGES:
        for drawn, handed in charges(waves[name], events[name]):
            yield figure("charge_fired_pc", drawn * 1e12)
            yield figure("charge_handed_nc", handed * 1e9)

    # SEPARATION
    # A range with no fire leaves sep_v unprinted, so its row fails by the missing figure.
    silent = [name for name in RANGES if not events[name]]
    if silent:
        yield f"sep_v not measured: no fire in {', '.join(f'cycle_{name}.txt' for name in silent)}"
        return
    lowest_h = min(event["fire_v"] for event in events["h"])
    highest_l = max(event["fire_v"] for event in events["l"])
    yield figure("sep_v", lowest_h - highest_l)


if __name__ == "__main__":
    run(report)
