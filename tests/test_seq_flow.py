"""Figures of the routed sequencer from typed-in report excerpts."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq_flow"
sys.path.insert(0, str(ROOT / "flow"))

import seq_figures  # noqa: E402

EXPECTED = {
    "setup_slack_ns": 0.010,
    "hold_slack_ns": 0.010,
    "violations": 3,
    "drc_markers": 2,
    "antenna_nets": 1,
    "drv_violations": 2,
    "pre_wlen_ns": 0.300,
    "aq_dq_ns": 0.580,
    "wr_rd_rise_ns": 1.150,
    "wr_rd_fall_ns": 0.320,
    "bridge_margin_ns": 0.020,
    "setup_a_ns": 0.900,
    "hold_a_ns": -0.350,
    "setup_we_ns": 0.700,
    "hold_we_ns": -0.420,
    "setup_din_ns": 0.750,
    "hold_din_ns": -0.330,
}

WORST_OVER_CORNERS = ["setup_slack_ns", "hold_slack_ns", "drv_violations", "setup_a_ns",
                      "hold_a_ns", "setup_we_ns", "hold_we_ns", "setup_din_ns", "hold_din_ns"]


def text(name):
    return (CASES / name).read_text()


def reversed_endpoints(report):
    """The same report with each section's endpoint lines in the opposite order."""
    out, block = [], []
    for line in report.splitlines():
        if line.endswith("(MET)") or line.endswith("(VIOLATED)"):
            block.append(line)
        else:
            out.extend(reversed(block))
            block = []
            out.append(line)
    out.extend(reversed(block))
    return "\n".join(out)


def run(slow=None, fast=None, route=None, drc=None):
    return seq_figures.figures(
        text("timing_slow.rpt") if slow is None else slow,
        text("timing_fast.rpt") if fast is None else fast,
        text("route.rpt") if route is None else route,
        text("drc.rpt") if drc is None else drc)


def test_known_answer():
    result = run()
    assert set(result) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=1e-9), name


def test_worst_in_either_line_order():
    result = run(slow=reversed_endpoints(text("timing_slow.rpt")),
                 fast=reversed_endpoints(text("timing_fast.rpt")))
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=1e-9), name


def test_worst_in_either_corner_order():
    result = run(slow=text("timing_fast.rpt"), fast=text("timing_slow.rpt"))
    for name in WORST_OVER_CORNERS:
        assert result[name] == pytest.approx(EXPECTED[name], abs=1e-9), name


def test_delays_come_from_the_slow_corner():
    result = run(slow=text("timing_fast.rpt"), fast=text("timing_slow.rpt"))
    assert result["wr_rd_fall_ns"] == pytest.approx(0.340)
    assert result["aq_dq_ns"] == pytest.approx(0.200)


def test_printed_lines():
    lines = seq_figures.format_figures(run()).splitlines()
    assert "wr_rd_rise_ns = 1.150" in lines
    assert "violations = 3" in lines


@pytest.mark.parametrize("old, new", [
    ("0.580    0.020 (MET)", "0.580    0.0x0 (MET)"),
    ("1.150    0.050 (MET)", "1.150    0.500 (MET)"),
    ("min_delay/hold group clk\n\n                                     Required   Actual\n"
     "Endpoint                                Delay    Delay    Slack\n"
     "---------------------------------------------------------------\n"
     "PRE_I", "max_delay/setup group clk\n\nPRE_I"),
    ("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
    ("bridge_aq_dq 0.6\n", ""),
    ("== hold_we", "== hold_with"),
    ("_0_/X                                  1.500   1.600  -0.100 (VIOLATED)",
     "_0_/X slew limit exceeded"),
])
def test_garbled_slow_report_fails(old, new):
    report = text("timing_slow.rpt")
    assert old in report
    with pytest.raises(seq_figures.ReportError):
        run(slow=report.replace(old, new, 1))


def test_section_without_endpoints_fails():
    report = text("timing_fast.rpt")
    line = "WR_I (output)                           1.200    0.500    0.700 (MET)\n"
    assert line in report
    with pytest.raises(seq_figures.ReportError):
        run(fast=report.replace(line, "No paths found.\n"))


def test_corners_with_different_constraints_fail():
    with pytest.raises(seq_figures.ReportError):
        run(fast=text("timing_fast.rpt").replace("input_max 2.0", "input_max 1.0"))


def test_drc_report_must_match_the_markers():
    with pytest.raises(seq_figures.ReportError):
        run(drc="")
    with pytest.raises(seq_figures.ReportError):
        run(route=text("route.rpt").replace("antenna_nets 1\n", ""))


def test_missing_report_fails(tmp_path, capsys):
    args = ["--slow", str(CASES / "timing_slow.rpt"), "--fast", str(tmp_path / "absent.rpt"),
            "--route", str(CASES / "route.rpt"), "--drc", str(CASES / "drc.rpt")]
    assert seq_figures.main(args) == 1
    assert capsys.readouterr().out == ""
