#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_compare.py  side-by-side bench CPU of two commits
# ----------------------------------------------------------------------------
"""Run the same benches of two commits at the same time and compare their CPU.

Each commit is exported from git into its own clean copy under build/ and built
with `make all`. Every bench of both copies then runs with `signoff sim` at one
corner, all jobs at once, so that both commits see the same machine load. The
CPU of a job is the user plus system time of signoff and all its children.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import cpu_sum  # noqa: E402

BENCHES = ["dc_quarter", "wake", "supply_ramp", "power"]


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------
# copies
# ----------------------------------------------------------------------------
def resolve(commit):
    done = subprocess.run(["git", "rev-parse", "--verify", f"{commit}^{{commit}}"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        raise CompareError(f"unknown commit {commit}")
    return done.stdout.strip()


def export(commit, folder):
    """Clean copy of a commit, built with make all."""
    if folder.exists():
        subprocess.run(["rm", "-rf", str(folder)], check=True)
    folder.mkdir(parents=True)
    archive = subprocess.Popen(["git", "archive", commit], cwd=ROOT, stdout=subprocess.PIPE)
    unpack = subprocess.run(["tar", "-x", "-C", str(folder)], stdin=archive.stdout)
    archive.stdout.close()
    if archive.wait() or unpack.returncode:
        raise CompareError(f"git archive of {commit} failed")
    with open(folder / "make.log", "w") as log:
        if subprocess.run(["make", "all"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise CompareError(f"make all failed in {folder}, see {folder / 'make.log'}")


# ----------------------------------------------------------------------------
# jobs
# ----------------------------------------------------------------------------
def command(bench, corner, out):
    return ["signoff", "sim", "signoff/adc.toml", bench, "--corner", corner,
            "--samples", "0", "-j", "1", "--out", str(out)]


def run_jobs(jobs, parallel):
    """Run (key, cwd, argv, log) jobs, at most `parallel` at once. Returns {key: cpu seconds}."""
    waiting, running, cpu = list(jobs), {}, {}
    while waiting or running:
        while waiting and len(running) < parallel:
            key, cwd, argv, log = waiting.pop(0)
            with open(log, "w") as stream:
                process = subprocess.Popen(argv, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                           stdin=subprocess.DEVNULL)
            running[process.pid] = (key, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        key, log = running.pop(pid)
        if os.waitstatus_to_exitcode(status):
            raise CompareError(f"{' '.join(key)} failed, see {log}")
        cpu[key] = usage.ru_utime + usage.ru_stime
    return cpu


def run_counts(out):
    """Time points and iterations from every ngspice log of a signoff sim folder that prints them."""
    total = {"accepted": 0, "rejected": 0, "iterations": 0}
    for log in pathlib.Path(out).glob("spec/*/*/*.log"):
        for name, value in cpu_sum.counts(log.read_text(errors="replace")).items():
            total[name] += value
    return total


def figures(out):
    """The 'name = number' and code lines of a bench's logs, for a side-by-side check."""
    lines = []
    for log in sorted(pathlib.Path(out).glob("spec/*/*/*.log")):
        if log.name in ("command.log", "run.log"):
            lines += [line.strip() for line in log.read_text(errors="replace").splitlines()
                      if re.match(r"^(codes:|[a-z_][a-z0-9_]* = \S+$)", line.strip())]
    return lines


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("old", help="commit of the reference design")
    parser.add_argument("new", help="commit of the changed design")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=8, help="signoff sim jobs at once")
    parser.add_argument("--folder", default="build/cpu_compare", help="copies and runs, under the project")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise CompareError("--jobs must be at least 1")
        folder = (ROOT / args.folder).resolve()
        commits = {"old": resolve(args.old), "new": resolve(args.new)}
        copies = {}
        for side, commit in commits.items():
            copies[side] = folder / f"{side}-{commit[:7]}"
            export(commit, copies[side])

        jobs = []
        for bench in args.benches:
            for side in commits:
                out = copies[side] / "build" / "cpu" / bench
                jobs.append(((side, bench), copies[side], command(bench, args.corner, out),
                             copies[side] / f"cpu_{bench}.log"))
        started = time.time()
        cpu = run_jobs(jobs, args.jobs)
        wall = time.time() - started
    except (CompareError, OSError, subprocess.CalledProcessError) as error:
        print(f"cpu_compare: {error}", file=sys.stderr)
        return 1

    print(f"old {commits['old'][:7]}, new {commits['new'][:7]}, corner {args.corner}, "
          f"{len(jobs)} jobs, {args.jobs} at once, {wall / 60:.1f} min wall")
    print(f"{'bench':<12} {'old_s':>8} {'new_s':>8} {'ratio':>6}  "
          f"{'old_points':>10} {'new_points':>10} {'old_iter':>9} {'new_iter':>9}  figures")
    for bench in args.benches:
        old, new = cpu[("old", bench)], cpu[("new", bench)]
        counts = {side: run_counts(copies[side] / "build" / "cpu" / bench) for side in commits}
        same = figures(copies["old"] / "build" / "cpu" / bench) == figures(copies["new"] / "build" / "cpu" / bench)

        def shown(side, name):
            return str(counts[side][name]) if counts[side][name] else "-"

        print(f"{bench:<12} {old:>8.1f} {new:>8.1f} {new / old:>6.3f}  "
              f"{shown('old', 'accepted'):>10} {shown('new', 'accepted'):>10} "
              f"{shown('old', 'iterations'):>9} {shown('new', 'iterations'):>9}  "
              f"{'same' if same else 'differ'}")
    for bench in args.benches:
        pairs = [figures(copies[side] / "build" / "cpu" / bench) for side in commits]
        for old_line, new_line in zip(*pairs):
            if old_line != new_line:
                print(f"  {bench}: {old_line}  ->  {new_line}")
        if len(pairs[0]) != len(pairs[1]):
            print(f"  {bench}: {len(pairs[0])} figure lines against {len(pairs[1])}")
    total_old = sum(cpu[("old", bench)] for bench in args.benches)
    total_new = sum(cpu[("new", bench)] for bench in args.benches)
    print(f"{'total':<12} {total_old:>8.1f} {total_new:>8.1f} {total_new / total_old:>6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
