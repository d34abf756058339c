#!/usr/bin/env python3
"""Write the pattern bench's inputs as PWL sources (benches/pattern_stimulus.sp); --check compares."""
import argparse
import pathlib
import sys

WORDS = 16
BITS = 16
ADDRESS_BITS = 4

# what each group of 16 cycles writes, None for reads
PHASES = ["checkerboard", None, "inverse", None, "walking", None, None]

# the read of word 0 that follows the last checked read, up to the end of the run
CYCLES = WORDS * len(PHASES) + 1

OUTPUT = pathlib.Path(__file__).resolve().with_name("pattern_stimulus.sp")
POINTS_PER_LINE = 4


def written(cycle):
    phase = cycle // WORDS
    return PHASES[phase] if phase < len(PHASES) else None


def inputs(cycle):
    """Levels (0 or 1) of every input for one cycle, keyed by source node."""
    word = cycle % WORDS
    pattern = written(cycle)
    levels = {"we_s": int(pattern is not None)}
    for bit in range(ADDRESS_BITS):
        levels[f"a{bit}_s"] = (word >> bit) & 1
    for bit in range(BITS):
        checker = (word + bit) % 2
        if pattern == "checkerboard":
            level = checker
        elif pattern == "inverse":
            level = 1 - checker
        elif pattern == "walking":
            level = int(word == bit)
        else:
            level = 0
        levels[f"d{bit}_s"] = level
    return levels


def voltage(level):
    return "{vdd}" if level else "0"


# Times stay expressions of tclk, tstart, tskew and tedge, so that a run with tclk overridden
# (the 150 MHz row) moves every edge without a new file.
def pwl_points(node, cycles=CYCLES):
    """(time, value) pairs for one node; cycle n's inputs change tskew after CLK rise n-1."""
    first = inputs(0)[node]
    points = [("0", voltage(first))]
    level = first
    for cycle in range(1, cycles):
        new = inputs(cycle)[node]
        if new != level:
            rise = cycle - 1
            points.append((f"{{change({rise})}}", voltage(level)))
            points.append((f"{{change({rise}) + tedge}}", voltage(new)))
            level = new
    return points


def source_lines(name, node, points):
    lines = []
    for start in range(0, len(points), POINTS_PER_LINE):
        chunk = " ".join(f"{time} {value}" for time, value in points[start:start + POINTS_PER_LINE])
        lines.append(("+ " if lines else f"{name} {node} 0 pwl(") + chunk)
    lines[-1] += ")"
    return lines


def deck(cycles=CYCLES):
    lines = [
        "* pattern bench inputs, written by benches/pattern_stimulus.py (edit that, not this)",
        ".func change(k) {tstart + k*tclk + tskew}",
        "",
        "* write enable and address",
    ]
    nodes = ["we_s"] + [f"a{bit}_s" for bit in range(ADDRESS_BITS)]
    for node in nodes:
        lines += source_lines("v" + node.removesuffix("_s"), node, pwl_points(node, cycles))
    lines += ["", "* data"]
    for bit in range(BITS):
        node = f"d{bit}_s"
        lines += source_lines(f"vd{bit}", node, pwl_points(node, cycles))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if the file is out of date")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args(argv)
    text = deck()
    if args.check:
        if not args.output.is_file() or args.output.read_text() != text:
            print(f"{args.output} is out of date; run {pathlib.Path(__file__).name}", file=sys.stderr)
            return 1
        return 0
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
