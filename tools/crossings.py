"""Runs the crossing corners of crossings/crossings.toml and writes doc/crossings.md.

Every run is recorded with its command, including runs that fail or print no figure.
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

CONFIG = "crossings/crossings.toml"
CORNERS = ["ss_hot", "ff_cold", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_passives_low", "ff_passives_high"]
BLOCKS = ["string", "mirror", "latch", "comparator", "gate"]
WORKERS = 6  # one ngspice thread each

def run(bench, corner, samples, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    return " ".join(command), result


def limits():
    """Figure name -> (min, max) from the crossing configuration's rows."""
    table = tomllib.loads(Path(CONFIG).read_text())
    return {row["figure"].split(".")[1]: (row.get("min"), row.get("max")) for row in table["spec"]}


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def figures(out):
    """Figure name -> list of (run, value), read from what each run's deck and post printed.

    The printed lines are read rather than the rows' table, because a row with mismatch samples is
    judged on the typical corner's samples only and would leave a crossing corner unread."""
    found = {}
    for folder in sorted((Path(out) / "spec").glob("*/*")):
        for log in ("run.log", "post.log"):
            path = folder / log
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                found.setdefault(match.group(1), []).append((folder.name, value))
    return found


def verdict(bounds, values):
    low, high = bounds
    bad = [value for _, value in values if (low is not None and value < low) or (high is not None and value > high)]
    return f"{len(bad)} of {len(values)} outside" if bad else "met"


def verdict_of(bounds, values):
    return verdict(bounds, values) if bounds else "no limit"


def silent_runs(out):
    """Run folders whose deck and post printed no figure at all."""
    silent = []
    for folder in sorted((Path(out) / "spec").glob("*/*")):
        printed = False
        for log in ("run.log", "post.log"):
            path = folder / log
            if path.exists() and any(FIGURE.match(line) for line in path.read_text(errors="replace").splitlines()):
                printed = True
        if not printed:
            silent.append(folder.name)
    return silent


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    jobs = [(bench, corner, 0) for corner in CORNERS for bench in BLOCKS + ["cycle"]]
    jobs += [("cycle", "slow_cold", 20), ("cycle", "fast_hot", 20), ("drop", "slow_cold", 20)]
    folder = lambda job: f"build/crossings/{job[0]}.{job[1]}.{job[2]}"

    def start(job):
        bench, corner, samples = job
        out = folder(job)
        command, result = run(bench, corner, samples, out)
        tail = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()][-3:]
        record = {"command": command, "exit": result.returncode, "tail": tail, "commit": commit}
        Path(out, "crossing.json").write_text(json.dumps(record))
        print(f"{bench} {corner} {samples}: exit {result.returncode}", flush=True)

    # --report writes the document from the runs already in build/crossings
    if "--report" not in sys.argv:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(start, jobs))

    bounds = limits()
    lines = []
    commits = set()
    for job in jobs:
        bench, corner, samples = job
        out = folder(job)
        record = json.loads(Path(out, "crossing.json").read_text())
        commits.add(record["commit"])
        found = figures(out)
        lines.append(f"### {bench} at {corner}" + (f", {samples} mismatch samples" if samples else ""))
        lines.append("")
        lines.append(f"`{record['command']}` (exit {record['exit']})")
        lines.append("")
        silent = silent_runs(out)
        if silent or not found:
            lines.append(f"{len(silent)} run(s) printed no figure ({', '.join(silent)}). Last lines of the command's output:")
            lines.append("")
            lines.extend(f"    {line}" for line in record["tail"])
            lines.append("")
        if not found:
            continue
        lines.append("| figure | least | greatest | values | against the limit |")
        lines.append("|---|---|---|---|---|")
        for name in sorted(found):
            values = found[name]
            numbers = [value for _, value in values]
            lines.append(f"| {name} | {min(numbers):.5g} | {max(numbers):.5g} | {len(numbers)} | {verdict_of(bounds.get(name), values)} |")
        lines.append("")
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    head = [
        "# Crossing corners",
        "",
        f"Generated by `tools/crossings.py` (`make crossings`) on {stamp} from runs made at commit "
        f"{', '.join(sorted(commits))}, with stack, mirror and sncd extracted from their layouts and comparator and gate from their schematics, as in the sign-off. Each block's shortest bench "
        "and the cycle bench ran once at each crossing corner, the cycle bench with 20 mismatch samples "
        "at slow_cold and fast_hot, and the drop bench with 20 samples at slow_cold, which include the "
        "sample with the lowest range L fire level. Every value that a run printed is read against the "
        "specification's limits and the project's block rows; a cycle run prints one value per fire or "
        "release, so its count is larger than the number of runs.",
        "",
    ]
    Path("doc/crossings.md").write_text("\n".join(head + lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
