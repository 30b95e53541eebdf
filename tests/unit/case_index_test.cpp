#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "case_fixtures.h"
#include "cases/case.h"

namespace {

// one segment of 100 ohm and 0.2 pF with a 10 fF receiver pin at its far end, so the total is
// 0.21 pF and the far end's Elmore delay 100 ohm x (0.1 pF + 10 fF) = 11 ps
constexpr double kTotal = 0.21e-12;
constexpr double kElmore = 11e-12;

hop::Case one_segment_case(double input_slew) {
  std::string text = fmt::format(R"(name = "short"
input_slews_ns = [{:g}]

[line]
resistance_ohm = 100
capacitance_pf = 0.2
segments = 1
taps = ["1"]

[receivers]
load_pf = 0.01

[[driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"
)",
                                 input_slew * 1e9);
  return hop::parse_case(text, "short.toml");
}

// the check adds the line's 20-80% time ln(4) x Elmore to the driver's in quadrature
double predicted_slew(double driver_transition) {
  double line = std::log(4.0) * kElmore;
  return std::sqrt(driver_transition * driver_transition + line * line);
}

struct Index {
  double low = 0;
  double high = 0;
};

hop::Table2 flat_table(Index slews, Index loads, double value) {
  hop::Table2 table;
  table.index_1 = {slews.low, slews.high};
  table.index_2 = {loads.low, loads.high};
  table.values.assign(4, value);
  return table;
}

const Index kWideSlews{1e-12, 10e-9};
const Index kWideLoads{1e-15, 10e-12};

hop::Library library_of(const hop::Table2& delay, const hop::Table2& rise_transition,
                        const hop::Table2& fall_transition) {
  hop::TimingArc arc;
  arc.related_pin = "A";
  arc.cell_rise = arc.cell_fall = delay;
  arc.rise_transition = rise_transition;
  arc.fall_transition = fall_transition;
  return one_arc_library(arc);
}

// every table on the same index, with the given transitions
hop::Library library_with(Index slews, Index loads, double rise_transition, double fall_transition) {
  return library_of(flat_table(slews, loads, 50e-12), flat_table(slews, loads, rise_transition),
                    flat_table(slews, loads, fall_transition));
}

TEST(CaseIndex, LoadJustInsideAndJustPastBothEnds) {
  hop::Case design = one_segment_case(100e-12);
  auto check = [&](Index loads) {
    return hop::check_case_against_library(design, library_with(kWideSlews, loads, 50e-12, 50e-12));
  };

  // the receivers' own 10 fF loads lie below both low ends
  auto inside = check({kTotal * (1 - 1e-6), 1e-12});
  ASSERT_EQ(inside.size(), 1u);
  EXPECT_NE(inside[0].find("receiver output net of 0.01 pF"), std::string::npos) << inside[0];
  auto low = check({kTotal * (1 + 1e-6), 1e-12});
  ASSERT_EQ(low.size(), 2u);
  EXPECT_NE(low[0].find("total 0.21 pF lies outside the load index"), std::string::npos) << low[0];
  EXPECT_NE(low[1].find("receiver output net of 0.01 pF lies outside the load index"), std::string::npos) << low[1];

  EXPECT_TRUE(check({1e-15, kTotal * (1 + 1e-6)}).empty());
  auto high = check({1e-15, kTotal * (1 - 1e-6)});
  ASSERT_EQ(high.size(), 1u);
  EXPECT_NE(high[0].find("total 0.21 pF lies outside the load index"), std::string::npos) << high[0];
}

TEST(CaseIndex, InputSlewJustInsideAndJustPastBothEnds) {
  // with 20 ps in and a 200 ps driver the sink slews about 200.6 ps, so the input slew is the least
  hop::Case slow_driver = one_segment_case(20e-12);
  auto check_low = [&](double low) {
    return hop::check_case_against_library(slow_driver, library_with({low, 1e-9}, kWideLoads, 200e-12, 200e-12));
  };
  EXPECT_TRUE(check_low(20e-12 * (1 - 1e-6)).empty());
  auto low = check_low(20e-12 * (1 + 1e-6));
  ASSERT_EQ(low.size(), 1u);
  EXPECT_NE(low[0].find("input slew 0.02 ns lies outside the slew index"), std::string::npos) << low[0];

  // with 100 ps in and a 20 ps driver the sink slews about 25.2 ps, so the input slew is the greatest
  hop::Case fast_driver = one_segment_case(100e-12);
  auto check_high = [&](double high) {
    return hop::check_case_against_library(fast_driver, library_with({10e-12, high}, kWideLoads, 20e-12, 20e-12));
  };
  EXPECT_TRUE(check_high(100e-12 * (1 + 1e-6)).empty());
  auto high = check_high(100e-12 * (1 - 1e-6));
  ASSERT_EQ(high.size(), 1u);
  EXPECT_NE(high[0].find("input slew 0.1 ns lies outside the slew index"), std::string::npos) << high[0];
}

TEST(CaseIndex, SinkSlewJustInsideAndJustPastTheLowEndInBothOrders) {
  // with 100 ps in, drivers of 20 ps and 30 ps give sinks of about 25.2 ps and 33.7 ps
  hop::Case design = one_segment_case(100e-12);
  const double least = predicted_slew(20e-12);
  for (bool rise_faster : {true, false}) {
    auto check = [&](double low) {
      double rise = rise_faster ? 20e-12 : 30e-12;
      double fall = rise_faster ? 30e-12 : 20e-12;
      return hop::check_case_against_library(design, library_with({low, 1e-9}, kWideLoads, rise, fall));
    };
    EXPECT_TRUE(check(least * (1 - 1e-6)).empty()) << rise_faster;
    auto past = check(least * (1 + 1e-6));
    ASSERT_EQ(past.size(), 1u) << rise_faster;
    EXPECT_NE(past[0].find(fmt::format("predicted slew {:.4g} ns at r_inv4_0p1_1/A", least * 1e9)), std::string::npos)
        << past[0];
  }
}

TEST(CaseIndex, SinkSlewJustInsideAndJustPastTheHighEndInBothOrders) {
  // with 20 ps in, drivers of 200 ps and 150 ps give sinks of about 200.6 ps and 150.8 ps
  hop::Case design = one_segment_case(20e-12);
  const double greatest = predicted_slew(200e-12);
  for (bool rise_slower : {true, false}) {
    auto check = [&](double high) {
      double rise = rise_slower ? 200e-12 : 150e-12;
      double fall = rise_slower ? 150e-12 : 200e-12;
      return hop::check_case_against_library(design, library_with({10e-12, high}, kWideLoads, rise, fall));
    };
    EXPECT_TRUE(check(greatest * (1 + 1e-6)).empty()) << rise_slower;
    auto past = check(greatest * (1 - 1e-6));
    ASSERT_EQ(past.size(), 1u) << rise_slower;
    EXPECT_NE(past[0].find(fmt::format("predicted slew {:.4g} ns at r_inv4_0p02_1/A", greatest * 1e9)),
              std::string::npos)
        << past[0];
  }
}

TEST(CaseIndex, NarrowestTableSetsTheRangeInBothOrders) {
  // one table stops just short of the 100 ps input slew or of the 0.21 pF total, and it is either the
  // first table checked or the last
  hop::Case design = one_segment_case(100e-12);
  hop::Table2 wide = flat_table(kWideSlews, kWideLoads, 20e-12);
  hop::Table2 short_slew = flat_table({10e-12, 100e-12 * (1 - 1e-6)}, kWideLoads, 20e-12);
  hop::Table2 short_load = flat_table(kWideSlews, {1e-15, kTotal * (1 - 1e-6)}, 20e-12);
  for (bool narrow_first : {true, false}) {
    auto check = [&](const hop::Table2& narrow) {
      return hop::check_case_against_library(design, narrow_first ? library_of(narrow, wide, wide)
                                                                  : library_of(wide, wide, narrow));
    };
    auto slew = check(short_slew);
    ASSERT_EQ(slew.size(), 1u) << narrow_first;
    EXPECT_NE(slew[0].find("input slew 0.1 ns"), std::string::npos) << slew[0];
    auto load = check(short_load);
    ASSERT_EQ(load.size(), 1u) << narrow_first;
    EXPECT_NE(load[0].find("load index"), std::string::npos) << load[0];
  }
}

TEST(CaseIndex, EveryNetIsCheckedInBothOrders) {
  // totals of 0.51 pF on near and 1.02 pF on far; a load index that stops just short of one of them.
  // The receivers' own loads of 10 fF and 20 fF lie below such an index and are left out here.
  hop::Case design = hop::parse_case(two_net_case, "pair.toml");
  auto check = [&](Index loads) {
    std::vector<std::string> ceff;
    for (const auto& problem :
         hop::check_case_against_library(design, library_with(kWideSlews, loads, 50e-12, 50e-12))) {
      if (problem.find("receiver output net") == std::string::npos) ceff.push_back(problem);
    }
    return ceff;
  };
  EXPECT_TRUE(check({0.51e-12 * (1 - 1e-6), 1.02e-12 * (1 + 1e-6)}).empty());

  auto far = check({1e-15, 1.02e-12 * (1 - 1e-6)});
  ASSERT_EQ(far.size(), 2u);
  EXPECT_NE(far[0].find("stage d_far_inv4_0p1: Ceff up to the total 1.02 pF"), std::string::npos) << far[0];
  EXPECT_NE(far[1].find("stage d_far_inv4_1: Ceff up to the total 1.02 pF"), std::string::npos) << far[1];

  auto near = check({0.51e-12 * (1 + 1e-6), 10e-12});
  ASSERT_EQ(near.size(), 1u);
  EXPECT_NE(near[0].find("stage d_near_inv4_0p1: Ceff up to the total 0.51 pF"), std::string::npos) << near[0];
}

TEST(CaseIndex, ReceiverWireJustInsideAndJustPastBothEnds) {
  // the receivers' output nets hold the wire and the 10 fF load, 0.07 pF or 0.51 pF, apart from the
  // driver's total of 0.21 pF
  auto wired = [](double wire_pf) {
    std::string text = fmt::format(R"(name = "short"
input_slews_ns = [0.1]

[line]
resistance_ohm = 100
capacitance_pf = 0.2
segments = 1
taps = ["1"]

[receivers]
load_pf = 0.01
wire_ohm = 300
wire_pf = {:g}
wire_segments = 3

[[driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"
)",
                                   wire_pf);
    return hop::parse_case(text, "wired.toml");
  };
  auto check = [](const hop::Case& design, Index loads) {
    return hop::check_case_against_library(design, library_with(kWideSlews, loads, 50e-12, 50e-12));
  };

  const hop::Case light = wired(0.06);
  EXPECT_TRUE(check(light, {0.07e-12 * (1 - 1e-6), 1e-12}).empty());
  auto low = check(light, {0.07e-12 * (1 + 1e-6), 1e-12});
  ASSERT_EQ(low.size(), 1u);
  EXPECT_NE(low[0].find("stage d_inv4_0p1: receiver output net of 0.07 pF lies outside the load index"),
            std::string::npos)
      << low[0];

  const hop::Case heavy = wired(0.5);
  EXPECT_TRUE(check(heavy, {1e-15, 0.51e-12 * (1 + 1e-6)}).empty());
  auto high = check(heavy, {1e-15, 0.51e-12 * (1 - 1e-6)});
  ASSERT_EQ(high.size(), 1u);
  EXPECT_NE(high[0].find("receiver output net of 0.51 pF lies outside the load index"), std::string::npos) << high[0];
}

TEST(CaseIndex, ArcWithoutTablesIsAProblem) {
  hop::Case design = one_segment_case(100e-12);
  hop::Table2 none;
  auto problems = hop::check_case_against_library(design, library_of(none, none, none));
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems[0].find("has no tables for A -> Y"), std::string::npos) << problems[0];
}

}  // namespace
