"""Sequencer RTL in Icarus: the self-checking run, and the same run on a deliberately broken copy."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_check(rtl_dir, work):
    binary = work / "seq_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "seq_check.sv"),
                    str(rtl_dir / "seq.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    if "failures" not in figures or "checks" not in figures:
        raise AssertionError("the check printed no figures:\n" + result.stdout)
    return int(figures["checks"]), int(figures["failures"]), result.stdout


def test_sequencer_passes(tmp_path):
    checks, failures, output = run_check(ROOT / "rtl", tmp_path)
    assert checks > 300
    assert failures == 0, output


def test_ungated_read_enable_is_caught(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "seq_ungated.patch")], cwd=tmp_path, check=True)
    checks, failures, _ = run_check(copy, tmp_path)
    assert failures > 0


def test_missing_source_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_check(tmp_path, tmp_path)
