#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <sstream>

#include "case_fixtures.h"
#include "cases/case.h"
#include "reference/reference.h"
#include "spef/spef.h"
#include "util/error.h"

namespace {



const char* netlist = ".subckt sg13g2_inv_4 Y A VDD VSS\nXP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=130.00n\n.ends\n";

double spice_number(std::string text) {
  double scale = 1;
  if (!text.empty() && (text.back() == 'p' || text.back() == 'P')) {
    scale = 1e-12;
    text.pop_back();
  }
  return std::stod(text) * scale;
}

// measurements of a made-up session: inverter, 1 ns edges, every sink settled
std::map<std::string, double> session(double vdd) {
  std::map<std::string, double> values;
  for (int s = 1; s <= 2; ++s) {
    for (int e = 1; e <= 2; ++e) {
      std::string point = "_s" + std::to_string(s) + "_e" + std::to_string(e);
      values["pin" + point] = 400e-12;
      for (int k = 1; k <= 4; ++k) {
        std::string sink = point + "_k" + std::to_string(k);
        values["delay" + sink] = k * 1e-9;
        values["slew" + sink] = (e == 1 ? -1 : 1) * 4e-9;
        values["final" + sink] = e == 1 ? 1e-6 : vdd - 1e-6;
      }
    }
  }
  return values;
}

}  // namespace

TEST(Reference, DeckLineEqualsTheSpefLine) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  hop::SpiceJob job = hop::reference_job(design, design.drivers[0], ".param vdd=1.2\n", netlist, "cells", 1.2);

  // deck: r<k> line_a line_b ohms, c<k> line_n 0 farads
  std::map<std::pair<int, int>, double> deck_resistors;
  std::map<int, double> deck_capacitors;
  std::istringstream in(job.deck);
  std::string line;
  auto node = [](const std::string& name) { return std::stoi(name.substr(5)); };
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string name, a, b, value;
    if (!(words >> name >> a >> b >> value) || a.rfind("line_", 0) != 0) continue;
    if (name[0] == 'r') deck_resistors[{node(a), node(b)}] = spice_number(value);
    if (name[0] == 'c' && b == "0") deck_capacitors[node(a)] = spice_number(value);
  }

  // SPEF, with pins mapped back to their node numbers
  hop::Parasitics spef = hop::parse_spef(hop::case_spef(design), "line2k.spef");
  const hop::SpefNet* net = spef.net("w_inv4_0p1");
  ASSERT_NE(net, nullptr);
  std::map<std::string, int> pins = {{"d_inv4_0p1:Y", 0},     {"r_inv4_0p1_1:A", 5}, {"r_inv4_0p1_2:A", 10},
                                     {"r_inv4_0p1_3:A", 15}, {"r_inv4_0p1_4:A", 20}};
  auto spef_node = [&](const std::string& name) {
    if (pins.count(name)) return pins[name];
    return std::stoi(name.substr(name.find(':') + 1));
  };
  std::map<std::pair<int, int>, double> spef_resistors;
  std::map<int, double> spef_capacitors;
  for (const auto& r : net->resistors) spef_resistors[{spef_node(r.node_1), spef_node(r.node_2)}] = r.value;
  for (const auto& c : net->capacitors) spef_capacitors[spef_node(c.node_1)] = c.value;

  ASSERT_EQ(deck_resistors.size(), 20u);
  ASSERT_EQ(deck_capacitors.size(), 21u);
  ASSERT_EQ(spef_resistors.size(), deck_resistors.size());
  ASSERT_EQ(spef_capacitors.size(), deck_capacitors.size());
  for (const auto& [nodes, value] : deck_resistors) {
    ASSERT_TRUE(spef_resistors.count(nodes)) << nodes.first << "-" << nodes.second;
    EXPECT_NEAR(spef_resistors[nodes], value, 1e-12 * value);
  }
  for (const auto& [n, value] : deck_capacitors) {
    ASSERT_TRUE(spef_capacitors.count(n)) << n;
    EXPECT_NEAR(spef_capacitors[n], value, 1e-12 * value);
  }
}

TEST(Reference, DeckLoopsOverSlewsInOneSession) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  hop::SpiceJob job = hop::reference_job(design, design.drivers[0], ".param vdd=1.2\n", netlist, "cells", 1.2);
  EXPECT_NE(job.deck.find("set num_threads=1\n"), std::string::npos);
  EXPECT_NE(job.deck.find("alterparam slew=1e-10\nreset\n"), std::string::npos);
  EXPECT_NE(job.deck.find("alterparam slew=1e-09\nreset\n"), std::string::npos);
  EXPECT_NE(job.deck.find(".include header.spice\n.include cells.spice\n"), std::string::npos);
  EXPECT_NE(job.deck.find("xreceiver4 out_4 line_20 vdd 0 sg13g2_inv_4\ncload4 out_4 0 0.01p\n"), std::string::npos);
  EXPECT_EQ(job.inputs.at("cells.spice"), netlist);
  EXPECT_EQ(job.inputs.at("header.spice"), ".param vdd=1.2\n");
}

