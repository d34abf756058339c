"""The datasheet's read-margin table and the measures behind its plots."""
import math
import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import butterfly  # noqa: E402
import read_access  # noqa: E402
import rsnm_table  # noqa: E402
import spice_run  # noqa: E402

# mean and mean - 3 sigma (n - 1) of the typed-in samples, 5T then 6T
SPREAD = math.sqrt(30 / 29)
EXPECTED = {
    "tt": (300, 300 - 30 * SPREAD, 520, 520 - 60 * SPREAD),
    "ss": (260, 260 - 30 * SPREAD, 490, 490 - 30 * SPREAD),
    "ff": (320, 320 - 60 * SPREAD, 560, 560 - 30 * SPREAD),
    "sf": (200, 200 - 15 * SPREAD, 440, 440 - 30 * SPREAD),
    "fs": (315, 315 - 30 * SPREAD, 500, 500 - 15 * SPREAD),
}


def write_runs(folder, skip=()):
    """Run folders as signoff sim leaves them, from the typed-in samples."""
    template = (CASES / "datasheet_rsnm_run.txt").read_text()
    for line in (CASES / "datasheet_rsnm_samples.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        corner, sample, five, six = line.split()
        if (corner, int(sample)) in skip:
            continue
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(template.replace("RSNM_5T", five).replace("RSNM_6T", six)
                                     .replace("ADVANTAGE", str(float(five) - float(six))))
    return folder


# read-margin table

def test_table_known_answer(tmp_path):
    rows = rsnm_table.summarize(rsnm_table.read_runs(write_runs(tmp_path / "rsnm")))
    assert [row[0] for row in rows] == list(rsnm_table.CORNERS)
    for corner, count, *values in rows:
        assert count == 30
        assert values == pytest.approx(EXPECTED[corner], abs=1e-6)


def test_table_is_rst_in_corner_order(tmp_path, capsys):
    assert rsnm_table.main([str(write_runs(tmp_path / "rsnm"))]) == 0
    text = capsys.readouterr().out
    assert text.startswith(".. list-table::\n   :header-rows: 1\n")
    assert "   * - tt\n     - 30\n     - 300.0\n     - 269.5\n     - 520.0\n     - 459.0\n" in text
    assert "   * - sf\n     - 30\n     - 200.0\n     - 184.7\n     - 440.0\n     - 409.5\n" in text
    assert [text.index(f"* - {corner}\n") for corner in rsnm_table.CORNERS] == \
        sorted(text.index(f"* - {corner}\n") for corner in rsnm_table.CORNERS)


def test_corner_short_of_samples_fails(tmp_path, capsys):
    folder = write_runs(tmp_path / "rsnm", skip={("ff", 17)})
    assert rsnm_table.main([str(folder)]) == 1
    assert "ff: 29 samples" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path):
    folder = write_runs(tmp_path / "rsnm")
    for run in folder.glob("fs_sample_*"):
        shutil.rmtree(run)
    with pytest.raises(rsnm_table.TableError, match="fs: 0 samples"):
        rsnm_table.summarize(rsnm_table.read_runs(folder))


def test_garbled_log_fails(tmp_path):
    folder = write_runs(tmp_path / "rsnm")
    shutil.copy(CASES / "datasheet_rsnm_garbled.txt", folder / "ss_sample_4" / "run.log")
    with pytest.raises(rsnm_table.TableError, match="garbled"):
        rsnm_table.read_runs(folder)


def test_aborted_log_fails(tmp_path):
    folder = write_runs(tmp_path / "rsnm")
    shutil.copy(CASES / "datasheet_rsnm_aborted.txt", folder / "tt_sample_9" / "run.log")
    with pytest.raises(rsnm_table.TableError, match="no rsnm_mv, rsnm6t_mv"):
        rsnm_table.read_runs(folder)


def test_missing_log_fails(tmp_path):
    folder = write_runs(tmp_path / "rsnm")
    (folder / "sf_sample_30" / "run.log").unlink()
    with pytest.raises(rsnm_table.TableError, match="no run log"):
        rsnm_table.read_runs(folder)


def test_nan_and_repeated_figures_fail(tmp_path):
    folder = write_runs(tmp_path / "rsnm")
    log = folder / "tt_sample_1" / "run.log"
    text = log.read_text()
    log.write_text(text.replace("rsnm_mv = 290", "rsnm_mv = nan"))
    with pytest.raises(rsnm_table.TableError, match="nan"):
        rsnm_table.read_runs(folder)
    log.write_text(text + "rsnm6t_mv = 500\n")
    with pytest.raises(rsnm_table.TableError, match="twice"):
        rsnm_table.read_runs(folder)


