#!/usr/bin/env python3
"""Run the sizing benches at one size point: point.py [--samples N] [--corners C,..] [--benches B,..] NAME=VALUE ..."""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULTS = ROOT / "sizing" / "sizes.sp"
POINT = ROOT / "build" / "sizing" / "sizes.sp"


def write_sizes(overrides):
    text = DEFAULTS.read_text()
    for name, value in overrides.items():
        text, count = re.subn(rf"\b{name}=[^\s]+", f"{name}={value}", text)
        if count != 1:
            sys.exit(f"point.py: no single size named {name} in {DEFAULTS}")
    POINT.parent.mkdir(parents=True, exist_ok=True)
    POINT.write_text("* written by sizing/point.py from sizing/sizes.sp\n" + text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", default="0")
    parser.add_argument("--corners", default="ss_cold,fs_cold,tt,sf_cold,ff_hot")
    parser.add_argument("--benches", default="write_probe,rsnm,leak_probe")
    parser.add_argument("--label", default="point")
    parser.add_argument("sizes", nargs="*")
    args = parser.parse_args()
    write_sizes(dict(item.split("=", 1) for item in args.sizes))
    command = ["signoff", "sim", "sizing/sizing.toml", *args.benches.split(","),
               "--corner", args.corners, "--samples", args.samples, "-j", "4",
               "--out", f"build/sizing/{args.label}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(" ".join(args.sizes) or "defaults")
    print(result.stdout + result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
