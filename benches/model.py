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
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model"
READ_DECK = ROOT / "benches" / "read.sp"
WRITE_DECK = ROOT / "benches" / "write.sp"
SLICE_DECK = ROOT / "benches" / "read_slice.sp"
CONFIG = ROOT / "signoff" / "seastore.toml"
LIMITS_TABLE = ROOT / "model" / "clock_limits.txt"
MODEL_SOURCES = ("benches/model_read.sv", "model/seastore.sv", "rtl/seq.sv")
COSIM = ROOT / "build" / "seq" / "seq_cosim.so"

# the VDDL search, with CLK high for the 100 MHz half period
WRITE_LIMIT_NS = 3.0
SEARCH_LOW_V = 0.80
SEARCH_HIGH_V = 1.60
SEARCH_STEP_V = 0.01
SEARCH_STEPS = 7
SEARCH_HIGH_NS = 5.0

# every run as the sign-off runs its decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set skywaterpdk
"""

PARAMETERS = ("clk_len_ns", "clk_wl_ns", "wl_so_ns", "dout_rise_ns", "dout_fall_ns", "write_ns",
              "read_high_ns", "low_ns", "period_ns", "vddl_max_v")

# the clock limits: the table's columns, each with the nominal need that bounds it, the
# parameter that carries the need and the name under which the model prints what it enforces
LIMITS = ("write_high_ns", "read_high_ns", "low_ns", "period_ns")
NEEDS = {"write_high_ns": "write_high_need_ns", "read_high_ns": "read_high_need_ns",
         "low_ns": "read_low_need_ns", "period_ns": "write_cycle_need_ns"}
NEED_PARAMETERS = {"write_high_ns": "write_ns", "read_high_ns": "read_high_ns",
                   "low_ns": "low_ns", "period_ns": "period_ns"}
ENFORCED = {"write_high_ns": "write_high_limit_ns", "read_high_ns": "read_high_limit_ns",
            "low_ns": "low_limit_ns", "period_ns": "period_limit_ns"}
WRITE_NEEDS = ("write_high_need_ns", "write_cycle_need_ns")
READ_NEEDS = ("read_high_need_ns", "read_low_need_ns")
# what the phase measures print for a crossing that never came
NO_CROSSING = 1000
# The row slice drives the sequencer's outputs from sources and has no CLK, which the write
# phase measures time from, so a deck without one gets write_row.sp's reference CLK.
CLK_REFERENCE = "vclkref clk 0 pulse(0 {vdd} {tstart - td/2} {td} {td} {thigh - td} {tclk})"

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
    """The write of 1, and of 0 where the run made it, from WL to the storage node crossing, in
    ns, whether every cell of the row held what was written, and CLK's high phase in each
    cycle."""
    terms = {"wl1_ns": (figures["write1_q_s"] - figures["write1_wl_s"]) * 1e9,
             "held": figures["held"] > 0.5,
             "high1_ns": figures["write1_high_s"] * 1e9}
    if "write0_q_s" in figures:
        terms.update({"wl0_ns": (figures["write0_q_s"] - figures["write0_wl_s"]) * 1e9,
                      "high0_ns": figures["write0_high_s"] * 1e9})
    return terms


def writes_within(terms, limit_ns=WRITE_LIMIT_NS):
    """Every write of the run done within the limit from WL, and held."""
    return terms["held"] and max(terms["wl1_ns"], terms.get("wl0_ns", 0.0)) <= limit_ns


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


# the model

def model_access_ns(parameters):
    start = max(parameters["clk_len_ns"], parameters["clk_wl_ns"] + parameters["wl_so_ns"])
    return start + max(parameters["dout_rise_ns"], parameters["dout_fall_ns"])


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"the transistors' access is {transistor_ns} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# clock limits and nominal needs

def read_limits(text, corner, source="the limits table"):
    """The corner's row of the clock limits table, by column. Every row must be a corner and
    four numbers above zero, and the corner must have exactly one row."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 1 + len(LIMITS):
            raise BenchError(f"{source} line {number} is not a corner and {len(LIMITS)} limits")
        values = []
        for field in fields[1:]:
            if not re.fullmatch(NUMBER, field):
                raise BenchError(f"{source} line {number}: {field} is not a number")
            value = float(field)
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"{source} line {number}: {field} must be above zero")
            values.append(value)
        if fields[0] in rows:
            raise BenchError(f"{source} line {number} repeats the corner {fields[0]}")
        rows[fields[0]] = dict(zip(LIMITS, values))
    if corner not in rows:
        raise BenchError(f"{source} has no row for the corner {corner}")
    return rows[corner]


