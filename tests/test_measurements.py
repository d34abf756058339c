"""The benches' measurement code in benches/measure/, run by ngspice on stand-in decks whose
nodes carry PWL waveforms of known answer."""
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(\s+from=.*)?\s*$")
ERROR = re.compile(r"\berror\b|\bfailed\b", re.I)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


class Run:
    def __init__(self, log):
        self.log = log
        self.figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    self.figures[match[1]] = float(match[2])
                except ValueError:
                    self.figures[match[1]] = math.nan
        self.errors = [line for line in log.splitlines() if ERROR.search(line)]

    def __getitem__(self, name):
        if name not in self.figures:
            raise AssertionError(f"{name} was not printed:\n{self.log}")
        return self.figures[name]

    def fails(self, name, low=-math.inf, high=math.inf):
        """A figure fails if ngspice reported an error, or if it is missing, not a number or
        outside low to high."""
        value = self.figures.get(name, math.nan)
        return bool(self.errors) or not low <= value <= high


def simulate(tmp_path, case, deck=None, **params):
    """Run a stand-in deck with $ROOT put in and each parameter set by a later .param line."""
    text = deck if deck is not None else (CASES / case).read_text()
    text = text.replace("$ROOT", str(ROOT))
    lines = "".join(f".param {name}={value}\n" for name, value in params.items())
    text = text.replace("\n.control\n", f"\n{lines}.control\n", 1)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    return Run(result.stdout + result.stderr)


# write bench: the slowest of 16 cells and of both values, each held

WRITE_CELLS = range(16)


def test_write_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_write.sp")
    assert not run.errors, run.errors
    # Q crosses 90% of the collapsed VDDC (0.72 V) 72 ps into its ramp to 1 V
    assert run["write1_ns"] == pytest.approx(0.272, abs=1e-3)
    assert run["write0_ns"] == pytest.approx(0.190, abs=1e-3)
    assert run["write_ns"] == pytest.approx(0.272, abs=1e-3)
    assert run["held1"] == 1 and run["held0"] == 1 and run["row_held"] == 1
    assert run["collapse_ns"] == pytest.approx(0.675, abs=1e-3)
    assert run["recovery_ns"] == pytest.approx(0.555, abs=1e-3)
    assert run["forward_bias_v"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 15, 7])
def test_write_slowest_cell_of_one(tmp_path, slow):
    others = {f"rise{cell}": "18.25n" for cell in WRITE_CELLS if cell != slow}
    run = simulate(tmp_path, "measure_write.sp", **others, **{f"rise{slow}": "18.6n"})
    assert run["write1_ns"] == pytest.approx(0.672, abs=1e-3)
    assert run["write_ns"] == pytest.approx(0.672, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 15, 4])
def test_write_slowest_cell_of_zero(tmp_path, slow):
    run = simulate(tmp_path, "measure_write.sp", fall3="28.3n", **{f"fall{slow}": "28.8n"})
    assert run["write0_ns"] == pytest.approx(0.89, abs=1e-3)
    assert run["write1_ns"] == pytest.approx(0.272, abs=1e-3)
    assert run["write_ns"] == pytest.approx(0.89, abs=1e-3)


def test_write_slower_one_wins(tmp_path):
    run = simulate(tmp_path, "measure_write.sp", rise6="19.0n", fall6="28.3n")
    assert run["write_ns"] == pytest.approx(1.072, abs=1e-3)


def test_write_slower_zero_wins(tmp_path):
    run = simulate(tmp_path, "measure_write.sp", rise6="18.3n", fall6="29.0n")
    assert run["write_ns"] == pytest.approx(1.09, abs=1e-3)


@pytest.mark.parametrize("params", [{"lift0": 1.3, "lift15": 1.2}, {"lift0": 1.2, "lift15": 1.3}])
def test_write_largest_forward_bias(tmp_path, params):
    run = simulate(tmp_path, "measure_write.sp", **params)
    assert run["forward_bias_v"] == pytest.approx(0.5, abs=1e-3)


