#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include <CLI/CLI.hpp>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <string>

#include "commands.h"
#include "reader_checks.h"
#include "compare/compare.h"
#include "compare/plot.h"
#include "util/error.h"

namespace {

const std::string hop_header =
    "instance,cell,related_pin,pin,output_edge,input_slew_ps,net,sink,ceff_ff,iopath_ps,t50_ps,driver_pin_ps,"
    "sink_delay_ps,sink_slew_ps,interconnect_ps\n";
const std::string reference_header =
    "instance,cell,output_edge,input_slew_ps,sink,driver_pin_ps,sink_delay_ps,sink_slew_ps\n";

std::string hop_row(const std::string& instance, const std::string& cell, const std::string& edge,
                    const std::string& sink, double delay, double slew) {
  return instance + "," + cell + ",A,Y," + edge + ",100,w," + sink + ",1000,400,400,400," + std::to_string(delay) +
         "," + std::to_string(slew) + "," + std::to_string(delay - 400) + "\n";
}

std::string reference_row(const std::string& instance, const std::string& cell, const std::string& edge,
                          const std::string& sink, double delay, double slew) {
  return instance + "," + cell + "," + edge + ",100," + sink + ",400," + std::to_string(delay) + "," +
         std::to_string(slew) + "\n";
}

}  // namespace

TEST(Compare, WorstIsTheLargestMagnitudeInEitherOrder) {
  // +3% against -4%: the worst is 4 whichever comes first
  std::vector<std::pair<double, double>> pairs = {{1030, 1000}, {960, 1000}};
  EXPECT_DOUBLE_EQ(hop::worst_error_pct(pairs), 4.0);
  std::swap(pairs[0], pairs[1]);
  EXPECT_DOUBLE_EQ(hop::worst_error_pct(pairs), 4.0);

  std::vector<std::pair<double, double>> rising = {{1050, 1000}, {1020, 1000}};
  EXPECT_DOUBLE_EQ(hop::worst_error_pct(rising), 5.0);
  std::swap(rising[0], rising[1]);
  EXPECT_DOUBLE_EQ(hop::worst_error_pct(rising), 5.0);

  EXPECT_THROW(hop::worst_error_pct({}), hop::Error);
}

TEST(Compare, FloorOfFortyPicoseconds) {
  // a 2 ps miss is exactly 5% at and below 40 ps, and less above it
  EXPECT_DOUBLE_EQ(hop::error_pct(41.9, 39.9), 100.0 * 2.0 / 40.0);
  EXPECT_DOUBLE_EQ(hop::error_pct(42.0, 40.0), 5.0);
  EXPECT_DOUBLE_EQ(hop::error_pct(42.1, 40.1), 100.0 * 2.0 / 40.1);
  EXPECT_LT(hop::error_pct(42.1, 40.1), 5.0);
  EXPECT_DOUBLE_EQ(hop::error_pct(8.0, 10.0), -5.0);
  EXPECT_DOUBLE_EQ(hop::error_pct(-2.0, 0.0), -5.0);
}

TEST(Compare, JoinsAndReports) {
  auto hop = hop::parse_csv(hop_header + hop_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1040, 2000) +
                                hop_row("d2", "sg13g2_buf_8", "rise", "r2/A", 900, 2000),
                            "hop.csv");
  auto reference = hop::parse_csv(reference_header + reference_row("d2", "sg13g2_buf_8", "rise", "r2/A", 1000, 2010) +
                                      reference_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000),
                                  "reference.csv");
  auto points = hop::join_points(hop, reference, {});
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].instance, "d2");
  EXPECT_DOUBLE_EQ(points[0].interconnect_reference, 600);

  std::string report = hop::compare_report(points);
  EXPECT_NE(report.find("\nstage_delay_error_pct = 10.0000\n"), std::string::npos) << report;
  EXPECT_NE(report.find("\niopath_error_pct = 0.0000\n"), std::string::npos) << report;

  auto only_inverter = hop::join_points(hop, reference, {"sg13g2_inv_4"});
  ASSERT_EQ(only_inverter.size(), 1u);
  EXPECT_NE(hop::compare_report(only_inverter).find("\nstage_delay_error_pct = 4.0000\n"), std::string::npos);
  EXPECT_THROW(hop::join_points(hop, reference, {"sg13g2_nand3_1"}), hop::Error);
}

