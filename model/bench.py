import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import fit, levels

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
TEMPS = (0, 27, 70)
TRIP_LEVELS = (0.9, 1.2, 1.5, 1.8)
BLOCK_SAMPLES = 12  # seeded mismatch runs of the string and latch
MODEL_DRAWS = 20000
MODEL_SEED = 1
NOISE_BAND_LOW = 0.1  # Hz; slower wander counts as drift between fires
HARVEST = 1e-9
STORAGE = 2.2e-6
SECOND_STAGE = 0.7e-6


# RUNS
def simulate(deck, folder, header, netlist, tag, replace=None):
    """Run a deck with the corner's models and cells in folder; its log text."""
    text = deck.read_text()
    for key, value in (replace or {}).items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.split(".control")[-1].replace("$&", ""):
        raise fit.ModelInputError(f"{deck.name}: a placeholder is left unfilled")
    title, body = text.split("\n", 1)
    top = f".include {ROOT}/spice/leiharvestgate.spice\n" if "leiharvestgate" in body.split(".control")[0] else ""
    path = folder / f"{tag}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{top}{body}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(log)
    fit.check_log(log, f"{tag} run")
    if done.returncode:
        raise fit.ModelInputError(f"{tag} run: ngspice exit code {done.returncode}")
    return log


def mismatch_header(header, folder, seed):
    """The corner's header with the kit's mismatch switch on and its own seed, as a sample run has."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text or ".option seed=1" not in text:
        raise fit.ModelInputError("the corner's header has no mismatch switch or seed to set")
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1").replace(".option seed=1", f".option seed={seed}"))
    return path


def block_parameters(folder, header, netlist, temps, tag):
    """Trip current, string devices and mirror gain from the string and latch runs."""
    temp_list = " ".join(map(str, temps))
    trip_log = simulate(DECKS / "trip.sp", folder, header, netlist, f"trip{tag}",
                        {"TEMPS": temp_list, "LEVELS": " ".join(map(str, TRIP_LEVELS))})
    trips = fit.trip_fit(fit.records(trip_log, "trip", 5), fit.records(trip_log, "steady", 3))
    node = float(np.mean([np.mean(trips[t]["node"]) for t in trips]))
    string_log = simulate(DECKS / "string.sp", folder, header, netlist, f"string{tag}",
                          {"TEMPS": temp_list, "VISNS": f"{node:.4f}"})
    strings = fit.string_fit(fit.records(string_log, "string", 9))
    return trips, strings


def netlist_kinds(netlist):
    """{cell: 'extracted' or 'schematic'}, from the comment line above each .subckt of the sign-off's netlist."""
    kinds, above = {}, ""
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(".subckt "):
            kinds[line.split()[1]] = "extracted" if "extracted" in above else "schematic"
        if line.strip():
            above = line
    return kinds


# MODEL
def fire_at(trips, strings, name, temp):
    """V_fire of one range at temp, from the fitted blocks."""
    devices = fit.devices_at(strings[name], temp)
    trip = fit.trip_at(trips, temp)
    guess = fit.gain_over_temperature(strings[name], temp, trip(1.0) / 4)
    level = levels.fire_level(trip, guess, devices)
    gain = fit.gain_over_temperature(strings[name], temp, trip(level) / guess)
    return levels.fire_level(trip, gain, devices), devices, gain


def noise_figures(folder, name, trip, devices):
    """Threshold noise of a range: the sense-current noise up to the decision node's bandwidth,
    referred to VIN through the string's slope, sigma_V = sigma_I sum(S) / I_T."""
    index = {"L": 0, "H": 1}[name]
    gain = np.loadtxt(folder / f"gain_{index}")
    noise = np.loadtxt(folder / f"noise_{index}")
    high = levels.bandwidth(gain[:, 0], gain[:, 1])
    sigma = levels.threshold_noise(noise[:, 0], noise[:, 1], NOISE_BAND_LOW, high)
    volts = sigma * sum(s for _, s in devices) / trip
    return {"rms_mv": 1e3 * volts, "current_rms_fa": 1e15 * sigma, "band_hz": [NOISE_BAND_LOW, high]}


