#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include <fmt/format.h>

#include "dcalc/ceff.h"
#include "dcalc/design.h"
#include "dcalc/stage.h"
#include "liberty/reader.h"
#include "net_fixtures.h"
#include "source_root.h"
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
  double inside = matched(estimate, levels, 1e-12, linear_driver(kVdd, r_inside), settled_input(false), clamped);
  EXPECT_FALSE(clamped);
  EXPECT_NEAR(inside, estimate.t50 - 0.99 * needed, 1e-13);

  double r_outside = 1.01 * needed / (1e-12 * std::log(0.9 / 0.55));
  auto chain = one_stage(linear_driver(kVdd, r_outside));
  MatchedStart outside = matched_handover(estimate, levels, 1e-12, driver_of(chain, estimate, settled_input(false)),
                                          window(estimate));
  EXPECT_TRUE(outside.clamped);
  EXPECT_DOUBLE_EQ(outside.time, earliest);
  EXPECT_EQ(outside.transients, 1);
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

// the search that the secant replaced: 48 halvings of [earliest start, t50], one lumped transient each
MatchedStart bisected(const LinearEstimate& estimate, const EdgeLevels& levels, double ceff, DriverModel driver,
                      const TransientOptions& options) {
  MatchedStart result;
  auto crossing = [&](double start) {
    ++result.transients;
    driver.handover = start;
    driver.output.start = estimate.ramp_start + (start - estimate.anchor);
    return lumped_crossing(driver, ceff, levels.output, options);
  };
  double early = estimate.ramp_start - 4 * estimate.window;
  double late = estimate.t50;
  if (crossing(early) > estimate.t50) {
    result.clamped = true;
    result.time = early;
    return result;
  }
  for (int pass = 0; pass < 48; ++pass) {
    double middle = 0.5 * (early + late);
    (crossing(middle) > estimate.t50 ? late : early) = middle;
  }
  result.time = 0.5 * (early + late);
  return result;
}

const Library& own_library() {
  static const Library library = read_liberty(kSourceRoot + "/liberty/hopdelay_typ.lib");
  return library;
}

// the arc from A of a cell in the own library into a lumped Ceff, set up as time_stage sets it up
struct CellSearch {
  LinearEstimate estimate;
  EdgeLevels levels;
  DriverModel driver;
  TransientOptions options;
  double ceff = 0;

  MatchedStart secant(int passes = kHandoverPasses) const {
    return matched_handover(estimate, levels, ceff, driver, options, passes);
  }
  MatchedStart halved() const { return bisected(estimate, levels, ceff, driver, options); }
};

CellSearch cell_search(const std::string& name, bool rising, double input_slew, double ceff) {
  const Library& library = own_library();
  const Cell* cell = library.cell(name);
  if (cell == nullptr) throw Error("no cell " + name + " in the own library");
  const TimingArc& arc = *receiver_arc(*cell, "A").arc;

  CellSearch search;
  search.ceff = ceff;
  search.levels = output_levels(library.header, rising);
  LookupCount count;
  EdgeTables tables = arc_lookup(arc, rising, input_slew, count)(ceff);
  search.estimate = linear_estimate(0, tables.delay, tables.transition, rising, search.levels);
  search.driver.output = Ramp{search.levels.supply, rising, search.estimate.ramp_start, search.estimate.slope};
  search.driver.stages = &arc.stages;
  search.driver.input = input_ramp(library.header, input_rises(arc, rising), input_slew, 0);
  search.options.end = search.estimate.t50 + 8 * tables.transition;
  return search;
}

struct SearchCase {
  const char* cell;
  bool rising;
  double input_slew;
  double ceff;
};

// fast and slow inputs, small and large loads, both edges, chains of one and two stages
const SearchCase kSearchCases[] = {
    {"sg13g2_inv_4", true, 10e-12, 20e-15},
    {"sg13g2_inv_4", false, 2e-9, 2e-12},
    {"sg13g2_inv_4", false, 8e-9, 5e-15},
    {"sg13g2_buf_8", true, 10e-12, 5e-15},
    {"sg13g2_buf_8", false, 10e-12, 8e-12},
};

TEST(MatchedHandover, SecantFindsTheBisectionsStartInAFewTransients) {
  for (const SearchCase& each : kSearchCases) {
    SCOPED_TRACE(fmt::format("{} {} {:g} s {:g} F", each.cell, each.rising ? "rise" : "fall", each.input_slew,
                             each.ceff));
    CellSearch search = cell_search(each.cell, each.rising, each.input_slew, each.ceff);
    MatchedStart secant = search.secant();
    MatchedStart halved = search.halved();
    EXPECT_FALSE(halved.clamped);
    EXPECT_FALSE(secant.clamped);
    EXPECT_NEAR(secant.time, halved.time, kHandoverTolerance);
    EXPECT_EQ(halved.transients, 49);
    EXPECT_LE(secant.transients, 16);
  }
}

