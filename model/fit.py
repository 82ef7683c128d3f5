import math
import re

import numpy as np

from model import levels

# Devices of each range, top first, as (upper node, lower node) of the string run's record
DEVICES = {
    "L": (("n2", "n1"), ("n1", "tail"), ("tail", None)),
    "H": (("vin", "n2"), ("n2", "n1"), ("n1", "tail"), ("tail", None)),
}
RANGES = {0: "L", 1: "H"}
_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command", re.I | re.M)


class ModelInputError(Exception):
    pass


def check_log(text, what):
    """Every error line of an ngspice log, raised."""
    found = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if found:
        raise ModelInputError(f"{what}: ngspice reports {found[0]!r}")


def records(text, tag, fields):
    """The lines 'tag v1 v2 ...' of a run log, each with exactly fields numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise ModelInputError(f"{tag} record with {len(words) - 1} fields, not {fields}: {line.strip()!r}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelInputError(f"{tag} record is not numeric: {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise ModelInputError(f"{tag} record is not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ModelInputError(f"no {tag} records in the run log")
    return rows


def figures(text, names):
    """{name: value} of the 'name = number' lines of a bench log, every name required."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise ModelInputError(f"the bench printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ModelInputError(f"{name} = {found[name]!r} is not a number") from None
    return values


# STRING
def device_fit(currents, vgs):
    """(V_ref, S) of Vgs = V_ref + S ln(I / I_ref), by least squares."""
    currents, vgs = np.asarray(currents), np.asarray(vgs)
    if len(currents) < 3:
        raise ModelInputError(f"a device fit needs three points or more, not {len(currents)}")
    slope, v_ref = np.polyfit(np.log(currents / levels.REFERENCE_CURRENT), vgs, 1)
    if slope <= 0:
        raise ModelInputError(f"a string device's Vgs falls as its current rises (S = {slope:g} V)")
    return float(v_ref), float(slope)


def string_fit(rows):
    """Per range and temperature: the (V_ref, S) of each device, the mirror gain a at each current
    and the current that VIN loses beside the string (the RSEL switches' well)."""
    table = {}
    for range_index, temp, current, vin, n2, n1, tail, copy, supply in rows:
        nodes = {"vin": vin, "n2": n2, "n1": n1, "tail": tail, None: 0.0}
        entry = table.setdefault(RANGES[int(range_index)], {}).setdefault(
            temp, {"current": [], "vgs": [], "gain": [], "vin": [], "leak": []})
        entry["current"].append(current)
        entry["vin"].append(vin)
        entry["leak"].append(supply - current)
        entry["vgs"].append([nodes[upper] - nodes[lower] for upper, lower in DEVICES[RANGES[int(range_index)]]])
        entry["gain"].append(-copy / current)
    fitted = {}
    for name, temps in table.items():
        for temp, entry in temps.items():
            vgs = np.array(entry["vgs"])
            fitted.setdefault(name, {})[temp] = {
                "devices": [device_fit(entry["current"], vgs[:, k]) for k in range(vgs.shape[1])],
                "current": entry["current"],
                "gain": entry["gain"],
                "vin": entry["vin"],
                "leak": entry["leak"],
            }
    for name in DEVICES:
        if name not in fitted:
            raise ModelInputError(f"the string run has no range {name}")
    return fitted


def leak_at(entry, vin):
    """Current from VIN beside the string, interpolated in VIN between the run's points."""
    return float(np.interp(vin, entry["vin"], entry["leak"]))


def gain_at(entry, current):
    """Mirror gain a at a string current, interpolated in ln I between the run's points."""
    return float(np.interp(np.log(current), np.log(entry["current"]), entry["gain"]))


# LATCH
def trip_fit(rows, idle_rows):
    """Per temperature: I_T at each VIN of the trip run, the ISNS voltage there and the latch's
    own settled current at each VIN of the idle steps."""
    table, own = {}, {}
    for temp, vin, trip, node, _ in rows:
        table.setdefault(temp, []).append((vin, trip, node))
    for temp, vin, current in idle_rows:
        own.setdefault(temp, []).append((vin, current))
    fitted = {}
    for temp, points in table.items():
        vin, trip, node = map(np.array, zip(*sorted(points)))
        if len(vin) < 2:
            raise ModelInputError(f"the trip run at {temp:g} C has {len(vin)} VIN point, not two or more")
        if np.any(trip <= 0) or np.any(np.diff(vin) <= 0):
            raise ModelInputError(f"the trip run at {temp:g} C found no trip at one of its levels")
        if temp not in own:
            raise ModelInputError(f"the trip run has no idle steps at {temp:g} C")
        steps = sorted(own[temp])
        fitted[temp] = {"vin": vin.tolist(), "trip": trip.tolist(), "node": node.tolist(),
                        "idle_vin": [v for v, _ in steps], "idle": [i for _, i in steps]}
    return fitted


def interpolate(x, points, values):
    """Piecewise linear through the points, carried on along the end segments."""
    points, values = np.asarray(points), np.asarray(values)
    if x <= points[0]:
        return float(values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0]))
    if x >= points[-1]:
        return float(values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2]))
    return float(np.interp(x, points, values))


def trip_current(entry):
    """I_T(V_IN), its ln interpolated in VIN between the trip run's levels."""
    return lambda vin: math.exp(interpolate(vin, entry["vin"], np.log(entry["trip"])))


def latch_current(entry, vin):
    """The latch's own settled current from VIN with no sense current, interpolated in VIN."""
    return max(0.0, interpolate(vin, entry["idle_vin"], entry["idle"]))


# TEMPERATURE
def over_temperature(by_temp, temp):
    """A parameter at temp, from its values at the run's temperatures: quadratic through three, else linear."""
    temps = np.array(sorted(by_temp))
    values = np.array([by_temp[t] for t in temps])
    order = min(2, len(temps) - 1)
    return float(np.polyval(np.polyfit(temps, values, order), temp))


def devices_at(fitted_range, temp):
    """Each device's (V_ref, S) at temp. S is interpolated as n = S / U_T."""
    temps = sorted(fitted_range)
    count = len(fitted_range[temps[0]]["devices"])
    devices = []
    for k in range(count):
        v_ref = over_temperature({t: fitted_range[t]["devices"][k][0] for t in temps}, temp)
        factor = over_temperature({t: fitted_range[t]["devices"][k][1] / levels.thermal_voltage(t) for t in temps}, temp)
        devices.append((v_ref, factor * levels.thermal_voltage(temp)))
    return devices


def trip_at(trips, temp):
    """I_T(V_IN) at temp, its ln interpolated over the run's temperatures."""
    if temp in trips:
        return trip_current(trips[temp])
    currents = {t: trip_current(entry) for t, entry in trips.items()}
    return lambda vin: math.exp(over_temperature({t: math.log(current(vin)) for t, current in currents.items()}, temp))


def gain_over_temperature(fitted_range, temp, current):
    temps = sorted(fitted_range)
    return over_temperature({t: gain_at(fitted_range[t], current) for t in temps}, temp)
