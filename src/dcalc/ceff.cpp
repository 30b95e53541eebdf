#include "dcalc/ceff.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

EdgeLevels output_levels(const LibraryHeader& header, bool rising) {
  EdgeLevels levels;
  levels.output = rising ? header.output_threshold_rise : header.output_threshold_fall;
  levels.lower = rising ? header.slew_lower_rise : header.slew_lower_fall;
  levels.upper = rising ? header.slew_upper_rise : header.slew_upper_fall;
  levels.derate = header.slew_derate;
  levels.supply = header.nom_voltage;
  return levels;
}

LinearEstimate linear_estimate(double input_time, double delay, double transition, bool rising,
                               const EdgeLevels& levels) {
  if (!(transition > 0) || !std::isfinite(transition)) {
    throw Error(fmt::format("output transition {:.6g} s is not positive", transition));
  }
  if (!(levels.upper > levels.lower) || !(levels.derate > 0) || !(levels.supply > 0)) {
    throw Error("slew thresholds, derate or supply of the library do not define a slope");
  }
  const double v = levels.supply;

  LinearEstimate e;
  e.rising = rising;
  e.t50 = input_time + delay;
  e.slope = (levels.upper - levels.lower) * v / (levels.derate * transition);
  e.anchor_level = (rising ? 0.1 : 0.9) * v;
  double to_threshold = rising ? levels.output * v - e.anchor_level : e.anchor_level - levels.output * v;
  e.anchor = e.t50 - to_threshold / e.slope;
  e.ramp_start = e.anchor - 0.1 * v / e.slope;
  e.window = e.t50 - e.ramp_start;
  return e;
}

double ceff_for_window(const PiModel& pi, double window) {
  double tau = pi.r * pi.c2;
  if (!(tau > 0)) return pi.c1 + pi.c2;
  if (!(window > 0)) throw Error(fmt::format("estimate window {:.6g} s is not positive", window));

  // (tau / window)(1 - exp(-window / tau)), kept accurate when the window is short against tau
  double x = window / tau;
  double shielded = -std::expm1(-x) / x;
  return pi.c1 + pi.c2 * (1 - shielded);
}

namespace {

// passes on the way may read the tables anywhere, and only the Ceff that the delay is taken at is held
void check_converged(double ceff, const CeffLimits& limits, const std::string& net, const std::string& arc) {
  if (ceff > 2 * limits.last_load) {
    throw Error(fmt::format("net {}, arc {}: Ceff {:.6g} F is beyond twice the tables' last load index {:.6g} F", net,
                            arc, ceff, limits.last_load));
  }
}

}  // namespace

CeffResult iterate_ceff(const PiModel& pi, const EdgeLookup& lookup, double input_time, bool rising,
                        const EdgeLevels& levels, const std::string& net, const std::string& arc,
                        const CeffLimits& limits) {
  CeffResult result;
  if (pi.lumped) {
    result.lumped = true;
    result.ceff = pi.total;
    check_converged(result.ceff, limits, net, arc);
    result.tables = lookup(result.ceff);
    result.estimate = linear_estimate(input_time, result.tables.delay, result.tables.transition, rising, levels);
    return result;
  }

  double ceff = std::min(pi.c1 + pi.c2, limits.last_load);
  for (int pass = 1; pass <= limits.max_passes; ++pass) {
    EdgeTables tables = lookup(ceff);
    LinearEstimate estimate = linear_estimate(input_time, tables.delay, tables.transition, rising, levels);
    double updated = ceff_for_window(pi, estimate.window);
    if (!std::isfinite(updated)) {
      throw Error(fmt::format("net {}, arc {}: Ceff is not a number on pass {}", net, arc, pass));
    }

    if (std::abs(updated - ceff) < limits.tolerance * updated) {
      check_converged(updated, limits, net, arc);
      result.ceff = updated;
      result.passes = pass;
      result.tables = lookup(updated);
      result.estimate = linear_estimate(input_time, result.tables.delay, result.tables.transition, rising, levels);
      return result;
    }
    if (pass == limits.max_passes) {
      throw Error(fmt::format("net {}, arc {}: Ceff did not converge in {} passes (last two values {:.6g} F and "
                              "{:.6g} F)", net, arc, limits.max_passes, ceff, updated));
    }
    ceff = updated;
  }
  throw Error(fmt::format("net {}, arc {}: Ceff loop has no passes", net, arc));
}

}  // namespace hop
