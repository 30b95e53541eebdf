#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <map>

#include <fmt/format.h>

#include "dcalc/ceff.h"
#include "spice/runner.h"

namespace hop {
namespace {

namespace fs = std::filesystem;

// The converged Ceff must take the same charge as the pi model up to t50 under the linear estimate.
// ngspice drives both with the same ramp: the pi model of a 2 kohm, 3 pF line (C1 = C/6, R = 12R/25,
// C2 = 5C/6) and a lumped capacitor of the loop's Ceff.
class CeffSpiceTest : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_ceff_spice_" + std::to_string(::getpid()));
    fs::remove_all(folder_);
    fs::create_directories(folder_);
    options_.work_dir = folder_ / "run";
    options_.cache_dir = folder_ / "cache";
    options_.workers = 1;
    options_.timeout_s = 120;
  }
  void TearDown() override { fs::remove_all(folder_); }

  fs::path folder_;
  SpiceOptions options_;
};

std::map<std::string, double> charges(const PiModel& pi, double ceff, const LinearEstimate& e, double supply,
                                      const SpiceOptions& options) {
  double ramp_end = e.ramp_start + supply / e.slope;
  double stop = e.t50 * 1.05;
  double step = e.window / 2000;
  std::string source = e.rising ? fmt::format("pwl(0 0 {:.9e} 0 {:.9e} {})", e.ramp_start, ramp_end, supply)
                                 : fmt::format("pwl(0 {} {:.9e} {} {:.9e} 0)", supply, e.ramp_start, supply, ramp_end);
  SpiceJob job;
  job.name = "ceff_charge";
  job.deck = fmt::format(
      "* charge into a pi model and into its Ceff under the same ramp\n"
      "vpi near 0 {0}\n"
      "c1 near 0 {1:.9e}\n"
      "r1 near far {2:.9e}\n"
      "c2 far 0 {3:.9e}\n"
      "vlumped lumped 0 {0}\n"
      "ceff lumped 0 {4:.9e}\n"
      ".control\n"
      "set num_threads=1\n"
      "option reltol=1e-6 abstol=1e-15 chgtol=1e-18\n"
      "tran {5:.6e} {6:.9e} 0 {5:.6e}\n"
      "meas tran q_pi integ i(vpi) from={7:.9e} to={8:.9e}\n"
      "meas tran q_lumped integ i(vlumped) from={7:.9e} to={8:.9e}\n"
      ".endc\n"
      ".end\n",
      source, pi.c1, pi.r, pi.c2, ceff, step, stop, std::max(0.0, e.ramp_start), e.t50);
  auto results = run_spice({job}, options);
  return parse_measurements(results.at(0).output, job.name);
}

void check_edge(bool rising, const SpiceOptions& options) {
  PiModel pi;
  pi.c1 = 0.5e-12;
  pi.c2 = 2.5e-12;
  pi.r = 960;
  pi.total = 3e-12;

  EdgeLevels levels;
  levels.supply = 1.2;
  // transition grows with load, so the loop has work to do
  EdgeLookup lookup = [](double load) { return EdgeTables{0.3e-9, 0.1e-9 + 400 * load}; };
  CeffResult result = iterate_ceff(pi, lookup, 1e-9, rising, levels, "pi3p", "A->Y");
  ASSERT_GT(result.estimate.ramp_start, 0);

  auto q = charges(pi, result.ceff, result.estimate, levels.supply, options);
  double q_pi = std::abs(q.at("q_pi"));
  double q_lumped = std::abs(q.at("q_lumped"));
  // the lumped capacitor's charge is Ceff times the swing to t50
  EXPECT_NEAR(q_lumped / (result.ceff * 0.5 * levels.supply), 1, 1e-3);
  EXPECT_NEAR(q_pi / q_lumped, 1, 0.01);
  std::cout << fmt::format("{} Ceff {:.4f} pF, charge to t50: pi {:.6e} C, lumped {:.6e} C, ratio {:.5f}\n",
                           rising ? "rise" : "fall", result.ceff * 1e12, q_pi, q_lumped, q_pi / q_lumped);
}

TEST_F(CeffSpiceTest, ChargeToT50MatchesThePiModelRising) { check_edge(true, options_); }

TEST_F(CeffSpiceTest, ChargeToT50MatchesThePiModelFalling) { check_edge(false, options_); }

}  // namespace
}  // namespace hop
