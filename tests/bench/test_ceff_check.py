import importlib.util
import io
import math
import os
import tempfile
import types
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = importlib.util.spec_from_file_location("ceff_check", os.path.join(ROOT, "benches", "ceff_check.py"))
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


def uniform_line(segments, resistance, capacitance):
    nodes = [f"n{k}" for k in range(segments + 1)]
    caps = {node: 0.0 for node in nodes}
    resistors = []
    for k in range(1, segments + 1):
        resistors.append((nodes[k - 1], nodes[k], resistance / segments))
        caps[nodes[k - 1]] += capacitance / segments / 2
        caps[nodes[k]] += capacitance / segments / 2
    return nodes[0], caps, resistors


SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 w
*2 d
*3 r

*D_NET *1 0.3
*CONN
*I *2:Y O *D sg13g2_inv_4
*I *3:A I *D sg13g2_inv_4
*CAP
1 *2:Y 0.1
2 *1:1 0.1
3 *3:A 0.1
*RES
1 *2:Y *1:1 50
2 *1:1 *3:A 50
*END
"""

LIBERTY = """library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 1");
  }
  cell (sg13g2_inv_4) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0125;
      fall_capacitance : 0.0127;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t2x2) {
          values ("0.01, 0.5", \\
                  "0.2, 0.9");
        }
        rise_transition (t2x2) {
          values ("0.02, 1", "0.3, 1.4");
        }
        cell_fall (t2x2) {
          index_2 ("0.02, 2");
          values ("0.01, 0.4", "0.2, 0.8");
        }
        fall_transition (t2x2) {
          values ("0.02, 0.9", "0.3, 1.3");
        }
      }
    }
  }
}
"""


class MomentsTest(unittest.TestCase):
    def test_single_resistor_and_capacitor(self):
        y = check.tree_moments("a", {"a": 0.0, "b": 2e-12}, [("a", "b", 500.0)])
        self.assertAlmostEqual(y[0] / 2e-12, 1.0, delta=1e-12)
        self.assertAlmostEqual(y[1] / (-500.0 * 4e-24), 1.0, delta=1e-12)
        self.assertAlmostEqual(y[2] / (500.0 ** 2 * 8e-36), 1.0, delta=1e-12)
        c1, r, c2 = check.pi_model(*y)
        self.assertAlmostEqual(c1 / 2e-12, 0.0, delta=1e-12)
        self.assertAlmostEqual(c2 / 2e-12, 1.0, delta=1e-12)
        self.assertAlmostEqual(r / 500.0, 1.0, delta=1e-12)

    def test_uniform_line(self):
        driver, caps, resistors = uniform_line(200, 2000.0, 3e-12)
        c1, r, c2 = check.pi_model(*check.tree_moments(driver, caps, resistors))
        self.assertAlmostEqual(c1 / (3e-12 / 6), 1.0, delta=1e-3)
        self.assertAlmostEqual(c2 / (5 * 3e-12 / 6), 1.0, delta=1e-3)
        self.assertAlmostEqual(r / (12 * 2000.0 / 25), 1.0, delta=1e-3)

    def test_branches_regardless_of_resistor_order(self):
        caps = {"a": 1e-15, "b": 2e-15, "c": 3e-15, "d": 4e-15}
        resistors = [("c", "b", 30.0), ("a", "b", 10.0), ("b", "d", 20.0)]
        y = check.tree_moments("a", caps, resistors)
        # node voltages of the first moment: b sees all downstream charge through 10 ohm
        m1 = {"a": 0.0, "b": -10.0 * 9e-15}
        m1["c"] = m1["b"] - 30.0 * 3e-15
        m1["d"] = m1["b"] - 20.0 * 4e-15
        self.assertAlmostEqual(y[1] / sum(caps[n] * m1[n] for n in caps), 1.0, delta=1e-12)

    def test_loop_fails(self):
        caps = {"a": 1e-15, "b": 1e-15, "c": 1e-15}
        with self.assertRaises(check.CheckError):
            check.tree_moments("a", caps, [("a", "b", 1.0), ("b", "c", 1.0), ("c", "a", 1.0)])

    def test_net_without_resistors_is_one_node(self):
        y = check.tree_moments("a", {"a": 1e-15, "b": 2e-15, "c": 4e-15}, [])
        self.assertEqual(y, (7e-15, 0.0, 0.0))
        with self.assertRaises(check.CheckError):
            check.tree_moments("x", {"a": 1e-15}, [])

    def test_floating_node_fails(self):
        with self.assertRaises(check.CheckError):
            check.tree_moments("a", {"a": 1e-15, "b": 1e-15, "c": 1e-15}, [("a", "b", 1.0)])


class LookupTest(unittest.TestCase):
    def setUp(self):
        # corners all differ: 1, 2, 4, 7 in the first interval, the next row adds 10 and 30
        self.table = check.Table([1.0, 2.0, 4.0], [10.0, 20.0, 50.0],
                                 [[1.0, 2.0, 5.0], [4.0, 7.0, 9.0], [14.0, 37.0, 40.0]])

    def test_off_grid_both_axes(self):
        # x 1.5 between rows 0 and 1, y 15 between columns 0 and 1
        expected = 0.5 * (0.5 * (1.0 + 2.0)) + 0.5 * (0.5 * (4.0 + 7.0))
        self.assertAlmostEqual(self.table.lookup(1.5, 15.0), expected, places=12)

    def test_last_interval(self):
        u = (3.0 - 2.0) / 2.0
        v = (40.0 - 20.0) / 30.0
        low = 7.0 + v * (9.0 - 7.0)
        high = 37.0 + v * (40.0 - 37.0)
        self.assertAlmostEqual(self.table.lookup(3.0, 40.0), low + u * (high - low), places=12)

    def test_on_grid(self):
        self.assertAlmostEqual(self.table.lookup(2.0, 20.0), 7.0, places=12)
        self.assertAlmostEqual(self.table.lookup(4.0, 50.0), 40.0, places=12)

    def test_extrapolation_past_both_ends(self):
        u = (5.0 - 2.0) / 2.0
        v = (60.0 - 20.0) / 30.0
        low = 7.0 + v * (9.0 - 7.0)
        high = 37.0 + v * (40.0 - 37.0)
        self.assertAlmostEqual(self.table.lookup(5.0, 60.0), low + u * (high - low), places=12)
        u = (0.5 - 1.0) / 1.0
        v = (5.0 - 10.0) / 10.0
        low = 1.0 + v * (2.0 - 1.0)
        high = 4.0 + v * (7.0 - 4.0)
        self.assertAlmostEqual(self.table.lookup(0.5, 5.0), low + u * (high - low), places=12)


ARCS_LIBERTY = """library (arcs) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 1");
  }
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (t2x2) { values ("0.031, 0.53", "0.23, 0.93"); }
        rise_transition (t2x2) { values ("0.041, 1.03", "0.33, 1.43"); }
        cell_fall (t2x2) { values ("0.032, 0.43", "0.24, 0.83"); }
        fall_transition (t2x2) { values ("0.042, 0.93", "0.34, 1.33"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2x2) { values ("0.011, 0.51", "0.21, 0.91"); }
        rise_transition (t2x2) { values ("0.021, 1.01", "0.31, 1.41"); }
        cell_fall (t2x2) { values ("0.012, 0.41", "0.22, 0.81"); }
        fall_transition (t2x2) { values ("0.022, 0.91", "0.32, 1.31"); }
      }
    }
  }
}
"""

LEVELS = types.SimpleNamespace(levels={"rise": (0.5, 0.2, 0.8), "fall": (0.5, 0.2, 0.8)}, supply=1.2, derate=1.0)

SLEW_INDEX = [0.1e-9, 1e-9]
LOAD_INDEX = [0.1e-12, 2e-12]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def line_of(text, marker):
    return text[:text.index(marker)].count("\n") + 1


def table_arc(delay, transition, c1, r, c2, slew=0.4e-9, edge="fall", lumped=False):
    arc = check.Arc()
    arc.instance, arc.edge, arc.slew, arc.lumped = "d", edge, slew, lumped
    arc.delay = check.Table(SLEW_INDEX, LOAD_INDEX, delay)
    arc.transition = check.Table(SLEW_INDEX, LOAD_INDEX, transition)
    arc.c1, arc.r, arc.c2 = c1, r, c2
    return arc


def bilinear(rows, slew, load):
    u = (slew - SLEW_INDEX[0]) / (SLEW_INDEX[1] - SLEW_INDEX[0])
    v = (load - LOAD_INDEX[0]) / (LOAD_INDEX[1] - LOAD_INDEX[0])
    low = rows[0][0] + v * (rows[0][1] - rows[0][0])
    high = rows[1][0] + v * (rows[1][1] - rows[1][0])
    return low + u * (high - low)


def fixed_point(arc):
    """root of Ceff(window(C)) - C by bisection, falling edge at 50%, 20% to 80%, derate 1"""
    def excess(load):
        window = 0.5 * bilinear(arc.transition.values, arc.slew, load) / 0.6
        tau = arc.r * arc.c2
        return arc.c1 + arc.c2 * (1 - tau / window * (1 - math.exp(-window / tau))) - load

    low, high = arc.c1, arc.c1 + arc.c2
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


class RecordingTable(check.Table):
    def __init__(self, *args):
        super().__init__(*args)
        self.loads = []

    def lookup(self, x, y):
        self.loads.append(y)
        return super().lookup(x, y)


class EstimateTest(unittest.TestCase):
    # output threshold 30% so that the falling and rising windows differ
    levels = (0.3, 0.2, 0.8)

    def estimate(self, edge):
        return check.linear_estimate(5e-12, 50e-12, 100e-12, edge, self.levels, 1.2, 0.6)

    def test_falling_by_value(self):
        # slope 0.6 * 1.2 / (0.6 * 100 ps) = 12 V/ns, anchor 0.6 V before t50, ramp start 0.12 V before that
        estimate = self.estimate("fall")
        self.assertAlmostEqual(estimate.slope / 1.2e10, 1.0, delta=1e-12)
        self.assertAlmostEqual(estimate.t50 * 1e12, 55.0, delta=1e-9)
        self.assertAlmostEqual(estimate.anchor * 1e12, -5.0, delta=1e-9)
        self.assertAlmostEqual(estimate.ramp_start * 1e12, -15.0, delta=1e-9)
        self.assertAlmostEqual(estimate.window * 1e12, 70.0, delta=1e-9)

    def test_rising_by_value(self):
        estimate = self.estimate("rise")
        self.assertAlmostEqual(estimate.anchor * 1e12, 35.0, delta=1e-9)
        self.assertAlmostEqual(estimate.ramp_start * 1e12, 25.0, delta=1e-9)
        self.assertAlmostEqual(estimate.window * 1e12, 30.0, delta=1e-9)

    def test_falling_ceff_by_value(self):
        # 0.2 + 0.8 (1 - (1 - exp(-0.175)) / 0.175) pF for the 70 ps window and tau2 = 400 ps; the
        # rising window of 30 ps would give 0.22926 pF
        ceff = check.closed_form_ceff(0.2e-12, 500.0, 0.8e-12, self.estimate("fall").window)
        self.assertAlmostEqual(ceff / 0.2660892378e-12, 1.0, delta=1e-9)

    def test_short_window_keeps_precision(self):
        ceff = check.closed_form_ceff(0.2e-12, 500.0, 0.8e-12, 4e-18)
        self.assertAlmostEqual((ceff - 0.2e-12) / (0.8e-12 * 0.5e-8), 1.0, delta=1e-6)

    def test_unknown_edge_fails(self):
        with self.assertRaisesRegex(check.CheckError, "not rise or fall"):
            self.estimate("both")

    def test_transition_not_positive_fails(self):
        for transition in (0.0, -1e-12, math.nan):
            with self.assertRaisesRegex(check.CheckError, "not positive"):
                check.linear_estimate(0.0, 50e-12, transition, "fall", self.levels, 1.2, 0.6)


class LoopTest(unittest.TestCase):
    delay = [[20e-12, 300e-12], [60e-12, 400e-12]]
    transition = [[30e-12, 500e-12], [80e-12, 600e-12]]

    def test_converges_to_the_fixed_point(self):
        arc = table_arc(self.delay, self.transition, 0.3e-12, 800.0, 1.5e-12)
        ceff, passes = check.iterate_ceff(arc, LEVELS)
        self.assertGreater(passes, 2)
        self.assertAlmostEqual(ceff / fixed_point(arc), 1.0, delta=2e-5)

    def test_start_is_clamped_to_the_last_load(self):
        for c2, first in ((1.5e-12, 1.8e-12), (2.7e-12, 2e-12)):
            arc = table_arc(self.delay, self.transition, 0.3e-12, 800.0, c2)
            arc.delay = RecordingTable(SLEW_INDEX, LOAD_INDEX, self.delay)
            check.iterate_ceff(arc, LEVELS)
            self.assertAlmostEqual(arc.delay.loads[0] / first, 1.0, delta=1e-12)

    def test_start_load_takes_the_least(self):
        arc = table_arc(self.delay, self.transition, 0.0, 0.0, 0.0)
        self.assertEqual(check.start_load(1.8e-12, arc), 1.8e-12)
        self.assertEqual(check.start_load(2.5e-12, arc), 2e-12)
        arc.transition = check.Table(SLEW_INDEX, [0.1e-12, 1.5e-12], self.transition)
        self.assertEqual(check.start_load(1.8e-12, arc), 1.5e-12)
        arc.delay, arc.transition = arc.transition, arc.delay
        self.assertEqual(check.start_load(1.8e-12, arc), 1.5e-12)

    # transition rises about 1.6 ps/fF against R = 1 kOhm, so each pass shrinks the change only by about 0.8
    def slow_arc(self, last):
        transition = [[last / 20, last], [last / 20 + 22e-12, last + 40e-12]]
        return table_arc(self.delay, transition, 0.01e-12, 1000.0, 20e-12)

    def test_thirty_passes_converge(self):
        arc = self.slow_arc(3.16e-9)
        ceff, passes = check.iterate_ceff(arc, LEVELS)
        self.assertEqual(passes, 30)
        self.assertAlmostEqual(ceff / fixed_point(arc), 1.0, delta=5e-4)

    def test_thirty_one_passes_fail(self):
        arc = self.slow_arc(3.2e-9)
        with self.assertRaisesRegex(check.CheckError, "did not converge in 30 passes"):
            check.iterate_ceff(arc, LEVELS)
        self.assertEqual(check.iterate_ceff(arc, LEVELS, max_passes=31)[1], 31)

    def test_lumped_net_is_its_total(self):
        arc = table_arc(self.delay, self.transition, 0.7e-12, 0.0, 0.0, lumped=True)
        self.assertEqual(check.iterate_ceff(arc, LEVELS), (0.7e-12, 0))

    def test_ceff_just_past_twice_the_last_load_fails(self):
        arc = table_arc(self.delay, self.transition, 3.999e-12, 0.0, 0.0, lumped=True)
        self.assertEqual(check.iterate_ceff(arc, LEVELS)[0], 3.999e-12)
        arc.c1 = 4.001e-12
        with self.assertRaisesRegex(check.CheckError, "twice the table's last load"):
            check.iterate_ceff(arc, LEVELS)

    def test_slew_just_past_twice_the_last_slew_fails(self):
        arc = table_arc(self.delay, self.transition, 0.3e-12, 800.0, 1.5e-12, slew=1.999e-9)
        check.iterate_ceff(arc, LEVELS)
        arc.slew = 2.001e-9
        with self.assertRaisesRegex(check.CheckError, "twice the table's last slew"):
            check.iterate_ceff(arc, LEVELS)

    def test_lumped_ratio_limit(self):
        # |y2| against 1e-9 of y1 times the transition, 1e-12 * 100e-12 * 1e-9 = 1e-31
        self.assertTrue(check.is_lumped(1e-12, -0.999e-31, 1e-50, 100e-12))
        self.assertFalse(check.is_lumped(1e-12, -1.001e-31, 1e-50, 100e-12))
        self.assertTrue(check.is_lumped(1e-12, 0.0, 0.0, 100e-12))


class LibertyGroupTest(unittest.TestCase):
    def test_nested_groups(self):
        with tempfile.TemporaryDirectory() as folder:
            root = check.parse_liberty(write(folder, "a.lib", ARCS_LIBERTY))
        cell = root.children("cell")[0]
        self.assertEqual(cell.args, ["sg13g2_nand2_1"])
        timings = cell.children("pin")[0].children("timing")
        self.assertEqual([timing.simple["related_pin"] for timing in timings], ["B", "A"])
        table = timings[1].children("cell_fall")[0]
        self.assertEqual(table.args, ["t2x2"])
        self.assertEqual(table.complex["values"], ["0.012, 0.41", "0.22, 0.81"])
        self.assertEqual(root.children("lu_table_template")[0].complex["index_2"], ["0.01, 1"])

    def garbled(self, old, new, pattern):
        text = ARCS_LIBERTY.replace(old, new, 1)
        self.assertNotEqual(text, ARCS_LIBERTY)
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.lib", text)
            with self.assertRaisesRegex(check.CheckError, pattern):
                check.parse_liberty(path)

    def test_unclosed_group_fails(self):
        self.garbled("\n}\n", "\n", "has no closing brace")

    def test_brace_in_arguments_fails(self):
        line = line_of(ARCS_LIBERTY, "pin (Y)")
        self.garbled("pin (Y) {", "pin (Y {", rf"a\.lib:{line}: unexpected '{{'")

    def test_attribute_without_value_fails(self):
        line = line_of(ARCS_LIBERTY, "direction : output")
        self.garbled("direction : output;", "direction : ;", rf"a\.lib:{line}: attribute direction has no value")

    def test_text_after_library_fails(self):
        self.garbled("\n}\n", "\n}\ncell (x) { }\n", "text after the library group")


class ArcTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.library = check.Library(write(self.folder.name, "a.lib", ARCS_LIBERTY))

    def tearDown(self):
        self.folder.cleanup()

    def corner(self, related, edge):
        delay, transition = self.library.arc("sg13g2_nand2_1", related, "Y", edge)
        return round(delay.lookup(0.1e-9, 0.01e-12) * 1e12, 6), round(transition.lookup(0.1e-9, 0.01e-12) * 1e12, 6)

    def test_picks_pin_and_edge_by_value(self):
        self.assertEqual(self.corner("A", "fall"), (12.0, 22.0))
        self.assertEqual(self.corner("A", "rise"), (11.0, 21.0))
        self.assertEqual(self.corner("B", "fall"), (32.0, 42.0))
        self.assertEqual(self.corner("B", "rise"), (31.0, 41.0))

    def test_missing_arc_fails(self):
        with self.assertRaisesRegex(check.CheckError, "no timing arc from C"):
            self.library.arc("sg13g2_nand2_1", "C", "Y", "fall")

    def test_unknown_edge_fails(self):
        with self.assertRaisesRegex(check.CheckError, "not rise or fall"):
            self.library.arc("sg13g2_nand2_1", "A", "Y", "falling")

    def test_two_groups_from_one_pin_fail(self):
        text = ARCS_LIBERTY.replace('related_pin : "B";', 'related_pin : "A";\n        when : "B";')
        path = write(self.folder.name, "b.lib", text)
        with self.assertRaisesRegex(check.CheckError, "2 timing groups from A"):
            check.Library(path).arc("sg13g2_nand2_1", "A", "Y", "fall")

    def test_non_combinational_group_is_skipped(self):
        text = ARCS_LIBERTY.replace('related_pin : "B";', 'related_pin : "A";\n        timing_type : three_state_enable;')
        path = write(self.folder.name, "c.lib", text)
        delay, _ = check.Library(path).arc("sg13g2_nand2_1", "A", "Y", "fall")
        self.assertAlmostEqual(delay.lookup(0.1e-9, 0.01e-12) / 12e-12, 1.0, delta=1e-12)


def group(edge="fall", **changes):
    item = {"instance": "d", "cell": "sg13g2_inv_4", "related_pin": "A", "pin": "Y", "output_edge": edge,
            "input_slew_ps": 400.0, "net": "w", "sinks": ["r/A"], "ceff_ff": 100.0, "iopath_ps": 200.0}
    item.update(changes)
    return item


class BuildArcTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spef = check.parse_spef(write(self.folder.name, "a.spef", SPEF))
        self.library = check.Library(write(self.folder.name, "a.lib", LIBERTY))

    def tearDown(self):
        self.folder.cleanup()

    def test_falling_arc_by_value(self):
        arc = check.build_arc(group("fall"), self.spef, self.library)
        # the receiver's fall capacitance, 12.7 fF, joins the 0.3 pF of wire
        self.assertAlmostEqual(arc.moments[0] / 0.3127e-12, 1.0, delta=1e-12)
        self.assertAlmostEqual((arc.c1 + arc.c2) / 0.3127e-12, 1.0, delta=1e-12)
        self.assertFalse(arc.lumped)
        self.assertAlmostEqual(arc.delay.lookup(1e-9, 2e-12) / 0.8e-9, 1.0, delta=1e-12)
        self.assertAlmostEqual(arc.transition.lookup(1e-9, 1e-12) / 1.3e-9, 1.0, delta=1e-12)
        self.assertAlmostEqual(arc.delay_hop / 200e-12, 1.0, delta=1e-12)
        self.assertAlmostEqual(arc.ceff_hop / 100e-15, 1.0, delta=1e-12)

    def test_rising_arc_by_value(self):
        arc = check.build_arc(group("rise"), self.spef, self.library)
        self.assertAlmostEqual(arc.moments[0] / 0.3125e-12, 1.0, delta=1e-12)
        self.assertAlmostEqual(arc.delay.lookup(1e-9, 1e-12) / 0.9e-9, 1.0, delta=1e-12)
        self.assertAlmostEqual(arc.transition.lookup(1e-9, 1e-12) / 1.4e-9, 1.0, delta=1e-12)

    def test_other_driver_fails(self):
        with self.assertRaisesRegex(check.CheckError, "SPEF driver d:Y is not e:Y"):
            check.build_arc(group(instance="e"), self.spef, self.library)

    def test_other_sinks_fail(self):
        with self.assertRaisesRegex(check.CheckError, "differ from the CSV sinks"):
            check.build_arc(group(sinks=["r/A", "q/A"]), self.spef, self.library)

    def test_missing_net_fails(self):
        with self.assertRaisesRegex(check.CheckError, "net v is not in the SPEF"):
            check.build_arc(group(net="v"), self.spef, self.library)

    def test_each_arc_takes_its_own_net_of_a_case_with_several(self):
        spef = check.parse_spef(os.path.join(ROOT, "tests", "cases", "light", "design.spef"))
        w1 = group(instance="d_w1_inv4_0p01", net="w_w1_inv4_0p01",
                   sinks=["r_w1_inv4_0p01_1/A", "r_w1_inv4_0p01_2/A"])
        r1 = group(instance="d_r1_inv4_0p01", net="w_r1_inv4_0p01", sinks=["r_r1_inv4_0p01_1/A"])
        # 0.1 pF with two receivers of 12.7 fF, and 0.01 pF with one
        self.assertAlmostEqual(check.build_arc(w1, spef, self.library).moments[0] / 0.1254e-12, 1.0, delta=1e-12)
        self.assertAlmostEqual(check.build_arc(r1, spef, self.library).moments[0] / 0.0227e-12, 1.0, delta=1e-12)
        with self.assertRaisesRegex(check.CheckError, "SPEF driver d_r2k_inv4_0p01:Y is not d_r1_inv4_0p01:Y"):
            check.build_arc(dict(r1, net="w_r2k_inv4_0p01"), spef, self.library)


CSV_HEADER = ("instance,cell,related_pin,pin,output_edge,input_slew_ps,net,sink,ceff_ff,iopath_ps,t50_ps,"
              "driver_pin_ps,sink_delay_ps,sink_slew_ps,interconnect_ps\n")


def csv_row(sink="r/A", ceff="100.0000", iopath="200.000", edge="fall", cell="sg13g2_inv_4"):
    return f"d,{cell},A,Y,{edge},400.000,w,{sink},{ceff},{iopath},{iopath},1,2,3,4\n"


class DelayCsvTest(unittest.TestCase):
    def read(self, text, cells=("sg13g2_inv_4",)):
        with tempfile.TemporaryDirectory() as folder:
            return check.read_groups(write(folder, "a.csv", text), list(cells))

    def test_rows_group_by_arc(self):
        groups = self.read(CSV_HEADER + csv_row() + csv_row(sink="q/A") + csv_row(edge="rise", ceff="90.0000")
                           + csv_row(cell="sg13g2_buf_8"))
        self.assertEqual([(item["output_edge"], item["sinks"]) for item in groups],
                         [("fall", ["r/A", "q/A"]), ("rise", ["r/A"])])
        self.assertEqual(groups[0]["iopath_ps"], 200.0)
        self.assertEqual(groups[1]["ceff_ff"], 90.0)

    def test_missing_iopath_column_fails(self):
        with self.assertRaisesRegex(check.CheckError, "columns missing: iopath_ps"):
            self.read(CSV_HEADER.replace("iopath_ps,", "") + "d,sg13g2_inv_4,A,Y,fall,400,w,r/A,100,1,1,2,3,4\n")

    def test_garbled_number_fails_with_line(self):
        with self.assertRaisesRegex(check.CheckError, r"a\.csv:3: '2o0\.000' is not a number"):
            self.read(CSV_HEADER + csv_row() + csv_row(sink="q/A", iopath="2o0.000"))

    def test_short_row_fails(self):
        with self.assertRaisesRegex(check.CheckError, r"a\.csv:2: 14 fields"):
            self.read(CSV_HEADER + csv_row().replace(",4\n", "\n"))

    def test_differing_ceff_within_arc_fails(self):
        with self.assertRaisesRegex(check.CheckError, r"a\.csv:3: ceff_ff differs from line 2"):
            self.read(CSV_HEADER + csv_row() + csv_row(sink="q/A", ceff="100.0001"))

    def test_repeated_sink_fails(self):
        with self.assertRaisesRegex(check.CheckError, "sink r/A appears twice"):
            self.read(CSV_HEADER + csv_row() + csv_row())

    def test_cell_without_rows_fails(self):
        with self.assertRaisesRegex(check.CheckError, "no rows for cell sg13g2_buf_8"):
            self.read(CSV_HEADER + csv_row(), cells=("sg13g2_inv_4", "sg13g2_buf_8"))

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(check.CheckError, "file is empty"):
            self.read("")


def compared(ceff_hop, ceff_check, delay_hop, delay_check, ceff_spice=None):
    arc = check.Arc()
    arc.ceff_hop, arc.ceff_check, arc.delay_hop, arc.delay_check = ceff_hop, ceff_check, delay_hop, delay_check
    arc.ceff_spice = ceff_check if ceff_spice is None else ceff_spice
    return arc


class FigureTest(unittest.TestCase):
    def test_worst_unequal_both_orders(self):
        self.assertEqual(check.worst([1.5, 7.25]), (7.25, 1))
        self.assertEqual(check.worst([7.25, 1.5]), (7.25, 0))

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(check.CheckError):
            check.worst([])

    def test_delay_error_floor_both_sides(self):
        below = compared(1e-12, 1e-12, 32e-12, 30e-12)
        above = compared(1e-12, 1e-12, 86e-12, 80e-12)
        check.errors(below)
        check.errors(above)
        self.assertAlmostEqual(below.delay_error, 5.0, delta=1e-9)
        self.assertAlmostEqual(above.delay_error, 7.5, delta=1e-9)

    def test_each_figure_takes_its_own_worst(self):
        # the first arc is worse in Ceff and charge, the second in delay
        first = compared(1.1e-12, 1e-12, 101e-12, 100e-12, ceff_spice=0.98e-12)
        second = compared(1.02e-12, 1e-12, 103e-12, 100e-12, ceff_spice=0.99e-12)
        for arcs in ([first, second], [second, first]):
            figures = check.evaluate(arcs)
            self.assertAlmostEqual(figures["ceff_error_pct"], 10.0, delta=1e-9)
            self.assertAlmostEqual(figures["ceff_delay_error_pct"], 3.0, delta=1e-9)
            self.assertAlmostEqual(figures["ceff_charge_error_pct"], 100 * 0.02 / 0.98, delta=1e-9)

    def test_deck_covers_every_arc(self):
        def ramp(slope, window):
            arc = check.Arc()
            arc.edge, arc.supply, arc.c1, arc.r, arc.c2 = "fall", 1.2, 1e-13, 100.0, 2e-13
            arc.slope, arc.window = slope, window
            return arc

        slow, fast = ramp(1.2e9, 500e-12), ramp(1.2e10, 50e-12)
        for arcs in ([slow, fast], [fast, slow]):
            text = check.deck(arcs)
            self.assertIn(f".tran {50e-12 / 4000!r} {1e-9!r} ", text)


class MainTest(unittest.TestCase):
    def run_main(self, folder, ceff_ff, iopath_ps):
        paths = [write(folder, "a.lib", LIBERTY), write(folder, "a.spef", SPEF)]
        rows = "".join(csv_row(edge=edge, ceff=f"{ceff_ff[edge]:.4f}", iopath=f"{iopath_ps[edge]:.3f}")
                       for edge in ("fall", "rise"))
        paths.append(write(folder, "a.csv", CSV_HEADER + rows))
        with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()):
            status = check.main(["--lib", paths[0], "--spef", paths[1], "--delay-csv", paths[2],
                                 "--cells", "sg13g2_inv_4", "--work", os.path.join(folder, "work")])
        self.assertEqual(status, 0)
        figures = {}
        for line in out.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        self.assertEqual(sorted(figures), ["ceff_charge_error_pct", "ceff_delay_error_pct", "ceff_error_pct"])
        return figures

    def own_values(self, folder):
        spef = check.parse_spef(write(folder, "b.spef", SPEF))
        library = check.Library(write(folder, "b.lib", LIBERTY))
        ceff, iopath = {}, {}
        for edge in ("fall", "rise"):
            arc = check.build_arc(group(edge), spef, library)
            check.second_ceff(arc, library)
            ceff[edge], iopath[edge] = arc.ceff_check * 1e15, arc.delay_check * 1e12
        return ceff, iopath

    def test_agreeing_csv_gives_small_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            ceff, iopath = self.own_values(folder)
            figures = self.run_main(folder, ceff, iopath)
        self.assertLess(figures["ceff_error_pct"], 0.001)
        self.assertLess(figures["ceff_delay_error_pct"], 0.001)
        self.assertLess(figures["ceff_charge_error_pct"], 0.5)

    def test_total_capacitance_as_ceff_is_caught(self):
        total = {"fall": 312.7, "rise": 312.5}
        with tempfile.TemporaryDirectory() as folder:
            ceff, iopath = self.own_values(folder)
            figures = self.run_main(folder, total, iopath)
        expected = max(100 * (total[edge] - ceff[edge]) / ceff[edge] for edge in total)
        self.assertGreater(expected, 1)
        self.assertAlmostEqual(figures["ceff_error_pct"], expected, delta=1e-3)

    def test_worst_over_several_cases_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            ceff, iopath = self.own_values(folder)
            paths = [write(folder, "a.lib", LIBERTY), write(folder, "a.spef", SPEF)]
            cases = {}
            for name, scale in (("good", 1.0), ("bad", 1.08)):
                rows = "".join(csv_row(edge=edge, ceff=f"{ceff[edge] * scale:.4f}", iopath=f"{iopath[edge]:.3f}")
                               for edge in ("fall", "rise"))
                cases[name] = write(folder, f"{name}.csv", CSV_HEADER + rows)
            for order in (("good", "bad"), ("bad", "good")):
                arguments = ["--lib", paths[0], "--cells", "sg13g2_inv_4", "--work", os.path.join(folder, "work")]
                for name in order:
                    arguments += ["--spef", paths[1], "--delay-csv", cases[name]]
                with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()):
                    status = check.main(arguments)
                self.assertEqual(status, 0)
                figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
                self.assertAlmostEqual(float(figures["ceff_error_pct"]), 8.0, delta=0.01)

    def test_unpaired_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = [write(folder, "a.lib", LIBERTY), write(folder, "a.spef", SPEF)]
            with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()) as errors:
                status = check.main(["--lib", paths[0], "--spef", paths[1], "--spef", paths[1], "--delay-csv", "y",
                                     "--cells", "sg13g2_inv_4", "--work", folder])
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue(), "")
        self.assertIn("2 SPEF files for 1 delay CSV", errors.getvalue())

    def test_missing_input_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stderr(io.StringIO()) as errors:
                status = check.main(["--lib", os.path.join(folder, "none.lib"), "--spef", "x", "--delay-csv", "y",
                                     "--cells", "sg13g2_inv_4", "--work", folder])
        self.assertNotEqual(status, 0)
        self.assertIn("none.lib", errors.getvalue())


class InputTest(unittest.TestCase):
    def test_spef_parses(self):
        with tempfile.TemporaryDirectory() as folder:
            spef = check.parse_spef(write(folder, "a.spef", SPEF))
        net = spef.nets["w"]
        self.assertEqual(net.driver, "d:Y")
        self.assertEqual(net.sinks, ["r:A"])
        self.assertAlmostEqual(sum(net.capacitance.values()), 0.3e-12, delta=1e-24)
        self.assertEqual(spef.cells["d"], "sg13g2_inv_4")

    def test_liberty_parses(self):
        with tempfile.TemporaryDirectory() as folder:
            library = check.Library(write(folder, "a.lib", LIBERTY))
        self.assertAlmostEqual(library.pin_capacitance("sg13g2_inv_4", "A", "rise") / 12.5e-15, 1.0, delta=1e-12)
        self.assertAlmostEqual(library.pin_capacitance("sg13g2_inv_4", "A", "fall") / 12.7e-15, 1.0, delta=1e-12)
        self.assertEqual(library.levels["rise"], (0.5, 0.2, 0.8))

    def test_liberty_missing_header_attribute_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.lib", LIBERTY.replace("  nom_voltage : 1.2;\n", ""))
            with self.assertRaisesRegex(check.CheckError, "nom_voltage"):
                check.Library(path)

    def test_garbled_liberty_fails_with_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.lib", LIBERTY.replace('values ("0.02, 1", "0.3, 1.4");', 'values ("0.02, x", "0.3, 1.4");'))
            library = check.Library(path)
            with self.assertRaisesRegex(check.CheckError, r"a\.lib:33:"):
                library.arc("sg13g2_inv_4", "A", "Y", "rise")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(check.CheckError, "not found"):
                check.parse_spef(os.path.join(folder, "none.spef"))

    def test_garbled_spef_line_fails_with_line(self):
        garbled = SPEF.replace("2 *1:1 *3:A 50", "2 *1:1 *3:A fifty")
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.spef", garbled)
            with self.assertRaisesRegex(check.CheckError, r"a\.spef:26:"):
                check.parse_spef(path)

    def test_unknown_spef_line_fails(self):
        garbled = SPEF.replace("*CAP\n1 *2:Y", "*CAP\n1 *2:Y 0.1 extra\n1 *2:Y")
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.spef", garbled)
            with self.assertRaisesRegex(check.CheckError, r"a\.spef:21:"):
                check.parse_spef(path)


class SpiceTest(unittest.TestCase):
    def test_one_point_against_closed_form(self):
        arc = check.Arc()
        arc.instance, arc.edge, arc.supply = "d", "rise", 1.2
        arc.c1, arc.r, arc.c2 = 0.5e-12, 960.0, 2.5e-12
        arc.slope = 0.6 * 1.2 / 600e-12
        arc.window = 0.5 * 1.2 / arc.slope
        arc.swing = 0.6
        with tempfile.TemporaryDirectory() as folder:
            check.run_ngspice([arc], folder, "point")
        expected = check.closed_form_ceff(arc.c1, arc.r, arc.c2, arc.window)
        self.assertTrue(math.isfinite(arc.ceff_spice))
        self.assertLess(abs(arc.ceff_spice - expected) / expected, 0.005)


if __name__ == "__main__":
    unittest.main()
