#!/usr/bin/env python3
# ============================================================================
# sar_bench.py                  runs the trim search testbench in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/sar_cal.sv", "tb/sar_cal_tb.sv"]
FIGURES = ("failures", "x_outputs")

# The whole bench takes well under a second, so this only catches a hang.
RUN_LIMIT_S = 600


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def read_summary(text, returncode=0):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"no '{name} = N' line in the simulation log")
        if len(found) > 1:
            raise BenchError(f"{len(found)} '{name}' lines in the simulation log")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])

    # The testbench stops with $fatal when it counted a failure, so a
    # non-zero exit is expected then and only then.
    clean = all(value == 0 for value in figures.values())
    if returncode != 0 and clean:
        raise BenchError(f"vvp exited with {returncode} after a clean summary")
    return figures


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def run(command, work, log_name):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {RUN_LIMIT_S} s")
    with open(os.path.join(work, log_name), "w") as log:
        log.write(result.stdout + result.stderr)
    return result


def simulate(work):
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "sar_cal_tb.vvp")

    compiled = run(["iverilog", "-g2012", "-o", image] + SOURCES, work, "compile.log")
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stderr)
        raise BenchError("iverilog failed")

    result = run(["vvp", "-n", image], work, "sim.log")
    text = result.stdout + result.stderr
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:20]:
        print(line, file=sys.stderr)
    return read_summary(text, result.returncode)


def main():
    parser = argparse.ArgumentParser(description="Trim search testbench")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit 1 when a case failed or an output was unknown")
    args = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        figures = simulate(os.path.abspath(work))
    except BenchError as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 2

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if args.require_pass and any(figures.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
