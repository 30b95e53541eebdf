#include <functional>
#include <string>

#include <gtest/gtest.h>

#include "sdc/sdc.h"
#include "reader_checks.h"
#include "util/error.h"

namespace hop {
namespace {

TEST(Sdc, TransitionsAndLoads) {
  Constraints c = read_sdc(case_file("design.sdc"));
  ASSERT_EQ(c.input_transitions.size(), 2u);
  EXPECT_EQ(c.input_transitions[0].line, 2);
  EXPECT_TRUE(c.input_transitions[0].rise);
  EXPECT_TRUE(c.input_transitions[0].fall);
  EXPECT_TRUE(c.input_transitions[1].rise);
  EXPECT_FALSE(c.input_transitions[1].fall);
  EXPECT_EQ(c.input_transitions[1].ports, (std::vector<std::string>{"in", "other"}));

  // the later -rise setting wins for the rising edge only
  EXPECT_DOUBLE_EQ(*c.input_transition("in", true), 0.25);
  EXPECT_DOUBLE_EQ(*c.input_transition("in", false), 0.1);
  EXPECT_DOUBLE_EQ(*c.input_transition("other", true), 0.25);
  EXPECT_FALSE(c.input_transition("other", false).has_value());
  EXPECT_FALSE(c.input_transition("nowhere", true).has_value());

  EXPECT_DOUBLE_EQ(*c.port_load("out"), 0.01);
  EXPECT_FALSE(c.net_load("out").has_value());
  EXPECT_DOUBLE_EQ(*c.net_load("mid"), 0.002);
  EXPECT_EQ(c.loads[1].line, 5);
}

TEST(Sdc, UnitsFromLibrary) {
  LibraryHeader h;
  h.time_unit = 1e-9;
  h.capacitive_load_unit = 1e-12;
  EXPECT_DOUBLE_EQ(sdc_seconds(0.25, h), 0.25e-9);
  EXPECT_DOUBLE_EQ(sdc_farads(0.01, h), 10e-15);
  h.time_unit = 1e-12;
  h.capacitive_load_unit = 1e-15;
  EXPECT_DOUBLE_EQ(sdc_seconds(250, h), 0.25e-9);
  EXPECT_DOUBLE_EQ(sdc_farads(10, h), 10e-15);
  LibraryHeader empty;
  EXPECT_THROW(sdc_seconds(1, empty), Error);
}

TEST(Sdc, ContinuationAndFallOnly) {
  Constraints c = parse_sdc("set_input_transition -fall \\\n  0.3 [get_ports {a b}]\nset_load 2 [get_ports c]\n", "k.sdc");
  EXPECT_FALSE(c.input_transition("a", true).has_value());
  EXPECT_DOUBLE_EQ(*c.input_transition("b", false), 0.3);
  EXPECT_EQ(c.loads.at(0).line, 3);
}

TEST(Sdc, MissingFile) {
  std::string path = case_file("no_such.sdc");
  expect_error([&] { read_sdc(path); }, path, 0, "cannot open");
}

TEST(Sdc, UnknownCommand) {
  std::string path = case_file("garbled.sdc");
  expect_error([&] { read_sdc(path); }, path, 2, "unsupported command 'create_clock'");
}

TEST(Sdc, Errors) {
  expect_error([&] { parse_sdc("\nset_input_transition x [get_ports a]\n", "v.sdc"); }, "v.sdc", 2, "not a number");
  expect_error([&] { parse_sdc("set_load 1 [get_cells u1]\n", "q.sdc"); }, "q.sdc", 1, "unsupported object query");
  expect_error([&] { parse_sdc("set_input_transition 1 [get_nets n]\n", "n.sdc"); }, "n.sdc", 1,
               "unsupported object query");
  expect_error([&] { parse_sdc("\n\nset_load 1 [get_ports {a}\n", "b.sdc"); }, "b.sdc", 3, "unbalanced");
  expect_error([&] { parse_sdc("set_input_transition -max 1 [get_ports a]\n", "o.sdc"); }, "o.sdc", 1, "-max");
  expect_error([&] { parse_sdc("set_input_transition 1\n", "m.sdc"); }, "m.sdc", 1, "needs a value");
  expect_error([&] { parse_sdc("set_load -1 [get_ports a]\n", "neg.sdc"); }, "neg.sdc", 1, "negative");
  expect_error([&] { parse_sdc("set_load 1 [get_ports a*]\n", "w.sdc"); }, "w.sdc", 1, "a*");
}

}  // namespace
}  // namespace hop