def test_missing_folder_fails(tmp_path):
    assert rsnm_table.main([str(tmp_path / "none")]) == 1


# deck rerun

def test_wrdata_goes_after_run_and_saves_before_control():
    deck = (CASES / "datasheet_deck.sp").read_text()
    lines = spice_run.add_wrdata(deck, "/tmp/w.txt", ["v(clk)", "v(out)"], ["v(out)"]).splitlines()
    control = lines.index(".control")
    assert lines[control - 1] == ".save v(out)"
    assert lines[control + 1] == "set num_threads=1"
    run = lines.index("run")
    assert lines[run + 1:run + 4] == ["set wr_singlescale", "set wr_vecnames",
                                      "wrdata /tmp/w.txt v(clk) v(out)"]
    assert lines[run + 4].startswith("meas tran edge")


def test_deck_without_run_or_control_fails():
    deck = (CASES / "datasheet_deck.sp").read_text()
    with pytest.raises(spice_run.PlotError, match="no run line"):
        spice_run.add_wrdata(deck.replace("\nrun\n", "\n"), "w.txt", ["v(clk)"])
    with pytest.raises(spice_run.PlotError, match="0 .control"):
        spice_run.add_wrdata(deck.replace(".control", "*"), "w.txt", ["v(clk)"])


def test_conditions_and_saved_names():
    deck = (CASES / "datasheet_deck.sp").read_text()
    assert spice_run.conditions(deck) == "ss, 1.62 V, -40 C"
    with pytest.raises(spice_run.PlotError):
        spice_run.conditions(deck.split("\n", 1)[1])
    assert spice_run.saved_vector(deck, r"v\(xcol\.xcell5[._]q\)") == "v(xcol.xcell5_q)"
    assert spice_run.saved_vector(deck, r"v\(xcol\.xcell5[._]qb\)") == "v(xcol.xcell5_qb)"
    with pytest.raises(spice_run.PlotError, match="0 saved"):
        spice_run.saved_vector(deck, r"v\(xcol\.xcell6[._]q\)")


def test_wrdata_read_known_values():
    waves = spice_run.read_wrdata(CASES / "datasheet_waves.txt", ["v(a)", "v(b)"])
    assert list(waves["scale"]) == [0, 1e-9, 2e-9]
    assert list(waves["v(a)"]) == [0, 0.9, 1.8]
    assert list(waves["v(b)"]) == [1.8, 0.9, 0]


def test_wrdata_garbled_swapped_or_missing_fails(tmp_path):
    with pytest.raises(spice_run.PlotError, match="garbled"):
        spice_run.read_wrdata(CASES / "datasheet_waves_garbled.txt", ["v(a)", "v(b)"])
    with pytest.raises(spice_run.PlotError, match="columns"):
        spice_run.read_wrdata(CASES / "datasheet_waves.txt", ["v(b)", "v(a)"])
    with pytest.raises(spice_run.PlotError, match="no data"):
        spice_run.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("\n".join((CASES / "datasheet_waves.txt").read_text().splitlines()[:3]
                               + [" 3e-9 1.8"]))
    with pytest.raises(spice_run.PlotError, match="numbers"):
        spice_run.read_wrdata(short, ["v(a)", "v(b)"])


def test_printed_figure():
    log = "x\naccess_ns = 3.1425\nrise_ns = 3.1\nbad_ns = nan\nrise_ns2 = 1\n"
    assert spice_run.printed(log, "access_ns") == 3.1425
    assert spice_run.printed(log, "rise_ns") == 3.1
    with pytest.raises(spice_run.PlotError):
        spice_run.printed(log, "bad_ns")
    with pytest.raises(spice_run.PlotError, match="0 times"):
        spice_run.printed(log, "fall_ns")
    with pytest.raises(spice_run.PlotError, match="2 times"):
        spice_run.printed(log + "access_ns = 3\n", "access_ns")


def test_rerun_of_an_rc_step(tmp_path):
    waves, log, where = spice_run.rerun(CASES / "datasheet_rc", "rc", tmp_path / "work",
                                        ["v(in)", "v(out)"], saves=["v(in)"])
    assert where == "tt, 1.8 V, 27 C"
    tau = numpy.interp(2.001e-9, waves["scale"], waves["v(out)"])
    assert tau == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert tau == pytest.approx(spice_run.printed(log, "vtau"), abs=1e-3)
    assert waves["v(in)"][-1] == pytest.approx(1)


