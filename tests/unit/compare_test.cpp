#include <gtest/gtest.h>

#include <functional>
#include <string>

#include "reader_checks.h"
#include "compare/compare.h"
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
