#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "reader_checks.h"
#include "case_fixtures.h"
#include "cases/case.h"
#include "sdc/sdc.h"
#include "spef/spef.h"
#include "verilog/verilog.h"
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

// one segment without resistance: its 3 pF at the driver pin, the receiver joined to it, and no *RES
TEST(Cases, LineWithoutResistance) {
  std::string text = replaced(replaced(one_driver_case, "resistance_ohm = 2000", "resistance_ohm = 0"),
                              "segments = 20\ntaps = [\"1/4\", \"1/2\", \"3/4\", \"1\"]", "segments = 1\ntaps = [\"1\"]");
  hop::Case design = hop::parse_case(text, "bare.toml");
  std::string spef_text = hop::case_spef(design);
  hop::Parasitics spef = hop::parse_spef(spef_text, "bare.spef");
  const hop::SpefNet* net = spef.net("w_inv4_0p1");
  ASSERT_NE(net, nullptr);
  EXPECT_TRUE(net->resistors.empty());
  ASSERT_EQ(net->capacitors.size(), 1u);
  EXPECT_EQ(net->node(net->capacitors[0].node_1), "d_inv4_0p1:Y");
  EXPECT_NEAR(net->capacitors[0].value, 3e-12, 1e-24);
  EXPECT_EQ(net->connections.size(), 2u);
  EXPECT_EQ(spef_text.find("*RES"), std::string::npos);

  // several segments or a negative resistance are refused
  EXPECT_NE(hop::error_message([&] {
              hop::parse_case(replaced(one_driver_case, "resistance_ohm = 2000", "resistance_ohm = 0"), "a.toml");
            }).find("a.toml:4: a line without resistance is one segment"),
            std::string::npos);
  EXPECT_NE(hop::error_message([&] {
              hop::parse_case(replaced(one_driver_case, "resistance_ohm = 2000", "resistance_ohm = -1"), "b.toml");
            }).find("b.toml:4: the line needs a resistance of zero or more"),
            std::string::npos);
}

