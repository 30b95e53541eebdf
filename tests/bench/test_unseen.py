import contextlib
import importlib.util
import io
import os
import random
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = importlib.util.spec_from_file_location("unseen", os.path.join(ROOT, "benches", "unseen.py"))
unseen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(unseen)

ARGS = ["--seed", "7", "--nets", "3", "--lib", "a.lib", "--hopdelay", "hopdelay", "--work", "w", "--jobs", "3"]


def draws(seed, count):
    rng = random.Random(seed)
    return [unseen.draw_net(rng, f"n{k}") for k in range(count)]


def small_net():
    return {"name": "n1", "resistance_ohm": 100.0, "capacitance_pf": 0.5, "segments": 4, "taps": ["1/2", "1"],
            "load_pf": 0.01, "slews_ns": [0.1, 2.5]}


def compare_text(rows, delay_worst, slew_worst):
    lines = ["instance       edge  sink               |     delay   ngspice   err % |      slew   ngspice   err % |"]
    for instance, edge, sink, delay_error, slew_error in rows:
        lines.append(f"{instance:<14} {edge:<5} {sink:<18} | 100.0 100.0 {delay_error:7.2f} | "
                     f"50.0 50.0 {slew_error:7.2f} | 1 1 0 | 1 1 0")
    lines += [f"stage_delay_error_pct = {delay_worst:.4f}", f"sink_slew_error_pct = {slew_worst:.4f}"]
    return "\n".join(lines)


def all_rows(net, errors):
    """Every point of the net, zero error except where errors names (instance, edge, receiver)."""
    rows = []
    for cell, _, _ in unseen.DRIVERS:
        for slew in net["slews_ns"]:
            tag = unseen.stage_tag(net, cell, slew)
            for edge in ("fall", "rise"):
                for receiver in range(1, len(net["taps"]) + 1):
                    delay, slew_error = errors.get((tag, edge, receiver), (0.0, 0.0))
                    rows.append((f"d_{tag}", edge, f"r_{tag}_{receiver}/A", delay, slew_error))
    return rows


class DrawTest(unittest.TestCase):
    def test_same_seed_same_nets(self):
        self.assertEqual(draws(20261220, 40), draws(20261220, 40))
        self.assertNotEqual(draws(20261220, 5), draws(20261221, 5))

    def test_ranges_hold_and_taps_are_nodes(self):
        for net in draws(3, 2000):
            self.assertTrue(20 <= net["resistance_ohm"] <= 10000)
            self.assertTrue(0.02 <= net["capacitance_pf"] <= 10)
            self.assertTrue(0.005 <= net["load_pf"] <= 0.05)
            self.assertIn(net["segments"], unseen.SEGMENTS)
            self.assertTrue(all(0.02 <= slew <= 5 for slew in net["slews_ns"]))
            self.assertLess(net["slews_ns"][0], net["slews_ns"][1])
            self.assertTrue(net["taps"])
            self.assertEqual(len(set(net["taps"])), len(net["taps"]))
            for tap in net["taps"]:
                position = unseen.fraction(tap) * net["segments"]
                self.assertEqual(position, round(position), f"{tap} of {net['segments']} segments")
                self.assertIn(tap, unseen.TAPS + ["1/20"])

    def test_draw_reaches_both_ends(self):
        nets = draws(5, 2000)
        resistances = [net["resistance_ohm"] for net in nets]
        self.assertLess(min(resistances), 25)
        self.assertGreater(max(resistances), 8000)
        self.assertTrue(any("1/20" in net["taps"] for net in nets))
        self.assertEqual({net["segments"] for net in nets}, set(unseen.SEGMENTS))

    def test_case_text(self):
        text = unseen.net_toml(small_net(), ["sg13g2_buf_8"])
        self.assertIn('taps = ["1/2", "1"]', text)
        self.assertIn("input_slews_ns = [0.1, 2.5]", text)
        self.assertIn('cell = "sg13g2_buf_8"', text)
        self.assertNotIn("sg13g2_inv_4", text)
        self.assertEqual(unseen.stage_tag(small_net(), "sg13g2_inv_4", 2.5), "n1_inv4_2p5")


