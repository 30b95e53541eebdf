import importlib.util
import io
import math
import os
import tempfile
import unittest
from contextlib import redirect_stderr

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
*I *3:A I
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


class WorstTest(unittest.TestCase):
    def test_unequal_both_orders(self):
        self.assertEqual(check.worst([1.5, 7.25]), (7.25, 1))
        self.assertEqual(check.worst([7.25, 1.5]), (7.25, 0))

    def test_empty_fails(self):
        with self.assertRaises(check.CheckError):
            check.worst([])


class InputTest(unittest.TestCase):
    def write(self, folder, name, text):
        path = os.path.join(folder, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def test_spef_parses(self):
        with tempfile.TemporaryDirectory() as folder:
            spef = check.parse_spef(self.write(folder, "a.spef", SPEF))
        net = spef.nets["w"]
        self.assertEqual(net.driver, "d:Y")
        self.assertEqual(net.sinks, ["r:A"])
        self.assertAlmostEqual(sum(net.capacitance.values()), 0.3e-12, delta=1e-24)
        self.assertEqual(spef.cells["d"], "sg13g2_inv_4")

    def test_liberty_parses(self):
        with tempfile.TemporaryDirectory() as folder:
            library = check.Library(self.write(folder, "a.lib", LIBERTY))
        self.assertAlmostEqual(library.pin_capacitance("sg13g2_inv_4", "A", "rise") / 12.5e-15, 1.0, delta=1e-12)
        self.assertAlmostEqual(library.pin_capacitance("sg13g2_inv_4", "A", "fall") / 12.7e-15, 1.0, delta=1e-12)
        delay, transition = library.arc("sg13g2_inv_4", "A", "Y", "fall")
        self.assertAlmostEqual(delay.lookup(1e-9, 2e-12) / 0.8e-9, 1.0, delta=1e-12)
        self.assertAlmostEqual(transition.lookup(1e-9, 1e-12) / 1.3e-9, 1.0, delta=1e-12)
        self.assertEqual(library.levels["rise"], (0.5, 0.2, 0.8))

    def test_liberty_missing_header_attribute_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "a.lib", LIBERTY.replace("  nom_voltage : 1.2;\n", ""))
            with self.assertRaisesRegex(check.CheckError, "nom_voltage"):
                check.Library(path)

    def test_garbled_liberty_fails_with_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "a.lib", LIBERTY.replace('values ("0.02, 1", "0.3, 1.4");', 'values ("0.02, x", "0.3, 1.4");'))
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
            path = self.write(folder, "a.spef", garbled)
            with self.assertRaisesRegex(check.CheckError, r"a\.spef:26:"):
                check.parse_spef(path)

    def test_unknown_spef_line_fails(self):
        garbled = SPEF.replace("*CAP\n1 *2:Y", "*CAP\n1 *2:Y 0.1 extra\n1 *2:Y")
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "a.spef", garbled)
            with self.assertRaisesRegex(check.CheckError, r"a\.spef:21:"):
                check.parse_spef(path)

    def test_missing_input_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stderr(io.StringIO()) as errors:
                status = check.main(["--lib", os.path.join(folder, "none.lib"), "--spef", "x", "--delay-csv", "y",
                                     "--cells", "sg13g2_inv_4", "--work", folder])
        self.assertNotEqual(status, 0)
        self.assertIn("none.lib", errors.getvalue())

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "a.csv", "instance,cell,output_edge\nd,sg13g2_inv_4,rise\n")
            with self.assertRaisesRegex(check.CheckError, "columns missing"):
                check.read_groups(path, ["sg13g2_inv_4"])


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
        self.assertLess(abs(arc.ceff_check - expected) / expected, 0.005)
        self.assertTrue(math.isfinite(arc.ceff_check))


if __name__ == "__main__":
    unittest.main()
