#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "commands.h"
#include "dcalc/design.h"
#include "dcalc/stage.h"
#include "liberty/reader.h"
#include "net_fixtures.h"
#include "reader_checks.h"
#include "sdc/sdc.h"
#include "source_root.h"
#include "spef/spef.h"
#include "verilog/verilog.h"

namespace fs = std::filesystem;

namespace hop {
namespace {

constexpr double kSupply = 1.2;

Table2 flat(double value) {
  return Table2{{10e-12, 1e-9}, {1e-15, 1e-12}, std::vector<double>(4, value)};
}

// delay and transition differ by edge, and no current tables
TimingArc table_only_arc() {
  TimingArc arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  arc.timing_type = "combinational";
  arc.cell_rise = flat(200e-12);
  arc.cell_fall = flat(150e-12);
  arc.rise_transition = flat(300e-12);
  arc.fall_transition = flat(240e-12);
  return arc;
}

// thresholds that differ by edge, so a swapped edge moves every figure
LibraryHeader odd_header() {
  LibraryHeader header;
  header.nom_voltage = kSupply;
  header.input_threshold_rise = header.input_threshold_fall = 0.5;
  header.output_threshold_rise = 0.45;
  header.output_threshold_fall = 0.55;
  header.slew_lower_rise = header.slew_lower_fall = 0.2;
  header.slew_upper_rise = header.slew_upper_fall = 0.8;
  header.slew_derate = 0.8;
  return header;
}

StageOptions linear_options() {
  StageOptions options;
  options.driver = Driver::linear;
  return options;
}

// a ramp into 1 kOhm and 0.5 pF, by hand from the tables: slope 0.6 V / (0.8 tau), anchor at 0.9 V
// (falling) or 0.1 V (rising), ramp start a tenth of the supply before it, and the sink from the closed
// form read at 40% with slew levels 25% and 75%
TEST(LinearDriver, RampIntoOneRcIsTheClosedForm) {
  const double r = 1e3, c = 0.5e-12, tau = r * c;
  TimingArc arc = table_only_arc();
  LibraryHeader header = odd_header();
  const SinkLevels sink{0.4, 0.25, 0.75, 0.8};

  for (bool rising : {true, false}) {
    StageRequest request;
    request.arc = &arc;
    request.header = &header;
    request.rising = rising;
    request.input_slew = 0.1e-9;
    request.sink_levels = {sink};
    request.arc_name = "u0/A -> Y";
    request.recorded_sink = 0;
    LookupCount count;
    StageResult stage = time_stage(single_rc(r, c), request, linear_options(), count);

    const double delay = rising ? 200e-12 : 150e-12;
    const double transition = rising ? 300e-12 : 240e-12;
    const double threshold = rising ? 0.45 : 0.55;
    const double slope = 0.6 * kSupply / (0.8 * transition);
    const double anchor = delay - (rising ? threshold - 0.1 : 0.9 - threshold) * kSupply / slope;
    const double start = anchor - 0.1 * kSupply / slope;
    // a falling sink is the rising response mirrored, so its levels are taken from the other rail
    auto swing = [&](double level) { return rising ? level : 1 - level; };
    auto response = [&](double s) { return rc_ramp_response(s, tau, slope, kSupply); };
    const double crossing = start + first_crossing(response, swing(0.4) * kSupply, 50 * tau);
    const double slew = (first_crossing(response, swing(rising ? 0.75 : 0.25) * kSupply, 50 * tau) -
                         first_crossing(response, swing(rising ? 0.25 : 0.75) * kSupply, 50 * tau)) / 0.8;
    const double window = delay - start;
    const double ceff = c * (1 - tau / window * -std::expm1(-window / tau));

    std::string what = rising ? "rise" : "fall";
    ASSERT_TRUE(stage.simulated) << what;
    EXPECT_NEAR(stage.ceff.ceff / ceff, 1, 1e-9) << what;
    EXPECT_NEAR(stage.ceff.estimate.t50, delay, 1e-18) << what;
    EXPECT_NEAR(stage.driver_crossing, delay, 1e-16) << what;
    EXPECT_NEAR(stage.sinks.at(0).crossing / crossing, 1, 1e-4) << what;
    EXPECT_NEAR(stage.sinks.at(0).slew / slew, 1, 1e-4) << what;

    // the recorded sink follows the closed form from its rail to 99% of the swing
    ASSERT_GT(stage.waveform.size(), 20u) << what;
    double worst = 0;
    for (const auto& sample : stage.waveform) {
      double hand = response(sample.time - start);
      worst = std::max(worst, std::abs(sample.volts - (rising ? hand : kSupply - hand)));
    }
    EXPECT_LT(worst, 1e-3 * kSupply) << what;
    EXPECT_NEAR(stage.waveform.front().volts, rising ? 0 : kSupply, 1e-12) << what;
    EXPECT_NEAR(stage.waveform.back().volts, rising ? kSupply : 0, 0.011 * kSupply) << what;
  }
}

StageRequest slew_request(const TimingArc& arc, const LibraryHeader& header, double input_slew) {
  StageRequest request;
  request.arc = &arc;
  request.header = &header;
  request.rising = false;
  request.input_slew = input_slew;
  request.sink_levels = {SinkLevels{}};
  request.arc_name = "u0/A -> Y fall";
  return request;
}

// the slew index ends at 1 ns
TEST(LinearDriver, InputSlewJustInsideTwiceTheIndex) {
  TimingArc arc = table_only_arc();
  LibraryHeader header = odd_header();
  LookupCount count;
  EXPECT_NO_THROW(time_stage(single_rc(1e3, 0.5e-12), slew_request(arc, header, 2e-9 * (1 - 1e-4)), linear_options(),
                             count));
}

TEST(LinearDriver, InputSlewJustPastTwiceTheIndexFails) {
  TimingArc arc = table_only_arc();
  LibraryHeader header = odd_header();
  LookupCount count;
  const double slew = 2e-9 * (1 + 1e-4);
  std::string message = error_message([&] {
    time_stage(single_rc(1e3, 0.5e-12), slew_request(arc, header, slew), linear_options(), count);
  });
  EXPECT_NE(message.find("net rc"), std::string::npos) << message;
  EXPECT_NE(message.find("u0/A -> Y fall"), std::string::npos) << message;
  EXPECT_NE(message.find(fmt::format("{:.6g} s", slew)), std::string::npos) << message;
}

// a lumped net's Ceff is its whole capacitance, against a load index that ends at 1 pF
TEST(LinearDriver, LumpedCeffJustPastTwiceTheIndexFails) {
  TimingArc arc = table_only_arc();
  LibraryHeader header = odd_header();
  auto run = [&](double farads) {
    RcNet net("bare");
    size_t d = net.node("d");
    net.driver = d;
    net.add_capacitance(d, farads);
    net.add_sink("u1/A", d);
    LookupCount count;
    return time_stage(net, slew_request(arc, header, 0.1e-9), linear_options(), count);
  };
  EXPECT_NO_THROW(run(2e-12 * (1 - 1e-4)));
  std::string message = error_message([&] { run(2e-12 * (1 + 1e-4)); });
  EXPECT_NE(message.find("net bare"), std::string::npos) << message;
  EXPECT_NE(message.find("u0/A -> Y fall"), std::string::npos) << message;
  EXPECT_NE(message.find(fmt::format("{:.6g} F", 2e-12 * (1 + 1e-4))), std::string::npos) << message;
}

// the kit's own Liberty; a missing kit fails the test
Library kit_library() {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') throw Error("PDK_ROOT is not set");
  return read_liberty(std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
}

DelayResult line2k_with(const Library& library, const StageOptions& options) {
  const std::string folder = kSourceRoot + "/tests/cases/line2k/";
  return calculate_delays({library}, read_verilog(folder + "design.v"), read_sdc(folder + "design.sdc"),
                          read_spef(folder + "design.spef"), options);
}

// finding T4: the kit's tables end at 1.2 pF for sg13g2_inv_4, below half of line2k's 3.05 pF. Ceff
// was checked by the second Ceff loop (benches/ceff_check.py with the kit's Liberty on the CSV of this
// run), which gave the same four values to 0.0001 fF.
TEST(LinearDriver, KitTablesTimeLine2k) {
  Library kit = kit_library();
  const TimingArc& arc = kit.cell("sg13g2_inv_4")->pin("Y")->timing.at(0);
  ASSERT_DOUBLE_EQ(arc.cell_fall.index_2.back(), 1.2e-12);
  EXPECT_THROW(lookup(arc.cell_fall, 0.1e-9, 3.04e-12), Error);

  DelayResult result = line2k_with(kit, linear_options());
  struct Expected {
    const char* instance;
    bool rising;
    double ceff;
  };
  for (const Expected& expected : {Expected{"d_inv4_0p1", false, 734.5778e-15}, Expected{"d_inv4_0p1", true, 844.3808e-15},
                                   Expected{"d_inv4_1", false, 825.2111e-15}, Expected{"d_inv4_1", true, 912.7352e-15}}) {
    int rows = 0;
    for (const SinkRow& row : result.rows) {
      if (row.instance != expected.instance || row.rising != expected.rising) continue;
      ++rows;
      EXPECT_NEAR(row.ceff / expected.ceff, 1, 1e-6) << row.sink;
      EXPECT_DOUBLE_EQ(row.iopath, row.t50);
      EXPECT_NEAR(row.driver_pin, row.t50, 1e-16) << row.sink;
      EXPECT_DOUBLE_EQ(row.interconnect, row.sink_delay - row.t50);
      EXPECT_GT(row.interconnect, 0) << row.sink;
    }
    EXPECT_EQ(rows, 4) << expected.instance;
  }
  EXPECT_EQ(result.report.fixed_receivers.size(), 16u);
  EXPECT_EQ(result.report.tabled_nets.size(), 0u);
  EXPECT_EQ(result.report.receivers_in_transient, 0);
}

TEST(LinearDriver, TwoRegionRefusesTheKitsCells) {
  Library kit = kit_library();
  std::string message = error_message([&] { line2k_with(kit, StageOptions()); });
  EXPECT_NE(message.find("sg13g2_inv_4"), std::string::npos) << message;
  EXPECT_NE(message.find("hopdelay characterize"), std::string::npos) << message;
  EXPECT_NE(message.find("net w_inv4_0p1"), std::string::npos) << message;
}

TEST(LinearDriver, ReportNamesTheDriver) {
  std::ostringstream linear, two_region;
  write_delay_report(DelayReport(), linear_options(), linear);
  write_delay_report(DelayReport(), StageOptions(), two_region);
  EXPECT_EQ(linear.str().rfind("driver: linear\nnets timed", 0), 0u) << linear.str();
  EXPECT_EQ(two_region.str().rfind("driver: two-region\nhandover: input\n", 0), 0u) << two_region.str();
}

class DelayCommand : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_delay_" + std::to_string(::getpid()) + "_" +
                                           ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::create_directories(folder_);
  }
  void TearDown() override { fs::remove_all(folder_); }

