#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <string>

#include "reader_checks.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "util/error.h"

namespace fs = std::filesystem;

namespace {

// every test gets empty run and cache folders, so no run is served from an earlier test's cache
class SpiceTest : public ::testing::Test {
 protected:
  void SetUp() override {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    folder_ = fs::temp_directory_path() /
              ("hop_spice_" + std::to_string(::getpid()) + "_" + info->name());
    fs::remove_all(folder_);
    fs::create_directories(folder_);
    options_.work_dir = folder_ / "run";
    options_.cache_dir = folder_ / "cache";
    options_.workers = 1;
    options_.timeout_s = 60;
  }

  void TearDown() override { fs::remove_all(folder_); }

  fs::path folder_;
  hop::SpiceOptions options_;
};

// restores one environment variable when the test ends
class SavedVariable {
 public:
  explicit SavedVariable(const char* name) : name_(name) {
    if (const char* value = std::getenv(name)) value_ = value;
  }
  ~SavedVariable() {
    if (value_)
      ::setenv(name_, value_->c_str(), 1);
    else
      ::unsetenv(name_);
  }

 private:
  const char* name_;
  std::optional<std::string> value_;
};

std::string inverter_deck(const std::string& load, const std::string& measures) {
  std::ostringstream deck;
  deck << "* sg13g2_inv_4 into " << load << "\n"
       << hop::kit_model_header("typ") << ".include sg13g2_stdcell.spice\n"
       << "vdd vdd 0 1.2\n"
       << "vin a 0 pwl(0 0 1n 0 1.1n 1.2)\n"
       << "x1 y a vdd 0 sg13g2_inv_4\n"
       << "c1 y 0 " << load << "\n"
       << ".control\n"
       << "set num_threads=1\n"
       << "tran 5p 3n\n"
       << measures << ".endc\n"
       << ".end\n";
  return deck.str();
}

const std::string kFallDelay = "meas tran tf trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n";

hop::SpiceJob inverter_job(const std::string& name, const std::string& load = "10f",
                           const std::string& measures = kFallDelay) {
  hop::SpiceJob job;
  job.name = name;
  job.deck = inverter_deck(load, measures);
  return job;
}

void write(const fs::path& file, const std::string& text) {
  std::ofstream out(file, std::ios::binary);
  out << text;
}

// lines as ngspice 45 printed them for the inverter deck with one measurement out of range
const std::string kRealOutput =
    "\nNote: No compatibility mode selected!\n\n\nCircuit: * inv4 test\n\n"
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
    "Using SPARSE 1.3 as Direct Linear Solver\n\n"
    " Reference value :  0.00000e+00\r\nNo. of Data Rows : 2014\n"
    "tf                  =  3.488675e-11 targ=  1.084887e-09 trig=  1.050000e-09\n\n"
    "echoed = 3.5\n"
    "x = 3.500000e+00\n"
    "Total analysis time (seconds) = 0.116568\n"
    "hop: control block done\n"
    "Note: Simulation executed from .control section \n";

}  // namespace

// kit helpers
TEST(KitTest, CellNetlistIsOneSubcircuit) {
  const std::string text = hop::kit_cell_netlist("sg13g2_inv_4");
  EXPECT_EQ(text.rfind(".subckt sg13g2_inv_4 Y A VDD VSS", 0), 0u);
  EXPECT_EQ(text.substr(text.size() - 6), ".ends\n");
  EXPECT_EQ(text.find("sg13g2_inv_8"), std::string::npos);
  EXPECT_NE(text.find("sg13_lv_pmos"), std::string::npos);
}

TEST(KitTest, AbsentCellNamesIt) {
  EXPECT_NE(hop::error_message([] { hop::kit_cell_netlist("sg13g2_inv_99"); }).find("sg13g2_inv_99"), std::string::npos);
  EXPECT_NE(hop::error_message([] { hop::kit_cell_netlist("sg13g2_inv"); }).find("sg13g2_inv"), std::string::npos);
}

