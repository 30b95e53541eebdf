#include <gtest/gtest.h>

#include <cmath>

#include "dcalc/ceff.h"
#include "dcalc/stage.h"
#include "net_fixtures.h"
#include "util/error.h"

namespace hop {
namespace {

constexpr double kVdd = 1.2;

// I = (rail - V) / R whatever the input, so the lumped start is an RC exponential
DcCurrent linear_driver(double rail, double r) {
  DcCurrent table;
  table.input_voltage = {0, kVdd};
  table.output_voltage = {0, 0.6, kVdd};
  for (int i = 0; i < 2; ++i) {
    for (double vout : table.output_voltage) table.current.push_back((rail - vout) / r);
  }
  return table;
}

EdgeLevels odd_levels() {
  EdgeLevels levels;
  levels.output = 0.45;
  levels.lower = 0.3;
  levels.upper = 0.7;
  levels.derate = 1;
  levels.supply = kVdd;
  return levels;
}

Ramp settled_input(bool rising) { return Ramp{kVdd, rising, -1e-9, kVdd / 1e-12}; }

DriverModel driver_of(const std::vector<StageModel>& chain, const LinearEstimate& estimate, const Ramp& input) {
  DriverModel driver;
  driver.output = Ramp{kVdd, estimate.rising, estimate.ramp_start, estimate.slope};
  driver.stages = &chain;
  driver.input = input;
  return driver;
}

TransientOptions window(const LinearEstimate& estimate) {
  TransientOptions options;
  options.end = estimate.t50 + 40 * estimate.window;
  return options;
}

double matched(const LinearEstimate& estimate, const EdgeLevels& levels, double c, const DcCurrent& table,
               const Ramp& input, bool& clamped) {
  auto chain = one_stage(table);
  MatchedStart start = matched_handover(estimate, levels, c, driver_of(chain, estimate, input), window(estimate));
  clamped = start.clamped;
  return start.time;
}

TEST(MatchedHandover, RisingAgainstTheExponential) {
  const double r = 2e3, c = 1e-12;
  EdgeLevels levels = odd_levels();
  LinearEstimate estimate = linear_estimate(0, 1.5e-9, 2e-9, true, levels);
  bool clamped = true;
  double start = matched(estimate, levels, c, linear_driver(kVdd, r), settled_input(false), clamped);

  // from 0.1 V to 0.45 V of the supply: R C ln(0.9 / 0.55) before t50
  EXPECT_FALSE(clamped);
  EXPECT_NEAR(start, estimate.t50 - r * c * std::log(0.9 / 0.55), 1e-13);
}

TEST(MatchedHandover, FallingAgainstTheExponential) {
  const double r = 3e3, c = 0.5e-12;
  EdgeLevels levels = odd_levels();
  LinearEstimate estimate = linear_estimate(0, 1.2e-9, 1.6e-9, false, levels);
  bool clamped = true;
  double start = matched(estimate, levels, c, linear_driver(0, r), settled_input(true), clamped);

  // from 0.9 V to 0.45 V of the supply: R C ln 2
  EXPECT_FALSE(clamped);
  EXPECT_NEAR(start, estimate.t50 - r * c * std::log(2.0), 1e-13);
}

TEST(MatchedHandover, TooWeakADriverIsClampedJustPastTheSearch) {
  EdgeLevels levels = odd_levels();
  LinearEstimate estimate = linear_estimate(0, 1e-9, 1e-9, true, levels);
  double earliest = estimate.ramp_start - 4 * estimate.window;
  double needed = estimate.t50 - earliest;

  // a driver whose lumped crossing needs just less than the search span is found, just more is clamped
  bool clamped = true;
  double r_inside = 0.99 * needed / (1e-12 * std::log(0.9 / 0.55));
  matched(estimate, levels, 1e-12, linear_driver(kVdd, r_inside), settled_input(false), clamped);
  EXPECT_FALSE(clamped);

  double r_outside = 1.01 * needed / (1e-12 * std::log(0.9 / 0.55));
  double start = matched(estimate, levels, 1e-12, linear_driver(kVdd, r_outside), settled_input(false), clamped);
  EXPECT_TRUE(clamped);
  EXPECT_DOUBLE_EQ(start, earliest);
}

TEST(MatchedHandover, TableThatNeverCrossesIsAnError) {
  EdgeLevels levels = odd_levels();
  LinearEstimate estimate = linear_estimate(0, 1e-9, 1e-9, true, levels);
  bool clamped = false;
  // a driver that settles at 0.3 V never reaches the 0.45 threshold
  EXPECT_THROW(matched(estimate, levels, 1e-12, linear_driver(0.3, 1e3), settled_input(false), clamped),
               Error);
}

TEST(MatchedHandover, OwnNodeCapacitanceAddsToTheLoad) {
  const double r = 2e3, c = 1e-12, own = 0.25e-12;
  EdgeLevels levels = odd_levels();
  LinearEstimate estimate = linear_estimate(0, 1.5e-9, 2e-9, true, levels);
  auto chain = one_stage(linear_driver(kVdd, r));
  chain[0].node_cap_rise = own;
  chain[0].node_cap_fall = 4 * own;
  bool clamped = true;
  MatchedStart found = matched_handover(estimate, levels, c, driver_of(chain, estimate, settled_input(false)),
                                        window(estimate));
  double start = found.time;
  clamped = found.clamped;

  // the rising edge takes node_cap_rise, not the falling value
  EXPECT_NEAR(start, estimate.t50 - r * (c + own) * std::log(0.9 / 0.55), 1e-13);
}

TEST(MatchedHandover, NameParses) {
  EXPECT_EQ(parse_handover("matched"), Handover::matched);
  EXPECT_STREQ(handover_name(Handover::matched), "matched");
  EXPECT_EQ(parse_handover("input"), Handover::input);
  EXPECT_STREQ(handover_name(Handover::input), "input");
  EXPECT_EQ(StageOptions().handover, Handover::input);
  EXPECT_THROW(parse_handover("Input"), Error);
}

}  // namespace
}  // namespace hop
