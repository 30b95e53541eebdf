#!/usr/bin/env python3
"""A second Ceff from the written library and the SPEF, against HopDelay's delay CSV (bench r1)."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys


class CheckError(Exception):
    pass


def file_error(path, line, message):
    return CheckError(f"{path}:{line}: {message}")


def read_text(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: file not found")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


# spef

SPEF_UNITS = {
    "C": {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0},
    "R": {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6},
    "T": {"PS": 1e-12, "NS": 1e-9, "US": 1e-6, "S": 1.0},
    "L": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}

SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER"}


class SpefNet:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.driver = None
        self.sinks = []
        self.capacitance = {}
        self.resistors = []


class Spef:
    def __init__(self):
        self.units = {}
        self.delimiter = ":"
        self.nets = {}
        self.cells = {}


def parse_number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise file_error(path, line, f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise file_error(path, line, f"'{text}' is not a finite number")
    return value


def parse_spef(path):
    text = read_text(path)
    spef = Spef()
    names = {}
    section = None
    net = None

    def resolve(token, line):
        if token.startswith("*"):
            key, sep, rest = token.partition(spef.delimiter)
            if key not in names:
                raise file_error(path, line, f"name {key} is not in *NAME_MAP")
            return names[key] + sep + rest
        return token

    def need_units(line):
        for kind in ("C", "R"):
            if kind not in spef.units:
                raise file_error(path, line, f"*{kind}_UNIT is missing before the first net")

    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.split("//", 1)[0].strip()
        if not stripped:
            continue
        fields = stripped.split()
        key = fields[0]

        if key in SPEF_HEADER:
            if key == "*DELIMITER":
                if len(fields) != 2:
                    raise file_error(path, number, "*DELIMITER takes one character")
                spef.delimiter = fields[1]
            continue
        unit = re.fullmatch(r"\*([CRTL])_UNIT", key)
        if unit:
            kind = unit.group(1)
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS[kind]:
                raise file_error(path, number, f"unit line '{stripped}' is not understood")
            spef.units[kind] = parse_number(fields[1], path, number) * SPEF_UNITS[kind][fields[2].upper()]
            continue
        if key in ("*NAME_MAP", "*PORTS"):
            if net is not None:
                raise file_error(path, number, f"{key} inside net {net.name}")
            section = key
            continue
        if key == "*D_NET":
            if net is not None:
                raise file_error(path, number, f"*D_NET before *END of net {net.name}")
            if len(fields) != 3:
                raise file_error(path, number, "*D_NET takes a net and its total capacitance")
            need_units(number)
            parse_number(fields[2], path, number)
            net = SpefNet(resolve(fields[1], number), number)
            if net.name in spef.nets:
                raise file_error(path, number, f"net {net.name} appears twice")
            section = "*D_NET"
            continue
        if key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise file_error(path, number, f"{key} outside a *D_NET")
            if len(fields) != 1:
                raise file_error(path, number, f"{key} takes nothing on its line")
            section = key
            continue
        if key == "*END":
            if net is None:
                raise file_error(path, number, "*END outside a *D_NET")
            if net.driver is None:
                raise file_error(path, number, f"net {net.name} has no driver in *CONN")
            spef.nets[net.name] = net
            net = None
            section = None
            continue

        if section == "*NAME_MAP":
            if len(fields) != 2 or not re.fullmatch(r"\*\d+", key):
                raise file_error(path, number, f"name map line '{stripped}' is not understood")
            names[key] = fields[1]
        elif section == "*PORTS":
            if len(fields) < 2 or fields[1] not in ("I", "O", "B"):
                raise file_error(path, number, f"port line '{stripped}' is not understood")
        elif section == "*CONN":
            if key not in ("*I", "*P") or len(fields) < 3 or fields[2] not in ("I", "O", "B"):
                raise file_error(path, number, f"connection line '{stripped}' is not understood")
            node = resolve(fields[1], number)
            driving = (key == "*I" and fields[2] == "O") or (key == "*P" and fields[2] == "I")
            rest = fields[3:]
            while rest:
                if rest[0] == "*D" and len(rest) >= 2:
                    if key == "*I":
                        spef.cells[node.rpartition(spef.delimiter)[0]] = rest[1]
                    rest = rest[2:]
                elif rest[0] in ("*C", "*L", "*S"):
                    count = {"*C": 2, "*L": 1, "*S": 2}[rest[0]]
                    if len(rest) < count + 1:
                        raise file_error(path, number, f"connection line '{stripped}' is not understood")
                    rest = rest[count + 1:]
                else:
                    raise file_error(path, number, f"connection line '{stripped}' is not understood")
            if driving:
                if net.driver is not None:
                    raise file_error(path, number, f"net {net.name} has a second driver {node}")
                net.driver = node
            else:
                net.sinks.append(node)
            net.capacitance.setdefault(node, 0.0)
        elif section == "*CAP":
            if len(fields) == 3:
                node, value = resolve(fields[1], number), fields[2]
            elif len(fields) == 4:
                # coupling to another net is grounded at this net's node
                first, second = resolve(fields[1], number), resolve(fields[2], number)
                node = first if first.partition(spef.delimiter)[0] == net.name or first in net.capacitance else second
                value = fields[3]
            else:
                raise file_error(path, number, f"capacitance line '{stripped}' is not understood")
            farads = parse_number(value, path, number) * spef.units["C"]
            if farads < 0:
                raise file_error(path, number, "negative capacitance")
            net.capacitance[node] = net.capacitance.get(node, 0.0) + farads
        elif section == "*RES":
            if len(fields) != 4:
                raise file_error(path, number, f"resistance line '{stripped}' is not understood")
            ohms = parse_number(fields[3], path, number) * spef.units["R"]
            if not ohms > 0:
                raise file_error(path, number, "resistance is not positive")
            first, second = resolve(fields[1], number), resolve(fields[2], number)
            net.resistors.append((first, second, ohms))
            net.capacitance.setdefault(first, 0.0)
            net.capacitance.setdefault(second, 0.0)
        else:
            raise file_error(path, number, f"line '{stripped}' is not understood")

    if net is not None:
        raise file_error(path, net.line, f"net {net.name} has no *END")
    if not spef.nets:
        raise CheckError(f"{path}: no *D_NET found")
    return spef


# liberty

class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.simple = {}
        self.complex = {}
        self.lines = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokenize(text, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise file_error(path, line, f"unexpected character '{text[position]}'")
        token = match.group(0)
        if not (token.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n"):
            tokens.append((token, line))
        line += token.count("\n")
        position = match.end()
    return tokens


def parse_liberty(path):
    text = read_text(path)
    tokens = tokenize(text, path)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, tokens[-1][1] if tokens else 1)

    def take(expected=None):
        nonlocal position
        token, line = peek()
        if token is None:
            raise file_error(path, line, "unexpected end of file")
        if expected is not None and token != expected:
            raise file_error(path, line, f"expected '{expected}', found '{token}'")
        position += 1
        return token, line

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def statements(group):
        while True:
            token, line = peek()
            if token == "}":
                take()
                return
            if token is None:
                raise file_error(path, line, f"group {group.kind} has no closing brace")
            name, line = take()
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                raise file_error(path, line, f"'{name}' is not an attribute or group name")
            token, _ = take()
            if token == ":":
                item, _ = take()
                if item in (";", "{", "}", "(", ")"):
                    raise file_error(path, line, f"attribute {name} has no value")
                group.simple[name] = value(item)
                if peek()[0] == ";":
                    take()
            elif token == "(":
                args = []
                while peek()[0] != ")":
                    item, item_line = take()
                    if item in ("{", "}", ";", "("):
                        raise file_error(path, item_line, f"unexpected '{item}' in arguments of {name}")
                    if item != ",":
                        args.append(value(item))
                take(")")
                if peek()[0] == "{":
                    take()
                    child = Group(name, args, line)
                    group.groups.append(child)
                    statements(child)
                else:
                    group.complex[name] = args
                    group.lines[name] = line
                    if peek()[0] == ";":
                        take()
            else:
                raise file_error(path, line, f"'{name}' is followed by '{token}'")

    root = Group("file", [], 1)
    kind, line = take()
    if kind != "library":
        raise file_error(path, line, "file does not begin with a library group")
    take("(")
    args = []
    while peek()[0] != ")":
        item, _ = take()
        if item != ",":
            args.append(value(item))
    take(")")
    take("{")
    library = Group("library", args, line)
    statements(library)
    if position != len(tokens):
        raise file_error(path, tokens[position][1], "text after the library group")
    root.groups.append(library)
    return library


def numbers(text, path, line):
    items = [item.strip() for item in text.replace("\\", " ").split(",")]
    return [parse_number(item, path, line) for item in items if item]


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = index_1
        self.index_2 = index_2
        self.values = values

    def lookup(self, x, y):
        i, u = locate(self.index_1, x)
        j, v = locate(self.index_2, y)
        if len(self.index_2) == 1:
            row = [self.values[i][0], self.values[i + 1][0]] if len(self.index_1) > 1 else [self.values[0][0]] * 2
            return row[0] + u * (row[1] - row[0])
        if len(self.index_1) == 1:
            line = self.values[0]
            return line[j] + v * (line[j + 1] - line[j])
        low = self.values[i][j] + v * (self.values[i][j + 1] - self.values[i][j])
        high = self.values[i + 1][j] + v * (self.values[i + 1][j + 1] - self.values[i + 1][j])
        return low + u * (high - low)


def locate(index, x):
    if len(index) == 1:
        return 0, 0.0
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


class Library:
    def __init__(self, path):
        self.path = path
        self.root = parse_liberty(path)
        attrs = self.root.simple

        def need(name):
            if name not in attrs:
                raise file_error(path, self.root.line, f"library has no {name}")
            return attrs[name]

        def scaled(name, units):
            text = need(name)
            match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
            if not match or match.group(2).lower() not in units:
                raise file_error(path, self.root.line, f"{name} '{text}' is not understood")
            return float(match.group(1)) * units[match.group(2).lower()]

        self.time = scaled("time_unit", {"ps": 1e-12, "ns": 1e-9, "us": 1e-6})
        load = self.root.complex.get("capacitive_load_unit")
        capacitance_units = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
        if not load or len(load) != 2 or load[1].lower() not in capacitance_units:
            raise file_error(path, self.root.line, "library has no capacitive_load_unit")
        self.capacitance = float(load[0]) * capacitance_units[load[1].lower()]
        self.supply = float(need("nom_voltage"))
        self.derate = float(need("slew_derate_from_library"))
        self.levels = {}
        for edge in ("rise", "fall"):
            self.levels[edge] = tuple(float(need(f"{name}_{edge}")) / 100 for name in (
                "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"))
        self.templates = {group.args[0]: group for group in self.root.children("lu_table_template") if group.args}
        self.cells = {group.args[0]: group for group in self.root.children("cell") if group.args}

    def cell(self, name):
        if name not in self.cells:
            raise CheckError(f"{self.path}: cell {name} is not in the library")
        return self.cells[name]

    def pin(self, cell_name, pin_name):
        for group in self.cell(cell_name).children("pin"):
            if pin_name in group.args:
                return group
        raise CheckError(f"{self.path}: cell {cell_name} has no pin {pin_name}")

    def pin_capacitance(self, cell_name, pin_name, edge):
        pin = self.pin(cell_name, pin_name)
        name = f"{edge}_capacitance"
        if name not in pin.simple:
            raise file_error(self.path, pin.line, f"pin {cell_name}/{pin_name} has no {name}")
        return parse_number(pin.simple[name], self.path, pin.line) * self.capacitance

    def arc(self, cell_name, related_pin, pin_name, edge):
        if edge not in ("rise", "fall"):
            raise CheckError(f"output edge '{edge}' is not rise or fall")
        pin = self.pin(cell_name, pin_name)
        found = [timing for timing in pin.children("timing")
                 if related_pin in timing.simple.get("related_pin", "").split()
                 and timing.simple.get("timing_type", "combinational") == "combinational"]
        if not found:
            raise file_error(self.path, pin.line, f"{cell_name}/{pin_name} has no timing arc from {related_pin}")

        # the delay CSV carries no side state, so a state arc can't be matched to its row
        if len(found) > 1:
            raise file_error(self.path, found[1].line,
                             f"{cell_name}/{pin_name} has {len(found)} timing groups from {related_pin}")
        timing = found[0]
        return (self.table(timing, f"cell_{edge}", self.time),
                self.table(timing, f"{edge}_transition", self.time))

    def table(self, timing, kind, unit):
        found = timing.children(kind)
        if len(found) != 1:
            raise file_error(self.path, timing.line, f"timing group has {len(found)} {kind} tables")
        group = found[0]
        template = self.templates.get(group.args[0]) if group.args else None
        indices = []
        for name in ("index_1", "index_2"):
            source = group.complex.get(name) or (template.complex.get(name) if template else None)
            if not source:
                raise file_error(self.path, group.line, f"{kind} has no {name}")
            owner = group if name in group.complex else template
            indices.append(numbers(",".join(source), self.path, owner.lines[name]))
        variables = [template.simple.get(f"variable_{k}") if template else None for k in (1, 2)]
        if variables != ["input_net_transition", "total_output_net_capacitance"]:
            raise file_error(self.path, group.line, f"{kind} template variables {variables} are not slew and load")
        if "values" not in group.complex:
            raise file_error(self.path, group.line, f"{kind} has no values")
        rows = [numbers(row, self.path, group.lines["values"]) for row in group.complex["values"]]
        if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
            raise file_error(self.path, group.line, f"{kind} values do not match its indices")
        index_1 = [x * self.time for x in indices[0]]
        index_2 = [x * self.capacitance for x in indices[1]]
        return Table(index_1, index_2, [[x * unit for x in row] for row in rows])


# moments and pi model

def tree_moments(driver, capacitance, resistors):
    """y1, y2, y3 of the driving-point admittance, by path tracing from the driver."""
    if driver not in capacitance:
        raise CheckError(f"driver node {driver} is not on the net")
    # a net without any resistor is one node, as HopDelay reads it
    if not resistors:
        return sum(capacitance.values()), 0.0, 0.0
    neighbours = {node: [] for node in capacitance}
    for number, (first, second, ohms) in enumerate(resistors):
        neighbours[first].append((second, ohms, number))
        neighbours[second].append((first, ohms, number))
    if driver not in neighbours:
        raise CheckError(f"driver node {driver} is not on the net")

    parent = {driver: (None, 0.0)}
    via = {driver: None}
    order = [driver]
    for node in order:
        for other, ohms, number in neighbours[node]:
            if number == via[node]:
                continue
            if other in parent:
                raise CheckError(f"resistor loop through {node} and {other}")
            parent[other] = (node, ohms)
            via[other] = number
            order.append(other)
    if len(order) != len(capacitance):
        missing = sorted(set(capacitance) - set(parent))
        raise CheckError(f"nodes {missing} have no resistive path to {driver}")

    def next_moment(previous):
        downstream = {node: capacitance[node] * previous[node] for node in order}
        for node in reversed(order[1:]):
            downstream[parent[node][0]] += downstream[node]
        moment = {driver: 0.0}
        for node in order[1:]:
            above, ohms = parent[node]
            moment[node] = moment[above] - ohms * downstream[node]
        return moment

    m0 = {node: 1.0 for node in order}
    m1 = next_moment(m0)
    m2 = next_moment(m1)
    y1 = sum(capacitance[node] for node in order)
    y2 = sum(capacitance[node] * m1[node] for node in order)
    y3 = sum(capacitance[node] * m2[node] for node in order)
    return y1, y2, y3


def pi_model(y1, y2, y3):
    """(C1, R, C2); a net without resistance is one capacitor."""
    if y2 == 0 and y3 == 0:
        return y1, 0.0, 0.0
    if not (y2 < 0 and y3 > 0):
        raise CheckError(f"moments y2 = {y2:.6g}, y3 = {y3:.6g} give no pi model")
    c2 = y2 * y2 / y3
    return y1 - c2, -(y3 * y3) / (y2 ** 3), c2


LUMPED_RATIO = 1e-9


def is_lumped(y1, y2, y3, transition):
    return (y2 == 0 and y3 == 0) or abs(y2) < LUMPED_RATIO * y1 * transition


def closed_form_ceff(c1, r, c2, window):
    tau = r * c2
    if tau <= 0:
        return c1 + c2
    if not window > 0:
        raise CheckError(f"window {window:.6g} s is not positive")
    x = window / tau
    return c1 + c2 * (1 + math.expm1(-x) / x)


# second ceff

MAX_PASSES = 30
TOLERANCE = 1e-4


class Estimate:
    pass


def linear_estimate(input_time, delay, transition, edge, levels, supply, derate):
    output, lower, upper = levels
    if not (transition > 0 and math.isfinite(transition)):
        raise CheckError(f"output transition {transition:.6g} s is not positive")
    if not (upper > lower and derate > 0 and supply > 0):
        raise CheckError("slew thresholds, derate or supply give no slope")

    estimate = Estimate()
    estimate.t50 = input_time + delay
    estimate.slope = (upper - lower) * supply / (derate * transition)
    if edge == "fall":
        estimate.anchor = estimate.t50 - (0.9 - output) * supply / estimate.slope
    elif edge == "rise":
        estimate.anchor = estimate.t50 - (output - 0.1) * supply / estimate.slope
    else:
        raise CheckError(f"output edge '{edge}' is not rise or fall")
    estimate.ramp_start = estimate.anchor - 0.1 * supply / estimate.slope
    estimate.window = estimate.t50 - estimate.ramp_start
    return estimate


def start_load(total, arc):
    return min([total] + [table.index_2[-1] for table in (arc.delay, arc.transition)])


def estimate_at(arc, library, load):
    delay = arc.delay.lookup(arc.slew, load)
    transition = arc.transition.lookup(arc.slew, load)
    return linear_estimate(0.0, delay, transition, arc.edge, library.levels[arc.edge], library.supply,
                           library.derate)


def iterate_ceff(arc, library, max_passes=MAX_PASSES, tolerance=TOLERANCE):
    """converged Ceff and the passes it took, 0 for a lumped net"""
    label = f"{arc.instance} {arc.edge}"
    tables = (arc.delay, arc.transition)
    if any(arc.slew > 2 * table.index_1[-1] for table in tables):
        raise CheckError(f"{label}: input slew {arc.slew:.6g} s is beyond twice the table's last slew")
    if arc.lumped:
        ceff, passes = arc.c1 + arc.c2, 0
    else:
        ceff, passes = converge(arc, library, max_passes, tolerance, label)
    if any(ceff > 2 * table.index_2[-1] for table in tables):
        raise CheckError(f"{label}: Ceff {ceff:.6g} F is beyond twice the table's last load")
    return ceff, passes


def converge(arc, library, max_passes, tolerance, label):
    if max_passes < 1:
        raise CheckError(f"{label}: the Ceff loop has no passes")
    ceff = start_load(arc.c1 + arc.c2, arc)
    for number in range(1, max_passes + 1):
        estimate = estimate_at(arc, library, ceff)
        updated = closed_form_ceff(arc.c1, arc.r, arc.c2, estimate.window)
        if not math.isfinite(updated):
            raise CheckError(f"{label}: Ceff is not a number on pass {number}")
        if abs(updated - ceff) < tolerance * updated:
            return updated, number
        previous, ceff = ceff, updated
    raise CheckError(f"{label}: Ceff did not converge in {max_passes} passes (last two values "
                     f"{previous:.6g} F and {ceff:.6g} F)")


def worst(values):
    """largest value and its position"""
    if not values:
        raise CheckError("no values to take the worst of")
    position = max(range(len(values)), key=lambda k: values[k])
    return values[position], position


# hopdelay csv

COLUMNS = ["instance", "cell", "related_pin", "pin", "output_edge", "input_slew_ps", "net", "sink",
           "ceff_ff", "iopath_ps"]
SAME_IN_GROUP = ["cell", "net", "input_slew_ps", "ceff_ff", "iopath_ps"]


def read_groups(path, cells):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if not header:
        raise file_error(path, 1, "file is empty")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise file_error(path, 1, f"columns missing: {', '.join(missing)}")
    column = {name: header.index(name) for name in header}

    groups = {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(header):
            raise file_error(path, number, f"{len(row)} fields, header has {len(header)}")
        item = {name: row[column[name]] for name in COLUMNS}
        if item["cell"] not in cells:
            continue
        if item["output_edge"] not in ("rise", "fall"):
            raise file_error(path, number, f"output_edge '{item['output_edge']}' is not rise or fall")
        for name in ("input_slew_ps", "ceff_ff", "iopath_ps"):
            item[name] = parse_number(item[name], path, number)
        key = (item["instance"], item["related_pin"], item["pin"], item["output_edge"])
        group = groups.setdefault(key, dict(item, sinks=[], line=number))
        for name in SAME_IN_GROUP:
            if group[name] != item[name]:
                raise file_error(path, number, f"{name} differs from line {group['line']} for {' '.join(key)}")
        if item["sink"] in group["sinks"]:
            raise file_error(path, number, f"sink {item['sink']} appears twice for {' '.join(key)}")
        group["sinks"].append(item["sink"])
    for cell in cells:
        if not any(group["cell"] == cell for group in groups.values()):
            raise CheckError(f"{path}: no rows for cell {cell}")
    return [groups[key] for key in sorted(groups)]


# arcs

class Arc:
    pass


def build_arc(group, spef, library):
    arc = Arc()
    arc.instance = group["instance"]
    arc.cell = group["cell"]
    arc.related_pin = group["related_pin"]
    arc.edge = group["output_edge"]
    arc.slew = group["input_slew_ps"] * 1e-12
    arc.ceff_hop = group["ceff_ff"] * 1e-15
    arc.delay_hop = group["iopath_ps"] * 1e-12
    arc.supply = library.supply

    if group["net"] not in spef.nets:
        raise CheckError(f"net {group['net']} is not in the SPEF")
    net = spef.nets[group["net"]]
    delimiter = spef.delimiter
    driver = delimiter.join([arc.instance, group["pin"]])
    if net.driver != driver:
        raise CheckError(f"net {net.name}: SPEF driver {net.driver} is not {driver} of the CSV")
    expected = sorted(delimiter.join(sink.rsplit("/", 1)) for sink in group["sinks"])
    if sorted(net.sinks) != expected:
        raise CheckError(f"net {net.name}: SPEF sinks {sorted(net.sinks)} differ from the CSV sinks {expected}")
    capacitance = dict(net.capacitance)
    for sink in net.sinks:
        instance, _, pin = sink.rpartition(delimiter)
        if instance not in spef.cells:
            raise CheckError(f"net {net.name}: no *D cell for sink instance {instance} in the SPEF")
        capacitance[sink] += library.pin_capacitance(spef.cells[instance], pin, arc.edge)
    arc.delay, arc.transition = library.arc(arc.cell, arc.related_pin, group["pin"], arc.edge)

    y1, y2, y3 = arc.moments = tree_moments(net.driver, capacitance, net.resistors)
    arc.lumped = is_lumped(y1, y2, y3, arc.transition.lookup(arc.slew, start_load(y1, arc)))
    if arc.lumped:
        arc.c1, arc.r, arc.c2 = y1, 0.0, 0.0
    else:
        arc.c1, arc.r, arc.c2 = pi_model(y1, y2, y3)
    return arc


def second_ceff(arc, library):
    arc.ceff_check, arc.passes = iterate_ceff(arc, library)
    arc.estimate = estimate_at(arc, library, arc.ceff_check)
    arc.delay_check = arc.estimate.t50
    arc.slope = arc.estimate.slope
    arc.window = arc.estimate.window
    arc.swing = arc.slope * arc.window


# ngspice

def deck(arcs):
    lines = ["* ceff check: pi models driven by the converged linear estimate", ""]
    for k, arc in enumerate(arcs):
        start, end = (0.0, arc.supply) if arc.edge == "rise" else (arc.supply, 0.0)
        full = arc.supply / arc.slope
        lines.append(f"v{k} a{k} 0 pwl(0 {start!r} {full!r} {end!r})")
        lines.append(f"c{k}a a{k} 0 {arc.c1!r}")
        if arc.r > 0:
            lines.append(f"r{k} a{k} b{k} {arc.r!r}")
            lines.append(f"c{k}b b{k} 0 {arc.c2!r}")
    stop = max(arc.supply / arc.slope for arc in arcs)
    step = min(arc.window for arc in arcs) / 4000
    lines.append("")
    for k, arc in enumerate(arcs):
        lines.append(f".meas tran q{k} integ i(v{k}) from=0 to={arc.window!r}")
    lines += ["", ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
              f".tran {step!r} {stop!r} 0 {step!r}", "",
              ".control", "set num_threads=1", "run", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(arcs, work, name):
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, f"{name}.cir")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(deck(arcs))
    log = os.path.join(work, f"{name}.log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=work, env=environment,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice on {path} timed out") from None
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"ngspice on {path} exited with {result.returncode}, see {log}")

    charges = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*q(\d+)\s*=\s*(\S+)", line)
        if match:
            try:
                charges[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise CheckError(f"{log}: measurement line '{line.strip()}' is not understood") from None
    for k, arc in enumerate(arcs):
        if k not in charges or not math.isfinite(charges[k]):
            raise CheckError(f"{log}: no charge measured for {arc.instance} {arc.edge}")
        arc.charge = abs(charges[k])
        arc.ceff_spice = arc.charge / arc.swing


# figures

def errors(arc):
    arc.ceff_error = 100 * abs(arc.ceff_hop - arc.ceff_check) / arc.ceff_check
    arc.delay_error = 100 * abs(arc.delay_hop - arc.delay_check) / max(abs(arc.delay_check), 40e-12)
    arc.charge_error = 100 * abs(arc.ceff_check - arc.ceff_spice) / arc.ceff_spice


def evaluate(arcs):
    for arc in arcs:
        errors(arc)
    return {
        "ceff_error_pct": worst([arc.ceff_error for arc in arcs])[0],
        "ceff_delay_error_pct": worst([arc.delay_error for arc in arcs])[0],
        "ceff_charge_error_pct": worst([arc.charge_error for arc in arcs])[0],
    }


def report(arcs):
    lines = ["instance,cell,related_pin,output_edge,input_slew_ps,c1_ff,r_ohm,c2_ff,passes,window_ps,"
             "ceff_hop_ff,ceff_check_ff,ceff_error_pct,delay_hop_ps,delay_check_ps,delay_error_pct,"
             "ceff_spice_ff,charge_error_pct"]
    for arc in arcs:
        lines.append(",".join([arc.instance, arc.cell, arc.related_pin, arc.edge, f"{arc.slew * 1e12:.3f}",
                               f"{arc.c1 * 1e15:.4f}", f"{arc.r:.3f}", f"{arc.c2 * 1e15:.4f}", str(arc.passes),
                               f"{arc.window * 1e12:.3f}", f"{arc.ceff_hop * 1e15:.4f}",
                               f"{arc.ceff_check * 1e15:.4f}", f"{arc.ceff_error:.4f}",
                               f"{arc.delay_hop * 1e12:.3f}", f"{arc.delay_check * 1e12:.3f}",
                               f"{arc.delay_error:.4f}", f"{arc.ceff_spice * 1e15:.4f}",
                               f"{arc.charge_error:.4f}"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="a second Ceff from the library and SPEF, against HopDelay's CSV")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--spef", required=True, action="append", help="once for each case")
    parser.add_argument("--delay-csv", required=True, action="append", help="once for each case, in the same order")
    parser.add_argument("--cells", required=True, help="comma-separated driver cells")
    parser.add_argument("--work", required=True)
    options = parser.parse_args(argv)

    try:
        cells = [cell for cell in options.cells.split(",") if cell]
        if not cells:
            raise CheckError("--cells names no cell")
        if len(options.spef) != len(options.delay_csv):
            raise CheckError(f"{len(options.spef)} SPEF files for {len(options.delay_csv)} delay CSV files")
        library = Library(options.lib)
        os.makedirs(options.work, exist_ok=True)

        arcs = []
        for number, (spef_path, csv_path) in enumerate(zip(options.spef, options.delay_csv), start=1):
            spef = parse_spef(spef_path)
            groups = read_groups(csv_path, cells)
            for cell in cells:
                cell_arcs = [build_arc(group, spef, library) for group in groups if group["cell"] == cell]
                for arc in cell_arcs:
                    second_ceff(arc, library)
                run_ngspice(cell_arcs, options.work, f"ceff_{number}_{cell}")
                arcs += cell_arcs

        figures = evaluate(arcs)
        table = report(arcs)
        with open(os.path.join(options.work, "ceff_check.csv"), "w", encoding="utf-8") as handle:
            handle.write(table)
        sys.stderr.write(table)
    except CheckError as error:
        print(f"ceff_check: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
