#!/usr/bin/env python3
"""Read margin of the 5T and the iso-area 6T at each corner, as an RST list-table."""
import argparse
import math
import pathlib
import re
import statistics
import sys

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURES = ("rsnm_mv", "rsnm6t_mv")
MIN_SAMPLES = 30
SAMPLE_DIR = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<number>\d+)$")


class TableError(Exception):
    pass


def read_log(path):
    """The two figures that one run printed, each exactly once."""
    if not path.is_file():
        raise TableError(f"{path}: no run log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or name not in FIGURES:
            continue
        if name in found:
            raise TableError(f"{path}: {name} printed twice")
        try:
            number = float(value.strip())
        except ValueError:
            raise TableError(f"{path}: garbled line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise TableError(f"{path}: {name} is {value.strip()}")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def read_runs(folder):
    """Per corner, the list of (rsnm_mv, rsnm6t_mv) of its mismatch samples."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder")
    samples = {corner: [] for corner in CORNERS}
    for run in sorted(folder.iterdir()):
        match = SAMPLE_DIR.match(run.name)
        if not run.is_dir() or not match or match["corner"] not in samples:
            continue
        figures = read_log(run / "run.log")
        samples[match["corner"]].append(tuple(figures[name] for name in FIGURES))
    return samples


def margin(values):
    mean = statistics.mean(values)
    return mean, mean - 3 * statistics.stdev(values)


def summarize(samples, min_samples=MIN_SAMPLES):
    rows = []
    for corner in CORNERS:
        runs = samples.get(corner, [])
        if len(runs) < min_samples:
            raise TableError(f"{corner}: {len(runs)} samples, at least {min_samples} needed")
        five = margin([run[0] for run in runs])
        six = margin([run[1] for run in runs])
        rows.append((corner, len(runs)) + five + six)
    return rows


def rst_table(rows):
    header = ("corner", "samples", "5T mean (mV)", "5T mean - 3 sigma (mV)",
              "6T mean (mV)", "6T mean - 3 sigma (mV)")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + [(corner, str(count)) + tuple(f"{value:.1f}" for value in values)
                             for corner, count, *values in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the rsnm bench's run folders, spec/rsnm of a signoff sim")
    args = parser.parse_args(argv)
    try:
        rows = summarize(read_runs(args.runs))
    except TableError as error:
        print(f"rsnm_table: {error}", file=sys.stderr)
        return 1
    print(rst_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
