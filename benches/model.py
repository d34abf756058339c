#!/usr/bin/env python3
"""The sign-off's command bench model, run once a corner."""
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model"
READ_DECK = ROOT / "benches" / "read.sp"
MODEL_SOURCES = ("benches/model_read.sv", "model/seastore.sv", "rtl/seq.sv")
COSIM = ROOT / "build" / "seq" / "seq_cosim.so"

# the write searches
WRITE_LIMIT_NS = 3.0
SEARCH_LOW_V = 0.80
SEARCH_HIGH_V = 1.60
SEARCH_STEP_V = 0.01
SEARCH_STEPS = 7
HIGH_LOW_NS = 1.5
HIGH_HIGH_NS = 5.0
HIGH_STEP_NS = 0.05
HIGH_STEPS = 7

# the read slice's phase searches: (lowest, highest, step) in ns
# A read high phase under 1.2 ns would end RD_I before it rises.
READ_HIGH_GRID = (1.2, 5.0, 0.1)
LOW_GRID = (0.2, 3.0, 0.2)
PERIOD_GRID = (3.0, 10.0, 0.2)
# phases that the searches hold while they vary another, in ns
FULL_HIGH_NS = 5.0
FULL_LOW_NS = 5.0
FULL_PERIOD_NS = 10.0
READ_AFTER_NS = 3.0
CHECK_HIGH_NS = 4.0
CHECK_LOW_NS = 1.0

# every run as the sign-off runs its decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

PARAMETERS = ("clk_len_ns", "clk_wl_ns", "wl_so_ns", "dout_rise_ns", "dout_fall_ns", "write_ns",
              "read_high_ns", "low_ns", "period_ns", "vddl_max_v")