# Q already high when the write of 1 starts: it holds 1 but never crosses in its cycle
@pytest.mark.parametrize("cell", [0, 9])
def test_write_without_crossing_fails(tmp_path, cell):
    run = simulate(tmp_path, "measure_write.sp",
                   **{f"upset{cell}": 1.8, f"start{cell}": "1n", f"stop{cell}": "24.9n"})
    assert run["held1"] == 1
    assert run["write1_ns"] >= 1000 and run["write_ns"] >= 1000


@pytest.mark.parametrize("cell", [0, 9])
def test_write_of_one_not_held_fails(tmp_path, cell):
    run = simulate(tmp_path, "measure_write.sp",
                   **{f"upset{cell}": -1.8, f"start{cell}": "22n", f"stop{cell}": "24.9n"})
    assert run["held1"] == 0
    assert run["write_ns"] >= 1000


@pytest.mark.parametrize("cell", [0, 9])
def test_write_of_zero_not_held_fails(tmp_path, cell):
    run = simulate(tmp_path, "measure_write.sp",
                   **{f"upset{cell}": 1.8, f"start{cell}": "32n", f"stop{cell}": "34.9n"})
    assert run["held0"] == 0
    assert run["write0_ns"] >= 1000 and run["write_ns"] >= 1000


def test_write_of_zero_never_falling_fails(tmp_path):
    run = simulate(tmp_path, "measure_write.sp", fall12="40n")
    assert run.fails("write_ns", high=3)


def test_write_without_second_wordline_fails(tmp_path):
    run = simulate(tmp_path, "measure_write.sp", wlsecond=0)
    assert run.fails("write_ns", high=3)


# read slice: DOUT bits wrong, and LEN after the slowest sense output

def test_read_slice_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_read_slice.sp")
    assert not run.errors, run.errors
    assert run["errors"] == 0
    assert run["len_margin_ns"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 15, 8])
def test_read_slice_slowest_sense_output(tmp_path, slow):
    run = simulate(tmp_path, "measure_read_slice.sp", so3="36.1n", **{f"so{slow}": "36.2n"})
    assert run["len_margin_ns"] == pytest.approx(0.1, abs=1e-3)


def test_read_slice_len_before_sense_output_is_negative(tmp_path):
    run = simulate(tmp_path, "measure_read_slice.sp", so7="36.5n")
    assert run["len_margin_ns"] == pytest.approx(-0.2, abs=1e-3)


# a later bit that never rises must not keep the bit before it
@pytest.mark.parametrize("bit", [0, 5, 15])
def test_read_slice_sense_output_never_rising_fails(tmp_path, bit):
    run = simulate(tmp_path, "measure_read_slice.sp", **{f"so{bit}": "50n"})
    assert run["len_margin_ns"] <= -1000


def test_read_slice_len_never_rising_fails(tmp_path):
    run = simulate(tmp_path, "measure_read_slice.sp", lenhigh=0)
    assert run["len_margin_ns"] <= -1000


def test_read_slice_wrong_bits_are_counted(tmp_path):
    assert simulate(tmp_path, "measure_read_slice.sp", high3=0)["errors"] == 1
    assert simulate(tmp_path, "measure_read_slice.sp", fall12="50n")["errors"] == 1
    assert simulate(tmp_path, "measure_read_slice.sp", high3=0, fall12="50n")["errors"] == 2


def test_read_slice_missing_clock_edge_fails(tmp_path):
    deck = (CASES / "measure_read_slice.sp").read_text().replace(
        "pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)", "pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n 3)")
    run = simulate(tmp_path, None, deck=deck)
    assert run["len_margin_ns"] <= -1000


# read bench: the slower DOUT edge over 16 bits, wrong values, LEN after the slowest SO

def test_read_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_read.sp")
    assert not run.errors, run.errors
    assert run["rise_ns"] == pytest.approx(2.05, abs=1e-3)
    assert run["fall_ns"] == pytest.approx(2.25, abs=1e-3)
    assert run["access_ns"] == pytest.approx(2.25, abs=1e-3)
    assert run["read_errors"] == 0
    assert run["len_margin_ns"] == pytest.approx(0.2, abs=1e-3)
    assert run["k4"] == pytest.approx(45e-9, abs=1e-12)
    assert run["lenon"] == pytest.approx(47.05e-9, abs=1e-12)


