#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "dcalc/ceff.h"
#include "net/rc_net.h"
#include "util/error.h"

namespace hop {
namespace {

// total R and C in n pi segments, C / 2n at both ends of each
RcNet uniform_line(int segments, double r, double c) {
  RcNet net("line");
  size_t previous = net.node("n0");
  net.driver = previous;
  for (int k = 1; k <= segments; ++k) {
    size_t node = net.node("n" + std::to_string(k));
    net.add_resistor(previous, node, r / segments);
    net.add_capacitance(previous, c / (2 * segments));
    net.add_capacitance(node, c / (2 * segments));
    previous = node;
  }
  return net;
}

PiModel reduce(const RcNet& net, double transition = 100e-12) {
  return pi_model(admittance_moments(build_tree(net)), transition, net.name);
}

TEST(PiModel, SingleResistorAndCapacitor) {
  RcNet net("rc");
  size_t d = net.node("d");
  size_t s = net.node("s");
  net.add_resistor(d, s, 1500);
  net.add_capacitance(s, 2e-12);
  PiModel pi = reduce(net);
  EXPECT_FALSE(pi.lumped);
  EXPECT_NEAR(pi.c1, 0, 1e-27);
  EXPECT_NEAR(pi.c2 / 2e-12, 1, 1e-12);
  EXPECT_NEAR(pi.r / 1500, 1, 1e-12);
  EXPECT_DOUBLE_EQ(pi.total, 2e-12);
}

TEST(PiModel, CapacitanceAtTheDriverGoesToC1) {
  RcNet net("rcc");
  size_t d = net.node("d");
  size_t s = net.node("s");
  net.add_resistor(d, s, 1500);
  net.add_capacitance(d, 0.5e-12);
  net.add_capacitance(s, 2e-12);
  PiModel pi = reduce(net);
  EXPECT_NEAR(pi.c1 / 0.5e-12, 1, 1e-12);
  EXPECT_NEAR(pi.c2 / 2e-12, 1, 1e-12);
  EXPECT_NEAR(pi.r / 1500, 1, 1e-12);
}

// A ladder of pi segments has the distributed line's first voltage moment exactly at its nodes, and
// its admittance moments are trapezoidal sums of the line's, so the pi elements differ from C/6,
// 5C/6 and 12R/25 by terms in 1/n^2. At 200 segments the differences are 6.3e-5 (C1), 1.3e-5 (C2)
// and 1.9e-5 (R); the bound is 3/n^2 = 7.5e-5, and a second run at 50 segments must be 16 times off.
TEST(PiModel, UniformLineGivesSixthsAndTwelveTwentyFifths) {
  const double r = 2000;
  const double c = 3e-12;
  const int n = 200;
  PiModel pi = reduce(uniform_line(n, r, c));
  double bound = 3.0 / (n * n);
  EXPECT_NEAR(pi.c1 / (c / 6), 1, bound);
  EXPECT_NEAR(pi.c2 / (5 * c / 6), 1, bound);
  EXPECT_NEAR(pi.r / (12 * r / 25), 1, bound);
  EXPECT_NEAR(pi.c1 + pi.c2, c, 1e-24);

  PiModel coarse = reduce(uniform_line(50, r, c));
  double ratio_c1 = (coarse.c1 / (c / 6) - 1) / (pi.c1 / (c / 6) - 1);
  double ratio_r = (coarse.r / (12 * r / 25) - 1) / (pi.r / (12 * r / 25) - 1);
  EXPECT_NEAR(ratio_c1, 16, 0.1);
  EXPECT_NEAR(ratio_r, 16, 0.1);
}

TEST(PiModel, CapacitorOnlyNetIsLumped) {
  RcNet net("caps");
  net.add_capacitance(net.node("u1:Y"), 3e-15);
  net.add_capacitance(net.node("u2:A"), 7e-15);
  PiModel pi = reduce(net);
  EXPECT_TRUE(pi.lumped);
  EXPECT_DOUBLE_EQ(pi.total, 10e-15);
  EXPECT_FALSE(std::isnan(pi.c1) || std::isnan(pi.c2) || std::isnan(pi.r));

  // the Ceff loop takes y1 and makes no pass
  int calls = 0;
  EdgeLookup lookup = [&calls](double) {
    ++calls;
    return EdgeTables{50e-12, 80e-12};
  };
  EdgeLevels levels;
  levels.supply = 1.2;
  CeffResult result = iterate_ceff(pi, lookup, 0, false, levels, "caps", "A->Y");
  EXPECT_TRUE(result.lumped);
  EXPECT_EQ(result.passes, 0);
  EXPECT_DOUBLE_EQ(result.ceff, 10e-15);
  EXPECT_EQ(calls, 1);
}

TEST(PiModel, MilliohmNetConvergesToTheTotal) {
  // 1 mohm into 3 pF: |y2| = 9e-27 F s, far above 1e-9 * 3 pF * 100 ps = 3e-31, so the net is
  // reduced and iterated; tau2 = 3 fs against a window of about 83 ps leaves Ceff at y1
  RcNet net("milliohm");
  size_t d = net.node("d");
  size_t s = net.node("s");
  net.add_resistor(d, s, 1e-3);
  net.add_capacitance(s, 3e-12);
  PiModel pi = reduce(net, 100e-12);
  ASSERT_FALSE(pi.lumped);
  EXPECT_NEAR(pi.c2 / 3e-12, 1, 1e-9);
  EXPECT_NEAR(pi.r / 1e-3, 1, 1e-9);

  EdgeLookup lookup = [](double) { return EdgeTables{50e-12, 100e-12}; };
  EdgeLevels levels;
  levels.supply = 1.2;
  CeffResult result = iterate_ceff(pi, lookup, 0, true, levels, "milliohm", "A->Y");
  EXPECT_FALSE(std::isnan(result.ceff));
  EXPECT_NEAR(result.ceff / 3e-12, 1, 1e-4);
  EXPECT_LE(result.passes, 2);
}

TEST(PiModel, LumpedRatioJustBelowAndAbove) {
  // y1 times the transition is 1e-12 F * 1e-10 s, so the limit on |y2| is 1e-31 F s
  Moments below{1e-12, -0.99e-31, 1e-50};
  Moments above{1e-12, -1.01e-31, 1e-50};
  EXPECT_TRUE(pi_model(below, 1e-10, "n").lumped);
  PiModel pi = pi_model(above, 1e-10, "n");
  EXPECT_FALSE(pi.lumped);
  EXPECT_NEAR(pi.c2 / (1.01e-31 * 1.01e-31 / 1e-50), 1, 1e-12);
}

TEST(PiModel, MomentsWithWrongSignsAreAnError) {
  Moments y{1e-12, 1e-24, 1e-36};
  try {
    pi_model(y, 1e-10, "odd_net");
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("odd_net"), std::string::npos);
  }
  EXPECT_THROW(pi_model(Moments{1e-12, -1e-24, -1e-36}, 1e-10, "odd_net"), Error);
}

}  // namespace
}  // namespace hop
