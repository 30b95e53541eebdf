#!/usr/bin/env python3
"""Nets the method had not seen: a seeded draw of lines timed by HopDelay and by ngspice."""

import argparse
import math
import os
import random
import re
import statistics
import subprocess
import sys
import time

DRIVERS = [("sg13g2_inv_4", "A", "Y"), ("sg13g2_buf_8", "A", "X")]
SEGMENTS = [4, 8, 20, 48]
TAPS = ["1/4", "1/2", "3/4", "1"]
LIMIT_PCT = 5.0


class BenchError(Exception):
    pass


# drawing

def log_uniform(rng, low, high):
    return float(f"{math.exp(rng.uniform(math.log(low), math.log(high))):.3g}")


def fraction(tap):
    top, _, bottom = tap.partition("/")
    return int(top) / int(bottom or 1)


def draw_net(rng, name):
    net = {"name": name}
    net["resistance_ohm"] = log_uniform(rng, 20, 10000)
    net["capacitance_pf"] = log_uniform(rng, 0.02, 10)
    net["segments"] = rng.choice(SEGMENTS)

    # 1/20 is a node of the 20-segment line only
    pool = TAPS + (["1/20"] if net["segments"] % 20 == 0 else [])
    net["taps"] = sorted(rng.sample(pool, rng.randint(1, len(pool))), key=fraction)
    net["load_pf"] = log_uniform(rng, 0.005, 0.05)

    # equal slews would name two stages alike
    while True:
        slews = sorted(log_uniform(rng, 0.02, 5) for _ in range(2))
        if slews[0] != slews[1]:
            break
    net["slews_ns"] = slews
    return net


def net_toml(net, cells=None):
    taps = ", ".join(f'"{tap}"' for tap in net["taps"])
    lines = [
        "[[net]]",
        f'name = "{net["name"]}"',
        f"input_slews_ns = [{', '.join(repr(s) for s in net['slews_ns'])}]",
        "",
        "[net.line]",
        f"resistance_ohm = {net['resistance_ohm']!r}",
        f"capacitance_pf = {net['capacitance_pf']!r}",
        f"segments = {net['segments']}",
        f"taps = [{taps}]",
        "",
        "[net.receivers]",
        f"load_pf = {net['load_pf']!r}",
    ]
    for cell, pin_in, pin_out in DRIVERS:
        if cells is None or cell in cells:
            lines += ["", "[[net.driver]]", f'cell = "{cell}"', f'input = "{pin_in}"', f'output = "{pin_out}"']
    return "\n".join(lines) + "\n"


def case_toml(name, nets):
    return f'name = "{name}"\n\n' + "\n".join(net_toml(net) for net in nets)


def stage_tag(net, cell, slew):
    return f"{net['name']}_{cell.removeprefix('sg13g2_').replace('_', '')}_{f'{slew:g}'.replace('.', 'p')}"


# tools

def run(command, log):
    with open(log, "w", encoding="utf-8") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True)
    with open(log, encoding="utf-8") as handle:
        text = handle.read()
    return result.returncode, text


def checked(command, log):
    code, text = run(command, log)
    if code != 0:
        raise BenchError(f"{' '.join(command)} exited with {code}, see {log}:\n{text[-2000:]}")
    return text


def refusals(args, net):
    """Index problems of one net; any other failure of hopdelay cases raises."""
    folder = os.path.join(args.work, "check")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{net['name']}.toml")
    with open(path, "w", encoding="utf-8") as out:
        out.write(case_toml(net["name"], [net]))
    code, text = run([args.hopdelay, "cases", path, "--lib", args.lib], path + ".log")
    if code == 0:
        return []
    problems = [line for line in text.splitlines() if line.startswith("hopdelay: error: case ")]
    index_problems = [line for line in problems if "lies outside" in line]
    if not index_problems or len(index_problems) != len(problems) or "fall outside the index of" not in text:
        raise BenchError(f"hopdelay cases failed on {path}:\n{text[-2000:]}")
    return index_problems


