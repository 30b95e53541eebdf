#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <string>

#include <fmt/format.h>

#include "dcalc/design.h"
#include "dcalc/stage.h"
#include "liberty/reader.h"
#include "source_root.h"

namespace hop {
namespace {

struct Timed {
  bool lumped = false;
  double crossing = 0;
  double slew = 0;
};

// 0.05 pF in four segments of ohms each to the cell's own receiver, which drives 10 fF
RcNet four_segments(double ohms, double pin_farads) {
  RcNet net("step");
  size_t previous = net.node("driver");
  for (int k = 1; k <= 4; ++k) {
    size_t node = net.node(fmt::format("n{}", k));
    if (ohms > 0) net.add_resistor(previous, node, ohms);
    net.add_capacitance(previous, 6.25e-15);
    net.add_capacitance(node, 6.25e-15);
    previous = node;
  }
  net.add_capacitance(previous, pin_farads);
  net.add_sink("receiver/A", previous);
  return net;
}

Timed time_net(const Library& library, const Cell& cell, bool rising, double input_slew, double ohms) {
  const Pin& input = *cell.pin("A");
  const double pin_farads = rising ? input.rise_capacitance : input.fall_capacitance;
  ReceiverArc found = receiver_arc(cell, "A");
  PiModel behind;
  behind.lumped = true;
  behind.total = behind.c1 = 10e-15;

  StageRequest request;
  request.arc = found.arc;
  request.header = &library.header;
  request.rising = rising;
  request.input_slew = input_slew;
  request.sink_levels = {SinkLevels()};
  request.receivers = {receiver_load(cell, "A", found, rising, pin_farads, behind)};
  request.arc_name = cell.name;
  LookupCount count;
  StageResult stage = time_stage(four_segments(ohms, pin_farads), request, StageOptions(), count);
  return {stage.pi.lumped, stage.sinks.at(0).crossing, stage.sinks.at(0).slew};
}

// the resistance of a segment at which |y2| = kLumpedRatio y1 T; y2 is linear in it
double threshold_ohms(const Library& library, const Cell& cell, bool rising, double input_slew) {
  const Pin& input = *cell.pin("A");
  const double pin_farads = rising ? input.rise_capacitance : input.fall_capacitance;
  Moments unit = admittance_moments(build_tree(four_segments(1.0, pin_farads)));
  const TimingArc& arc = *receiver_arc(cell, "A").arc;
  double transition = lookup(rising ? arc.rise_transition : arc.fall_transition, input_slew, unit.y1);
  return kLumpedRatio * unit.y1 * transition / std::abs(unit.y2);
}

// a net just past the lumped threshold and one just short of it, and one without resistance, time their
// sink within 0.5% of each other in delay and slew (finding U4 of the design review)
TEST(LumpedThreshold, NoStepAcrossItWithTheCommittedLibrary) {
  Library library = read_liberty(kSourceRoot + "/liberty/hopdelay_typ.lib");
  double worst_delay = 0, worst_slew = 0;
  for (const char* name : {"sg13g2_inv_4", "sg13g2_buf_8"}) {
    const Cell& cell = *library.cell(name);
    for (bool rising : {true, false}) {
      for (double input_slew : {0.01e-9, 1e-9, 4e-9}) {
        std::string what = fmt::format("{} {} at {:g} ns", name, rising ? "rise" : "fall", input_slew * 1e9);
        double ohms = threshold_ohms(library, cell, rising, input_slew);
        Timed above = time_net(library, cell, rising, input_slew, 1.01 * ohms);
        Timed below = time_net(library, cell, rising, input_slew, 0.99 * ohms);
        Timed bare = time_net(library, cell, rising, input_slew, 0);
        ASSERT_FALSE(above.lumped) << what;
        ASSERT_TRUE(below.lumped) << what;
        ASSERT_TRUE(bare.lumped) << what;
        for (const Timed& lumped : {below, bare}) {
          EXPECT_NEAR(lumped.crossing / above.crossing, 1, 0.005) << what;
          EXPECT_NEAR(lumped.slew / above.slew, 1, 0.005) << what;
          worst_delay = std::max(worst_delay, std::abs(lumped.crossing / above.crossing - 1));
          worst_slew = std::max(worst_slew, std::abs(lumped.slew / above.slew - 1));
        }
      }
    }
  }
  std::cout << fmt::format("largest step at the threshold: delay {:.3f}%, slew {:.3f}%\n", 100 * worst_delay,
                           100 * worst_slew);
}

}  // namespace
}  // namespace hop
