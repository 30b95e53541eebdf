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
#include "source_root.h"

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

// the same network and receivers for ngspice, the pin driven by the same ramp; a receiver with a wire
// carries the far capacitance of its output net behind it. The pin's charge in pC is the voltage of a node
// that drives 1 pF, whose current is copied into the pin, so that ngspice integrates it like any capacitor.
// The node sees the Miller capacitance from a copy of the pin.
std::string w1_deck(const ReceiverLoad& load, const DcCurrent& current, double ramp_start, double ramp) {
  std::string deck = "* W1 net with behavioural receivers against HopDelay's transient\n";
  deck += fmt::format("vpin n0 0 pwl(0 {0} {1:.6g} {0} {2:.6g} 0)\n", kVdd, ramp_start, ramp_start + ramp);
  for (int k = 1; k <= kSegments; ++k) {
    deck += fmt::format("r{0} n{1} n{0} {2}\n", k, k - 1, kSegmentOhms);
    deck += fmt::format("c{0} n{0} 0 {1:.6g}\n", k, k == kSegments ? 0.5 * kSegmentFarads : kSegmentFarads);
  }
  for (int tap : kTaps) {
    deck += fmt::format("bq{0} q{0} 0 v = {1}\ncq{0} q{0} s{0} 1p\nvq{0} s{0} 0 0\nfq{0} n{0} 0 vq{0} 1\n", tap,
                        charge_expression(*load.charge, fmt::format("n{}", tap), fmt::format("y{}", tap), 1e-12));
    deck += fmt::format("ec{0} c{0} 0 n{0} 0 1\ncm{0} c{0} y{0} {1:.6g}\ncy{0} y{0} 0 {2:.6g}\n", tap, load.miller,
                        load.node);
    deck += fmt::format("b{0} 0 y{0} i = {1}\n", tap, current_expression(current, fmt::format("n{}", tap),
                                                                            fmt::format("y{}", tap)));
    if (load.wire > 0) deck += fmt::format("rw{0} y{0} f{0} {1:.6g}\ncf{0} f{0} 0 {2:.6g}\n", tap, load.wire, load.far);
  }
  deck += ".control\nset num_threads=1\ntran 0.05p 1.5n 0 0.05p\n";
  for (int tap : kTaps) {
    deck += fmt::format("meas tran t{0} when v(n{0})=0.6 fall=1\n", tap);
    deck += fmt::format("meas tran s{0} trig v(n{0}) val=0.96 fall=1 targ v(n{0}) val=0.24 fall=1\n", tap);
  }
  deck += ".endc\n.end\n";
  return deck;
}

struct W1Run {
  std::vector<double> crossing;  // from the ramp's midpoint
  std::vector<double> slew;
};

class ReceiverSpice : public ::testing::Test {
 protected:
  void SetUp() override {
    library_ = read_liberty(kSourceRoot + "/liberty/hopdelay_typ.lib");
    cell_ = library_.cell("sg13g2_inv_4");
    found_ = receiver_arc(*cell_, "A");
    pin_ = cell_->pin("A")->fall_capacitance;
    folder_ = fs::temp_directory_path() / ("hop_receiver_" + std::to_string(::getpid()));
  }
  void TearDown() override { fs::remove_all(folder_); }

  ReceiverLoad load(const PiModel& output) const { return receiver_load(*cell_, "A", found_, false, pin_, output); }

  // the pin falls in 30 ps, as an ideal source
  W1Run hopdelay(const std::vector<ReceiverLoad>& loads) const {
    DriverModel driver;
    driver.output = Ramp{kVdd, false, kStart, kVdd / kRamp};
    TransientOptions options;
    options.end = 1.5e-9;
    SinkLevels levels{0.5, 0.2, 0.8, 1};
    TransientResult run = simulate(w1_net(pin_), driver, {levels, levels}, 0.5, options, loads);
    W1Run result;
    for (const auto& sink : run.sinks) {
      result.crossing.push_back(sink.crossing - kStart - 0.5 * kRamp);
      result.slew.push_back(sink.slew);
    }
    return result;
  }

