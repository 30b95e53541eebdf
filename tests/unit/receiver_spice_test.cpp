#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <string>
#include <vector>

#include "behavioural.h"
#include "compare/compare.h"
#include "dcalc/design.h"
#include "liberty/reader.h"
#include "net/transient.h"
#include "spice/runner.h"
#include "util/error.h"

namespace fs = std::filesystem;

namespace hop {
namespace {

constexpr double kVdd = 1.2;
constexpr int kSegments = 40;
constexpr double kSegmentOhms = 250;    // 10 kOhm
constexpr double kSegmentFarads = 2.5e-15;  // 0.1 pF
constexpr double kReceiverOutput = 10e-15;
const std::vector<int> kTaps = {2, 40};  // 1/20 and the far end

// the W1 net of the review: 10 kOhm, 0.1 pF in 40 pi segments, sg13g2_inv_4 receivers of the committed
// library at 1/20 and the far end, each driving 10 fF
RcNet w1_net(double pin_farads) {
  RcNet net("w1");
  net.driver = net.node("n0");
  for (int k = 1; k <= kSegments; ++k) {
    size_t from = net.node(fmt::format("n{}", k - 1));
    size_t to = net.node(fmt::format("n{}", k));
    net.add_resistor(from, to, kSegmentOhms);
    net.add_capacitance(from, 0.5 * kSegmentFarads);
    net.add_capacitance(to, 0.5 * kSegmentFarads);
  }
  for (int tap : kTaps) {
    size_t node = net.node(fmt::format("n{}", tap));
    net.add_capacitance(node, pin_farads);
    net.add_sink(fmt::format("r{}/A", tap), node);
  }
  return net;
}

// the same network and receivers for ngspice, the pin driven by the same ramp
std::string w1_deck(const ReceiverLoad& load, const DcCurrent& current, double ramp_start, double ramp) {
  std::string deck = "* W1 net with behavioural receivers against HopDelay's transient\n";
  deck += fmt::format("vpin n0 0 pwl(0 {0} {1:.6g} {0} {2:.6g} 0)\n", kVdd, ramp_start, ramp_start + ramp);
  for (int k = 1; k <= kSegments; ++k) {
    deck += fmt::format("r{0} n{1} n{0} {2}\n", k, k - 1, kSegmentOhms);
    deck += fmt::format("c{0} n{0} 0 {1:.6g}\n", k, k == kSegments ? 0.5 * kSegmentFarads : kSegmentFarads);
  }
  for (int tap : kTaps) {
    deck += fmt::format("cg{0} n{0} 0 {1:.6g}\ncm{0} n{0} y{0} {2:.6g}\ncy{0} y{0} 0 {3:.6g}\n", tap, load.ground,
                        load.miller, load.node);
    deck += fmt::format("b{0} 0 y{0} i = {1}\n", tap, current_expression(current, fmt::format("n{}", tap),
                                                                            fmt::format("y{}", tap)));
  }
  deck += ".control\nset num_threads=1\ntran 0.05p 1.5n 0 0.05p\n";
  for (int tap : kTaps) {
    deck += fmt::format("meas tran t{0} when v(n{0})=0.6 fall=1\n", tap);
    deck += fmt::format("meas tran s{0} trig v(n{0}) val=0.96 fall=1 targ v(n{0}) val=0.24 fall=1\n", tap);
  }
  deck += ".endc\n.end\n";
  return deck;
}

TEST(ReceiverSpice, W1TapsAgainstASecondSimulation) {
  const Library library = read_liberty(std::string(HOP_SOURCE_DIR) + "/liberty/hopdelay_typ.lib");
  const Cell& cell = *library.cell("sg13g2_inv_4");
  const ReceiverArc found = receiver_arc(cell, "A");
  const double pin = cell.pin("A")->fall_capacitance;
  const ReceiverLoad load = receiver_load(cell, "A", found, false, pin, kReceiverOutput);
  const DcCurrent& current = found.arc->stages.front().current;

  // the pin falls in 30 ps, as an ideal source
  const double start = 20e-12, ramp = 30e-12;
  DriverModel driver;
  driver.output = Ramp{kVdd, false, start, kVdd / ramp};
  TransientOptions options;
  options.end = 1.5e-9;
  SinkLevels levels{0.5, 0.2, 0.8, 1};
  RcNet net = w1_net(pin);
  TransientResult hop = simulate(net, driver, {levels, levels}, 0.5, options, {load, load});
  TransientResult fixed = simulate(net, driver, {levels, levels}, 0.5, options);

  fs::path folder = fs::temp_directory_path() / ("hop_receiver_" + std::to_string(::getpid()));
  SpiceOptions spice;
  spice.work_dir = folder / "run";
  spice.cache_dir = folder / "cache";
  spice.workers = 1;
  SpiceJob job{"w1_receivers", w1_deck(load, current, start, ramp), {}, {}};
  auto values = parse_measurements(run_spice({job}, spice)[0].output, job.name);
  fs::remove_all(folder);

  for (size_t s = 0; s < kTaps.size(); ++s) {
    double crossing = values.at(fmt::format("t{}", kTaps[s])) - start - 0.5 * ramp;
    double slew = values.at(fmt::format("s{}", kTaps[s]));
    double hop_crossing = hop.sinks[s].crossing - start - 0.5 * ramp;
    std::printf("tap %d: ngspice %.3f ps, %.3f ps slew; HopDelay %.3f ps, %.3f ps; fixed capacitance %.3f ps, %.3f ps\n",
                kTaps[s], crossing * 1e12, slew * 1e12, hop_crossing * 1e12, hop.sinks[s].slew * 1e12,
                (fixed.sinks[s].crossing - start - 0.5 * ramp) * 1e12, fixed.sinks[s].slew * 1e12);
    EXPECT_NEAR(hop_crossing, crossing, 0.005 * crossing + 0.1e-12) << "tap " << kTaps[s];
    EXPECT_NEAR(hop.sinks[s].slew, slew, 0.005 * slew + 0.1e-12) << "tap " << kTaps[s];
  }

  // the near tap's slew with the pin's Liberty capacitance alone lies far outside that
  EXPECT_GT(std::abs(fixed.sinks[0].slew / values.at("s2") - 1), 0.05);
}

}  // namespace
}  // namespace hop