def check_needs(needs):
    """Each need must be a time that its measure found."""
    for name, value in needs.items():
        if value >= NO_CROSSING:
            raise BenchError(f"{name} is {value:g}, so one of its crossings never came")


def margins(limits, needs):
    """Each typed limit less its nominal need, in ns, named after the limit."""
    return {f"{limit[:-3]}_margin_ns": limits[limit] - needs[NEEDS[limit]] for limit in LIMITS}


def check_margins(limits, needs):
    short = [f"{limit} {limits[limit]:g} ns is under its nominal need {NEEDS[limit]} "
             f"{needs[NEEDS[limit]]:.3f} ns" for limit in LIMITS
             if limits[limit] < needs[NEEDS[limit]]]
    if short:
        raise BenchError("; ".join(short))


def check_enforced(limits, model):
    """The model must enforce exactly the typed limits."""
    for limit in LIMITS:
        if abs(model[ENFORCED[limit]] - limits[limit]) > 0.0005:
            raise BenchError(f"the model enforces {ENFORCED[limit]} {model[ENFORCED[limit]]} ns, "
                             f"not the typed {limit} {limits[limit]:g} ns")


def need_parameters(needs):
    return {NEED_PARAMETERS[limit]: needs[NEEDS[limit]] for limit in LIMITS}


# the parameter file

def trials_text(trials):
    return ", ".join(f"{value:.2f} V {'writes' if passed else 'fails'}"
                     + (" (both writes)" if cycles == 2 else "")
                     for value, passed, cycles in trials)


def parameter_comments(corner, vddl_trials):
    return [
        f"Generated by benches/model.py at {corner} from its runs of benches/model/read_path.sp "
        "and write_row.sp, benches/write.sp and read_slice.sp (nominal devices, extracted column)",
        "write_ns, read_high_ns, low_ns and period_ns are the nominal write_high_need_ns, "
        "read_high_need_ns, read_low_need_ns and write_cycle_need_ns; the model enforces the "
        "typed limits of model/clock_limits.txt",
        f"vddl_max_v, the highest VDDL at which write_row.sp with CLK high for "
        f"{SEARCH_HIGH_NS:.2f} ns writes a 1 and a 0 within {WRITE_LIMIT_NS:g} ns from WL and the "
        f"row holds them, by bisection from {SEARCH_LOW_V:.2f} to {SEARCH_HIGH_V:.2f} V in "
        f"{SEARCH_STEP_V * 1000:.0f} mV on the write of 1, then both writes: "
        f"{trials_text(vddl_trials)}",
    ]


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
    """Probes of a column's inner nets written as in the schematic (xcol0.xcell5.q), renamed
    as the extracted column names them (xcol0.xcell5_q) where it does."""
    def rename(match):
        flat = f"{match.group(2)}_{match.group(3)}"
        if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", netlist):
            return f"{match.group(1)}.{flat}"
        return match.group(0)
    return re.sub(r"\b(xcol\d*)\.(xcell\d+)\.(\w+)\b", rename, text)


def control_probes(text):
    """The node voltages that a deck's control section reads. A probe built in a loop over the
    16 columns (v(dout$&rph_b)) stands for all 16."""
    control = text[text.lower().find("\n.control"):] if "\n.control" in text.lower() else ""
    probes = set()
    for node in re.findall(r"\bv\(([^()\s]+)\)", control):
        template = re.fullmatch(r"([\w.]+)\$&\w+", node)
        if template:
            probes.update(f"{template.group(1)}{column}" for column in range(16))
        elif "$" not in node:
            probes.add(node.lower())
    return sorted(probes)


def has_node(text, node):
    """Whether an element of the deck's netlist connects to the node."""
    netlist = text.split("\n.control", 1)[0]
    return any(node in line.lower().split()[1:] for line in netlist.splitlines()
               if line[:1] not in ("*", ".", "+", ""))


