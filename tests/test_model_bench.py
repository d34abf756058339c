"""The model bench's log reading, block terms, VDDL search, clock limits and parameter file."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def figures_of(name, names):
    text = case(name)
    assert model.log_failures(text) == []
    return model.read_figures(text, names)


# log reading

# a read path run at ss with both phases of cycle 1 at 5 ns

def test_read_path_log_gives_its_terms():
    figures = figures_of("model_read_path.txt", model.READ_PATH_NAMES)
    terms = model.read_path_terms(figures)
    assert terms["clk_len_ns"] == pytest.approx(2.6176, abs=1e-6)
    assert terms["clk_wl_ns"] == pytest.approx(2.09341, abs=1e-6)
    assert terms["wl_so_ns"] == pytest.approx(0.3156, abs=1e-6)
    terms = model.dout_terms(figures)
    assert terms["dout_rise_ns"] == pytest.approx(0.2772, abs=1e-6)
    assert terms["dout_fall_ns"] == pytest.approx(0.32574, abs=1e-6)


def test_read_path_log_gives_its_errors():
    assert figures_of("model_read_path.txt", model.READ_PATH_NAMES)["errors"] == 0


# a row slice run at tt with CLK high for 2.10 ns
WRITE_LOG_WL1_NS = 0.54204
WRITE_LOG_WL0_NS = 0.0608
WRITE_LOG_HIGH_NS = 2.1


def test_write_log_gives_its_terms_from_wl_and_the_high_phase():
    terms = model.write_terms(figures_of("model_write.txt", model.WRITE_NAMES))
    assert terms["wl1_ns"] == pytest.approx(WRITE_LOG_WL1_NS, abs=1e-6)
    assert terms["wl0_ns"] == pytest.approx(WRITE_LOG_WL0_NS, abs=1e-6)
    assert terms["high1_ns"] == pytest.approx(WRITE_LOG_HIGH_NS, abs=1e-6)
    assert terms["high0_ns"] == pytest.approx(WRITE_LOG_HIGH_NS, abs=1e-6)
    assert model.writes_within(terms)


def test_missed_write_may_fail_its_crossing_and_does_not_pass():
    text = case("model_write_missed.txt")
    assert model.log_failures(text, may_fail=("tq1", "tq0")) == []
    assert len(model.log_failures(text)) == 4
    terms = model.write_terms(model.read_figures(text, model.WRITE_NAMES))
    assert not terms["held"]
    assert not model.writes_within(terms)


def test_garbled_write_log_fails():
    with pytest.raises(model.BenchError, match="not a number"):
        model.read_figures(case("model_write_garbled.txt"), model.WRITE_NAMES)


def test_whole_macro_read_log():
    figures = figures_of("model_read.txt", model.READ_NAMES)
    assert figures["access_ns"] == pytest.approx(2.4148)
    assert (figures["lenon"] - figures["k4"]) * 1e9 == pytest.approx(2.151, abs=1e-6)


def test_a_name_printed_twice_with_two_values_fails():
    with pytest.raises(model.BenchError, match="different values"):
        model.read_figures(case("model_read.txt"), ("up",))


def test_garbled_value_fails():
    with pytest.raises(model.BenchError, match="read0_dout_s = 3.9.4332E-09. is not a number"):
        model.read_figures(case("model_read_path_garbled.txt"), model.READ_PATH_NAMES)


def test_missing_line_fails():
    with pytest.raises(model.BenchError, match="read1_wl_s"):
        model.read_figures(case("model_read_path_short.txt"), model.READ_PATH_NAMES)


def test_aborted_run_fails():
    text = case("model_read_path_aborted.txt")
    failures = model.log_failures(text)
    assert any("Timestep too small" in line for line in failures)
    assert any("len1" in line for line in failures)
    with pytest.raises(model.BenchError):
        model.read_figures(text, model.READ_PATH_NAMES)


def test_empty_log_fails():
    with pytest.raises(model.BenchError):
        model.read_figures("", model.READ_PATH_NAMES)


# worst cases, each in both orders

READ_PATH = {"read1_clk_s": 15e-9, "read1_wl_s": 16.7e-9, "read1_len_s": 17.1e-9,
             "read1_so_v": 0.0, "read1_dout_s": 17.4e-9, "read0_clk_s": 25e-9,
             "read0_wl_s": 26.7e-9, "read0_len_s": 27.1e-9, "read0_so_s": 26.9e-9,
             "read0_dout_s": 27.35e-9, "vdd_v": 1.8}


@pytest.mark.parametrize("late", ["read1", "read0"])
def test_clk_len_takes_the_slower_read(late):
    figures = dict(READ_PATH)
    figures[f"{late}_len_s"] += 0.05e-9
    assert model.read_path_terms(figures)["clk_len_ns"] == pytest.approx(2.15, abs=1e-6)


@pytest.mark.parametrize("late", ["read1", "read0"])
def test_clk_wl_takes_the_slower_read(late):
    figures = dict(READ_PATH)
    figures[f"{late}_wl_s"] += 0.03e-9
    terms = model.read_path_terms(figures)
    assert terms["clk_wl_ns"] == pytest.approx(1.73, abs=1e-6)
    expected_so = 0.17 if late == "read0" else 0.2
    assert terms["wl_so_ns"] == pytest.approx(expected_so, abs=1e-6)


def test_sense_output_up_in_the_read_of_1_fails():
    figures = dict(READ_PATH, read1_so_v=1.7)
    with pytest.raises(model.BenchError):
        model.read_path_terms(figures)


def test_edge_before_its_cause_fails():
    figures = dict(READ_PATH, read0_so_s=26.6e-9)
    with pytest.raises(model.BenchError):
        model.read_path_terms(figures)


DOUT = {"read1_len_s": 17.0e-9, "read1_so_v": 0.0, "read1_dout_s": 17.3e-9,
        "read0_len_s": 27.0e-9, "read0_so_s": 26.8e-9, "read0_dout_s": 27.25e-9, "vdd_v": 1.8}


def test_dout_fall_counts_from_len_when_so_is_earlier():
    assert model.dout_terms(DOUT)["dout_fall_ns"] == pytest.approx(0.25, abs=1e-6)


def test_dout_fall_counts_from_so_when_so_is_later():
    figures = dict(DOUT, read0_so_s=27.1e-9)
    assert model.dout_terms(figures)["dout_fall_ns"] == pytest.approx(0.15, abs=1e-6)


def test_dout_rise_counts_from_len():
    assert model.dout_terms(DOUT)["dout_rise_ns"] == pytest.approx(0.3, abs=1e-6)


WRITE = {"write1_high_s": 5e-9, "write1_wl_s": 8.0e-9, "write1_q_s": 9.0e-9,
         "write0_high_s": 5e-9, "write0_wl_s": 18.0e-9, "write0_q_s": 18.5e-9,
         "held": 1.0, "vddl_v": 0.8}


@pytest.mark.parametrize("late", ["write1", "write0"])
def test_either_write_over_the_limit_fails_the_search(late):
    figures = dict(WRITE)
    figures[f"{late}_q_s"] = figures[f"{late}_wl_s"] + 3.01e-9
    assert not model.writes_within(model.write_terms(figures))
    figures[f"{late}_q_s"] = figures[f"{late}_wl_s"] + 2.99e-9
    assert model.writes_within(model.write_terms(figures))


def test_write_not_held_fails_the_search():
    assert not model.writes_within(model.write_terms(dict(WRITE, held=0.0)))


PARAMETERS = {"clk_len_ns": 2.0, "clk_wl_ns": 1.7, "wl_so_ns": 0.2, "dout_rise_ns": 0.3,
              "dout_fall_ns": 0.25, "write_ns": 3.0, "read_high_ns": 2.4, "low_ns": 0.6,
              "period_ns": 7.2, "vddl_max_v": 1.0}


@pytest.mark.parametrize("later", ["len", "so"])
def test_model_access_starts_from_the_later_of_len_and_so(later):
    parameters = dict(PARAMETERS)
    if later == "so":
        parameters["wl_so_ns"] = 0.5
    expected = (2.2 if later == "so" else 2.0) + 0.3
    assert model.model_access_ns(parameters) == pytest.approx(expected)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_model_access_takes_the_slower_dout(slower):
    parameters = dict(PARAMETERS)
    parameters[f"dout_{slower}_ns"] = 0.4
    assert model.model_access_ns(parameters) == pytest.approx(2.4)


@pytest.mark.parametrize("model_ns", [2.5, 2.3])
def test_access_error_is_a_share_of_the_transistors_access(model_ns):
    assert model.access_error_pct(model_ns, 2.4) == pytest.approx(100 * 0.1 / 2.4)


def test_access_error_without_a_transistor_figure_fails():
    with pytest.raises(model.BenchError):
        model.access_error_pct(2.4, 0.0)


# the VDDL search

class Threshold:
    """Writes up to a known VDDL, counting the runs."""

    def __init__(self, highest):
        self.highest = highest
        self.calls = []

    def __call__(self, vddl):
        self.calls.append(vddl)
        return vddl <= self.highest + 1e-9


def test_search_needs_seven_steps_over_its_range():
    assert model.search_steps(0.80, 1.60, 0.01) == 7
    assert model.SEARCH_STEPS == model.search_steps(
        model.SEARCH_LOW_V, model.SEARCH_HIGH_V, model.SEARCH_STEP_V)


def test_search_range_must_be_whole_steps():
    with pytest.raises(ValueError):
        model.search_steps(0.80, 1.605, 0.01)


@pytest.mark.parametrize("highest", [0.80, 0.81, 0.87, 1.04, 1.33, 1.59, 1.60])
def test_search_finds_a_known_threshold(highest):
    passes = Threshold(highest)
    found, trials = model.highest_passing(passes, 0.80, 1.60, 0.01, 7)
    assert found == pytest.approx(highest)
    assert len(passes.calls) <= 7
    assert [value for value, _ in trials] == passes.calls


def test_search_between_grid_points_keeps_the_lower():
    found, _ = model.highest_passing(Threshold(1.047), 0.80, 1.60, 0.01, 7)
    assert found == pytest.approx(1.04)


def test_search_stops_after_its_step_count():
    passes = Threshold(1.23)
    found, trials = model.highest_passing(passes, 0.80, 1.60, 0.01, 3)
    assert len(passes.calls) == 3
    assert found <= 1.23
    assert all(passed == (value <= 1.23) for value, passed in trials)


class RowSlice:
    """Runs of the row slice whose write of 1 passes up to one known VDDL and whose write of 0
    passes up to another, and whose deck takes thigh in seconds as ngspice does."""

    def __init__(self, highest, highest0=2.0, printed_high_ns=None):
        self.highest = highest
        self.highest0 = highest0
        self.printed_high_ns = printed_high_ns
        self.runs = []

    def spice(self, name, deck, names, overrides=None, may_fail=()):
        assert deck.name == "write_row.sp"
        vddl, cycles = overrides["vddl"], overrides["cycles"]
        assert overrides["thigh"] == pytest.approx(5e-9)
        self.runs.append((round(vddl, 6), cycles))
        high = overrides["thigh"] if self.printed_high_ns is None else self.printed_high_ns * 1e-9
        writes1 = vddl <= self.highest + 1e-9
        writes0 = vddl <= self.highest0 + 1e-9
        figures = {"write1_high_s": high, "write1_wl_s": 8.0e-9,
                   "write1_q_s": 9.0e-9 if writes1 else 15e-9,
                   "held": 1.0 if writes1 and (cycles == 1 or writes0) else 0.0, "vddl_v": vddl}
        if cycles == 2:
            figures.update({"write0_high_s": high, "write0_wl_s": 18.0e-9,
                            "write0_q_s": 18.1e-9 if writes0 else 25e-9})
        assert set(figures) == set(names)
        return figures


@pytest.mark.parametrize("highest", [0.80, 0.83, 1.10, 1.27, 1.59, 1.60])
def test_vddl_search_bisects_the_write_of_1_then_runs_both_writes(highest):
    runs = RowSlice(highest)
    found, trials = model.vddl_search(runs)
    assert found == pytest.approx(highest)
    assert [(value, cycles) for value, _, cycles in trials] == runs.runs
    assert all(cycles == 1 for _, cycles in runs.runs[:-1])
    assert runs.runs[-1] == (pytest.approx(highest), 2)
    assert len(runs.runs) <= model.SEARCH_STEPS + 1


def test_vddl_search_runs_the_lowest_point_only_when_nothing_above_writes():
    runs = RowSlice(1.10)
    model.vddl_search(runs)
    assert all(value > 0.8 for value, _ in runs.runs)


@pytest.mark.parametrize("highest", [0.79, 0.5])
def test_vddl_search_fails_when_the_lowest_point_does_not_write(highest):
    runs = RowSlice(highest)
    with pytest.raises(model.BenchError, match="lowest VDDL"):
        model.vddl_search(runs)
    assert runs.runs[-1] == (0.8, 2)


@pytest.mark.parametrize("highest0", [0.80, 0.95, 1.09])
def test_vddl_search_falls_back_to_both_writes_when_the_0_fails_first(highest0):
    runs = RowSlice(1.10, highest0=highest0)
    found, trials = model.vddl_search(runs)
    assert found == pytest.approx(highest0)
    assert (1.1, 2) in runs.runs and (0.8, 2) in runs.runs
    assert all(cycles == 2 for _, cycles in runs.runs[runs.runs.index((1.1, 2)):])


def test_vddl_search_fails_when_the_0_fails_at_the_lowest_point():
    with pytest.raises(model.BenchError, match="lowest VDDL"):
        model.vddl_search(RowSlice(1.10, highest0=0.75))


def test_a_write_run_at_another_high_phase_fails():
    with pytest.raises(model.BenchError, match="CLK was high"):
        model.vddl_search(RowSlice(1.0, printed_high_ns=4.0))


def test_a_run_of_the_write_of_1_alone_has_no_write_of_0():
    figures = {"write1_high_s": 5e-9, "write1_wl_s": 8.0e-9, "write1_q_s": 10.9e-9,
               "held": 1.0, "vddl_v": 1.0}
    terms = model.write_terms(figures)
    assert "wl0_ns" not in terms
    assert model.writes_within(terms)
    assert not model.writes_within(model.write_terms(dict(figures, write1_q_s=11.1e-9)))
    assert not model.writes_within(model.write_terms(dict(figures, held=0.0)))


def test_parameter_comments_give_the_vddl_trials():
    lines = model.parameter_comments("ss", [(1.2, False, 1), (1.0, True, 1), (1.0, True, 2)])
    assert lines[0].startswith("Generated by benches/model.py at ss")
    assert lines[-1].endswith("1.20 V fails, 1.00 V writes, 1.00 V writes (both writes)")


# the parameter file

def test_parameter_file_format():
    text = model.format_parameters("ss", 1.62, dict(PARAMETERS, clk_len_ns=2.12345),
                                   ["Generated by benches/model.py from its runs"])
    assert text.splitlines() == [
        "# Generated by benches/model.py from its runs",
        "corner ss",
        "vdd_v 1.62",
        "clk_len_ns 2.123",
        "clk_wl_ns 1.700",
        "wl_so_ns 0.200",
        "dout_rise_ns 0.300",
        "dout_fall_ns 0.250",
        "write_ns 3.000",
        "read_high_ns 2.400",
        "low_ns 0.600",
        "period_ns 7.200",
        "vddl_max_v 1.00",
    ]


@pytest.mark.parametrize("name", ["wl_so_ns", "low_ns", "period_ns"])
def test_parameter_file_without_a_term_fails(name):
    parameters = dict(PARAMETERS)
    del parameters[name]
    with pytest.raises(model.BenchError, match=name):
        model.format_parameters("tt", 1.8, parameters, ["comment"])


# clock limits and nominal needs

def test_limits_table_gives_the_corners_row():
    text = case("clock_limits_known.txt")
    assert model.read_limits(text, "ss") == {"write_high_ns": 4.0, "read_high_ns": 2.5,
                                             "low_ns": 1.5, "period_ns": 9.0}
    assert model.read_limits(text, "tt")["period_ns"] == 6.0


def test_project_limits_table_has_every_corner():
    text = model.LIMITS_TABLE.read_text()
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        assert set(model.read_limits(text, corner)) == {"write_high_ns", "read_high_ns",
                                                         "low_ns", "period_ns"}


@pytest.mark.parametrize("name, message", [
    ("clock_limits_garbled.txt", "2.O is not a number"),
    ("clock_limits_short.txt", "line 3 is not a corner and 4 limits"),
    ("clock_limits_no_tt.txt", "no row for the corner tt"),
])
def test_a_bad_limits_table_fails(name, message):
    with pytest.raises(model.BenchError, match=message):
        model.read_limits(case(name), "tt")


def test_a_garbled_row_of_another_corner_fails():
    with pytest.raises(model.BenchError, match="not a number"):
        model.read_limits(case("clock_limits_garbled.txt"), "ss")


@pytest.mark.parametrize("text, message", [
    ("tt 3 2 1 6\ntt 3 2 1 6\n", "repeats the corner tt"),
    ("tt 3 2 0 6\n", "above zero"),
    ("tt 3 2 -1 6\n", "above zero"),
    ("tt 3 2 1 6 7\n", "not a corner"),
    ("# only a comment\n", "no row"),
    ("", "no row"),
])
def test_limits_table_rows_must_be_whole(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.read_limits(text, "tt")


# a write bench and a read slice run at tt, nominal
WRITE_NEEDS = {"write_high_need_ns": 2.1987, "write_cycle_need_ns": 5.85693}
READ_NEEDS = {"read_high_need_ns": 1.73661, "read_low_need_ns": 0.2912}


def test_write_log_gives_its_needs():
    needs = figures_of("model_write_needs.txt", model.WRITE_NEEDS)
    assert needs == pytest.approx(WRITE_NEEDS, abs=1e-4)
    model.check_needs(needs)


def test_read_slice_log_gives_its_needs():
    text = case("model_read_needs.txt")
    assert model.log_failures(text, model.may_fail("read_slice")) == []
    needs = model.read_figures(text, model.READ_NEEDS)
    assert needs == pytest.approx(READ_NEEDS, abs=1e-4)
    model.check_needs(needs)


def test_a_missing_need_fails():
    with pytest.raises(model.BenchError, match="write_cycle_need_ns"):
        model.read_figures(case("model_write_needs_short.txt"), model.WRITE_NEEDS)


def test_a_garbled_need_fails():
    with pytest.raises(model.BenchError, match="not a number"):
        model.read_figures(case("model_read_needs_garbled.txt"), model.READ_NEEDS)


def test_a_need_whose_crossing_never_came_fails():
    text = case("model_write_needs_missed.txt")
    assert model.log_failures(text)
    assert model.log_failures(text, model.may_fail("write")) == []
    needs = model.read_figures(text, model.WRITE_NEEDS)
    with pytest.raises(model.BenchError, match="write_high_need_ns is 1000"):
        model.check_needs(needs)


def test_sign_off_lets_the_write_fail_its_crossings():
    assert model.may_fail("write") == ("q1", "q0", "wph_x")
    with pytest.raises(model.BenchError, match="no bench"):
        model.may_fail("no_such_bench")


NEEDS = {"write_high_need_ns": 2.5, "write_cycle_need_ns": 6.0, "read_high_need_ns": 1.75,
         "read_low_need_ns": 0.25}
TYPED = {"write_high_ns": 3.0, "read_high_ns": 2.0, "low_ns": 1.0, "period_ns": 6.5}


class NeedRuns:
    """Runs of the phase decks that print given needs, keeping what each was asked for."""

    def __init__(self, needs):
        self.needs = needs
        self.asked = []

    def spice(self, name, deck, names, overrides=None, may_fail=(), save_control_probes=False,
              extra=()):
        self.asked.append((deck.name, may_fail, save_control_probes, extra))
        return {name: self.needs[name] for name in names}


def test_the_write_bench_and_the_read_slice_keep_their_own_clk():
    runs = NeedRuns(NEEDS)
    model.need_run(runs, "write", model.WRITE_DECK, "write", model.WRITE_NEEDS)
    model.need_run(runs, "read_slice", model.SLICE_DECK, "read_slice", model.READ_NEEDS)
    (write, write_may_fail, write_saves, write_extra), (_, slice_may_fail, slice_saves,
                                                        slice_extra) = runs.asked
    assert write == "write.sp" and write_extra == ()
    assert slice_extra == ()
    assert write_may_fail == ("q1", "q0", "wph_x") and slice_may_fail == ("so", "lenon")
    assert write_saves and slice_saves


def test_a_deck_that_has_a_clk_keeps_it():
    assert model.has_node("x\nvclk clk 0 1\n.control\nlet a = v(clk)\n.endc\n", "clk")
    assert not model.has_node("x\n.save v(clk)\nr1 a clk_s 1\n.control\nv(clk)\n.endc\n",
                              "clk")


@pytest.mark.parametrize("need", sorted(NEEDS))
def test_need_run_fails_on_a_need_whose_crossing_never_came(need):
    with pytest.raises(model.BenchError, match=need):
        names = model.WRITE_NEEDS if need.startswith("write") else model.READ_NEEDS
        model.need_run(NeedRuns(dict(NEEDS, **{need: 1000.0})), "run", model.WRITE_DECK,
                       "write", names)


def test_margins_are_the_typed_limits_less_their_needs():
    assert model.margins(TYPED, NEEDS) == pytest.approx({
        "write_high_margin_ns": 0.5, "read_high_margin_ns": 0.25, "low_margin_ns": 0.75,
        "period_margin_ns": 0.5})
    model.check_margins(TYPED, NEEDS)


def test_a_limit_equal_to_its_need_passes():
    model.check_margins(dict(TYPED, low_ns=0.25), NEEDS)


@pytest.mark.parametrize("limit, need", sorted(model.NEEDS.items()))
def test_a_typed_limit_under_its_need_fails(limit, need):
    typed = dict(TYPED, **{limit: NEEDS[need] - 0.01})
    assert model.margins(typed, NEEDS)[f"{limit[:-3]}_margin_ns"] == pytest.approx(-0.01)
    with pytest.raises(model.BenchError, match=f"{limit} .* under its nominal need {need}"):
        model.check_margins(typed, NEEDS)


def test_needs_fill_their_parameters():
    assert model.need_parameters(NEEDS) == {"write_ns": 2.5, "read_high_ns": 1.75,
                                            "low_ns": 0.25, "period_ns": 6.0}


ENFORCED = {"write_high_limit_ns": 3.0, "read_high_limit_ns": 2.0, "low_limit_ns": 1.0,
            "period_limit_ns": 6.5}


def test_the_model_enforcing_the_typed_limits_passes():
    model.check_enforced(TYPED, ENFORCED)


@pytest.mark.parametrize("name", sorted(ENFORCED))
@pytest.mark.parametrize("shift", [-0.1, 0.1])
def test_the_model_enforcing_another_limit_fails(name, shift):
    enforced = dict(ENFORCED, **{name: ENFORCED[name] + shift})
    with pytest.raises(model.BenchError, match=name):
        model.check_enforced(TYPED, enforced)


# decks

def test_probes_follow_the_extracted_column_names():
    deck = "bq90 q90 0 v='v(xcol.xcell5.q) - 0.9*v(vddc5)'\n.ic v(xrow5c1.q)=0\n"
    extracted = "X37 VSS xcell5_q xcell5_qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5\n"
    assert model.schematic_probes(deck, extracted) == (
        "bq90 q90 0 v='v(xcol.xcell5_q) - 0.9*v(vddc5)'\n.ic v(xrow5c1.q)=0\n")
    assert model.schematic_probes(deck, ".subckt bitcell5t BL WL VDDC VSS\n") == deck
    assert model.schematic_probes("meas tran x find v(xcol12.xcell5.qb) at=1n", extracted) == (
        "meas tran x find v(xcol12.xcell5_qb) at=1n")


def test_every_source_that_follows_clk_down_takes_the_high_phase():
    text = model.expand(model.BLOCKS / "write_row.sp")
    sources = {line.split()[0]: line for line in text.splitlines()
               if line.split()[:1] in (["vpre"], ["vwlen"], ["vwr"], ["vclk"])}
    assert sorted(sources) == ["vclk", "vpre", "vwlen", "vwr"]
    for line in sources.values():
        assert "thigh" in line and "tclk/2" not in line


def test_the_model_bench_alone_sets_the_high_phase_of_its_row_slice():
    # ngspice takes the last .param of a name, so a definition in the deck would undo the
    # bench's.
    text = model.compose(model.BLOCKS / "write_row.sp", "header.spice", __file__,
                         {"vddl": 0.8, "thigh": 2.5e-9})
    definitions = [line for line in text.splitlines()
                   if line.lower().startswith(".param") and "thigh=" in line.replace(" ", "")]
    assert definitions == [".param thigh=2.5e-09"]


def test_write_bench_and_row_slice_share_one_slice():
    for deck in (ROOT / "benches" / "write.sp", model.BLOCKS / "write_row.sp"):
        assert "$ROOT/benches/row_slice.sp" in deck.read_text()
        assert "\nxcol15 " in model.expand(deck)
    assert "tenable_fall" in model.expand(model.BLOCKS / "write_row.sp")


def test_read_deck_is_inlined_with_the_root_put_in():
    text = model.expand(model.READ_DECK)
    assert "$ROOT" not in text
    assert ".subckt seastore " in text
    assert ".subckt seqio " in text
    assert text.splitlines()[0].startswith("seastore read")


def test_read_path_carries_the_read_slices_loads():
    def capacitors(path):
        return {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()
                if line[:1].lower() == "c"}

    slice_loads = capacitors(ROOT / "benches" / "read_slice.sp")
    path_loads = capacitors(model.BLOCKS / "read_path.sp")
    # the read slice's pins and supplies are driven differently in the read path
    pins = {"cdec", "cdecl", "cclk", "cwe", "cdin", "cadr0", "cadr1", "cadr2", "cadr3"}
    assert {name: slice_loads[name] for name in slice_loads.keys() - pins} == {
        name: path_loads[name] for name in slice_loads.keys() - pins}
    assert len(slice_loads.keys() - pins) == 7 + 3 * 15 + 16


def test_the_read_path_saves_only_what_it_measures():
    text = model.expand(model.BLOCKS / "read_path.sp")
    saved = set(re.findall(r"v\(([^()]+)\)", "\n".join(
        line for line in text.splitlines() if line.lower().startswith(".save"))))
    assert saved == set(model.control_probes(text))


def test_control_probes_expand_a_loop_over_the_columns():
    text = ("v1 a 0 1\n.save v(a)\n.control\nrun\nmeas tran x find v(kvdd) at=1n\n"
            "let y = v(xcol.bl) - v(bl1)\nmeas tran z find v(dout$&k) at=1n\n.endc\n")
    probes = model.control_probes(text)
    assert {"kvdd", "xcol.bl", "bl1", "dout0", "dout15"} <= set(probes)
    assert len(probes) == 3 + 16
    assert "a" not in probes


@pytest.mark.parametrize("deck, lines", [("write.sp", {"xcol0.bl", "xcol15.bl"}),
                                         ("read_slice.sp", {"xcol.bl", "bl15"})])
def test_a_phase_deck_saves_every_node_its_control_section_reads(deck, lines):
    text = model.compose(ROOT / "benches" / deck, "header.spice", __file__,
                         save_control_probes=True)
    body, _, control = text.partition("\n.control\n")
    saved = set()
    for line in body.splitlines():
        if line.lower().startswith(".save"):
            saved.update(re.findall(r"v\(([^()]+)\)", line.lower()))
    probes = set(model.control_probes(text))
    assert probes <= saved
    assert {"clk", "pre_n"} | lines <= probes
    assert ".include $ROOT/benches/measure/" not in text


def test_the_phase_includes_follow_the_decks_own_measures():
    for deck, measure, phase in (("write.sp", "write.sp", "write_phase.sp"),
                                 ("read_slice.sp", "read_slice.sp", "read_phase.sp")):
        lines = (ROOT / "benches" / deck).read_text().splitlines()
        at = lines.index(f".include $ROOT/benches/measure/{measure}")
        assert lines[at + 1] == f".include $ROOT/benches/measure/{phase}"


# the write and read slices' phase needs, on stand-in decks of PWL sources

def stand_in(tmp_path, name, **params):
    """The figures and failed measures of a stand-in deck with its include inlined and each
    parameter set by a later .param line."""
    text = model.expand(CASES / name)
    lines = "".join(f".param {key}={value}\n" for key, value in params.items())
    text = text.replace("\n.control\n", f"\n{lines}.control\n", 1)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    names = ("write_high_need_ns", "write_cycle_need_ns", "read_high_need_ns", "read_low_need_ns")
    figures = {}
    for line in log.splitlines():
        match = model.FIGURE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    return figures, model.log_failures(log)


def test_write_phase_known_answer(tmp_path):
    figures, failures = stand_in(tmp_path, "model_write_phase.sp")
    assert failures == []
    # 4.0 ns to the flip less 0.5 ns to WR_I, 0.3 ns to CLP and 0.4 ns to VDDC halfway back
    assert figures["write_high_need_ns"] == pytest.approx(2.8, abs=0.002)
    # cycle 2's bitlines back 7.5 ns after CLK, less 0.5 ns to the end of precharge
    assert figures["write_cycle_need_ns"] == pytest.approx(7.0, abs=0.002)


@pytest.mark.parametrize("cell", [0, 15])
def test_write_phase_takes_the_last_cell_to_flip(tmp_path, cell):
    figures, _ = stand_in(tmp_path, "model_write_phase.sp", **{f"flip1_{cell}": "19.3n"})
    assert figures["write_high_need_ns"] == pytest.approx(3.1, abs=0.002)


# A written 0 counts from Q under 10% of the collapsed VDDC (0.08 V), 45.6 ps into its ramp.
@pytest.mark.parametrize("late, expected", [("flip1_4=19.6n", 3.4), ("flip2_4=29.5n", 3.346)])
def test_write_phase_takes_the_slower_write(tmp_path, late, expected):
    name, value = late.split("=")
    figures, _ = stand_in(tmp_path, "model_write_phase.sp", **{name: value})
    assert figures["write_high_need_ns"] == pytest.approx(expected, abs=0.002)


def test_write_phase_counts_a_later_restore_against_the_need(tmp_path):
    figures, _ = stand_in(tmp_path, "model_write_phase.sp", rest=0.8)
    assert figures["write_high_need_ns"] == pytest.approx(2.4, abs=0.002)


@pytest.mark.parametrize("line", [0, 9])
def test_write_phase_takes_the_last_bitline_back(tmp_path, line):
    figures, _ = stand_in(tmp_path, "model_write_phase.sp", **{f"back{line}": "33.5n"})
    assert figures["write_cycle_need_ns"] == pytest.approx(8.0, abs=0.002)


def test_write_phase_takes_the_later_precharge_end(tmp_path):
    figures, _ = stand_in(tmp_path, "model_write_phase.sp", preoff="25.8n")
    assert figures["write_cycle_need_ns"] == pytest.approx(6.7, abs=0.002)


@pytest.mark.parametrize("params, figure", [
    ({"flip1_7": "50n"}, "write_high_need_ns"),
    ({"rest": "20"}, "write_high_need_ns"),
    ({"back3": "60n"}, "write_cycle_need_ns"),
    ({"preoff": "50n"}, "write_cycle_need_ns"),
])
def test_write_phase_missing_crossing_fails(tmp_path, params, figure):
    figures, failures = stand_in(tmp_path, "model_write_phase.sp", **params)
    assert figures[figure] == 1000
    assert failures


def test_read_phase_known_answer(tmp_path):
    figures, failures = stand_in(tmp_path, "model_read_phase.sp")
    assert failures == []
    # the read of 0: 2.8 ns to DOUT less 0.5 ns to RD_I and 0.2 ns from RSO to LEN
    assert figures["read_high_need_ns"] == pytest.approx(2.1, abs=0.002)
    # the bitlines back 1.8 ns after CLK falls, less 0.4 ns to the end of precharge
    assert figures["read_low_need_ns"] == pytest.approx(1.4, abs=0.002)


@pytest.mark.parametrize("late, expected", [("rise7=28.9n", 3.2), ("fall0=38.6n", 2.9)])
def test_read_phase_takes_the_slower_read_and_bit(tmp_path, late, expected):
    name, value = late.split("=")
    figures, _ = stand_in(tmp_path, "model_read_phase.sp", **{name: value})
    assert figures["read_high_need_ns"] == pytest.approx(expected, abs=0.002)


def test_read_phase_skips_a_bit_that_starts_high_in_the_read_of_1(tmp_path):
    figures, failures = stand_in(tmp_path, "model_read_phase.sp", start7=1, rise7="28.9n")
    assert failures == []
    assert figures["read_high_need_ns"] == pytest.approx(2.1, abs=0.002)


def test_read_phase_times_dout_not_len(tmp_path):
    # RSO and LEN 0.4 ns later with DOUT where it was leave the need where it was
    figures, _ = stand_in(tmp_path, "model_read_phase.sp", rsoup="2.4n")
    assert figures["read_high_need_ns"] == pytest.approx(2.1, abs=0.002)


@pytest.mark.parametrize("line", [0, 12])
def test_read_phase_takes_the_last_bitline_back(tmp_path, line):
    figures, _ = stand_in(tmp_path, "model_read_phase.sp", **{f"back{line}": "42.6n"})
    assert figures["read_low_need_ns"] == pytest.approx(2.2, abs=0.002)


@pytest.mark.parametrize("params, figure", [
    ({"fall5": "50n"}, "read_high_need_ns"),
    ({"rise2": "50n"}, "read_high_need_ns"),
    ({"rsoup": "20n"}, "read_high_need_ns"),
    ({"back11": "60n"}, "read_low_need_ns"),
])
def test_read_phase_missing_crossing_fails(tmp_path, params, figure):
    figures, failures = stand_in(tmp_path, "model_read_phase.sp", **params)
    assert figures[figure] == 1000
    assert failures
