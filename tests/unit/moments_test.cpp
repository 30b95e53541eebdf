#include <gtest/gtest.h>

#include "net/rc_net.h"
#include "net_fixtures.h"
#include "util/error.h"

namespace hop {
namespace {

TEST(Moments, TwoSegmentLadderByPathTracing) {
  // d (1 fF) -100 ohm- n1 (2 fF) -200 ohm- n2 (3 fF), in ohm and fF:
  // m1(n1) = -100 * 5 = -500, m1(n2) = -500 - 200 * 3 = -1100
  // y2 = 2 * -500 + 3 * -1100 = -4300 ohm fF^2
  // m2(n1) = 100 * (2 * 500 + 3 * 1100) = 430000, m2(n2) = 430000 + 200 * 3 * 1100 = 1090000
  // y3 = 2 * 430000 + 3 * 1090000 = 4130000 ohm^2 fF^3
  RcNet net("ladder");
  size_t d = net.node("d");
  size_t n1 = net.node("n1");
  size_t n2 = net.node("n2");
  net.add_capacitance(d, 1e-15);
  net.add_capacitance(n1, 2e-15);
  net.add_capacitance(n2, 3e-15);
  net.add_resistor(n1, n2, 200);
  net.add_resistor(d, n1, 100);
  Moments y = admittance_moments(build_tree(net));
  EXPECT_NEAR(y.y1, 6e-15, 1e-28);
  EXPECT_NEAR(y.y2 / -4300e-30, 1, 1e-12);
  EXPECT_NEAR(y.y3 / 4130000e-45, 1, 1e-12);
}

TEST(Moments, DriverNodeChoiceMatters) {
  // the same ladder seen from n2 gives other moments
  RcNet net = two_segment_ladder();
  net.driver = net.node("n2");
  // m1(n1) = -200 * 3 = -600, m1(d) = -600 - 100 * 1 = -700; y2 = 2 * -600 + 1 * -700 = -1900
  Moments y = admittance_moments(build_tree(net));
  EXPECT_NEAR(y.y2 / -1900e-30, 1, 1e-12);
}

TEST(Moments, CapacitorOnlyNetHasNoHigherMoments) {
  RcNet net("caps");
  net.add_capacitance(net.node("a"), 4e-15);
  net.add_capacitance(net.node("b"), 6e-15);
  Moments y = admittance_moments(build_tree(net));
  EXPECT_DOUBLE_EQ(y.y1, 10e-15);
  EXPECT_EQ(y.y2, 0.0);
  EXPECT_EQ(y.y3, 0.0);
}

}  // namespace
}  // namespace hop
