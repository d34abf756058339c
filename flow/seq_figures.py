"""Figures of the routed sequencer from the reports that flow/seq_flow.sh writes."""
import argparse
import re
import sys

GROUPS = ("pre_wlen", "aq_dq", "wr_rd_rise", "wr_rd_fall")
PORTS = ("a", "we", "din")
CONSTRAINTS = ("period", "input_max", "input_min") + tuple("bridge_" + group for group in GROUPS)

HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
ENDPOINT = re.compile(
    r"^(\S+)(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE_LINE = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
DRV_LINE = re.compile(r"^(max (slew|capacitance|fanout)|Pin\s.*|-+)$")
ROUTE_LINE = re.compile(r"^(drc_markers|antenna_nets|delay_cell) (\S+)$")

# the rounding of three printed digits, twice
TOLERANCE = 0.0025


class ReportError(Exception):
    pass


def sections(text, source):
    """Split a report into its '== name' sections."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise ReportError(f"{source}: section {current} twice")
            found[current] = []
        elif current is None:
            if line.strip():
                raise ReportError(f"{source}: text before the first section: {line!r}")
        else:
            found[current].append(line)
    return found


def section(found, name, source):
    if name not in found:
        raise ReportError(f"{source}: no section {name}")
    return found[name]


def endpoint_slacks(lines, kind, source):
    """Slacks of an OpenSTA 'report_checks -format end' listing; kind is setup or hold."""
    expected = "max_delay/setup" if kind == "setup" else "min_delay/hold"
    slacks = []
    for line in (line.strip() for line in lines):
        if not line or TABLE_LINE.match(line):
            continue
        header = HEADER.match(line)
        if header:
            if header.group(1) != expected:
                raise ReportError(f"{source}: {header.group(1)} listing where {kind} belongs")
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise ReportError(f"{source}: unread line {line!r}")
        required, actual, slack = (float(match.group(i)) for i in (2, 3, 4))
        margin = required - actual if kind == "setup" else actual - required
        if abs(margin - slack) > TOLERANCE:
            raise ReportError(f"{source}: slack {slack} does not match its times: {line!r}")
        if (match.group(5) == "MET") != (slack >= 0) and slack != 0:
            raise ReportError(f"{source}: slack and verdict disagree: {line!r}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{source}: no endpoints")
    return slacks


def constraints(lines, source):
    values = {}
    for line in (line.strip() for line in lines):
        if not line:
            continue
        match = re.match(r"^(\w+) (-?\d+(?:\.\d+)?)$", line)
        if not match:
            raise ReportError(f"{source}: unread line {line!r}")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in CONSTRAINTS if name not in values]
    if missing:
        raise ReportError(f"{source}: constraints lack {', '.join(missing)}")
    return values


def drv_count(lines, source):
    count = 0
    for line in (line.strip() for line in lines):
        if not line or DRV_LINE.match(line):
            continue
        if line.endswith("(VIOLATED)"):
            count += 1
        else:
            raise ReportError(f"{source}: unread line {line!r}")
    return count


def corner(text, source):
    """The worst slack of each section of one corner's timing report."""
    found = sections(text, source)
    if any(line.strip() for line in section(found, "check_setup", source)):
        raise ReportError(f"{source}: check_setup reports problems")
    result = {"constraints": constraints(section(found, "constraints", source), source)}
    names = ["setup", "hold"] + [f"{kind}_{port}" for port in PORTS for kind in ("setup", "hold")]
    for name in names:
        kind = name.split("_")[0]
        result[name] = min(endpoint_slacks(section(found, name, source), kind, f"{source} {name}"))
    for name in GROUPS:
        result[name] = min(endpoint_slacks(section(found, name, source), "setup", f"{source} {name}"))
    result["drv"] = drv_count(section(found, "drv", source), source)
    return result


def route(text, drc_text, source, drc_source):
    """DRC markers and antenna nets; the router's report must hold as many markers."""
    values = {}
    for line in section(sections(text, source), "route", source):
        line = line.strip()
        if not line:
            continue
        match = ROUTE_LINE.match(line)
        if not match:
            raise ReportError(f"{source}: unread line {line!r}")
        values[match.group(1)] = match.group(2)
    for name in ("drc_markers", "antenna_nets", "delay_cell"):
        if name not in values:
            raise ReportError(f"{source}: no {name}")
    try:
        markers, antennas = int(values["drc_markers"]), int(values["antenna_nets"])
    except ValueError as error:
        raise ReportError(f"{source}: {error}") from None
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != markers:
        raise ReportError(f"{drc_source} lists {listed} violations, the database {markers}")
    return markers, antennas


def figures(slow_text, fast_text, route_text, drc_text):
    slow = corner(slow_text, "slow")
    fast = corner(fast_text, "fast")
    if slow["constraints"] != fast["constraints"]:
        raise ReportError("the corners were timed with different constraints")
    limits = slow["constraints"]
    both = (slow, fast)
    markers, antennas = route(route_text, drc_text, "route", "drc")

    result = {
        "setup_slack_ns": min(report["setup"] for report in both),
        "hold_slack_ns": min(report["hold"] for report in both),
        "violations": markers + antennas,
        "drc_markers": markers,
        "antenna_nets": antennas,
        "drv_violations": max(report["drv"] for report in both),
    }

    # routed delay at the slow corner, from the bridge's required time less the slack
    for group in GROUPS:
        result[f"{group}_ns"] = limits["bridge_" + group] - slow[group]
    result["bridge_margin_ns"] = min(slow[group] for group in GROUPS)

    # pin setup and hold against CLK at the pin, from the input delays' slacks
    for port in PORTS:
        setup = min(report[f"setup_{port}"] for report in both)
        hold = min(report[f"hold_{port}"] for report in both)
        result[f"setup_{port}_ns"] = limits["period"] - limits["input_max"] - setup
        result[f"hold_{port}_ns"] = limits["input_min"] - hold
    return result


def format_figures(result):
    lines = []
    for name, value in result.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--drc", required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(read(args.slow), read(args.fast), read(args.route), read(args.drc))
    except (OSError, ReportError) as error:
        print(f"seq_figures: {error}", file=sys.stderr)
        return 1
    print(format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