LIMITS = {"write_ns": "write_high_limit_ns", "read_high_ns": "read_high_limit_ns",
          "low_ns": "low_limit_ns", "period_ns": "period_limit_ns"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
FAILED_MEASURE = re.compile(r"^\s*Error: measure\s+(\w+)\s")
FAILED_MEASURE_ECHO = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$")
FATAL = re.compile(r"^\s*Error\b|Timestep too small|simulation\(s\) aborted|Simulation interrupted"
                   r"|Transient solution failed", re.I)


class BenchError(Exception):
    pass


# logs

def log_failures(text, may_fail=()):
    """Lines of an ngspice log that void the run; measures named in may_fail may fail."""
    failures = []
    for line in text.splitlines():
        measure = FAILED_MEASURE.match(line) or FAILED_MEASURE_ECHO.match(line)
        if measure and measure.group(1).lower() in {name.lower() for name in may_fail}:
            continue
        if measure or FATAL.search(line):
            failures.append(line.strip())
    return failures


def read_figures(text, names):
    """The value of each name from its 'name = number' lines; a name must be there and, if it
    is printed more than once, with one value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no line '{name} = number' in the log")
        values = set()
        for text_value in found[name]:
            if not re.fullmatch(NUMBER, text_value):
                raise BenchError(f"'{name} = {text_value}' is not a number")
            values.add(float(text_value))
        if len(values) > 1:
            raise BenchError(f"{name} printed with different values {sorted(values)}")
        value = values.pop()
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        figures[name] = value
    return figures


# block terms

def read_path_terms(figures):
    """CLK to LEN and CLK to the read wordline, the slower of the read of 0 and the read of 1,
    and WL to SO in the read of 0, in ns."""
    if figures["read1_so_v"] > 0.5 * figures["vdd_v"]:
        raise BenchError("the read path's sense output rose in the read of 1")
    clk_len = max(figures["read1_len_s"] - figures["read1_clk_s"],
                  figures["read0_len_s"] - figures["read0_clk_s"])
    clk_wl = max(figures["read1_wl_s"] - figures["read1_clk_s"],
                 figures["read0_wl_s"] - figures["read0_clk_s"])
    wl_so = figures["read0_so_s"] - figures["read0_wl_s"]
    terms = {"clk_len_ns": clk_len * 1e9, "clk_wl_ns": clk_wl * 1e9, "wl_so_ns": wl_so * 1e9}
    for name, value in terms.items():
        if value <= 0:
            raise BenchError(f"{name} is {value:.4f} ns, an edge before its cause")
    return terms


def dout_terms(figures):
    """LEN, or SO if later, to DOUT for a rising DOUT (read of 1) and a falling one (read of
    0), in ns, on column 0 and its latch. The read of 1 leaves SO low, so its DOUT follows
    LEN."""
    if figures["read1_so_v"] > 0.5 * figures["vdd_v"]:
        raise BenchError("the read path's sense output rose in the read of 1")
    rise = figures["read1_dout_s"] - figures["read1_len_s"]
    fall = figures["read0_dout_s"] - max(figures["read0_len_s"], figures["read0_so_s"])
    terms = {"dout_rise_ns": rise * 1e9, "dout_fall_ns": fall * 1e9}
    for name, value in terms.items():
        if value <= 0:
            raise BenchError(f"{name} is {value:.4f} ns, DOUT moved before its enable")
    return terms


def write_terms(figures):
    """The write of 1 and of 0 from WL to the storage node crossing, in ns, whether every cell
    of the row held both values, and CLK's high phase in the two cycles."""
    return {
        "wl1_ns": (figures["write1_q_s"] - figures["write1_wl_s"]) * 1e9,
        "wl0_ns": (figures["write0_q_s"] - figures["write0_wl_s"]) * 1e9,
        "held": figures["held"] > 0.5,
        "high1_ns": figures["write1_high_s"] * 1e9,
        "high0_ns": figures["write0_high_s"] * 1e9,
    }


def writes_within(terms, limit_ns=WRITE_LIMIT_NS):
    """A write of 1 and of 0 both done within the limit from WL, and held."""
    return terms["held"] and max(terms["wl1_ns"], terms["wl0_ns"]) <= limit_ns


# the VDDL search

def search_steps(low, high, step):
    """Trials that bisection needs to place the highest passing point of the grid from low to
    high, given that low passes."""
    points = round((high - low) / step)
    if points < 1 or not math.isclose(low + points * step, high, abs_tol=step * 1e-6):
        raise ValueError(f"{low} to {high} is not a whole number of {step} steps")
    return math.ceil(math.log2(points + 1))


def highest_passing(passes, low, high, step, steps):
    """Bisection for the highest grid point from low to high at which passes() holds, given
    that it holds at low. It calls passes() at most steps times and returns the highest point
    known to pass with the list of trials."""
    points = round((high - low) / step)
    good, bad = 0, points + 1
    trials = []
    while bad - good > 1 and len(trials) < steps:
        middle = (good + bad) // 2
        value = round(low + middle * step, 6)
        passed = bool(passes(value))
        trials.append((value, passed))
        if passed:
            good = middle
        else:
            bad = middle
    return round(low + good * step, 6), trials


def lowest_passing(passes, low, high, step, steps):
    """Bisection for the lowest grid point from low to high at which passes() holds, given
    that it holds at high: the highest search on the grid turned round."""
    value, trials = highest_passing(lambda point: passes(-point), -high, -low, step, steps)
    return -value, [(-point, passed) for point, passed in trials]


# the model

def model_access_ns(parameters):
    start = max(parameters["clk_len_ns"], parameters["clk_wl_ns"] + parameters["wl_so_ns"])
    return start + max(parameters["dout_rise_ns"], parameters["dout_fall_ns"])


def check_limits(parameters, model):
    """The model must enforce each clock limit with a guard band of zero or more."""
    for name, limit in LIMITS.items():
        if model[limit] < parameters[name] - 0.0005:
            raise BenchError(f"the model enforces {limit} {model[limit]} ns, under its "
                             f"parameter {name} {parameters[name]} ns")


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"the transistors' access is {transistor_ns} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def grid_steps(grid):
    return search_steps(*grid)


def trials_text(trials, passed_word, failed_word, unit="ns"):
    return ", ".join(f"{value:.2f} {unit} {passed_word if passed else failed_word}"
                     for value, passed in trials)


def phase_comments(searches):
    """The parameter file's lines on the read slice's searches, each (name, what, grid,
    found, trials)."""
    lines = []
    for name, what, grid, found, trials in searches:
        low, high, step = grid
        line = (f"{name}, {what}, by bisection from {low:.2f} to {high:.2f} ns in "
                f"{step * 1000:.0f} ps, {high:.2f} ns passes: "
                f"{trials_text(trials, 'passes', 'fails') or 'no trials'}")
        lines.append(line)
        if math.isclose(found, low):
            lines.append(f"{name} {low:.2f} is the grid's floor, and the slice passes there")
    return lines


def write_comments(vddl, write_ns, high_trials, vddl_trials):
    """The parameter file's lines on the two write searches."""
    highs = ", ".join(f"{value:.2f} ns {'writes' if passed else 'fails'}"
                      for value, passed in high_trials)
    vddls = ", ".join(f"{value:.2f} V {'writes' if passed else 'fails'}"
                      for value, passed in vddl_trials)
    lines = [
        f"write_ns, the shortest CLK high phase at which write_row.sp at VDDL {vddl:.2f} V writes "
        f"a 1 and a 0 within {WRITE_LIMIT_NS:g} ns from WL and the row holds them, by bisection "
        f"from {HIGH_LOW_NS:.2f} to {HIGH_HIGH_NS:.2f} ns in {HIGH_STEP_NS * 1000:.0f} ps, "
        f"{HIGH_HIGH_NS:.2f} ns writes: {highs}",
    ]
    if math.isclose(write_ns, HIGH_LOW_NS):
        lines.append(f"write_ns {HIGH_LOW_NS:.2f} is the grid's floor, and the row writes there")
    lines.append(
        f"vddl_max_v by bisection from {SEARCH_LOW_V:.2f} to {SEARCH_HIGH_V:.2f} V in "
        f"{SEARCH_STEP_V * 1000:.0f} mV with CLK high for {HIGH_HIGH_NS:.2f} ns, the same test: "
        f"{vddls}")
    return lines


def format_parameters(corner, vdd, parameters, comments):
    lines = [f"# {line}" for line in comments]
    lines += [f"corner {corner}", f"vdd_v {vdd:g}"]
    for name in PARAMETERS:
        if name not in parameters:
            raise BenchError(f"no value for {name}")
        digits = 2 if name == "vddl_max_v" else 3
        lines.append(f"{name} {parameters[name]:.{digits}f}")
    return "\n".join(lines) + "\n"


def rounded(parameters):
    """The parameters as the file carries them."""
    return {name: round(value, 2 if name == "vddl_max_v" else 3)
            for name, value in parameters.items()}


# decks

def expand(path, seen=()):
    """A deck's text with $ROOT put in and the project's own includes inlined."""
    path = pathlib.Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r'^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', line, re.I)
        if include:
            lines.append(f"* {include.group(1)}")
            lines.append(expand(ROOT / include.group(1), seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def schematic_probes(text, netlist):
    """Probes of the column's inner nets written as in the schematic (xcol.xcell5.q), renamed
    as the extracted column names them (xcol.xcell5_q) where it does."""
    def rename(match):
        flat = f"{match.group(2)}_{match.group(3)}"
        if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", netlist):
            return f"{match.group(1)}.{flat}"
        return match.group(0)
    return re.sub(r"\b(xcol)\.(xcell\d+)\.(\w+)\b", rename, text)


def compose(deck, header, netlist, overrides=None):
    title, _, body = expand(deck).partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (overrides or {}).items():
        lines.append(f".param {name}={value!r}")
    return "\n".join(lines) + "\n" + schematic_probes(body, pathlib.Path(netlist).read_text()) + "\n"


class Runs:
    """ngspice runs, one thread each, one folder each, with their times."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.times = []

    def spice(self, name, deck, names, overrides=None, may_fail=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(compose(deck, self.header, self.netlist, overrides))
        log = folder / "run.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.perf_counter()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        wall = time.perf_counter() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.times.append((name, wall, cpu))
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {result.returncode}; see {log}")
        failures = log_failures(text, may_fail)
        if failures:
            raise BenchError(f"{name}: {failures[0]}; see {log}")
        try:
            return read_figures(text, names)
        except BenchError as error:
            raise BenchError(f"{name}: {error}; see {log}") from None


SLICE_NAMES = ("errors", "high1_s", "low1_s")
READ_PATH_NAMES = ("read1_clk_s", "read1_wl_s", "read1_len_s", "read1_so_v", "read1_dout_s",
                   "read0_clk_s", "read0_wl_s", "read0_len_s", "read0_so_s", "read0_dout_s",
                   "vdd_v")
WRITE_NAMES = ("write1_high_s", "write1_wl_s", "write1_q_s", "write0_high_s", "write0_wl_s",
               "write0_q_s", "held", "vddl_v")
READ_NAMES = ("access_ns", "rise_ns", "fall_ns", "read_errors", "k4", "lenon")
MODEL_NAMES = ("access_ns", "rise_ns", "fall_ns", "read_errors", *LIMITS.values())


def write_run(runs, vddl, high_ns):
    """The row slice at a VDDL and a CLK high phase, checked to have run at both."""
    name = f"write_{vddl:.2f}v_{high_ns:.2f}ns"
    figures = runs.spice(name, BLOCKS / "write_row.sp", WRITE_NAMES,
                         overrides={"vddl": vddl, "thigh": round(high_ns * 1e-9, 15)},
                         may_fail=("tq1", "tq0"))
    if not math.isclose(figures["vddl_v"], vddl, abs_tol=1e-6):
        raise BenchError(f"{name}: the write at VDDL {vddl} V ran at {figures['vddl_v']} V")
    terms = write_terms(figures)
    for cycle in ("high1_ns", "high0_ns"):
        if abs(terms[cycle] - high_ns) > 0.001:
            raise BenchError(f"{name}: CLK was high for {terms[cycle]:.4f} ns, "
                             f"not {high_ns:.2f} ns")
    return terms


def shortest_high_phase(runs, vddl):
    """The shortest CLK high phase on the grid at which the row slice writes at this VDDL, the
    run at the grid's top, which must write, and the bisection's trials."""
    top = write_run(runs, vddl, HIGH_HIGH_NS)
    if not writes_within(top):
        raise BenchError(f"no write within {WRITE_LIMIT_NS:g} ns from WL at VDDL {vddl:.2f} V "
                         f"with CLK high for {HIGH_HIGH_NS:.2f} ns")
    shortest, trials = lowest_passing(lambda value: writes_within(write_run(runs, vddl, value)),
                                      HIGH_LOW_NS, HIGH_HIGH_NS, HIGH_STEP_NS, HIGH_STEPS)
    return shortest, top, trials


def slice_run(runs, name, high1_ns, low1_ns, write1=False, cycles=2, timing=False):
    """The read slice with cycle 1 (a read of row 3, or a write of it) at the given phases and
    cycle 2 reading row 12; its figures, checked to have run at those phases."""
    overrides = {"thigh1": round(high1_ns * 1e-9, 15), "tlow1": round(low1_ns * 1e-9, 15),
                 "thigh2": round(CHECK_HIGH_NS * 1e-9, 15), "tlow2": round(CHECK_LOW_NS * 1e-9, 15),
                 "write1": int(write1), "cycles": cycles, "timing": int(timing)}
    names = SLICE_NAMES + (READ_PATH_NAMES if timing else ())
    figures = runs.spice(name, BLOCKS / "read_path.sp", names, overrides=overrides)
    for figure, wanted in (("high1_s", high1_ns), ("low1_s", low1_ns)):
        if abs(figures[figure] * 1e9 - wanted) > 0.001:
            raise BenchError(f"{name}: {figure} was {figures[figure] * 1e9:.4f} ns, "
                             f"not {wanted:.2f} ns")
    errors = figures["errors"]
    if errors < 0 or errors != round(errors):
        raise BenchError(f"{name}: {errors} is not a count of errors")
    return figures


def slice_passes(runs, name, high1_ns, low1_ns, **options):
    return slice_run(runs, name, high1_ns, low1_ns, **options)["errors"] == 0


def read_high_search(runs):
    """The shortest CLK high phase on the grid at which a read of row 3 leaves every DOUT bit
    right just before the next rise; the full phase is known to pass from the access run."""
    return lowest_passing(
        lambda high: slice_passes(runs, f"read_high_{high:.2f}ns", high, READ_AFTER_NS,
                                  cycles=1),
        *READ_HIGH_GRID, grid_steps(READ_HIGH_GRID))


def low_search(runs):
    """The shortest CLK low phase on the grid after a write of row 3 (in a 10 ns cycle) at
    which the read of row 12 after it is right and both rows hold. A read after a write needs
    more low phase than a read after a read of 0, whose read of 1 helps lift the bitline. The
    grid's top must pass."""
    def passes(low):
        return slice_passes(runs, f"low_{low:.2f}ns", round(FULL_PERIOD_NS - low, 6), low,
                            write1=True)

    if not passes(LOW_GRID[1]):
        raise BenchError(f"the read after a write fails with CLK low for {LOW_GRID[1]:.2f} ns")
    return lowest_passing(passes, *LOW_GRID, grid_steps(LOW_GRID))


def check_read_after_read(runs, low_ns):
    """A read after a read of 0 must also pass with CLK low for low_ns."""
    if not slice_passes(runs, f"low_after_read_{low_ns:.2f}ns", FULL_HIGH_NS, low_ns):
        raise BenchError(f"the read after a read fails with CLK low for {low_ns:.2f} ns, "
                         "which a read after a write passes")


def period_search(runs, low_ns, write_ns):
    """The shortest period on the grid of a write of row 3, low for low_ns at its end, after
    which the read of row 12 is right and both rows hold their words. The grid starts no lower
    than write_ns plus low_ns, since the model spoils a shorter write for its high phase, and
    its top, 10 ns, passed in the low phase search. Returns the period, the grid searched and
    the trials."""
    low, high, step = PERIOD_GRID
    floor = round(low + step * max(0, math.ceil((write_ns + low_ns - low) / step - 1e-6)), 6)
    if floor >= high:
        raise BenchError(f"write_ns {write_ns:.2f} ns and low_ns {low_ns:.2f} ns leave no "
                         f"period under {high:.2f} ns")
    grid = (floor, high, step)

    def passes(period):
        return slice_passes(runs, f"period_{period:.2f}ns", round(period - low_ns, 6), low_ns,
                            write1=True)

    found, trials = lowest_passing(passes, *grid, grid_steps(grid))
    return found, grid, trials


def run_model(folder, parameter_file, vdd, vddl):
    """The model in Icarus on the read bench's stimulus; its figures and its run time."""
    missing = [name for name in MODEL_SOURCES if not (ROOT / name).is_file()]
    if missing:
        raise BenchError(f"the model's sources are missing: {', '.join(missing)}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_read.vvp"
    start = time.perf_counter()
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program),
                               *[str(ROOT / name) for name in MODEL_SOURCES]],
                              capture_output=True, text=True, cwd=ROOT)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exit {compiled.returncode}; see {folder / 'iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+params={parameter_file}",
                          f"+vdd={vdd}", f"+vddl={vddl}"],
                         capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL)
    seconds = time.perf_counter() - start
    output = ran.stdout + ran.stderr
    (folder / "vvp.log").write_text(output)
    if ran.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output):
        raise BenchError(f"vvp exit {ran.returncode}; see {folder / 'vvp.log'}")
    try:
        return read_figures(output, MODEL_NAMES), seconds
    except BenchError as error:
        raise BenchError(f"model: {error}; see {folder / 'vvp.log'}") from None


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    if not COSIM.is_file():
        raise BenchError(f"{COSIM.relative_to(ROOT)} is missing; make builds it")
    return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VDDL"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], pathlib.Path(os.environ["SIGNOFF_DIR"]))