# comparison

ROW = re.compile(r"^(\S+)\s+(rise|fall)\s+(\S+)\s+\|\s*(\S+)\s+(\S+)\s+(\S+)\s+\|\s*(\S+)\s+(\S+)\s+(\S+)\s+\|")
FIGURE = re.compile(r"^(stage_delay_error_pct|sink_slew_error_pct) = (\S+)$")


def parse_compare(text, nets):
    """Joined points of a compare report, each named by its net, cell, edge, input slew and tap."""
    stages = {}
    for net in nets:
        for cell, _, _ in DRIVERS:
            for slew in net["slews_ns"]:
                stages["d_" + stage_tag(net, cell, slew)] = (net, cell, slew)
    points, figures = [], {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
        found = ROW.match(line)
        if not found or found.group(1) == "instance":
            continue
        instance, edge, sink = found.group(1, 2, 3)
        if instance not in stages:
            raise BenchError(f"compare names stage {instance}, which was not drawn")
        net, cell, slew = stages[instance]
        receiver = re.fullmatch("r_" + re.escape(instance[2:]) + r"_(\d+)/A", sink)
        receiver = int(receiver.group(1)) if receiver else 0
        if not 1 <= receiver <= len(net["taps"]):
            raise BenchError(f"compare row {instance} {edge} has sink {sink}, not a drawn tap")
        try:
            delay, slew_error = float(found.group(6)), float(found.group(9))
        except ValueError:
            raise BenchError(f"unparsed compare row: {line}") from None
        points.append({"net": net, "cell": cell, "edge": edge, "slew": slew, "tap": net["taps"][receiver - 1],
                       "delay": delay, "sink_slew": slew_error})

    expected = sum(len(DRIVERS) * len(net["slews_ns"]) * len(net["taps"]) * 2 for net in nets)
    if len(points) != expected or len({(p["net"]["name"], p["cell"], p["edge"], p["slew"], p["tap"])
                                       for p in points}) != expected:
        raise BenchError(f"compare gave {len(points)} rows where {expected} were drawn")
    for name, key in (("stage_delay_error_pct", "delay"), ("sink_slew_error_pct", "sink_slew")):
        if name not in figures:
            raise BenchError(f"compare printed no {name}")
        if abs(max(abs(p[key]) for p in points) - figures[name]) > 0.006:
            raise BenchError(f"compare's {name} {figures[name]} is not the worst of its rows")
    return points


def worst(points, key):
    return max(points, key=lambda p: abs(p[key]))


def within(error):
    return abs(error) <= LIMIT_PCT


def where(point):
    return f"{point['slew']:g} ns @{point['tap']}"


def report(points, nets):
    header = (f"{'net':<5}{'R ohm':>8}{'C pF':>8}{'seg':>4}  {'taps':<20}{'slews ns':<15}{'cell':<14}{'edge':<5}"
              f"{'delay %':>8}  {'at':<16}{'slew %':>8}  {'at':<16}")
    rows = [header]
    pairs = {}
    for net in nets:
        for cell, _, _ in DRIVERS:
            for edge in ("fall", "rise"):
                group = [p for p in points if p["net"] is net and p["cell"] == cell and p["edge"] == edge]
                delay, slew = worst(group, "delay"), worst(group, "sink_slew")
                rows.append(f"{net['name']:<5}{net['resistance_ohm']:>8g}{net['capacitance_pf']:>8g}"
                            f"{net['segments']:>4}  {','.join(net['taps']):<20}"
                            f"{','.join(f'{s:g}' for s in net['slews_ns']):<15}{cell:<14}{edge:<5}"
                            f"{delay['delay']:>8.2f}  {where(delay):<16}{slew['sink_slew']:>8.2f}  {where(slew):<16}")
            own = [p for p in points if p["net"] is net and p["cell"] == cell]
            pairs[(net["name"], cell)] = (net, worst(own, "delay"), worst(own, "sink_slew"))
    return rows, pairs


def summary(pairs, redraws):
    good = [key for key, (_, delay, slew) in pairs.items() if within(delay["delay"]) and within(slew["sink_slew"])]
    lines = [f"net/cell pairs within {LIMIT_PCT:g}% on both figures: {len(good)} of {len(pairs)}",
             f"nets redrawn after the index refused them: {redraws}"]
    for title, key in (("stage delay", "delay"), ("sink slew", "sink_slew")):
        worsts = [pair[1] if key == "delay" else pair[2] for pair in pairs.values()]
        top = worst(worsts, key)
        lines.append(f"{title}: median of the pair worsts {statistics.median(abs(p[key]) for p in worsts):.2f}%, "
                     f"worst {top[key]:+.2f}% ({top['net']['name']} {top['cell']} {top['edge']}, {where(top)})")
    return lines, [key for key in pairs if key not in good]


# run

def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--nets", type=int, required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--hopdelay", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args(argv)
    if args.nets < 1 or args.jobs < 1:
        parser.error("--nets and --jobs must be at least 1")
    return args


def draw_accepted(args, rng):
    nets, redraws = [], 0
    for number in range(1, args.nets + 1):
        while True:
            net = draw_net(rng, f"n{number}")
            problems = refusals(args, net)
            if not problems:
                break
            redraws += 1
            print(f"{net['name']} redrawn: {problems[0].removeprefix('hopdelay: error: ')}")
        nets.append(net)
    return nets, redraws


def main(argv):
    args = parse_args(argv)
    start = time.time()
    for path in (args.lib, args.hopdelay):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: file not found")
    work = args.work
    os.makedirs(work, exist_ok=True)

    nets, redraws = draw_accepted(args, random.Random(args.seed))
    case = os.path.join(work, "unseen.toml")
    with open(case, "w", encoding="utf-8") as out:
        out.write(f"# drawn by benches/unseen.py with seed {args.seed}\n" + case_toml("unseen", nets))
    design = os.path.join(work, "unseen")
    reference, delay = os.path.join(work, "reference.csv"), os.path.join(work, "delay.csv")

    checked([args.hopdelay, "cases", case, "--lib", args.lib], os.path.join(work, "cases.log"))
    checked([args.hopdelay, "reference", "--case", case, "--lib", args.lib, "--corner", args.corner,
             "--out", reference, "--jobs", str(args.jobs), "--work", os.path.join(work, "run"),
             "--cache", os.path.join(work, "cache")], os.path.join(work, "reference.log"))
    checked([args.hopdelay, "delay", "--jobs", "1", "--lib", args.lib, "--verilog", f"{design}/design.v",
             "--sdc", f"{design}/design.sdc", "--spef", f"{design}/design.spef",
             "--sdf", os.path.join(work, "delay.sdf"), "--csv", delay], os.path.join(work, "delay.log"))
    text = checked([args.hopdelay, "compare", "--hopdelay", delay, "--reference", reference, "--label", "unseen"],
                   os.path.join(work, "compare.txt"))

    rows, pairs = report(parse_compare(text, nets), nets)
    lines, misses = summary(pairs, redraws)
    print("\n".join(rows + [""] + lines))

    # each missed pair's net, with the drivers that missed, ready for a [[net]] of the light case
    blocks = [f"# seed {args.seed}: {len(misses)} net/cell pairs missed {LIMIT_PCT:g}%\n"]
    for net in nets:
        cells = [cell for name, cell in misses if name == net["name"]]
        if cells:
            blocks.append(f"# seed {args.seed}, {net['name']}: {', '.join(cells)}\n" + net_toml(net, cells))
    with open(os.path.join(work, "misses.toml"), "w", encoding="utf-8") as out:
        out.write("\n".join(blocks))
    print(f"misses: {len(misses)}, written to {os.path.join(work, 'misses.toml')}")
    print(f"run time {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        print(f"unseen: error: {error}", file=sys.stderr)
        sys.exit(1)
