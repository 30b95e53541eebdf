#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <map>
#include <sstream>

#include "reader_checks.h"
#include "case_fixtures.h"
#include "cases/case.h"
#include "spef/spef.h"
#include "util/error.h"

namespace {

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return text.replace(at, from.size(), to);
}

std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

}  // namespace

TEST(Cases, TapBetweenNodesIsRefused) {
  hop::CaseLine line{2000, 3, 10, {"1/2", "1/4"}};
  std::string message = hop::error_message([&] { hop::tap_nodes(line); });
  EXPECT_NE(message.find("1/4"), std::string::npos) << message;
  EXPECT_NE(message.find("10 segments"), std::string::npos) << message;

  // the same tap on 20 segments is node 5
  line.segments = 20;
  EXPECT_EQ(hop::tap_nodes(line), (std::vector<int>{10, 5}));

  // just off a node
  line.taps = {"0.2501"};
  EXPECT_THROW(hop::tap_nodes(line), hop::Error);
  line.taps = {"1.05"};
  EXPECT_THROW(hop::tap_nodes(line), hop::Error);
}

TEST(Cases, CaseFileWithTapOffNodeFailsWithFileAndLine) {
  std::string text = replaced(one_driver_case, "segments = 20", "segments = 10");
  std::string message = hop::error_message([&] { hop::parse_case(text, "bad.toml"); });
  EXPECT_NE(message.find("bad.toml:8:"), std::string::npos) << message;
  EXPECT_NE(message.find("tap 1/4"), std::string::npos) << message;
}

TEST(Cases, GarbledCaseFilesFail) {
  EXPECT_NE(hop::error_message([&] { hop::parse_case(replaced(one_driver_case, "segments = 20\n", ""), "a.toml"); })
                .find("a.toml:4: missing key segments"),
            std::string::npos);
  EXPECT_NE(hop::error_message([&] { hop::parse_case(replaced(one_driver_case, "load_pf", "load_ff"), "b.toml"); })
                .find("b.toml:11: unknown key load_ff"),
            std::string::npos);
  EXPECT_NE(hop::error_message([&] { hop::parse_case(replaced(one_driver_case, "[line]", "[line"), "c.toml"); }).find("c.toml:4:"),
            std::string::npos);
  EXPECT_THROW(hop::parse_case(replaced(one_driver_case, "segments = 20", "segments = 0"), "d.toml"), hop::Error);
  EXPECT_THROW(hop::read_case("tests/cases/nokit_absent.toml"), hop::Error);

  // a hand-set settling time for the reference is refused
  EXPECT_NE(hop::error_message([&] { hop::parse_case(std::string("settle_ns = 60\n") + one_driver_case, "e.toml"); })
                .find("e.toml:1: unknown key settle_ns"),
            std::string::npos);
}

TEST(Cases, SpefCarriesTheLineTotals) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  hop::Parasitics spef = hop::parse_spef(hop::case_spef(design), "line2k.spef");
  EXPECT_DOUBLE_EQ(spef.capacitance_unit, 1e-12);
  EXPECT_DOUBLE_EQ(spef.resistance_unit, 1.0);

  // 2 kOhm in 20 segments of 100 Ohm; 3 pF as 0.075 pF at both ends and 0.15 pF at the 19 inner nodes
  for (const char* name : {"w_inv4_0p1", "w_inv4_1"}) {
    const hop::SpefNet* net = spef.net(name);
    ASSERT_NE(net, nullptr) << name;
    double resistance = 0, capacitance = 0;
    for (const auto& resistor : net->resistors) resistance += resistor.value;
    for (const auto& capacitor : net->capacitors) capacitance += capacitor.value;
    EXPECT_EQ(net->resistors.size(), 20u);
    EXPECT_EQ(net->capacitors.size(), 21u);
    EXPECT_NEAR(resistance, 2000.0, 1e-9);
    EXPECT_NEAR(capacitance, 3e-12, 1e-24);
    EXPECT_NEAR(net->total_cap, 3e-12, 1e-24);
    EXPECT_NEAR(net->capacitors.front().value, 0.075e-12, 1e-27);
    EXPECT_NEAR(net->capacitors[1].value, 0.15e-12, 1e-27);
    EXPECT_EQ(net->connections.size(), 5u);
  }

  // receiver loads of 10 fF with no resistance
  const hop::SpefNet* load = spef.net("o_inv4_0p1_4");
  ASSERT_NE(load, nullptr);
  EXPECT_TRUE(load->resistors.empty());
  ASSERT_EQ(load->capacitors.size(), 1u);
  EXPECT_NEAR(load->capacitors[0].value, 10e-15, 1e-27);
}