def ramp_current(folder, name):
    """VIN and current from the forced ramp at the corner's temperature, thinned to 200 points."""
    path = folder / f"ramp_{ {'L': 0, 'H': 1}[name]}"
    data = np.loadtxt(path)
    step = max(1, len(data) // 200)
    return {"vin_v": data[::step, 1].tolist(), "current_pa": (1e12 * data[::step, 3]).tolist()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    if temp not in TEMPS:
        raise fit.ModelInputError(f"the corner's {temp:g} C is not one of the model's run temperatures {TEMPS}")
    report = {"corner": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"], "temp_c": temp,
              "netlists": netlist_kinds(netlist),
              "runs": {"string": "model/decks/string.sp", "latch": "model/decks/trip.sp", "comparator": "bench/blocks/comparator.sp",
                       "transistor fire": "model/decks/ramp.sp", "noise": "model/decks/noise.sp",
                       "mismatch": f"string and latch runs with the kit's mismatch, seeds 1 to {BLOCK_SAMPLES}"}}

    # BLOCKS AT THE CORNER
    trips, strings = block_parameters(folder, header, netlist, TEMPS, "")
    comparator = fit.figures(simulate(ROOT / "bench/blocks/comparator.sp", folder, header, netlist, "comparator"),
                             ["sampler_ratio", "cmp_release_delay_us", "cmp_release_slope_mv_us", "cmp_iq_pa"])
    report["blocks"] = {"trip": trips, "string": strings, "comparator": comparator}

    # FIRE AND RELEASE
    fires = {name: fire_at(trips, strings, name, temp) for name in ("L", "H")}
    ramp_log = simulate(DECKS / "ramp.sp", folder, header, netlist, "ramp", {"TEMPS": " ".join(map(str, TEMPS)),
                                                                              "CORNER_TEMP": f"{temp:g}"})
    ramps = {}
    for line in ramp_log.splitlines():
        words = line.split()
        if words[:1] == ["ramp"]:
            if len(words) != 4 or words[3] == "none":
                raise fit.ModelInputError(f"the forced ramp found no fire: {line.strip()!r}")
            ramps[(fit.RANGES[int(words[1])], float(words[2]))] = float(words[3])
    report["fire"], report["release"], report["idle"] = {}, {}, {}
    slope = comparator["cmp_release_slope_mv_us"] * 1e3
    for name, (level, devices, gain) in fires.items():
        if (name, temp) not in ramps:
            raise fit.ModelInputError(f"the forced ramp gave no range {name} level at {temp:g} C")
        measured = ramps[(name, temp)]
        report["fire"][name] = {"model_v": level, "transistor_v": measured, "err_pct": 100 * (level - measured) / measured,
                                "devices": devices, "gain": gain}
        release = levels.release_level(level, comparator["sampler_ratio"], slope, 1e-6 * comparator["cmp_release_delay_us"])
        report["release"][name] = {"model_v": release, "pct_below_fire": levels.release_below_fire_pct(level, release)}
        latch = fit.latch_current(trips[temp], 0.9 * level)
        leak = fit.leak_at(strings[name][temp], 0.9 * level)
        report["idle"][name] = {"vin_v": 0.9 * level, "model_pa": 1e12 * levels.idle_current(
            0.9 * level, devices, gain, leak, latch, 1e-12 * comparator["cmp_iq_pa"])}

    # TEMPERATURE
    grid = list(range(0, 71, 5))
    report["temperature"] = {"temp_c": grid}
    for name in ("L", "H"):
        report["temperature"][name] = {
            "model_v": [fire_at(trips, strings, name, t)[0] for t in grid],
            "transistor_temp_c": list(TEMPS),
            "transistor_v": [ramps.get((name, float(t))) for t in TEMPS],
            "model_points_v": [fire_at(trips, strings, name, t)[0] for t in TEMPS],
        }

    # NOISE
    simulate(DECKS / "noise.sp", folder, header, netlist, "noise",
             {"VNOISE_L": f"{0.97 * fires['L'][0]:.4f}", "VNOISE_H": f"{0.97 * fires['H'][0]:.4f}"})
    report["noise"] = {"label": "estimate from .noise at the latch's OUT1, referred to the sense current and through the string to VIN"}
    for name, (level, devices, _) in fires.items():
        report["noise"][name] = noise_figures(folder, name, fit.trip_at(trips, temp)(level), devices)

    # MISMATCH
    samples = {name: [] for name in ("L", "H")}
    for seed in range(1, BLOCK_SAMPLES + 1):
        trips_k, strings_k = block_parameters(folder, mismatch_header(header, folder, seed), netlist, (int(temp),), f"_seed{seed}")
        for name in ("L", "H"):
            devices = strings_k[name][temp]["devices"]
            level, _, gain = fire_at(trips_k, strings_k, name, temp)
            samples[name].append([v for v, _ in devices] + [np.log(gain), np.log(fit.trip_at(trips_k, temp)(level)), level])
    report["mismatch"] = {"block_samples": BLOCK_SAMPLES, "model_draws": MODEL_DRAWS, "seed": MODEL_SEED}
    for name in ("L", "H"):
        table = np.array(samples[name])
        spread = table[:, :-1].std(axis=0, ddof=1)
        level, devices, gain = fires[name]
        drawn = levels.fire_spread(devices, gain, fit.trip_at(trips, temp), spread, MODEL_DRAWS, MODEL_SEED)
        releases = drawn * comparator["sampler_ratio"] - slope * 1e-6 * comparator["cmp_release_delay_us"]
        report["mismatch"][name] = {"spread": spread.tolist(), "block_fire_v": table[:, -1].tolist(),
                                    "fire_mean_v": drawn.mean(), "fire_sigma_v": drawn.std(),
                                    "fire_low_v": float(np.percentile(drawn, 0.135)), "fire_high_v": float(np.percentile(drawn, 99.865)),
                                    "release_mean_v": releases.mean(), "release_sigma_v": releases.std()}

    # BURST
    report["burst"] = {"harvest_na": 1e9 * HARVEST, "storage_uf": 1e6 * STORAGE, "second_stage_uf": 1e6 * SECOND_STAGE}
    for name in ("L", "H"):
        level, devices, gain = fires[name]
        release = report["release"][name]["model_v"]
        latch, string = trips[temp], strings[name][temp]
        idle = np.vectorize(lambda vin: levels.idle_current(vin, devices, gain, np.interp(vin, string["vin"], string["leak"]),
                                                            fit.latch_current(latch, vin), 1e-12 * comparator["cmp_iq_pa"]))
        count, vout = levels.fires_to_fill(STORAGE, SECOND_STAGE, level, release, release)
        report["burst"][name] = {"first_fire_s": levels.charge_time(STORAGE, HARVEST, 0.0, level, idle),
                                 "interval_s": levels.charge_time(STORAGE, HARVEST, release, level, idle),
                                 "fires_to_fill": count, "vout_v": vout, "radio_level_v": release}
    report["ramp_current"] = {name: ramp_current(folder, name) for name in ("L", "H")}

    (folder / "model.json").write_text(json.dumps(report, indent=1, default=float))
    for name in ("L", "H"):
        low = name.lower()
        print(f"fire_err_{low}_pct = {abs(report['fire'][name]['err_pct']):.4g}")
        print(f"model_fire_{low}_v = {report['fire'][name]['model_v']:.5g}")
        print(f"ramp_fire_{low}_v = {report['fire'][name]['transistor_v']:.5g}")
        print(f"model_release_{low}_pct = {report['release'][name]['pct_below_fire']:.4g}")
        print(f"model_iq_{low}_pa = {report['idle'][name]['model_pa']:.4g}")
        print(f"model_noise_{low}_mv = {report['noise'][name]['rms_mv']:.4g}")
        print(f"model_fire_sigma_{low}_mv = {1e3 * report['mismatch'][name]['fire_sigma_v']:.4g}")
        print(f"burst_interval_{low}_s = {report['burst'][name]['interval_s']:.4g}")
        print(f"fires_to_fill_{low} = {report['burst'][name]['fires_to_fill']}")


if __name__ == "__main__":
    try:
        main()
    except fit.ModelInputError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