class ArgumentTest(unittest.TestCase):
    def test_good_arguments(self):
        args = unseen.parse_args(ARGS)
        self.assertEqual((args.seed, args.nets, args.jobs, args.corner), (7, 3, 3, "typ"))

    def test_garbled_arguments_fail(self):
        for garbled in (["--seed", "x7"], ["--nets", "0"], ["--jobs", "-1"], ["--nets", "3.5"]):
            argv = list(ARGS)
            argv[argv.index(garbled[0]) + 1] = garbled[1]
            with self.subTest(garbled=garbled), contextlib.redirect_stderr(io.StringIO()):
                with self.assertRaises(SystemExit):
                    unseen.parse_args(argv)
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            unseen.parse_args(ARGS[2:])

    def test_missing_tool_fails(self):
        argv = list(ARGS)
        argv[argv.index("--hopdelay") + 1] = os.path.join(ROOT, "no_such_hopdelay")
        with self.assertRaises(unseen.BenchError):
            unseen.main(argv)


class CompareTest(unittest.TestCase):
    def test_worst_point_in_both_orders(self):
        net = small_net()
        first, second = unseen.stage_tag(net, "sg13g2_inv_4", 0.1), unseen.stage_tag(net, "sg13g2_inv_4", 2.5)
        for errors in ({(first, "fall", 1): (-3.0, 1.0), (second, "fall", 2): (2.0, -6.0)},
                       {(first, "fall", 1): (2.0, -6.0), (second, "fall", 2): (-3.0, 1.0)}):
            text = compare_text(all_rows(net, errors), 3.0, 6.0)
            rows, pairs = unseen.report(unseen.parse_compare(text, [net]), [net])
            _, delay, slew = pairs[("n1", "sg13g2_inv_4")]
            self.assertEqual(delay["delay"], -3.0)
            self.assertEqual(slew["sink_slew"], -6.0)
            self.assertEqual((slew["tap"], slew["slew"]) == ("1", 2.5), errors[(second, "fall", 2)][1] == -6.0)
            lines, misses = unseen.summary(pairs, 0)
            self.assertEqual(misses, [("n1", "sg13g2_inv_4")])
            self.assertIn("within 5% on both figures: 1 of 2", lines[0])

    def test_limit(self):
        self.assertTrue(unseen.within(5.0))
        self.assertTrue(unseen.within(-5.0))
        self.assertFalse(unseen.within(5.01))
        self.assertFalse(unseen.within(-5.01))

    def test_missing_row_fails(self):
        net = small_net()
        rows = all_rows(net, {})
        with self.assertRaises(unseen.BenchError):
            unseen.parse_compare(compare_text(rows[1:], 0, 0), [net])

    def test_garbled_row_fails(self):
        net = small_net()
        rows = all_rows(net, {})
        text = compare_text(rows, 0, 0).replace("  0.00 | 50.0", "  0.0x | 50.0", 1)
        with self.assertRaises(unseen.BenchError):
            unseen.parse_compare(text, [net])

    def test_unknown_sink_fails(self):
        net = small_net()
        rows = all_rows(net, {})
        instance, edge, sink, delay, slew = rows[0]
        rows[0] = (instance, edge, sink.replace("_1/A", "_3/A"), delay, slew)
        with self.assertRaises(unseen.BenchError):
            unseen.parse_compare(compare_text(rows, 0, 0), [net])

    def test_figure_must_match_rows(self):
        net = small_net()
        rows = all_rows(net, {(unseen.stage_tag(net, "sg13g2_buf_8", 0.1), "rise", 2): (4.0, 0.5)})
        self.assertEqual(len(unseen.parse_compare(compare_text(rows, 4.0, 0.5), [net])), len(rows))
        with self.assertRaises(unseen.BenchError):
            unseen.parse_compare(compare_text(rows, 4.5, 0.5), [net])
        with self.assertRaises(unseen.BenchError):
            unseen.parse_compare(compare_text(rows, 4.0, 0.5).replace("sink_slew_error_pct", "other"), [net])


if __name__ == "__main__":
    unittest.main()
