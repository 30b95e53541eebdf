import contextlib
import importlib.util
import io
import os
import re
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = importlib.util.spec_from_file_location("sweep_case", os.path.join(ROOT, "benches", "sweep_case.py"))
sweep_case = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep_case)

LIST = os.path.join(ROOT, "tests", "cases", "sweep.list")

HEAD = """name small
line 2000 3.0
taps 1/4 1/2 3/4 1
slews_ns 0.03 1
driver sg13g2_inv_4 A Y
"""


def parse(body, head=HEAD):
    return sweep_case.parse_list(head + body, "t.list")


def net_tables(toml):
    """Each [[net]] of a written case as a dict of its key = value lines."""
    tables = []
    for block in toml.split("[[net]]")[1:]:
        block = block.split("[[net.driver]]")[0]
        tables.append(dict(re.findall(r"^(\w+) = (.+)$", block, re.MULTILINE)))
    return tables


class SweepListTest(unittest.TestCase):
    def setUp(self):
        with open(LIST, encoding="utf-8") as handle:
            self.sweep = sweep_case.parse_list(handle.read(), LIST)
        self.toml = sweep_case.case_toml(self.sweep, "tests/cases/sweep.list")

    def test_net_count(self):
        # three lengths, four segment counts, three loads
        self.assertEqual(len(self.sweep["nets"]), 36)
        self.assertEqual(len(net_tables(self.toml)), 36)
        self.assertEqual(self.toml.count("[[net.driver]]"), 72)

    def test_one_net_by_hand(self):
        # l50s20r50: half of 2 kOhm and 3 pF, 20 segments, 0.05 pF at every receiver
        net = next(table for table in net_tables(self.toml) if table["name"] == '"l50s20r50"')
        self.assertEqual(float(net["resistance_ohm"]), 1000.0)
        self.assertEqual(float(net["capacitance_pf"]), 1.5)
        self.assertEqual(net["segments"], "20")
        self.assertEqual(float(net["load_pf"]), 0.05)
        self.assertEqual(net["taps"], '["1/4", "1/2", "3/4", "1"]')
        self.assertEqual(net["input_slews_ns"], "[0.03, 0.1, 0.3, 1]")

    def test_quarter_and_whole_length(self):
        tables = {table["name"].strip('"'): table for table in net_tables(self.toml)}
        self.assertEqual((tables["l25s4r10"]["resistance_ohm"], tables["l25s4r10"]["capacitance_pf"]), ("500", "0.75"))
        self.assertEqual((tables["l100s48r200"]["resistance_ohm"], tables["l100s48r200"]["capacitance_pf"]),
                         ("2000", "3"))
        self.assertEqual(tables["l100s48r200"]["segments"], "48")

    def test_first_line_names_the_generator(self):
        self.assertEqual(self.toml.splitlines()[0], "# written by benches/sweep_case.py from tests/cases/sweep.list")


class ParseTest(unittest.TestCase):
    def test_good_list(self):
        sweep = parse("a1 1/2 8 0.01\nb2 0.25 4 0 # trailing comment\n")
        self.assertEqual([net["name"] for net in sweep["nets"]], ["a1", "b2"])
        self.assertEqual(sweep_case.scaled(sweep, sweep["nets"][1]), (500, 0.75))

    def test_garbled_lines_fail(self):
        for garbled in ("a1 1/2 8", "a1 1/2 8 0.01 7", "a1 half 8 0.01", "a1 1/2 8.0 0.01", "a1 1/2 8 -0.01",
                        "a1 1/0 8 0.01", "a_1 1/2 8 0.01", "1a 1/2 8 0.01", "a1 1/2 8 0.01x", "a1 1/2 8 nan",
                        "a1 1/2 \u00b2 0.01"):
            with self.subTest(line=garbled), self.assertRaises(sweep_case.ListError) as raised:
                parse(garbled + "\n")
            self.assertIn("t.list:6", str(raised.exception))

    def test_garbled_settings_fail(self):
        for head in (HEAD.replace("line 2000 3.0", "line 2000"), HEAD.replace("line 2000 3.0", "line 2k 3.0"),
                     HEAD.replace("slews_ns 0.03 1", "slews_ns"), HEAD.replace("driver sg13g2_inv_4 A Y", "driver x")):
            with self.subTest(head=head), self.assertRaises(sweep_case.ListError):
                parse("a1 1/2 8 0.01\n", head)

    def test_repeated_name_fails(self):
        with self.assertRaises(sweep_case.ListError) as raised:
            parse("a1 1/2 8 0.01\nb2 1 4 0.01\na1 1 4 0.05\n")
        self.assertIn("net a1 appears twice (first at line 6)", str(raised.exception))

    def test_repeated_settings_fail(self):
        for extra in ("slews_ns 0.1\n", "driver sg13g2_inv_4 A Y\n", "name other\n"):
            with self.subTest(extra=extra), self.assertRaises(sweep_case.ListError):
                parse("a1 1/2 8 0.01\n" + extra)

    def test_missing_parts_fail(self):
        for removed in ("name small\n", "taps 1/4 1/2 3/4 1\n", "driver sg13g2_inv_4 A Y\n"):
            with self.subTest(removed=removed), self.assertRaises(sweep_case.ListError):
                parse("a1 1/2 8 0.01\n", HEAD.replace(removed, ""))
        with self.assertRaises(sweep_case.ListError):
            parse("")

    def test_limits(self):
        # just inside and just outside each limit; 5/4 is a node of 4 segments, so only the line's end refuses it
        self.assertEqual(parse("a1 0.001 4 0\n")["nets"][0]["segments"], 4)
        self.assertEqual(parse("a1 1 1 0.01\n", HEAD.replace("1/4 1/2 3/4 1", "1"))["nets"][0]["segments"], 1)
        for line, head in (("a1 0 4 0.01\n", HEAD), ("a1 1 0 0.01\n", HEAD.replace("1/4 1/2 3/4 1", "1")),
                           ("a1 1 6 0.01\n", HEAD), ("a1 1 4 0.01\n", HEAD.replace("3/4 1", "3/4 1 5/4")),
                           ("a1 1 4 0.01\n", HEAD.replace("0.03 1", "0.03 0")),
                           ("a1 1 4 0.01\n", HEAD.replace("0.03 1", "0.03 0.030")),
                           ("a1 1 4 0.01\n", HEAD.replace("3.0", "0"))):
            with self.subTest(line=line, head=head), self.assertRaises(sweep_case.ListError):
                parse(line, head)


class CommandTest(unittest.TestCase):
    def test_writes_the_case(self):
        with tempfile.TemporaryDirectory() as work:
            out = os.path.join(work, "sweep", "sweep.toml")
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                self.assertEqual(sweep_case.main([LIST, "--out", out]), 0)
            self.assertIn("36 nets, 288 stages, 1152 sinks", printed.getvalue())
            with open(out, encoding="utf-8") as handle:
                self.assertEqual(len(net_tables(handle.read())), 36)

    def test_missing_list_fails(self):
        with tempfile.TemporaryDirectory() as work, self.assertRaises(sweep_case.ListError):
            sweep_case.main([os.path.join(work, "none.list"), "--out", os.path.join(work, "out.toml")])

    def test_missing_argument_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            sweep_case.main([LIST])


if __name__ == "__main__":
    unittest.main()
