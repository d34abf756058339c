"""The model bench's log reading, block terms, searches and parameter file."""
import pathlib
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


def test_read_path_log_gives_its_errors_and_phases():
    figures = figures_of("model_read_path.txt", model.SLICE_NAMES)
    assert figures == {"errors": 0, "high1_s": 5e-9, "low1_s": 5e-9}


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
        model.read_figures("", model.SLICE_NAMES)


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


# the high phase search

class Slice:
    """Runs of the row slice that write with CLK high for at least a known time, and whose
    deck takes thigh in seconds as ngspice does."""

    def __init__(self, shortest_ns, vddl=0.8, wrong_high_ns=None):
        self.shortest_ns = shortest_ns
        self.vddl = vddl
        self.wrong_high_ns = wrong_high_ns
        self.highs = []

    def spice(self, name, deck, names, overrides=None, may_fail=()):
        assert deck.name == "write_row.sp"
        high = overrides["thigh"]
        self.highs.append(high * 1e9)
        if self.wrong_high_ns is not None:
            high = self.wrong_high_ns * 1e-9
        writes = high * 1e9 >= self.shortest_ns - 1e-9
        return {"write1_high_s": high, "write1_wl_s": 8.0e-9,
                "write1_q_s": 9.0e-9 if writes else 15e-9,
                "write0_high_s": high, "write0_wl_s": 18.0e-9, "write0_q_s": 18.1e-9,
                "held": 1.0 if writes else 0.0, "vddl_v": overrides["vddl"]}


def test_high_phase_search_needs_seven_steps_over_its_range():
    assert model.HIGH_STEPS == model.search_steps(
        model.HIGH_LOW_NS, model.HIGH_HIGH_NS, model.HIGH_STEP_NS) == 7


class Above:
    """Writes from a known high phase up, counting the runs."""

    def __init__(self, shortest):
        self.shortest = shortest
        self.calls = []

    def __call__(self, high):
        self.calls.append(high)
        return high >= self.shortest - 1e-9


@pytest.mark.parametrize("shortest", [1.5, 1.55, 2.0, 2.55, 3.25, 4.95, 5.0])
def test_lowest_passing_finds_a_known_threshold(shortest):
    passes = Above(shortest)
    found, trials = model.lowest_passing(passes, 1.5, 5.0, 0.05, 7)
    assert found == pytest.approx(shortest)
    assert len(passes.calls) <= 7
    assert [value for value, _ in trials] == passes.calls


def test_lowest_passing_between_grid_points_keeps_the_higher():
    found, _ = model.lowest_passing(Above(2.523), 1.5, 5.0, 0.05, 7)
    assert found == pytest.approx(2.55)


def test_lowest_passing_below_the_grid_gives_its_floor():
    passes = Above(0.9)
    found, trials = model.lowest_passing(passes, 1.5, 5.0, 0.05, 7)
    assert found == pytest.approx(1.5)
    assert trials[-1] == (1.5, True)


def test_lowest_passing_stops_after_its_step_count():
    passes = Above(2.05)
    found, trials = model.lowest_passing(passes, 1.5, 5.0, 0.05, 3)
    assert len(passes.calls) == 3
    assert found >= 2.05
    assert all(passed == (value >= 2.05 - 1e-9) for value, passed in trials)


@pytest.mark.parametrize("shortest", [2.35, 4.1])
def test_write_ns_is_the_shortest_high_phase_that_writes(shortest):
    runs = Slice(shortest)
    found, top, trials = model.shortest_high_phase(runs, 0.8)
    assert found == pytest.approx(shortest)
    assert model.writes_within(top)
    assert runs.highs[0] == pytest.approx(5.0)
    assert len(runs.highs) == 1 + len(trials) <= 1 + model.HIGH_STEPS
    assert all(high == pytest.approx(value) for high, (value, _) in zip(runs.highs[1:], trials))


def test_write_ns_fails_when_the_100_mhz_high_phase_does_not_write():
    runs = Slice(5.05)
    with pytest.raises(model.BenchError, match="5.00 ns"):
        model.shortest_high_phase(runs, 0.8)
    assert len(runs.highs) == 1


def test_a_run_at_another_high_phase_fails():
    with pytest.raises(model.BenchError, match="CLK was high"):
        model.shortest_high_phase(Slice(2.0, wrong_high_ns=5.0), 0.8)