  W1Run ngspice(const ReceiverLoad& receiver, const std::string& name) const {
    SpiceOptions spice;
    spice.work_dir = folder_ / "run";
    spice.cache_dir = folder_ / "cache";
    spice.workers = 1;
    SpiceJob job{name, w1_deck(receiver, found_.arc->stages.front().current, kStart, kRamp), {}, {}};
    auto values = parse_measurements(run_spice({job}, spice)[0].output, job.name);
    W1Run result;
    for (int tap : kTaps) {
      result.crossing.push_back(values.at(fmt::format("t{}", tap)) - kStart - 0.5 * kRamp);
      result.slew.push_back(values.at(fmt::format("s{}", tap)));
    }
    return result;
  }

  static constexpr double kStart = 20e-12;
  static constexpr double kRamp = 30e-12;
  Library library_;
  const Cell* cell_ = nullptr;
  ReceiverArc found_;
  double pin_ = 0;
  fs::path folder_;
};

PiModel lumped(double farads) {
  PiModel pi;
  pi.lumped = true;
  pi.c1 = pi.total = farads;
  return pi;
}

void expect_agreement(const W1Run& hop, const W1Run& spice) {
  for (size_t s = 0; s < kTaps.size(); ++s) {
    std::printf("tap %d: ngspice %.3f ps, %.3f ps slew; HopDelay %.3f ps, %.3f ps\n", kTaps[s],
                spice.crossing[s] * 1e12, spice.slew[s] * 1e12, hop.crossing[s] * 1e12, hop.slew[s] * 1e12);
    EXPECT_NEAR(hop.crossing[s], spice.crossing[s], 0.005 * spice.crossing[s] + 0.1e-12) << "tap " << kTaps[s];
    EXPECT_NEAR(hop.slew[s], spice.slew[s], 0.005 * spice.slew[s] + 0.1e-12) << "tap " << kTaps[s];
  }
}

TEST_F(ReceiverSpice, W1TapsAgainstASecondSimulation) {
  const ReceiverLoad receiver = load(lumped(kReceiverOutput));
  W1Run spice = ngspice(receiver, "w1_receivers");
  expect_agreement(hopdelay({receiver, receiver}), spice);

  // the near tap's slew with the pin's Liberty capacitance alone, or with the pin's charge doubled, lies
  // far outside that
  ASSERT_NE(receiver.charge, nullptr);
  W1Run fixed = hopdelay({});
  PinCharge twice = *receiver.charge;
  for (double& q : twice.charge) q *= 2;
  ReceiverLoad doubled = receiver;
  doubled.charge = &twice;
  W1Run heavy = hopdelay({doubled, doubled});
  std::printf("tap 2 slew: fixed capacitance %.3f ps, pin charge doubled %.3f ps\n", fixed.slew[0] * 1e12,
              heavy.slew[0] * 1e12);
  EXPECT_LT(fixed.slew[0], 0.95 * spice.slew[0]);
  EXPECT_GT(heavy.slew[0], 1.05 * spice.slew[0]);
}

TEST_F(ReceiverSpice, W1WithWiresBehindTheReceiversAgainstASecondSimulation) {
  // each receiver drives 10 kOhm and 0.1 pF in 20 pi segments with 10 fF at the end, as its pi model
  RcNet output("wire");
  output.driver = output.node("y");
  for (int k = 1; k <= 20; ++k) {
    size_t from = k == 1 ? output.driver : output.node(fmt::format("w{}", k - 1));
    size_t to = output.node(fmt::format("w{}", k));
    output.add_resistor(from, to, 500);
    output.add_capacitance(from, 2.5e-15);
    output.add_capacitance(to, 2.5e-15);
  }
  output.add_capacitance(output.node("w20"), kReceiverOutput);
  const PiModel wire = pi_model(admittance_moments(build_tree(output)), 0, "wire");
  ASSERT_FALSE(wire.lumped);
  std::printf("wire pi: %.3f fF, %.1f ohm, %.3f fF\n", wire.c1 * 1e15, wire.r, wire.c2 * 1e15);
  const ReceiverLoad receiver = load(wire);
  W1Run spice = ngspice(receiver, "w1_wired_receivers");
  W1Run hop = hopdelay({receiver, receiver});
  expect_agreement(hop, spice);

  // the same wire lumped at the node moves the near tap's slew well beyond the solver's agreement
  const ReceiverLoad whole = load(lumped(wire.total));
  W1Run lumped_run = hopdelay({whole, whole});
  std::printf("tap 2 slew: wire lumped %.3f ps\n", lumped_run.slew[0] * 1e12);
  EXPECT_GT(std::abs(lumped_run.slew[0] / spice.slew[0] - 1), 0.02);
}

}  // namespace
}  // namespace hop
