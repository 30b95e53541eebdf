#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "dcalc/design.h"
#include "liberty/reader.h"
#include "reader_checks.h"
#include "source_root.h"

namespace hop {
namespace {

// a copy of sg13g2_inv_4 without stage models, so that it is timed from its tables on a lumped net and
// fails a resistive net as a receiver
Library library_with_table_cell() {
  Library library = read_liberty(kSourceRoot + "/liberty/hopdelay_typ.lib");
  Cell plain = *library.cell("sg13g2_inv_4");
  plain.name = "inv_tables";
  for (auto& pin : plain.pins) {
    for (auto& arc : pin.timing) arc.stages.clear();
  }
  library.cells.push_back(plain);
  return library;
}

// slow drives a 2 kOhm, 3 pF line of 20 segments into late; fast drives a lumped net into early. late and
// early drive e1 and e2 into t1 and t2, which have no stage models. Instances are listed in the serial
// order: slow, fast, late, early, t1, t2.
const char* fanout_verilog = R"(module jobs (a, b, y1, y2);
  input a;
  input b;
  output y1;
  output y2;
  wire s;
  wire f;
  wire e1;
  wire e2;
  sg13g2_inv_4 slow (.A(a), .Y(s));
  sg13g2_inv_4 fast (.A(b), .Y(f));
  sg13g2_inv_4 late (.A(s), .Y(e1));
  sg13g2_inv_4 early (.A(f), .Y(e2));
  inv_tables t1 (.A(e1), .Y(y1));
  inv_tables t2 (.A(e2), .Y(y2));
endmodule
)";

const char* fanout_sdc = "set_input_transition 0.1 [get_ports a]\nset_input_transition 0.1 [get_ports b]\n"
                         "set_load 0.01 [get_ports y1]\nset_load 0.01 [get_ports y2]\n";

std::string lumped_net(const std::string& name, const std::string& driver, const std::string& sink, bool port) {
  return fmt::format("*D_NET {0} 0.02\n*CONN\n*I {1} O\n{2} {3} {4}\n*CAP\n1 {1} 0.01\n2 {3} 0.01\n*END\n", name,
                     driver, port ? "*P" : "*I", sink, port ? "O" : "I");
}

std::string line_net(const std::string& name, const std::string& driver, const std::string& sink, int segments,
                     double ohms, double picofarads) {
  std::vector<std::string> nodes{driver};
  for (int k = 1; k < segments; ++k) nodes.push_back(fmt::format("{}:{}", name, k));
  nodes.push_back(sink);
  std::string text = fmt::format("*D_NET {} {:g}\n*CONN\n*I {} O\n*I {} I\n*CAP\n", name, picofarads, driver, sink);
  double segment = picofarads / segments;
  for (int k = 0; k <= segments; ++k) {
    double share = (k == 0 || k == segments) ? 0.5 : 1.0;
    text += fmt::format("{} {} {:g}\n", k + 1, nodes[static_cast<size_t>(k)], share * segment);
  }
  text += "*RES\n";
  for (int k = 0; k < segments; ++k) {
    text += fmt::format("{} {} {} {:g}\n", k + 1, nodes[static_cast<size_t>(k)], nodes[static_cast<size_t>(k) + 1],
                        ohms / segments);
  }
  return text + "*END\n";
}

std::string fanout_spef(bool e1_resistive, bool e2_resistive) {
  std::string text =
      "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"jobs\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
      "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*PORTS\na I\nb I\ny1 O\ny2 O\n";
  text += line_net("s", "slow:Y", "late:A", 20, 2000, 3.0);
  text += lumped_net("f", "fast:Y", "early:A", false);
  text += e1_resistive ? line_net("e1", "late:Y", "t1:A", 2, 500, 0.05) : lumped_net("e1", "late:Y", "t1:A", false);
  text += e2_resistive ? line_net("e2", "early:Y", "t2:A", 2, 500, 0.05) : lumped_net("e2", "early:Y", "t2:A", false);
  text += lumped_net("y1", "t1:Y", "y1", true);
  text += lumped_net("y2", "t2:Y", "y2", true);
  return text;
}

struct Written {
  std::string csv;
  std::string sdf;
  std::string report;
};

Written written(const DelayResult& result) {
  std::ostringstream csv, sdf, report;
  write_sink_csv(result.rows, csv);
  write_sdf(result.sdf, sdf);
  write_delay_report(result.report, StageOptions(), report);
  return {csv.str(), sdf.str(), report.str()};
}

class Jobs : public ::testing::Test {
 protected:
  static void SetUpTestSuite() { library_ = new Library(library_with_table_cell()); }
  static void TearDownTestSuite() {
    delete library_;
    library_ = nullptr;
  }

  DelayResult run(bool e1_resistive, bool e2_resistive, size_t jobs) const {
    return calculate_delays({*library_}, parse_verilog(fanout_verilog, "jobs.v"), parse_sdc(fanout_sdc, "jobs.sdc"),
                            parse_spef(fanout_spef(e1_resistive, e2_resistive), "jobs.spef"), StageOptions(), jobs);
  }

  static Library* library_;
};

Library* Jobs::library_ = nullptr;

// the passing design holds tabled nets and receivers at their Liberty capacitance
TEST_F(Jobs, TabledNetsAreTheSameForAnyThreadCount) {
  DelayResult serial = run(false, false, 1);
  EXPECT_EQ(serial.report.tabled_nets, (std::vector<std::string>{"y1", "y2"}));
  EXPECT_EQ(serial.report.fixed_receivers, (std::vector<std::string>{"t1/A", "t2/A"}));
  ASSERT_EQ(serial.rows.size(), 12u);
  Written one = written(serial);
  for (size_t jobs : {2, 3, 8}) {
    Written many = written(run(false, false, jobs));
    EXPECT_EQ(many.csv, one.csv) << jobs;
    EXPECT_EQ(many.sdf, one.sdf) << jobs;
    EXPECT_EQ(many.report, one.report) << jobs;
  }
}

// early fails a few lumped stages in, while late waits for the line; the serial run reports late
TEST_F(Jobs, FirstErrorInTheSerialOrderIsReported) {
  std::string serial = error_message([&] { run(true, true, 1); });
  EXPECT_NE(serial.find("net e1:"), std::string::npos) << serial;
  for (size_t jobs : {2, 8}) {
    for (int repeat = 0; repeat < 3; ++repeat) EXPECT_EQ(error_message([&] { run(true, true, jobs); }), serial) << jobs;
  }
}

TEST_F(Jobs, LaterErrorAloneIsReported) {
  std::string serial = error_message([&] { run(false, true, 1); });
  EXPECT_NE(serial.find("net e2:"), std::string::npos) << serial;
  EXPECT_EQ(error_message([&] { run(false, true, 8); }), serial);
}

TEST_F(Jobs, NoThreadsFails) {
  EXPECT_NE(error_message([&] { run(false, false, 0); }), "");
}

}  // namespace
}  // namespace hop
