#pragma once
#include <functional>
#include <limits>
#include <string>

#include "liberty/library.h"
#include "net/rc_net.h"

namespace hop {

// thresholds of one output edge as fractions, with the library's supply and derate
struct EdgeLevels {
  double output = 0.5;
  double lower = 0.2;
  double upper = 0.8;
  double derate = 1;
  double supply = 0;
};

EdgeLevels output_levels(const LibraryHeader& header, bool rising);

// the decoupling paper's straight output estimate: it leaves the rail at ramp_start, passes the
// anchor (0.9 V falling, 0.1 V rising) at anchor and the output threshold at t50
struct LinearEstimate {
  bool rising = false;
  double t50 = 0;
  double slope = 0;  // |k_o|, V/s
  double anchor = 0;
  double anchor_level = 0;  // volts, 0.9 Vdd falling or 0.1 Vdd rising
  double ramp_start = 0;
  double window = 0;  // t50 - ramp_start
};

LinearEstimate linear_estimate(double input_time, double delay, double transition, bool rising,
                               const EdgeLevels& levels);

// Ceff of a pi model under a ramp of the given duration, by equal charge
double ceff_for_window(const PiModel& pi, double window);

// one look-up of the output edge's delay and transition tables at a load
struct EdgeTables {
  double delay = 0;
  double transition = 0;
};
using EdgeLookup = std::function<EdgeTables(double load)>;

struct CeffLimits {
  int max_passes = 30;
  double tolerance = 1e-4;  // change relative to the new value
  double last_load = std::numeric_limits<double>::infinity();  // the tables' last load index
};

struct CeffResult {
  double ceff = 0;
  EdgeTables tables;  // at ceff
  LinearEstimate estimate;
  int passes = 0;     // 0 for a lumped net
  bool lumped = false;
};

// starts at C1 + C2, no higher than the last load index; pass n looks up at the previous value and stops when the change is below the
// tolerance. Not converging within the passes throws naming net, arc and the last two values, and so
// does a converged (or lumped) Ceff beyond twice the last load index.
CeffResult iterate_ceff(const PiModel& pi, const EdgeLookup& lookup, double input_time, bool rising,
                        const EdgeLevels& levels, const std::string& net, const std::string& arc,
                        const CeffLimits& limits = CeffLimits());

}  // namespace hop
