import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/leiharvestgate.toml"
LIMITS = "signoff/leiharvestgate.limits.toml"
RUN = ROOT / "build" / "signoff" / "leiharvestgate"
DRAWN = ("stack", "mirror", "sncd", "comparator")
OUTPUT = ROOT / "doc" / "datasheet.md"
PLOTS = ("datasheet_fire_temperature.png", "datasheet_release.png", "datasheet_idle.png")
LINKED = ("cycle_tt.png", "layout_stack.png", "layout_mirror.png", "layout_sncd.png", "layout_comparator.png")
GENERATED = ["doc/datasheet.md", *(f"doc/{name}" for name in PLOTS)]
NETLISTS = {"schematic": "schematic", "configured": "extracted"}
RANGES = ("L", "H")


class DatasheetError(Exception):
    pass


# RUN FOLDERS
@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def identity(folder, command):
    """Command, date and commit of the run in folder.

    The date is that of its report.json and the commit is the checkout's HEAD. Every committed file
    whose hash the run recorded must be that of HEAD or of the working tree, or the run was made
    from another tree and the datasheet would name the wrong commit."""
    report = folder / "report.json"
    if not report.exists():
        raise DatasheetError(f"{report} is missing")
    inputs = json.loads(report.read_text()).get("inputs", {})
    tracked = set(git("ls-files").splitlines())
    for path, digest in sorted(inputs.items()):
        name = os.path.normpath(path)
        if name not in tracked:
            continue
        committed = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=ROOT, capture_output=True, check=True).stdout
        if digest not in (hashlib.sha256(committed).hexdigest(), hashlib.sha256((ROOT / name).read_bytes()).hexdigest()):
            raise DatasheetError(f"{report}: the run's {name} is neither that of HEAD nor that of the working tree, "
                                 "so the run is from another commit")
    return {"command": command, "date": date_text(report.stat().st_mtime), "commit": commit_text()}


def commit_text():
    """HEAD, and whether tracked files other than the datasheet's own have changed since."""
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] not in GENERATED]
    return git("rev-parse", "--short", "HEAD").strip() + (" with uncommitted changes" if changed else "")


def date_text(seconds):
    return f"{datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"


def read_values(path):
    """{row: [Value]} of a sign-off's values.csv."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: the header is {header}, not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not 5")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {row} is {text}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{path} line {number}: unknown netlist {netlist!r}")
            values.setdefault(row, []).append(Value(where, value, unit, NETLISTS[netlist]))
    return values


def read_table(path):
    """{about: status} of a sign-off's table.md."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path} has no row table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a row with {len(cells)} cells, not 8: {line!r}")
        table[cells[0]] = cells[7]
    return table


def specification():
    """{row: spec} of the configuration and the locked limits it includes, and the corners."""
    rows, corners = {}, []
    for path in (CONFIG, LIMITS):
        text = tomllib.loads((ROOT / path).read_text())
        corners += text.get("corner", [])
        for spec in text.get("spec", []):
            rows[spec["name"]] = spec
    if not corners:
        raise DatasheetError(f"{LIMITS} names no corner")
    return rows, corners


class Model:
    """model.json of the model bench at each corner."""

    def __init__(self, folder, corners):
        self.folder = folder
        self.data = {}
        for corner in corners:
            path = folder / "spec" / "model" / corner / "model.json"
            if not path.exists():
                raise DatasheetError(f"{path} is missing")
            try:
                self.data[corner] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise DatasheetError(f"{path}: {error}") from None

    def get(self, corner, key, numeric=False):
        node = self.data[corner]
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise DatasheetError(f"{self.folder}/spec/model/{corner}/model.json has no {key}")
            node = node[part]
        if numeric and (isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node)):
            raise DatasheetError(f"{self.folder}/spec/model/{corner}/model.json: {key} is {node!r}, not a number")
        return node


class Run:
    def __init__(self, folder, model_folder=None):
        self.folder = Path(folder)
        self.rows, corners = specification()
        self.corners = [corner["name"] for corner in corners]
        self.corner_settings = corners
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.table = read_table(self.folder / "spec" / "table.md")
        report = self.folder / "report.json"
        if not report.exists():
            raise DatasheetError(f"{report} is missing")
        self.report = json.loads(report.read_text())
        self.model = Model(Path(model_folder or self.folder), self.corners)
        self.model_apart = model_folder is not None
        self.used = set()

    def log(self, bench, corner):
        """run.log and post.log of one bench run."""
        folder = self.folder / "spec" / bench / corner
        texts = [(folder / name).read_text() for name in ("run.log", "post.log") if (folder / name).exists()]
        if not texts:
            raise DatasheetError(f"{folder} holds no run.log")
        return "\n".join(texts)

    def status(self, row):
        """Sign-off status of a row, from the run's table."""
        if row not in self.rows:
            raise DatasheetError(f"no row {row} in the configuration")
        self.used.add(row)
        about = self.rows[row].get("about", row)
        if about not in self.table:
            raise DatasheetError(f"{self.folder}/spec/table.md has no row {about!r} ({row})")
        return self.table[about].replace(" on the schematic", "")


