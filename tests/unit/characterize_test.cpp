#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>

#include "characterize/characterize.h"
#include "util/error.h"

namespace fs = std::filesystem;

namespace {

hop::Tolerance tolerance() { return {0.03, 1e-12}; }

TEST(Allowance, ErrorJustPastThreePercentCounts) {
  EXPECT_TRUE(hop::exceeds(1.0301e-9, 1e-9, tolerance()));
  EXPECT_FALSE(hop::exceeds(1.0299e-9, 1e-9, tolerance()));
  EXPECT_TRUE(hop::exceeds(0.9699e-9, 1e-9, tolerance()));
  EXPECT_FALSE(hop::exceeds(0.9701e-9, 1e-9, tolerance()));
}

TEST(Allowance, PicosecondFloor) {
  // 9% of 10 ps is under the 1 ps floor
  EXPECT_FALSE(hop::exceeds(10.9e-12, 10e-12, tolerance()));
  EXPECT_TRUE(hop::exceeds(11.1e-12, 10e-12, tolerance()));
}

TEST(Midpoints, AlongBothAxesAndCentres) {
  hop::Grid grid{{1e-9, 3e-9, 4e-9}, {1e-12, 5e-12}};
  auto mids = hop::midpoints(grid);
  ASSERT_EQ(mids.size(), 2u * 2 + 3u * 1 + 2u * 1);
  EXPECT_DOUBLE_EQ(mids.front().point.slew, 2e-9);
  EXPECT_DOUBLE_EQ(mids.back().point.slew, 3.5e-9);
  EXPECT_DOUBLE_EQ(mids.back().point.load, 3e-12);
}

// tables of 100 ps everywhere on a 2 by 2 grid; the centre is measured at the given delays
std::array<hop::Table2, 4> flat_tables() {
  std::array<hop::Table2, 4> tables;
  for (auto& t : tables) t = {{1e-9, 3e-9}, {1e-12, 5e-12}, std::vector<double>(4, 100e-12)};
  return tables;
}

hop::PointResult measured_at(double cell_rise, double cell_fall) { return {cell_rise, cell_fall, 100e-12, 100e-12, 0, 0}; }

TEST(MidpointCheck, JustPastTheAllowanceCounts) {
  auto mids = hop::midpoints({{1e-9, 3e-9}, {1e-12, 5e-12}});
  std::vector<hop::PointResult> inside(mids.size(), measured_at(100e-12, 100e-12));
  // the look-up gives 100 ps: 97.05 ps is 3.04% off, 97.1 ps 2.99%
  inside[4] = measured_at(97.1e-12, 100e-12);
  auto check = hop::check_midpoints(flat_tables(), mids, inside, tolerance());
  EXPECT_EQ(check.failing, 0u);
  auto past = inside;
  past[4] = measured_at(97.05e-12, 100e-12);
  check = hop::check_midpoints(flat_tables(), mids, past, tolerance());
  EXPECT_EQ(check.failing, 1u);
  EXPECT_GT(check.worst, 1);
  EXPECT_NE(check.worst_text.find("cell_rise at 2 ns, 3 pF"), std::string::npos) << check.worst_text;
}

TEST(MidpointCheck, WorstInBothOrders) {
  auto mids = hop::midpoints({{1e-9, 3e-9}, {1e-12, 5e-12}});
  std::vector<hop::PointResult> first(mids.size(), measured_at(100e-12, 100e-12));
  auto second = first;
  first[0] = measured_at(90e-12, 100e-12);   // cell_rise 11.1% off at the first midpoint
  first[3] = measured_at(100e-12, 80e-12);   // cell_fall 25% off at the fourth
  second[0] = measured_at(100e-12, 80e-12);
  second[3] = measured_at(90e-12, 100e-12);
  auto a = hop::check_midpoints(flat_tables(), mids, first, tolerance());
  auto b = hop::check_midpoints(flat_tables(), mids, second, tolerance());
  EXPECT_EQ(a.failing, 2u);
  EXPECT_EQ(b.failing, 2u);
  EXPECT_NEAR(a.worst, 20e-12 / (0.03 * 80e-12), 1e-9);
  EXPECT_DOUBLE_EQ(a.worst, b.worst);
  EXPECT_EQ(a.worst_text.rfind("cell_fall", 0), 0u) << a.worst_text;
  EXPECT_EQ(b.worst_text.rfind("cell_fall", 0), 0u) << b.worst_text;
}

TEST(MidpointCheck, MissingOrGarbledResultFails) {
  auto mids = hop::midpoints({{1e-9, 3e-9}, {1e-12, 5e-12}});
  std::vector<hop::PointResult> results(mids.size() - 1, measured_at(100e-12, 100e-12));
  EXPECT_THROW(hop::check_midpoints(flat_tables(), mids, results, tolerance()), hop::Error);
  results.push_back(measured_at(std::nan(""), 100e-12));
  EXPECT_THROW(hop::check_midpoints(flat_tables(), mids, results, tolerance()), hop::Error);
}

TEST(Candidates, EndsAndPreferredNumbersBetween) {
  auto axis = hop::candidate_axis(0.01e-9, 12e-9, 1e-9);
  ASSERT_EQ(axis.size(), 32u);
  EXPECT_DOUBLE_EQ(axis.front(), 0.01e-9);
  EXPECT_DOUBLE_EQ(axis[1], 0.0125e-9);
  EXPECT_DOUBLE_EQ(axis[5], 0.0315e-9);
  EXPECT_DOUBLE_EQ(axis[axis.size() - 2], 10e-9);
  EXPECT_DOUBLE_EQ(axis.back(), 12e-9);
  EXPECT_TRUE(std::is_sorted(axis.begin(), axis.end()));

  // ends off the series are kept as given
  auto loads = hop::candidate_axis(0.0011e-12, 0.0017e-12, 1e-12);
  ASSERT_EQ(loads.size(), 4u);
  EXPECT_DOUBLE_EQ(loads[1], 0.00125e-12);
  EXPECT_DOUBLE_EQ(loads[2], 0.0016e-12);

  EXPECT_THROW(hop::candidate_axis(2e-9, 1e-9, 1e-9), hop::Error);
  EXPECT_THROW(hop::candidate_axis(0, 1e-9, 1e-9), hop::Error);
}

// one surface for all four figures, seconds, from slew and load in ns and pF
template <typename F>
hop::Figures figures_of(const hop::Grid& grid, F surface) {
  hop::Figures figures;
  for (auto& f : figures) {
    for (double s : grid.slews) {
      for (double c : grid.loads) f.push_back(surface(s * 1e9, c * 1e12));
    }
  }
  return figures;
}

hop::Grid ns_pf(std::vector<double> slews, std::vector<double> loads) {
  for (auto& s : slews) s *= 1e-9;
  for (auto& c : loads) c *= 1e-12;
  return {slews, loads};
}

TEST(Placement, ExcessByHand) {
  // 100, 110 and 140 ps at 0, 1 and 2 ns: the ends give 120 ps at 1 ns, 10 ps over an allowance of 3.3 ps
  auto candidates = ns_pf({0.5, 1, 2}, {0.1, 1});
  auto figures = figures_of(candidates, [](double s, double) { return s == 0.5 ? 100e-12 : s == 1 ? 110e-12 : 140e-12; });
  figures[1].assign(figures[1].size(), 50e-12);
  auto grid = ns_pf({0.5, 2}, {0.1, 1});
  // 0.5 to 2 ns: 1 ns lies a third of the way, so the look-up gives 113.33 ps
  EXPECT_NEAR(hop::placement_excess(candidates, figures, grid, tolerance()), (113.3333 - 110) / 3.3, 1e-3);
  EXPECT_DOUBLE_EQ(hop::placement_excess(candidates, figures, candidates, tolerance()), 0);
}

TEST(Placement, ExcessMatchesTheLibraryLookUpOffTheGrid) {
  // corners all differ; the candidates between the grid's values lie off it in both axes and in its last interval
  auto candidates = ns_pf({0.1, 0.2, 0.4, 0.7, 1, 1.6, 2}, {0.01, 0.03, 0.1, 0.2, 0.5, 1});
  auto surface = [](double s, double c) { return 1e-10 * (1 + std::pow(s, 1.5) + 0.3 * c * c + 0.2 * s * c); };
  auto figures = figures_of(candidates, surface);
  auto grid = ns_pf({0.1, 0.4, 1, 2}, {0.01, 0.1, 1});
  hop::Table2 table;
  table.index_1 = grid.slews;
  table.index_2 = grid.loads;
  for (double s : grid.slews) {
    for (double c : grid.loads) table.values.push_back(surface(s * 1e9, c * 1e12));
  }
  double expected = 0;
  for (double s : candidates.slews) {
    for (double c : candidates.loads) {
      double value = surface(s * 1e9, c * 1e12);
      expected = std::max(expected, hop::excess(hop::lookup(table, s, c), value, tolerance()));
    }
  }
  EXPECT_GT(expected, 0.1);
  EXPECT_NEAR(hop::placement_excess(candidates, figures, grid, tolerance()), expected, 1e-9);
}

TEST(Placement, PutsTheMiddleSlewOnTheBend) {
  // a bend at 6 ns, off the middle of the candidates; three slews and two loads reproduce the surface exactly
  auto candidates = ns_pf({1, 2, 3, 4, 5, 6, 7, 8, 9}, {0.1, 0.3, 1, 3});
  auto figures = figures_of(candidates, [](double s, double c) { return 1e-10 * (1 + std::abs(s - 6) + c); });
  auto placed = hop::place_grid(candidates, figures, tolerance(), 6);
  EXPECT_EQ(placed.grid.slews, ns_pf({1, 6, 9}, {}).slews);
  EXPECT_EQ(placed.grid.loads, ns_pf({}, {0.1, 3}).loads);
  EXPECT_NEAR(placed.excess, 0, 1e-9);
}

TEST(Placement, PutsTheMiddleLoadOnTheBendWithTheAxesSwapped) {
  auto candidates = ns_pf({0.1, 0.3, 1, 3}, {1, 2, 3, 4, 5, 6, 7, 8, 9});
  auto figures = figures_of(candidates, [](double s, double c) { return 1e-10 * (1 + std::abs(c - 6) + s); });
  auto placed = hop::place_grid(candidates, figures, tolerance(), 6);
  EXPECT_EQ(placed.grid.slews, ns_pf({0.1, 3}, {}).slews);
  EXPECT_EQ(placed.grid.loads, ns_pf({}, {1, 6, 9}).loads);
}

TEST(Placement, EqualErrorsTakeTheFewestPoints) {
  // a bilinear surface is exact on any grid, so every split ties at zero
  auto candidates = ns_pf({0.1, 0.3, 1, 3}, {0.1, 0.3, 1, 3});
  auto figures = figures_of(candidates, [](double s, double c) { return 1e-10 * (1 + s + 2 * c + 0.5 * s * c); });
  auto placed = hop::place_grid(candidates, figures, tolerance(), 16);
  EXPECT_EQ(placed.grid.slews.size(), 2u);
  EXPECT_EQ(placed.grid.loads.size(), 2u);
}

TEST(Placement, KeepsTheBudgetAndBothEnds) {
  auto candidates = ns_pf({0.01, 0.03, 0.1, 0.3, 1, 3, 10}, {0.001, 0.01, 0.1, 1, 10});
  auto figures = figures_of(candidates, [](double s, double c) { return 1e-11 * (1 + std::sqrt(s) * 30 + 40 * c + std::log1p(s * c)); });
  for (size_t budget : {4u, 5u, 9u, 12u, 20u}) {
    auto placed = hop::place_grid(candidates, figures, tolerance(), budget);
    EXPECT_LE(placed.grid.slews.size() * placed.grid.loads.size(), budget);
    EXPECT_EQ(placed.grid.slews.front(), candidates.slews.front());
    EXPECT_EQ(placed.grid.slews.back(), candidates.slews.back());
    EXPECT_EQ(placed.grid.loads.front(), candidates.loads.front());
    EXPECT_EQ(placed.grid.loads.back(), candidates.loads.back());
    EXPECT_DOUBLE_EQ(placed.excess, hop::placement_excess(candidates, figures, placed.grid, tolerance()));
  }
  auto all = hop::place_grid(candidates, figures, tolerance(), 35);
  EXPECT_NEAR(all.excess, 0, 1e-9);
}

TEST(Placement, SlewChoiceEqualsTheBestOfEverySubset) {
  // with two load candidates only the slews are chosen, so the programme must find the best three of seven
  auto candidates = ns_pf({0.1, 0.2, 0.35, 0.5, 0.8, 1.3, 2}, {0.01, 1});
  auto surface = [](double s, double c) { return 1e-10 * (1 + std::pow(s, 0.6) * (1 + c) + 0.4 * std::exp(-3 * s)); };
  auto figures = figures_of(candidates, surface);
  double least = 1e300;
  for (size_t middle = 1; middle + 1 < candidates.slews.size(); ++middle) {
    hop::Grid grid{{candidates.slews.front(), candidates.slews[middle], candidates.slews.back()}, candidates.loads};
    least = std::min(least, hop::placement_excess(candidates, figures, grid, tolerance()));
  }
  auto placed = hop::place_grid(candidates, figures, tolerance(), 6);
  ASSERT_EQ(placed.grid.slews.size(), 3u);
  EXPECT_DOUBLE_EQ(placed.excess, least);
}

TEST(Placement, ThreeByThreeEqualsTheBestOfEverySubset) {
  // both axes chosen; every 3 by 3 grid with its ends kept is tried by brute force
  auto candidates = ns_pf({0.05, 0.1, 0.2, 0.4, 0.8, 1.6}, {0.005, 0.02, 0.05, 0.1, 0.4, 1});
  auto surface = [](double s, double c) {
    return 1e-10 * (0.2 + std::pow(s, 0.7) + 2 * c + 0.5 * std::sqrt(s * c) + 0.3 * std::exp(-4 * s - 3 * c));
  };
  auto figures = figures_of(candidates, surface);
  double least = 1e300;
  for (size_t i = 1; i + 1 < candidates.slews.size(); ++i) {
    for (size_t j = 1; j + 1 < candidates.loads.size(); ++j) {
      hop::Grid grid{{candidates.slews.front(), candidates.slews[i], candidates.slews.back()},
                     {candidates.loads.front(), candidates.loads[j], candidates.loads.back()}};
      least = std::min(least, hop::placement_excess(candidates, figures, grid, tolerance()));
    }
  }
  // splits of 9 points: 2 by 4, 3 by 3 and 4 by 2; the best of them is no worse than the best 3 by 3
  auto placed = hop::place_grid(candidates, figures, tolerance(), 9);
  EXPECT_LE(placed.excess, least + 1e-9);
}

TEST(Placement, MissingOrGarbledInputFails) {
  auto candidates = ns_pf({0.1, 0.3, 1}, {0.1, 1});
  auto figures = figures_of(candidates, [](double s, double c) { return 1e-10 * (s + c); });
  EXPECT_THROW(hop::place_grid(candidates, figures, tolerance(), 3), hop::Error);
  auto short_figures = figures;
  short_figures[2].pop_back();
  EXPECT_THROW(hop::place_grid(candidates, short_figures, tolerance(), 6), hop::Error);
  auto nan_figures = figures;
  nan_figures[3][1] = std::nan("");
  EXPECT_THROW(hop::place_grid(candidates, nan_figures, tolerance(), 6), hop::Error);
  EXPECT_THROW(hop::place_grid(ns_pf({0.1}, {0.1, 1}), figures, tolerance(), 6), hop::Error);
  // a grid off the candidates or without an end
  EXPECT_THROW(hop::placement_excess(candidates, figures, ns_pf({0.1, 0.5, 1}, {0.1, 1}), tolerance()), hop::Error);
  EXPECT_THROW(hop::placement_excess(candidates, figures, ns_pf({0.1, 0.3}, {0.1, 1}), tolerance()), hop::Error);
}

const char* good_points =
    "tdf = 1 targ= 2\n"
    "point 0 1.1E-10 1.2E-10 2.1E-10 2.2E-10 -1.5E-14 1.5E-14\n"
    "point 1 3.1E-10 3.2E-10 4.1E-10 4.2E-10 -1.6E-14 1.6E-14\n";

TEST(Measure, PointsParsed) {
  auto points = hop::parse_points(good_points, 2, "job");
  EXPECT_DOUBLE_EQ(points[1].cell_fall, 3.2e-10);
  EXPECT_DOUBLE_EQ(points[0].fall_transition, 2.2e-10);
  EXPECT_DOUBLE_EQ(points[1].charge_rise, -1.6e-14);
}

TEST(Measure, MissingPointFails) { EXPECT_THROW(hop::parse_points(good_points, 3, "job"), hop::Error); }

TEST(Measure, GarbledPointFails) {
  // a failed measurement leaves its field out of the echoed line
  EXPECT_THROW(hop::parse_points("point 0 1.1E-10 1.2E-10 2.1E-10 -1.5E-14 1.5E-14\n", 1, "job"), hop::Error);
  EXPECT_THROW(hop::parse_points("point 0 1.1E-10 x 2.1E-10 2.2E-10 -1.5E-14 1.5E-14\n", 1, "job"), hop::Error);
  EXPECT_THROW(hop::parse_points("point 0 1.1E-10 1.2E-10 -2.1E-10 2.2E-10 -1.5E-14 1.5E-14\n", 1, "job"),
               hop::Error);
  std::string twice = std::string(good_points) + "point 1 3.1E-10 3.2E-10 4.1E-10 4.2E-10 -1.6E-14 1.6E-14\n";
  EXPECT_THROW(hop::parse_points(twice, 2, "job"), hop::Error);
}

std::string sweep_output() {
  return "dc 0 0 1e-3\ndc 1.2 0 0\ndc 0 0.6 5e-4\ndc 1.2 0.6 -5e-4\ndc 0 1.2 0\ndc 1.2 1.2 -1e-3\n";
}

const hop::DcGrid kStageGrid{{0, 1.2}, {0, 0.6, 1.2}};

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
  std::string out = text;
  out.replace(out.find(from), from.size(), to);
  return out;
}

