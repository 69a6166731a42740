#!/usr/bin/env python3
# ==========================================================================
# crossings.py : shortest benches at the specification's crossings
# ==========================================================================
"""Run each block's shortest bench at the crossings that no corner reaches.

Usage: crossings.py [--crossing NAME ...] [--bench NAME ...]

Writes build/crossings/table.md and prints it. Exit status 1 when any run
failed or any figure missed its limit.
"""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/ledgersense.toml"
OUT = ROOT / "build" / "crossings"
WORKERS = 2
BENCHES = ("op", "startup", "stability", "gain", "stleak", "testmode", "system")


class CrossingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    conditions: str
    corner: str
    at: tuple = ()
    passives: tuple = ()


CROSSINGS = (
    Crossing("ss_cold_vdda_high", "ss, -40 C, VDDA 3.6 V, VDDD 1.08 V",
             "ss_cold", at=("vdd=3.6",)),
    Crossing("ff_hot_vdda_low", "ff, 125 C, VDDA 3.0 V, VDDD 1.32 V",
             "ff_hot", at=("vdd=3.0",)),
    Crossing("ss_hot", "ss, 125 C, VDDA 3.0 V, VDDD 1.08 V, res and cap wcs",
             "ss_cold", at=("temp=125",)),
    Crossing("ss_passives_bcs", "ss MOS, res and cap bcs, -40 C, VDDA 3.0 V, VDDD 1.08 V",
             "ss_cold", passives=("res_bcs", "cap_bcs")),
    Crossing("ff_passives_wcs", "ff MOS, res and cap wcs, 125 C, VDDA 3.6 V, VDDD 1.32 V",
             "ff_hot", passives=("res_wcs", "cap_wcs")),
)


@dataclasses.dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    unit: str = ""


@dataclasses.dataclass
class Run:
    crossing: str
    bench: str
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = None


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------
def load_config(path):
    """The configuration with its included files, as a list of tables."""
    path = ROOT / path
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    tables = [tomllib.loads(path.read_text())]
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += load_config(name)
    return tables


def read_limits(tables):
    """{bench.figure: Limit}, the tightest of every row that gates."""
    limits = {}
    for table in tables:
        for row in table.get("spec", []):
            if row.get("stretch"):
                continue
            if "figure" not in row or ("min" not in row and "max" not in row):
                raise CrossingError(f"row {row.get('name', '?')} has no figure or no limit")
            figure = row["figure"].lower()
            old = limits.get(figure, Limit(unit=row.get("unit", "")))
            low, high = row.get("min"), row.get("max")
            if old.low is not None:
                low = old.low if low is None else max(low, old.low)
            if old.high is not None:
                high = old.high if high is None else min(high, old.high)
            limits[figure] = Limit(low, high, old.unit)
    return limits


def read_benches(tables):
    return {bench["name"]: bench for table in tables for bench in table.get("bench", [])}


def read_corners(tables):
    return {corner["name"]: corner for table in tables for corner in table.get("corner", [])}


def corner_temp(crossing, corners):
    for setting in crossing.at:
        name, value = setting.split("=", 1)
        if name == "temp":
            return float(value)
    if crossing.corner not in corners:
        raise CrossingError(f"no corner {crossing.corner} in {CONFIG}")
    return float(corners[crossing.corner]["temp"])


# --------------------------------------------------------------------------
# Deck and log checks
# --------------------------------------------------------------------------
def switch_passives(deck, res_section, cap_section):
    """The deck with its cornerRES and cornerCAP sections replaced.

    Each of the two .lib lines must stand exactly once, so that no run can
    keep the corner's own passives by accident.
    """
    for kind, section in (("RES", res_section), ("CAP", cap_section)):
        line = re.compile(rf"(?im)^(\.lib[ \t]+[\"']?\S*corner{kind}\.lib[\"']?[ \t]+)\S+[ \t]*$")
        found = line.findall(deck)
        if len(found) != 1:
            raise CrossingError(f"run.sp holds {len(found)} .lib lines of corner{kind}.lib, "
                                "not exactly one")
        deck = line.sub(lambda match: match[1] + section, deck)
    return deck


NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted"
                           r"|interrupted due to error|Timestep too small|no such command"
                           r"|Unable to open input file|^Undefined parameter"
                           r"|^Too (few|many) parameters for subcircuit")
