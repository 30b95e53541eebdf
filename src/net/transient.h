#pragma once
#include <limits>
#include <string>
#include <vector>

#include "liberty/library.h"
#include "net/rc_net.h"

namespace hop {

// a straight ramp from one rail to the other that leaves its rail at start
struct Ramp {
  double supply = 0;
  bool rising = true;
  double start = 0;
  double slope = 0;  // V/s, magnitude
  double at(double t) const;
  double end() const { return start + supply / slope; }
};

// the driver pin follows the ramp until handover and the last stage of the arc's chain after it; a
// handover at the input's start leaves the ramp nothing to drive. Every inner node of the chain is
// integrated from the window's start, the first stage driven by the input waveform, and couples to its
// neighbours through the stages' Miller capacitances.
struct DriverModel {
  Ramp output;
  double handover = std::numeric_limits<double>::infinity();
  const std::vector<StageModel>* stages = nullptr;  // from the pin to the output, all inverting
  Ramp input;
};

// levels as fractions of the supply
struct SinkLevels {
  double threshold = 0.5;
  double lower = 0.2;
  double upper = 0.8;
  double derate = 1;
};

struct TransientOptions {
  double end = 0;          // the window's end
  int max_steps = 20000;   // accepted time steps
  double step_voltage = 0; // largest node change in one step; 0 takes supply / 256
};

struct SinkWaveform {
  double crossing = 0;  // at the sink's threshold
  double slew = 0;      // between its slew levels, divided by the derate
};

struct TransientResult {
  std::vector<SinkWaveform> sinks;  // in the net's sink order
  double driver_crossing = 0;       // the driver pin at driver_threshold
  int steps = 0;
  int newton_iterations = 0;
};

// trapezoidal integration of the whole network from rest at the driver's starting rail; stops once
// every sink has passed its far slew level and the driver pin its threshold. Running out of steps, a
// Newton solve that does not converge or a sink still short of its far level at the window's end
// throws naming the net.
TransientResult simulate(const RcNet& net, const DriverModel& driver, const std::vector<SinkLevels>& levels,
                         double driver_threshold, const TransientOptions& options);

// the same driver into a lumped capacitor: the time its pin crosses the threshold (a fraction of the
// supply), or infinity when it has not crossed by the window's end
double lumped_crossing(const DriverModel& driver, double capacitance, double driver_threshold,
                       const TransientOptions& options);

}  // namespace hop
