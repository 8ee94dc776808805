#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_sum.py  ngspice CPU of a finished sign-off run
# ----------------------------------------------------------------------------
"""Sum the ngspice CPU time of every bench in a signoff run folder.

A plain deck's run.log holds ngspice's 'Total analysis time', which its
rusage line prints. A command bench leaves its own decks in the run folder,
and lf_coeff.run_ngspice ends each deck's log with the child's CPU time.

ngspice 45 takes its analysis time from the wall clock (436 s against 304 s
of user time for one deck on a loaded machine), so a plain deck reads high
beside other runs and leaves out parsing.
"""

import argparse
import pathlib
import re
import sys

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
CHILD_CPU = re.compile(r"^ngspice cpu: (\S+) s \(user (\S+) s, system (\S+) s\)\s*$", re.MULTILINE)
COUNTS = {
    "accepted": re.compile(r"^Accepted timepoints = (\d+)\s*$", re.MULTILINE),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)\s*$", re.MULTILINE),
    "iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.MULTILINE),
}


class CpuError(Exception):
    pass


# ----------------------------------------------------------------------------
# logs
# ----------------------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CpuError(f"{where}: unparsed time {text!r}") from None
    if not value >= 0:
        raise CpuError(f"{where}: time {text!r} is not a positive number")
    return value


def deck_seconds(log):
    """Analysis seconds of a plain deck's run.log, the last rusage line."""
    text = log.read_text(errors="replace")
    found = ANALYSIS_TIME.findall(text)
    if not found:
        if "Total analysis time" in text:
            raise CpuError(f"{log}: unparsed 'Total analysis time' line")
        raise CpuError(f"{log}: no 'Total analysis time' line, the deck prints no rusage")
    return number(found[-1], log)


def command_seconds(folder):
    """CPU seconds of every deck that a command bench wrote, from each deck's log."""
    total, decks = 0.0, sorted(folder.glob("*.sp"))
    for deck in decks:
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise CpuError(f"{deck}: no log {log.name}")
        text = log.read_text(errors="replace")
        found = CHILD_CPU.findall(text)
        if not found and "ngspice cpu:" in text:
            raise CpuError(f"{log}: unparsed 'ngspice cpu' line")
        if len(found) != 1:
            raise CpuError(f"{log}: {len(found)} 'ngspice cpu' lines, expected 1")
        total += number(found[0][0], log)
    return total, len(decks)


def counts(text):
    """Accepted and rejected time points and iterations, summed over rusage lines."""
    return {name: sum(int(value) for value in pattern.findall(text)) for name, pattern in COUNTS.items()}


def point_seconds(folder):
    """(seconds, decks) of one corner, sample or condition of a bench."""
    if (folder / "run.log").is_file():
        return deck_seconds(folder / "run.log"), 1
    if (folder / "command.log").is_file():
        return command_seconds(folder)
    raise CpuError(f"{folder}: neither run.log nor command.log")


# ----------------------------------------------------------------------------
# run folder
# ----------------------------------------------------------------------------
def bench_points(spec):
    """{bench: [point folders]} under one spec folder."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise CpuError(f"{bench}: no run")
        table[bench.name] = points
    return table


def summary(out):
    """{'rows': {bench: (seconds, decks, runs)}, 'faults': {...}} of a run folder."""
    out = pathlib.Path(out)
    if not (out / "spec").is_dir():
        raise CpuError(f"{out}: no spec folder, not a finished signoff run")
    groups = {"rows": [out / "spec"], "faults": sorted((out / "faults").glob("*/run/spec"))}
    result = {}
    for group, specs in groups.items():
        table = {}
        for spec in specs:
            for bench, points in bench_points(spec).items():
                seconds, decks, runs = table.get(bench, (0.0, 0, 0))
                for point in points:
                    more, count = point_seconds(point)
                    seconds, decks, runs = seconds + more, decks + count, runs + 1
                table[bench] = (seconds, decks, runs)
        result[group] = table
    return result


def report(result):
    lines = [f"{'bench':<14} {'group':<7} {'runs':>5} {'decks':>6} {'cpu_min':>9}"]
    for group in ("rows", "faults"):
        for bench, (seconds, decks, runs) in sorted(result[group].items()):
            lines.append(f"{bench:<14} {group:<7} {runs:>5d} {decks:>6d} {seconds / 60:>9.2f}")
    for group in ("rows", "faults"):
        total = sum(seconds for seconds, _, _ in result[group].values())
        lines.append(f"total_{group}_cpu_min = {total / 60:.2f}")
    total = sum(seconds for group in result.values() for seconds, _, _ in group.values())
    lines.append(f"total_cpu_min = {total / 60:.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", default="build/signoff/adc",
                        help="signoff run folder, or the --out folder of signoff sim")
    args = parser.parse_args(argv)
    try:
        print(report(summary(args.out)))
    except (CpuError, OSError) as error:
        print(f"cpu_sum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