std::string without(const std::string& text, const std::string& line) { return replaced(text, line + "\n", ""); }

TEST(Measure, SweepLines) {
  auto current = hop::parse_dc_sweep(sweep_output(), kStageGrid, "job");
  EXPECT_DOUBLE_EQ(current.current[0 * 3 + 1], 5e-4);  // input 0 V, output 0.6 V
  EXPECT_DOUBLE_EQ(current.current[1 * 3 + 2], -1e-3);
  EXPECT_DOUBLE_EQ(current.current[1 * 3 + 0], 0);
}

TEST(Measure, SweepLinesOfSeveralRunsOnAHalvedIndex) {
  // two runs along the output, the second first, as separate dc sweeps print them
  const hop::DcGrid grid{{0, 0.55, 0.575, 1.2}, {0, 0.3}};
  std::string out = "dc 0 0.3 4e-4\ndc 0.55 0.3 3e-4\ndc 0.575 0.3 2e-4\ndc 1.2 0.3 -1e-4\n"
                    "dc 0 0 1e-3\ndc 0.55 0 9e-4\ndc 0.575 0 8e-4\ndc 1.2 0 0\n";
  auto current = hop::parse_dc_sweep(out, grid, "job");
  EXPECT_DOUBLE_EQ(current.current[2 * 2 + 0], 8e-4);
  EXPECT_DOUBLE_EQ(current.current[2 * 2 + 1], 2e-4);
  EXPECT_DOUBLE_EQ(current.current[1 * 2 + 1], 3e-4);
  EXPECT_DOUBLE_EQ(current.current[3 * 2 + 1], -1e-4);
}

