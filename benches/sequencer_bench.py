#!/usr/bin/env python3
"""Sequencer bench and reset test in Icarus"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = "rtl/selftest_sequencer.sv"
TESTBENCHES = "rtl/test"
BENCH_END = "end of sequencer bench"
RESET_END = "end of sequencer reset test"
RUNS = (
    ("bench", "selftest_sequencer_tb", BENCH_END),
    ("reset", "selftest_sequencer_reset_tb", RESET_END),
)
SHOWN_FAILURES = 20


class BenchError(RuntimeError):
    """The bench cannot give its figures."""


def read_count(text, name, marker):
    """The count printed once as 'name = N' ahead of the end marker."""
    lines = [line.strip() for line in text.splitlines()]
    ends = [number for number, line in enumerate(lines) if line == marker]
    if not ends:
        raise BenchError(f"no '{marker}' line, so the simulation did not finish")
    if len(ends) > 1:
        raise BenchError(f"'{marker}' printed {len(ends)} times")

    counts = []
    for line in lines[:ends[0]]:
        if not re.match(rf"{name}\b", line):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise BenchError(f"garbled line {line!r}")
        counts.append(int(match[1]))
    if not counts:
        raise BenchError(f"no '{name} = N' line ahead of '{marker}'")
    if len(counts) > 1:
        raise BenchError(f"'{name}' printed {len(counts)} times")
    return counts[0]


def parse_bench_log(text):
    """Failures of the self-checking bench, and the lines that report them."""
    failures = read_count(text, "failures", BENCH_END)
    reported = [line.strip() for line in text.splitlines() if line.startswith("FAIL ")]
    if len(reported) != failures:
        raise BenchError(f"the bench counts {failures} failures but printed {len(reported)}")
    return failures, reported


def parse_reset_log(text):
    """Outputs left unknown after reset, and the lines that name them."""
    before = read_count(text, "unknown_outputs_before_reset", RESET_END)
    after = read_count(text, "unknown_outputs_after_reset", RESET_END)
    if before == 0:
        raise BenchError("every output was known before reset, so the test shows nothing about reset")
    reported = [line.strip() for line in text.splitlines() if line.startswith("unknown output ")]
    if len(reported) != after:
        raise BenchError(f"the reset test counts {after} unknown outputs but named {len(reported)}")
    return after, reported


def run_tool(command, log):
    """Run one tool from the project's root and keep its output in log."""
    print("running " + " ".join(str(word) for word in command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; point it at an empty folder for the run's files")
    folder = pathlib.Path(folder).resolve()
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # compile and run each testbench
    logs = {}
    for name, top, marker in RUNS:
        image = folder / f"{name}.vvp"
        source = f"{TESTBENCHES}/{top}.sv"
        run_tool(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, DESIGN, source],
                 folder / f"{name}_compile.log")
        logs[name] = run_tool(["vvp", "-n", str(image)], folder / f"{name}.log")

    # read both figures before printing either
    failures, failed_checks = parse_bench_log(logs["bench"])
    unknown, unknown_outputs = parse_reset_log(logs["reset"])
    for line in failed_checks[:SHOWN_FAILURES] + unknown_outputs:
        print(line)
    if len(failed_checks) > SHOWN_FAILURES:
        print(f"{len(failed_checks) - SHOWN_FAILURES} more failed checks in {folder / 'bench.log'}")
    print(f"failures = {failures}")
    print(f"unknown_outputs_after_reset = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"Error: {error}")