TEST(Cases, ReceiversSitAtTheTaps) {
  hop::Case design = hop::parse_case(one_driver_case, "line2k.toml");
  hop::Parasitics spef = hop::parse_spef(hop::case_spef(design), "line2k.spef");
  const hop::SpefNet* net = spef.net("w_inv4_1");
  ASSERT_NE(net, nullptr);

  // walk the chain of resistors from the driver pin and count segments to each receiver pin
  std::map<std::string, std::string> next;
  for (const auto& resistor : net->resistors) next[net->node(resistor.node_1)] = net->node(resistor.node_2);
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

TEST(Cases, CommittedSingleLineCasesMatchTheGenerator) {
  for (const char* name : {"line2k", "line100", "short"}) {
    const std::string folder = std::string("tests/cases/") + name;
    hop::Case design = hop::read_case(folder + ".toml");
    ASSERT_EQ(design.nets.size(), 1u) << name;
    EXPECT_TRUE(design.nets[0].name.empty()) << name;
    EXPECT_EQ(slurp(folder + "/design.v"), hop::case_verilog(design)) << name;
    EXPECT_EQ(slurp(folder + "/design.spef"), hop::case_spef(design)) << name;
    EXPECT_EQ(slurp(folder + "/design.sdc"), hop::case_sdc(design)) << name;
  }
}

TEST(Cases, CommittedLightCaseMatchesTheGenerator) {
  hop::Case design = hop::read_case("tests/cases/light.toml");
  ASSERT_EQ(design.nets.size(), 9u);
  EXPECT_EQ(design.nets[4].name, "r0");
  EXPECT_EQ(design.nets[4].line.resistance_ohm, 0);
  EXPECT_EQ(design.nets[5].name, "tiny");
  EXPECT_EQ(design.nets[5].input_slews_ns.back(), 12.0);
  EXPECT_EQ(design.nets[7].name, "w1wire");
  EXPECT_EQ(design.nets[8].name, "r1wire");
  for (size_t k = 0; k < design.nets.size(); ++k) EXPECT_EQ(design.nets[k].receiver_wire.has_value(), k >= 7) << k;
  EXPECT_EQ(slurp("tests/cases/light/design.v"), hop::case_verilog(design));
  EXPECT_EQ(slurp("tests/cases/light/design.spef"), hop::case_spef(design));
  EXPECT_EQ(slurp("tests/cases/light/design.sdc"), hop::case_sdc(design));
}

TEST(Cases, ReceiverWireErrorsNameFileAndLine) {
  auto expect = [](const std::string& text, const std::string& part) {
    std::string got = hop::error_message([&] { hop::parse_case(text, "w.toml"); });
    EXPECT_NE(got.find(part), std::string::npos) << got;
  };
  EXPECT_TRUE(hop::parse_case(wired_case, "w.toml").nets[0].receiver_wire.has_value());

  // a partial set, at the receivers table
  expect(replaced(wired_case, "wire_pf = 0.06\n", ""),
         "w.toml:10: a receiver wire needs wire_ohm, wire_pf and wire_segments; missing wire_pf");
  expect(replaced(replaced(wired_case, "wire_ohm = 300\n", ""), "wire_pf = 0.06\n", ""),
         "w.toml:10: a receiver wire needs wire_ohm, wire_pf and wire_segments; missing wire_ohm, wire_pf");

  // values at their own lines
  expect(replaced(wired_case, "wire_ohm = 300", "wire_ohm = 0"), "w.toml:12: wire_ohm must be positive");
  expect(replaced(wired_case, "wire_ohm = 300", "wire_ohm = \"300\""), "w.toml:12: wire_ohm must be a number");
  expect(replaced(wired_case, "wire_pf = 0.06", "wire_pf = -0.06"), "w.toml:13: wire_pf must be positive");
  expect(replaced(wired_case, "wire_pf = 0.06", "wire_pf = nan"), "w.toml:13: wire_pf must be positive");
  for (const char* bad : {"0", "-3", "2.5", "3.0", "\"3\""}) {
    expect(replaced(wired_case, "wire_segments = 3", std::string("wire_segments = ") + bad),
           "w.toml:14: wire_segments must be a positive integer");
  }
  expect(replaced(wired_case, "wire_segments = 3\n", "wire_segments = 3\nwire_ff = 0.01\n"),
         "w.toml:15: unknown key wire_ff");

  // inside a [[net]], at the far net's receivers table
  expect(replaced(two_net_case, "load_pf = 0.02\n", "load_pf = 0.02\nwire_ohm = 100\n"),
         "w.toml:31: a receiver wire needs wire_ohm, wire_pf and wire_segments; missing wire_pf, wire_segments");
}

TEST(Cases, ReceiverWireInTheSpef) {
  hop::Case design = hop::parse_case(wired_case, "wired.toml");
  hop::Parasitics spef = hop::parse_spef(hop::case_spef(design), "wired.spef");

  // 300 Ohm as three of 100 Ohm; 0.06 pF as 0.01 pF at both ends and 0.02 pF at the two inner nodes,
  // and the 10 fF load on the far node, 0.07 pF in all
  std::set<std::string> nodes;
  for (const char* name : {"o_inv4_0p1_1", "o_inv4_0p1_2"}) {
    const std::string load = name;
    const std::string pin = "r_inv4_0p1_" + load.substr(load.size() - 1) + ":Y";
    const hop::SpefNet* net = spef.net(name);
    ASSERT_NE(net, nullptr) << name;
    ASSERT_EQ(net->resistors.size(), 3u);
    ASSERT_EQ(net->capacitors.size(), 5u);
    EXPECT_NEAR(net->total_cap, 0.07e-12, 1e-24);
    double capacitance = 0;
    for (const auto& capacitor : net->capacitors) capacitance += capacitor.value;
    EXPECT_NEAR(capacitance, 0.07e-12, 1e-24);

    // a chain from the receiver's output pin to the far node
    const std::vector<std::pair<std::string, std::string>> chain = {
        {pin, load + ":1"}, {load + ":1", load + ":2"}, {load + ":2", load + ":3"}};
    for (size_t k = 0; k < 3; ++k) {
      EXPECT_EQ(net->node(net->resistors[k].node_1), chain[k].first);
      EXPECT_EQ(net->node(net->resistors[k].node_2), chain[k].second);
      EXPECT_NEAR(net->resistors[k].value, 100.0, 1e-9);
    }
    const std::vector<std::pair<std::string, double>> caps = {
        {pin, 0.01e-12},         {load + ":1", 0.02e-12}, {load + ":2", 0.02e-12},
        {load + ":3", 0.01e-12}, {load + ":3", 0.01e-12}};
    for (size_t k = 0; k < caps.size(); ++k) {
      EXPECT_EQ(net->node(net->capacitors[k].node_1), caps[k].first);
      EXPECT_NEAR(net->capacitors[k].value, caps[k].second, 1e-27);
      nodes.insert(net->node(net->capacitors[k].node_1));
    }
    ASSERT_EQ(net->connections.size(), 1u);
  }

  // no node is shared between the two receivers' wires
  EXPECT_EQ(nodes.size(), 8u);
}

TEST(Cases, ReceiverWireLeavesTheLineAlone) {
  std::string bare = replaced(replaced(replaced(wired_case, "wire_ohm = 300\n", ""), "wire_pf = 0.06\n", ""),
                              "wire_segments = 3\n", "");
  hop::Case wired = hop::parse_case(wired_case, "wired.toml");
  hop::Case plain = hop::parse_case(bare, "wired.toml");
  EXPECT_FALSE(plain.nets[0].receiver_wire.has_value());
  EXPECT_EQ(hop::case_verilog(wired), hop::case_verilog(plain));
  EXPECT_EQ(hop::case_sdc(wired), hop::case_sdc(plain));

  // everything up to the first load net is the same text
  const std::string wired_spef = hop::case_spef(wired), plain_spef = hop::case_spef(plain);
  const size_t load = plain_spef.find("\n*D_NET *5 ");
  ASSERT_NE(load, std::string::npos);
  EXPECT_EQ(wired_spef.substr(0, load), plain_spef.substr(0, load));
  EXPECT_NE(plain_spef.find("*D_NET *5 0.01\n*CONN\n*I *4:Y O *D sg13g2_inv_4\n*CAP\n1 *4:Y 0.01\n*END\n"),
            std::string::npos);
  EXPECT_NE(wired_spef.find("*D_NET *5 0.07\n"), std::string::npos);
}

TEST(Cases, NetsKeepTheirOwnLinesSlewsAndLoads) {
  hop::Case design = hop::parse_case(two_net_case, "pair.toml");
  ASSERT_EQ(design.nets.size(), 2u);
  EXPECT_EQ(design.nets[0].name, "near");
  EXPECT_EQ(design.nets[1].name, "far");
  EXPECT_EQ(design.nets[0].line.segments, 1);
  EXPECT_EQ(design.nets[1].line.taps, (std::vector<std::string>{"1/2", "1"}));
  EXPECT_EQ(design.nets[0].input_slews_ns, (std::vector<double>{0.1}));
  EXPECT_EQ(design.nets[1].input_slews_ns, (std::vector<double>{0.1, 1.0}));
  EXPECT_DOUBLE_EQ(design.nets[0].receiver_load_pf, 0.01);
  EXPECT_DOUBLE_EQ(design.nets[1].receiver_load_pf, 0.02);
  EXPECT_EQ(hop::net_title(design, design.nets[1]), "case pair net far");
}

TEST(Cases, NetErrorsNameFileAndLine) {
  auto message = [](const std::string& text) { return hop::error_message([&] { hop::parse_case(text, "n.toml"); }); };
  auto expect = [&](const std::string& text, const std::string& part) {
    std::string got = message(text);
    EXPECT_NE(got.find(part), std::string::npos) << got;
  };
  const std::string head = "name = \"pair\"\n";

  // top-level line keys beside [[net]], as a key and as a table
  expect(replaced(two_net_case, head, head + "input_slews_ns = [0.1]\n"),
         "n.toml:2: input_slews_ns must go inside a [[net]]");
  expect(replaced(two_net_case, head, head + "[receivers]\nload_pf = 0.01\n"), "n.toml:2: receivers must go inside");

  // two nets of one name, the second one named
  expect(replaced(two_net_case, "name = \"far\"", "name = \"near\""), "n.toml:21: net near appears twice (first at line 3)");

  // unknown key inside a net, an empty list, an empty net
  expect(replaced(two_net_case, "name = \"far\"\n", "name = \"far\"\nsettle_ns = 60\n"), "n.toml:23: unknown key settle_ns");
  expect(head + "net = []\n", "n.toml:2: net is empty");
  expect(head + "\n[[net]]\n", "n.toml:3: missing key name");
  expect(head + "net = 1\n", "n.toml:2: net must be an array");

  // names that would not stay plain identifiers, or could meet another net's stage names
  for (const char* bad : {"far_end", "1far", "far-end", ""}) {
    expect(replaced(two_net_case, "name = \"far\"", std::string("name = \"") + bad + "\""),
           "n.toml:22: net name '" + std::string(bad) + "' must be a letter followed by letters and digits");
  }

  // the single-line errors, at the lines of the second net
  expect(replaced(two_net_case, "input_slews_ns = [0.1, 1.0]\n", ""), "n.toml:21: missing key input_slews_ns");
  expect(replaced(two_net_case, "segments = 2\n", ""), "n.toml:25: missing key segments");
  expect(replaced(two_net_case, "taps = [\"1/2\", \"1\"]", "taps = [\"1/4\", \"1\"]"),
         "n.toml:29: tap 1/4 is not a node of a line of 2 segments");
  expect(replaced(two_net_case, "load_pf = 0.02", "load_ff = 0.02"), "n.toml:32: unknown key load_ff");
  expect(replaced(two_net_case, "[0.1, 1.0]", "[0.1, 0.1]"), "n.toml:21: case pair net far names stage far_inv4_0p1 twice");
  std::string no_driver = two_net_case;
  no_driver = no_driver.substr(0, no_driver.rfind("[[net.driver]]"));
  expect(no_driver, "n.toml:21: missing key driver");
}

TEST(Cases, StageNamesCarryTheNetName) {
  hop::Case design = hop::parse_case(two_net_case, "tests/cases/pair.toml");
  std::vector<std::string> instances;
  for (const auto& stage : hop::case_stages(design)) instances.push_back(stage.instance);
  EXPECT_EQ(instances, (std::vector<std::string>{"d_near_inv4_0p1", "d_far_inv4_0p1", "d_far_inv4_1"}));

  // every port, net and instance of the netlist is new and a plain identifier
  hop::Netlist netlist = hop::parse_verilog(hop::case_verilog(design), "pair.v");
  const hop::Module& top = netlist.top();
  EXPECT_EQ(top.name, "pair");
  EXPECT_EQ(top.inputs, (std::vector<std::string>{"in_near_inv4_0p1", "in_far_inv4_0p1", "in_far_inv4_1"}));
  std::vector<std::string> names = top.inputs;
  names.insert(names.end(), top.wires.begin(), top.wires.end());
  for (const auto& instance : top.instances) names.push_back(instance.name);
  // three ports; a line net and a load net for each receiver, and as many instances as wires
  EXPECT_EQ(top.wires.size(), 2u + 2 * 3);
  EXPECT_EQ(names.size(), 3u + 2 * 8);
  std::set<std::string> unique(names.begin(), names.end());
  EXPECT_EQ(unique.size(), names.size());
  const std::regex plain("[A-Za-z][A-Za-z0-9_]*");
  for (const auto& name : names) EXPECT_TRUE(std::regex_match(name, plain)) << name;
  const hop::Instance* receiver = top.instance("r_far_inv4_1_2");
  ASSERT_NE(receiver, nullptr);
  ASSERT_NE(receiver->net("A"), nullptr);
  EXPECT_EQ(*receiver->net("A"), "w_far_inv4_1");

  // each net's own line and loads in the SPEF
  hop::Parasitics spef = hop::parse_spef(hop::case_spef(design), "pair.spef");
  const hop::SpefNet* near = spef.net("w_near_inv4_0p1");
  const hop::SpefNet* far = spef.net("w_far_inv4_1");
  ASSERT_NE(near, nullptr);
  ASSERT_NE(far, nullptr);
  ASSERT_EQ(near->resistors.size(), 1u);
  EXPECT_NEAR(near->resistors[0].value, 500.0, 1e-9);
  EXPECT_NEAR(near->total_cap, 0.5e-12, 1e-24);
  ASSERT_EQ(far->resistors.size(), 2u);
  EXPECT_NEAR(far->resistors[1].value, 500.0, 1e-9);
  EXPECT_NEAR(far->total_cap, 1e-12, 1e-24);
  EXPECT_EQ(far->connections.size(), 3u);
  ASSERT_NE(spef.net("o_near_inv4_0p1_1"), nullptr);
  ASSERT_NE(spef.net("o_far_inv4_1_2"), nullptr);
  EXPECT_NEAR(spef.net("o_near_inv4_0p1_1")->total_cap, 10e-15, 1e-27);
  EXPECT_NEAR(spef.net("o_far_inv4_1_2")->total_cap, 20e-15, 1e-27);
  EXPECT_EQ(spef.net("o_near_inv4_0p1_2"), nullptr);

  // each stage's own input slew
  hop::Constraints sdc = hop::parse_sdc(hop::case_sdc(design), "pair.sdc");
  EXPECT_EQ(sdc.input_transition("in_near_inv4_0p1", true), 0.1);
  EXPECT_EQ(sdc.input_transition("in_far_inv4_0p1", false), 0.1);
  EXPECT_EQ(sdc.input_transition("in_far_inv4_1", true), 1.0);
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
