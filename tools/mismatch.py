#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<number>\d+)")


class MismatchError(Exception):
    pass


def sample_folders(folder, bench, corner):
    """Each sample's run folder of one bench at one corner, by sample number from 1."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise MismatchError(f"{runs}: no runs of {bench}")
    found = {}
    for path in runs.iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if match and match["corner"] == corner:
            found[int(match["number"])] = path
    if not found:
        raise MismatchError(f"{runs}: no mismatch samples at {corner}")
    if sorted(found) != list(range(1, len(found) + 1)):
        missing = sorted(set(range(1, max(found) + 1)) - found.keys())
        raise MismatchError(f"{runs}: sample {', '.join(map(str, missing))} missing at {corner}")
    return [found[number] for number in sorted(found)]


def read_figures(path):
    """The figures that a bench's post script printed, by name; a name printed twice is refused."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: cannot read ({error})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise MismatchError(f"{path}:{number}: not a figure line")
        try:
            value = float(match["value"])
        except ValueError:
            raise MismatchError(f"{path}:{number}: not a number") from None
        if not np.isfinite(value):
            raise MismatchError(f"{path}:{number}: {match['name']} is not finite")
        if match["name"] in figures:
            raise MismatchError(f"{path}:{number}: {match['name']} printed twice")
        figures[match["name"]] = value
    return figures


def sample_values(folders, figure):
    values = []
    for folder in folders:
        figures = read_figures(folder / "post.log")
        if figure not in figures:
            raise MismatchError(f"{folder / 'post.log'}: no figure {figure}")
        values.append(figures[figure])
    return np.array(values)


def statistics(values):
    """Mean, sample standard deviation (as the sign-off's sigma statistics take it), least and largest."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} sample, at least 2 needed")
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(np.min(values)), float(np.max(values))


def table(bench, corner, count, rows):
    lines = [f"{bench} at {corner}, {count} mismatch samples",
             f"{'figure':<12} {'mean':>10} {'sigma':>10} {'least':>10} {'largest':>10}"]
    for figure, numbers in rows:
        lines.append(f"{figure:<12} " + " ".join(f"{number:10.4g}" for number in numbers))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="mean, sigma and range of figures over a bench's mismatch samples")
    parser.add_argument("folder", help="the --out folder of `signoff sim ... --samples N`")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="samples that the run must hold")
    args = parser.parse_args(argv)
    try:
        folders = sample_folders(args.folder, args.bench, args.corner)
        if len(folders) != args.samples:
            raise MismatchError(f"{len(folders)} samples at {args.corner}, {args.samples} expected")
        rows = [(figure, statistics(sample_values(folders, figure))) for figure in args.figures]
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(table(args.bench, args.corner, len(folders), rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