@pytest.mark.parametrize("slow", [0, 15, 6])
def test_read_slowest_rising_bit(tmp_path, slow):
    run = simulate(tmp_path, "measure_read.sp", rise2="37.5n", **{f"rise{slow}": "38n"})
    assert run["rise_ns"] == pytest.approx(3.05, abs=1e-3)
    assert run["access_ns"] == pytest.approx(3.05, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 15, 9])
def test_read_slowest_falling_bit(tmp_path, slow):
    run = simulate(tmp_path, "measure_read.sp", fall2="47.5n", **{f"fall{slow}": "47.9n"})
    assert run["fall_ns"] == pytest.approx(2.95, abs=1e-3)
    assert run["rise_ns"] == pytest.approx(2.05, abs=1e-3)
    assert run["access_ns"] == pytest.approx(2.95, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 15, 5])
def test_read_slowest_sense_output(tmp_path, slow):
    medium = 15 if slow == 0 else 0
    run = simulate(tmp_path, "measure_read.sp", **{f"so{medium}": "46.85n", f"so{slow}": "46.9n"})
    assert run["len_margin_ns"] == pytest.approx(0.1, abs=1e-3)


def test_read_len_before_sense_output_is_negative(tmp_path):
    run = simulate(tmp_path, "measure_read.sp", so15="47.3n")
    assert run["len_margin_ns"] == pytest.approx(-0.3, abs=1e-3)


# a DOUT bit that never moves must not keep the bit before it
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("bit", [0, 7, 15])
def test_read_bit_that_never_moves_fails(tmp_path, edge, bit):
    run = simulate(tmp_path, "measure_read.sp", **{f"{edge}{bit}": "60n"})
    assert run["access_ns"] >= 1000
    assert run["read_errors"] == 1


def test_read_wrong_first_read_is_counted(tmp_path):
    run = simulate(tmp_path, "measure_read.sp", start4=1.8)
    assert run["read_errors"] == 1
    assert run["access_ns"] == pytest.approx(2.25, abs=1e-3)


def test_read_sense_output_never_rising_fails(tmp_path):
    run = simulate(tmp_path, "measure_read.sp", so5="60n")
    assert run["len_margin_ns"] <= -1000


def test_read_len_never_rising_fails(tmp_path):
    run = simulate(tmp_path, "measure_read.sp", lenhigh=0)
    assert run["len_margin_ns"] <= -1000


# pattern bench: DOUT against the written words, glitches, unselected wordlines

