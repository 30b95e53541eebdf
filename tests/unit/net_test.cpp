#include <gtest/gtest.h>

#include "net/rc_net.h"
#include "net_fixtures.h"
#include "util/error.h"

namespace hop {
namespace {

std::string error_of(const RcNet& net) {
  try {
    build_tree(net);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

TEST(RcNet, NodesAreFoundByName) {
  RcNet net("w1");
  size_t a = net.node("w1:1");
  size_t b = net.node("u2:A");
  EXPECT_EQ(net.node("w1:1"), a);
  EXPECT_NE(a, b);
  EXPECT_EQ(*net.find("u2:A"), b);
  EXPECT_FALSE(net.find("u3:A").has_value());
  net.add_capacitance(a, 1e-15);
  net.add_capacitance(a, 2e-15);
  net.add_capacitance(b, 4e-15);
  EXPECT_DOUBLE_EQ(net.total_capacitance(), 7e-15);
  EXPECT_THROW(net.add_capacitance(b, -1e-15), Error);
}

TEST(RcTree, OrderPutsParentsFirst) {
  // driver d, branch to a then b, second branch to c
  RcNet net("w2");
  size_t d = net.node("d");
  size_t b = net.node("b");
  size_t a = net.node("a");
  size_t c = net.node("c");
  net.driver = d;
  net.add_resistor(b, a, 20);
  net.add_resistor(d, a, 10);
  net.add_resistor(c, d, 30);
  RcTree tree = build_tree(net);
  ASSERT_EQ(tree.order.size(), 4u);
  EXPECT_EQ(tree.order.front(), d);
  EXPECT_EQ(tree.parent[a], static_cast<long>(d));
  EXPECT_EQ(tree.parent[b], static_cast<long>(a));
  EXPECT_EQ(tree.parent[c], static_cast<long>(d));
  EXPECT_DOUBLE_EQ(tree.resistance[b], 20);
  EXPECT_DOUBLE_EQ(tree.resistance[c], 30);
  EXPECT_TRUE(tree.resistive);
  std::vector<size_t> seen;
  for (size_t k : tree.order) {
    if (tree.parent[k] >= 0) {
      bool parent_seen = false;
      for (size_t s : seen) parent_seen = parent_seen || static_cast<long>(s) == tree.parent[k];
      EXPECT_TRUE(parent_seen);
    }
    seen.push_back(k);
  }
}

TEST(RcTree, LoopIsAnErrorNamingTheNet) {
  RcNet net("loop_net");
  size_t a = net.node("a");
  size_t b = net.node("b");
  size_t c = net.node("c");
  net.add_resistor(a, b, 1);
  net.add_resistor(b, c, 1);
  net.add_resistor(c, a, 1);
  std::string message = error_of(net);
  EXPECT_NE(message.find("loop_net"), std::string::npos);
  EXPECT_NE(message.find("loop"), std::string::npos);
}

TEST(RcTree, ParallelResistorsAreALoop) {
  RcNet net("parallel_net");
  size_t a = net.node("a");
  size_t b = net.node("b");
  net.add_resistor(a, b, 1);
  net.add_resistor(b, a, 2);
  EXPECT_NE(error_of(net).find("parallel_net"), std::string::npos);
}

TEST(RcTree, FloatingPartIsAnErrorNamingTheNet) {
  RcNet net("float_net");
  size_t a = net.node("a");
  size_t b = net.node("b");
  size_t c = net.node("c");
  size_t d = net.node("d");
  net.add_resistor(a, b, 1);
  net.add_resistor(c, d, 1);
  std::string message = error_of(net);
  EXPECT_NE(message.find("float_net"), std::string::npos);
  EXPECT_NE(message.find("no resistive path"), std::string::npos);
}

TEST(RcTree, ResistorMustBePositive) {
  for (double ohms : {0.0, -5.0}) {
    RcNet net("bad_r");
    size_t a = net.node("a");
    size_t b = net.node("b");
    net.add_resistor(a, b, ohms);
    EXPECT_NE(error_of(net).find("bad_r"), std::string::npos) << ohms;
  }
}

TEST(RcTree, CapacitorOnlyNetJoinsTheDriver) {
  RcNet net("caps");
  size_t a = net.node("a");
  size_t b = net.node("b");
  size_t c = net.node("c");
  net.driver = b;
  net.add_capacitance(a, 1e-15);
  net.add_capacitance(c, 2e-15);
  RcTree tree = build_tree(net);
  EXPECT_FALSE(tree.resistive);
  EXPECT_EQ(tree.order.front(), b);
  EXPECT_EQ(tree.parent[a], static_cast<long>(b));
  EXPECT_EQ(tree.parent[c], static_cast<long>(b));
  EXPECT_DOUBLE_EQ(tree.resistance[a], 0);
}

TEST(RcTree, EmptyNetIsAnError) {
  RcNet net("empty");
  EXPECT_NE(error_of(net).find("empty"), std::string::npos);
}

TEST(Elmore, TwoSegmentLadder) {
  // d (1 fF) -100 ohm- n1 (2 fF) -200 ohm- n2 (3 fF)
  // n1: 100 * 5 fF = 0.5 ps, n2: 0.5 ps + 200 * 3 fF = 1.1 ps
  RcNet net = two_segment_ladder();
  std::vector<double> elmore = elmore_delays(build_tree(net));
  EXPECT_DOUBLE_EQ(elmore[net.node("d")], 0);
  EXPECT_NEAR(elmore[net.node("n1")], 0.5e-12, 1e-27);
  EXPECT_NEAR(elmore[net.node("n2")], 1.1e-12, 1e-27);
}

}  // namespace
}  // namespace hop