  void run(const std::string& name, const std::vector<std::string>& options) {
    const std::string cases = kSourceRoot + "/tests/cases/" + name + "/";
    CLI::App app;
    add_delay_command(app);
    std::vector<std::string> args = {"hopdelay", "delay", "--jobs", "1", "--lib",
                                     kSourceRoot + "/liberty/hopdelay_typ.lib",
                                     "--verilog", cases + "design.v", "--sdc", cases + "design.sdc", "--spef",
                                     cases + "design.spef", "--sdf", (folder_ / "out.sdf").string(), "--csv",
                                     csv()};
    args.insert(args.end(), options.begin(), options.end());
    std::vector<const char*> argv;
    for (const auto& arg : args) argv.push_back(arg.c_str());
    app.parse(static_cast<int>(argv.size()), argv.data());
  }

  std::string csv() const { return (folder_ / "out.csv").string(); }
  std::string wave() const { return (folder_ / "wave.csv").string(); }

  // the sink_delay_ps column of the row with the given instance, edge and sink
  double sink_delay_ps(const std::string& instance, const std::string& edge, const std::string& sink) const {
    std::ifstream in(csv());
    std::string line;
    std::getline(in, line);
    while (std::getline(in, line)) {
      std::vector<std::string> fields;
      std::stringstream cells(line);
      for (std::string field; std::getline(cells, field, ',');) fields.push_back(field);
      if (fields.size() == 15 && fields[0] == instance && fields[4] == edge && fields[7] == sink) {
        return std::stod(fields[12]);
      }
    }
    return std::numeric_limits<double>::quiet_NaN();
  }