// the same instance names in two cases; the worst is taken over both, whichever case holds it
TEST(Compare, WorstOverSeveralCases) {
  auto reference = hop::parse_csv(reference_header + reference_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000),
                                   "reference.csv");
  auto small = hop::parse_csv(hop_header + hop_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1020, 2000), "a.csv");
  auto large = hop::parse_csv(hop_header + hop_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1070, 2000), "b.csv");
  for (bool large_first : {true, false}) {
    std::vector<hop::ComparePoint> points;
    for (const auto& [label, table] : {std::pair{"line2k", large_first ? large : small},
                                       std::pair{"short", large_first ? small : large}}) {
      for (auto point : hop::join_points(table, reference, {})) {
        point.label = label;
        points.push_back(point);
      }
    }
    std::string report = hop::compare_report(points);
    EXPECT_NE(report.find("\nstage_delay_error_pct = 7.0000\n"), std::string::npos) << report;
    EXPECT_NE(report.find("\nline2k: worst error"), std::string::npos) << report;
    EXPECT_NE(report.find("\nshort: worst error"), std::string::npos) << report;
  }
}

TEST(Compare, CasesComeInLabelledPairs) {
  auto cases = hop::compare_cases({"out/line2k.delay.csv", "out/short.delay.csv"}, {"a.csv", "b.csv"}, {});
  ASSERT_EQ(cases.size(), 2u);
  EXPECT_EQ(cases[0].label, "line2k");
  EXPECT_EQ(cases[1].label, "short");
  EXPECT_EQ(cases[1].reference, "b.csv");
  EXPECT_EQ(hop::compare_cases({"x.csv"}, {"y.csv"}, {"line100"})[0].label, "line100");

  EXPECT_THROW(hop::compare_cases({"a.csv", "b.csv"}, {"a.ref.csv"}, {}), hop::Error);
  EXPECT_THROW(hop::compare_cases({}, {}, {}), hop::Error);
  EXPECT_THROW(hop::compare_cases({"a.csv"}, {"b.csv"}, {"one", "two"}), hop::Error);
  EXPECT_THROW(hop::compare_cases({"x/line2k.csv", "y/line2k.csv"}, {"a.csv", "b.csv"}, {}), hop::Error);
}

TEST(Compare, RowOnOneSideOnlyFails) {
  auto hop = hop::parse_csv(hop_header + hop_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000) +
                                hop_row("d1", "sg13g2_inv_4", "fall", "r2/A", 1000, 2000),
                            "hop.csv");
  auto reference = hop::parse_csv(reference_header + reference_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000),
                                  "reference.csv");
  std::string message = hop::error_message([&] { hop::join_points(hop, reference, {}); });
  EXPECT_NE(message.find("hop.csv:3:"), std::string::npos) << message;
  EXPECT_NE(message.find("r2/A"), std::string::npos) << message;

  // and the other way round
  auto more = hop::parse_csv(reference_header + reference_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000) +
                                 reference_row("d1", "sg13g2_inv_4", "fall", "r2/A", 1000, 2000) +
                                 reference_row("d1", "sg13g2_inv_4", "rise", "r1/A", 1000, 2000),
                             "more.csv");
  message = hop::error_message([&] { hop::join_points(hop, more, {}); });
  EXPECT_NE(message.find("more.csv:4:"), std::string::npos) << message;

  // a repeated row
  auto twice = hop::parse_csv(reference_header + reference_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000) +
                                  reference_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000),
                              "twice.csv");
  EXPECT_NE(hop::error_message([&] { hop::join_points(hop, twice, {}); }).find("twice.csv:3:"), std::string::npos);

  auto empty = hop::parse_csv(hop_header, "empty.csv");
  auto empty_reference = hop::parse_csv(reference_header, "empty_reference.csv");
  EXPECT_THROW(hop::join_points(empty, empty_reference, {}), hop::Error);
}

TEST(Compare, GarbledCsvFails) {
  EXPECT_NE(hop::error_message([] { hop::parse_csv(reference_header + "d1,sg13g2_inv_4,fall,100,r1/A,400\n", "short.csv"); })
                .find("short.csv:2:"),
            std::string::npos);
  EXPECT_NE(hop::error_message([] { hop::parse_csv("", "empty.csv"); }).find("empty.csv"), std::string::npos);

  auto hop = hop::parse_csv(hop_header + hop_row("d1", "sg13g2_inv_4", "fall", "r1/A", 1000, 2000), "hop.csv");
  auto text = hop::parse_csv(reference_header + "d1,sg13g2_inv_4,fall,100,r1/A,400,12x4,2000\n", "text.csv");
  std::string message = hop::error_message([&] { hop::join_points(hop, text, {}); });
  EXPECT_NE(message.find("text.csv:2: column sink_delay_ps holds 12x4"), std::string::npos) << message;

  auto no_column = hop::parse_csv("instance,cell,output_edge,sink\nd1,sg13g2_inv_4,fall,r1/A\n", "columns.csv");
  message = hop::error_message([&] { hop::join_points(hop, no_column, {}); });
  EXPECT_NE(message.find("columns.csv:1: no column"), std::string::npos) << message;

  auto edge = hop::parse_csv(reference_header + "d1,sg13g2_inv_4,down,100,r1/A,400,1000,2000\n", "edge.csv");
  EXPECT_THROW(hop::join_points(hop, edge, {}), hop::Error);
  EXPECT_THROW(hop::read_csv("build/nokit_absent.csv"), hop::Error);
}