TEST(Measure, SweepPointWithinATenthOfAMillivolt) {
  EXPECT_NO_THROW(hop::parse_dc_sweep(replaced(sweep_output(), "dc 0 0.6", "dc 0 0.60009"), kStageGrid, "job"));
  EXPECT_NO_THROW(hop::parse_dc_sweep(replaced(sweep_output(), "dc 1.2 0.6", "dc 1.19991 0.6"), kStageGrid, "job"));
  EXPECT_THROW(hop::parse_dc_sweep(replaced(sweep_output(), "dc 0 0.6", "dc 0 0.60011"), kStageGrid, "job"),
               hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(replaced(sweep_output(), "dc 1.2 0.6", "dc 1.19989 0.6"), kStageGrid, "job"),
               hop::Error);
}

TEST(Measure, MissingOrGarbledSweepLineFails) {
  const hop::DcGrid& grid = kStageGrid;
  std::string out = sweep_output();
  EXPECT_THROW(hop::parse_dc_sweep(without(out, "dc 1.2 0 0"), grid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(out + "dc 1.2 0 0\n", grid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(replaced(out, "dc 1.2 0.6 -5e-4", "dc 1.2 0.6 nan"), grid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(replaced(out, "dc 1.2 0.6", "dc 1.2 0.7"), grid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(replaced(out, "dc 1.2 0.6 -5e-4", "dc 1.2 0.6"), grid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(replaced(out, "dc 1.2 0.6 -5e-4", "dc 3 1.2 0.6 -5e-4"), grid, "job"),
               hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(replaced(out, "dc 1.2 1.2", "dc 1.3 1.2"), grid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep(replaced(out, "dc 0 0 1e-3", "dc 0 -0.1 1e-3"), grid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_dc_sweep("", grid, "job"), hop::Error);
}

TEST(DcIndex, TypicalCornerByHand) {
  auto grid = hop::dc_grid(1.2);
  ASSERT_EQ(grid.input.size(), 53u);
  ASSERT_EQ(grid.output.size(), 37u);
  EXPECT_DOUBLE_EQ(grid.input.front(), 0);
  EXPECT_DOUBLE_EQ(grid.input.back(), 1.2);
  EXPECT_NEAR(grid.output.front(), -0.12, 1e-12);
  EXPECT_NEAR(grid.output.back(), 1.32, 1e-12);

  // 25 mV up to 0.55 V, 12.5 mV to 0.65 V, then 25 mV again
  auto input_at = [&](double v) {
    auto near = [v](double x) { return std::abs(x - v) < 1e-9; };
    return std::find_if(grid.input.begin(), grid.input.end(), near) - grid.input.begin();
  };
  auto k = input_at(0.55);
  EXPECT_NEAR(grid.input[k - 1], 0.525, 1e-12);
  EXPECT_NEAR(grid.input[k + 1], 0.5625, 1e-12);
  k = input_at(0.65);
  EXPECT_NEAR(grid.input[k - 1], 0.6375, 1e-12);
  EXPECT_NEAR(grid.input[k + 1], 0.675, 1e-12);

  // 60 mV outside -0.06 to 0.3 V and 0.9 to 1.26 V, 30 mV inside
  const std::vector<double> low = {-0.12, -0.06, -0.03, 0,    0.03, 0.06, 0.09, 0.12,
                                   0.15,  0.18,  0.21,  0.24, 0.27, 0.3,  0.36};
  for (size_t j = 0; j < low.size(); ++j) EXPECT_NEAR(grid.output[j], low[j], 1e-12) << j;
  const std::vector<double> high = {0.84, 0.9,  0.93, 0.96, 0.99, 1.02, 1.05, 1.08,
                                    1.11, 1.14, 1.17, 1.2,  1.23, 1.26, 1.32};
  for (size_t j = 0; j < high.size(); ++j) EXPECT_NEAR(grid.output[22 + j], high[j], 1e-12) << j;
  EXPECT_NEAR(grid.output[18], 0.6, 1e-12);  // half swing lies on the index
}

TEST(DcIndex, BandsAtBothEnds) {
  auto index = hop::place_dc_axis({0, 1, 4, {{0, 1}, {3, 4}}});
  const std::vector<double> expected = {0, 0.125, 0.25, 0.5, 0.75, 0.875, 1};
  ASSERT_EQ(index.size(), expected.size());
  for (size_t k = 0; k < index.size(); ++k) EXPECT_DOUBLE_EQ(index[k], expected[k]);
  // touching bands halve the same steps as one band
  EXPECT_EQ(hop::place_dc_axis({0, 1, 4, {{1, 2}, {2, 3}}}), hop::place_dc_axis({0, 1, 4, {{1, 3}}}));
  EXPECT_EQ(hop::place_dc_axis({0, 1, 4, {}}).size(), 5u);
}

TEST(DcIndex, BandJustPastTheAxisFails) {
  EXPECT_THROW(hop::place_dc_axis({0, 1, 4, {{3, 5}}}), hop::Error);
  EXPECT_THROW(hop::place_dc_axis({0, 1, 4, {{-1, 1}}}), hop::Error);
}

TEST(DcIndex, GarbledAxisFails) {
  EXPECT_THROW(hop::place_dc_axis({0, 1, 4, {{2, 2}}}), hop::Error);          // empty band
  EXPECT_THROW(hop::place_dc_axis({0, 1, 4, {{2, 1}}}), hop::Error);          // reversed
  EXPECT_THROW(hop::place_dc_axis({0, 1, 4, {{1, 3}, {2, 4}}}), hop::Error);  // overlapping
  EXPECT_THROW(hop::place_dc_axis({0, 1, 4, {{2, 3}, {0, 1}}}), hop::Error);  // out of order
  EXPECT_THROW(hop::place_dc_axis({0, 1, 0, {}}), hop::Error);
  EXPECT_THROW(hop::place_dc_axis({1, 1, 4, {}}), hop::Error);
  EXPECT_THROW(hop::place_dc_axis({1, 0, 4, {}}), hop::Error);
  EXPECT_THROW(hop::place_dc_axis({0, std::nan(""), 4, {}}), hop::Error);
}

TEST(SweepRuns, TypicalIndexByHand) {
  auto grid = hop::dc_grid(1.2);
  auto input = hop::sweep_runs(grid.input);
  ASSERT_EQ(input.size(), 3u);
  EXPECT_NEAR(input[0].from, 0, 1e-12);
  EXPECT_NEAR(input[0].step, 0.025, 1e-12);
  EXPECT_EQ(input[0].count, 23u);
  EXPECT_NEAR(input[1].from, 0.5625, 1e-12);
  EXPECT_NEAR(input[1].step, 0.0125, 1e-12);
  EXPECT_EQ(input[1].count, 8u);
  EXPECT_NEAR(input[2].from, 0.675, 1e-12);
  EXPECT_EQ(input[2].count, 22u);

  // the last output point is a run of its own, with the step before it
  auto output = hop::sweep_runs(grid.output);
  ASSERT_EQ(output.size(), 5u);
  const size_t counts[] = {2, 12, 10, 12, 1};
  const double starts[] = {-0.12, -0.03, 0.36, 0.93, 1.32};
  const double steps[] = {0.06, 0.03, 0.06, 0.03, 0.06};
  for (size_t k = 0; k < 5; ++k) {
    EXPECT_EQ(output[k].count, counts[k]) << k;
    EXPECT_NEAR(output[k].from, starts[k], 1e-12) << k;
    EXPECT_NEAR(output[k].step, steps[k], 1e-12) << k;
  }
}

TEST(SweepRuns, EveryPointInExactlyOneRun) {
  const std::vector<double> index = {0, 1, 3, 4, 5, 7};
  auto runs = hop::sweep_runs(index);
  std::vector<double> swept;
  for (const auto& run : runs) {
    for (size_t k = 0; k < run.count; ++k) swept.push_back(run.from + run.step * static_cast<double>(k));
  }
  ASSERT_EQ(swept.size(), index.size());
  for (size_t k = 0; k < index.size(); ++k) EXPECT_DOUBLE_EQ(swept[k], index[k]);
}

TEST(SweepRuns, GarbledIndexFails) {
  EXPECT_THROW(hop::sweep_runs({0.6}), hop::Error);
  EXPECT_THROW(hop::sweep_runs({}), hop::Error);
  EXPECT_THROW(hop::sweep_runs({0, 0.5, 0.5, 1}), hop::Error);
  EXPECT_THROW(hop::sweep_runs({0, 0.5, 0.4, 1}), hop::Error);
}

// rows of input 0, 0.6 and 1.2 V against outputs 0, 0.6 and 1.2 V, falling along the input
const hop::DcCurrent kFalling{{0, 0.6, 1.2}, {0, 0.6, 1.2}, {2e-3, 1e-3, 0, 1.2e-3, 2e-4, -8e-4, -2e-4, -6e-4, -1.6e-3}};

hop::DcCurrent negated(hop::DcCurrent current) {
  for (auto& value : current.current) value = -value;
  return current;
}

TEST(SwitchingInput, ZeroOfTheTableByHand) {
  // at 0.6 V: 1 mA, 0.2 mA, -0.6 mA, so 0.6 + 0.6 * 0.2 / 0.8 = 0.75 V
  EXPECT_NEAR(hop::switching_input(kFalling, 0.6, "stage"), 0.75, 1e-12);
  // at 0.3 V, halfway between rows: 1.5 mA, 0.7 mA, -0.4 mA, so 0.6 + 0.6 * 0.7 / 1.1
  EXPECT_NEAR(hop::switching_input(kFalling, 0.3, "stage"), 0.6 + 0.6 * 0.7 / 1.1, 1e-12);
  // at 1.2 V the first grid point is the zero
  EXPECT_NEAR(hop::switching_input(kFalling, 1.2, "stage"), 0, 1e-12);
}

TEST(SwitchingInput, ZeroInsideAHalvedStep) {
  // input steps of 0.3, 0.15, 0.15 and 0.6 V, each row flat along the output: 1 mA, 0.6 mA, 0.1 mA,
  // -0.2 mA and -1 mA, so the zero lies a third of the way from 0.45 to 0.6 V
  const hop::DcCurrent current{{0, 0.3, 0.45, 0.6, 1.2},
                               {0, 1.2},
                               {1e-3, 1e-3, 6e-4, 6e-4, 1e-4, 1e-4, -2e-4, -2e-4, -1e-3, -1e-3}};
  EXPECT_NEAR(hop::switching_input(current, 0.6, "stage"), 0.45 + 0.15 / 3, 1e-12);
}

TEST(SwitchingInput, RisingAndFallingCurvesAlike) {
  EXPECT_NEAR(hop::switching_input(negated(kFalling), 0.6, "stage"), 0.75, 1e-12);
  EXPECT_NEAR(hop::switching_input(negated(kFalling), 0.3, "stage"), 0.6 + 0.6 * 0.7 / 1.1, 1e-12);
}

TEST(SwitchingInput, NoneOrSeveralZerosFail) {
  hop::DcCurrent current = kFalling;
  current.current.assign(9, 1e-3);
  EXPECT_THROW(hop::switching_input(current, 0.6, "stage"), hop::Error);
  current.current = {1e-3, 1e-3, 1e-3, -1e-4, -1e-4, -1e-4, 1e-4, 1e-4, 1e-4};
  EXPECT_THROW(hop::switching_input(current, 0.6, "stage"), hop::Error);
  current.current = {1e-3, 1e-3, 1e-3, 0, 0, 0, 0, 0, 0};
  EXPECT_THROW(hop::switching_input(current, 0.6, "stage"), hop::Error);
}

TEST(SwitchingInput, MissingOrGarbledTableFails) {
  EXPECT_THROW(hop::switching_input(kFalling, 1.21, "stage"), hop::Error);
  EXPECT_THROW(hop::switching_input(kFalling, -0.01, "stage"), hop::Error);
  hop::DcCurrent current = kFalling;
  current.current[4] = std::nan("");
  EXPECT_THROW(hop::switching_input(current, 0.6, "stage"), hop::Error);
  current.current.pop_back();
  EXPECT_THROW(hop::switching_input(current, 0.6, "stage"), hop::Error);
  EXPECT_THROW(hop::switching_input(hop::DcCurrent{}, 0.6, "stage"), hop::Error);
}

std::string bias_output() {
  return "ac fall 7e-15 5e-15 1e-15\nac rise 4e-15 2e-15 0\n"
         "charge fall 7.2e-15 -4.8e-15 -1.2e-15 -2e-6\ncharge rise -4.8e-15 2.4e-15 0 3e-6\n";
}

TEST(Measure, BiasLines) {
  auto run = hop::parse_bias_run(bias_output(), "job");
  EXPECT_DOUBLE_EQ(run.small_signal[0].input, 5e-15);
  EXPECT_DOUBLE_EQ(run.small_signal[0].next, 1e-15);
  EXPECT_DOUBLE_EQ(run.small_signal[1].self, 4e-15);
  EXPECT_DOUBLE_EQ(run.charge[0].output, 7.2e-15);
  EXPECT_DOUBLE_EQ(run.charge[0].current, -2e-6);
  EXPECT_DOUBLE_EQ(run.charge[1].input, 2.4e-15);
}

TEST(Measure, MissingOrGarbledBiasLineFails) {
  std::string out = bias_output();
  EXPECT_THROW(hop::parse_bias_run(without(out, "ac fall 7e-15 5e-15 1e-15"), "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(without(out, "ac rise 4e-15 2e-15 0"), "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(without(out, "charge fall 7.2e-15 -4.8e-15 -1.2e-15 -2e-6"), "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(without(out, "charge rise -4.8e-15 2.4e-15 0 3e-6"), "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(out + "ac rise 4e-15 2e-15 0\n", "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(out + "charge fall 7.2e-15 -4.8e-15 -1.2e-15 -2e-6\n", "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(replaced(out, "ac rise 4e-15 2e-15 0", "ac rise 4e-15 2e-15"), "job"),
               hop::Error);
  EXPECT_THROW(hop::parse_bias_run(replaced(out, "ac rise 4e-15 2e-15 0", "ac rise 4e-15 2e-15 x"), "job"),
               hop::Error);
  EXPECT_THROW(hop::parse_bias_run(replaced(out, "0 3e-6", "0"), "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(replaced(out, "0 3e-6", "0 3e-6 1"), "job"), hop::Error);
  EXPECT_THROW(hop::parse_bias_run(replaced(out, "charge rise", "charge up"), "job"), hop::Error);
}

TEST(Capacitance, FiguresAtTheBias) {
  auto run = hop::parse_bias_run(bias_output(), "job");
  // falling: 7 fF in all, 5 fF to the input and 1 fF to the next node leave 1 fF
  auto fall = hop::bias_capacitance(run.small_signal[0], "fall");
  EXPECT_NEAR(fall.miller, 5e-15, 1e-21);
  EXPECT_NEAR(fall.node, 1e-15, 1e-21);
  EXPECT_NEAR(fall.self, 7e-15, 1e-21);
  auto rise = hop::bias_capacitance(run.small_signal[1], "rise");
  EXPECT_NEAR(rise.miller, 2e-15, 1e-21);
  EXPECT_NEAR(rise.node, 2e-15, 1e-21);
  EXPECT_NEAR(rise.self, 4e-15, 1e-21);

  EXPECT_NEAR(hop::bias_capacitance({3e-15, 2e-15, 0.99e-15}, "stage").node, 0.01e-15, 1e-21);
  EXPECT_THROW(hop::bias_capacitance({3e-15, 2e-15, 1.01e-15}, "stage"), hop::Error);
  EXPECT_THROW(hop::bias_capacitance({3e-15, -0.01e-15, 0}, "stage"), hop::Error);
}

TEST(Capacitance, ChargeStepByHand) {
  auto run = hop::parse_bias_run(bias_output(), "job");
  // falling push of 1.2 V: self 6 fF, Miller 4 fF, next 1 fF, so 1 fF to ground
  auto fall = hop::charge_step_capacitance(run.charge[0], -1.2);
  EXPECT_NEAR(fall.miller, 4e-15, 1e-21);
  EXPECT_NEAR(fall.node, 1e-15, 1e-21);
  auto rise = hop::charge_step_capacitance(run.charge[1], 1.2);
  EXPECT_NEAR(rise.miller, 2e-15, 1e-21);
  EXPECT_NEAR(rise.node, 2e-15, 1e-21);
  EXPECT_THROW(hop::charge_step_capacitance(run.charge[1], 0), hop::Error);
}

TEST(Capacitance, GroundShareKeepsTheNodeTotal) {
  // 21 fF in all, 2.5 fF to the stage input and 6.5 fF to the next node leave 12 fF to ground
  EXPECT_NEAR(hop::ground_capacitance(21e-15, 2.5e-15, 6.5e-15, "stage"), 12e-15, 1e-21);
  EXPECT_NEAR(hop::ground_capacitance(21e-15, 6.5e-15, 2.5e-15, "stage"), 12e-15, 1e-21);
  EXPECT_NEAR(hop::ground_capacitance(9e-15, 9e-15, 0, "stage"), 0, 1e-21);
  EXPECT_THROW(hop::ground_capacitance(9e-15, 6e-15, 3.01e-15, "stage"), hop::Error);
}

TEST(Capacitance, NodeLosesTheNextStagesMillerOfTheOppositeEdge) {
  // a node that rises drives the next node down, so it loses the next stage's falling Miller share
  std::vector<hop::StageModel> stages(2);
  stages[0].miller_fall = 1e-15;
  stages[0].miller_rise = 2e-15;
  stages[1].miller_fall = 3e-15;
  stages[1].miller_rise = 5e-15;
  std::string log;
  hop::assign_node_capacitances(stages, {{20e-15, 24e-15}, {30e-15, 34e-15}}, "cell", log);
  EXPECT_NEAR(stages[0].node_cap_fall, 14e-15, 1e-21);
  EXPECT_NEAR(stages[0].node_cap_rise, 19e-15, 1e-21);
  EXPECT_NEAR(stages[1].node_cap_fall, 27e-15, 1e-21);
  EXPECT_NEAR(stages[1].node_cap_rise, 29e-15, 1e-21);

  EXPECT_THROW(hop::assign_node_capacitances(stages, {{20e-15, 24e-15}}, "cell", log), hop::Error);
  EXPECT_THROW(hop::assign_node_capacitances(stages, {{5.99e-15, 24e-15}, {30e-15, 34e-15}}, "cell", log),
               hop::Error);
}

TEST(Capacitance, AgreementJustInsideAndPastTenPercent) {
  EXPECT_TRUE(hop::capacitance_agrees(10e-15, 10.99e-15));
  EXPECT_FALSE(hop::capacitance_agrees(10e-15, 11.01e-15));
  EXPECT_TRUE(hop::capacitance_agrees(10e-15, 9.01e-15));
  EXPECT_FALSE(hop::capacitance_agrees(10e-15, 8.99e-15));
}

TEST(Capacitance, ChargeOverSwing) {
  // 15.2 fC over 1.2 V is 12.667 fF
  EXPECT_NEAR(hop::charge_capacitance(-15.2e-15, 1.2), 12.6667e-15, 1e-19);
  hop::PointResult r;
  r.charge_rise = -15.2e-15;
  r.charge_fall = 14.4e-15;
  auto caps = hop::edge_capacitances(r, 1.2);
  EXPECT_NEAR(caps.rise, 12.6667e-15, 1e-19);
  EXPECT_NEAR(caps.fall, 12.0e-15, 1e-19);
  r.charge_fall = -14.4e-15;
  EXPECT_THROW(hop::edge_capacitances(r, 1.2), hop::Error);
  EXPECT_THROW(hop::charge_capacitance(1e-15, 0), hop::Error);
}

TEST(Capacitance, WorstEitherOrder) {
  EXPECT_EQ(hop::worst(12e-15, 13e-15), 13e-15);
  EXPECT_EQ(hop::worst(13e-15, 12e-15), 13e-15);
}

TEST(Decks, TemplateFilling) {
  EXPECT_EQ(hop::fill_template("a @X@ b @Y_2@", {{"X", "1"}, {"Y_2", "2"}}, "t"), "a 1 b 2");
  EXPECT_THROW(hop::fill_template("a @X@ b @Y@", {{"X", "1"}}, "t"), hop::Error);
  EXPECT_THROW(hop::fill_template("a @X@", {{"X", "1"}, {"Z", "3"}}, "t"), hop::Error);
}

class GridFile : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_grid_" + std::to_string(::testing::UnitTest::GetInstance()->random_seed()) +
                                           ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::create_directories(folder_);
  }
  void TearDown() override { fs::remove_all(folder_); }
  fs::path folder_;
};

TEST_F(GridFile, RoundTrip) {
  hop::ArcGrid arc{"A", "Y", "", {{1e-11, 5.5e-11, 2e-7}, {1e-15, 1.2e-11}}};
  auto file = folder_ / "cell.toml";
  hop::write_grid_file(file, {arc}, "hopdelay characterize --place", "note\nsecond note");
  std::ifstream in(file);
  std::string first, second, third;
  std::getline(in, first);
  std::getline(in, second);
  std::getline(in, third);
  EXPECT_EQ(first, "# generated by hopdelay characterize --place");
  EXPECT_EQ(second, "# note");
  EXPECT_EQ(third, "# second note");
  auto back = hop::read_grid_file(file);
  ASSERT_EQ(back.size(), 1u);
  EXPECT_EQ(back[0].pin, "Y");
  EXPECT_DOUBLE_EQ(back[0].grid.slews[1], 5.5e-11);
  EXPECT_DOUBLE_EQ(back[0].grid.loads[1], 1.2e-11);
}

TEST_F(GridFile, MissingAndGarbledFail) {
  EXPECT_THROW(hop::read_grid_file(folder_ / "none.toml"), hop::Error);
  auto file = folder_ / "bad.toml";
  std::ofstream(file) << "[[arc]]\nrelated_pin = \"A\"\npin = \"Y\"\ninput_slew_ns = [0.1, \n";
  try {
    hop::read_grid_file(file);
    FAIL() << "garbled grid file was read";
  } catch (const hop::Error& e) {
    EXPECT_NE(std::string(e.what()).find("bad.toml:"), std::string::npos) << e.what();
  }
  std::ofstream(file) << "[[arc]]\nrelated_pin = \"A\"\npin = \"Y\"\ninput_slew_ns = [0.1, 0.05]\nload_pf = [1, 2]\n";
  EXPECT_THROW(hop::read_grid_file(file), hop::Error);
}

TEST_F(GridFile, RangesRead) {
  auto file = folder_ / "ranges.toml";
  std::ofstream(file) << "[[arc]]\ncell = \"sg13g2_inv_4\"\nrelated_pin = \"A\"\npin = \"Y\"\nwhen = \"\"\n"
                         "slew_ns = [0.01, 12]\nload_pf = [0.001, 12]\npoints = 88\n";
  auto ranges = hop::read_range_file(file);
  ASSERT_EQ(ranges.size(), 1u);
  EXPECT_EQ(ranges[0].cell, "sg13g2_inv_4");
  EXPECT_DOUBLE_EQ(ranges[0].slew_high, 12e-9);
  EXPECT_DOUBLE_EQ(ranges[0].load_low, 0.001e-12);
  EXPECT_EQ(ranges[0].points, 88u);
}

TEST_F(GridFile, RangesMissingOrGarbledFail) {
  EXPECT_THROW(hop::read_range_file(folder_ / "none.toml"), hop::Error);
  auto file = folder_ / "ranges.toml";
  const std::string head = "[[arc]]\ncell = \"sg13g2_inv_4\"\nrelated_pin = \"A\"\npin = \"Y\"\n";
  const std::string good = "slew_ns = [0.01, 12]\nload_pf = [0.001, 12]\npoints = 88\n";
  for (const std::string& text : {
           head + "slew_ns = [0.01, 12]\nload_pf = [0.001, 12]\n",                  // no budget
           head + "slew_ns = [0.01, 12]\nload_pf = [0.001, 12]\npoints = 3\n",      // below 2 by 2
           head + "slew_ns = [0.01, 0.1, 12]\nload_pf = [0.001, 12]\npoints = 88\n",  // not two ends
           head + "slew_ns = [12, 0.01]\nload_pf = [0.001, 12]\npoints = 88\n",      // reversed
           head + good + "budget = 4\n",                                             // unknown key
           head + good + head + good,                                                // the arc twice
           "[[arc]]\ncell = \"sg13g2_inv_4\"\npin = \"Y\"\n" + good,                  // no related_pin
           head + "slew_ns = [0.01, \n",                                             // garbled
       }) {
    std::ofstream(file) << text;
    EXPECT_THROW(hop::read_range_file(file), hop::Error) << text;
  }
}

TEST_F(GridFile, LefArea) {
  auto file = folder_ / "cells.lef";
  std::ofstream(file) << "MACRO other\n  SIZE 1 BY 3.78 ;\nEND other\nMACRO cell_a\n  CLASS CORE ;\n  SIZE 2.88 BY 3.78 ;\nEND cell_a\n";
  EXPECT_NEAR(hop::lef_area(file, "cell_a"), 10.8864, 1e-9);
  EXPECT_THROW(hop::lef_area(file, "cell_b"), hop::Error);
}

}  // namespace

namespace {

std::string pin_output() {
  return "dc 0 0 1e-3\npin 0 0 0\npin 1.2 0 1.2e-14\npin 0 0.6 -1.8e-15\npin 1.2 0.6 1.02e-14\npin 0 1.2 -3.6e-15\n"
         "pin 1.2 1.2 8.4e-15\n";
}

// 10 fF against the pin and -3 fF against the node: Miller 3 fF and 13 fF over the swing
hop::PinCharge linear_pin_charge() {
  hop::PinCharge q;
  q.input_voltage = {0, 0.6, 1.2};
  q.output_voltage = {0, 0.6, 1.2};
  for (double pin : q.input_voltage) {
    for (double node : q.output_voltage) q.charge.push_back(10e-15 * pin - 3e-15 * node);
  }
  return q;
}

TEST(Measure, PinChargeLines) {
  auto q = hop::parse_pin_charge(pin_output(), kStageGrid, "job");
  EXPECT_DOUBLE_EQ(q.charge[1 * 3 + 1], 1.02e-14);  // pin 1.2 V, node 0.6 V
  EXPECT_DOUBLE_EQ(q.charge[0 * 3 + 2], -3.6e-15);
  EXPECT_DOUBLE_EQ(q.input_voltage[1], 1.2);

  std::string out = pin_output();
  EXPECT_THROW(hop::parse_pin_charge(without(out, "pin 1.2 0 1.2e-14"), kStageGrid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_pin_charge(out + "pin 1.2 0 1.2e-14\n", kStageGrid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_pin_charge(replaced(out, "pin 0 0.6 -1.8e-15", "pin 0 0.6 -1.8x-15"), kStageGrid, "job"),
               hop::Error);
  EXPECT_THROW(hop::parse_pin_charge(replaced(out, "pin 0 0.6", "pin 0 0.7"), kStageGrid, "job"), hop::Error);
  EXPECT_THROW(hop::parse_pin_charge("", kStageGrid, "job"), hop::Error);
}

TEST(Measure, PinChargeMillerAndSwingByHand) {
  const hop::PinCharge q = linear_pin_charge();
  EXPECT_NEAR(hop::pin_charge_miller(q, 0.6059, 0.6), 3e-15, 1e-20);
  EXPECT_NEAR(hop::pin_charge_swing(q, 1.2), 13e-15, 1e-20);
}

TEST(Measure, PinChargeChecksAtTheirLimits) {
  const hop::PinCharge q = linear_pin_charge();
  EXPECT_NO_THROW(hop::check_pin_miller(q, 0.6, 1.2, 3.29e-15, 2.73e-15, "stage"));
  EXPECT_THROW(hop::check_pin_miller(q, 0.6, 1.2, 3e-15, 3.34e-15, "stage"), hop::Error);
  EXPECT_THROW(hop::check_pin_miller(q, 0.6, 1.2, 3.34e-15, 3e-15, "stage"), hop::Error);
  EXPECT_THROW(hop::check_pin_miller(q, 0.6, 1.2, 3e-15, 2.72e-15, "stage"), hop::Error);
  EXPECT_NE(hop::check_pin_miller(q, 0.6, 1.2, 3e-15, 3e-15, "stage").find("15.6 fC over the swing"),
            std::string::npos);

  EXPECT_NO_THROW(hop::check_pin_swing(q, 1.2, 13.25e-15, 12.75e-15, "pin"));
  EXPECT_THROW(hop::check_pin_swing(q, 1.2, 13e-15, 13.27e-15, "pin"), hop::Error);
  EXPECT_THROW(hop::check_pin_swing(q, 1.2, 13.27e-15, 13e-15, "pin"), hop::Error);
  EXPECT_THROW(hop::check_pin_swing(q, 1.2, 12.74e-15, 13e-15, "pin"), hop::Error);
}

}  // namespace
