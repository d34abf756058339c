"""Sequencer RTL and the macro's model in Icarus, on the project's RTL and on deliberately broken copies."""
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


# the power-up bench and the model's benches

FAULTS = ROOT / "tests" / "faults"


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def run_bench(bench, sources, work, *plusargs):
    binary = work / (bench.stem + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def broken_copy(patch, work):
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, work / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=work, check=True)
    return work


def run_reset(root, work):
    code, output = run_bench(ROOT / "benches" / "seq_reset.sv", [root / "rtl" / "seq.sv"], work)
    assert code == 0, output
    return figures_of(output)


LIMITS = ROOT / "model" / "clock_limits.txt"


def run_seq_bench(root, work, params=CASES / "model_params_tt.txt"):
    code, output = run_bench(ROOT / "benches" / "seq_bench.sv",
                             [root / "model" / "seastore.sv", root / "rtl" / "seq.sv"], work,
                             f"+params={params}", f"+limits={LIMITS}")
    assert code == 0, output
    return figures_of(output), output


def run_model_read(work, params, *plusargs, limits=LIMITS):
    limits_plusargs = [f"+limits={limits}"] if limits else []
    return run_bench(ROOT / "benches" / "model_read.sv",
                     [ROOT / "model" / "seastore.sv", ROOT / "rtl" / "seq.sv"], work,
                     f"+params={params}", *limits_plusargs, *plusargs)


def test_reset_has_no_unknowns(tmp_path):
    figures = run_reset(ROOT, tmp_path)
    assert figures["samples"] > 2000
    assert figures["unknowns"] == 0


def test_reset_counts_an_ungated_enable(tmp_path):
    copy = broken_copy(CASES / "seq_ungated.patch", tmp_path)
    assert run_reset(copy, tmp_path)["unknowns"] > 0


def test_seq_bench_passes(tmp_path):
    figures, output = run_seq_bench(ROOT, tmp_path)
    assert figures["checks"] > 5000
    assert figures["failures"] == 0, output


def test_seq_bench_catches_the_planted_fault(tmp_path):
    copy = broken_copy(FAULTS / "seq_data_negedge.patch", tmp_path)
    figures, _ = run_seq_bench(copy, tmp_path)
    assert figures["failures"] > 0


def test_model_read_example_corner(tmp_path):
    code, output = run_model_read(tmp_path, CASES / "model_params_tt.txt", "+vdd=1.8", "+vddl=0.8")
    assert code == 0, output
    figures = figures_of(output)
    assert figures["rise_ns"] == pytest.approx(2.302 + 0.254, abs=0.002)
    assert figures["fall_ns"] == pytest.approx(2.302 + 0.223, abs=0.002)
    assert figures["access_ns"] == pytest.approx(2.556, abs=0.002)
    assert figures["read_errors"] == 0


def test_model_read_slow_wordline_and_falling_edge(tmp_path):
    code, output = run_model_read(tmp_path, CASES / "model_params_wordline.txt")
    assert code == 0, output
    figures = figures_of(output)
    assert figures["rise_ns"] == pytest.approx(1.50 + 0.24 + 0.35, abs=0.002)
    assert figures["fall_ns"] == pytest.approx(1.50 + 0.24 + 0.50, abs=0.002)
    assert figures["access_ns"] == pytest.approx(2.24, abs=0.002)


def test_model_read_spoilt_by_high_vddl_fails(tmp_path):
    code, output = run_model_read(tmp_path, CASES / "model_params_tt.txt", "+vddl=1.2")
    assert code != 0
    assert figures_of(output)["read_errors"] == 48


def test_model_read_unknown_with_vdd_out_of_range(tmp_path):
    code, output = run_model_read(tmp_path, CASES / "model_params_tt.txt", "+vdd=2.0")
    assert code != 0
    assert figures_of(output)["read_errors"] == 48


@pytest.mark.parametrize("params", ["model_params_garbled.txt", "model_params_misspelt.txt",
                                    "model_params_short.txt", "no_such_file.txt"])
def test_model_rejects_a_bad_parameter_file(tmp_path, params):
    code, output = run_model_read(tmp_path, CASES / params)
    assert code != 0
    assert "access_ns" not in output
    assert "FATAL" in output


def test_model_needs_a_parameter_file(tmp_path):
    code, output = run_bench(ROOT / "benches" / "model_read.sv",
                             [ROOT / "model" / "seastore.sv", ROOT / "rtl" / "seq.sv"], tmp_path)
    assert code != 0
    assert "access_ns" not in output


def test_model_enforces_the_typed_limits_of_its_corner(tmp_path):
    code, output = run_model_read(tmp_path, CASES / "model_params_tt.txt",
                                  limits=CASES / "clock_limits_known.txt")
    assert code == 0, output
    figures = figures_of(output)
    assert [figures[name] for name in ("write_high_limit_ns", "read_high_limit_ns",
                                       "low_limit_ns", "period_limit_ns")] == [3.0, 2.25, 1.2, 6.0]


@pytest.mark.parametrize("limits, message", [
    ("clock_limits_garbled.txt", "2.O is not a number"),
    ("clock_limits_short.txt", "line 3 is not a corner and four limits"),
    ("clock_limits_no_tt.txt", "no row for the corner tt"),
    ("no_such_file.txt", "cannot open"),
])
def test_model_rejects_a_bad_limits_table(tmp_path, limits, message):
    code, output = run_model_read(tmp_path, CASES / "model_params_tt.txt", limits=CASES / limits)
    assert code != 0
    assert "FATAL" in output and message in output
    assert "access_ns" not in output


def test_model_needs_a_limits_table(tmp_path):
    code, output = run_model_read(tmp_path, CASES / "model_params_tt.txt", limits=None)
    assert code != 0
    assert "FATAL" in output and "+limits=FILE" in output


def test_model_read_rejects_a_garbled_supply(tmp_path):
    code, output = run_model_read(tmp_path, CASES / "model_params_tt.txt", "+vdd=1.8V")
    assert code != 0
    assert "access_ns" not in output