TEST(Compare, HistogramCountsEveryPoint) {
  std::string text = hop::histogram("errors", {-1.0, 0.5, 0.6, 2.9});
  int total = 0;
  size_t at = 0;
  while ((at = text.find("| ", at)) != std::string::npos) {
    size_t end = text.find('\n', at);
    std::string line = text.substr(at, end - at);
    total += std::stoi(line.substr(line.find_last_of(' ') + 1));
    at = end;
  }
  EXPECT_EQ(total, 4);
}

// the fullest of 80 points takes 40 marks and the bin of one point keeps one
TEST(Compare, HistogramScalesItsBars) {
  std::vector<double> errors(80, 0.05);
  errors.push_back(0.95);
  std::string text = hop::histogram("errors", errors);
  EXPECT_NE(text.find("| " + std::string(40, '#') + " 80"), std::string::npos) << text;
  EXPECT_NE(text.find("| #" + std::string(39, ' ') + " 1"), std::string::npos) << text;
}

namespace hop {
namespace {

TEST(Compare, SignedWorstInBothOrders) {
  EXPECT_DOUBLE_EQ(signed_worst({1.0, -3.0, 2.0}), -3.0);
  EXPECT_DOUBLE_EQ(signed_worst({2.0, -3.0, 1.0}), -3.0);
  EXPECT_DOUBLE_EQ(signed_worst({-1.0, 4.0}), 4.0);
  EXPECT_DOUBLE_EQ(signed_worst({4.0, -1.0}), 4.0);
  EXPECT_THROW(signed_worst({}), Error);
}

TEST(Compare, WorstByCellAndEdgeKeepsGroupsApart) {
  ComparePoint a{"d1", "sg13g2_inv_4", "rise", "r1/A", 100, 105, 100, 50, 50, 10, 10, 40, 40};
  ComparePoint b{"d1", "sg13g2_inv_4", "fall", "r1/A", 100, 97, 100, 50, 50, 10, 10, 40, 40};
  std::string text = worst_by_cell_and_edge({a, b});
  EXPECT_NE(text.find("sg13g2_inv_4   rise         5.00"), std::string::npos) << text;
  EXPECT_NE(text.find("sg13g2_inv_4   fall        -3.00"), std::string::npos) << text;
}

}  // namespace
}  // namespace hop

namespace {

namespace fs = std::filesystem;

// a point whose four kinds of time all differ between the two sides
struct Times {
  double pin, delay, slew;
};

std::vector<hop::ComparePoint> joined(const std::vector<std::pair<Times, Times>>& sides,
                                      const std::vector<double>& interconnect) {
  std::string hop = hop_header, reference = reference_header;
  for (size_t k = 0; k < sides.size(); ++k) {
    const auto& [ours, theirs] = sides[k];
    const std::string sink = "r" + std::to_string(k + 1) + "/A";
    hop += fmt::format("d{0},sg13g2_inv_4,A,Y,fall,100,w,{1},1000,{2},{2},{2},{3},{4},{5}\n", k + 1, sink, ours.pin,
                       ours.delay, ours.slew, interconnect[k]);
    reference += fmt::format("d{},sg13g2_inv_4,fall,100,{},{},{},{}\n", k + 1, sink, theirs.pin, theirs.delay,
                             theirs.slew);
  }
  return hop::join_points(hop::parse_csv(hop, "hop.csv"), hop::parse_csv(reference, "reference.csv"), {});
}

bool has_line(const std::string& report, const std::string& line) {
  return report.find("\n" + line + "\n") != std::string::npos;
}

const std::string fixtures = "tests/cases/compare/";

hop::CsvTable fixture(const std::string& name) { return hop::read_csv(kSourceRoot + "/" + fixtures + name); }

// the points of the fixture cases, labelled
std::vector<hop::ComparePoint> fixture_points(const std::set<std::string>& cells = {},
                                              const std::vector<std::string>& labels = {"first", "second"}) {
  std::vector<hop::ComparePoint> points;
  for (const auto& label : labels) {
    for (auto point : hop::join_points(fixture(label + ".delay.csv"), fixture(label + ".reference.csv"), cells)) {
      point.label = label;
      points.push_back(point);
    }
  }
  return points;
}

// compare's standard output for a command line after "hopdelay compare"
std::string run_compare(const std::vector<std::string>& options) {
  CLI::App app;
  hop::add_compare_command(app);
  std::vector<std::string> args = {"hopdelay", "compare"};
  args.insert(args.end(), options.begin(), options.end());
  std::vector<const char*> argv;
  for (const auto& arg : args) argv.push_back(arg.c_str());
  testing::internal::CaptureStdout();
  try {
    app.parse(static_cast<int>(argv.size()), argv.data());
  } catch (...) {
    testing::internal::GetCapturedStdout();
    throw;
  }
  return testing::internal::GetCapturedStdout();
}

std::vector<std::string> fixture_pairs() {
  std::vector<std::string> options;
  for (const std::string label : {"first", "second"}) {
    options.insert(options.end(), {"--hopdelay", fixtures + label + ".delay.csv", "--reference",
                                   fixtures + label + ".reference.csv"});
  }
  return options;
}

class SavedVariable {
 public:
  explicit SavedVariable(const char* name) : name_(name) {
    if (const char* value = std::getenv(name)) value_ = value;
  }
  ~SavedVariable() {
    if (value_) {
      ::setenv(name_, value_->c_str(), 1);
    } else {
      ::unsetenv(name_);
    }
  }

