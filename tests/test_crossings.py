"""The crossings generator: the configuration it writes, the figures it reads back, its table."""
import importlib.util
import pathlib
import stat
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "mk" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

LIMITS = """
kind = "models"
kit = "sky130"

[models]
no_liberty = "judged by its own benches"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "rsnm"
figure = "rsnm.rsnm_mv"
min = 150
"""

CONFIG = """
include = "{limits}"

[library]
cells = ["bitcell5t", "column"]
schematic = "cells/{{cell}}.sp"

[[cell]]
name = "column"
layout = "build/layout/column.gds"

[spice]
options = "klu"

[[bench]]
name = "rsnm"
deck = "benches/rsnm.sp"

[[bench]]
name = "write"
deck = "benches/write.sp"
may_fail = ["q1", "q0"]
post = "python3 benches/phase_margin.py"

[[spec]]
name = "own_row"
figure = "write.write_ns"
max = 3

[[fault]]
patch = "tests/faults/cell_narrow_pulldown.patch"
fails = "spec:rsnm"
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "seastore.toml"
    path.write_text(CONFIG.format(limits=limits))
    return path


def test_written_config_has_the_crossings_and_no_rows(config, tmp_path):
    target = tmp_path / "out" / "crossings.toml"
    crossings.write_config(config, target)
    written = tomllib.loads(target.read_text())

    assert written["kind"] == "models" and written["kit"] == "sky130"
    assert written["models"]["no_liberty"] == "judged by its own benches"
    assert written["library"] == {"cells": ["bitcell5t", "column"], "schematic": "cells/{cell}.sp"}
    assert written["spice"] == {"options": "klu"}
    assert written["cell"] == [{"name": "column", "layout": "build/layout/column.gds"}]
    assert [bench["name"] for bench in written["bench"]] == ["rsnm", "write"]
    assert written["bench"][1]["may_fail"] == ["q1", "q0"]
    assert "post" not in written["bench"][1]
    assert "spec" not in written and "fault" not in written and "include" not in written

    corners = {corner["name"]: corner for corner in written["corner"]}
    assert len(corners) == 7 and "tt" not in corners
    assert all(corner["params"] == {"vddl": 0.8} for corner in corners.values())
    assert corners["ff_hot_1v62"]["process"] == "ff"
    assert corners["ff_hot_1v62"]["vdd"] == 1.62 and corners["ff_hot_1v62"]["temp"] == 85
    assert corners["fs_cold_1v62"]["temp"] == -40 and corners["sf_hot_1v62"]["temp"] == 85
    assert corners["ff_cold_1v98"]["vdd"] == 1.98 and "res" not in corners["ff_cold_1v98"]
    assert corners["ss_cold_1v62_rclow"]["process"] == "ss"
    assert corners["ss_cold_1v62_rclow"]["res"] == "low" and corners["ss_cold_1v62_rclow"]["cap"] == "low"
    assert corners["ff_cold_1v98_rchigh"]["res"] == "high" and corners["ff_cold_1v98_rchigh"]["cap"] == "high"


def test_project_config_reads(tmp_path):
    target = tmp_path / "crossings.toml"
    parts = crossings.write_config(ROOT / "signoff" / "seastore.toml", target)
    written = tomllib.loads(target.read_text())
    assert {"rsnm", "write", "read"} <= {bench["name"] for bench in written["bench"]}
    assert written["library"]["cells"] == parts["library"]["cells"]
    # a deck named by one of [vars] still finds it
    assert written["vars"] == parts["vars"] and written["vars"]["power_deck"] == "benches/power.sp"


def test_config_without_benches_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('kind = "models"\nkit = "sky130"\n[library]\ncells = ["column"]\n')
    with pytest.raises(ValueError):
        crossings.read_config(path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_config(tmp_path / "absent.toml")


def test_figures_are_read_from_their_own_line():
    output = ("rsnm tt: rsnm_mv=300\n"
              "rsnm ss_cold_1v62: lobe_q0_mv=291.41, lobe_q1_mv=616.02, rsnm_mv=291.41\n"
              "Not a sign-off.\n")
    figures = crossings.parse_figures(output, "rsnm", "ss_cold_1v62")
    assert figures == {"lobe_q0_mv": "291.41", "lobe_q1_mv": "616.02", "rsnm_mv": "291.41"}


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ValueError):
        crossings.parse_figures("rsnm tt: rsnm_mv=300\n", "rsnm", "ss_cold_1v62")
    with pytest.raises(ValueError):
        crossings.parse_figures("read ff_hot_1v62: access_ns 2.1\n", "read", "ff_hot_1v62")


def test_run_keeps_failures_in_the_table(config, tmp_path, capsys):
    # a stand-in for signoff that prints figures for rsnm and fails write
    fake = tmp_path / "fake_signoff"
    fake.write_text("#!/bin/sh\n"
                    'if [ "$3" = rsnm ]; then echo "rsnm $5: rsnm_mv=250.5"; exit 0; fi\n'
                    'echo "ngspice voided the run" >&2\nexit 1\n')
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)

    status = crossings.main(["--config", str(config), "--out", str(tmp_path / "out"),
                             "--benches", "rsnm write", "--corners", "ss_cold_1v62 ff_hot_1v62",
                             "--signoff", str(fake)])
    printed = capsys.readouterr().out

    assert status == 1
    assert "| ss_cold_1v62 | 250.5 | ran |" in printed
    assert "| ff_hot_1v62 | 250.5 | ran |" in printed
    assert printed.count("failed (exit 1): ngspice voided the run") == 2
    assert (tmp_path / "out" / "crossings.md").read_text() + "\n" == printed


def test_unknown_corner_is_refused(config, tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--config", str(config), "--out", str(tmp_path / "out"),
                        "--corners", "tt"])
