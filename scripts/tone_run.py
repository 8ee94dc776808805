#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tone_run.py  one tone run in a copy of the tree, optionally with a trace change
# ----------------------------------------------------------------------------
"""Copy the tree, apply a trace patch if named, and run the tone bench there.

Each run works in its own folder, build/tone/RUN/, so several runs go side by
side on the cores. A trace patch (benches/trace/NAME.patch) is one circuit
change for finding the cause of a distortion; it is applied to the copy
only, never to the product. The bench's figures are printed at the end with
the CPU seconds of the run.
"""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class RunError(Exception):
    pass


def tree_files(root):
    """Tracked and untracked (not ignored) files of the working tree."""
    result = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"],
                            cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("git ls-files failed: " + result.stderr.strip())
    return [name for name in result.stdout.split("\0") if name and (root / name).is_file()]


def copy_tree(root, target):
    if target.exists():
        shutil.rmtree(target)
    for name in tree_files(root):
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, destination)


def patched_paths(patch):
    """Paths that a unified diff changes, from its '+++ b/PATH' lines."""
    paths = [line[6:].split("\t")[0].strip() for line in patch.read_text().splitlines()
             if line.startswith("+++ b/")]
    if not paths:
        raise RunError(f"{patch.name} names no file to change")
    return paths


def apply_patch(tree, patch):
    """Apply a patch to the copy and fail unless every file it names changed.

    The copies lie inside the project's work tree (build/tone/), where git
    apply takes paths from the outer repository's root and skips those
    outside the current folder without an error. GIT_CEILING_DIRECTORIES
    stops git from finding that repository, so the copy is patched as a
    plain folder.
    """
    paths = patched_paths(patch)
    before = {path: (tree / path).read_bytes() if (tree / path).is_file() else None
              for path in paths}
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(pathlib.Path(tree).resolve().parent))
    result = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=tree,
                            capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise RunError(f"{patch.name} does not apply: {result.stderr.strip()}")
    unchanged = [path for path in paths if (tree / path).is_file()
                 and (tree / path).read_bytes() == before[path]]
    if unchanged:
        raise RunError(f"{patch.name} left unchanged: {', '.join(unchanged)}")


def set_command(tree, samples, freq):
    config = tree / "benches" / "tone.toml"
    text = config.read_text()
    old = 'command = "python3 scripts/tone_bench.py"'
    if text.count(old) != 1:
        raise RunError("benches/tone.toml has no single tone_bench command line")
    new = f'command = "python3 scripts/tone_bench.py --samples {samples} --freq {freq:.9g}"'
    config.write_text(text.replace(old, new))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=512)
    parser.add_argument("--freq", type=float, default=39.0625e3)
    parser.add_argument("--trace", default="", help="name of a patch in benches/trace")
    args = parser.parse_args(argv)

    name = f"{args.corner}_{args.samples}" + (f"_{args.trace}" if args.trace else "")
    folder = ROOT / "build" / "tone" / name
    tree = folder / "tree"
    try:
        patch = None
        if args.trace:
            patch = ROOT / "benches" / "trace" / f"{args.trace}.patch"
            if not patch.is_file():
                raise RunError(f"no trace patch {patch.relative_to(ROOT)}")
        copy_tree(ROOT, tree)
        if patch:
            apply_patch(tree, patch)
        set_command(tree, args.samples, args.freq)
        # the RTL's simulation image, built in the copy so that a trace of the
        # logic takes effect
        build = subprocess.run(["make", "-s", "build/rtl/adc_ctrl.vvp"], cwd=tree,
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise RunError("the RTL image does not build: " + build.stderr.strip()[-400:])
        out = folder / "sim"
        command = ["signoff", "sim", "benches/tone.toml", "tone", "--corner", args.corner,
                   "--samples", "0", "-j", "1", "--out", str(out)]
        with open(folder / "signoff.log", "w") as log:
            status = subprocess.run(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        logs = sorted(out.glob(f"**/tone/{args.corner}/command.log"))
        if len(logs) != 1:
            raise RunError(f"expected one command.log under {out}, found {len(logs)}")
        text = logs[0].read_text()
        figures = [line.strip() for line in text.splitlines() if FIGURE.match(line.strip())]
        if status.returncode != 0 or not any(line.startswith("hd2_dbc") for line in figures):
            tail = "\n".join(text.splitlines()[-15:])
            raise RunError(f"the tone bench failed (signoff exit {status.returncode}):\n{tail}")
    except RunError as error:
        print(f"tone_run: {error}", file=sys.stderr)
        return 1
    print(f"run = {name}")
    for line in figures:
        print(line)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
