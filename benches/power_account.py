#!/usr/bin/env python3
"""Where the power bench's power goes, block by block, against the charge that must switch."""
import argparse
import ast
import math
import operator
import pathlib
import re
import sys

import numpy

RAILS = {"0", "vdd", "vddl"}

# device flavours of the overlap fixture in benches/power_account.sp, each a W = 1 um device
FIXTURE_WIDTH_UM = 1.0

# Rows of the table, the column's four under one bench figure
BLOCKS = ("ctrl", "bitlines", "write", "sense", "replica", "dout", "rowdec", "rowsw")
COLUMN = ("bitlines", "write", "sense", "replica")

# Nets by name, first match wins. A VDD channel's power goes to the block of the net that it
# feeds, so the sense header, which sits in ctrl but feeds VSENSE, counts with the sense. The
# cells' own nodes go with rowsw, since the collapsed row's cells are charged from VDDC on
# restore, and so does VDDC with its well. The predecode's WLEN and CLP lines are ctrl's lines
# passed on through a pass gate, so they count with ctrl.
NET_BLOCKS = [
    (r"xmac\.xcol\d+\.xcell\d+[._].*", "rowsw"),
    (r"xmac\.(vddc\d+|xrowsw\d+\..*|xrowwell\d+\..*)", "rowsw"),
    (r"xmac\.(pre_n|wlen|clp|wen|len|rwlen|xctrl\..*|xrowdec\.(wlen|clp)\d+)", "ctrl"),
    (r"xmac\.xcol\d+\.bl", "bitlines"),
    (r"xmac\.xcol\d+\.xwrite[._].*", "write"),
    (r"xmac\.(rso|xreplica\..*)", "replica"),
    (r"xmac\.(so\d+|vsense|xcol\d+\..*)", "sense"),
    (r"dout\d+|xmac\.xdout\d+\..*", "dout"),
    (r"xmac\.(wl\d+|wsel\d+|xrowdec\..*)", "rowdec"),
]

# what must switch: the ctrl lines' wire, the bitlines, the DOUT pins, the wordlines and VDDC
FLOOR_NETS = r"xmac\.(pre_n|wlen|clp|wen|len|xrowdec\.(wlen|clp)\d+|xcol\d+\.bl|wl\d+|vddc\d+)|dout\d+"
ARRAY_DEVICE = re.compile(r"\.xcell\d+[._]")

SHOWN = 5

# whole CLK cycles in which the power bench toggles its data, as its power figure takes them
FIRST_CYCLE = 4
LAST_CYCLE = 12

# the deck's save and write lines: account_vectors_0 to _19, each written to account_N.raw
LISTS = 20
LIST_WORDS = 960

KIT_FET = re.compile(r"sky130_fd_pr__([np])fet_\w+")
KIT_DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_\w+")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
BENCH_FIGURES = ("power_uw", "vddl_uw", "ctrl_uw", "sense_header_uw", "rowdec_uw",
                 "rowsw_vddc_uw", "dout_uw", "column_remainder_uw")


class AccountError(Exception):
    pass


# netlist

