#!/usr/bin/env python3
"""Writes the multi-net case of the line2k sweep from its list (tests/cases/sweep.list)."""

import argparse
import os
import re
import sys
from fractions import Fraction

NUMBER = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SETTINGS = {"name": 1, "line": 2, "taps": None, "slews_ns": None, "driver": 3}


class ListError(Exception):
    pass


# fields

def number(text, where):
    if not NUMBER.fullmatch(text):
        raise ListError(f"{where}: {text} is not a number")
    return Fraction(text)


def fraction(text, where):
    top, slash, bottom = text.partition("/")
    value = number(top, where)
    if slash:
        divisor = number(bottom, where)
        if divisor == 0:
            raise ListError(f"{where}: {text} divides by zero")
        value /= divisor
    return value


def decimal(value):
    return format(float(value), ".9g")


# list

def parse_list(text, source):
    settings, drivers, nets = {}, [], []
    setting_lines, net_lines = {}, {}
    for number_of_line, raw in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number_of_line}"
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]

        # settings, each once except driver
        if key in SETTINGS:
            count = SETTINGS[key]
            if (count is None and not values) or (count is not None and len(values) != count):
                wanted = "one or more values" if count is None else f"{count} values"
                raise ListError(f"{where}: {key} takes {wanted}, not {len(values)}")
            if key == "driver":
                cell, pin_in, pin_out = values
                if not all(PIN_NAME.fullmatch(name) for name in values):
                    raise ListError(f"{where}: driver {' '.join(values)} is not a cell and two pin names")
                if any(cell == other[0] for other in drivers):
                    raise ListError(f"{where}: driver {cell} appears twice")
                drivers.append((cell, pin_in, pin_out))
                continue
            if key in settings:
                raise ListError(f"{where}: {key} appears twice (first at line {setting_lines[key]})")
            setting_lines[key] = number_of_line
            if key == "name":
                if not NET_NAME.fullmatch(values[0]):
                    raise ListError(f"{where}: case name {values[0]} must be a letter followed by letters and digits")
                settings[key] = values[0]
            elif key == "line":
                ohms, picofarads = (number(value, where) for value in values)
                if picofarads == 0:
                    raise ListError(f"{where}: the line needs a positive capacitance")
                settings[key] = (ohms, picofarads)
            elif key == "taps":
                for tap in values:
                    if not 0 < fraction(tap, where) <= 1:
                        raise ListError(f"{where}: tap {tap} lies outside the line")
                if len({fraction(tap, where) for tap in values}) != len(values):
                    raise ListError(f"{where}: a tap repeats")
                settings[key] = values
            else:
                slews = [number(value, where) for value in values]
                if any(slew == 0 for slew in slews) or len(set(slews)) != len(slews):
                    raise ListError(f"{where}: input slews must be positive and differ")
                settings[key] = slews
            continue

        # one net a line
        if len(fields) != 4:
            raise ListError(f"{where}: a net line is name, length, segments and load_pf, not {raw.strip()!r}")
        name, length, segments, load = fields
        if not NET_NAME.fullmatch(name):
            raise ListError(f"{where}: net name {name} must be a letter followed by letters and digits")
        if name in net_lines:
            raise ListError(f"{where}: net {name} appears twice (first at line {net_lines[name]})")
        if not re.fullmatch("[0-9]+", segments) or int(segments) < 1:
            raise ListError(f"{where}: segments {segments} is not a positive integer")
        net = {"name": name, "length": fraction(length, where), "segments": int(segments),
               "load_pf": number(load, where), "line": number_of_line}
        if net["length"] == 0:
            raise ListError(f"{where}: length {length} is not positive")
        net_lines[name] = number_of_line
        nets.append(net)

    missing = [key for key in SETTINGS if key != "driver" and key not in settings]
    if missing or not drivers or not nets:
        missing += ([] if drivers else ["driver"]) + ([] if nets else ["a net line"])
        raise ListError(f"{source}: no {', '.join(missing)}")

    # every tap a node of every net
    for net in nets:
        for tap in settings["taps"]:
            position = fraction(tap, source) * net["segments"]
            if position.denominator != 1:
                raise ListError(f"{source}:{net['line']}: tap {tap} is not a node of {net['segments']} segments")
    return {**settings, "drivers": drivers, "nets": nets}


def scaled(sweep, net):
    ohms, picofarads = sweep["line"]
    return ohms * net["length"], picofarads * net["length"]


# case

def case_toml(sweep, source):
    taps = ", ".join(f'"{tap}"' for tap in sweep["taps"])
    slews = ", ".join(decimal(slew) for slew in sweep["slews_ns"])
    lines = [f"# written by benches/sweep_case.py from {source}", f'name = "{sweep["name"]}"']
    for net in sweep["nets"]:
        ohms, picofarads = scaled(sweep, net)
        lines += ["", "[[net]]", f'name = "{net["name"]}"', f"input_slews_ns = [{slews}]", "",
                  "[net.line]", f"resistance_ohm = {decimal(ohms)}", f"capacitance_pf = {decimal(picofarads)}",
                  f"segments = {net['segments']}", f"taps = [{taps}]", "",
                  "[net.receivers]", f"load_pf = {decimal(net['load_pf'])}"]
        for cell, pin_in, pin_out in sweep["drivers"]:
            lines += ["", "[[net.driver]]", f'cell = "{cell}"', f'input = "{pin_in}"', f'output = "{pin_out}"']
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("list", help="sweep list (tests/cases/sweep.list)")
    parser.add_argument("--out", required=True, help="case file to write (build/sweep/sweep.toml)")
    args = parser.parse_args(argv)

    try:
        with open(args.list, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ListError(f"cannot read {args.list}: {error.strerror}") from None
    sweep = parse_list(text, args.list)
    toml = case_toml(sweep, args.list)

    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as out:
        out.write(toml)
    stages = len(sweep["nets"]) * len(sweep["drivers"]) * len(sweep["slews_ns"])
    print(f"wrote {args.out}: {len(sweep['nets'])} nets, {stages} stages, {stages * len(sweep['taps'])} sinks")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ListError as error:
        print(f"sweep_case: error: {error}", file=sys.stderr)
        sys.exit(1)
