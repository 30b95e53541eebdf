#pragma once
#include <optional>
#include <string>
#include <vector>

#include "dcalc/ceff.h"
#include "liberty/library.h"
#include "net/rc_net.h"
#include "net/transient.h"
#include "util/waveform_point.h"

namespace hop {

// when the stage chain takes over the driver pin from the linear estimate's ramp. input hands over at
// the start of the input edge, so the chain drives the pin from its rail and the ramp drives nothing.
// matched starts the chain at the anchor level at the time that makes it, into a lumped Ceff, cross
// the output threshold at t50; t50 and t_o (the estimate's own anchor crossing) are fixed times. The
// last three are kept for comparison (doc/accuracy.rst).
enum class Handover { input, t50, anchor, matched };

Handover parse_handover(const std::string& text);
const char* handover_name(Handover handover);

// what drives the pin. two_region is the arc's stage chain after the hand-over (from the input's start
// by default). linear is the decoupling paper's estimate at the converged Ceff alone, an ideal ramp from
// rail to rail that needs no current tables.
enum class Driver { two_region, linear };

Driver parse_driver(const std::string& text);
const char* driver_name(Driver driver);

struct StageOptions {
  Driver driver = Driver::two_region;
  Handover handover = Handover::input;
  CeffLimits limits;
  int max_steps = 20000;
  double window_factor = 8;
  std::optional<WaveformPoint> waveform;
};

// start of the device region for Handover::matched: the driver's chain into a lumped Ceff crosses the
// output threshold at t50. The search keeps a bracket [early, late] with the crossing at or before t50
// at early and after it at late, and stops once the bracket is no wider than kHandoverTolerance.
// clamped is set when even the earliest start searched crosses after t50. A chain that never crosses
// throws, and so does a search that would need more than passes lumped transients, both ends included.
constexpr double kHandoverTolerance = 1e-16;  // s
constexpr int kHandoverPasses = 24;

struct MatchedStart {
  double time = 0;
  bool clamped = false;
  int transients = 0;  // lumped transients run
};

MatchedStart matched_handover(const LinearEstimate& estimate, const EdgeLevels& levels, double ceff,
                              DriverModel driver, const TransientOptions& options, int passes = kHandoverPasses);

struct LookupCount {
  int lookups = 0;
  int extrapolated = 0;
};

// the arc's delay and transition tables for one output edge at a fixed input slew
EdgeLookup arc_lookup(const TimingArc& arc, bool rising, double input_slew, LookupCount& count);

// whether the arc's input switches the same way as its output
bool input_rises(const TimingArc& arc, bool output_rising);

// the rail-to-rail input edge of the arc, threshold crossing at input_time
Ramp input_ramp(const LibraryHeader& header, bool rising, double input_slew, double input_time);

struct StageRequest {
  const TimingArc* arc = nullptr;
  const LibraryHeader* header = nullptr;  // the driver's library
  bool rising = false;                    // output edge
  double input_slew = 0;
  std::vector<SinkLevels> sink_levels;    // in the net's sink order
  std::vector<ReceiverLoad> receivers;    // empty, or in the net's sink order
  std::string receiver_error;             // why a receiver has no load model; thrown on a resistive net by two_region
  std::string arc_name;                   // for messages
  std::string cell;                       // for messages
  long recorded_sink = -1;                // the sink whose waveform is kept, none when negative
};

struct StageResult {
  PiModel pi;
  CeffResult ceff;
  double window_end = 0;
  double driver_crossing = 0;
  std::vector<SinkWaveform> sinks;
  bool simulated = false;    // false for a net without sinks, which needs no transient
  bool from_tables = false;  // lumped, and its driver has no stage models
  int steps = 0;
  int receivers = 0;
  double handover = 0;
  bool handover_clamped = false;
  int handover_transients = 0;
  std::vector<WaveformSample> waveform;  // of the recorded sink
};

// the input's threshold crossing is the time origin; a lumped net takes the table figures at its pins only
// when the two-region driver's arc has no stage models. An input slew or a converged Ceff beyond twice
// the tables' last index throws naming the net and the arc.
StageResult time_stage(const RcNet& net, const StageRequest& request, const StageOptions& options,
                       LookupCount& count);

}  // namespace hop