FALLBACK_NOTES = ("Transient op started", "Transient op finished")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log_failure(text):
    """Why an ngspice log voids its run, or None."""
    if not text.strip():
        return "run.log is empty"
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            return f"ngspice: {line.strip()[:160]}"
    fallbacks = max(text.count(note) for note in FALLBACK_NOTES)
    if fallbacks:
        return f"transient operating point fallback ({fallbacks} in run.log)"
    if "Doing analysis at TEMP" not in text:
        return "the deck ran no analysis"
    return None


def read_figures(text):
    """{name: value} of the post's "name = number" lines, in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"the post printed {match[1]} = {match[2]}")
        if not math.isfinite(value):
            raise CrossingError(f"the post printed {match[1]} = {match[2]}")
        figures[match[1].lower()] = value
    if not figures:
        raise CrossingError("the post printed no figure")
    return figures


SIGNOFF_FIGURES = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")


def signoff_verdicts(text, benches):
    """{bench: signoff's one-line summary} from the output of signoff sim."""
    verdicts = {}
    for line in text.splitlines():
        for bench in benches:
            if line.startswith(bench + " ") and ": " in line:
                verdicts[bench] = line.split(": ", 1)[1].strip()
    return verdicts


def verdict_failure(verdict):
    if verdict is None:
        return "signoff printed no result for this bench (see its signoff.log)"
    if "=none" in verdict or not SIGNOFF_FIGURES.match(verdict):
        return f"signoff: {verdict[:200]}"
    return None


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_folder(out, bench):
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise CrossingError(f"{len(folders)} run folders under {out / 'spec' / bench}, not one")
    return folders[0]


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
def run_signoff(crossing, benches):
    """signoff sim of every bench at the crossing's corner; its printed output."""
    out = OUT / crossing.name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", crossing.corner,
               "--out", shown(out), "-j", "1", "--samples", "0"]
    for setting in crossing.at:
        command += ["--at", setting]
    print(f"== {crossing.name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = done.stdout + done.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(f"$ {' '.join(command)}\n{text}exit {done.returncode}\n")
    return text


def judge_signoff_run(crossing, bench, verdict):
    run = Run(crossing.name, bench)
    run.failure = verdict_failure(verdict)
    if run.failure:
        return run
    try:
        folder = run_folder(OUT / crossing.name, bench)
        log = folder / "run.log"
        run.failure = log_failure(log.read_text(errors="replace")) if log.is_file() else "no run.log"
        if run.failure:
            return run
        post = folder / "post.log"
        if not post.is_file():
            raise CrossingError("no post.log")
        run.figures = read_figures(post.read_text(errors="replace"))
    except CrossingError as error:
        run.failure = str(error)
    return run


def prepare_rerun(folder, crossing):
    """Set signoff's files of the base corner aside and write the switched deck."""
    base = folder / "base"
    if base.exists():
        raise CrossingError(f"{base} exists: the folder was rerun before")
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CrossingError("no run.sp")
    text = switch_passives(deck.read_text(), *crossing.passives)
    base.mkdir()
    # Every output of the base run goes, since a deck that appends (print >>)
    # would otherwise mix the two corners in one file.
    for path in folder.iterdir():
        if path.is_file() and not path.is_symlink() and path.name != "cells.spice":
            path.rename(base / path.name)
    deck.write_text(text)


def rerun(crossing, bench, settings, temp, verdict):
    """ngspice on the switched deck, in signoff's run folder, then the post."""
    run = Run(crossing.name, bench)
    out = OUT / crossing.name
    minutes = float(settings.get("minutes", 30))
    try:
        try:
            folder = run_folder(out, bench)
        except CrossingError as error:
            raise CrossingError(f"{error}; {verdict_failure(verdict) or 'signoff ran it'}")
        init = out / "spice" / ".spiceinit"
        if "set num_threads=1" not in (init.read_text() if init.is_file() else ""):
            raise CrossingError(f"{init} is missing or does not set one thread")
        prepare_rerun(folder, crossing)

        environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.parent), PDK="ihp-sg13g2")
        command = ["stdbuf", "-oL", "ngspice", "-b", "run.sp"]
        print(f"== {crossing.name}: ngspice -b run.sp in {shown(folder)}", flush=True)
        with open(folder / "run.log", "w") as log:
            try:
                done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                      stdout=log, stderr=subprocess.STDOUT, timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                raise CrossingError(f"ngspice had not finished after {minutes:g} minutes")
        run.failure = log_failure((folder / "run.log").read_text(errors="replace"))
        if run.failure:
            return run
        if done.returncode:
            raise CrossingError(f"ngspice exited with {done.returncode}")

        if "post" not in settings:
            raise CrossingError(f"bench {bench} has no post")
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=f"{temp:g}",
                           OPENBLAS_NUM_THREADS="1")
        with open(folder / "post.log", "w") as log:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["post"]], cwd=ROOT,
                                  env=environment, stdin=subprocess.DEVNULL, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        text = (folder / "post.log").read_text(errors="replace")
        if done.returncode:
            last = text.strip().splitlines()[-1:] or ["no output"]
            raise CrossingError(f"the post exited with {done.returncode}: {last[0][:160]}")
        run.figures = read_figures(text)
    except (CrossingError, OSError, subprocess.TimeoutExpired) as error:
        run.failure = str(error)
    return run


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------
def judge(value, limit):
    if limit is None:
        return "no limit"
    if limit.low is not None and value < limit.low:
        return "missed"
    if limit.high is not None and value > limit.high:
        return "missed"
    # signoff's rule: a lone max met only by a negative value is a misread figure
    if limit.low is None and value < 0:
        return "missed"
    return "met"


