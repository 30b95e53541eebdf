#pragma once
#include <limits>
#include <string>
#include <vector>

#include "liberty/library.h"
#include "liberty/surface.h"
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
// handover at the input's start leaves the ramp nothing to drive, and an infinite one without stages
// leaves the pin to the ramp throughout. Every inner node of the chain is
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

// a receiver's first stage at a sink: the pin holds the stage's input charge against the pin and the
// stage's output node, or without a charge table keeps ground to ground and couples through miller to
// that node. The node holds node to ground, miller to the pin and the stage's DC current against the
// pin. The net holds the pin's Liberty capacitance at the sink for its moments, and the transient takes
// it off again.
struct ReceiverLoad {
  const DcCurrent* current = nullptr;  // none leaves the sink its fixed capacitance
  double pin_capacitance = 0;
  double ground = 0;
  double miller = 0;
  double node = 0;
  double wire = 0;  // ohms from the node to a far capacitance, the pi model of the stage's output net
  double far = 0;
  const PinCharge* charge = nullptr;
};

struct TransientOptions {
  double end = 0;          // the window's end
  int max_steps = 20000;   // accepted time steps
  double step_voltage = 0; // largest node change in one step; 0 takes supply / 256
  long recorded_sink = -1; // the sink whose voltage is kept at every accepted step, none when negative
};

struct WaveformSample {
  double time = 0;
  double volts = 0;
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
  int bracket_searches = 0;         // node solves that left Newton's path
  int receivers = 0;                // sinks loaded by their receiver's first stage
  std::vector<WaveformSample> waveform;  // the recorded sink from the window's start
};

struct NewtonCount {
  int iterations = 0;
  int brackets = 0;
};

// the node voltage v at which diagonal v - rhs equals the stage's current at (input_voltage, v). Newton
// starts from the guess on the table's own slope. The residual's bracket is searched only once a step
// leaves the bounds that earlier iterates set, the slope is not positive or ten steps have not converged,
// and then a step outside the bracket bisects it instead. The result is within 1e-9 supply of the last
// iterate, whose patch goes to last when it is given. No root or no convergence in 100 iterations throws
// naming the net and the time.
double solve_node(VoltageSurface& current, double diagonal, double rhs, double input_voltage, double guess,
                  double supply, const std::string& net, double time, NewtonCount& count, Patch* last = nullptr);

// trapezoidal integration of the whole network from rest at the driver's starting rail; stops once
// every sink has passed its far slew level and the driver pin its threshold, and a recorded sink 99% of
// its swing or the window's end. receivers is empty or
// follows the net's sinks, and each receiver's node starts at the rail opposite its pin. Running out of
// steps, a Newton solve that does not converge or a sink still short of its far level at the window's
// end throws naming the net.
TransientResult simulate(const RcNet& net, const DriverModel& driver, const std::vector<SinkLevels>& levels,
                         double driver_threshold, const TransientOptions& options,
                         const std::vector<ReceiverLoad>& receivers = {});

// the same on the net's tree from build_tree; a tree of another net or size throws
TransientResult simulate(const RcNet& net, const RcTree& tree, const DriverModel& driver,
                         const std::vector<SinkLevels>& levels, double driver_threshold, const TransientOptions& options,
                         const std::vector<ReceiverLoad>& receivers = {});

// the same driver into a lumped capacitor: the time its pin crosses the threshold (a fraction of the
// supply), or infinity when it has not crossed by the window's end
double lumped_crossing(const DriverModel& driver, double capacitance, double driver_threshold,
                       const TransientOptions& options);

}  // namespace hop