 private:
  const char* name_;
  std::optional<std::string> value_;
};

}  // namespace

// sink slew and INTERCONNECT each with its own values, the worst once negative and once positive; a slew
// taken from the delay columns or from the wrong file gives other figures
TEST(Compare, SlewAndInterconnectFiguresInBothSigns) {
  // delays +1% and -0.5%, slews +3% and -4%, INTERCONNECT -2% (588 against 600) and +1% (1010 against 1000)
  auto negative =
      joined({{{400, 1010, 2060}, {400, 1000, 2000}}, {{500, 1492.5, 2400}, {500, 1500, 2500}}}, {588, 1010});
  std::string report = hop::compare_report(negative);
  EXPECT_TRUE(has_line(report, "stage_delay_error_pct = 1.0000")) << report;
  EXPECT_TRUE(has_line(report, "sink_slew_error_pct = 4.0000")) << report;
  EXPECT_TRUE(has_line(report, "interconnect_error_pct = 2.0000")) << report;
  EXPECT_TRUE(has_line(report, "column_two_region_slew_worst_pct = -4.0000")) << report;
  EXPECT_TRUE(has_line(report, "column_two_region_delay_worst_pct = 1.0000")) << report;

  // delays -1% and +2%, slews +5% and -2%, INTERCONNECT -3% (582 against 600) and +6% (1060 against 1000)
  auto positive = joined({{{400, 990, 2100}, {400, 1000, 2000}}, {{500, 1530, 2450}, {500, 1500, 2500}}}, {582, 1060});
  report = hop::compare_report(positive);
  EXPECT_TRUE(has_line(report, "stage_delay_error_pct = 2.0000")) << report;
  EXPECT_TRUE(has_line(report, "sink_slew_error_pct = 5.0000")) << report;
  EXPECT_TRUE(has_line(report, "interconnect_error_pct = 6.0000")) << report;
  EXPECT_TRUE(has_line(report, "column_two_region_slew_worst_pct = 5.0000")) << report;
  EXPECT_TRUE(has_line(report, "column_two_region_delay_worst_pct = 2.0000")) << report;
}

TEST(Compare, MedianOfOddAndEvenCounts) {
  EXPECT_DOUBLE_EQ(hop::median_magnitude({-3.0, 1.0, 2.0}), 2.0);
  EXPECT_DOUBLE_EQ(hop::median_magnitude({2.0, -3.0, 1.0}), 2.0);
  EXPECT_DOUBLE_EQ(hop::median_magnitude({-4.0, 1.0, 2.5, -3.0}), 2.75);
  EXPECT_DOUBLE_EQ(hop::median_magnitude({-7.0}), 7.0);
  EXPECT_THROW(hop::median_magnitude({}), hop::Error);
}