def compose(deck, header, netlist, overrides=None, save_control_probes=False, extra=()):
    """A deck with the sign-off's header and netlist, and the extra lines. With
    save_control_probes, a deck that saves only some nodes also saves every node that its
    control section reads."""
    title, _, body = expand(deck).partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (overrides or {}).items():
        lines.append(f".param {name}={value!r}")
    lines.extend(extra)
    if save_control_probes and re.search(r"^\s*\.save\b", body, re.I | re.M):
        lines.append(".save " + " ".join(f"v({node})" for node in control_probes(body)))
    text = "\n".join(lines) + "\n" + body + "\n"
    return schematic_probes(text, pathlib.Path(netlist).read_text())


def may_fail(bench, config=CONFIG):
    """The measures that the sign-off lets a bench's deck fail."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry.get("name") == bench:
            return tuple(entry.get("may_fail", ()))
    raise BenchError(f"{config.name} has no bench {bench}")


class Runs:
    """ngspice runs, one thread each, one folder each, with their times."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.times = []

    def spice(self, name, deck, names, overrides=None, may_fail=(), save_control_probes=False,
              extra=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(compose(deck, self.header, self.netlist, overrides,
                                               save_control_probes, extra))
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


READ_PATH_NAMES = ("errors", "read1_clk_s", "read1_wl_s", "read1_len_s", "read1_so_v",
                   "read1_dout_s", "read0_clk_s", "read0_wl_s", "read0_len_s", "read0_so_s",
                   "read0_dout_s", "vdd_v")
WRITE_ONE_NAMES = ("write1_high_s", "write1_wl_s", "write1_q_s", "held", "vddl_v")
WRITE_NAMES = WRITE_ONE_NAMES + ("write0_high_s", "write0_wl_s", "write0_q_s")
READ_NAMES = ("access_ns", "rise_ns", "fall_ns", "read_errors", "k4", "lenon")
MODEL_NAMES = ("access_ns", "rise_ns", "fall_ns", "read_errors", *ENFORCED.values())


def read_path_run(runs):
    """The read path's two reads, their DOUT bits and cells checked."""
    figures = runs.spice("read_path", BLOCKS / "read_path.sp", READ_PATH_NAMES)
    errors = figures["errors"]
    if errors < 0 or errors != round(errors):
        raise BenchError(f"read_path: {errors} is not a count of errors")
    if errors != 0:
        raise BenchError(f"read_path: {errors:g} bits wrong")
    return figures


def write_run(runs, vddl, cycles=2, high_ns=SEARCH_HIGH_NS):
    """The row slice at a VDDL and a CLK high phase, writing a 1, and a 0 after it when cycles
    is 2, checked to have run at both."""
    name = f"write_{vddl:.2f}v" + ("" if cycles == 2 else "_1")
    figures = runs.spice(name, BLOCKS / "write_row.sp",
                         WRITE_NAMES if cycles == 2 else WRITE_ONE_NAMES,
                         overrides={"vddl": vddl, "thigh": round(high_ns * 1e-9, 15),
                                    "cycles": cycles},
                         may_fail=("tq1", "tq0"))
    if not math.isclose(figures["vddl_v"], vddl, abs_tol=1e-6):
        raise BenchError(f"{name}: the write at VDDL {vddl} V ran at {figures['vddl_v']} V")
    terms = write_terms(figures)
    for cycle in ("high1_ns", "high0_ns"):
        if cycle in terms and abs(terms[cycle] - high_ns) > 0.001:
            raise BenchError(f"{name}: CLK was high for {terms[cycle]:.4f} ns, "
                             f"not {high_ns:.2f} ns")
    return terms


def vddl_search(runs):
    """The highest writing VDDL on the grid, and the trials as (VDDL, passed, cycles).

    The bisection runs the write of 1 alone, which fails first as VDDL rises, and a run of both
    writes then confirms the point found. If the write of 0 fails there, the bisection is
    repeated with both writes below it. The grid's lowest point is taken to write until a run
    there shows otherwise, and the bench stops with an error then."""
    trials = []

    def writes(value, cycles):
        passed = writes_within(write_run(runs, value, cycles))
        trials.append((value, passed, cycles))
        return passed

    found, _ = highest_passing(lambda value: writes(value, 1), SEARCH_LOW_V, SEARCH_HIGH_V,
                               SEARCH_STEP_V, SEARCH_STEPS)
    if writes(found, 2):
        return found, trials
    top = round(found - SEARCH_STEP_V, 6)
    if top < SEARCH_LOW_V or not writes(SEARCH_LOW_V, 2):
        raise BenchError(f"no write within {WRITE_LIMIT_NS:g} ns from WL at the search's lowest "
                         f"VDDL, {SEARCH_LOW_V:.2f} V")
    if math.isclose(top, SEARCH_LOW_V):
        return SEARCH_LOW_V, trials
    found, _ = highest_passing(lambda value: writes(value, 2), SEARCH_LOW_V, top,
                               SEARCH_STEP_V, search_steps(SEARCH_LOW_V, top, SEARCH_STEP_V))
    return found, trials


def need_run(runs, name, deck, bench, names):
    """One nominal run of a sign-off deck, for the phase needs that its control section
    prints."""
    extra = () if has_node(expand(deck), "clk") else (CLK_REFERENCE,)
    needs = runs.spice(name, deck, names, may_fail=may_fail(bench), save_control_probes=True,
                       extra=extra)
    check_needs(needs)
    return needs


def run_model(folder, parameter_file, limits_table, vdd, vddl):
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
                          f"+limits={limits_table}", f"+vdd={vdd}", f"+vddl={vddl}"],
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
    limits = read_limits(LIMITS_TABLE.read_text(), corner, LIMITS_TABLE.name)
    runs = Runs(folder, header, netlist)

    # access terms
    access = read_path_run(runs)
    parameters = read_path_terms(access)
    parameters.update(dout_terms(access))

    # nominal needs of the write bench and the read slice
    needs = need_run(runs, "write", WRITE_DECK, "write", WRITE_NEEDS)
    needs.update(need_run(runs, "read_slice", SLICE_DECK, "read_slice", READ_NEEDS))
    parameters.update(need_parameters(needs))

    # highest writing VDDL
    parameters["vddl_max_v"], vddl_trials = vddl_search(runs)

    # parameter file
    text = format_parameters(corner, vdd, parameters, parameter_comments(corner, vddl_trials))
    target = ROOT / "build" / "model" / f"{corner}.params"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    shutil.copy(target, folder / f"{corner}.params")

    # the model and the transistors on the read bench's stimulus
    model, model_seconds = run_model(folder / "model", target, LIMITS_TABLE, vdd, vddl)
    read = runs.spice("read", READ_DECK, READ_NAMES)
    if model["read_errors"] != 0:
        raise BenchError(f"the model read {model['read_errors']:g} bits wrong")
    if read["read_errors"] != 0:
        raise BenchError(f"the whole-macro read read {read['read_errors']:g} bits wrong")
    expected = model_access_ns(rounded(parameters))
    if abs(model["access_ns"] - expected) > 0.005:
        raise BenchError(f"the model's access {model['access_ns']} ns is not its parameters' "
                         f"{expected:.3f} ns")
    check_enforced(limits, model)

    figures = {
        "access_err_pct": access_error_pct(model["access_ns"], read["access_ns"]),
        "access_ns": model["access_ns"],
        "read_access_ns": read["access_ns"],
        "read_len_ns": (read["lenon"] - read["k4"]) * 1e9,
    }
    figures.update(rounded(parameters))
    figures.update(needs)
    figures.update({ENFORCED[limit]: limits[limit] for limit in LIMITS})
    figures.update(margins(limits, needs))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    runs.times.append(("model", model_seconds, model_seconds))
    with open(folder / "times.txt", "w") as handle:
        for name, wall, cpu in runs.times:
            handle.write(f"{name} {wall:.2f} s, {cpu:.2f} s of CPU\n")
    for name, wall, cpu in runs.times:
        print(f"run {name}: {wall:.2f} s ({cpu:.2f} s of CPU)")

    # A limit under its need fails only here, so that the run still prints every figure.
    check_margins(limits, needs)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