# FIGURES
@dataclass
class Figure:
    low: float
    typical: float
    high: float
    source: str
    unit: str


SELECTIONS = {
    "tt": lambda where: where == "tt",
    "corners": lambda where: " " not in where,
    "samples": lambda where: where.startswith("tt sample "),
    "hot": lambda where: where == "tt temp=70",
}


def mean(values):
    return sum(values) / len(values)


def spread(by_where, unit, source, scale=1.0):
    """min, typ and max of [(where, value)]: typ is the mean at tt, or of all where tt has none."""
    if not by_where:
        raise DatasheetError("no values to take a spread of")
    values = [scale * value for _, value in by_where]
    typical = [scale * value for where, value in by_where if where == "tt"] or values
    return Figure(min(values), mean(typical), max(values), source, unit)


def row_figure(run, row, select, scale=1.0, unit=None):
    """Spread of one sign-off row over the runs that select picks."""
    if row not in run.values:
        raise DatasheetError(f"{run.folder}/spec/values.csv has no row {row}")
    picked = [value for value in run.values[row] if SELECTIONS[select](value.where)]
    if not picked:
        raise DatasheetError(f"{run.folder}/spec/values.csv has no {select} value of {row}")
    sources = {value.netlist for value in picked}
    if len(sources) != 1:
        raise DatasheetError(f"{row}: values from both {' and '.join(sorted(sources))} netlists")
    return spread([(value.where, value.value) for value in picked], unit or picked[0].unit, sources.pop(), scale)


def model_figure(run, key, unit, scale=1.0, corners=None):
    """Spread of one model.json figure over the corners."""
    return spread([(corner, scale * run.model.get(corner, key, numeric=True)) for corner in corners or run.corners], unit, "model")


def cycle_split(text, corner):
    """{range: {"closing", "opening", "charge"}} of the cycle bench's fires, from the log of one run.

    The edges are printed for the L fires and then the H fires, a closing edge for each fire and an
    opening edge for each release, so an untimed edge leaves them in no known order."""
    events = {name: re.findall(rf"(?m)^{name} (fire|release) \d+ at ", text) for name in RANGES}
    edges = [float(value) for value in re.findall(r"(?m)^edge_us = (\S+)$", text)]
    charges = [float(value) for value in re.findall(r"(?m)^charge_fired_pc = (\S+)$", text)]
    incomplete = re.findall(r"(?m)^edge_incomplete = (\S+)$", text)
    if incomplete != ["0"]:
        raise DatasheetError(f"cycle at {corner}: edge_incomplete is {incomplete}, so closing and opening edges cannot be told apart")
    fires = {name: events[name].count("fire") for name in RANGES}
    releases = {name: events[name].count("release") for name in RANGES}
    if len(edges) != sum(fires.values()) + sum(releases.values()) or len(charges) != sum(fires.values()):
        raise DatasheetError(f"cycle at {corner}: {len(edges)} edges and {len(charges)} charges for "
                             f"{sum(fires.values())} fires and {sum(releases.values())} releases")
    split = {}
    for name in RANGES:
        closing, opening = [], []
        for index in range(fires[name]):
            closing.append(edges.pop(0))
            if index < releases[name]:
                opening.append(edges.pop(0))
        split[name] = {"closing": closing, "opening": opening, "charge": charges[:fires[name]]}
        charges = charges[fires[name]:]
    return split


def cycle_figure(run, kind, name, source):
    by_where = []
    for corner in run.corners:
        by_where += [(corner, value) for value in cycle_split(run.log("cycle", corner), corner)[name][kind]]
    if not by_where:
        raise DatasheetError(f"cycle: no {kind} figure in range {name}")
    return spread(by_where, "pC" if kind == "charge" else "us", source)


def idle_points(run):
    """{range: [(corner, VIN at 90% of the fire, pA)]} of the idle bench."""
    points = {name: [] for name in RANGES}
    for corner in run.corners:
        text = run.log("idle", corner)
        for name in RANGES:
            level = re.findall(rf"(?m)^fire level for the idle point, range {name}: (\S+) V$", text)
            current = re.findall(rf"(?m)^iq_{name.lower()}_pa = (\S+)$", text)
            if len(level) != 1 or len(current) != 1:
                raise DatasheetError(f"idle at {corner}: no single range {name} fire level and iq_{name.lower()}_pa in its log")
            points[name].append((corner, 0.9 * float(level[0]), float(current[0])))
    return points


