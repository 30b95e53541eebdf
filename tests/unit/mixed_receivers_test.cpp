#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <regex>
#include <sstream>

#include "dcalc/design.h"
#include "liberty/reader.h"
#include "source_root.h"

namespace {

std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

// line100 with the receivers of each driver swapped for the other cell, so that sg13g2_buf_8 takes
// sg13g2_inv_4's far-end edges (about 10.3 ns rising) and the other way round
TEST(CommittedLibrary, MixedReceiversOnLine100StayInsideTheIndex) {
  const std::string root = kSourceRoot + "/";
  std::string verilog = slurp(root + "tests/cases/line100/design.v");
  std::string spef = slurp(root + "tests/cases/line100/design.spef");
  verilog = std::regex_replace(verilog, std::regex(R"(sg13g2_inv_4 (r_inv4_\w+) \(\.A\((\w+)\), \.Y\()"),
                               "sg13g2_buf_8 $1 (.A($2), .X(");
  verilog = std::regex_replace(verilog, std::regex(R"(sg13g2_buf_8 (r_buf8_\w+) \(\.A\((\w+)\), \.X\()"),
                               "sg13g2_inv_4 $1 (.A($2), .Y(");
  // the SPEF names instances through its name map, and *D gives the driving cell
  std::smatch entry;
  std::string names = spef;
  while (std::regex_search(names, entry, std::regex(R"(\n\*(\d+) (r_(inv4|buf8)_\w+))"))) {
    bool inverter = entry[3] == "inv4";
    const std::string id = "\\*" + entry[1].str() + ":";
    spef = std::regex_replace(spef, std::regex(id + (inverter ? "Y" : "X") + "\\b"),
                              "*" + entry[1].str() + ":" + (inverter ? "X" : "Y"));
    spef = std::regex_replace(spef, std::regex("(\\*I " + id + "[XY] O \\*D )\\w+"),
                              "$1" + std::string(inverter ? "sg13g2_buf_8" : "sg13g2_inv_4"));
    names = entry.suffix();
  }
  ASSERT_NE(verilog.find("sg13g2_buf_8 r_inv4_1_4 (.A(w_inv4_1), .X("), std::string::npos) << verilog;
  ASSERT_NE(spef.find("*I *4:X O *D sg13g2_buf_8"), std::string::npos) << spef;

  auto library = hop::read_liberty(root + "liberty/hopdelay_typ.lib");
  auto result = hop::calculate_delays({library}, hop::parse_verilog(verilog, "mixed.v"),
                                      hop::read_sdc(root + "tests/cases/line100/design.sdc"),
                                      hop::parse_spef(spef, "mixed.spef"), hop::StageOptions());
  double slowest = 0;
  for (const auto& row : result.rows) slowest = std::max(slowest, row.sink_slew);
  EXPECT_GT(slowest, 10e-9);
  EXPECT_GT(result.report.arcs_timed, 8);
  EXPECT_EQ(result.report.extrapolated_lookups, 0);
}

// every sink of the light case crosses after its input's threshold, so IOPATH plus INTERCONNECT is never
// negative, on the nets without resistance as well; r0's nets are lumped and r50's are not
TEST(CommittedLibrary, LightCaseSinksFollowTheirInputs) {
  const std::string root = kSourceRoot + "/";
  auto library = hop::read_liberty(root + "liberty/hopdelay_typ.lib");
  auto result = hop::calculate_delays({library}, hop::parse_verilog(slurp(root + "tests/cases/light/design.v"), "light.v"),
                                      hop::read_sdc(root + "tests/cases/light/design.sdc"),
                                      hop::parse_spef(slurp(root + "tests/cases/light/design.spef"), "light.spef"),
                                      hop::StageOptions());
  int r0_rows = 0;
  for (const auto& row : result.rows) {
    EXPECT_GT(row.sink_delay, 0) << row.instance << " " << row.sink;
    EXPECT_NEAR(row.iopath + row.interconnect, row.sink_delay, 1e-18) << row.instance;
    if (row.net.rfind("w_r0_", 0) == 0) ++r0_rows;
  }
  EXPECT_EQ(r0_rows, 16);
  const auto& lumped = result.report.lumped_nets;
  EXPECT_NE(std::find(lumped.begin(), lumped.end(), "w_r0_inv4_4"), lumped.end());
  EXPECT_NE(std::find(lumped.begin(), lumped.end(), "w_r0_buf8_0p01"), lumped.end());
  for (const auto& net : lumped) EXPECT_NE(net.rfind("w_r50_", 0), 0u) << net;
  EXPECT_TRUE(result.report.tabled_nets.empty());
  EXPECT_GT(result.report.receivers_in_transient, 100);
  EXPECT_EQ(result.report.receivers_without_charge, 0);
}

}  // namespace
