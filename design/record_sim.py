"""Runs benches through signoff sim and writes their figures to a text file under doc/runs, saying for each run
whether its blocks were their extractions or their schematics."""

import argparse
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROW = re.compile(r"^row \S+, missed ")
RESULT = re.compile(r"^(\S+) (\S+)((?: [A-Za-z_][A-Za-z0-9_]*=\S+)*): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$")
BLOCKS = ("tia_core", "postamp", "obuf", "dcoc", "bias")


def parse_figures(text):
    """The name=value pairs of one result line, or None when any part is not a finite figure."""
    figures = []
    for part in text.split(", "):
        match = FIGURE.match(part.strip())
        if not match or not math.isfinite(float(match.group(2))):
            return None
        figures.append((match.group(1), match.group(2)))
    return figures or None


def netlist_source(cells):
    """'extracted receiver' or 'schematic', from the blocks that a run's cells.spice holds."""
    text = cells.read_text()
    missing = [block for block in BLOCKS if f".subckt {block} " not in text]
    if missing:
        raise ValueError(f"{cells}: no {', '.join(missing)} in the run's cells")
    extracted = [block for block in BLOCKS if f"* {block}, extracted by Magic" in text]
    if len(extracted) == len(BLOCKS):
        return "extracted receiver"
    if not extracted:
        return "schematic"
    raise ValueError(f"{cells}: only {', '.join(extracted)} extracted")


def expected_runs(arguments):
    """Benches, corners and parameter combinations that one signoff sim call must report."""
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("--schematic", action="store_true")
    known = parser.parse_args(arguments)
    combinations = 1
    for setting in known.at:
        combinations *= len(setting.split("=", 1)[1].split(","))
    return known.benches, len(known.corner.split(",")) * combinations


def simulate(label, arguments, folder):
    """Run one signoff sim call; return its lines for the record and the number of failed runs."""
    benches, count = expected_runs(arguments)
    command = ["signoff", "sim", *arguments, "-j", "2", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    prefix = f"{label} " if label else ""
    lines, missed, failed, reported = [], [], 0, 0
    for line in result.stdout.splitlines():
        if ROW.match(line):
            missed.append(f"{prefix}{line}")
            continue
        match = RESULT.match(line)
        if not match or match.group(1) not in benches:
            continue
        reported += 1
        bench, corner, params, text = match.groups()
        heading = f"{prefix}{bench} {corner}{params}"
        figures = parse_figures(text)
        if figures is None:
            failed += 1
            lines.append(f"{heading}: FAILED {text}")
            continue
        run = folder / "spec" / bench / "_".join([corner] + [p.replace("=", "_") for p in params.split()])
        try:
            source = netlist_source(run / "cells.spice")
        except (OSError, ValueError) as error:
            failed += 1
            lines.append(f"{heading}: FAILED {error}")
            continue
        values = ", ".join(f"{name}={value}" for name, value in figures)
        lines.append(f"{heading} ({source}): {values}")
    lines += missed
    # signoff sim exits 1 when a row is missed, which a design variant may well do
    settled = result.returncode == 0 or (result.returncode == 1 and missed)
    if not settled or reported != len(benches) * count:
        failed += 1
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        lines.append(f"{prefix}{' '.join(arguments)}: FAILED with exit {result.returncode}, {reported} of "
                     f"{len(benches) * count} runs reported: {message[-1] if message else 'no output'}")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="text file to write")
    parser.add_argument("--sim", action="append", required=True,
                        help="'[LABEL:] CONFIG BENCH... --corner C,... [--at NAME=V,...] [--schematic]'")
    parser.add_argument("--note", action="append", default=[], help="a line of definitions for the record")
    parser.add_argument("--target", help="the make target that runs this command")
    arguments = parser.parse_args(argv)

    output = Path(arguments.output)
    lines, failed = [], 0
    for index, text in enumerate(arguments.sim):
        words = shlex.split(text)
        label = words.pop(0)[:-1] if words and words[0].endswith(":") else ""
        folder = ROOT / "build" / "record" / output.stem / str(index)
        more, count = simulate(label, words, folder)
        lines += more
        failed += count

    sources = {match.group(1) for line in lines if (match := re.search(r" \((extracted receiver|schematic)\): ", line))}
    summary = " and ".join(sorted(sources)) if sources else "no run"
    command = shlex.join(["python3", "design/record_sim.py", arguments.output]
                         + [word for text in arguments.sim for word in ("--sim", text)])
    made_by = f"make {arguments.target}, which runs {command}" if arguments.target else command
    with open(output, "w") as stream:
        stream.write(f"# {summary}, ngspice through signoff sim; made by {made_by}\n")
        for note in arguments.note:
            stream.write(f"# {note}\n")
        for line in lines:
            stream.write(line + "\n")
    print(output.read_text(), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
