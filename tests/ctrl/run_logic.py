#!/usr/bin/env python3
# ==========================================================================
# run_logic.py : controller logic bench and reset test in Icarus
# ==========================================================================
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl" / "ls_ctrl.sv"
TIMEOUT_S = 600
SHOWN_LINES = 20

# Testbench, its figure, and the line that says how much it looked at
BENCHES = [
    ("ls_ctrl_tb", "failures", r"ls_ctrl_tb: (\d+) checks"),
    ("ls_ctrl_reset_tb", "reset_unknown", r"ls_ctrl_reset_tb: (\d+) looks"),
]


class LogicBenchError(Exception):
    pass


# --------------------------------------------------------------------------
# Log reading
# --------------------------------------------------------------------------
def read_figure(text, name):
    """The one value printed as 'name = N', a whole number."""
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise LogicBenchError(f"{len(lines)} lines give {name}, expected exactly 1")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise LogicBenchError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def read_count(text, pattern):
    """How many checks the bench made; a bench that made none has not run."""
    counts = re.findall(pattern, text)
    if len(counts) != 1 or int(counts[0]) == 0:
        raise LogicBenchError(f"no count of checks matching {pattern!r}")
    return int(counts[0])


# --------------------------------------------------------------------------
# Build and run
# --------------------------------------------------------------------------
def run_bench(top, out_dir):
    bench = ROOT / "tests" / "ctrl" / f"{top}.sv"
    image = out_dir / f"{top}.vvp"
    log = out_dir / f"{top}.log"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(bench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicBenchError(f"{top}: iverilog failed\n{build.stdout}{build.stderr}")

    try:
        sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{top}: vvp ran past {TIMEOUT_S} s")
    log.write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise LogicBenchError(f"{top}: vvp exited with {sim.returncode}, see {log}")
    return sim.stdout


def main():
    out_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    out_dir.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for top, name, count_pattern in BENCHES:
            text = run_bench(top, out_dir)
            findings = [line for line in text.splitlines()
                        if line.startswith(("FAIL", "UNKNOWN"))]
            for line in findings[:SHOWN_LINES]:
                print(f"{top}: {line}")
            count = read_count(text, count_pattern)
            figures.append((name, read_figure(text, name)))
            print(f"{top}: {count} checked")
    except (LogicBenchError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