TEST(KitTest, ModelHeaderPerCorner) {
  EXPECT_EQ(hop::kit_model_header("typ"), ".lib cornerMOSlv.lib mos_tt\n.temp 25\n");
  EXPECT_EQ(hop::kit_model_header("slow"), ".lib cornerMOSlv.lib mos_ss\n.temp 125\n");
  EXPECT_EQ(hop::kit_model_header("fast"), ".lib cornerMOSlv.lib mos_ff\n.temp -40\n");
  EXPECT_NE(hop::error_message([] { hop::kit_model_header("nokit"); }).find("nokit"), std::string::npos);
}

// measurement parsing
TEST(MeasurementTest, ReadsMeasAndEchoLines) {
  const auto values = hop::parse_measurements(kRealOutput, "inv");
  ASSERT_EQ(values.size(), 3u);
  EXPECT_DOUBLE_EQ(values.at("tf"), 3.488675e-11);
  EXPECT_DOUBLE_EQ(values.at("echoed"), 3.5);
  EXPECT_DOUBLE_EQ(values.at("x"), 3.5);
}

TEST(MeasurementTest, FailedMeasurementNamesIt) {
  const std::string measure_error = "Error: measure  bad  trig(TRIG) : out of interval\n" + kRealOutput;
  const std::string meas_failed =
      " meas tran bad trig v(a) val=0.6 rise=3 targ v(y) val=0.6 fall=1 failed!\n" + kRealOutput;
  const std::string equals_failed = "bad = failed\n" + kRealOutput;
  for (const auto& output : {measure_error, meas_failed, equals_failed}) {
    const std::string message = hop::error_message([&] { hop::parse_measurements(output, "inv_job"); });
    EXPECT_NE(message.find("bad"), std::string::npos) << output;
    EXPECT_NE(message.find("inv_job"), std::string::npos) << output;
  }
}

TEST(MeasurementTest, GarbledOrTruncatedOutputThrows) {
  const std::string truncated = kRealOutput.substr(0, kRealOutput.find("hop: control"));
  EXPECT_NE(hop::error_message([&] { hop::parse_measurements(truncated, "inv_job"); }).find("inv_job"), std::string::npos);

  const std::string garbled = "tf = 3.48x8675e-11\n" + kRealOutput;
  EXPECT_NE(hop::error_message([&] { hop::parse_measurements(garbled, "inv_job"); }).find("tf"), std::string::npos);

  const std::string twice = "tf = 4.0e-11\n" + kRealOutput;
  EXPECT_NE(hop::error_message([&] { hop::parse_measurements(twice, "inv_job"); }).find("tf"), std::string::npos);

  EXPECT_THROW(hop::parse_measurements("", "inv_job"), hop::Error);
}

TEST(MeasurementTest, RepeatAtPrintPrecisionIsOneValue) {
  const std::string output = "tf = 3.48868e-11\n" + kRealOutput;
  EXPECT_DOUBLE_EQ(hop::parse_measurements(output, "inv").at("tf"), 3.48868e-11);
}

// kit variables
TEST_F(SpiceTest, ParentWithWrongPdkStillSimulates) {
  SavedVariable saved("PDK");
  ::setenv("PDK", "nokit", 1);
  const auto results = hop::run_spice({inverter_job("inv_nokit")}, options_);
  ASSERT_EQ(results.size(), 1u);
  EXPECT_FALSE(results[0].cached);
  const auto values = hop::parse_measurements(results[0].output, "inv_nokit");
  ASSERT_EQ(values.count("tf"), 1u);
  EXPECT_GT(values.at("tf"), 5e-12);
  EXPECT_LT(values.at("tf"), 2e-10);
}

TEST_F(SpiceTest, MissingPdkRootNamesTheVariable) {
  SavedVariable saved("PDK_ROOT");
  ::unsetenv("PDK_ROOT");
  EXPECT_NE(hop::error_message([&] { hop::run_spice({inverter_job("inv")}, options_); }).find("PDK_ROOT"),
            std::string::npos);
  EXPECT_NE(hop::error_message([] { hop::cache_key(inverter_job("inv")); }).find("PDK_ROOT"), std::string::npos);
  ::setenv("PDK_ROOT", "", 1);
  EXPECT_NE(hop::error_message([] { hop::pdk_root(); }).find("PDK_ROOT"), std::string::npos);
}

