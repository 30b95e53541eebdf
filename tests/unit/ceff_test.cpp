#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "dcalc/ceff.h"
#include "util/error.h"

namespace hop {
namespace {

EdgeLevels kit_levels() {
  EdgeLevels levels;
  levels.output = 0.5;
  levels.lower = 0.2;
  levels.upper = 0.8;
  levels.derate = 1;
  levels.supply = 1.2;
  return levels;
}

PiModel sample_pi() {
  PiModel pi;
  pi.c1 = 1e-12;
  pi.c2 = 2e-12;
  pi.r = 500;
  pi.total = 3e-12;
  return pi;
}

TEST(Ceff, HandCalculationAtOnePoint) {
  // tau2 = 500 ohm * 2 pF = 1 ns. A transition of 1.2 ns gives |k_o| = 0.6 * 1.2 / 1.2 ns = 0.6 V/ns
  // and a falling window of (1 - 0.5) * 1.2 / 0.6 = 1 ns, so x = 1:
  // Ceff = 1 pF + 2 pF * (1 - (1 - e^-1)) = 1 pF + 2 pF * 0.36787944 = 1.73575888 pF
  EXPECT_NEAR(ceff_for_window(sample_pi(), 1e-9), 1.7357588823428847e-12, 1e-24);

  EdgeLookup lookup = [](double) { return EdgeTables{0.3e-9, 1.2e-9}; };
  CeffResult result = iterate_ceff(sample_pi(), lookup, 0, false, kit_levels(), "n", "A->Y");
  EXPECT_NEAR(result.ceff, 1.7357588823428847e-12, 1e-24);
  EXPECT_NEAR(result.estimate.window, 1e-9, 1e-21);
  EXPECT_EQ(result.passes, 2);
}

TEST(Ceff, ShortAndLongWindows) {
  // window far shorter than tau2: only C1 is seen; far longer: all of it
  EXPECT_NEAR(ceff_for_window(sample_pi(), 1e-15) / 1e-12, 1, 1e-5);
  EXPECT_NEAR(ceff_for_window(sample_pi(), 1e-3) / 3e-12, 1, 1e-5);
}

TEST(Ceff, LoopFollowsTheTables) {
  // transition grows with load, so Ceff settles where both agree; the result must be a fixed point
  EdgeLookup lookup = [](double load) { return EdgeTables{0.2e-9, 0.1e-9 + 0.4e3 * load}; };
  CeffResult result = iterate_ceff(sample_pi(), lookup, 0, true, kit_levels(), "n", "A->Y");
  LinearEstimate e = linear_estimate(0, 0.2e-9, 0.1e-9 + 0.4e3 * result.ceff, true, kit_levels());
  EXPECT_NEAR(ceff_for_window(sample_pi(), e.window) / result.ceff, 1, 2e-4);
  EXPECT_GT(result.passes, 1);
  EXPECT_NEAR(result.tables.transition, 0.1e-9 + 0.4e3 * result.ceff, 1e-22);
}

// lookups that ignore the load and return a transition per call, so every pass is scripted
struct Script {
  std::vector<double> transitions;
  size_t calls = 0;
  EdgeLookup lookup() {
    return [this](double) {
      double t = transitions.at(std::min(calls, transitions.size() - 1));
      ++calls;
      return EdgeTables{0.1e-9, t};
    };
  }
};

TEST(Ceff, ConvergingOnPassThirtyPasses) {
  // passes alternate between two transitions, pass 30 repeats pass 29
  Script script;
  for (int pass = 1; pass <= 29; ++pass) script.transitions.push_back(pass % 2 ? 0.5e-9 : 2e-9);
  script.transitions.push_back(script.transitions.back());
  CeffResult result = iterate_ceff(sample_pi(), script.lookup(), 0, false, kit_levels(), "n", "A->Y");
  EXPECT_EQ(result.passes, 30);
}

TEST(Ceff, NeedingPassThirtyOneFails) {
  Script script;
  for (int pass = 1; pass <= 30; ++pass) script.transitions.push_back(pass % 2 ? 0.5e-9 : 2e-9);
  script.transitions.push_back(script.transitions.back());
  try {
    iterate_ceff(sample_pi(), script.lookup(), 0, false, kit_levels(), "line_a", "A->Y fall");
    FAIL() << "no error";
  } catch (const Error& e) {
    std::string message = e.what();
    EXPECT_NE(message.find("line_a"), std::string::npos);
    EXPECT_NE(message.find("A->Y fall"), std::string::npos);
    EXPECT_NE(message.find("30 passes"), std::string::npos);
    // the last two values: pass 29 (0.5 ns) and pass 30 (2 ns)
    LinearEstimate short_edge = linear_estimate(0, 0.1e-9, 0.5e-9, false, kit_levels());
    LinearEstimate long_edge = linear_estimate(0, 0.1e-9, 2e-9, false, kit_levels());
    EXPECT_NE(message.find(fmt::format("{:.6g}", ceff_for_window(sample_pi(), short_edge.window))), std::string::npos);
    EXPECT_NE(message.find(fmt::format("{:.6g}", ceff_for_window(sample_pi(), long_edge.window))), std::string::npos);
  }
  EXPECT_EQ(script.calls, 30u);
}

// the transition at which pass 1 lands on a given Ceff, by bisection
double transition_for(double target) {
  double low = 1e-15;
  double high = 1.0;
  for (int i = 0; i < 400; ++i) {
    double middle = std::sqrt(low * high);
    LinearEstimate e = linear_estimate(0, 0.1e-9, middle, false, kit_levels());
    if (ceff_for_window(sample_pi(), e.window) < target) low = middle;
    else high = middle;
  }
  return std::sqrt(low * high);
}

double relative_change_of_pass_one(double transition) {
  LinearEstimate e = linear_estimate(0, 0.1e-9, transition, false, kit_levels());
  double ceff = ceff_for_window(sample_pi(), e.window);
  return std::abs(ceff - 3e-12) / ceff;
}

// the first look-up, with the last load index just below and just above C1 + C2
TEST(Ceff, FirstPassStartsNoHigherThanTheLastLoad) {
  for (double last : {2.999e-12, 3.001e-12}) {
    std::vector<double> loads;
    EdgeLookup lookup = [&loads](double load) {
      loads.push_back(load);
      return EdgeTables{0.3e-9, 1.2e-9};
    };
    CeffLimits limits;
    limits.last_load = last;
    iterate_ceff(sample_pi(), lookup, 0, false, kit_levels(), "n", "A->Y", limits);
    ASSERT_FALSE(loads.empty());
    EXPECT_DOUBLE_EQ(loads.front(), std::min(last, 3e-12));
  }
}

TEST(Ceff, ChangeJustBelowTheTolerance) {
  double t = transition_for(3e-12 / (1 + 0.99e-4));
  double change = relative_change_of_pass_one(t);
  ASSERT_GT(change, 0.98e-4);
  ASSERT_LT(change, 1e-4);
  Script script{{t, t}};
  CeffResult result = iterate_ceff(sample_pi(), script.lookup(), 0, false, kit_levels(), "n", "A->Y");
  EXPECT_EQ(result.passes, 1);
}

TEST(Ceff, ChangeJustAboveTheTolerance) {
  double t = transition_for(3e-12 / (1 + 1.01e-4));
  double change = relative_change_of_pass_one(t);
  ASSERT_GT(change, 1e-4);
  ASSERT_LT(change, 1.02e-4);
  Script script{{t, t}};
  CeffResult result = iterate_ceff(sample_pi(), script.lookup(), 0, false, kit_levels(), "n", "A->Y");
  EXPECT_EQ(result.passes, 2);
}

// the hand calculation's Ceff of 1.7357588823 pF against a last load index just above and just below half of it
TEST(Ceff, ConvergedJustInsideTwiceTheLastLoad) {
  const double ceff = 1.7357588823428847e-12;
  EdgeLookup lookup = [](double) { return EdgeTables{0.3e-9, 1.2e-9}; };
  CeffLimits limits;
  limits.last_load = 0.5 * ceff * (1 + 1e-4);
  CeffResult result = iterate_ceff(sample_pi(), lookup, 0, false, kit_levels(), "n", "A->Y", limits);
  EXPECT_NEAR(result.ceff, ceff, 1e-24);
}

TEST(Ceff, ConvergedJustPastTwiceTheLastLoadFails) {
  const double ceff = 1.7357588823428847e-12;
  EdgeLookup lookup = [](double) { return EdgeTables{0.3e-9, 1.2e-9}; };
  CeffLimits limits;
  limits.last_load = 0.5 * ceff * (1 - 1e-4);
  try {
    iterate_ceff(sample_pi(), lookup, 0, false, kit_levels(), "line_a", "A->Y fall", limits);
    FAIL() << "no error";
  } catch (const Error& e) {
    std::string message = e.what();
    EXPECT_NE(message.find("line_a"), std::string::npos) << message;
    EXPECT_NE(message.find("A->Y fall"), std::string::npos) << message;
    EXPECT_NE(message.find(fmt::format("{:.6g} F", ceff)), std::string::npos) << message;
  }
}

// a pass on the way may look up anywhere: here pass 1 lands at 2.5 times the last load and pass 2 inside
TEST(Ceff, PassBeyondTwiceTheLastLoadIsAllowed) {
  std::vector<double> loads;
  EdgeLookup lookup = [&loads](double load) {
    loads.push_back(load);
    return EdgeTables{0.3e-9, loads.size() == 1 ? 100e-9 : 1.2e-9};
  };
  CeffLimits limits;
  limits.last_load = 1.2e-12;
  CeffResult result = iterate_ceff(sample_pi(), lookup, 0, false, kit_levels(), "n", "A->Y", limits);
  ASSERT_GE(loads.size(), 2u);
  EXPECT_GT(loads[1], 2 * limits.last_load);
  EXPECT_NEAR(result.ceff, 1.7357588823428847e-12, 1e-24);
}

TEST(Ceff, NotANumberIsAnError) {
  PiModel pi = sample_pi();
  pi.c1 = std::nan("");
  EdgeLookup lookup = [](double) { return EdgeTables{0.1e-9, 1e-9}; };
  EXPECT_THROW(iterate_ceff(pi, lookup, 0, false, kit_levels(), "n", "A->Y"), Error);
}

}  // namespace
}  // namespace hop