def number(text, names=None, where=""):
    """A SPICE number (10f, 650000u, 2.5) or a braced expression of numbers and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return expression(text[1:-1], names or {}, where)
    match = NUMBER.fullmatch(text.lower())
    if not match:
        if names and text.lower() in names:
            return names[text.lower()]
        raise AccountError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def expression(text, names, where):
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise AccountError(f"{where}: cannot evaluate {{{text}}}")

    try:
        return value(ast.parse(text.lower(), mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise AccountError(f"{where}: cannot evaluate {{{text}}}") from None


def logical_lines(path, titled):
    """The file's lines with continuations joined and comments and control blocks left out,
    each with its line number."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise AccountError(f"cannot read the netlist: {error}") from None
    lines, control = [], False
    for number_, raw in enumerate(text.splitlines(), 1):
        if titled and number_ == 1:
            continue
        line = re.sub(r"(\s\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if line.startswith("+"):
            if not lines:
                raise AccountError(f"{path}:{number_}: continuation with no line before it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number_, line])
    return [(f"{path}:{n}", line) for n, line in lines]


def split_params(words):
    """Positional words and key=value parameters, with spaces allowed around '='."""
    text = " ".join(words)
    text = re.sub(r"\s*=\s*", "=", text)
    positional, params = [], {}
    for word in re.findall(r"\S+=\{[^}]*\}|\S+=\S+|\{[^}]*\}|\S+", text):
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    return positional, params


class Subckt:
    def __init__(self, name, ports, defaults, where):
        self.name, self.ports, self.defaults, self.where = name, ports, defaults, where
        self.elements = []


def read_netlist(paths):
    """Subcircuits, top-level elements and global parameters of the deck (its first file,
    whose first line is the title) and the files after it."""
    subckts, top, globals_ = {}, [], {}
    stack = []
    for index, path in enumerate(paths):
        for where, line in logical_lines(path, index == 0):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                positional, params = split_params(words[1:])
                if not positional:
                    raise AccountError(f"{where}: .subckt with no name")
                subckt = Subckt(positional[0].lower(), [p.lower() for p in positional[1:]],
                                params, where)
                stack.append(subckt)
            elif first == ".ends":
                if not stack:
                    raise AccountError(f"{where}: .ends with no .subckt")
                subckt = stack.pop()
                earlier = subckts.get(subckt.name)
                if earlier and (earlier.ports, earlier.defaults, [e[:-1] for e in earlier.elements]) != \
                        (subckt.ports, subckt.defaults, [e[:-1] for e in subckt.elements]):
                    raise AccountError(f"{where}: {subckt.name} is defined twice, differently")
                subckts[subckt.name] = subckt
            elif first == ".param" and not stack:
                for key, value in split_params(words[1:])[1].items():
                    globals_[key] = value
            elif first.startswith("."):
                continue
            else:
                element = read_element(words, where)
                if element:
                    (stack[-1].elements if stack else top).append(element)
    if stack:
        raise AccountError(f"{stack[-1].where}: .subckt {stack[-1].name} has no .ends")
    names = {}
    for key, value in globals_.items():
        try:
            names[key] = number(value, names, "global .param")
        except AccountError:
            continue
    return subckts, top, names


def read_element(words, where):
    kind = words[0][0].lower()
    if kind in "rvia":
        return ("other", words[0].lower(), [], where)
    positional, params = split_params(words[1:])
    if kind == "c":
        if len(positional) != 3 or params:
            raise AccountError(f"{where}: capacitor {words[0]} needs two nodes and a value alone")
        return ("c", words[0].lower(), [p.lower() for p in positional[:2]], positional[2], params, where)
    if kind == "x":
        if len(positional) < 2:
            raise AccountError(f"{where}: instance {words[0]} has no subcircuit")
        return ("x", words[0].lower(), [p.lower() for p in positional[:-1]], positional[-1].lower(),
                params, where)
    raise AccountError(f"{where}: cannot read {words[0]!r}")


def charge_polarity(model):
    """BSIM4 gives a PMOS's [qg], [qd] and [qs] with their signs turned, as for an NMOS."""
    return -1.0 if KIT_FET.fullmatch(model)[1] == "p" else 1.0


class Mosfet:
    def __init__(self, path, model, nodes, width):
        self.path, self.model = path, model
        self.name = f"m.{path}.m{model}"
        self.d, self.g, self.s, self.b = nodes
        self.width = width
        self.inside = path.startswith("xmac.")
        self.flavour = model[len("sky130_fd_pr__"):]
        self.polarity = charge_polarity(model)

    def vector(self, quantity):
        return f"@{self.name}[{quantity}]"


class Diode:
    def __init__(self, path, model, nodes):
        self.path, self.model = path, model
        self.name = f"d.{path}.d{model}"
        self.nodes = nodes

    def vector(self, quantity):
        return f"@{self.name}[{quantity}]"


def block_of(name, rules):
    for pattern, block in rules:
        if re.fullmatch(pattern, name):
            return block
    return None


class Flat:
    """The deck flattened as ngspice names it: nodes and devices by hierarchical path."""

    def __init__(self, paths):
        subckts, top, names = read_netlist(paths)
        self.subckts = subckts
        self.mosfets, self.diodes, self.capacitors = [], [], []
        self.expand(top, "", {}, names, ())
        self.nets = self.block_nets()
        self.terminals = self.read_nodes()

    def expand(self, elements, prefix, ports, names, parents):
        def node(name):
            if name in ("0", "gnd"):
                return "0"
            return ports.get(name, prefix + name)

        for kind, name, nodes, *rest in elements:
            where = rest[-1]
            path = prefix + name
            if kind == "other":
                # the harness's sources and resistors carry no charge of the macro's
                if path.startswith("xmac."):
                    raise AccountError(f"{where}: {name} in the macro is neither a device nor a capacitor")
                continue
            if kind == "c":
                self.capacitors.append((path, [node(n) for n in nodes], number(rest[0], names, where)))
                continue
            model, params = rest[0], rest[1]
            mapped = [node(n) for n in nodes]
            if KIT_FET.fullmatch(model):
                if len(mapped) != 4:
                    raise AccountError(f"{where}: {name} has {len(mapped)} nodes, a FET has four")
                # one device an instance: its width scales the overlap
                if any(number(params[key], names, where) != 1 for key in ("m", "mult", "nf") if key in params):
                    raise AccountError(f"{where}: {name} is more than one device (m, mult or nf)")
                width = number(params.get("w", "1"), names, where)
                self.mosfets.append(Mosfet(path, model, mapped, width))
            elif KIT_DIODE.fullmatch(model):
                if len(mapped) != 2:
                    raise AccountError(f"{where}: {name} has {len(mapped)} nodes, a diode has two")
                self.diodes.append(Diode(path, model, mapped))
            elif model in self.subckts:
                subckt = self.subckts[model]
                if model in parents:
                    raise AccountError(f"{where}: {model} instantiates itself")
                if len(mapped) != len(subckt.ports):
                    raise AccountError(f"{where}: {name} has {len(mapped)} nodes, "
                                       f"{model} has {len(subckt.ports)} ports")
                inner = dict(names)
                for key, value in subckt.defaults.items():
                    inner[key] = number(value, names, subckt.where)
                for key, value in params.items():
                    inner[key] = number(value, names, where)
                self.expand(subckt.elements, path + ".", dict(zip(subckt.ports, mapped)),
                            inner, (*parents, model))
            else:
                raise AccountError(f"{where}: {name} instantiates {model}, which is not defined")

    def read_nodes(self):
        """The nodes whose voltage the account reads: the blocks' nodes and every other node of
        a device or capacitor on them, less ground and the rails."""
        nets = self.nets
        found = set(nets)
        for mosfet in self.mosfets:
            nodes = (mosfet.d, mosfet.g, mosfet.s, mosfet.b)
            if any(n in nets for n in nodes):
                found.update(nodes)
        for diode in self.diodes:
            if any(n in nets for n in diode.nodes):
                found.update(diode.nodes)
        for _, nodes, _ in self.capacitors:
            if any(n in nets for n in nodes):
                found.update(nodes)
        return sorted(found - RAILS)

    def block_nets(self):
        """Every node of a block, with its block; a node of xmac that matches no block fails."""
        found = set()
        for mosfet in self.mosfets:
            found.update((mosfet.d, mosfet.g, mosfet.s, mosfet.b))
        for diode in self.diodes:
            found.update(diode.nodes)
        for _, nodes, _ in self.capacitors:
            found.update(nodes)
        nets = {}
        for net in sorted(found - RAILS):
            block = block_of(net, NET_BLOCKS)
            if block:
                nets[net] = block
            elif net.startswith("xmac."):
                raise AccountError(f"the macro's node {net} matches no block")
        return nets


# what the run must save

def fixture_vectors(flavour):
    return [f"i(vovlg_{flavour})", f"v(ovl_{flavour}_d)",
            f"@m.xovl_{flavour}.msky130_fd_pr__{flavour}[qg]"]


def saves(flat):
    nets = flat.nets
    vectors = ["v(kclk)", "v(kstart)", "v(kvdd)", "v(vdd)"] + [f"v({net})" for net in flat.terminals]
    for mosfet in flat.mosfets:
        terminals = (mosfet.d, mosfet.g, mosfet.s, mosfet.b)
        if not any(t in nets for t in terminals):
            continue
        vectors += [mosfet.vector(q) for q in ("qg", "qd", "qs")]
        for side, quantity in ((mosfet.d, "capbd"), (mosfet.s, "capbs")):
            if side != mosfet.b and (side in nets or mosfet.b in nets):
                vectors.append(mosfet.vector(quantity))
    for mosfet in flat.mosfets:
        if mosfet.inside and (mosfet.d == "vdd") != (mosfet.s == "vdd"):
            vectors.append(mosfet.vector("id"))
    for diode in flat.diodes:
        if any(n in nets for n in diode.nodes):
            vectors.append(diode.vector("cd"))
    for flavour in sorted({m.flavour for m in flat.mosfets if m.inside}):
        vectors += fixture_vectors(flavour)
    return list(dict.fromkeys(vectors))


def write_saves(flat, out):
    """An ngspice script that sets the lists account_vectors_0 and on, for the deck's save and
    write lines. A save in a sourced script is lost, and ngspice drops words past about a
    thousand on one line, so the deck saves and writes the lists one by one."""
    vectors = saves(flat)
    parts = [vectors[i:i + LIST_WORDS] for i in range(0, len(vectors), LIST_WORDS)]
    if len(parts) > LISTS:
        raise AccountError(f"{len(vectors)} vectors need {len(parts)} lists, the deck has {LISTS}")
    parts += [["v(vdd)"]] * (LISTS - len(parts))
    lines = ["*ng_script"]
    for index, part in enumerate(parts):
        name = f"account_vectors_{index}"
        lines.append(f"set {name} = ( )")
        for i in range(0, len(part), 16):
            lines.append(f"set {name} = ( ${name} {' '.join(part[i:i + 16])} )")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")
    return len(vectors)


# the run's waveforms

def read_raw(path):
    """The names and values of a binary ngspice raw file of one real transient plot."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise AccountError(f"cannot read the raw file: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise AccountError(f"{path}: no binary data (an ASCII raw file is not read)")
    header = data[:marker].decode("latin-1").splitlines()
    fields, names = {}, []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise AccountError(f"{path}: no variable or point count in its header") from None
    if "complex" in fields.get("Flags", ""):
        raise AccountError(f"{path}: complex data, expected a transient run")
    if len(names) != count:
        raise AccountError(f"{path}: {len(names)} variables listed, {count} counted")
    if not names or names[0] != "time":
        raise AccountError(f"{path}: the first variable is not time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise AccountError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    return names, numpy.frombuffer(body, dtype="<f8").reshape(points, count)


class Raw:
    """The run's raw files side by side, which share one time axis."""

    def __init__(self, paths):
        columns, self.index = [], {}
        time = None
        for path in paths:
            names, values = read_raw(path)
            if time is None:
                time = values[:, 0]
                columns.append(values[:, :1])
                self.index["time"] = 0
            elif not numpy.array_equal(values[:, 0], time):
                raise AccountError(f"{path}: its time points differ from {paths[0]}'s")
            start = sum(part.shape[1] for part in columns)
            columns.append(values[:, 1:])
            for offset, name in enumerate(names[1:]):
                self.index.setdefault(name, start + offset)
                # ngspice writes a saved node as v(node) and a device's current as i(@m...[id])
                match = re.fullmatch(r"v\((.*)\)|i\((@.*)\)", name)
                if match:
                    self.index.setdefault(match[1] or match[2], start + offset)
        self.values = numpy.hstack(columns)
        self.path = paths[0] if len(paths) == 1 else f"{paths[0]} and the rest"

    def column(self, name):
        column = self.index.get(name.lower())
        if column is None:
            raise AccountError(f"{self.path}: no vector {name}")
        return column


class Window:
    """The vectors over the bench's window, with its ends interpolated."""

    def __init__(self, raw, start, stop):
        time = raw.values[:, 0]
        if not numpy.all(numpy.diff(time) > 0):
            raise AccountError(f"{raw.path}: time does not rise")
        # The bench's window ends where the run does, give or take rounding.
        slack = 1e-6 * (stop - start)
        if time[0] - slack <= start < time[0]:
            start = time[0]
        if time[-1] < stop <= time[-1] + slack:
            stop = time[-1]
        if not time[0] <= start < stop <= time[-1]:
            raise AccountError(f"{raw.path}: the window {start:.4g} to {stop:.4g} s is not inside "
                               f"the run ({time[0]:.4g} to {time[-1]:.4g} s)")
        inside = numpy.flatnonzero((time > start) & (time < stop))
        rows = [self.row(raw.values, time, start)] + [raw.values[i] for i in inside] + \
            [self.row(raw.values, time, stop)]
        self.values = numpy.array(rows)
        self.raw = raw
        self.length = stop - start

    @staticmethod
    def row(values, time, t):
        i = min(max(int(numpy.searchsorted(time, t)), 1), len(time) - 1)
        share = (t - time[i - 1]) / (time[i] - time[i - 1])
        return values[i - 1] + share * (values[i] - values[i - 1])

    def __getitem__(self, name):
        return self.values[:, self.raw.column(name)]

    def average(self, wave):
        return float(numpy.sum((wave[1:] + wave[:-1]) / 2 * numpy.diff(self.values[:, 0]))) / self.length


# the account

def overlaps(raw, flavours, vdd):
    """Overlap capacitance per um of width of each flavour, from the fixture's gate charge
    as its drain crosses the supply with the gate held off. BSIM4's [qg] is the intrinsic
    charge alone, so the fixture gives what it leaves out. ngspice gives device quantities
    no value at the first time point, so the sweep is read from the second."""
    time = raw.values[:, 0]
    ramp = numpy.flatnonzero(time <= 2.5e-9)[1:]
    if len(ramp) < 10:
        raise AccountError(f"{raw.path}: {len(ramp)} time points in the overlap fixture's sweep")
    result = {}
    for flavour in sorted(flavours):
        current, drain, intrinsic = (raw.values[ramp, raw.column(name)]
                                          for name in fixture_vectors(flavour))
        supplied = -float(numpy.sum((current[1:] + current[:-1]) / 2 * numpy.diff(time[ramp])))
        swing = drain[-1] - drain[0]
        if abs(swing) < 0.5 * vdd:
            raise AccountError(f"the overlap fixture's {flavour} drain swings {swing:.3f} V")
        intrinsic = intrinsic * charge_polarity("sky130_fd_pr__" + flavour)
        result[flavour] = -(supplied - (intrinsic[-1] - intrinsic[0])) / swing / FIXTURE_WIDTH_UM
    return result


def rising_legs(wave, least):
    """Each rise of at least LEAST from a low to the next high, as (low, high) point indices,
    from the last point of the low to the first of the high. A rise or fall smaller than LEAST
    turns nothing, so coupling bumps and ripple count for nothing."""
    legs, low, high, up = [], 0, 0, None
    for k, value in enumerate(wave):
        if up is None:
            if value > wave[high]:
                high = k
            if value <= wave[low]:
                low = k
            if wave[high] - wave[low] >= least:
                up = high > low
                if not up:
                    low = k
        elif up:
            if value > wave[high]:
                high = k
            elif wave[high] - value >= least:
                legs.append((low, high))
                up, low = False, k
        elif value <= wave[low]:
            low = k
        elif value - wave[low] >= least:
            up, high = True, k
    if up:
        legs.append((low, high))
    return legs


def above_ground(wave):
    """Each step's share that lies above ground."""
    step = numpy.diff(wave)
    above = numpy.diff(numpy.maximum(wave, 0.0))
    flat = ((wave[1:] + wave[:-1]) / 2 >= 0.0).astype(float)
    return numpy.divide(above, step, out=flat, where=step != 0)


def average_c(window, vector):
    wave = window[vector]
    return (wave[1:] + wave[:-1]) / 2


def account(flat, window, vdd, overlap):
    """Energy per net over the window, as power, split into its floor and its device load.

    A net draws C times VDD times each of its rising swings, taken from a low to the next high
    by at least a tenth of VDD. Each capacitance's charge is summed over each swing and counts
    where it grows, so a capacitance between two nets that rise together charges nothing, and
    one to a net that falls as this one rises charges twice the swing.

    A rise that stays under half VDD is a disturbance that the node's NMOS holds, so only its
    part above ground counts: the NMOS brings the node back from below ground. A full rise
    counts from its low, however far under ground, as the pull-up lifts all of it, and the part
    above VDD counts too, as charge that leaves the node there offsets what came in.

    Every net counts at VDD, those charged through the sense header (VSENSE and SO) and the
    restore switch (VDDC and the cells' nodes) too, since their charge comes from VDD. The
    collapse only returns charge into VDDL, which the power bench gives no credit, so no net
    counts at VDDL."""
    nets = flat.nets
    volts = {net: window[f"v({net})"] for net in flat.terminals}
    steps = {net: numpy.diff(wave) for net, wave in volts.items()}
    legs = {net: rising_legs(volts[net], 0.1 * vdd) for net in nets}
    share = {net: above_ground(volts[net]) for net in nets}
    floor_nets = {net for net in nets if re.fullmatch(FLOOR_NETS, net)}
    charge = {net: [0.0, 0.0] for net in nets}

    def add(net, part, per_step):
        """The charge of one capacitance on NET over each of its rises, where it grows."""
        if not legs[net]:
            return
        full = numpy.concatenate(([0.0], numpy.cumsum(per_step)))
        above = numpy.concatenate(([0.0], numpy.cumsum(per_step * share[net])))
        for low, high in legs[net]:
            total = above if volts[net][high] < vdd / 2 else full
            charge[net][part] += max(total[high] - total[low], 0.0)

    def across(part, one, other, capacitance):
        for near, far in ((one, other), (other, one)):
            if near in nets and near != far:
                add(near, part, capacitance * (steps[near] - steps.get(far, 0.0)))

    for _, (one, other), value in flat.capacitors:
        across(0, one, other, value)

    for diode in flat.diodes:
        if any(n in nets for n in diode.nodes):
            across(0, *diode.nodes, average_c(window, diode.vector("cd")))

    for mosfet in flat.mosfets:
        terminals = {"g": mosfet.g, "d": mosfet.d, "s": mosfet.s, "b": mosfet.b}
        if not any(t in nets for t in terminals.values()):
            continue
        part = 0 if ARRAY_DEVICE.search(mosfet.path) or \
            any(ARRAY_DEVICE.search(t) for t in terminals.values()) else 1
        intrinsic = {q: mosfet.polarity * window[mosfet.vector("q" + q)] for q in "gds"}
        intrinsic["b"] = -(intrinsic["g"] + intrinsic["d"] + intrinsic["s"])
        for terminal, net in terminals.items():
            if net in nets:
                add(net, part, numpy.diff(intrinsic[terminal]))
        for side, quantity in (("d", "capbd"), ("s", "capbs")):
            if terminals[side] != mosfet.b and (terminals[side] in nets or mosfet.b in nets):
                across(part, terminals[side], mosfet.b, average_c(window, mosfet.vector(quantity)))
        if mosfet.flavour not in overlap:
            raise AccountError(f"{mosfet.path}: no overlap measured for {mosfet.flavour}")
        for side in ("d", "s"):
            across(part, terminals[side], mosfet.g, overlap[mosfet.flavour] * mosfet.width)

    scale = vdd / window.length * 1e6
    energy = {net: (floor * scale, load * scale) for net, (floor, load) in charge.items()}
    swings = {net: float(sum(volts[net][high] - (max(volts[net][low], 0.0) if volts[net][high] < vdd / 2
                                                 else volts[net][low]) for low, high in legs[net]))
              for net in nets}
    return floor_nets, energy, swings


def supply_power(flat, window):
    """Power from VDD through the macro's device channels, each to the block of the net that it
    feeds. BSIM4's [id] is the size of the channel current, so the current leaves VDD where VDD
    is above the channel's other end."""
    vdd = window["v(vdd)"]
    power = dict.fromkeys(BLOCKS, 0.0)
    for mosfet in flat.mosfets:
        if not mosfet.inside or (mosfet.d == "vdd") == (mosfet.s == "vdd"):
            continue
        fed = mosfet.s if mosfet.d == "vdd" else mosfet.d
        if fed not in flat.nets:
            raise AccountError(f"{mosfet.path} feeds {fed} from VDD, and {fed} is in no block")
        current = window[mosfet.vector("id")] * numpy.sign(vdd - window[f"v({fed})"])
        power[flat.nets[fed]] += window.average(vdd * current) * 1e6
    return power


def group(net):
    return re.sub(r"\d+", "*", re.sub(r"^xmac\.", "", net))


def read_log(path):
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise AccountError(f"cannot read the run's log: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in BENCH_FIGURES:
            try:
                value = float(match[2])
            except ValueError:
                raise AccountError(f"{path}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise AccountError(f"{path}: {match[1]} = {match[2]}")
            figures[match[1]] = value
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise AccountError(f"{path}: {', '.join(missing)} missing")
    return figures


def table(flat, raw, log):
    bench = read_log(log)
    clock = float(raw.values[0, raw.column("v(kclk)")])
    start = float(raw.values[0, raw.column("v(kstart)")])
    vdd = float(raw.values[0, raw.column("v(kvdd)")])
    window = Window(raw, start + FIRST_CYCLE * clock, start + LAST_CYCLE * clock)
    overlap = overlaps(raw, {m.flavour for m in flat.mosfets if m.inside}, vdd)
    floor_nets, energy, swings = account(flat, window, vdd, overlap)
    power = supply_power(flat, window)
    power["rowsw"] += max(bench["vddl_uw"], 0.0)

    # each contributor's power, and its capacitance a net over the nets' rising swings
    per_volt = vdd / window.length * 1e6
    rows = {}
    for block in BLOCKS:
        floor, items = 0.0, {}
        for net, owner in flat.nets.items():
            if owner != block:
                continue
            wire, load = energy[net]
            if net in floor_nets:
                floor += wire
                name, value = "load on " + group(net), load
            else:
                name, value = group(net), wire + load
            total, swing = items.get(name, (0.0, 0.0))
            items[name] = (total + value, swing + swings[net])
        ranked = sorted(items.items(), key=lambda item: (-item[1][0], item[0]))
        shown = [(name, value, value / swing / per_volt * 1e15 if swing > 0 else None)
                 for name, (value, swing) in ranked[:SHOWN]]
        overhead = sum(value for value, _ in items.values())
        floor_names = sorted({group(n) for n in floor_nets if flat.nets[n] == block})
        rows[block] = {"channel": power[block], "floor": floor, "floor_names": floor_names,
                       "overhead": overhead, "shown": shown,
                       "remainder": power[block] - floor - overhead}
    measured = {"ctrl": bench["ctrl_uw"],
                "column": bench["column_remainder_uw"] + bench["sense_header_uw"],
                "dout": bench["dout_uw"], "rowdec": bench["rowdec_uw"],
                "rowsw": bench["rowsw_vddc_uw"]}
    return rows, measured, bench, window, overlap


def report(rows, measured, bench, window, overlap):
    def line(name, bench_figure, row):
        figures = [row[key] for key in ("channel", "floor", "overhead", "remainder")]
        shown = "-" if bench_figure is None else f"{bench_figure:.3f}"
        return f"{name:<10}{shown:>10}" + "".join(f"{value:10.3f}" for value in figures)

    def total(blocks):
        return {key: sum(rows[block][key] for block in blocks)
                for key in ("channel", "floor", "overhead", "remainder")}

    lines = [f"power account over CLK cycles {FIRST_CYCLE} to {LAST_CYCLE} "
             f"({window.length * 1e9:.1f} ns), uW",
             "overlap a um of width: " +
             ", ".join(f"{flavour} {value * 1e15:.4f} fF" for flavour, value in sorted(overlap.items())),
             "",
             f"{'block':<10}{'bench':>10}{'channel':>10}{'floor':>10}{'overhead':>10}{'remainder':>10}"]
    for block in BLOCKS:
        if block == COLUMN[0]:
            lines.append(line("column", measured["column"], total(COLUMN)))
        name = f"  {block}" if block in COLUMN else block
        lines.append(line(name, measured.get(block), rows[block]))
    lines.append(line("total", sum(measured.values()), total(BLOCKS)))
    channels = total(BLOCKS)["channel"]
    lines += [f"{'power_uw':<10}{bench['power_uw']:10.3f}",
              f"{'outside':<10}{bench['power_uw'] - channels:10.3f}   power_uw less the channels, "
              "the source resistor and VDD charge through no device channel",
              "",
              "The channel is the power that VDD gives through the devices feeding the block's nets. "
              "The remainder is the part that no net's charge takes up, which is short-circuit and "
              "leakage.",
              "",
              "floor nets, and the largest overheads in uW, with fF a net over its rising swings"]
    for block in BLOCKS:
        row = rows[block]
        lines.append(f"{block:<10}{'floor':<24}{row['floor']:9.3f}   {', '.join(row['floor_names'])}")
        for name, value, capacitance in row["shown"]:
            size = f"{capacitance:9.1f} fF" if capacitance is not None else ""
            lines.append(f"{'':<10}{name:<24}{value:9.3f}{size}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    save = commands.add_parser("saves", help="write the lists of vectors that the account reads")
    save.add_argument("--out", required=True)
    save.add_argument("netlist", nargs="+", help="the run's deck, then the files it includes")
    run = commands.add_parser("account", help="print the account of one run")
    run.add_argument("run", help="the run's folder: run.sp, cells.spice, run.log, account_N.raw")
    args = parser.parse_args(argv)

    if args.command == "saves":
        count = write_saves(Flat(args.netlist), args.out)
        print(f"power account: {count} vectors to save")
        return 0
    folder = pathlib.Path(args.run)
    flat = Flat([folder / "run.sp", folder / "cells.spice"])
    raw = Raw([folder / f"account_{index}.raw" for index in range(LISTS)])
    print(report(*table(flat, raw, folder / "run.log")))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AccountError as error:
        print(f"power_account: {error}", file=sys.stderr)
        sys.exit(1)