// cache key
TEST_F(SpiceTest, OneByteOfACopiedModelChangesTheKey) {
  const fs::path model = folder_ / "sg13g2_moslv_mismatch.lib";
  fs::copy_file(hop::pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib", model);
  hop::SpiceJob job = inverter_job("inv");
  job.deck = ".include " + model.string() + "\n" + job.deck;

  const std::string first = hop::cache_key(job);
  EXPECT_EQ(hop::cache_key(job), first);
  EXPECT_EQ(first.size(), 64u);

  std::fstream file(model, std::ios::in | std::ios::out | std::ios::binary);
  file.seekg(100);
  const char byte = static_cast<char>(file.get());
  file.seekp(100);
  file.put(static_cast<char>(byte ^ 1));
  file.close();
  EXPECT_NE(hop::cache_key(job), first);

  file.open(model, std::ios::in | std::ios::out | std::ios::binary);
  file.seekp(100);
  file.put(byte);
  file.close();
  EXPECT_EQ(hop::cache_key(job), first);
}

TEST_F(SpiceTest, NestedIncludeAndInputsChangeTheKey) {
  write(folder_ / "outer.spice", "* outer\n.include inner.spice\n");
  write(folder_ / "inner.spice", "* inner\nr1 a b 1k\n");
  hop::SpiceJob job = inverter_job("inv");
  job.deck = ".include " + (folder_ / "outer.spice").string() + "\n" + job.deck;
  job.inputs["stimulus.spice"] = "* stimulus\n";
  const std::string first = hop::cache_key(job);

  write(folder_ / "inner.spice", "* inner\nr1 a b 2k\n");
  const std::string second = hop::cache_key(job);
  EXPECT_NE(second, first);

  job.inputs["stimulus.spice"] = "* stimulus 2\n";
  EXPECT_NE(hop::cache_key(job), second);
}

TEST_F(SpiceTest, LibSectionLineLoadsItsFile) {
  write(folder_ / "corner.lib", ".lib tt\n.include leaf.spice\n.endl tt\n");
  write(folder_ / "leaf.spice", "* leaf 1\n");
  hop::SpiceJob job = inverter_job("inv");
  job.deck = ".lib " + (folder_ / "corner.lib").string() + " tt\n" + job.deck;
  const std::string first = hop::cache_key(job);
  write(folder_ / "leaf.spice", "* leaf 2\n");
  EXPECT_NE(hop::cache_key(job), first);
}

TEST_F(SpiceTest, UnreadableLoadedFileFails) {
  hop::SpiceJob missing = inverter_job("inv_missing");
  missing.deck = ".include " + (folder_ / "absent.spice").string() + "\n" + missing.deck;
  EXPECT_NE(hop::error_message([&] { hop::cache_key(missing); }).find("absent.spice"), std::string::npos);
  const std::string message = hop::error_message([&] { hop::run_spice({missing}, options_); });
  EXPECT_NE(message.find("inv_missing"), std::string::npos);
  EXPECT_NE(message.find("absent.spice"), std::string::npos);

  // a folder in place of the file cannot be read as one
  fs::create_directories(folder_ / "folder.spice");
  hop::SpiceJob folder = inverter_job("inv_folder");
  folder.loads.push_back(folder_ / "folder.spice");
  EXPECT_NE(hop::error_message([&] { hop::cache_key(folder); }).find("folder.spice"), std::string::npos);

  hop::SpiceJob unresolved = inverter_job("inv_unresolved");
  unresolved.deck = ".include nowhere.spice\n" + unresolved.deck;
  EXPECT_NE(hop::error_message([&] { hop::cache_key(unresolved); }).find("nowhere.spice"), std::string::npos);
}

// failures of a run
TEST_F(SpiceTest, FailedMeasurementThrows) {
  const auto job = inverter_job("inv_bad_meas", "10f",
                                kFallDelay + "meas tran bad trig v(a) val=0.6 rise=3 targ v(y) val=0.6 fall=1\n");
  const std::string message = hop::error_message([&] { hop::run_spice({job}, options_); });
  EXPECT_NE(message.find("inv_bad_meas"), std::string::npos);
  EXPECT_NE(message.find("bad"), std::string::npos);
  EXPECT_TRUE(fs::is_empty(options_.cache_dir));
}

TEST_F(SpiceTest, UnknownSubcircuitThrows) {
  hop::SpiceJob job = inverter_job("inv_unknown");
  job.deck.replace(job.deck.find("sg13g2_inv_4\n"), 12, "sg13g2_inv_99");
  const std::string message = hop::error_message([&] { hop::run_spice({job}, options_); });
  EXPECT_NE(message.find("inv_unknown"), std::string::npos);
  EXPECT_NE(message.find("sg13g2_inv_99"), std::string::npos);
  EXPECT_TRUE(fs::is_empty(options_.cache_dir));
}

TEST_F(SpiceTest, UnfinishedControlBlockThrows) {
  const auto quits = inverter_job("inv_quit", "10f", kFallDelay + "quit\n");
  EXPECT_NE(hop::error_message([&] { hop::run_spice({quits}, options_); }).find("inv_quit"), std::string::npos);

  hop::SpiceJob no_control = inverter_job("inv_no_control");
  no_control.deck.replace(no_control.deck.find(".endc"), 5, "*");
  EXPECT_NE(hop::error_message([&] { hop::run_spice({no_control}, options_); }).find("inv_no_control"),
            std::string::npos);
}

TEST_F(SpiceTest, TimeOutKillsTheRun) {
  options_.timeout_s = 1;
  const auto job = inverter_job("inv_long", "10f", "tran 0.01p 100n\n");
  const std::string message = hop::error_message([&] { hop::run_spice({job}, options_); });
  EXPECT_NE(message.find("inv_long"), std::string::npos);
  EXPECT_NE(message.find("did not finish"), std::string::npos);
}

// pool and cache
TEST_F(SpiceTest, ResultsInJobOrderAndRepeatIsACacheHit) {
  options_.workers = 2;
  const std::vector<hop::SpiceJob> jobs = {inverter_job("inv_40f", "40f"), inverter_job("inv_5f", "5f"),
                                           inverter_job("inv_20f", "20f")};
  const auto first = hop::run_spice(jobs, options_);
  ASSERT_EQ(first.size(), 3u);
  double previous = 0;
  for (int i : {1, 2, 0}) {
    EXPECT_FALSE(first[i].cached);
    const double delay = hop::parse_measurements(first[i].output, first[i].name).at("tf");
    EXPECT_GT(delay, previous) << first[i].name;
    previous = delay;
  }
  EXPECT_EQ(first[0].name, "inv_40f");
  EXPECT_EQ(first[1].name, "inv_5f");
  EXPECT_EQ(first[2].name, "inv_20f");

  const auto again = hop::run_spice({jobs[2]}, options_);
  ASSERT_EQ(again.size(), 1u);
  EXPECT_TRUE(again[0].cached);
  EXPECT_EQ(again[0].output, first[2].output);
  EXPECT_TRUE(fs::exists(options_.cache_dir / (hop::cache_key(jobs[2]) + ".out")));
}

// a run that must leave its files runs again although the cache holds its output
TEST_F(SpiceTest, UncachedRunsAgainAndStoresNothing) {
  const hop::SpiceJob job = inverter_job("inv_10f");
  const auto cached = hop::run_spice({job}, options_);
  const fs::path entry = options_.cache_dir / (hop::cache_key(job) + ".out");
  ASSERT_TRUE(fs::exists(entry));
  options_.use_cache = false;
  const auto again = hop::run_spice({job}, options_);
  EXPECT_FALSE(again[0].cached);
  EXPECT_TRUE(fs::exists(options_.work_dir / "w00" / "deck.cir"));

  fs::remove(entry);
  hop::run_spice({job}, options_);
  EXPECT_FALSE(fs::exists(entry));
}

TEST_F(SpiceTest, DuplicateJobNamesThrow) {
  EXPECT_NE(hop::error_message([&] { hop::run_spice({inverter_job("inv"), inverter_job("inv")}, options_); }).find("inv"),
            std::string::npos);
}