// +3% and -4% in either order: the signed worst is -4; +5% and -2%: it is +5
TEST(Compare, ColumnWorstInBothOrders) {
  for (bool swapped : {false, true}) {
    std::pair<Times, Times> up{{400, 1030, 2000}, {400, 1000, 2000}}, down{{400, 960, 2000}, {400, 1000, 2000}};
    auto points = swapped ? joined({down, up}, {600, 600}) : joined({up, down}, {600, 600});
    std::string report = hop::compare_report(points);
    EXPECT_TRUE(has_line(report, "column_two_region_delay_worst_pct = -4.0000")) << report;
    EXPECT_TRUE(has_line(report, "column_two_region_delay_median_pct = 3.5000")) << report;

    std::pair<Times, Times> large{{400, 1050, 2000}, {400, 1000, 2000}}, small{{400, 980, 2000}, {400, 1000, 2000}};
    points = swapped ? joined({small, large}, {600, 600}) : joined({large, small}, {600, 600});
    report = hop::compare_report(points);
    EXPECT_TRUE(has_line(report, "column_two_region_delay_worst_pct = 5.0000")) << report;
  }
}

TEST(Compare, ColumnsByHand) {
  auto points = fixture_points();
  hop::join_column(points, "first", "linear", fixture("first.linear.csv"), {});
  hop::join_column(points, "second", "linear", fixture("second.linear.csv"), {});
  hop::join_column(points, "first", "arnoldi_kit", fixture("first.arnoldi.csv"), {});
  std::string report = hop::compare_report(points, {"linear", "arnoldi_kit"});

  // errors of the fixtures by hand: linear's delays +4 -2 -3 +3 +5 -2, slews +5 -2 +2 -2 +6 -5; arnoldi_kit's
  // delays -5 +2 +4.5 +4, slews +6 -5 +5 -4
  for (const char* line : {"column_two_region_delay_median_pct = 1.0000", "column_two_region_delay_worst_pct = -2.0000",
                           "column_two_region_slew_median_pct = 2.0000", "column_two_region_slew_worst_pct = 3.0000",
                           "column_linear_delay_median_pct = 3.0000", "column_linear_delay_worst_pct = 5.0000",
                           "column_linear_slew_median_pct = 3.5000", "column_linear_slew_worst_pct = 6.0000",
                           "column_arnoldi_kit_delay_median_pct = 4.2500",
                           "column_arnoldi_kit_delay_worst_pct = -5.0000",
                           "column_arnoldi_kit_slew_median_pct = 5.0000", "column_arnoldi_kit_slew_worst_pct = 6.0000",
                           "stage_delay_error_pct = 2.0000", "sink_slew_error_pct = 3.0000"}) {
    EXPECT_TRUE(has_line(report, line)) << line << "\n" << report;
  }

  // a case without a file shows "-", and the summary names the points and cases
  EXPECT_NE(report.find("second     d_inv4_b       fall  r_inv4_b_1/A       |     200.0 |     196.0   -2.00 |     "
                        "210.0    5.00 |         -       -\n"),
            std::string::npos)
      << report;
  EXPECT_NE(report.find("  arnoldi_kit       4         4.25       -5.00        5.00       6.00  first\n"),
            std::string::npos)
      << report;
  EXPECT_NE(report.find("  linear            6         3.00        5.00        3.50       6.00  first second\n"),
            std::string::npos)
      << report;
  EXPECT_NE(report.find("arnoldi_kit stage delay error, driver input to sink\n"), std::string::npos) << report;
  EXPECT_NE(report.find("arnoldi_kit sink slew error\n"), std::string::npos) << report;
}

TEST(Compare, CellFilterAppliesToEveryColumn) {
  auto points = fixture_points({"sg13g2_buf_8"}, {"first"});
  ASSERT_EQ(points.size(), 2u);
  hop::join_column(points, "first", "arnoldi_kit", fixture("first.arnoldi.csv"), {"sg13g2_buf_8"});
  std::string report = hop::compare_report(points, {"arnoldi_kit"});
  EXPECT_TRUE(has_line(report, "column_arnoldi_kit_delay_worst_pct = 4.5000")) << report;
  EXPECT_TRUE(has_line(report, "column_arnoldi_kit_slew_worst_pct = 5.0000")) << report;

  // without the filter on the column, its inverter rows have no points
  auto unfiltered = fixture_points({"sg13g2_buf_8"}, {"first"});
  EXPECT_THROW(hop::join_column(unfiltered, "first", "arnoldi_kit", fixture("first.arnoldi.csv"), {}), hop::Error);
}