def limit_text(limit):
    if limit is None:
        return "-"
    unit = f" {limit.unit}" if limit.unit else ""
    if limit.low is not None and limit.high is not None:
        return f"{limit.low:g} to {limit.high:g}{unit}"
    if limit.low is not None:
        return f"≥ {limit.low:g}{unit}"
    return f"≤ {limit.high:g}{unit}"


def table_rows(runs, limits):
    """(crossing, bench, figure, value, limit, result) for every figure or failed run."""
    rows = []
    for run in runs:
        if run.failure:
            rows.append((run.crossing, run.bench, "-", "-", "-", f"failed: {run.failure}"))
            continue
        for name, value in run.figures.items():
            limit = limits.get(f"{run.bench}.{name}")
            rows.append((run.crossing, run.bench, name, f"{value:.5g}", limit_text(limit),
                         judge(value, limit)))
    return rows


def is_bad(row):
    return row[5] == "missed" or row[5].startswith("failed")


def markdown(rows, crossings):
    lines = ["Crossing runs, written by scripts/crossings.py (`make crossings`).", "",
             "| Crossing | Conditions | Run |", "|---|---|---|"]
    for crossing in crossings:
        how = f"signoff sim --corner {crossing.corner}" + "".join(f" --at {one}" for one in crossing.at)
        if crossing.passives:
            how += f", rerun with {' and '.join(crossing.passives)}"
        lines.append(f"| {crossing.name} | {crossing.conditions} | {how} |")
    lines += ["", "| Crossing | Bench | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(cell.replace("|", r"\|").replace("\n", " ") for cell in row) + " |")
    bad = sum(map(is_bad, rows))
    lines += ["", f"{len(rows)} rows, {bad} failed or missed."]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Shortest benches at the crossings.")
    parser.add_argument("--crossing", action="append", choices=[one.name for one in CROSSINGS])
    parser.add_argument("--bench", action="append", choices=BENCHES)
    args = parser.parse_args(argv)
    crossings = [one for one in CROSSINGS if not args.crossing or one.name in args.crossing]
    benches = [one for one in BENCHES if not args.bench or one in args.bench]

    try:
        tables = load_config(CONFIG)
        limits = read_limits(tables)
        settings = read_benches(tables)
        corners = read_corners(tables)
        if missing := [bench for bench in benches if bench not in settings]:
            raise CrossingError(f"no bench {', '.join(missing)} in {CONFIG}")
        temps = {crossing.name: corner_temp(crossing, corners) for crossing in crossings}
    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.md").unlink(missing_ok=True)

    # signoff runs, two crossings at a time and one core each
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        outputs = dict(zip([one.name for one in crossings],
                           pool.map(lambda crossing: run_signoff(crossing, benches), crossings)))

    runs, reruns = {}, []
    for crossing in crossings:
        verdicts = signoff_verdicts(outputs[crossing.name], benches)
        for bench in benches:
            if crossing.passives:
                reruns.append((crossing, bench, verdicts.get(bench)))
            else:
                runs[crossing.name, bench] = judge_signoff_run(crossing, bench, verdicts.get(bench))

    # passives crossings, two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        done = pool.map(lambda job: rerun(job[0], job[1], settings[job[1]], temps[job[0].name], job[2]),
                        reruns)
        for (crossing, bench, _), run in zip(reruns, done):
            runs[crossing.name, bench] = run

    ordered = [runs[crossing.name, bench] for crossing in crossings for bench in benches]
    rows = table_rows(ordered, limits)
    text = markdown(rows, crossings)
    (OUT / "table.md").write_text(text)
    print(text, end="")
    return 1 if any(map(is_bad, rows)) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