TEST(Reference, PortsOutsideTheArcFail) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  std::string extra = ".subckt sg13g2_inv_4 Y A\n+ B VDD VSS\n.ends\n";
  EXPECT_EQ(hop::subckt_ports(extra, "sg13g2_inv_4", "x"), (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
  EXPECT_THROW(hop::reference_job(design, design.drivers[0], "", extra, "x", 1.2), hop::Error);
  EXPECT_THROW(hop::subckt_ports(netlist, "sg13g2_buf_8", "x"), hop::Error);
}

TEST(Reference, HeaderSupply) {
  EXPECT_DOUBLE_EQ(hop::header_vdd("* h\n.temp 25\n.param vdd=1.2\n", "h"), 1.2);
  EXPECT_DOUBLE_EQ(hop::header_vdd(".param vdd=1.2\n.PARAM VDD = 1.08\n", "h"), 1.08);
  EXPECT_THROW(hop::header_vdd(".lib cornerMOSlv.lib mos_tt\n.temp 25\n", "h"), hop::Error);
  EXPECT_THROW(hop::header_vdd(".param vdd=0\n", "h"), hop::Error);
}

TEST(Reference, RowsFromMeasurements) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  auto rows = hop::reference_rows(design, design.drivers[0], session(1.2), 1.2, "job");
  ASSERT_EQ(rows.size(), 16u);
  EXPECT_EQ(rows[0].instance, "d_inv4_0p1");
  EXPECT_EQ(rows[0].output_edge, "fall");
  EXPECT_EQ(rows[4].output_edge, "rise");
  EXPECT_EQ(rows[3].sink, "r_inv4_0p1_4/A");
  EXPECT_DOUBLE_EQ(rows[3].sink_delay_ps, 4000);
  EXPECT_DOUBLE_EQ(rows[3].sink_slew_ps, 4000);
  EXPECT_DOUBLE_EQ(rows[3].driver_pin_ps, 400);
  EXPECT_DOUBLE_EQ(rows[8].input_slew_ps, 1000);
  EXPECT_EQ(hop::reference_csv(rows).rfind(
                "instance,cell,output_edge,input_slew_ps,sink,driver_pin_ps,sink_delay_ps,sink_slew_ps\n"
                "d_inv4_0p1,sg13g2_inv_4,fall,100,r_inv4_0p1_1/A,400.000,1000.000,4000.000\n",
                0),
            0u);
}

TEST(Reference, MissingOrUnsettledPointsFail) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");

  auto missing = session(1.2);
  missing.erase("delay_s2_e1_k3");
  try {
    hop::reference_rows(design, design.drivers[0], missing, 1.2, "job");
    FAIL() << "a missing measurement passed";
  } catch (const hop::Error& e) {
    EXPECT_NE(std::string(e.what()).find("delay_s2_e1_k3"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("r_inv4_1_3/A"), std::string::npos) << e.what();
  }

  // just outside and just inside 1% of the rail before the next edge
  auto unsettled = session(1.2);
  unsettled["final_s1_e1_k4"] = 0.0121;
  EXPECT_THROW(hop::reference_rows(design, design.drivers[0], unsettled, 1.2, "job"), hop::Error);
  unsettled["final_s1_e1_k4"] = 0.0119;
  EXPECT_NO_THROW(hop::reference_rows(design, design.drivers[0], unsettled, 1.2, "job"));

  // both input edges moving the output the same way
  auto same = session(1.2);
  for (int k = 1; k <= 4; ++k) {
    same["slew_s1_e2_k" + std::to_string(k)] = -4e-9;
    same["final_s1_e2_k" + std::to_string(k)] = 0;
  }
  EXPECT_THROW(hop::reference_rows(design, design.drivers[0], same, 1.2, "job"), hop::Error);

  auto not_finite = session(1.2);
  not_finite["slew_s1_e1_k1"] = std::nan("");
  EXPECT_THROW(hop::reference_rows(design, design.drivers[0], not_finite, 1.2, "job"), hop::Error);
}

TEST(Reference, SettleTimeOfTheCaseLengthensTheWindow) {
  hop::Case plain = hop::parse_case(one_driver_case, "line2k.toml");
  hop::Case slow = hop::parse_case(std::string("settle_ns = 60\n") + one_driver_case, "line2k.toml");
  EXPECT_DOUBLE_EQ(slow.settle_ns, 60);
  hop::DeckTiming before = hop::deck_timing(plain);
  hop::DeckTiming after = hop::deck_timing(slow);
  // the settling time stands after each of the two edges
  EXPECT_NEAR(after.settled - before.settled, 120e-9, 1e-15);
  EXPECT_THROW(hop::parse_case(std::string("settle_ns = -1\n") + one_driver_case, "line2k.toml"), hop::Error);
}