def main():
    corner, vdd, vddl, header, netlist, folder = environment()
    runs = Runs(folder, header, netlist)

    # read path at full phases: the access terms, and the top of the read searches
    access = slice_run(runs, "read_path", FULL_HIGH_NS, FULL_LOW_NS, timing=True)
    if access["errors"] != 0:
        raise BenchError(f"the read path at full phases got {access['errors']:g} errors")
    parameters = read_path_terms(access)
    parameters.update(dout_terms(access))

    # write high phase
    parameters["write_ns"], at_corner, high_trials = shortest_high_phase(runs, vddl)

    # read high phase, low phase and period
    parameters["read_high_ns"], read_trials = read_high_search(runs)
    parameters["low_ns"], low_trials = low_search(runs)
    check_read_after_read(runs, parameters["low_ns"])
    parameters["period_ns"], period_grid, period_trials = period_search(
        runs, parameters["low_ns"], parameters["write_ns"])

    # highest writing VDDL, with CLK high for the 100 MHz half period
    if math.isclose(vddl, SEARCH_LOW_V):
        lowest = at_corner
    else:
        lowest = write_run(runs, SEARCH_LOW_V, HIGH_HIGH_NS)
    if not writes_within(lowest):
        raise BenchError(f"no write within {WRITE_LIMIT_NS:g} ns from WL at the search's lowest "
                         f"VDDL, {SEARCH_LOW_V} V")
    parameters["vddl_max_v"], vddl_trials = highest_passing(
        lambda value: writes_within(write_run(runs, value, HIGH_HIGH_NS)),
        SEARCH_LOW_V, SEARCH_HIGH_V, SEARCH_STEP_V, SEARCH_STEPS)

    # parameter file
    comments = [
        f"Generated by benches/model.py at {corner} from its runs of benches/model/read_path.sp "
        "and write_row.sp (nominal devices, extracted column)",
        *write_comments(vddl, parameters["write_ns"], high_trials, vddl_trials),
        *phase_comments([
            ("read_high_ns", f"the shortest CLK high phase at which a read of row 3 (CLK low "
             f"for {READ_AFTER_NS:.2f} ns after it) leaves every DOUT bit right",
             READ_HIGH_GRID, parameters["read_high_ns"], read_trials),
            ("low_ns", f"the shortest CLK low phase after a write of row 3 (in a "
             f"{FULL_PERIOD_NS:.2f} ns cycle) at which the read of row 12 after it is right and "
             "both rows hold, and a read after a read passes there too", LOW_GRID,
             parameters["low_ns"], low_trials),
            ("period_ns", f"the shortest period of a write of row 3, low for "
             f"{parameters['low_ns']:.2f} ns at its end, after which the read of row 12 is "
             "right and both rows hold, on a grid from write_ns plus low_ns", period_grid,
             parameters["period_ns"], period_trials),
        ]),
    ]
    text = format_parameters(corner, vdd, parameters, comments)
    target = ROOT / "build" / "model" / f"{corner}.params"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    shutil.copy(target, folder / f"{corner}.params")

    # the model and the transistors on the read bench's stimulus
    model, model_seconds = run_model(folder / "model", target, vdd, vddl)
    read = runs.spice("read", READ_DECK, READ_NAMES)
    if model["read_errors"] != 0:
        raise BenchError(f"the model read {model['read_errors']:g} bits wrong")
    if read["read_errors"] != 0:
        raise BenchError(f"the whole-macro read read {read['read_errors']:g} bits wrong")
    expected = model_access_ns(rounded(parameters))
    if abs(model["access_ns"] - expected) > 0.005:
        raise BenchError(f"the model's access {model['access_ns']} ns is not its parameters' "
                         f"{expected:.3f} ns")
    check_limits(rounded(parameters), model)

    figures = {
        "access_err_pct": access_error_pct(model["access_ns"], read["access_ns"]),
        "access_ns": model["access_ns"],
        "read_access_ns": read["access_ns"],
        "read_len_ns": (read["lenon"] - read["k4"]) * 1e9,
    }
    figures.update(rounded(parameters))
    figures.update({name: model[name] for name in LIMITS.values()})
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    runs.times.append(("model", model_seconds, model_seconds))
    with open(folder / "times.txt", "w") as handle:
        for name, wall, cpu in runs.times:
            handle.write(f"{name} {wall:.2f} s, {cpu:.2f} s of CPU\n")
    for name, wall, cpu in runs.times:
        print(f"run {name}: {wall:.2f} s ({cpu:.2f} s of CPU)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