TEST(Compare, BrokenColumnFilesFail) {
  auto message = [](const std::string& file) {
    auto points = fixture_points();
    return hop::error_message([&] { hop::join_column(points, "first", "arnoldi_kit", fixture(file), {}); });
  };
  std::string missing = message("first.missing_row.csv");
  EXPECT_NE(missing.find("no row for d_buf8_a fall r_buf8_a_1/A, a point of case first"), std::string::npos)
      << missing;
  std::string extra = message("first.extra_row.csv");
  EXPECT_NE(extra.find("first.extra_row.csv:6: d_buf8_a fall r_buf8_a_2/A is not a point of case first"),
            std::string::npos)
      << extra;
  std::string garbled = message("first.garbled.csv");
  EXPECT_NE(garbled.find("first.garbled.csv:4: column sink_delay_ps holds 83b.000"), std::string::npos) << garbled;

  // another cell, another input slew, a repeated row
  auto points = fixture_points();
  auto table = fixture("first.arnoldi.csv");
  auto cell = table;
  cell.rows[0][1] = "sg13g2_buf_8";
  EXPECT_NE(hop::error_message([&] { hop::join_column(points, "first", "x", cell, {}); }).find("cell sg13g2_buf_8"),
            std::string::npos);
  auto slew = table;
  slew.rows[0][3] = "100.6";
  EXPECT_NE(hop::error_message([&] { hop::join_column(points, "first", "x", slew, {}); }).find("input slew 100.6"),
            std::string::npos);
  slew.rows[0][3] = "100.4";
  EXPECT_NO_THROW(hop::join_column(points, "first", "x", slew, {}));
  auto twice = table;
  twice.rows.push_back(twice.rows[0]);
  twice.lines.push_back(6);
  EXPECT_NE(hop::error_message([&] { hop::join_column(points, "first", "y", twice, {}); }).find("second row"),
            std::string::npos);
}

TEST(Compare, ColumnOptionsFail) {
  auto cases = hop::compare_cases({"a/first.delay.csv", "a/second.delay.csv"}, {"r1.csv", "r2.csv"}, {});
  auto files = hop::column_files({"first:linear=l1.csv", "second:arnoldi_kit=a.csv", "second:linear=l2.csv"}, cases);
  ASSERT_EQ(files.size(), 3u);
  EXPECT_EQ(files[2].label, "second");
  EXPECT_EQ(files[2].name, "linear");
  EXPECT_EQ(files[2].file, "l2.csv");
  EXPECT_EQ(hop::column_order(files), (std::vector<std::string>{"linear", "arnoldi_kit"}));

  std::string unknown = hop::error_message([&] { hop::column_files({"line2k:linear=l.csv"}, cases); });
  EXPECT_NE(unknown.find("no pair of files is labelled line2k"), std::string::npos) << unknown;
  for (const char* bad : {"first:linear", "first=linear:l.csv", "first:=l.csv", "first:linear=", "first:two_region=t.csv",
                          "first:lin-ear=l.csv", "first:1linear=l.csv"}) {
    EXPECT_THROW(hop::column_files({bad}, cases), hop::Error) << bad;
  }
  EXPECT_THROW(hop::column_files({"first:linear=a.csv", "first:linear=b.csv"}, cases), hop::Error);
}

// equal within 0.0005 ps is one column; 0.001 ps at one point, or other cases, keeps two
TEST(Compare, EqualColumnsArePrintedOnce) {
  auto points = fixture_points();
  hop::join_column(points, "first", "arnoldi_kit", fixture("first.arnoldi.csv"), {});
  hop::join_column(points, "first", "ccs_kit", fixture("first.ccs.csv"), {});
  hop::join_column(points, "first", "prima_kit", fixture("first.prima.csv"), {});
  std::string report = hop::compare_report(points, {"arnoldi_kit", "ccs_kit", "prima_kit"});
  EXPECT_TRUE(has_line(report, "ccs_kit gives the same figures as arnoldi_kit at all 4 points")) << report;
  EXPECT_EQ(report.find("column_ccs_kit"), std::string::npos) << report;
  EXPECT_EQ(report.find("ccs_kit stage delay"), std::string::npos) << report;
  EXPECT_EQ(report.find("|           ccs_kit"), std::string::npos) << report;
  EXPECT_TRUE(has_line(report, "column_prima_kit_slew_worst_pct = 6.0000")) << report;
  EXPECT_NE(report.find("|         prima_kit"), std::string::npos) << report;
  EXPECT_EQ(report.find("prima_kit gives the same"), std::string::npos) << report;

  // prima_kit lies 0.001 ps above at one slew: moved to 0.0004 ps, either side of it and 0.0006 ps away
  auto shifted = [&](double by) {
    auto copy = points;
    copy[1].columns["arnoldi_kit"].slew += by;
    return hop::column_errors(copy, {"prima_kit", "arnoldi_kit"})[2].same_as;
  };
  EXPECT_EQ(shifted(0.0006), "prima_kit");
  EXPECT_EQ(shifted(0.0004), "");
  EXPECT_EQ(shifted(0.0016), "");

  // ccs_kit lies 0.0004 ps above at one delay: moved to 0.0006 ps above and to 0.0004 ps below
  auto delay_shifted = [&](double by) {
    auto copy = points;
    copy[3].columns["ccs_kit"].delay += by;
    return hop::column_errors(copy, {"arnoldi_kit", "ccs_kit"})[2].same_as;
  };
  EXPECT_EQ(delay_shifted(0.0002), "");
  EXPECT_EQ(delay_shifted(-0.0008), "arnoldi_kit");

  // the same times on other cases
  auto other_cases = fixture_points();
  hop::join_column(other_cases, "first", "linear", fixture("first.linear.csv"), {});
  hop::join_column(other_cases, "first", "also", fixture("first.linear.csv"), {});
  hop::join_column(other_cases, "second", "also", fixture("second.linear.csv"), {});
  auto columns = hop::column_errors(other_cases, {"linear", "also"});
  EXPECT_EQ(columns[2].same_as, "");

  // a column equal to the --hopdelay files
  auto copy = fixture_points();
  hop::join_column(copy, "first", "again", fixture("first.delay.csv"), {});
  hop::join_column(copy, "second", "again", fixture("second.delay.csv"), {});
  EXPECT_TRUE(has_line(hop::compare_report(copy, {"again"}), "again gives the same figures as two_region at all 6 points"));
}