def model_agreement(run, name):
    """The model's fire level against the transistors' at each corner, checked against the sign-off's row."""
    figure = model_figure(run, f"fire.{name}.err_pct", "%")
    row = f"model_fire_{name.lower()}"
    for value in run.values.get(row, []):
        expected = abs(run.model.get(value.where, f"fire.{name}.err_pct", numeric=True))
        if not math.isclose(value.value, expected, rel_tol=1e-3, abs_tol=1e-4):
            raise DatasheetError(f"{row} at {value.where} reads {value.value} in values.csv and {expected:.4g} in model.json")
    return figure


# AREA
def block_area(block, folder):
    """Area of a drawn block from the LVS run of its configuration."""
    report = folder / "report.json"
    if not report.exists():
        raise DatasheetError(f"{report} is missing: run signoff run signoff/{block}.toml --only lvs")
    data = json.loads(report.read_text())
    lvs = data.get("checks", {}).get("lvs", {})
    if lvs.get("status") != "pass":
        raise DatasheetError(f"{report}: LVS status is {lvs.get('status')!r}, not pass")
    key = f"{block}.area_um2"
    if key not in data.get("figures", {}):
        raise DatasheetError(f"{report} has no figure {key}")
    return data["figures"][key]


def device_area(netlist):
    """Sum of W x L of the MOS devices and of the MIM capacitors of a SPICE subcircuit, in um2."""
    if not netlist.exists():
        raise DatasheetError(f"{netlist} is missing")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    mos = mim = 0.0
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        parameters = {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
        if model is None or "w" not in parameters or "l" not in parameters:
            raise DatasheetError(f"{netlist}: no device size in {line.strip()!r}")
        area = parameters["w"] * parameters["l"] * parameters.get("m", 1) * parameters.get("mult", 1)
        if "fet" in model:
            mos += area
        elif "cap_mim" in model:
            mim += area * parameters.get("mf", 1)
        else:
            raise DatasheetError(f"{netlist}: no area rule for {model}")
        count += 1
    if not count:
        raise DatasheetError(f"{netlist} holds no device")
    return mos, mim, count


# FORMAT
def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def listed(names):
    names = list(names)
    return " and ".join(names) if len(names) < 3 else f"{', '.join(names[:-1])} and {names[-1]}"


def limit_text(spec, scale=1.0):
    """The specification's bar, every digit kept."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{scale * low:g} to {scale * high:g}"
    if high is not None:
        return f"at most {scale * high:g}"
    if low is not None:
        return f"at least {scale * low:g}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def status_text(status):
    return f"**{status}**" if status.startswith(("missed", "not measured")) else status


class Tables:
    """Markdown rows of the two table shapes: L and H side by side, and one figure."""

    def __init__(self, run, tags):
        self.run = run
        self.tags = tags

    def source(self, figure):
        return f"{figure.source} ({self.tags['model' if figure.source == 'model' else 'signoff']})"

    def limits_and_status(self, rows, scale):
        if rows is None:
            return "none", "no limit"
        limits = [limit_text(self.run.rows[row], scale) for row in rows]
        statuses = [status_text(self.run.status(row)) for row in rows]
        limit = limits[0] if len(set(limits)) == 1 else ", ".join(f"{text} ({name})" for text, name in zip(limits, RANGES))
        status = statuses[0] if len(set(statuses)) == 1 else ", ".join(f"{name} {text}" for name, text in zip(RANGES, statuses))
        return limit, status

    def pair(self, parameter, conditions, figures, rows=None, scale=1.0):
        range_l, range_h = figures
        if range_l.unit != range_h.unit or range_l.source != range_h.source:
            raise DatasheetError(f"{parameter}: ranges L and H differ in unit or source")
        limit, status = self.limits_and_status(rows, scale)
        cells = [parameter, conditions, *(number(v) for f in figures for v in (f.low, f.typical, f.high)),
                 range_l.unit, limit, self.source(range_l), status]
        return "| " + " | ".join(cells) + " |"

    def single(self, parameter, conditions, figure, row=None, scale=1.0):
        limit, status = self.limits_and_status(None if row is None else [row], scale)
        cells = [parameter, conditions, number(figure.low), number(figure.typical), number(figure.high),
                 figure.unit, limit, self.source(figure), status]
        return "| " + " | ".join(cells) + " |"


PAIR_HEAD = ["| Parameter | Conditions | L min | L typ | L max | H min | H typ | H max | Unit | Limit | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
SINGLE_HEAD = ["| Parameter | Conditions | min | typ | max | Unit | Limit | Source | Status |",
               "|---|---|---|---|---|---|---|---|---|"]


# DOCUMENT
def rows_pair(run, table, parameter, conditions, rows, select, scale=1.0, unit=None):
    figures = [row_figure(run, row, select, scale, unit) for row in rows]
    return table.pair(parameter, conditions, figures, rows, scale)


def rows_single(run, table, parameter, conditions, row, select, scale=1.0, unit=None):
    return table.single(parameter, conditions, row_figure(run, row, select, scale, unit), row, scale)


def model_pair(run, table, parameter, conditions, key, unit, scale=1.0, rows=None, corners=None):
    figures = [model_figure(run, key.format(name=name), unit, scale, corners) for name in RANGES]
    return table.pair(parameter, conditions, figures, rows, scale)


def document(run, runs, areas):
    tags = {"signoff": "S", "model": "M" if run.model_apart else "S"}
    table = Tables(run, tags)
    model = run.model
    signoff_run = runs["signoff"]
    corners = run.corner_settings
    burst = {key: model.get("tt", f"burst.{key}", numeric=True) for key in ("harvest_na", "storage_uf", "second_stage_uf")}
    sampled = row_figure(run, "sampler_ratio_typical", "tt")

    lines = [
        f"Generated by `tools/datasheet.py` from `{signoff_run['command']}` of {signoff_run['date']} "
        f"(commit {signoff_run['commit']}){' and the model run M named below' if run.model_apart else ''}. "
        "Do not edit by hand.",
        "",
        "# leiharvestgate datasheet",
        "",
        "leiharvestgate is a storage monitor and power gate for a batteryless radio, in SKY130. It runs from "
        "the harvester's storage node VIN and draws about a hundred picoamps while VIN charges. When VIN "
        "reaches the fire level of the selected range (1.10 V in range L, 1.45 V in range H), a pMOS gate "
        "closes from VIN to the second storage stage on VOUT and FIRE is asserted. At the fire VIN is "
        f"sampled on a MIM capacitor ratio, so the release level S is {number(sampled.typical)} of the fire "
        "level, and the gate opens again when VIN falls below S. Levels are untrimmed, and nothing is clocked.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Description |",
        "|---|---|---|",
        f"| VIN | supply | storage node and only supply, 0 to {number(max(c['vdd'] for c in corners))} V |",
        "| VSS | ground | substrate and ground |",
        "| RSEL | input, static | at VSS for range L, tied to VIN for range H |",
        "| VOUT | output | gated supply to the second storage stage |",
        "| FIRE | output | high while the gate is closed |",
        "",
        "## Operating conditions",
        "",
        "The figures below were simulated at the sign-off corners of the specification, and the top of the "
        "VIN range stands for the supply corner. Start-up holds with VIN charged from zero by the testbenches' "
        "5 nA into 10 nF. A much faster ramp from zero, such as VIN switched on from a supply, fires the gate "
        "below the fire level, so VIN must be charged by the harvester.",
        "",
        "| Corner | Process | Temperature (C) | VIN range (V) | Resistors and capacitors |",
        "|---|---|---|---|---|",
        *[f"| {c['name']} | {c['process']} | {number(c['temp'])} | 0 to {number(c['vdd'])} | {c.get('res', 'typical')} |"
          for c in corners],
        "",
        "## Runs",
        "",
        "Each figure is marked with its source and the run that made it. A **model** figure comes from the "
        "Python model of the fire and release levels (`model/levels.py`), fitted at each corner to block "
        "runs. A **schematic** figure is a transistor simulation of the whole circuit or a block in which "
        f"{listed(run.schematic_cells)} are simulated from their schematics and "
        f"{listed(run.extracted_cells)} from their extracted layouts. An **extracted** figure comes "
        "from a block testbench whose blocks are all extracted.",
        "",
        "| Tag | Command | Date | Commit |",
        "|---|---|---|---|",
        f"| S | `{signoff_run['command']}` | {signoff_run['date']} | {signoff_run['commit']} |",
    ]
    if run.model_apart:
        lines.append(f"| M | `{runs['model']['command']}`, every corner | {runs['model']['date']} | {runs['model']['commit']} |")
    lines += [
        "",
        "In every table min and max are the extremes over the runs named in the conditions, and typ is the "
        "mean at tt 27 C without mismatch. A row run only on mismatch samples or at one other point has "
        "the mean of its values as typ. Limits are the specification's, and a status in bold is a row "
        "that the sign-off run did not meet.",
        "",
        "## Fire level",
        "",
        "The whole-circuit figures come from the cycle testbench, in which a 5 nA harvester charges 10 nF "
        "on VIN and the gate hands over to 3.3 nF and 47 kOhm on VOUT. The fire level is read 1 ms before "
        "FIRE rises.",
        "",
        *PAIR_HEAD,
        rows_pair(run, table, "Fire level", "cycle, tt 27 C, every fire", ("fire_l_typical", "fire_h_typical"), "tt"),
        rows_pair(run, table, "Fire level over corners", "cycle, every corner, every fire",
                  ("fire_l_corners", "fire_h_corners"), "corners"),
        rows_pair(run, table, "Fire level over mismatch", "cycle, 20 mismatch samples at tt",
                  ("fire_l_spread", "fire_h_spread"), "samples"),
        rows_pair(run, table, "Second fire against the first", "cycle, every corner",
                  ("fire_repeat_l", "fire_repeat_h"), "corners"),
        rows_pair(run, table, "Complete cycles", "cycle, every corner", ("cycles_l_corners", "cycles_h_corners"), "corners"),
        rows_pair(run, table, "Complete cycles over mismatch", "cycle, 20 mismatch samples at tt",
                  ("cycles_l", "cycles_h"), "samples"),
        model_pair(run, table, "Fire level, model", "every corner", "fire.{name}.model_v", "V"),
        table.pair("Fire level, model Monte Carlo", "tt, mean and the 0.135 and 99.865 percentiles of "
                   f"{model.get('tt', 'mismatch.model_draws')} draws", monte_carlo(run)),
        model_pair(run, table, "Fire level sigma from mismatch, model",
                   f"every corner, spread of {model.get('tt', 'mismatch.block_samples')} seeded block runs",
                   "mismatch.{name}.fire_sigma_v", "mV", 1e3),
        model_pair(run, table, "Threshold noise, estimate from .noise", "every corner, rms over "
                   "0.1 Hz to the decision node's bandwidth, referred to VIN", "noise.{name}.rms_mv", "mV"),
        table.pair("Model against transistors", "every corner, model less the forced-ramp fire level, "
                   "in % of the latter, the limit on its magnitude", [model_agreement(run, name) for name in RANGES], ("model_fire_l", "model_fire_h")),
        "",
        *SINGLE_HEAD,
        rows_single(run, table, "Lowest H fire level less highest L fire level", "cycle, every corner",
                    "range_separation_corners", "corners"),
        rows_single(run, table, "The same over mismatch", "cycle, 20 mismatch samples at tt", "range_separation", "samples"),
        rows_single(run, table, "Gate closings beyond one per fire", "cycle, every corner", "chatter_corners", "corners"),
        rows_single(run, table, "The same over mismatch", "cycle, 20 mismatch samples at tt", "chatter", "samples"),
        "",
        "The plot below gives the model's fire level against temperature at each corner's process, with "
        "the transistor levels of the forced ramp at 0, 27 and 70 C.",
        "",
        "![Fire level against temperature](datasheet_fire_temperature.png)",
        "",
        "## Release",
        "",
        f"At the fire the sampler holds VIN on C_S and C_K, and C_K's bottom plate then falls from VIN to VSS, "
        f"so S holds {number(sampled.typical)} of VIN at the fire. The release comparator is biased by the "
        "one-shot current while BOOST is high, and by a fall detector and a trickle after it. It resets "
        "FIRED when VIN falls below S, and RST then holds the latch reset for a few milliseconds. The "
        "release level sits below S by the comparator's delay times the slope of VIN.",
        "",
        "The sampled level is held on capacitors, so it lasts only as long as the sample switch's leakage "
        "allows. The longest fired hold simulated is the 10 s of the late-load testbench, and the change "
        "of S over it and the release after it are in the table below. Longer holds have not been run. "
        "A VIN that stands still after the one-shot leaves the release to the fall detector and the "
        "trickle, and the circuit then draws the hold current of the supply current table.",
        "",
        *PAIR_HEAD,
        rows_pair(run, table, "Release below fire", "cycle, every corner, every release", ("release_l", "release_h"), "corners"),
        model_pair(run, table, "Release below fire, model", "every corner", "release.{name}.pct_below_fire", "%"),
        rows_pair(run, table, "S less VIN when FIRE falls, in % of fire", "cycle, every corner",
                  ("overshoot_l", "overshoot_h"), "corners"),
        rows_pair(run, table, "Release below fire, VIN stepped 25% down in 2 us", "release block testbench, "
                  "inside the boost window, every corner", ("release_step_l", "release_step_h"), "corners"),
        "",
        *SINGLE_HEAD,
        rows_single(run, table, "Sampled level S over VIN at the fire", "comparator block testbench, tt",
                    "sampler_ratio_typical", "tt"),
        rows_single(run, table, "The same over corners", "comparator block testbench, every corner", "sampler_ratio", "corners"),
        rows_single(run, table, "Release below fire, load 1 ms after the fire", "late-load testbench, range L, 47 kOhm "
                    "switched onto a full second stage, every corner", "late_release", "corners"),
        rows_single(run, table, "Release below fire after a 10 s fired hold", "late-load testbench, range L, every corner",
                    "late_hold_release", "corners"),
        rows_single(run, table, "Change of S over a 10 s fired hold, in % of fire", "late-load testbench, range L, "
                    "every corner", "hold_drift", "corners"),
        rows_single(run, table, "Release below fire, two-stage hand-over", "two-stage testbench, range L, 2.2 uF into "
                    "0.7 uF from 2% below the fire level, every corner", "two_stage_release", "corners"),
        rows_single(run, table, "Release delay, VIN crossing S to DRV falling", "comparator block testbench, with BOOST, "
                    "every corner", "comparator_release_delay", "corners"),
        rows_single(run, table, "One-shot (BOOST) width", "comparator block testbench, every corner", "oneshot_width", "corners"),
        "",
        "The plot below gives every release of the cycle testbench at each corner, against the model's.",
        "",
        "![Release level at every corner](datasheet_release.png)",
        "",
        "## Supply current",
        "",
        "The idle current is drawn from VIN held at 90% of the fire level, after a forced ramp to that level.",
        "",
        *PAIR_HEAD,
        rows_pair(run, table, "Idle current at 90% of the fire level", "idle, tt 27 C", ("iq_l_typical", "iq_h_typical"), "tt"),
        rows_pair(run, table, "Idle current over corners", "idle, every corner", ("iq_l", "iq_h"), "corners"),
        rows_pair(run, table, "Idle current at 70 C", "idle, tt process at 70 C", ("iq_l_hot", "iq_h_hot"), "hot"),
        model_pair(run, table, "Idle current, model", "every corner, at 90% of the model's fire level",
                   "idle.{name}.model_pa", "pA"),
        rows_pair(run, table, "Largest current on the forced ramp", "idle, 0.5 V/s up to the fire, every corner",
                  ("ramp_current_l", "ramp_current_h"), "corners"),
        "",
        *SINGLE_HEAD,
        rows_single(run, table, "Current while fired after the one-shot", "accumulate testbench, range L, VIN still, "
                    "every corner", "hold_current", "corners"),
        "",
        "The plot below gives the current from VIN on the model bench's forced ramp against VIN, with the "
        "idle testbench's 90% points. The ramp current includes the charging of the circuit's own "
        "capacitance at 0.5 V/s.",
        "",
        "![Current from VIN against VIN](datasheet_idle.png)",
        "",
        "## Power gate",
        "",
        "The edges are timed from 10 to 90% at the gates of the pMOS pair (PG).",
        "",
        *PAIR_HEAD,
        rows_pair(run, table, "VIN to VOUT at 20 uA", "drop testbench, VIN at the release level, every corner",
                  ("gate_drop_l", "gate_drop_h"), "corners"),
        pair_from_cycle(run, table, "Closing edge at PG", "cycle, every corner, every fire", "closing"),
        pair_from_cycle(run, table, "Opening edge at PG", "cycle, every corner, every release", "opening"),
        pair_from_cycle(run, table, "Charge drawn while fired", "cycle, every corner, every fire", "charge", "charge_fired"),
        "",
        *SINGLE_HEAD,
        rows_single(run, table, "Full closing swing at PG, VIN forced", "drop testbench, both ranges, every corner",
                    "gate_edge_forced", "corners"),
        rows_single(run, table, "Opening edge at PG", "gate block testbench, every corner", "gate_open", "corners"),
        rows_single(run, table, "Charge drawn while fired, full second stage", "accumulate testbench, range L, three "
                    "fires into 3.3 nF, every corner", "charge_fired_full_stage", "corners"),
        rows_single(run, table, "Gate and driver current, DRV low", "gate block testbench, VOUT at 0 V, VIN 1.45 V, "
                    "every corner", "gate_off", "corners"),
        "",
        "## Start-up",
        "",
        "These rows hold only for VIN charged from zero as stated under Operating conditions.",
        "",
        *SINGLE_HEAD,
        rows_single(run, table, "Peak VOUT before the first fire", "cycle, every corner", "startup_vout_corners", "corners", 1e6, "uV"),
        rows_single(run, table, "The same over mismatch", "cycle, 20 mismatch samples at tt", "startup_vout", "samples", 1e6, "uV"),
        rows_single(run, table, "Peak FIRE before the first fire", "cycle, every corner", "startup_fire_corners", "corners"),
        rows_single(run, table, "The same over mismatch", "cycle, 20 mismatch samples at tt", "startup_fire", "samples"),
        rows_single(run, table, "Peak VOUT before the first fire, no load resistor", "accumulate testbench, 3.3 nF, "
                    "every corner", "startup_vout_no_load", "corners", 1e3, "mV"),
        rows_single(run, table, "Largest VIN less PG before the first fire", "accumulate testbench, VIN above 0.3 V, "
                    "every corner", "startup_gate_follows_vin", "corners", 1e3, "mV"),
        "",
        "## Application",
        "",
        f"The burst figures are the model's, for a {number(burst['harvest_na'])} nA harvester charging "
        f"{number(burst['storage_uf'])} uF on VIN, with a {number(burst['second_stage_uf'])} uF second stage "
        "on VOUT. RSEL is tied to VSS for range L, as drawn, or to VIN for range H.",
        "",
        "```",
        *drawing(burst),
        "```",
        "",
        *PAIR_HEAD,
        model_pair(run, table, "Time to the first fire from 0 V", "model, every corner", "burst.{name}.first_fire_s", "s"),
        model_pair(run, table, "Burst interval", "model, every corner, release to fire", "burst.{name}.interval_s", "s"),
        model_pair(run, table, "Fires to fill the second stage", "model, every corner", "burst.{name}.fires_to_fill", "fires"),
        model_pair(run, table, "VOUT once filled", "model, every corner", "burst.{name}.vout_v", "V"),
        "",
        "## Blocks",
        "",
        "These rows hold the blocks to their budgets in block testbenches.",
        "",
        *PAIR_HEAD,
        rows_pair(run, table, "String at the 12 pA fire current", "string testbench, tt 27 C",
                  ("string_level_l", "string_level_h"), "tt"),
        rows_pair(run, table, "Latch held reset after a 1 ms RST", "latch testbench, VIN at 88% of the fire level, "
                  "every corner", ("latch_reset_l", "latch_reset_h"), "corners"),
        "",
        *SINGLE_HEAD,
        rows_single(run, table, "Mirror copy ratio", "mirror testbench, copy drain at 0.6 V, every corner", "mirror_copy", "corners"),
        rows_single(run, table, "Trip current slope, 0 to 27 C", "latch testbench, typical process", "trip_slope_cold", "tt"),
        rows_single(run, table, "Trip current slope, 27 to 70 C", "latch testbench, typical process", "trip_slope_hot", "tt"),
        rows_single(run, table, "Comparator, chain and one-shot current before the fire", "comparator block testbench, "
                    "1.1 V, tt", "comparator_idle", "tt"),
        rows_single(run, table, "Latch swap to FIRED rising", "comparator block testbench, every corner",
                    "comparator_decision", "corners"),
        rows_single(run, table, "Largest comparator current on a slow VIN ramp", "comparator block testbench, with "
                    "the latch, every corner", "comparator_ramp_current", "corners"),
        "",
        "## Area",
        "",
        *area_lines(areas),
        "",
        "## Plots",
        "",
        "These plots were made apart from the runs above, and each names the run or the drawing it comes from.",
        "",
        "- [The typical cycle of both ranges](cycle_tt.png)",
        "- [Layout of the stack](layout_stack.png)",
        "- [Layout of the mirror](layout_mirror.png)",
        "- [Layout of the sncd](layout_sncd.png)",
        "- [Layout of the comparator](layout_comparator.png)",
        "",
        "## Rows not met",
        "",
    ]
    missed = not_met(run)
    if missed:
        lines += ["The sign-off run left these rows unmet. Each is in its table above with its figure.", "",
                  "| Row | Specification | Status | Reason on the pending list |", "|---|---|---|---|",
                  *missed]
    else:
        lines.append("The sign-off run met every row of the specification.")

    absent = [name for name in LINKED if not (ROOT / "doc" / name).exists()]
    if absent:
        raise DatasheetError(f"linked plots missing from doc/: {', '.join(absent)}")
    unused = sorted(set(run.rows) - run.used)
    if unused:
        raise DatasheetError(f"rows of the configuration not placed in the datasheet: {', '.join(unused)}")
    return "\n".join(lines) + "\n"


def monte_carlo(run):
    """Fire level of the model's Monte Carlo at tt, its min and max the 3 sigma percentiles."""
    return [Figure(*(run.model.get("tt", f"mismatch.{name}.fire_{key}_v", numeric=True) for key in ("low", "mean", "high")),
                   "model", "V") for name in RANGES]


def pair_from_cycle(run, table, parameter, conditions, kind, row="gate_edge"):
    source = row_figure(run, row, "corners").source
    figures = [cycle_figure(run, kind, name, source) for name in RANGES]
    return table.pair(parameter, conditions, figures, (row, row))


def drawing(burst):
    """The application circuit, with the storage capacitors of the model's burst figures."""
    first = f"{number(burst['storage_uf'])} uF"
    second = f"{number(burst['second_stage_uf'])} uF"
    return [
        "                VIN                                    VOUT",
        " harvester ──►──┬──────────────┐                  ┌─────┬──────► radio supply",
        "                │        ┌─────┴───────────┐      │     │",
        "                │        │ VIN        VOUT ├──────┘     │",
        "              ─────      │                 │          ─────",
        f"   C1 {first:>6}  ─────      │ leiharvestgate  │          ─────  C2 {second}",
        "                │        │            FIRE ├──► enable  │",
        "                │        │ RSEL      VSS   │            │",
        "                │        └──┬─────────┬────┘            │",
        "                │           │         │                 │",
        " VSS ───────────┴───────────┴─────────┴─────────────────┴──────",
    ]


def area_lines(areas):
    drawn = sum(area for _, area, _ in areas["drawn"])
    mos, mim, count = areas["gate"]
    lines = [
        "The drawn blocks' areas are those of their layouts in the LVS run of each block's configuration. "
        "The gate is not drawn yet, so its share is an estimate, the sum of W x L over its "
        f"{count} devices. That sum leaves out diffusion, contacts, wells, spacing and wiring, so the "
        "drawn gate will be larger.",
        "",
        "| Block | Area (um2) | Source | Run |",
        "|---|---|---|---|",
    ]
    for block, area, run in areas["drawn"]:
        lines.append(f"| {block} | {area:.0f} | extracted layout (LVS) | `{run['command']}`, {run['date']}, commit {run['commit']} |")
    lines += [
        f"| gate | {mos + mim:.0f} | estimate, MOS W x L {mos:.0f} and MIM W x L {mim:.0f} | gate netlist of run S |",
        f"| leiharvestgate | {drawn + mos + mim:.0f} | estimate, drawn blocks and the gate's estimate without "
        "top-level wiring | the runs above |",
    ]
    return lines


def not_met(run):
    lines = []
    for item in run.report.get("checks", {}).get("spec", {}).get("items", []):
        if item["status"] == "pass":
            continue
        if item["name"] not in run.rows:
            raise DatasheetError(f"report.json fails {item['name']}, which is no row of the configuration")
        reason = item.get("pending", "not on the pending list")
        lines.append(f"| {item['name']} | {run.rows[item['name']].get('about', '')} | {status_text(run.status(item['name']))} | {reason} |")
    return lines


# MAIN
def open_runs(run_folder, model_folder=None):
    """The sign-off run with its model figures, and the command, date and commit of each run."""
    run = Run(run_folder, model_folder)
    runs = {"signoff": identity(run.folder, "signoff run signoff/leiharvestgate.toml")}
    runs["model"] = model_identity(Path(model_folder), run.corners) if run.model_apart else runs["signoff"]
    netlists = run.folder / "netlists"
    names = sorted(path.name for path in netlists.glob("*.spice"))
    if not names:
        raise DatasheetError(f"{netlists} holds no netlist")
    run.schematic_cells = [name.split(".")[0] for name in names if name.endswith(".schematic.spice")]
    run.extracted_cells = [name.split(".")[0] for name in names if not name.endswith(".schematic.spice")]
    return run, runs


def areas_of(run, blocks=None):
    """Area of each drawn block from its LVS run, and the gate's devices from the sign-off's netlist."""
    blocks = Path(blocks or ROOT / "build" / "signoff")
    areas = {"drawn": [], "gate": device_area(run.folder / "netlists" / "gate.schematic.spice")}
    for block in DRAWN:
        folder = blocks / block
        report = json.loads((folder / "report.json").read_text()) if (folder / "report.json").exists() else {}
        command = f"signoff run signoff/{block}.toml" + (" --only lvs" if report.get("not_run") else "")
        areas["drawn"].append((block, block_area(block, folder), identity(folder, command)))
    return areas


def model_identity(folder, corners):
    """A model folder apart from the sign-off: a signoff sim run of the model bench, dated by its newest model.json."""
    newest = max((folder / "spec" / "model" / corner / "model.json").stat().st_mtime for corner in corners)
    return {"command": "signoff sim signoff/leiharvestgate.toml model",
            "date": date_text(newest), "commit": commit_text()}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("run", nargs="?", default=str(RUN), help="sign-off run folder")
    parser.add_argument("--model", help="signoff sim run folder of the model bench, when it is not the sign-off's")
    parser.add_argument("--blocks", help="folder of the drawn blocks' run folders (default build/signoff)")
    parser.add_argument("--output", default=str(OUTPUT))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        run, runs = open_runs(options.run, options.model)
        text = document(run, runs, areas_of(run, options.blocks))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