CHECKERBOARD = [0xAAAA if word % 2 == 0 else 0x5555 for word in range(16)]
INVERSE = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(16)]
WALKING = [1 << word for word in range(16)]
# the word read in each cycle from 16 on; None where the cycle writes
READS = {cycle: [CHECKERBOARD, None, INVERSE, None, WALKING, WALKING][cycle // 16 - 1][cycle % 16]
         if cycle // 16 not in (2, 4) else None for cycle in range(16, 112)}


def pattern_dout(path, flips=(), dips=()):
    """DOUT sources for the pattern stand-in: each read's word 3 ns after its CLK rise, held
    through writes; flips are (cycle, bit) read wrong, dips (cycle, bit) a 0.2 ns dip to the
    other level 6 ns into that cycle."""
    lines = []
    for bit in range(16):
        points = [(0.0, 0)]
        level = 0
        for cycle in range(16, 112):
            word = READS[cycle]
            if word is None:
                continue
            new = (word >> bit) & 1
            if (cycle, bit) in flips:
                new = 1 - new
            start = 5 + 10 * cycle + 3
            if new != level:
                points += [(start, level), (start + 0.1, new)]
                level = new
            if (cycle, bit) in dips:
                dip = start + 3
                points += [(dip, level), (dip + 0.1, 1 - level), (dip + 0.2, 1 - level),
                           (dip + 0.3, level)]
        text = " ".join(f"{time:g}n {{vdd*{value}}}" for time, value in points)
        lines.append(f"vdout{bit} dout{bit} 0 pwl({text})")
    path.write_text("\n".join(lines) + "\n")


def simulate_pattern(tmp_path, deck=None, flips=(), dips=(), **params):
    pattern_dout(tmp_path / "pattern_dout.sp", flips, dips)
    return simulate(tmp_path, "measure_pattern.sp", deck=deck, **params)


def test_pattern_known_answer(tmp_path):
    run = simulate_pattern(tmp_path)
    assert not run.errors, run.errors
    assert run["errors"] == 0
    assert run["bits_checked"] == 1024
    assert run["glitches"] == 0
    assert run["unselected_wl_max_v"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("flips", [[(16, 0)], [(17, 0)], [(111, 15)], [(50, 3), (90, 10)]])
def test_pattern_wrong_reads_are_counted(tmp_path, flips):
    run = simulate_pattern(tmp_path, flips=flips)
    assert run["errors"] == len(flips)


def test_pattern_glitch_is_counted(tmp_path):
    run = simulate_pattern(tmp_path, dips=[(60, 7)])
    assert run["errors"] == 0
    assert run["glitches"] == 2


def test_pattern_unselected_wordline(tmp_path):
    assert simulate_pattern(tmp_path, bump=0.3)["unselected_wl_max_v"] == pytest.approx(0.3, abs=1e-3)
    # cycle 77 addresses row 13, whose own wordline may be high
    assert simulate_pattern(tmp_path, bump=0.3, bumped=77)["unselected_wl_max_v"] == pytest.approx(0, abs=1e-6)


def test_pattern_short_run_fails(tmp_path):
    deck = (CASES / "measure_pattern.sp").read_text().replace(".tran 1n 1126n", ".tran 1n 600n")
    run = simulate_pattern(tmp_path, deck=deck)
    assert run.fails("errors", high=0)


def test_pattern_missing_pin_fails(tmp_path):
    pattern_dout(tmp_path / "pattern_dout.sp")
    text = (tmp_path / "pattern_dout.sp").read_text().replace("vdout9 dout9", "vdout9 doutx9")
    (tmp_path / "pattern_dout.sp").write_text(text)
    run = simulate(tmp_path, "measure_pattern.sp")
    assert run.fails("errors", high=0)


# read hold: DOUT changes after the first settle of a long read of 1

def test_read_hold_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_read_hold.sp")
    assert not run.errors, run.errors
    assert run["errors"] == 0
    assert run["bitline_end_v"] == pytest.approx(1.7, abs=1e-3)


def test_read_hold_dip_counts_both_edges(tmp_path):
    assert simulate(tmp_path, "measure_read_hold.sp", dip="200n")["errors"] == 2


def test_read_hold_late_rise_counts(tmp_path):
    assert simulate(tmp_path, "measure_read_hold.sp", late="180n")["errors"] == 1


def test_read_hold_bit_low_at_the_end_counts(tmp_path):
    # the dip is still low when CLK falls
    assert simulate(tmp_path, "measure_read_hold.sp", dip="264.5n")["errors"] == 2
    # never rising within the run
    assert simulate(tmp_path, "measure_read_hold.sp", late="290n")["errors"] == 1


# power bench: mean supply power with no credit for a sinking rail, and the block split

def test_power_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_power.sp")
    assert not run.errors, run.errors
    drawn = 100e-6 + run["meter_all_a"]
    assert run["vdd_uw"] == pytest.approx(1.8e6 * drawn, rel=1e-4)
    assert run["vddl_uw"] == pytest.approx(8.0, rel=1e-4)
    assert run["power_uw"] == pytest.approx(1.8e6 * drawn + 8.0, rel=1e-4)
    # ctrl's second device returns current into VDD, so ctrl's share is below one device's
    assert run["ctrl_uw"] == pytest.approx(run["meter_ctrl_w"] * 1e6, rel=1e-4)
    assert run["ctrl_uw"] < 0 < run["dout_uw"]
    assert run["dout_uw"] == pytest.approx(run["meter_one_w"] * 1e6, rel=1e-4)
    assert run["sense_header_uw"] == pytest.approx(run["meter_one_w"] * 1e6, rel=1e-4)
    assert run["rowsw_vddc_uw"] == pytest.approx(2 * run["meter_one_w"] * 1e6 + 8.0, rel=1e-4)
    # what VDD gives beyond the probed blocks is the 100 uA load at the macro's pin
    assert run["column_remainder_uw"] == pytest.approx(180.0, abs=0.1)


def test_power_counts_only_its_window(tmp_path):
    base = simulate(tmp_path, "measure_power.sp")["power_uw"]
    assert simulate(tmp_path, "measure_power.sp", outside="5m")["power_uw"] == pytest.approx(base, rel=1e-4)
    assert simulate(tmp_path, "measure_power.sp", load="200u")["power_uw"] == pytest.approx(base + 180, rel=1e-3)


def test_power_sinking_vddl_earns_no_credit(tmp_path):
    run = simulate(tmp_path, "measure_power.sp", vddl_load="-10u")
    assert run["vddl_uw"] == pytest.approx(-8.0, rel=1e-4)
    assert run["power_uw"] == pytest.approx(run["vdd_uw"], rel=1e-6)


def test_power_sinking_vdd_earns_no_credit(tmp_path):
    run = simulate(tmp_path, "measure_power.sp", load="-2m")
    assert run["vdd_uw"] < 0
    assert run["power_uw"] == pytest.approx(8.0, rel=1e-4)


def test_energy_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_power.sp")
    assert not run.errors, run.errors
    drawn = 100e-6 + run["meter_all_a"]
    vddl_pj = 0.8 * 10e-6 * 10e-9 * 1e12

    def cycle_pj(extra):
        return 1.8 * (drawn + extra) * 10e-9 * 1e12 + vddl_pj

    assert run["write_pj"] == pytest.approx(cycle_pj(20e-6), rel=1e-3)
    assert run["read_pj"] == pytest.approx(cycle_pj(-20e-6), rel=1e-3)
    assert run["write_same_pj"] == pytest.approx(cycle_pj(5e-6), rel=1e-3)
    assert run["read_same_pj"] == pytest.approx(cycle_pj(15e-6), rel=1e-3)


def test_energy_sinking_vddl_earns_no_credit(tmp_path):
    run = simulate(tmp_path, "measure_power.sp", vddl_load="-10u")
    drawn = 100e-6 + run["meter_all_a"]
    assert run["write_pj"] == pytest.approx(1.8 * (drawn + 20e-6) * 10e-9 * 1e12, rel=1e-3)


def test_power_missing_probe_fails(tmp_path):
    deck = (CASES / "measure_power.sp").read_text().replace("( xrowsw.mp )", "( xrowsw.mp xnone.mp )")
    run = simulate(tmp_path, None, deck=deck)
    assert run.errors


# leakage bench: the worse of all ones and all zeros, each rail clamped at zero

def test_leakage_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_leakage.sp")
    assert not run.errors, run.errors
    assert run["ones_ua"] == pytest.approx(2.3, rel=1e-4)
    assert run["zeros_ua"] == pytest.approx(3.4, rel=1e-4)
    assert run["standby_ua"] == pytest.approx(3.4, rel=1e-4)
    assert run["settle_pct"] == pytest.approx(0, abs=1e-3)
    assert run["ones_seq_ua"] == pytest.approx(0.3, rel=1e-4)
    assert run["zeros_seq_ua"] == pytest.approx(0.4, rel=1e-4)
    assert run["ones_periphery_ua"] == pytest.approx(2.0, rel=1e-4)
    assert run["ones_array_ua"] == pytest.approx(0, abs=1e-6)
    assert run["ones_column_remainder_ua"] == pytest.approx(2.0, rel=1e-4)
    assert run["state_errors"] == 0


def test_leakage_worse_state_of_either(tmp_path):
    run = simulate(tmp_path, "measure_leakage.sp", ones="3.5u", zeros="1u")
    assert run["standby_ua"] == pytest.approx(3.8, rel=1e-4)


@pytest.mark.parametrize("ones_seq, zeros_seq, worse", [("0.6u", "0.1u", 2.6), ("0.1u", "0.7u", 2.7)])
def test_leakage_sequencer_decides_worse_state(tmp_path, ones_seq, zeros_seq, worse):
    run = simulate(tmp_path, "measure_leakage.sp", zeros="2u", ones_seq=ones_seq, zeros_seq=zeros_seq)
    assert run["standby_ua"] == pytest.approx(worse, rel=1e-4)


def test_leakage_counts_only_its_windows(tmp_path):
    run = simulate(tmp_path, "measure_leakage.sp", writes="2m")
    assert run["standby_ua"] == pytest.approx(3.4, rel=1e-4)


def test_leakage_vddl_adds_only_what_it_delivers(tmp_path):
    run = simulate(tmp_path, "measure_leakage.sp", ones_vddl="0.5u", zeros_vddl="-1u")
    assert run["ones_ua"] == pytest.approx(2.8, rel=1e-4)
    assert run["zeros_ua"] == pytest.approx(3.4, rel=1e-4)
    assert run["zeros_vddl_ua"] == pytest.approx(-1.0, rel=1e-4)


def test_leakage_sinking_vdd_earns_no_credit(tmp_path):
    run = simulate(tmp_path, "measure_leakage.sp", ones="-1u", ones_vddl="0.5u")
    assert run["ones_ua"] == pytest.approx(0.8, rel=1e-4)


def test_leakage_sinking_sequencer_supply_earns_no_credit(tmp_path):
    run = simulate(tmp_path, "measure_leakage.sp", ones_seq="-1u")
    assert run["ones_ua"] == pytest.approx(2.0, rel=1e-4)
    assert run["ones_seq_ua"] == pytest.approx(-1.0, rel=1e-4)


def test_leakage_settling(tmp_path):
    # The ones window ramps from 2 to 2.2 uA: halves of 2.05 and 2.15 uA. ngspice's avg ends
    # each window on a time point, up to a step (1 ns here) past the time asked for.
    run = simulate(tmp_path, "measure_leakage.sp", drift="0.2u")
    assert run["settle_pct"] == pytest.approx(100 * 0.1 / 2.15, rel=0.02)


def test_leakage_schematic_cell_names(tmp_path):
    text = (CASES / "measure_leakage.sp").read_text().replace(" 0 flatcol", " 0 deepcol")
    run = simulate(tmp_path, None, deck=text)
    assert not run.errors, run.errors
    assert run["state_errors"] == 0
    assert "ones_bitlines_ua" in run.figures


# One changed line of the stand-in, and the state errors that it must give
LEAKAGE_STATES = [
    pytest.param("xcol3 0 flatcol", "xcol3 0 stuckcol", {"zeros_cell_errors": 1, "ones_cell_errors": 0}, id="cell_not_written_zero"),
    pytest.param("vdq5 dq5 0 pwl(0 {vdd} 600n {vdd} 601n 0)", "vdq5 dq5 0 0", {"ones_seq_errors": 1, "zeros_seq_errors": 0}, id="data_low_in_ones"),
    pytest.param("vwr wr_i 0 0", "vwr wr_i 0 {vdd}", {"ones_seq_errors": 1, "zeros_seq_errors": 1}, id="write_enable_left_high"),
    pytest.param("vpre pre_i 0 {vdd}", "vpre pre_i 0 0", {"ones_seq_errors": 1, "zeros_seq_errors": 1}, id="precharge_enable_low"),
    pytest.param("vaq2 aq2 0 {vdd}", "vaq2 aq2 0 0", {"ones_seq_errors": 1, "zeros_seq_errors": 1}, id="address_not_row_15"),
]


@pytest.mark.parametrize("old, new, expected", LEAKAGE_STATES)
def test_leakage_state_errors(tmp_path, old, new, expected):
    text = (CASES / "measure_leakage.sp").read_text()
    assert old in text
    run = simulate(tmp_path, None, deck=text.replace(old, new))
    assert not run.errors, run.errors
    for name, count in expected.items():
        assert run[name] == count
    assert run["state_errors"] == sum(expected.values())
    assert run["standby_ua"] == pytest.approx(3.4, rel=1e-4)


# rsnm: the smaller lobe's square, 5T and 6T, and the 5T's advantage

def test_rsnm_known_answer(tmp_path):
    run = simulate(tmp_path, "measure_rsnm.sp")
    assert not run.errors, run.errors
    assert run["rsnm_mv"] == pytest.approx(250, abs=1)
    assert run["rsnm6t_mv"] == pytest.approx(500, abs=1)
    assert run["advantage_mv"] == pytest.approx(-250, abs=1)


@pytest.mark.parametrize("low, high", [(0.3, 0.2), (0.2, 0.3)])
def test_rsnm_smaller_lobe(tmp_path, low, high):
    run = simulate(tmp_path, "measure_rsnm.sp", low5=low, high5=high)
    assert run["rsnm_mv"] == pytest.approx(200, abs=1)


def test_rsnm_off_centre_metastable_point(tmp_path):
    run = simulate(tmp_path, "measure_rsnm.sp", meta5=0.3, peak5=0.7, low5=0.35, high5=0.4)
    assert run["rsnm_mv"] == pytest.approx(350, abs=1)


def test_rsnm_advantage_sign(tmp_path):
    run = simulate(tmp_path, "measure_rsnm.sp", low5=0.6, high5=0.7, low6=0.3, high6=0.4)
    assert run["advantage_mv"] == pytest.approx(300, abs=1)


def test_rsnm_one_stable_state_reads_zero(tmp_path):
    # the only crossing lies near the rail, outside the middle half of the sweep
    run = simulate(tmp_path, "measure_rsnm.sp", meta5=1.7, peak5=1.75, high5=0.01)
    assert run["rsnm_mv"] == pytest.approx(0, abs=1e-6)
    assert run.fails("rsnm_mv", low=150)


# A garbled stand-in (a run cut short, a node or source renamed away) must fail its figure.
GARBLED = [
    pytest.param("measure_write.sp", "xcol11 0", "xcolx11 0", "write_ns", {"high": 3}, id="write_missing_cell_fails"),
    pytest.param("measure_read_slice.sp", "xbit9 dout9 so9", "xbit9 dout9 sox9", "len_margin_ns", {"low": 0.1}, id="read_slice_missing_node_fails"),
    pytest.param("measure_read.sp", "xpin13 dout13", "xpin13 doutx13", "access_ns", {"high": 3.5}, id="read_missing_pin_fails"),
    pytest.param("measure_read_hold.sp", ".tran 1n 285n", ".tran 1n 240n", "errors", {"high": 0}, id="read_hold_short_run_fails"),
    pytest.param("measure_read_hold.sp", "vdout6 dout6", "vdout6 doutx6", "errors", {"high": 0}, id="read_hold_missing_pin_fails"),
    pytest.param("measure_power.sp", ".tran 0.5n 205n", ".tran 0.5n 100n", "power_uw", {"high": 400}, id="power_short_run_fails"),
    pytest.param("measure_power.sp", ".tran 0.5n 205n", ".tran 0.5n 200n", "read_same_pj", {}, id="energy_short_run_fails"),
    pytest.param("measure_power.sp", "vlow vddl_s 0", "vlowx vddl_s 0", "power_uw", {"high": 400}, id="power_missing_supply_fails"),
    pytest.param("measure_leakage.sp", ".tran 1n 925n", ".tran 1n 900n", "standby_ua", {"high": 1}, id="leakage_short_run_fails"),
    pytest.param("measure_leakage.sp", "vkidle kidle", "vkidle kidlex", "standby_ua", {"high": 1}, id="leakage_missing_constant_fails"),
    pytest.param("measure_leakage.sp", "vseqs vdds", "vseqx vdds", "standby_ua", {"high": 1}, id="leakage_missing_sequencer_supply_fails"),
    pytest.param("measure_leakage.sp", "xcol7 0 flatcol", "xcolx7 0 flatcol", "state_errors", {"high": 0}, id="leakage_missing_cell_fails"),
    pytest.param("measure_leakage.sp", "vdq9 dq9", "vdq9 dqx9", "state_errors", {"high": 0}, id="leakage_missing_output_fails"),
    pytest.param("measure_leakage.sp", "vkvdd kvdd", "vkvdd kvddx", "state_errors", {"high": 0}, id="leakage_missing_vdd_fails"),
    pytest.param("measure_rsnm.sp", "x61 flat", "x61x flat", "rsnm_mv", {"low": 150}, id="rsnm_missing_node_fails"),
]


@pytest.mark.parametrize("case, old, new, figure, bound", GARBLED)
def test_garbled_input_fails(tmp_path, case, old, new, figure, bound):
    text = (CASES / case).read_text()
    assert old in text
    run = simulate(tmp_path, None, deck=text.replace(old, new))
    assert run.fails(figure, **bound)
