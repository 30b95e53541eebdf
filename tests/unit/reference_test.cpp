#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include <CLI/CLI.hpp>
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

#include "case_fixtures.h"
#include "cases/case.h"
#include "commands.h"
#include "compare/compare.h"
#include "liberty/reader.h"
#include "reader_checks.h"
#include "reference/reference.h"
#include "spef/spef.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "util/error.h"
#include "verilog/verilog.h"
#include "source_root.h"

namespace {

namespace fs = std::filesystem;

// windows of line2k by hand, with a 1 ns fastest edge at each of the net's slews
hop::SettlingWindow line2k_window(const hop::CaseNet& net) {
  return {40e-9, 50e-9, std::vector<double>(net.input_slews_ns.size(), 1e-9)};
}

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
std::map<std::string, double> session(double vdd, int slews = 2, int sinks = 4) {
  std::map<std::string, double> values;
  for (int s = 1; s <= slews; ++s) {
    for (int e = 1; e <= 2; ++e) {
      std::string point = "_s" + std::to_string(s) + "_e" + std::to_string(e);
      values["pin" + point] = 400e-12;
      for (int k = 1; k <= sinks; ++k) {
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
  const hop::CaseNet& case_net = design.nets[0];
  hop::SpiceJob job = hop::reference_job(design, case_net, case_net.drivers[0], line2k_window(case_net), ".param vdd=1.2\n",
                                         netlist, "cells", 1.2);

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
  for (const auto& r : net->resistors) {
    spef_resistors[{spef_node(net->node(r.node_1)), spef_node(net->node(r.node_2))}] = r.value;
  }
  for (const auto& c : net->capacitors) spef_capacitors[spef_node(net->node(c.node_1))] = c.value;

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

// a line without resistance is one node in ngspice: its capacitance at the driver pin and every tap
// joined to it by a 0 V source
TEST(Reference, DeckJoinsTheTapsOfALineWithoutResistance) {
  std::string text = one_driver_case;
  text.replace(text.find("resistance_ohm = 2000"), 21, "resistance_ohm = 0");
  text.replace(text.find("segments = 20"), 13, "segments = 1");
  const std::string taps = "taps = [\"1/4\", \"1/2\", \"3/4\", \"1\"]";
  text.replace(text.find(taps), taps.size(), "taps = [\"1\"]");
  hop::Case design = hop::parse_case(text, "bare.toml");
  const hop::CaseNet& case_net = design.nets[0];
  hop::SpiceJob job = hop::reference_job(design, case_net, case_net.drivers[0], line2k_window(case_net), ".param vdd=1.2\n",
                                         netlist, "cells", 1.2);
  EXPECT_NE(job.deck.find("\nc0 line_0 0 3p\n"), std::string::npos) << job.deck;
  EXPECT_NE(job.deck.find("\nvshort1 line_0 line_1 0\n"), std::string::npos) << job.deck;
  EXPECT_NE(job.deck.find("xreceiver1 out_1 line_1 "), std::string::npos) << job.deck;
  EXPECT_EQ(job.deck.find("\nr1 "), std::string::npos) << job.deck;
}

TEST(Reference, DeckWireEqualsTheSpefWire) {
  hop::Case design = hop::parse_case(wired_case, "wired.toml");
  const hop::CaseNet& case_net = design.nets[0];
  hop::SpiceJob job = hop::reference_job(design, case_net, case_net.drivers[0], line2k_window(case_net), ".param vdd=1.2\n",
                                         netlist, "cells", 1.2);

  // each receiver's output pin out_k, the wire's inner nodes out_k_j and the load at its far end
  EXPECT_NE(job.deck.find("xreceiver1 out_1 line_1 vdd 0 sg13g2_inv_4\nrout1_1 out_1 out_1_1 100\n"),
            std::string::npos);
  EXPECT_NE(job.deck.find("rout2_3 out_2_2 out_2_3 100\ncout2_0 out_2 0 0.01p\n"), std::string::npos);
  EXPECT_NE(job.deck.find("cout2_3 out_2_3 0 0.01p\ncload2 out_2_3 0 0.01p\n"), std::string::npos);

  // deck elements by SPEF node name
  using Resistors = std::map<std::pair<std::string, std::string>, double>;
  using Capacitors = std::multimap<std::string, double>;
  std::map<int, Resistors> deck_resistors;
  std::map<int, Capacitors> deck_capacitors;
  auto spef_name = [](const std::string& node) {
    const int k = node[4] - '0';
    if (node.size() == 5) return "r_inv4_0p1_" + std::to_string(k) + ":Y";
    return "o_inv4_0p1_" + std::to_string(k) + ":" + node.substr(6);
  };
  std::istringstream in(job.deck);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string name, a, b, value;
    if (!(words >> name >> a >> b >> value) || a.rfind("out_", 0) != 0) continue;
    const int k = a[4] - '0';
    if (name.rfind("rout", 0) == 0) deck_resistors[k][{spef_name(a), spef_name(b)}] = spice_number(value);
    if (name.rfind("cout", 0) == 0 || name.rfind("cload", 0) == 0) {
      EXPECT_EQ(b, "0") << line;
      deck_capacitors[k].emplace(spef_name(a), spice_number(value));
    }
  }

  // three of 100 Ohm; 0.01, 0.02, 0.02 and 0.01 pF and the 10 fF load, 0.07 pF in all
  hop::Parasitics spef = hop::parse_spef(hop::case_spef(design), "wired.spef");
  ASSERT_EQ(deck_resistors.size(), 2u);
  for (int k = 1; k <= 2; ++k) {
    const hop::SpefNet* net = spef.net("o_inv4_0p1_" + std::to_string(k));
    ASSERT_NE(net, nullptr) << k;
    Resistors& resistors = deck_resistors[k];
    Capacitors& capacitors = deck_capacitors[k];
    ASSERT_EQ(resistors.size(), 3u);
    ASSERT_EQ(capacitors.size(), 5u);
    double resistance = 0, capacitance = 0;
    for (const auto& [nodes, value] : resistors) resistance += value;
    for (const auto& [node, value] : capacitors) capacitance += value;
    EXPECT_NEAR(resistance, 300.0, 1e-9);
    EXPECT_NEAR(capacitance, 0.07e-12, 1e-24);
    EXPECT_NEAR(net->total_cap, capacitance, 1e-24);
    EXPECT_EQ(capacitors.count("o_inv4_0p1_" + std::to_string(k) + ":3"), 2u);

    ASSERT_EQ(net->resistors.size(), resistors.size());
    for (const auto& r : net->resistors) {
      auto found = resistors.find({net->node(r.node_1), net->node(r.node_2)});
      ASSERT_NE(found, resistors.end()) << net->node(r.node_1) << "-" << net->node(r.node_2);
      EXPECT_NEAR(found->second, r.value, 1e-12 * r.value);
    }
    Capacitors spef_capacitors;
    for (const auto& c : net->capacitors) spef_capacitors.emplace(net->node(c.node_1), c.value);
    ASSERT_EQ(spef_capacitors.size(), capacitors.size());
    for (auto deck = capacitors.begin(), other = spef_capacitors.begin(); deck != capacitors.end(); ++deck, ++other) {
      EXPECT_EQ(deck->first, other->first);
      EXPECT_NEAR(deck->second, other->second, 1e-12 * other->second);
    }
  }

  // without the keys every receiver drives its capacitor alone
  hop::Case bare = hop::parse_case(one_driver_case, "line2k.toml");
  const std::string plain = hop::reference_job(bare, bare.nets[0], bare.nets[0].drivers[0], line2k_window(bare.nets[0]),
                                               ".param vdd=1.2\n", netlist, "cells", 1.2)
                                .deck;
  EXPECT_EQ(plain.find("rout"), std::string::npos);
  EXPECT_EQ(plain.find("cout"), std::string::npos);
  EXPECT_NE(plain.find("cload3 out_3 0 0.01p\nxreceiver4 out_4 line_20 vdd 0 sg13g2_inv_4\ncload4 out_4 0 0.01p\n\n"),
            std::string::npos);
}

TEST(Reference, DeckLoopsOverSlewsInOneSession) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  const hop::CaseNet& case_net = design.nets[0];
  hop::SpiceJob job = hop::reference_job(design, case_net, case_net.drivers[0], line2k_window(case_net), ".param vdd=1.2\n",
                                         netlist, "cells", 1.2);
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
  const hop::CaseNet& case_net = design.nets[0];
  std::string extra = ".subckt sg13g2_inv_4 Y A\n+ B VDD VSS\n.ends\n";
  EXPECT_EQ(hop::subckt_ports(extra, "sg13g2_inv_4", "x"), (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
  EXPECT_THROW(hop::reference_job(design, case_net, case_net.drivers[0], line2k_window(case_net), "", extra, "x", 1.2),
               hop::Error);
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
  const hop::CaseNet& case_net = design.nets[0];
  auto rows = hop::reference_rows(design, case_net, case_net.drivers[0], session(1.2), 1.2, "job");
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
  const hop::CaseNet& case_net = design.nets[0];

  auto missing = session(1.2);
  missing.erase("delay_s2_e1_k3");
  try {
    hop::reference_rows(design, case_net, case_net.drivers[0], missing, 1.2, "job");
    FAIL() << "a missing measurement passed";
  } catch (const hop::Error& e) {
    EXPECT_NE(std::string(e.what()).find("delay_s2_e1_k3"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("r_inv4_1_3/A"), std::string::npos) << e.what();
  }

  // just outside and just inside 1% of the rail before the next edge
  auto unsettled = session(1.2);
  unsettled["final_s1_e1_k4"] = 0.0121;
  EXPECT_THROW(hop::reference_rows(design, case_net, case_net.drivers[0], unsettled, 1.2, "job"), hop::Error);
  unsettled["final_s1_e1_k4"] = 0.0119;
  EXPECT_NO_THROW(hop::reference_rows(design, case_net, case_net.drivers[0], unsettled, 1.2, "job"));

  // both input edges moving the output the same way
  auto same = session(1.2);
  for (int k = 1; k <= 4; ++k) {
    same["slew_s1_e2_k" + std::to_string(k)] = -4e-9;
    same["final_s1_e2_k" + std::to_string(k)] = 0;
  }
  EXPECT_THROW(hop::reference_rows(design, case_net, case_net.drivers[0], same, 1.2, "job"), hop::Error);

  auto not_finite = session(1.2);
  not_finite["slew_s1_e1_k1"] = std::nan("");
  EXPECT_THROW(hop::reference_rows(design, case_net, case_net.drivers[0], not_finite, 1.2, "job"), hop::Error);
}

namespace {

// 1 kOhm and 1 pF in two segments, receivers at the middle and the far end
const char* small_case = R"(name = "small"
input_slews_ns = [0.1, 1.0]

[line]
resistance_ohm = 1000
capacitance_pf = 1.0
segments = 2
taps = ["1/2", "1"]

[receivers]
load_pf = 0.01

[[driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"
)";

// transitions in ns at input slews 0.1 and 1 ns (rows) and loads 0.5 and 1.5 pF (columns)
hop::Table2 transitions(const std::vector<double>& ns, double last_load = 1.5e-12) {
  hop::Table2 table;
  table.index_1 = {0.1e-9, 1e-9};
  table.index_2 = {0.5e-12, last_load};
  for (double value : ns) table.values.push_back(value * 1e-9);
  return table;
}

hop::Library timing_library(const std::string& sense, const hop::Table2& rise, const hop::Table2& fall) {
  hop::TimingArc arc;
  arc.related_pin = "A";
  arc.timing_sense = sense;
  arc.rise_transition = rise;
  arc.fall_transition = fall;
  return one_arc_library(arc);
}

// at the total 1.02 pF the rise table gives 2.52 ns at 0.1 ns and 4.52 ns at 1 ns, the fall table 1.52 ns
const hop::Table2 rise_table = transitions({2, 3, 4, 5});
const hop::Table2 fall_table = transitions({1, 2, 1, 2});

}  // namespace

TEST(Reference, WindowAndTimingByHand) {
  hop::Case design = hop::parse_case(small_case, "small.toml");
  const hop::CaseNet& case_net = design.nets[0];
  hop::Library library = timing_library("negative_unate", rise_table, fall_table);

  // node capacitances 0.25, 0.51 and 0.26 pF, so the far end's Elmore delay is
  // 500 (0.77 + 0.26) pF = 515 ps
  hop::SettlingWindow window = hop::settling_window(design, case_net, case_net.drivers[0], library);
  EXPECT_NEAR(window.after_rise, 8 * (1.52e-9 + 515e-12), 1e-15);
  EXPECT_NEAR(window.after_fall, 8 * (4.52e-9 + 515e-12), 1e-15);

  // 1 ns slew, so each ramp lasts 1/0.6 ns
  hop::DeckTiming timing = hop::deck_timing(design, case_net, window);
  EXPECT_NEAR(timing.first_edge, 0.2e-9, 1e-18);
  EXPECT_NEAR(timing.second_edge, 18.146667e-9, 1e-15);
  EXPECT_NEAR(timing.settled, 60.093333e-9, 1e-15);
  EXPECT_NEAR(timing.stop, 60.193333e-9, 1e-15);

  EXPECT_THROW(hop::deck_timing(design, case_net, {0, window.after_fall}), hop::Error);
  EXPECT_THROW(hop::deck_timing(design, case_net, {window.after_rise, std::nan("")}), hop::Error);
}

TEST(Reference, WindowTakesTheWorstEdgeAndSlew) {
  hop::Case design = hop::parse_case(small_case, "small.toml");
  const hop::CaseNet& case_net = design.nets[0];
  const double short_window = 8 * (1.52e-9 + 515e-12);
  const double long_window = 8 * (4.52e-9 + 515e-12);
  auto window = [&](const std::string& sense, const hop::Table2& rise, const hop::Table2& fall) {
    return hop::settling_window(design, case_net, case_net.drivers[0], timing_library(sense, rise, fall));
  };

  // the slower edge at the first slew or at the second
  hop::SettlingWindow slow_first = window("negative_unate", transitions({4, 5, 2, 3}), fall_table);
  EXPECT_NEAR(slow_first.after_fall, long_window, 1e-15);
  hop::SettlingWindow slow_second = window("negative_unate", rise_table, fall_table);
  EXPECT_NEAR(slow_second.after_fall, long_window, 1e-15);

  // a buffer's rising output follows its rising input
  hop::SettlingWindow buffer = window("positive_unate", rise_table, fall_table);
  EXPECT_NEAR(buffer.after_rise, long_window, 1e-15);
  EXPECT_NEAR(buffer.after_fall, short_window, 1e-15);

  // a non-unate arc takes its slower output edge after both input edges, whichever edge that is
  for (bool swapped : {false, true}) {
    hop::SettlingWindow either = swapped ? window("non_unate", fall_table, rise_table)
                                         : window("non_unate", rise_table, fall_table);
    EXPECT_NEAR(either.after_rise, long_window, 1e-15) << swapped;
    EXPECT_NEAR(either.after_fall, long_window, 1e-15) << swapped;
  }
}

TEST(Reference, FastestEdgeAtEachSlew) {
  hop::Case design = hop::parse_case(small_case, "small.toml");
  const hop::CaseNet& case_net = design.nets[0];
  auto window = [&](const hop::Table2& rise, const hop::Table2& fall) {
    return hop::settling_window(design, case_net, case_net.drivers[0], timing_library("negative_unate", rise, fall));
  };

  // at 1.02 pF: rise 4.52 and 2.52 ns, fall 5.52 and 1.02 ns, so rise at the first slew and fall at
  // the second, whichever table comes first
  const hop::Table2 rise = transitions({4, 5, 2, 3});
  const hop::Table2 fall = transitions({5, 6, 0.5, 1.5});
  for (bool swapped : {false, true}) {
    hop::SettlingWindow both = swapped ? window(fall, rise) : window(rise, fall);
    ASSERT_EQ(both.fastest_edge.size(), 2u) << swapped;
    EXPECT_NEAR(both.fastest_edge[0], 4.52e-9, 1e-15) << swapped;
    EXPECT_NEAR(both.fastest_edge[1], 1.02e-9, 1e-15) << swapped;
  }
  hop::SettlingWindow plain = window(rise_table, fall_table);
  EXPECT_NEAR(plain.fastest_edge[0], 1.52e-9, 1e-15);
  EXPECT_NEAR(plain.fastest_edge[1], 1.52e-9, 1e-15);
}

TEST(Reference, MaxStepByHand) {
  // 20 ps, the input ramp over 33 or the fastest edge over 25, whichever is least
  EXPECT_NEAR(hop::deck_max_step(1e-9, 55e-12), 2.2e-12, 1e-20);
  EXPECT_NEAR(hop::deck_max_step(1e-9, 1e-9), 20e-12, 1e-20);
  EXPECT_NEAR(hop::deck_max_step(0.01e-9, 55e-12), 0.01e-9 / 0.6 / 33, 1e-20);

  // just past each limit
  EXPECT_NEAR(hop::deck_max_step(1e-9, 500.001e-12), 20e-12, 1e-20);
  EXPECT_NEAR(hop::deck_max_step(1e-9, 499.999e-12), 499.999e-12 / 25, 1e-20);
  EXPECT_NEAR(hop::deck_max_step(0.396001e-9, 1e-9), 20e-12, 1e-20);
  EXPECT_NEAR(hop::deck_max_step(0.395999e-9, 1e-9), 0.395999e-9 / 0.6 / 33, 1e-20);
}

TEST(Reference, DeckStepFollowsTheFastestEdge) {
  hop::Case design = hop::parse_case(two_net_case, "pair.toml");
  const hop::CaseNet& near = design.nets[0];
  hop::SettlingWindow window = hop::settling_window(design, near, near.drivers[0],
                                                    timing_library("negative_unate", rise_table, fall_table));

  // 0.1 ns input: the ramp's 5.05 ps against 1.01 ns / 25, then a 55 ps edge's 2.2 ps
  auto tran = [&](const hop::SettlingWindow& w) {
    const std::string deck =
        hop::reference_job(design, near, near.drivers[0], w, ".param vdd=1.2\n", netlist, "cells", 1.2).deck;
    const size_t at = deck.find("tran 1p ");
    return at == std::string::npos ? std::string() : deck.substr(at, deck.find('\n', at) - at);
  };
  EXPECT_EQ(tran(window), "tran 1p 2.68733e-08 0 5.05051e-12");
  window.fastest_edge = {55e-12};
  EXPECT_EQ(tran(window), "tran 1p 2.68733e-08 0 2.2e-12");

  // one edge for each slew, each positive and finite
  for (const std::vector<double>& edges : std::vector<std::vector<double>>{
           {}, {55e-12, 55e-12}, {0}, {-55e-12}, {std::nan("")}, {std::numeric_limits<double>::infinity()}}) {
    window.fastest_edge = edges;
    EXPECT_THROW(hop::reference_job(design, near, near.drivers[0], window, ".param vdd=1.2\n", netlist, "cells", 1.2),
                 hop::Error)
        << edges.size();
  }
}

TEST(Reference, EachNetHasItsOwnWindowAndDeck) {
  hop::Case design = hop::parse_case(two_net_case, "pair.toml");
  const hop::CaseNet& near = design.nets[0];
  const hop::CaseNet& far = design.nets[1];
  hop::Library library = timing_library("negative_unate", rise_table, fall_table);

  // near: 0.51 pF in all, so 1.01 ns falling and 2.01 ns rising at 0.1 ns, and the far end's Elmore
  // delay is 500 (0.25 + 0.01) pF = 130 ps; far is small_case with 20 fF loads, which the window ignores
  hop::SettlingWindow near_window = hop::settling_window(design, near, near.drivers[0], library);
  EXPECT_NEAR(near_window.after_rise, 8 * (1.01e-9 + 130e-12), 1e-15);
  EXPECT_NEAR(near_window.after_fall, 8 * (2.01e-9 + 130e-12), 1e-15);
  hop::SettlingWindow far_window = hop::settling_window(design, far, far.drivers[0], library);
  EXPECT_NEAR(far_window.after_rise, 8 * (1.52e-9 + 515e-12), 1e-15);
  EXPECT_NEAR(far_window.after_fall, 8 * (4.52e-9 + 515e-12), 1e-15);

  // near's ramp is its own 0.1 ns slew over 0.6
  hop::DeckTiming timing = hop::deck_timing(design, near, near_window);
  EXPECT_NEAR(timing.second_edge, 9.486667e-9, 1e-15);
  EXPECT_NEAR(timing.stop, 26.873333e-9, 1e-15);

  hop::SpiceJob near_job =
      hop::reference_job(design, near, near.drivers[0], near_window, ".param vdd=1.2\n", netlist, "cells", 1.2);
  hop::SpiceJob far_job =
      hop::reference_job(design, far, far.drivers[0], far_window, ".param vdd=1.2\n", netlist, "cells", 1.2);
  EXPECT_EQ(near_job.name, "pair_near_sg13g2_inv_4");
  EXPECT_EQ(far_job.name, "pair_far_sg13g2_inv_4");
  EXPECT_EQ(near_job.deck.rfind("* pair net near reference, sg13g2_inv_4\n", 0), 0u);
  EXPECT_EQ(far_job.deck.rfind("* pair net far reference, sg13g2_inv_4\n", 0), 0u);

  // one segment of 500 Ohm and one receiver on near, two of each on far, each with its own load
  EXPECT_NE(near_job.deck.find("r1 line_0 line_1 500\n"), std::string::npos);
  EXPECT_EQ(near_job.deck.find("line_2"), std::string::npos);
  EXPECT_NE(near_job.deck.find("xreceiver1 out_1 line_1 vdd 0 sg13g2_inv_4\ncload1 out_1 0 0.01p\n"),
            std::string::npos);
  EXPECT_EQ(near_job.deck.find("xreceiver2"), std::string::npos);
  EXPECT_NE(far_job.deck.find("r2 line_1 line_2 500\n"), std::string::npos);
  EXPECT_NE(far_job.deck.find("xreceiver2 out_2 line_2 vdd 0 sg13g2_inv_4\ncload2 out_2 0 0.02p\n"),
            std::string::npos);

  // near's one slew and its own stop time; far loops over both of its slews
  EXPECT_NE(near_job.deck.find("tran 1p 2.68733e-08 "), std::string::npos);
  EXPECT_NE(near_job.deck.find("alterparam slew=1e-10\n"), std::string::npos);
  EXPECT_EQ(near_job.deck.find("alterparam slew=1e-09\n"), std::string::npos);
  EXPECT_NE(far_job.deck.find("alterparam slew=1e-09\n"), std::string::npos);
}

TEST(Reference, RowsOfTwoNetsJoinTheNetlist) {
  hop::Case design = hop::parse_case(two_net_case, "pair.toml");
  const hop::CaseNet& near = design.nets[0];
  const hop::CaseNet& far = design.nets[1];

  auto near_rows = hop::reference_rows(design, near, near.drivers[0], session(1.2, 1, 1), 1.2, "near");
  auto far_rows = hop::reference_rows(design, far, far.drivers[0], session(1.2, 2, 2), 1.2, "far");
  ASSERT_EQ(near_rows.size(), 2u);
  ASSERT_EQ(far_rows.size(), 8u);
  EXPECT_EQ(near_rows[0].instance, "d_near_inv4_0p1");
  EXPECT_EQ(near_rows[1].sink, "r_near_inv4_0p1_1/A");
  EXPECT_EQ(far_rows[0].instance, "d_far_inv4_0p1");
  EXPECT_EQ(far_rows[7].instance, "d_far_inv4_1");
  EXPECT_EQ(far_rows[7].sink, "r_far_inv4_1_2/A");
  EXPECT_DOUBLE_EQ(far_rows[7].input_slew_ps, 1000);

  // the compare joins on instance, edge and sink, all of which must be the netlist's own names
  hop::Netlist netlist = hop::parse_verilog(hop::case_verilog(design), "pair.v");
  std::set<std::tuple<std::string, std::string, std::string>> keys;
  auto rows = near_rows;
  rows.insert(rows.end(), far_rows.begin(), far_rows.end());
  for (const auto& row : rows) {
    EXPECT_NE(netlist.top().instance(row.instance), nullptr) << row.instance;
    const std::string receiver = row.sink.substr(0, row.sink.find('/'));
    EXPECT_NE(netlist.top().instance(receiver), nullptr) << row.sink;
    EXPECT_TRUE(keys.insert({row.instance, row.output_edge, row.sink}).second) << row.instance << " " << row.sink;
  }

  // near's session holds one slew and one sink, too few for far
  std::string message =
      hop::error_message([&] { hop::reference_rows(design, far, far.drivers[0], session(1.2, 1, 1), 1.2, "far"); });
  EXPECT_NE(message.find("r_far_inv4_0p1_2/A"), std::string::npos) << message;
}

TEST(Reference, WindowNeedsTheDriversTables) {
  hop::Case design = hop::parse_case(small_case, "small.toml");
  const hop::CaseNet& case_net = design.nets[0];
  auto message = [&](const hop::Library& library) {
    return hop::error_message([&] { hop::settling_window(design, case_net, case_net.drivers[0], library); });
  };

  hop::Library other = timing_library("negative_unate", rise_table, fall_table);
  other.cells[0].name = "sg13g2_buf_8";
  EXPECT_NE(message(other).find("nokit.lib has no cell sg13g2_inv_4"), std::string::npos) << message(other);

  hop::Library no_fall = timing_library("negative_unate", rise_table, hop::Table2());
  EXPECT_NE(message(no_fall).find("nokit.lib: arc A -> Y of sg13g2_inv_4 has no fall_transition table"),
            std::string::npos)
      << message(no_fall);

  hop::Library no_arc = timing_library("negative_unate", rise_table, fall_table);
  no_arc.cells[0].pins[1].timing[0].related_pin = "B";
  EXPECT_NE(message(no_arc).find("no arc from A to Y"), std::string::npos) << message(no_arc);

  hop::Library no_pin = timing_library("negative_unate", rise_table, fall_table);
  no_pin.cells[0].pins[1].name = "Z";
  EXPECT_NE(message(no_pin).find("nokit.lib has no pins A and Y"), std::string::npos) << message(no_pin);

  // the total 1.02 pF just inside and just past twice the last load index
  hop::Table2 inside = transitions({2, 3, 4, 5}, 0.51e-12 * (1 + 1e-6));
  EXPECT_NO_THROW(
      hop::settling_window(design, case_net, case_net.drivers[0], timing_library("negative_unate", inside, inside)));
  hop::Table2 past = transitions({2, 3, 4, 5}, 0.51e-12 * (1 - 1e-6));
  EXPECT_NE(message(timing_library("negative_unate", past, past)).find("rise_transition of sg13g2_inv_4"),
            std::string::npos);
}

TEST(Reference, CommandNeedsItsLibrary) {
  const std::string case_file = kSourceRoot + "/tests/cases/line2k.toml";
  auto run = [&](const std::vector<std::string>& options) {
    CLI::App app;
    hop::add_reference_command(app);
    std::vector<std::string> args = {"hopdelay", "reference", "--case", case_file, "--out", "unused.csv"};
    args.insert(args.end(), options.begin(), options.end());
    std::vector<const char*> argv;
    for (const auto& arg : args) argv.push_back(arg.c_str());
    app.parse(static_cast<int>(argv.size()), argv.data());
  };
  EXPECT_THROW(run({}), CLI::RequiredError);
  std::string message = hop::error_message([&] { run({"--lib", "nokit_absent.lib"}); });
  EXPECT_NE(message.find("nokit_absent.lib"), std::string::npos) << message;
}

namespace {

// line100 with sg13g2_inv_4 alone at a 1 ns input slew; the driver's edges (7.5 ns falling and 10 ns
// rising in the typical library) are far slower than the line's 0.5 ns Elmore delay
const char* slow_driver_case = R"(name = "line100"
input_slews_ns = [1.0]

[line]
resistance_ohm = 100
capacitance_pf = 10.0
segments = 20
taps = ["1/4", "1/2", "3/4", "1"]

[receivers]
load_pf = 0.01

[[driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"
)";

class SlowDriver : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_reference_" + std::to_string(::getpid()));
    fs::remove_all(folder_);
    options_.work_dir = folder_ / "run";
    options_.cache_dir = folder_ / "cache";
    options_.workers = 1;
    options_.timeout_s = 120;
  }
  void TearDown() override { fs::remove_all(folder_); }

  std::vector<hop::ReferenceRow> rows(const hop::SettlingWindow& window) {
    const hop::CaseNet& net = design_.nets[0];
    const hop::CaseDriver& driver = net.drivers[0];
    const double vdd = hop::corner_vdd("typ");
    const std::string header = hop::kit_model_header("typ") + ".param vdd=1.2\n";
    hop::SpiceJob job =
        hop::reference_job(design_, net, driver, window, header, hop::kit_cell_netlist(driver.cell), "the kit", vdd);
    auto results = hop::run_spice({job}, options_);
    return hop::reference_rows(design_, net, driver, hop::parse_measurements(results.at(0).output, job.name), vdd,
                               job.name);
  }

  fs::path folder_;
  hop::SpiceOptions options_;
  hop::Case design_ = hop::parse_case(slow_driver_case, "line100.toml");
};

}  // namespace

TEST_F(SlowDriver, SettlesInTheComputedWindowOnly) {
  hop::Library library = hop::read_liberty(kSourceRoot + "/liberty/hopdelay_typ.lib");
  hop::SettlingWindow window = hop::settling_window(design_, design_.nets[0], design_.nets[0].drivers[0], library);
  EXPECT_EQ(rows(window).size(), 8u);

  // every sink came within 1% of its rail 18.46 ns after the rising input ramp and 27.30 ns after the
  // falling one, from a bisection of these windows on this deck; each shorter window below must fail
  std::string rising = hop::error_message([&] { rows({18e-9, window.after_fall, window.fastest_edge}); });
  EXPECT_NE(rising.find("not within 1% of the rail"), std::string::npos) << rising;
  EXPECT_NE(rising.find("rising input"), std::string::npos) << rising;
  std::string falling = hop::error_message([&] { rows({window.after_rise, 27e-9, window.fastest_edge}); });
  EXPECT_NE(falling.find("not within 1% of the rail"), std::string::npos) << falling;
  EXPECT_NE(falling.find("falling input"), std::string::npos) << falling;
}

namespace {

// light's r1 net driven by sg13g2_buf_8 at a 1 ns input, whose sink edges of about 55 ps set the step
const char* r1_case = R"(name = "light"

[[net]]
name = "r1"
input_slews_ns = [1.0]

[net.line]
resistance_ohm = 1
capacitance_pf = 0.01
segments = 4
taps = ["1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"
)";

class ReferenceStep : public SlowDriver {
 protected:
  void SetUp() override {
    SlowDriver::SetUp();
    design_ = hop::parse_case(r1_case, "light.toml");
  }
};

}  // namespace

// a second simulation at a quarter of the step moves no figure by more than 0.5%, while the input ramp's
// 20 ps step alone moves the sink slews by more than 5%
TEST_F(ReferenceStep, QuarterStepMovesNoFigure) {
  hop::Library library = hop::read_liberty(kSourceRoot + "/liberty/hopdelay_typ.lib");
  hop::SettlingWindow window = hop::settling_window(design_, design_.nets[0], design_.nets[0].drivers[0], library);
  ASSERT_EQ(window.fastest_edge.size(), 1u);
  EXPECT_LT(hop::deck_max_step(1e-9, window.fastest_edge[0]), 3e-12);
  hop::SettlingWindow fine = window;
  fine.fastest_edge[0] /= 4;
  hop::SettlingWindow ramp_only = window;
  ramp_only.fastest_edge[0] = 1e-6;
  EXPECT_DOUBLE_EQ(hop::deck_max_step(1e-9, ramp_only.fastest_edge[0]), 20e-12);

  const auto step = rows(window), quarter = rows(fine), rough = rows(ramp_only);
  ASSERT_EQ(step.size(), 2u);
  ASSERT_EQ(quarter.size(), 2u);
  ASSERT_EQ(rough.size(), 2u);
  double worst_rough = 0;
  for (size_t k = 0; k < step.size(); ++k) {
    EXPECT_NEAR(step[k].sink_delay_ps / quarter[k].sink_delay_ps, 1, 0.005) << k;
    EXPECT_NEAR(step[k].sink_slew_ps / quarter[k].sink_slew_ps, 1, 0.005) << k;
    worst_rough = std::max(worst_rough, std::abs(rough[k].sink_slew_ps / quarter[k].sink_slew_ps - 1));
  }
  EXPECT_GT(worst_rough, 0.05);
}

TEST(Reference, WaveformPointOption) {
  hop::WaveformPoint point = hop::parse_waveform_point("d_inv4_0p1:fall:r_inv4_0p1_4/A");
  EXPECT_EQ(point.instance, "d_inv4_0p1");
  EXPECT_EQ(point.output_edge, "fall");
  EXPECT_EQ(point.sink, "r_inv4_0p1_4/A");
  for (const char* bad : {"d_inv4_0p1:down:r_inv4_0p1_4/A", "d_inv4_0p1:fall", ":fall:r_inv4_0p1_4/A",
                          "d_inv4_0p1:fall:", "d_inv4_0p1::r_inv4_0p1_4/A", ""}) {
    EXPECT_THROW(hop::parse_waveform_point(bad), hop::Error) << bad;
  }

  hop::Case design = hop::read_case(kSourceRoot + "/tests/cases/line2k.toml");
  hop::WaveformTarget target = hop::find_waveform_point(design, point);
  EXPECT_EQ(target.driver->cell, "sg13g2_inv_4");
  EXPECT_EQ(target.slew, 0u);
  EXPECT_EQ(target.receiver, 3u);
  EXPECT_EQ(target.node, 20);
  target = hop::find_waveform_point(design, hop::parse_waveform_point("d_buf8_1:rise:r_buf8_1_2/A"));
  EXPECT_EQ(target.driver->cell, "sg13g2_buf_8");
  EXPECT_EQ(target.slew, 1u);
  EXPECT_EQ(target.node, 10);
  std::string message =
      hop::error_message([&] { hop::find_waveform_point(design, hop::parse_waveform_point("d_inv4_0p1:fall:r_inv4_0p1_5/A")); });
  EXPECT_NE(message.find("has no sink r_inv4_0p1_5/A"), std::string::npos) << message;
  message = hop::error_message([&] { hop::find_waveform_point(design, hop::parse_waveform_point("d_nand3_0p1:fall:r/A")); });
  EXPECT_NE(message.find("has no driver instance d_nand3_0p1"), std::string::npos) << message;
}

// a point that the case lacks stops the command before any run folder is made
TEST(Reference, CommandFindsTheWaveformPointFirst) {
  const fs::path folder = fs::temp_directory_path() / ("hop_waveform_option_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  auto run = [&](const std::vector<std::string>& options) {
    CLI::App app;
    hop::add_reference_command(app);
    std::vector<std::string> args = {"hopdelay", "reference", "--case", kSourceRoot + "/tests/cases/line2k.toml",
                                     "--lib", kSourceRoot + "/liberty/hopdelay_typ.lib", "--out",
                                     (folder / "line2k.csv").string(), "--work", (folder / "run").string(),
                                     "--cache", (folder / "cache").string()};
    args.insert(args.end(), options.begin(), options.end());
    std::vector<const char*> argv;
    for (const auto& arg : args) argv.push_back(arg.c_str());
    app.parse(static_cast<int>(argv.size()), argv.data());
  };
  EXPECT_THROW(run({"--waveform", "d_inv4_0p1:fall:r_inv4_0p1_4/A"}), CLI::RequiresError);
  EXPECT_THROW(run({"--waveform-out", (folder / "wave.csv").string()}), CLI::RequiresError);
  std::string message = hop::error_message(
      [&] { run({"--waveform", "d_inv4_0p1:fall:r_inv4_0p1_9/A", "--waveform-out", (folder / "wave.csv").string()}); });
  EXPECT_NE(message.find("has no sink r_inv4_0p1_9/A"), std::string::npos) << message;
  message = hop::error_message([&] {
    run({"--cells", "sg13g2_buf_8", "--waveform", "d_inv4_0p1:fall:r_inv4_0p1_4/A", "--waveform-out",
         (folder / "wave.csv").string()});
  });
  EXPECT_NE(message.find("--cells leaves out"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder / "run"));
  EXPECT_FALSE(fs::exists(folder / "cache"));
  fs::remove_all(folder);
}

TEST(Reference, DeckWritesTheProbedWaveform) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  const hop::CaseNet& case_net = design.nets[0];
  auto deck = [&](std::optional<hop::WaveformProbe> probe) {
    return hop::reference_job(design, case_net, case_net.drivers[0], line2k_window(case_net), ".param vdd=1.2\n",
                              netlist, "cells", 1.2, probe)
        .deck;
  };
  EXPECT_EQ(deck(std::nullopt).find("wrdata"), std::string::npos);

  // after the second slew's transient, not the first
  const std::string second = deck(hop::WaveformProbe{1, 15});
  const size_t write = second.find("wrdata waveform.txt v(line_15)\n");
  ASSERT_NE(write, std::string::npos) << second;
  EXPECT_EQ(second.find("wrdata", write + 1), std::string::npos);
  EXPECT_GT(second.rfind("\ntran ", write), second.find("alterparam slew=1e-09"));
  EXPECT_GT(second.find("alterparam slew=1e-09"), second.find("alterparam slew=1e-10"));
  EXPECT_NE(second.find("meas tran wave_in_e1 when v(in)=0.6 rise=1\n", write), std::string::npos);
  EXPECT_NE(second.find("meas tran wave_in_e2 when v(in)=0.6 fall=1\n", write), std::string::npos);

  EXPECT_THROW(deck(hop::WaveformProbe{0, 7}), hop::Error);
  EXPECT_THROW(deck(hop::WaveformProbe{2, 20}), hop::Error);
}

// crossings of 0.6 V at 350 ps (falling) and 700 ps (rising, on a sample) in a hand-made file
TEST(Reference, WaveformFromWrdata) {
  const std::string source = kSourceRoot + "/tests/cases/waveform/sink.wrdata";
  std::ifstream in(source);
  std::stringstream text;
  text << in.rdbuf();
  const auto samples = hop::read_wrdata(text.str(), source);
  ASSERT_EQ(samples.size(), 9u);
  EXPECT_NEAR(hop::first_crossing(samples, 0.6, 1e-10), 3.5e-10, 1e-22);
  EXPECT_NEAR(hop::first_crossing(samples, 0.6, 5.5e-10), 7e-10, 1e-22);
  EXPECT_THROW(hop::first_crossing(samples, 1.5, 0), hop::Error);

  hop::WaveformWindow window;
  window.origin = 1.5e-10;
  window.from = 1e-10;
  window.to = 5e-10;
  EXPECT_EQ(hop::waveform_csv(samples, window),
            "time_ps,volts\n-50.000000,1.20000000\n50.000000,1.00000000\n150.000000,0.80000000\n"
            "250.000000,0.40000000\n350.000000,0.00000000\n");
  window.from = 8.5e-10;
  window.to = 9e-10;
  EXPECT_THROW(hop::waveform_csv(samples, window), hop::Error);

  EXPECT_THROW(hop::read_wrdata(" 1e-10 1.2\n 1e-10 1.1\n", "same.txt"), hop::Error);
  EXPECT_THROW(hop::read_wrdata(" 1e-10 1.2\n 2e-10\n", "short.txt"), hop::Error);
  EXPECT_THROW(hop::read_wrdata(" 1e-10 1.2\n 2e-10 1.1 0.3\n", "wide.txt"), hop::Error);
  EXPECT_THROW(hop::read_wrdata(" 1e-10 1.2\n 2e-10 x\n", "text.txt"), hop::Error);
  EXPECT_THROW(hop::read_wrdata(" 1e-10 1.2\n", "one.txt"), hop::Error);
}

// an inverter: the falling output comes from the rising input, its window from the first edge
TEST(Reference, WaveformWindowFollowsTheEdge) {
  hop::Case design = hop::read_case(kSourceRoot + "/tests/cases/line2k.toml");
  const hop::WaveformPoint fall = hop::parse_waveform_point("d_inv4_0p1:fall:r_inv4_0p1_4/A");
  const hop::WaveformTarget target = hop::find_waveform_point(design, fall);
  const hop::SettlingWindow window = line2k_window(*target.net);
  const hop::DeckTiming timing = hop::deck_timing(design, *target.net, window);
  auto values = session(1.2);
  values["wave_in_e1"] = 0.28e-9;
  values["wave_in_e2"] = 42.1e-9;

  hop::WaveformWindow cut = hop::waveform_window(design, target, fall, window, values, "job");
  EXPECT_EQ(cut.input_edge, 1);
  EXPECT_DOUBLE_EQ(cut.origin, 0.28e-9);
  auto printed = [](double seconds) { return std::stod(fmt::format("{:.6g}", seconds)); };
  EXPECT_DOUBLE_EQ(cut.from, printed(timing.first_edge));
  EXPECT_DOUBLE_EQ(cut.to, printed(timing.second_edge));
  EXPECT_NEAR(cut.to, timing.second_edge, 5e-14);

  hop::WaveformPoint rise = fall;
  rise.output_edge = "rise";
  cut = hop::waveform_window(design, target, rise, window, values, "job");
  EXPECT_EQ(cut.input_edge, 2);
  EXPECT_DOUBLE_EQ(cut.origin, 42.1e-9);
  EXPECT_DOUBLE_EQ(cut.from, printed(timing.second_edge));
  EXPECT_DOUBLE_EQ(cut.to, printed(timing.stop));

  values.erase("wave_in_e2");
  EXPECT_THROW(hop::waveform_window(design, target, rise, window, values, "job"), hop::Error);
  values.erase("slew_s1_e1_k4");
  EXPECT_THROW(hop::waveform_window(design, target, fall, window, values, "job"), hop::Error);
}

// line2k's inverter in ngspice: the written waveform crosses 50% at the CSV's sink delay, and its 20% to
// 80% time is the CSV's sink slew. The falling output follows the first input edge, the rising one at
// 1 ns the second.
TEST(Reference, WaveformOfARealRun) {
  const fs::path folder = fs::temp_directory_path() / ("hop_waveform_run_" + std::to_string(::getpid()));
  for (const auto& [point, slew_ps] : {std::pair{"d_inv4_0p1:fall:r_inv4_0p1_4/A", 100.0},
                                       std::pair{"d_inv4_1:rise:r_inv4_1_2/A", 1000.0}}) {
    fs::remove_all(folder);
    CLI::App app;
    hop::add_reference_command(app);
    std::vector<std::string> args = {"hopdelay", "reference", "--case", kSourceRoot + "/tests/cases/line2k.toml",
                                     "--lib", kSourceRoot + "/liberty/hopdelay_typ.lib", "--cells", "sg13g2_inv_4",
                                     "--out", (folder / "line2k.csv").string(), "--work", (folder / "run").string(),
                                     "--cache", (folder / "cache").string(), "--jobs", "1", "--waveform", point,
                                     "--waveform-out", (folder / "wave.csv").string()};
    std::vector<const char*> argv;
    for (const auto& arg : args) argv.push_back(arg.c_str());
    testing::internal::CaptureStdout();
    app.parse(static_cast<int>(argv.size()), argv.data());
    testing::internal::GetCapturedStdout();

    const hop::WaveformPoint named = hop::parse_waveform_point(point);
    double delay = 0, slew = 0;
    for (const auto& row : hop::read_csv((folder / "line2k.csv").string()).rows) {
      if (row[0] == named.instance && row[2] == named.output_edge && row[4] == named.sink) {
        delay = std::stod(row[6]);
        slew = std::stod(row[7]);
      }
    }
    ASSERT_GT(delay, 0) << point;
    std::vector<std::pair<double, double>> samples;
    for (const auto& row : hop::read_csv((folder / "wave.csv").string()).rows) {
      samples.emplace_back(std::stod(row[0]), std::stod(row[1]));
    }
    ASSERT_GT(samples.size(), 100u) << point;

    // the input ramp, slew / 0.6 long, starts half of it before the origin
    EXPECT_NEAR(samples.front().first, -slew_ps / 0.6 / 2, 0.01) << point;
    const double low = hop::first_crossing(samples, 0.24, -1e9), high = hop::first_crossing(samples, 0.96, -1e9);
    EXPECT_NEAR(hop::first_crossing(samples, 0.6, -1e9), delay, 0.01) << point;
    EXPECT_NEAR(named.output_edge == "rise" ? high - low : low - high, slew, 0.01) << point;
  }
  fs::remove_all(folder);
}
