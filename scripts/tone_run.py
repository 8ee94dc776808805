#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tone_run.py  one tone run in a copy of the tree, optionally with a trace change
# ----------------------------------------------------------------------------
"""Copy the tree, apply a trace patch if named, and run the tone bench there.

Each run works in its own folder, build/tone/RUN/, so several runs go side by
side on the cores. A trace patch (benches/trace/NAME.patch) is one circuit
change for finding the cause of a distortion; it is applied to the copy
only, never to the product. The copy builds its own RTL image and the GDS of
every drawn cell that the bench holds (the Makefile's build/gds targets), so
that signoff extracts the copy's drawn op-amp and network with Magic and
simulates those netlists. The bench's figures are printed at the end with the
CPU seconds of the run.

--check stops short of the tone run: the copy is built, signoff extracts the
drawn cells, and ngspice reads the whole-circuit deck on those netlists and
finds its operating point, without the trim search, the model and the
transient. It tells in about 20 CPU seconds whether a copy (a trace patch,
a changed layout) gets as far as ngspice, before a run of hours.
"""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
CONFIG = "benches/tone.toml"
BENCH = "tone"
RTL_IMAGE = "build/rtl/adc_ctrl.vvp"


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


def set_command(tree, samples, freq, check=False):
    config = tree / "benches" / "tone.toml"
    text = config.read_text()
    old = 'command = "python3 scripts/tone_bench.py"'
    if text.count(old) != 1:
        raise RunError("benches/tone.toml has no single tone_bench command line")
    new = (f'command = "python3 scripts/tone_bench.py --samples {samples} --freq {freq:.9g}'
           + ' --check' * check + '"')
    config.write_text(text.replace(old, new))


def read_config(tree, name, seen=()):
    """A signoff configuration and its includes (paths from the tree's root), as tables."""
    if name in seen:
        raise RunError(f"{name} includes itself")
    try:
        table = tomllib.loads((tree / name).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {name}: {error}") from None
    includes = table.get("include", [])
    tables = [table]
    for other in [includes] if isinstance(includes, str) else includes:
        tables += read_config(tree, other, (*seen, name))
    return tables


def drawn_layouts(tree):
    """{cell: GDS path} of the tone bench's cells that have a layout, in the bench's order.

    signoff simulates such a cell from Magic's extraction of its layout, so
    the copy must build that layout. A [[cell]]'s own layout key comes before
    [library]'s pattern, and "" takes the pattern away.
    """
    tables = read_config(tree, CONFIG)
    pattern = next((table["library"]["layout"] for table in tables
                    if "layout" in table.get("library", {})), "")
    own = {cell["name"]: cell["layout"] for table in tables for cell in table.get("cell", [])
           if "layout" in cell}
    benches = [bench for table in tables for bench in table.get("bench", [])
               if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise RunError(f"{CONFIG} has no single bench {BENCH}")
    layouts = {cell: own.get(cell, pattern.replace("{cell}", cell))
               for cell in benches[0].get("cell", [])}
    return {cell: path for cell, path in layouts.items() if path}


def tail(text, lines=8):
    return "\n".join(text.strip().splitlines()[-lines:])


def build_copy(tree):
    """Build the RTL image and the drawn cells' GDS in the copy, with the Makefile's rules.

    The RTL image is built here so that a trace of the logic takes effect,
    and the GDS so that signoff extracts the copy's own drawing. A cell that
    does not build stops the run before signoff starts.
    """
    build = subprocess.run(["make", "-s", RTL_IMAGE], cwd=tree, capture_output=True, text=True)
    if build.returncode != 0:
        raise RunError(f"the RTL image ({RTL_IMAGE}) does not build in the copy:\n"
                       + tail(build.stdout + build.stderr))
    built = {}
    for cell, gds in drawn_layouts(tree).items():
        build = subprocess.run(["make", "-s", gds], cwd=tree, capture_output=True, text=True)
        if build.returncode != 0 or not (tree / gds).is_file():
            raise RunError(f"the drawn cell {cell} does not build in the copy (make {gds}, "
                           f"exit {build.returncode}):\n" + tail(build.stdout + build.stderr))
        built[cell] = gds
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=512)
    parser.add_argument("--freq", type=float, default=39.0625e3)
    parser.add_argument("--trace", default="", help="name of a patch in benches/trace")
    parser.add_argument("--check", action="store_true",
                        help="build and extract the copy and let ngspice read the whole-circuit "
                             "deck and find its operating point, then stop (about 20 CPU s); "
                             "no trim search, model or transient, so no figures of the tone")
    args = parser.parse_args(argv)

    name = (f"{args.corner}_{args.samples}" + (f"_{args.trace}" if args.trace else "")
            + ("_check" if args.check else ""))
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
        set_command(tree, args.samples, args.freq, args.check)
        drawn = build_copy(tree)
        out = folder / "sim"
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner,
                   "--samples", "0", "-j", "1", "--out", str(out)]
        with open(folder / "signoff.log", "w") as log:
            status = subprocess.run(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        logs = sorted(out.glob(f"**/{BENCH}/{args.corner}/command.log"))
        if len(logs) != 1:
            raise RunError(f"signoff ran no tone bench (exit {status.returncode}, "
                           f"{len(logs)} command.log under {out}):\n"
                           + tail((folder / "signoff.log").read_text(errors="replace")))
        text = logs[0].read_text()
        figures = [line.strip() for line in text.splitlines() if FIGURE.match(line.strip())]
        wanted = "deck_nodes" if args.check else "hd2_dbc"
        if status.returncode != 0 or not any(line.startswith(wanted + " ") for line in figures):
            raise RunError(f"the tone bench failed (signoff exit {status.returncode}):\n"
                           + tail(text, 15))
    except RunError as error:
        print(f"tone_run: {error}", file=sys.stderr)
        return 1
    print(f"run = {name}")
    print("drawn cells built and extracted in the copy: " + " ".join(drawn))
    for line in figures:
        print(line)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