// the crossing of a start relative to t50, the one figure the search reads
double miss(const CellSearch& search, double start) {
  DriverModel driver = search.driver;
  driver.handover = start;
  driver.output.start = search.estimate.ramp_start + (start - search.estimate.anchor);
  return lumped_crossing(driver, search.ceff, search.levels.output, search.options) - search.estimate.t50;
}

TEST(MatchedHandover, StartsLongBeforeTheInputDoNotDrawTheSearch) {
  // the Ceff and input slew of line100's w_inv4_1 fall, moved in time so that the earliest start crosses
  // 50 ps before t50
  CellSearch search = cell_search("sg13g2_inv_4", false, 1e-9, 9.4757417e-12);
  double earliest = search.estimate.ramp_start - 4 * search.estimate.window;
  double shift = miss(search, earliest) + 50e-12;
  for (double* time : {&search.estimate.t50, &search.estimate.anchor, &search.estimate.ramp_start,
                       &search.driver.output.start, &search.options.end}) {
    *time += shift;
  }
  earliest += shift;

  // the pin relaxes back to its rail before the input switches, so the crossing first falls with a later
  // start and only then rises through t50
  double first = miss(search, earliest);
  EXPECT_GT(first, -80e-12);
  EXPECT_LT(first, -20e-12);
  EXPECT_LT(miss(search, 0.5 * (earliest + search.estimate.t50)), first - 50e-12);

  // regula falsi between the two ends would creep along the early side here
  MatchedStart secant = search.secant();
  MatchedStart halved = search.halved();
  EXPECT_FALSE(secant.clamped);
  EXPECT_NEAR(secant.time, halved.time, kHandoverTolerance);
  EXPECT_LE(secant.transients, 8);
}

TEST(MatchedHandover, OnePassPastTheCapThrowsNamingTheCeff) {
  CellSearch search = cell_search("sg13g2_inv_4", false, 2e-9, 2e-12);
  MatchedStart needed = search.secant();
  ASSERT_GT(needed.transients, 2);
  EXPECT_EQ(search.secant(needed.transients).time, needed.time);
  try {
    search.secant(needed.transients - 1);
    ADD_FAILURE() << "a search one transient short of its need returned";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("lumped 2e-12 F"), std::string::npos) << error.what();
  }
}

TEST(MatchedHandover, LateEndThatNeverCrossesStillFindsTheExponential) {
  const double r = 2e3, c = 1e-12;
  EdgeLevels levels = odd_levels();
  LinearEstimate estimate = linear_estimate(0, 1.5e-9, 2e-9, true, levels);
  auto chain = one_stage(linear_driver(kVdd, r));
  TransientOptions options;
  // from the anchor level the exponential needs 0.49 RC to the threshold, and the window ends at 0.3 RC
  options.end = estimate.t50 + 0.3 * r * c;
  MatchedStart start = matched_handover(estimate, levels, c, driver_of(chain, estimate, settled_input(false)), options);
  EXPECT_FALSE(start.clamped);
  EXPECT_NEAR(start.time, estimate.t50 - r * c * std::log(0.9 / 0.55), 1e-13);
}

TEST(MatchedHandover, ThresholdBelowTheAnchorLevelStaysAtT50) {
  EdgeLevels levels = odd_levels();
  levels.output = 0.05;
  LinearEstimate estimate = linear_estimate(0, 1.5e-9, 2e-9, true, levels);
  auto chain = one_stage(linear_driver(kVdd, 2e3));
  MatchedStart start = matched_handover(estimate, levels, 1e-12, driver_of(chain, estimate, settled_input(false)),
                                        window(estimate));
  EXPECT_FALSE(start.clamped);
  EXPECT_EQ(start.time, estimate.t50);
  EXPECT_EQ(start.transients, 2);
}

TEST(MatchedHandover, GarbledCeffOrWindowIsAnError) {
  EdgeLevels levels = odd_levels();
  LinearEstimate estimate = linear_estimate(0, 1.5e-9, 2e-9, true, levels);
  auto chain = one_stage(linear_driver(kVdd, 2e3));
  DriverModel driver = driver_of(chain, estimate, settled_input(false));
  for (double ceff : {0.0, -1e-12, std::nan(""), HUGE_VAL}) {
    EXPECT_THROW(matched_handover(estimate, levels, ceff, driver, window(estimate)), Error) << ceff;
  }
  LinearEstimate flat = estimate;
  flat.window = 0;
  EXPECT_THROW(matched_handover(flat, levels, 1e-12, driver, window(estimate)), Error);
  flat.window = std::nan("");
  EXPECT_THROW(matched_handover(flat, levels, 1e-12, driver, window(estimate)), Error);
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
