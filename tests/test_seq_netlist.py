"""The routed sequencer's Verilog as a SPICE subcircuit of kit cells, from stand-in files."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq_netlist"
sys.path.insert(0, str(ROOT / "flow"))

import seq_netlist  # noqa: E402

PORTS = ("CLK WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 "
         "DIN13 DIN14 DIN15 PRE_I WLEN_I WR_I RD_I AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 "
         "DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDDS VSS")


def convert(verilog=None, kit=None):
    verilog = (CASES / "seq.v").read_text() if verilog is None else verilog
    kit = (CASES / "kit.spice").read_text() if kit is None else kit
    return seq_netlist.subcircuit(verilog, kit)


def test_known_answer():
    lines, kept, skipped = convert()
    assert lines[0] == ".subckt seq " + PORTS
    assert lines[1:-1] == [
        "xdq_10__dff_p CLK net1 VSS VSS VDDS VDDS DQ10 sky130_fd_sc_hd__dfxtp_1",
        "x0 write_q CLK WE VSS VSS VDDS VDDS RD_I sky130_fd_sc_hd__and3b_1",
        "x2 CLK VSS VSS VDDS VDDS PRE_I sky130_fd_sc_hd__inv_1",
        "xinput6 DIN10 VSS VSS VDDS VDDS net1 sky130_fd_sc_hd__clkdlybuf4s15_1",
    ]
    assert lines[-1] == ".ends seq"
    assert (kept, skipped) == (4, 2)


def test_pins_follow_the_kit_order():
    kit = (CASES / "kit.spice").read_text().replace(
        "sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y", "sky130_fd_sc_hd__inv_1 Y VPWR VPB VNB VGND A")
    lines, _, _ = convert(kit=kit)
    assert "x2 PRE_I VDDS VDDS VSS VSS CLK sky130_fd_sc_hd__inv_1" in lines


BROKEN = [
    pytest.param("seq.v", "sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__inv_2 _2_", id="cell_not_in_kit"),
    pytest.param("seq.v", "    .C(WE),\n", "", id="pin_left_open"),
    pytest.param("seq.v", ".A_N(write_q)", ".A_N(write_q),\n    .D(CLK)", id="pin_not_in_kit"),
    pytest.param("seq.v", "output [15:0] DQ;", "output [14:0] DQ;", id="port_width"),
    pytest.param("seq.v", "input WE;", "input WEN;", id="port_name"),
    pytest.param("seq.v", "module seq", "modul seq", id="no_module"),
    pytest.param("kit.spice", "X0 Y A VGND", "*X0 Y A VGND", id="devices_lost_leave_signal_pins"),
]


@pytest.mark.parametrize("case, old, new", BROKEN)
def test_broken_input_stops(case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    text = text.replace(old, new)
    if case == "kit.spice":
        text = text.replace("X1 Y A VPWR", "*X1 Y A VPWR")
    with pytest.raises(seq_netlist.NetlistError):
        convert(**{"verilog" if case == "seq.v" else "kit": text})


def test_no_cell_with_devices_stops():
    verilog = (CASES / "seq.v").read_text()
    kept = [line for line in verilog.splitlines() if "sky130" not in line and not line.startswith("    .")]
    with pytest.raises(seq_netlist.NetlistError):
        convert(verilog="\n".join(kept))


def test_script_fails_without_output(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "seq_netlist.py"), "--verilog",
                             str(tmp_path / "missing.v"), "--kit", str(CASES / "kit.spice"),
                             "--out", str(tmp_path / "seq.sp")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "seq.sp").exists()