TEST(Cases, ReceiversSitAtTheTaps) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  hop::Parasitics spef = hop::parse_spef(hop::case_spef(design), "line2k.spef");
  const hop::SpefNet* net = spef.net("w_inv4_1");
  ASSERT_NE(net, nullptr);

  // walk the chain of resistors from the driver pin and count segments to each receiver pin
  std::map<std::string, std::string> next;
  for (const auto& resistor : net->resistors) next[resistor.node_1] = resistor.node_2;
  std::map<std::string, int> depth;
  std::string node = "d_inv4_1:Y";
  for (int k = 0; k <= 20; ++k) {
    depth[node] = k;
    if (next.count(node)) node = next[node];
  }
  EXPECT_EQ(depth["r_inv4_1_1:A"], 5);
  EXPECT_EQ(depth["r_inv4_1_2:A"], 10);
  EXPECT_EQ(depth["r_inv4_1_3:A"], 15);
  EXPECT_EQ(depth["r_inv4_1_4:A"], 20);
}

TEST(Cases, GeneratedFilesNameTheirGeneratorAndSlews) {
  hop::Case design = hop::parse_case(one_driver_case, "tests/cases/line2k.toml");
  const std::string first = "written by hopdelay cases from tests/cases/line2k.toml\n";
  EXPECT_EQ(hop::case_verilog(design).rfind("// " + first, 0), 0u);
  EXPECT_EQ(hop::case_spef(design).rfind("// " + first, 0), 0u);
  std::string sdc = hop::case_sdc(design);
  EXPECT_EQ(sdc, "# " + first + "set_input_transition 0.1 [get_ports in_inv4_0p1]\n" +
                     "set_input_transition 1 [get_ports in_inv4_1]\n");
  std::string verilog = hop::case_verilog(design);
  EXPECT_NE(verilog.find("sg13g2_inv_4 r_inv4_0p1_3 (.A(w_inv4_0p1), .Y(o_inv4_0p1_3));"), std::string::npos);
}

TEST(Cases, CommittedLine2kMatchesTheGenerator) {
  hop::Case design = hop::read_case("tests/cases/line2k.toml");
  EXPECT_EQ(slurp("tests/cases/line2k/design.v"), hop::case_verilog(design));
  EXPECT_EQ(slurp("tests/cases/line2k/design.spef"), hop::case_spef(design));
  EXPECT_EQ(slurp("tests/cases/line2k/design.sdc"), hop::case_sdc(design));
}

namespace {

// one arc whose index ranges are given, values from a made-up linear model
hop::Library library_with(double last_load, double last_slew) {
  hop::Table2 table;
  table.index_1 = {0.01e-9, last_slew};
  table.index_2 = {0.01e-12, last_load};
  table.values = {20e-12, 900e-12, 60e-12, 950e-12};
  hop::TimingArc arc;
  arc.related_pin = "A";
  arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = table;
  return one_arc_library(arc);
}

}  // namespace

TEST(Cases, LibraryIndexMustCoverCeffAndSinkSlew) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  const double total = 3e-12 + 4 * 10e-15;

  // the load index just short of and just past the total capacitance
  auto short_load = hop::check_case_against_library(design, library_with(total * (1 - 1e-6), 20e-9));
  ASSERT_EQ(short_load.size(), 2u);
  EXPECT_NE(short_load[0].find("load index"), std::string::npos) << short_load[0];
  EXPECT_TRUE(hop::check_case_against_library(design, library_with(total * (1 + 1e-6), 20e-9)).empty());

  // far-end Elmore delay about 3.2 ns, so the line alone makes about 4.4 ns of slew
  auto short_slew = hop::check_case_against_library(design, library_with(4e-12, 3e-9));
  bool far_end = false;
  for (const auto& problem : short_slew) far_end = far_end || problem.find("slew 4.") != std::string::npos &&
                                                                  problem.find("r_inv4_0p1_4/A") != std::string::npos;
  EXPECT_TRUE(far_end);
  EXPECT_TRUE(hop::check_case_against_library(design, library_with(4e-12, 20e-9)).empty());

  // the 1 ns input slew past a 0.5 ns index
  auto slow_input = hop::check_case_against_library(design, library_with(4e-12, 0.5e-9));
  bool input = false;
  for (const auto& problem : slow_input) input = input || problem.find("d_inv4_1: input slew 1 ns") != std::string::npos;
  EXPECT_TRUE(input);

  // a cell the library lacks
  hop::Library other = library_with(4e-12, 20e-9);
  other.cells[0].name = "sg13g2_buf_8";
  EXPECT_EQ(hop::check_case_against_library(design, other).size(), 2u);
}