def test_write_comments_name_the_floor_only_there():
    trials = [(3.25, True), (1.5, True)]
    floor = model.write_comments(0.8, 1.5, trials, [(1.2, False)])
    assert any("floor" in line for line in floor)
    assert "3.25 ns writes" in floor[0] and "1.50 ns writes" in floor[0]
    above = model.write_comments(0.8, 1.55, [(3.25, True), (1.5, False)], [(1.2, False)])
    assert not any("floor" in line for line in above)
    assert "1.20 V fails" in above[-1]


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


# the model's enforced limits

LIMITS = {"write_high_limit_ns": 3.5, "read_high_limit_ns": 2.8, "low_limit_ns": 0.9,
          "period_limit_ns": 7.7}


def test_limits_at_or_above_their_parameters_pass():
    model.check_limits(PARAMETERS, LIMITS)
    model.check_limits(PARAMETERS, {"write_high_limit_ns": 3.0, "read_high_limit_ns": 2.4,
                                    "low_limit_ns": 0.6, "period_limit_ns": 7.2})


@pytest.mark.parametrize("limit", sorted(LIMITS))
def test_a_limit_under_its_parameter_fails(limit):
    with pytest.raises(model.BenchError, match=limit):
        model.check_limits(PARAMETERS, dict(LIMITS, **{limit: 0.5}))


# decks

def test_probes_follow_the_extracted_column_names():
    deck = "bq90 q90 0 v='v(xcol.xcell5.q) - 0.9*v(vddc5)'\n.ic v(xrow5c1.q)=0\n"
    extracted = "X37 VSS xcell5_q xcell5_qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5\n"
    assert model.schematic_probes(deck, extracted) == (
        "bq90 q90 0 v='v(xcol.xcell5_q) - 0.9*v(vddc5)'\n.ic v(xrow5c1.q)=0\n")
    assert model.schematic_probes(deck, ".subckt bitcell5t BL WL VDDC VSS\n") == deck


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
        assert "xrow5c15" in model.expand(deck)
    assert "tenable_fall" in model.expand(model.BLOCKS / "write_row.sp")


def test_read_deck_is_inlined_with_the_root_put_in():
    text = model.expand(model.READ_DECK)
    assert "$ROOT" not in text
    assert ".subckt seastore " in text
    assert ".subckt seqio " in text
    assert text.splitlines()[0].startswith("seastore read")


# the read slice's runs and searches

class ReadSlice:
    """Runs of the read path that pass when cycle 1 reaches known limits: its high phase for a
    read alone, its low phase after a read or a write, and its period for a write. Phases are
    printed in seconds as ngspice does."""

    def __init__(self, high=2.3, low=0.8, period=7.4, read_low=0.4, printed_high=None,
                 errors=0.0):
        self.limits = {"high": high, "low": low, "period": period, "read_low": read_low}
        self.printed_high = printed_high
        self.errors = errors
        self.runs = []

    def spice(self, name, deck, names, overrides=None, may_fail=()):
        assert deck.name == "read_path.sp"
        high = overrides["thigh1"] * 1e9
        low = overrides["tlow1"] * 1e9
        write = overrides["write1"] == 1
        self.runs.append((name, round(high, 6), round(low, 6), write, overrides["cycles"]))
        if write:
            passed = (low >= self.limits["low"] - 1e-9
                      and high + low >= self.limits["period"] - 1e-9)
        elif overrides["cycles"] == 1:
            passed = high >= self.limits["high"] - 1e-9
        else:
            passed = low >= self.limits["read_low"] - 1e-9
        figures = {"errors": self.errors if passed else 5.0, "high1_s": overrides["thigh1"],
                   "low1_s": overrides["tlow1"]}
        if self.printed_high is not None:
            figures["high1_s"] = self.printed_high * 1e-9
        return figures


def test_grids_take_their_step_counts():
    assert model.grid_steps(model.READ_HIGH_GRID) == 6
    assert model.grid_steps(model.LOW_GRID) == 4
    assert model.grid_steps(model.PERIOD_GRID) == 6


@pytest.mark.parametrize("high", [1.2, 1.9, 2.3, 3.7, 5.0])
def test_read_high_search_finds_a_known_limit(high):
    runs = ReadSlice(high=high)
    found, trials = model.read_high_search(runs)
    assert found == pytest.approx(high)
    assert len(runs.runs) == len(trials) <= 6
    assert all(cycles == 1 and not write and low == model.READ_AFTER_NS
               for _, _, low, write, cycles in runs.runs)


