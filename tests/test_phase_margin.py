"""The phase margin script that runs after the write bench and the read slice, on stand-in logs
and limit tables."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "phase_margin.py"


def run(tmp_path, log="phase_margin_write.txt", limits="phase_margin_limits.txt", corner="ss",
        log_text=None, limits_text=None, environment=None):
    """The script's figures, exit status and errors, with the log and the table as given."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if log is not None:
        text = log_text if log_text is not None else (CASES / log).read_text()
        (folder / "run.log").write_text(text)
    table = tmp_path / "clock_limits.txt"
    if limits is not None:
        table.write_text(limits_text if limits_text is not None else (CASES / limits).read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    env.update(environment or {})
    result = subprocess.run([sys.executable, str(SCRIPT), "--limits", str(table)], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=30)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, result.returncode, result.stderr


def test_write_known_answer(tmp_path):
    figures, status, errors = run(tmp_path)
    assert status == 0, errors
    # 4.0 ns high less 3.25 ns needed, a 9.0 ns period less 7.5 ns
    assert figures == pytest.approx({"write_high_margin_ns": 0.75, "write_period_margin_ns": 1.5},
                                    abs=1e-4)


def test_read_known_answer(tmp_path):
    figures, status, errors = run(tmp_path, log="phase_margin_read.txt")
    assert status == 0, errors
    # 2.5 ns high less 2.0 ns needed, 1.5 ns low less 0.4 ns
    assert figures == pytest.approx({"read_high_margin_ns": 0.5, "read_low_margin_ns": 1.1},
                                    abs=1e-4)


def test_corner_picks_its_row(tmp_path):
    figures, status, _ = run(tmp_path, corner="tt")
    assert status == 0
    assert figures == pytest.approx({"write_high_margin_ns": -0.25, "write_period_margin_ns": -1.5},
                                    abs=1e-4)


def test_need_above_its_limit_gives_a_negative_margin(tmp_path):
    text = (CASES / "phase_margin_read.txt").read_text().replace(
        "read_low_need_ns = 0.4", "read_low_need_ns = 1000")
    figures, status, _ = run(tmp_path, log_text=text)
    assert status == 0
    assert figures["read_low_margin_ns"] == pytest.approx(-998.5, abs=1e-4)


# a missing or garbled log

@pytest.mark.parametrize("log, line", [
    ("phase_margin_write.txt", "write_high_need_ns = 3.25"),
    ("phase_margin_write.txt", "write_cycle_need_ns = 7.5"),
    ("phase_margin_read.txt", "read_high_need_ns = 2.0"),
    ("phase_margin_read.txt", "read_low_need_ns = 0.4"),
])
def test_missing_need_fails(tmp_path, log, line):
    text = (CASES / log).read_text().replace(line + "\n", "")
    figures, status, errors = run(tmp_path, log_text=text)
    assert status != 0 and figures == {}
    assert "missing" in errors


@pytest.mark.parametrize("value", ["nan", "3.2.5", "inf", "x"])
def test_garbled_need_fails(tmp_path, value):
    text = (CASES / "phase_margin_write.txt").read_text().replace(
        "write_high_need_ns = 3.25", f"write_high_need_ns = {value}")
    figures, status, _ = run(tmp_path, log_text=text)
    assert status != 0 and figures == {}


def test_need_printed_twice_fails(tmp_path):
    text = (CASES / "phase_margin_write.txt").read_text() + "write_high_need_ns = 2.0\n"
    figures, status, _ = run(tmp_path, log_text=text)
    assert status != 0 and figures == {}


def test_log_of_no_bench_fails(tmp_path):
    text = "errors = 0\nlen_margin_ns = 0.24\n"
    figures, status, _ = run(tmp_path, log_text=text)
    assert status != 0 and figures == {}


def test_log_of_both_benches_fails(tmp_path):
    text = ((CASES / "phase_margin_write.txt").read_text()
            + (CASES / "phase_margin_read.txt").read_text())
    figures, status, _ = run(tmp_path, log_text=text)
    assert status != 0 and figures == {}


def test_missing_log_fails(tmp_path):
    figures, status, _ = run(tmp_path, log=None)
    assert status != 0 and figures == {}


# a missing or garbled table, or a corner that it lacks

def test_missing_table_fails(tmp_path):
    figures, status, _ = run(tmp_path, limits=None)
    assert status != 0 and figures == {}


def test_missing_corner_fails(tmp_path):
    figures, status, errors = run(tmp_path, corner="ff")
    assert status != 0 and figures == {}
    assert "ff" in errors


@pytest.mark.parametrize("old, new", [
    ("ss  4.0  2.5   1.5  9.0", "ss  4.0  2.5   1.5"),
    ("ss  4.0  2.5   1.5  9.0", "ss  4.0  2.5   1.5  9.0  1.0"),
    ("ss  4.0  2.5   1.5  9.0", "ss  4.0  2.5   1,5  9.0"),
    ("ss  4.0  2.5   1.5  9.0", "ss  4.0  2.5   nan  9.0"),
    ("ss  4.0  2.5   1.5  9.0", "ss  4.0  2.5   -1.5  9.0"),
    ("tt  3.0  2.25  1.2  6.0", "ss  3.0  2.25  1.2  6.0"),
])
def test_garbled_table_fails(tmp_path, old, new):
    text = (CASES / "phase_margin_limits.txt").read_text()
    assert old in text
    figures, status, _ = run(tmp_path, limits_text=text.replace(old, new))
    assert status != 0 and figures == {}


def test_table_of_comments_only_fails(tmp_path):
    figures, status, _ = run(tmp_path, limits_text="# corner  write_high_ns\n\n")
    assert status != 0 and figures == {}


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_DIR"])
def test_unset_environment_fails(tmp_path, name):
    figures, status, _ = run(tmp_path, environment={name: ""})
    assert status != 0 and figures == {}


def test_project_table_has_every_corner(tmp_path):
    text = (ROOT / "model" / "clock_limits.txt").read_text()
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        figures, status, errors = run(tmp_path, corner=corner, limits_text=text)
        assert status == 0, errors
        assert set(figures) == {"write_high_margin_ns", "write_period_margin_ns"}