TEST(Compare, CommandJoinsColumns) {
  auto options = fixture_pairs();
  options.insert(options.end(),
                 {"--column", "first:linear=" + fixtures + "first.linear.csv", "--column",
                  "second:linear=" + fixtures + "second.linear.csv", "--column",
                  "first:arnoldi_kit=" + fixtures + "first.arnoldi.csv", "--column",
                  "first:ccs_kit=" + fixtures + "first.ccs.csv"});
  std::string report = run_compare(options);
  EXPECT_TRUE(has_line(report, "column_linear_slew_median_pct = 3.5000")) << report;
  EXPECT_TRUE(has_line(report, "column_arnoldi_kit_delay_median_pct = 4.2500")) << report;
  EXPECT_TRUE(has_line(report, "ccs_kit gives the same figures as arnoldi_kit at all 4 points")) << report;

  auto missing = fixture_pairs();
  missing.insert(missing.end(), {"--column", "first:arnoldi_kit=" + fixtures + "first.missing_row.csv"});
  EXPECT_THROW(run_compare(missing), hop::Error);
  auto unknown = fixture_pairs();
  unknown.insert(unknown.end(), {"--column", "line2k:arnoldi_kit=" + fixtures + "first.arnoldi.csv"});
  EXPECT_THROW(run_compare(unknown), hop::Error);
  auto absent = fixture_pairs();
  absent.insert(absent.end(), {"--column", "first:arnoldi_kit=" + fixtures + "nokit_absent.csv"});
  EXPECT_THROW(run_compare(absent), hop::Error);
  auto waveform_alone = fixture_pairs();
  waveform_alone.insert(waveform_alone.end(), {"--waveform", "ngspice=x.csv"});
  EXPECT_THROW(run_compare(waveform_alone), hop::Error);
}

namespace {

class Plot : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_plot_" + std::to_string(::getpid()));
    fs::remove_all(folder_);
    fs::create_directories(folder_);
  }
  void TearDown() override { fs::remove_all(folder_); }

  std::string waveform(const std::string& name, const std::string& text) {
    const fs::path file = folder_ / name;
    std::ofstream(file) << text;
    return file.string();
  }

  fs::path folder_;
  SavedVariable python_{"HOP_PYTHON"};
};

bool png(const std::string& file) {
  std::ifstream in(file, std::ios::binary);
  std::string magic(8, '\0');
  in.read(magic.data(), 8);
  return in.gcount() == 8 && magic == std::string("\x89PNG\r\n\x1a\n", 8) && fs::file_size(file) > 100;
}

}  // namespace