@pytest.mark.parametrize("low", [0.2, 0.6, 1.4, 3.0])
def test_low_search_finds_a_known_limit_after_a_write(low):
    runs = ReadSlice(low=low)
    found, trials = model.low_search(runs)
    assert found == pytest.approx(low)
    assert len(runs.runs) == 1 + len(trials) <= 1 + 4
    assert runs.runs[0][1:4] == (pytest.approx(7.0), 3.0, True)
    assert all(write and high + low == pytest.approx(10.0)
               for _, high, low, write, _ in runs.runs)


def test_low_search_between_grid_points_keeps_the_higher():
    found, _ = model.low_search(ReadSlice(low=0.71))
    assert found == pytest.approx(0.8)


def test_low_search_fails_when_the_grid_top_fails():
    runs = ReadSlice(low=3.1)
    with pytest.raises(model.BenchError, match="low for 3.00 ns"):
        model.low_search(runs)
    assert len(runs.runs) == 1


def test_a_read_after_a_read_that_needs_more_low_phase_fails():
    model.check_read_after_read(ReadSlice(read_low=0.8), 0.8)
    with pytest.raises(model.BenchError, match="after a read fails"):
        model.check_read_after_read(ReadSlice(read_low=1.0), 0.8)


@pytest.mark.parametrize("period", [5.0, 7.4, 9.8])
def test_period_search_finds_a_known_limit_with_the_low_phase_held(period):
    runs = ReadSlice(period=period)
    found, grid, trials = model.period_search(runs, 0.8, 2.6)
    assert found == pytest.approx(period)
    assert grid == (pytest.approx(3.4), 10.0, 0.2)
    assert len(runs.runs) == len(trials) <= model.grid_steps(grid) == 6
    assert all(write and low == 0.8 for _, _, low, write, _ in runs.runs)


def test_period_search_starts_no_lower_than_the_write_and_low_phase():
    # 2.6 ns of write and 1.5 ns of low phase put the grid's floor at 4.2 ns
    runs = ReadSlice(period=3.0, low=1.5)
    found, grid, trials = model.period_search(runs, 1.5, 2.6)
    assert grid[0] == pytest.approx(4.2)
    assert found == pytest.approx(4.2)
    assert all(high >= 2.6 - 1e-9 for _, high, _, _, _ in runs.runs)


def test_period_search_without_room_for_the_write_fails():
    with pytest.raises(model.BenchError, match="leave no period"):
        model.period_search(ReadSlice(), 3.0, 7.0)


def test_a_slice_run_at_another_phase_fails():
    with pytest.raises(model.BenchError, match="high1_s was 3.0000 ns"):
        model.slice_run(ReadSlice(printed_high=3.0), "read", 5.0, 5.0)


@pytest.mark.parametrize("errors", [-1.0, 0.5])
def test_a_slice_run_whose_errors_are_no_count_fails(errors):
    with pytest.raises(model.BenchError, match="not a count"):
        model.slice_run(ReadSlice(errors=errors), "read", 5.0, 5.0)


def test_a_slice_log_printed_at_another_phase_fails():
    figures = figures_of("model_read_path_phases.txt", model.SLICE_NAMES)
    assert figures["high1_s"] == pytest.approx(3e-9)

    class Logged(ReadSlice):
        def spice(self, name, deck, names, overrides=None, may_fail=()):
            return figures

    with pytest.raises(model.BenchError, match="not 5.00 ns"):
        model.slice_run(Logged(), "read", 5.0, 5.0)


def test_phase_comments_name_the_floor_only_there():
    lines = model.phase_comments([
        ("low_ns", "the low phase", model.LOW_GRID, 0.2, [(2.6, True), (0.2, True)]),
        ("read_high_ns", "the high phase", model.READ_HIGH_GRID, 2.3, [(3.1, True), (2.2, False)]),
    ])
    assert "2.60 ns passes, 0.20 ns passes" in lines[0]
    assert lines[1].startswith("low_ns 0.20 is the grid's floor")
    assert "2.20 ns fails" in lines[2]
    assert not any("read_high_ns 1.20" in line for line in lines)


def test_the_model_bench_alone_sets_the_phases_of_its_read_path():
    text = model.expand(model.BLOCKS / "read_path.sp")
    names = ("thigh1", "tlow1", "thigh2", "tlow2", "write1", "cycles", "timing")
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            assert not any(f"{name}=" in line.replace(" ", "") for name in names), line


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
