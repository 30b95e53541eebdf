#include <functional>
#include <string>

#include <gtest/gtest.h>

#include "spef/spef.h"
#include "reader_checks.h"
#include "source_root.h"
#include "util/error.h"

namespace hop {
namespace {

const std::string head =
    "*SPEF \"IEEE 1481-1998\"\n"
    "*DESIGN \"top\"\n"
    "*DIVIDER /\n"
    "*DELIMITER :\n"
    "*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 PS\n"
    "*C_UNIT 1 PF\n"
    "*R_UNIT 1 OHM\n";

TEST(Spef, HeaderAndUnits) {
  Parasitics p = read_spef(case_file("design.spef"));
  EXPECT_EQ(p.spef_version, "IEEE 1481-1998");
  EXPECT_EQ(p.design, "top");
  EXPECT_EQ(p.vendor, "hopdelay");
  EXPECT_EQ(p.program, "hopdelay cases");
  EXPECT_EQ(p.version, "1");
  ASSERT_EQ(p.design_flow.size(), 2u);
  EXPECT_EQ(p.design_flow[1], "NAME_SCOPE LOCAL");
  EXPECT_EQ(p.divider, '/');
  EXPECT_EQ(p.delimiter, ':');
  EXPECT_EQ(p.bus_delimiter, "[]");
  EXPECT_DOUBLE_EQ(p.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(p.capacitance_unit, 1e-15);
  EXPECT_DOUBLE_EQ(p.resistance_unit, 1e3);
  EXPECT_DOUBLE_EQ(p.inductance_unit, 1.0);
  ASSERT_EQ(p.ports.size(), 2u);
  EXPECT_EQ(p.ports[0].name, "in");
  EXPECT_EQ(p.ports[0].direction, 'I');
  EXPECT_EQ(p.ports[1].direction, 'O');
}

TEST(Spef, NetWithNameMap) {
  Parasitics p = read_spef(case_file("design.spef"));
  ASSERT_EQ(p.nets.size(), 2u);
  const SpefNet* mid = p.net("mid");
  ASSERT_NE(mid, nullptr);
  EXPECT_DOUBLE_EQ(mid->total_cap, 30.5e-15);
  ASSERT_EQ(mid->connections.size(), 2u);
  EXPECT_EQ(mid->connections[0].name, "u1:Y");
  EXPECT_FALSE(mid->connections[0].is_port);
  EXPECT_EQ(mid->connections[0].direction, 'O');
  EXPECT_EQ(mid->connections[0].driving_cell, "inv_a");
  EXPECT_EQ(mid->connections[1].name, "u2:A");
  EXPECT_EQ(mid->connections[1].direction, 'I');
  EXPECT_DOUBLE_EQ(mid->connections[1].load, 3e-15);

  ASSERT_EQ(mid->capacitors.size(), 4u);
  EXPECT_EQ(mid->node(mid->capacitors[0].node_1), "mid:1");
  EXPECT_FALSE(mid->capacitors[0].coupling);
  EXPECT_DOUBLE_EQ(mid->capacitors[0].value, 10e-15);
  EXPECT_EQ(mid->node(mid->capacitors[1].node_1), "u1:Y");
  EXPECT_TRUE(mid->capacitors[2].coupling);
  EXPECT_EQ(mid->node(mid->capacitors[2].node_2), "out:1");
  EXPECT_DOUBLE_EQ(mid->capacitors[2].value, 0.5e-15);
  EXPECT_TRUE(mid->has_coupling());

  // 2 at R_UNIT 1 KOHM is 2000 ohm
  ASSERT_EQ(mid->resistors.size(), 2u);
  EXPECT_EQ(mid->node(mid->resistors[0].node_1), "u1:Y");
  EXPECT_EQ(mid->node(mid->resistors[0].node_2), "mid:1");
  EXPECT_DOUBLE_EQ(mid->resistors[0].value, 2000.0);
  EXPECT_DOUBLE_EQ(mid->resistors[1].value, 500.0);
  EXPECT_EQ(mid->resistors[1].line, 37);

  const SpefNet* out = p.net("out");
  ASSERT_NE(out, nullptr);
  EXPECT_TRUE(out->connections[0].is_port);
  EXPECT_EQ(out->connections[0].name, "out");
  EXPECT_EQ(out->connections[1].name, "u2:X");
  EXPECT_EQ(out->node(out->capacitors[0].node_1), "out");
  EXPECT_EQ(out->node(out->capacitors[1].node_2), "mid:1");
}

TEST(Spef, OtherUnitsAndDelimiter) {
  std::string text =
      "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"d\"\n*DIVIDER /\n*DELIMITER .\n*BUS_DELIMITER []\n"
      "*T_UNIT 10 PS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n"
      "*D_NET n 0.002\n*CONN\n*I u.A I\n*CAP\n1 n.1 0.001\n2 u.A 0.5:0.001:0.7\n*RES\n1 n.1 u.A 2.5\n*END\n";
  Parasitics p = parse_spef(text, "dot.spef");
  EXPECT_DOUBLE_EQ(p.time_unit, 10e-12);
  const SpefNet& n = p.nets.at(0);
  EXPECT_DOUBLE_EQ(n.total_cap, 2e-15);
  EXPECT_EQ(n.connections[0].name, "u:A");
  EXPECT_EQ(n.node(n.capacitors[0].node_1), "n:1");
  EXPECT_DOUBLE_EQ(n.capacitors[1].value, 1e-15);
  EXPECT_DOUBLE_EQ(n.resistors[0].value, 2.5);
}

TEST(Spef, EscapedNames) {
  Parasitics p = parse_spef(head + "*NAME_MAP\n*1 a\\[0\\]\n*D_NET *1 1\n*CONN\n*P *1 I\n*I u\\[1\\]:A I\n"
                                   "*CAP\n1 *1:2 1\n*END\n",
                            "esc.spef");
  const SpefNet& n = p.nets.at(0);
  EXPECT_EQ(n.name, "a[0]");
  EXPECT_EQ(n.connections[0].name, "a[0]");
  EXPECT_EQ(n.connections[1].name, "u[1]:A");
  EXPECT_EQ(n.node(n.capacitors[0].node_1), "a[0]:2");
}

TEST(Spef, MissingFile) {
  std::string path = case_file("no_such.spef");
  expect_error([&] { read_spef(path); }, path, 0, "cannot open");
}

TEST(Spef, UnparsedCapacitorLine) {
  std::string path = case_file("garbled.spef");
  expect_error([&] { read_spef(path); }, path, 14, "bad capacitor");
}

TEST(Spef, Errors) {
  expect_error([&] { parse_spef(head + "*D_NET n 1\n*CAP\n1 n:1 1\n", "end.spef"); }, "end.spef", 11, "has no *END");
  expect_error([&] { parse_spef(head + "*R_NET n 1\n*END\n", "r.spef"); }, "r.spef", 9, "*R_NET");
  expect_error([&] { parse_spef(head + "*POWER_NETS vdd\n", "p.spef"); }, "p.spef", 9, "unexpected");
  expect_error([&] { parse_spef(head + "*D_NET *9 1\n*END\n", "m.spef"); }, "m.spef", 9, "name map has no *9");
  expect_error([&] { parse_spef(head + "*D_NET n 1\n*CONN\n*I u:A X\n*END\n", "d.spef"); }, "d.spef", 11,
               "bad direction");
  expect_error([&] { parse_spef(head + "*D_NET n 1\n*CONN\n*I u:A I *S 1 2\n*END\n", "s.spef"); }, "s.spef", 11,
               "*S");
  expect_error([&] { parse_spef(head + "*D_NET n 1\n*RES\n1 n:1 n:2 1k\n*END\n", "k.spef"); }, "k.spef", 11,
               "not a number");
  expect_error([&] { parse_spef(head + "*D_NET n 1\n1 n:1 1\n*END\n", "s2.spef"); }, "s2.spef", 10, "unexpected");
  expect_error([&] { parse_spef(head + "*D_NET n 1\n*INDUC\n*END\n", "l.spef"); }, "l.spef", 10, "*INDUC");
  std::string no_cap = head;
  no_cap.replace(no_cap.find("*C_UNIT 1 PF\n"), 13, "");
  expect_error([&] { parse_spef(no_cap + "*D_NET n 1\n*END\n", "c.spef"); }, "c.spef", 8, "*C_UNIT");
  std::string bad_unit = head;
  bad_unit.replace(bad_unit.find("OHM"), 3, "MILLIOHM");
  expect_error([&] { parse_spef(bad_unit, "u.spef"); }, "u.spef", 8, "unknown unit");
  expect_error([&] { parse_spef("*DESIGN \"top\"\n", "h.spef"); }, "h.spef", 1, "*SPEF");
}

// mid names four nodes, one of them only by its coupling capacitor
TEST(Spef, NodeNamesAreHeldOnce) {
  Parasitics p = read_spef(case_file("design.spef"));
  const SpefNet* mid = p.net("mid");
  ASSERT_NE(mid, nullptr);
  EXPECT_EQ(mid->nodes, (std::vector<std::string>{"mid:1", "u1:Y", "out:1", "u2:A"}));
  EXPECT_EQ(mid->resistors[0].node_2, mid->capacitors[0].node_1);
  EXPECT_THROW(mid->node(4), Error);
}

TEST(Spef, IndexFindsEveryNet) {
  Parasitics p = read_spef(kSourceRoot + "/tests/cases/light/design.spef");
  ASSERT_GT(p.nets.size(), 100u);
  for (const auto& net : p.nets) EXPECT_EQ(p.net(net.name), &net) << net.name;
  EXPECT_EQ(p.net("no_such_net"), nullptr);
  EXPECT_EQ(p.net(""), nullptr);
  EXPECT_EQ(p.net(p.nets.front().name + " "), nullptr);
}

// a second *D_NET of a name is read, and look-ups find the first
TEST(Spef, RepeatedNetNameFindsTheFirst) {
  Parasitics p = parse_spef(head + "*D_NET n 1\n*CAP\n1 n:1 1\n*END\n*D_NET n 2\n*CAP\n1 n:1 2\n*END\n", "dup.spef");
  ASSERT_EQ(p.nets.size(), 2u);
  EXPECT_EQ(p.net("n"), &p.nets[0]);
  EXPECT_DOUBLE_EQ(p.net("n")->total_cap, 1e-12);
}

TEST(Spef, StaleIndexFails) {
  Parasitics p = read_spef(case_file("design.spef"));
  ASSERT_NE(p.net("out"), nullptr);
  p.nets.erase(p.nets.begin());
  EXPECT_THROW(p.net("out"), Error);
  p.index_nets();
  EXPECT_EQ(p.net("out"), &p.nets[0]);
  EXPECT_EQ(p.net("mid"), nullptr);

  p.nets[0].name = "other";
  EXPECT_THROW(p.net("out"), Error);
  p.index_nets();
  EXPECT_EQ(p.net("other"), &p.nets[0]);

  Parasitics by_hand;
  by_hand.nets.resize(1);
  by_hand.nets[0].name = "w";
  EXPECT_THROW(by_hand.net("w"), Error);
  by_hand.index_nets();
  EXPECT_EQ(by_hand.net("w"), &by_hand.nets[0]);
}

// an open comment or an unreadable line further on is reported ahead of an earlier bad value
TEST(Spef, ReadingErrorsComeFirst) {
  const std::string bad_value = head + "*D_NET n 1\n*CAP\n1 n:1 x\n*END\n";
  expect_error([&] { parse_spef(bad_value, "v.spef"); }, "v.spef", 11, "not a number");
  expect_error([&] { parse_spef(bad_value + "/* open\n*D_NET m 1\n", "c.spef"); }, "c.spef", 13,
               "unterminated comment");
  expect_error([&] { parse_spef(bad_value + "*D_NET \"m 1\n/* open\n", "q.spef"); }, "q.spef", 13,
               "unterminated string");
}

}  // namespace
}  // namespace hop
