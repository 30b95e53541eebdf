#include <functional>
#include <string>

#include <gtest/gtest.h>

#include "reader_checks.h"
#include "util/error.h"
#include "verilog/verilog.h"

namespace hop {
namespace {

TEST(Verilog, TwoInstances) {
  Netlist n = read_verilog(case_file("design.v"));
  ASSERT_EQ(n.modules.size(), 1u);
  const Module& top = n.top();
  EXPECT_EQ(top.name, "top");
  EXPECT_EQ(top.ports, (std::vector<std::string>{"in", "out"}));
  EXPECT_EQ(top.inputs, (std::vector<std::string>{"in"}));
  EXPECT_EQ(top.outputs, (std::vector<std::string>{"out"}));
  EXPECT_EQ(top.wires, (std::vector<std::string>{"mid"}));
  ASSERT_EQ(top.instances.size(), 2u);
  const Instance* u1 = top.instance("u1");
  ASSERT_NE(u1, nullptr);
  EXPECT_EQ(u1->cell, "inv_a");
  EXPECT_EQ(u1->line, 8);
  ASSERT_NE(u1->net("Y"), nullptr);
  EXPECT_EQ(*u1->net("Y"), "mid");
  EXPECT_EQ(*u1->net("A"), "in");
  EXPECT_EQ(u1->net("B"), nullptr);
  EXPECT_EQ(top.instance("u2")->cell, "buf_a");
  EXPECT_EQ(top.instance("u2")->line, 9);
  EXPECT_TRUE(top.is_input("in"));
  EXPECT_FALSE(top.is_input("out"));
}

TEST(Verilog, AnsiPortsEscapedNamesAndHierarchy) {
  std::string text =
      "module leaf (input a, output y);\n"
      "  inv_a i (.A(a), .Y(y));\n"
      "endmodule\n"
      "module chip (input wire \\in[0] , output z);\n"
      "  wire w1, w2;\n"
      "  leaf l1 (.a(\\in[0] ), .y(w1));\n"
      "  leaf l2 (.a(w1), .y(z));\n"
      "  inv_a spare (.A(), .Y(w2));\n"
      "endmodule\n";
  Netlist n = parse_verilog(text, "h.v");
  ASSERT_EQ(n.modules.size(), 2u);
  const Module& top = n.top();
  EXPECT_EQ(top.name, "chip");
  EXPECT_EQ(top.inputs, (std::vector<std::string>{"in[0]"}));
  EXPECT_EQ(*top.instance("l1")->net("a"), "in[0]");
  EXPECT_EQ(top.instance("spare")->net("A"), nullptr);
  EXPECT_EQ(n.module("leaf")->instances.size(), 1u);
}

TEST(Verilog, MissingFile) {
  std::string path = case_file("no_such.v");
  expect_error([&] { read_verilog(path); }, path, 0, "cannot open");
}

TEST(Verilog, AssignIsRejected) {
  std::string path = case_file("garbled.v");
  expect_error([&] { read_verilog(path); }, path, 4, "assign");
}

TEST(Verilog, Errors) {
  expect_error([&] { parse_verilog("module t (a);\n  input a;\n  inv_a u (a);\nendmodule\n", "p.v"); }, "p.v", 3,
               "named connection");
  expect_error([&] { parse_verilog("module t (a);\n  input a;\n  inv_a u (.A(a));\n", "e.v"); }, "e.v", 4,
               "end of file inside module t");
  expect_error([&] { parse_verilog("module t (a);\n  input a;\n  inv_a u (.A(b));\nendmodule\n", "u.v"); }, "u.v", 3,
               "net b on u.A is not declared");
  expect_error([&] { parse_verilog("module t (a);\n  input [3:0] a;\nendmodule\n", "b.v"); }, "b.v", 2, "'['");
  expect_error([&] { parse_verilog("module t (a, b);\n  input a;\nendmodule\n", "d.v"); }, "d.v", 1,
               "port b has no direction");
  expect_error([&] { parse_verilog("module t (a);\n  input a;\n  inv_a u (.A(a), .A(a));\nendmodule\n", "twice.v"); },
               "twice.v", 3, "connected twice");
  expect_error([&] { parse_verilog("module t (a);\n  input a;\n  inv_a u (.A(1'b0));\nendmodule\n", "c.v"); }, "c.v",
               3, "unexpected character '1'");
  expect_error([&] { parse_verilog("module t ();\n/* open\nendmodule\n", "o.v"); }, "o.v", 2, "unterminated comment");
}

// a wire given again, or given for a port, is listed once among the wires
TEST(Verilog, RepeatedWireIsListedOnce) {
  Netlist n = parse_verilog("module t (a, y);\n  input a;\n  output y;\n  wire m, y;\n  wire m;\n"
                            "  inv_a u1 (.A(a), .Y(m));\n  inv_a u2 (.A(m), .Y(y));\nendmodule\n",
                            "w.v");
  const Module& top = n.top();
  EXPECT_EQ(top.wires, (std::vector<std::string>{"m", "y"}));
  EXPECT_EQ(top.outputs, (std::vector<std::string>{"y"}));
  expect_error([&] { parse_verilog("module t (a);\n  wire a;\nendmodule\n", "w2.v"); }, "w2.v", 1,
               "port a has no direction");
  expect_error([&] { parse_verilog("module t (a);\n  input a;\n  output a;\nendmodule\n", "w3.v"); }, "w3.v", 3,
               "a is declared twice");
}

TEST(Verilog, TopMustBeUnique) {
  Netlist n = parse_verilog("module a ();\nendmodule\nmodule b ();\nendmodule\n", "two.v");
  EXPECT_THROW(n.top(), Error);
}

}  // namespace
}  // namespace hop
