#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_whole.py  whole-circuit deck at the corner's own trim code
# ----------------------------------------------------------------------------
"""Trim the loop filter as lf_coeff does, then run a whole-circuit deck.

The trim code is chosen at 27 C and 1.8 V on the same header and netlist, so
every process corner and mismatch sample converts with its own code. The deck
is written with its includes inlined, then its waveforms go to adc_measure.
"""

import argparse
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import adc_measure  # noqa: E402
import lf_coeff  # noqa: E402

ROOT = HERE.parent
TRIM_LINE = re.compile(r"(?im)^\.param\s+trim_code\s*=\s*\S+\s*$")
INCLUDE_LINE = re.compile(r"(?im)^\.include\s+(\S+)\s*$")
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class DeckError(Exception):
    pass


def inline(text, root, depth=0):
    """Text with every project-relative .include replaced by the file."""
    if depth > 4:
        raise DeckError("includes nest deeper than 4 levels")

    def expand(match):
        name = match.group(1).strip("'\"")
        path = root / name
        if not path.is_file():
            raise DeckError(f"missing include {name}")
        return inline(path.read_text(), root, depth + 1)

    return INCLUDE_LINE.sub(expand, text)


def whole_deck(text, header, cells, code, root):
    """Deck text with the kit header, the cells and the trim code."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise DeckError("the deck has no title line")
    title, body = lines[0], "\n".join(lines[1:])
    body, count = TRIM_LINE.subn(f".param trim_code = {code}", body)
    if count != 1:
        raise DeckError(f"expected one '.param trim_code' line, found {count}")
    body = inline(body, root).replace("$ROOT", str(root))
    return f"{title}\n.include {header}\n.include {cells}\n{body}\n"


def deck_figures(log_text):
    """The 'name = number' lines that the deck echoes itself."""
    figures = []
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                raise DeckError(f"unparsed figure line {line.strip()!r}") from None
            figures.append(line.strip())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="whole-circuit deck, relative to the project root")
    parser.add_argument("measure", nargs=argparse.REMAINDER,
                        help="arguments for adc_measure, the bench name first")
    args = parser.parse_args(argv)
    try:
        if not args.measure:
            raise DeckError("no adc_measure arguments")
        source = ROOT / args.deck
        if not source.is_file():
            raise DeckError(f"missing deck {args.deck}")
        header, cells, directory, _ = lf_coeff.environment()
        code, _ = lf_coeff.trim_search(header, cells, directory)

        deck = directory / "whole.sp"
        deck.write_text(whole_deck(source.read_text(), header, cells, code, ROOT))
        cwd = os.getcwd()
        os.chdir(directory)
        try:
            lf_coeff.run_ngspice(deck, directory / "whole.log")
        finally:
            os.chdir(cwd)
        figures = deck_figures((directory / "whole.log").read_text())
    except (DeckError, lf_coeff.BenchError) as error:
        print(f"run_whole: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    for line in figures:
        print(line)
    sys.stdout.flush()
    os.environ["SIGNOFF_DIR"] = str(directory)
    return adc_measure.main(args.measure)


if __name__ == "__main__":
    sys.exit(main())
