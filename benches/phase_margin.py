#!/usr/bin/env python3
"""The margin of the typed clock limits over one run's phase needs. It runs after each run of the
write bench or the read slice, reads the needs that the run printed in $SIGNOFF_DIR/run.log and
the limits of its corner from model/clock_limits.txt, and prints each limit less its need."""
import argparse
import math
import os
import pathlib
import re
import sys

import model

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# margin printed: (limit column, need printed by the bench)
MARGINS = {
    "write": {"write_high_margin_ns": ("write_high_ns", "write_high_need_ns"),
              "write_period_margin_ns": ("period_ns", "write_cycle_need_ns")},
    "read": {"read_high_margin_ns": ("read_high_ns", "read_high_need_ns"),
             "read_low_margin_ns": ("low_ns", "read_low_need_ns")},
}


class MarginError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MarginError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MarginError(f"{what} is not finite: {text!r}")
    return value


def read_limits(path, corner):
    """The corner's limits from the table, in ns, read as the model bench reads them."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MarginError(f"cannot read the clock limits: {error}") from None
    try:
        return model.read_limits(text, corner, str(path))
    except model.BenchError as error:
        raise MarginError(str(error)) from None


def read_needs(path):
    """The phase needs that the run printed, each printed once."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MarginError(f"cannot read the run's log: {error}") from None
    needs = {}
    wanted = {need for margins in MARGINS.values() for _, need in margins.values()}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in wanted:
            continue
        if match[1] in needs:
            raise MarginError(f"{match[1]} is printed twice in {path}")
        needs[match[1]] = number(match[2], match[1])
    return needs


def margins(needs, limits):
    """The margins of the bench whose needs the run printed."""
    printed = [bench for bench, rows in MARGINS.items()
               if any(need in needs for _, need in rows.values())]
    if len(printed) != 1:
        raise MarginError("the run printed the needs of no bench or of both" if not printed
                          else "the run printed the needs of both benches")
    result = {}
    for name, (column, need) in MARGINS[printed[0]].items():
        if need not in needs:
            raise MarginError(f"{need} is missing from the run's log")
        result[name] = limits[column] - needs[need]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(model.LIMITS_TABLE), help="the typed clock limits")
    args = parser.parse_args(argv)
    try:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not corner or not folder:
            raise MarginError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")
        limits = read_limits(args.limits, corner)
        result = margins(read_needs(pathlib.Path(folder) / "run.log"), limits)
    except MarginError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
