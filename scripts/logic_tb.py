#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_tb.py  Icarus run of the adc_ctrl bench
# ----------------------------------------------------------------------------
"""Compile and run the adc_ctrl self-checking bench, print its two figures.

The bench compares every output with its own reference model and counts
unknown outputs after reset. Its last line is the summary read here. Any run
without that line is an error, and no figure is printed.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/adc_ctrl.sv", "tests/logic/adc_ctrl_tb.sv"]
TOP = "adc_ctrl_tb"
COMPILE_SECONDS = 60
RUN_SECONDS = 120

SUMMARY = re.compile(
    r"^logic_tb summary: checks=(\d+) failures=(\d+) unknown_outputs=(\d+)$")


class BenchError(Exception):
    pass


def parse_summary(text):
    """Checks, failures and unknown outputs from the bench's log."""
    found = [match.groups() for match in map(SUMMARY.match, text.splitlines()) if match]
    if not found:
        raise BenchError("no summary line in the bench log")
    if len(found) > 1:
        raise BenchError(f"{len(found)} summary lines in the bench log, expected one")
    checks, failures, unknown = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError("the bench made no checks")
    return checks, failures, unknown


def run(command, seconds, log):
    """Run one tool, keep its output in log, fail on error or time-out."""
    name = pathlib.Path(command[0]).name
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran longer than {seconds} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{name} exited with {result.returncode}:\n{tail}")
    return result.stdout


def run_bench(directory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise BenchError(f"missing source {source}")

    image = directory / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", TOP, *SOURCES],
        COMPILE_SECONDS, directory / "logic_tb_compile.log")
    return run(["vvp", "-n", str(image)], RUN_SECONDS, directory / "logic_tb.log")


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_DIR"):
            directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
            directory.mkdir(parents=True, exist_ok=True)
            text = run_bench(directory)
        else:
            with tempfile.TemporaryDirectory() as folder:
                text = run_bench(pathlib.Path(folder))
        checks, failures, unknown = parse_summary(text)
    except BenchError as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        return 1

    # Mismatch lines go to the log of the run, the figures last.
    for line in text.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