def test_rerun_without_the_run_fails(tmp_path):
    with pytest.raises(spice_run.PlotError, match="0 runs of read"):
        spice_run.rerun(CASES / "datasheet_rc", "read", tmp_path / "work", ["v(out)"])


# crossings and the read's slowest bits

def test_crossing_direction_and_window():
    time = [0, 1, 2, 3, 4, 5]
    wave = [0, 0, 1, 1, 0, 0]
    assert spice_run.crossing(time, wave, 0.5, True, 0) == pytest.approx(1.5)
    assert spice_run.crossing(time, wave, 0.5, False, 0) == pytest.approx(3.5)
    assert spice_run.crossing(time, wave, 0.25, True, 0) == pytest.approx(1.25)
    with pytest.raises(spice_run.PlotError):
        spice_run.crossing(time, wave, 0.5, True, 2)
    with pytest.raises(spice_run.PlotError):
        spice_run.crossing(time, wave, 0.5, False, 0, 3)


def read_waves(rise_ns, fall_ns):
    """The read bench's vectors: CLK and 16 DOUT bits, rising in cycle 3 and falling in 4."""
    tc, t0, vdd, ramp = 10e-9, 5e-9, 1.6, 0.1e-9
    scale = numpy.arange(0, 60e-9, 5e-12)
    waves = {"v(kclk)": numpy.full(scale.size, tc), "v(kstart)": numpy.full(scale.size, t0),
             "v(kvdd)": numpy.full(scale.size, vdd)}
    edges = [t0 + k * tc + d for k in range(6)
             for d in (-ramp / 2, ramp / 2, tc / 2, tc / 2 + ramp)]
    waves["v(clk)"] = numpy.interp(scale, edges, [0, vdd, vdd, 0] * 6)
    up = t0 + 3 * tc
    down = t0 + 4 * tc
    for b in range(16):
        rise = up + rise_ns[b] * 1e-9
        fall = down + fall_ns[b] * 1e-9
        waves[f"v(dout{b})"] = numpy.interp(scale, [0, rise, rise + ramp, fall, fall + ramp, 1],
                                            [0, 0, vdd, vdd, 0, 0])
    return waves, scale


@pytest.mark.parametrize("slow_up, slow_down", [(3, 7), (12, 0)])
def test_read_picks_the_slowest_bits(slow_up, slow_down):
    rise = [2.5 + 0.01 * b for b in range(16)]
    fall = [2.4 - 0.01 * b for b in range(16)]
    rise[slow_up] = 3.1
    fall[slow_down] = 3.0
    waves, scale = read_waves(rise, fall)
    (up_bit, clk_up, up), (down_bit, clk_down, down) = read_access.access(waves, scale)
    assert (up_bit, down_bit) == (slow_up, slow_down)
    assert clk_up == pytest.approx(35e-9, abs=1e-12)
    assert clk_down == pytest.approx(45e-9, abs=1e-12)
    # the DOUT ramps cross half of VDD 50 ps after they start
    assert (up - clk_up) * 1e9 == pytest.approx(3.15, abs=1e-3)
    assert (down - clk_down) * 1e9 == pytest.approx(3.05, abs=1e-3)


# butterfly squares

def lobes_of(side):
    c = numpy.linspace(-1.8, 1.8, 9)
    side = numpy.array(side)
    total = numpy.ones(9)
    forced_qb = ((total + c) / 2, (total - c) / 2)
    forced_q = ((total + 2 * side + c) / 2, (total + 2 * side - c) / 2)
    return butterfly.squares(c, forced_qb, forced_q)


def test_squares_known_answer():
    # the sign change at c = 1.35 lies outside the middle half and is ignored
    lobes = lobes_of([0, 0.1, 0.3, 0.2, -0.1, -0.4, -0.2, 0.01, -0.01])
    assert lobes[0] == pytest.approx((0.05, 0.95, 0.3))
    assert lobes[1] == pytest.approx((0.325, -0.125, 0.4))
    assert butterfly.read_margin(lobes) == pytest.approx(300)


def test_squares_smaller_lobe_in_both_orders():
    lobes = lobes_of([0, 0.1, 0.5, 0.2, -0.1, -0.2, -0.1, 0, 0])
    assert [side for _, _, side in lobes] == pytest.approx([0.5, 0.2])
    assert butterfly.read_margin(lobes) == pytest.approx(200)


def test_one_stable_state_fails():
    with pytest.raises(spice_run.PlotError, match="one stable state"):
        lobes_of([0, 0.1, 0.3, 0.2, 0.1, 0.1, 0.05, 0.01, 0])