  fs::path folder_;
};

// the written samples cross the receiver's threshold where the CSV's row does, on both drivers
TEST_F(DelayCommand, WaveformCrossesWhereItsRowDoes) {
  for (const char* driver : {"two-region", "linear"}) {
    run("line2k", {"--driver", driver, "--waveform", "d_inv4_0p1:fall:r_inv4_0p1_4/A", "--waveform-out", wave()});
    std::ifstream in(wave());
    std::string line;
    ASSERT_TRUE(std::getline(in, line)) << driver;
    EXPECT_EQ(line, "time_ps,volts");
    std::vector<std::pair<double, double>> samples;
    while (std::getline(in, line)) {
      size_t comma = line.find(',');
      samples.emplace_back(std::stod(line.substr(0, comma)), std::stod(line.substr(comma + 1)));
    }
    ASSERT_GT(samples.size(), 50u) << driver;
    double crossing = std::numeric_limits<double>::quiet_NaN();
    for (size_t k = 1; k < samples.size(); ++k) {
      EXPECT_GT(samples[k].first, samples[k - 1].first) << driver << " sample " << k;
      auto [t0, v0] = samples[k - 1];
      auto [t1, v1] = samples[k];
      if (std::isnan(crossing) && v1 <= 0.6) crossing = t0 + (t1 - t0) * (0.6 - v0) / (v1 - v0);
    }
    EXPECT_NEAR(samples.front().second, 1.2, 1e-6) << driver;
    EXPECT_LT(samples.back().second, 0.013) << driver;
    EXPECT_NEAR(crossing, sink_delay_ps("d_inv4_0p1", "fall", "r_inv4_0p1_4/A"), 0.01) << driver;
  }
}

TEST_F(DelayCommand, WaveformPointThatDoesNotExistFails) {
  for (const char* point : {"nokit_instance:fall:r_inv4_0p1_1/A", "d_inv4_0p1:fall:r_inv4_1_1/A",
                            "d_inv4_0p1:falling:r_inv4_0p1_1/A", "d_inv4_0p1:fall", "d_inv4_0p1::r_inv4_0p1_1/A"}) {
    std::string message = error_message([&] { run("short", {"--waveform", point, "--waveform-out", wave()}); });
    EXPECT_NE(message.find(point), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(wave())) << point;
    EXPECT_FALSE(fs::exists(csv())) << point;
  }
  EXPECT_NE(error_message([&] { run("short", {"--waveform", "d_inv4_0p1:fall:r_inv4_0p1_1/A"}); }), "");
}

TEST_F(DelayCommand, WaveformFileThatCannotBeWrittenFails) {
  const std::string unwritable = (folder_ / "absent" / "wave.csv").string();
  std::string message = error_message([&] {
    run("short", {"--driver", "linear", "--waveform", "d_inv4_0p1:rise:r_inv4_0p1_1/A", "--waveform-out", unwritable});
  });
  EXPECT_NE(message.find(unwritable), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(csv()));
}

TEST_F(DelayCommand, HandoverBelongsToTheTwoRegionDriver) {
  EXPECT_NE(error_message([&] { run("short", {"--driver", "linear", "--handover", "matched"}); }), "");
  EXPECT_NE(error_message([&] { run("short", {"--driver", "one-region"}); }), "");
}

}  // namespace
}  // namespace hop