TEST_F(Plot, WritesEveryPicture) {
  ::unsetenv("HOP_PYTHON");
  const std::string ngspice = waveform("ngspice.csv", "time_ps,volts\n-50,1.2\n0,1.1\n100,0.6\n300,0.0\n");
  const std::string linear = waveform("linear.csv", "time_ps,volts\n-50,1.2\n10,1.1\n110,0.6\n310,0.0\n");
  std::vector<hop::PlotHistogram> histograms = {{"two_region_delay", "two_region stage delay error", {-1, 0.5, 2}},
                                                {"two_region_slew", "two_region sink slew error", {0.2}}};
  const auto written =
      hop::draw_plots((folder_ / "plots").string(), histograms, {{"ngspice", ngspice}, {"linear", linear}});
  ASSERT_EQ(written.size(), 3u);
  for (const auto& file : written) EXPECT_TRUE(png(file)) << file;
  EXPECT_EQ(fs::path(written[2]).filename(), "waveforms.png");
}

TEST_F(Plot, FailsWithoutItsInterpreter) {
  std::vector<hop::PlotHistogram> histograms = {{"two_region_delay", "two_region stage delay error", {-1, 0.5, 2}}};
  ::setenv("HOP_PYTHON", "/bin/false", 1);
  std::string message = hop::error_message([&] { hop::draw_plots(folder_.string(), histograms, {}); });
  EXPECT_NE(message.find("failed under /bin/false (exit status 1)"), std::string::npos) << message;
  ::setenv("HOP_PYTHON", (folder_ / "nokit_python").c_str(), 1);
  message = hop::error_message([&] { hop::draw_plots(folder_.string(), histograms, {}); });
  EXPECT_NE(message.find("cannot start the plot interpreter"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder_ / "two_region_delay.png"));
}

// python3 -S leaves out the distribution's packages, so matplotlib cannot be imported
TEST_F(Plot, FailsWithoutMatplotlib) {
  const fs::path wrapper = folder_ / "python_without_packages";
  std::ofstream(wrapper) << "#!/bin/sh\nexec /usr/bin/python3 -S \"$@\"\n";
  fs::permissions(wrapper, fs::perms::owner_all);
  ::setenv("HOP_PYTHON", wrapper.c_str(), 1);
  std::vector<hop::PlotHistogram> histograms = {{"two_region_delay", "two_region stage delay error", {-1, 0.5, 2}}};
  testing::internal::CaptureStderr();
  std::string message = hop::error_message([&] { hop::draw_plots(folder_.string(), histograms, {}); });
  std::string printed = testing::internal::GetCapturedStderr();
  EXPECT_NE(message.find("(exit status 2)"), std::string::npos) << message;
  EXPECT_NE(printed.find("cannot import matplotlib"), std::string::npos) << printed;
  EXPECT_FALSE(fs::exists(folder_ / "two_region_delay.png"));
}

TEST_F(Plot, BrokenWaveformsFail) {
  ::unsetenv("HOP_PYTHON");
  std::vector<hop::PlotHistogram> histograms = {{"two_region_delay", "two_region stage delay error", {1}}};
  auto draw = [&](const std::string& text) {
    const std::string file = waveform("wave.csv", text);
    return hop::error_message([&] { hop::draw_plots(folder_.string(), histograms, {{"ngspice", file}}); });
  };
  EXPECT_NE(draw("time,volts\n0,1\n1,0\n").find("time_ps,volts"), std::string::npos);
  EXPECT_NE(draw("time_ps,volts\n0,1\n").find("fewer than two"), std::string::npos);
  EXPECT_NE(draw("time_ps,volts\n0,1\n1,0.5x\n").find("wave.csv:3:"), std::string::npos);
  EXPECT_NE(draw("time_ps,volts\n0,1\n0,0.5\n").find("time does not rise"), std::string::npos);
  EXPECT_NE(hop::error_message([&] {
              hop::draw_plots(folder_.string(), histograms, {{"ngspice", (folder_ / "nokit_absent.csv").string()}});
            }).find("cannot read"),
            std::string::npos);
}

TEST_F(Plot, CommandDrawsEveryColumn) {
  ::unsetenv("HOP_PYTHON");
  auto options = fixture_pairs();
  options.insert(options.end(), {"--column", "first:arnoldi_kit=" + fixtures + "first.arnoldi.csv", "--column",
                                 "first:ccs_kit=" + fixtures + "first.ccs.csv", "--plot", folder_.string()});
  std::string report = run_compare(options);
  EXPECT_NE(report.find("4 plots in"), std::string::npos) << report;
  for (const char* name : {"two_region_delay", "two_region_slew", "arnoldi_kit_delay", "arnoldi_kit_slew"}) {
    EXPECT_TRUE(png((folder_ / (std::string(name) + ".png")).string())) << name;
  }
  EXPECT_FALSE(fs::exists(folder_ / "ccs_kit_delay.png"));

  ::setenv("HOP_PYTHON", "/bin/false", 1);
  EXPECT_THROW(run_compare(options), hop::Error);
}
