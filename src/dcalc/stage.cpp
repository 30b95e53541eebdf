#include "dcalc/stage.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

Handover parse_handover(const std::string& text) {
  if (text == "input") return Handover::input;
  if (text == "t50") return Handover::t50;
  if (text == "t_o") return Handover::anchor;
  if (text == "matched") return Handover::matched;
  throw Error(fmt::format("handover must be input, matched, t50 or t_o, not '{}'", text));
}

const char* handover_name(Handover handover) {
  switch (handover) {
    case Handover::input: return "input";
    case Handover::t50: return "t50";
    case Handover::anchor: return "t_o";
    case Handover::matched: return "matched";
  }
  return "?";
}

Driver parse_driver(const std::string& text) {
  if (text == "two-region") return Driver::two_region;
  if (text == "linear") return Driver::linear;
  throw Error(fmt::format("driver must be two-region or linear, not '{}'", text));
}

const char* driver_name(Driver driver) {
  switch (driver) {
    case Driver::two_region: return "two-region";
    case Driver::linear: return "linear";
  }
  return "?";
}

WaveformPoint parse_waveform_point(const std::string& text) {
  size_t first = text.find(':');
  size_t second = first == std::string::npos ? first : text.find(':', first + 1);
  if (second != std::string::npos) {
    WaveformPoint point{text.substr(0, first), text.substr(first + 1, second - first - 1), text.substr(second + 1)};
    bool edge = point.output_edge == "rise" || point.output_edge == "fall";
    if (!point.instance.empty() && !point.sink.empty() && edge) return point;
  }
  throw Error(fmt::format("waveform point '{}' is not INSTANCE:EDGE:SINK with EDGE rise or fall", text));
}

std::string waveform_label(const WaveformPoint& point) {
  return fmt::format("{}:{}:{}", point.instance, point.output_edge, point.sink);
}

MatchedStart matched_handover(const LinearEstimate& estimate, const EdgeLevels& levels, double ceff,
                              DriverModel driver, const TransientOptions& options, int passes) {
  MatchedStart result;
  if (!(ceff > 0) || !std::isfinite(ceff) || !(estimate.window > 0) || !std::isfinite(estimate.window) ||
      !std::isfinite(estimate.t50)) {
    throw Error(fmt::format("the hand-over search needs a positive Ceff and estimate window, not {:.4g} F and {:.4g} s",
                            ceff, estimate.window));
  }

  // the ramp keeps its slope and reaches the anchor level at the trial start
  auto miss = [&](double start) {
    if (result.transients >= passes) {
      throw Error(fmt::format("the hand-over into a lumped {:.4g} F is not within {:.3g} s after {} lumped transients",
                              ceff, kHandoverTolerance, passes));
    }
    ++result.transients;
    driver.handover = start;
    driver.output.start = estimate.ramp_start + (start - estimate.anchor);
    return lumped_crossing(driver, ceff, levels.output, options) - estimate.t50;
  };

  // ends of the search
  double early = estimate.ramp_start - 4 * estimate.window;
  double late = estimate.t50;
  double early_miss = miss(early);
  if (!std::isfinite(early_miss)) {
    throw Error(fmt::format("the stage chain does not take a lumped {:.4g} F across the output threshold by {:.6g} s",
                            ceff, options.end));
  }
  if (early_miss > 0) {
    result.clamped = true;
    result.time = early;
    return result;
  }
  double late_miss = miss(late);
  if (late_miss <= 0) {
    result.time = late;
    return result;
  }

  // Secant steps come in from t50, the first with unit slope because the crossing follows a start after
  // the input has switched one for one, and the later ones stretched by half so that they pass the root
  // instead of creeping up on it. The early end enters no step until a trial has crossed by t50. A start
  // long before the input gives the pin time to relax back to its rail, so the crossing there comes back
  // to near t50 and says nothing about where the root lies.
  double slope = 1;
  double stretch = 1;
  bool bracketed = false;
  int kept = 0;
  std::vector<double> widths;
  while (late - early > kHandoverTolerance) {
    double trial = late - stretch * late_miss / slope;

    // once a start has crossed by t50, Illinois: regula falsi that halves the miss of an end kept twice
    // in a row. The bracket is halved outright when it has not halved in three passes, because a step
    // in the crossing from the transient's time grid can stall the secant.
    if (bracketed) {
      trial = late - late_miss * (late - early) / (late_miss - early_miss);
      if (widths.size() > 3 && widths.back() > 0.5 * widths[widths.size() - 4]) trial = 0.5 * (early + late);
    }
    if (!std::isfinite(late_miss) || !(trial > early && trial < late)) trial = 0.5 * (early + late);

    double value = miss(trial);
    if (value > 0) {
      double secant = (late_miss - value) / (late - trial);
      if (!bracketed && std::isfinite(secant) && secant > 0) {
        slope = secant;
        stretch = 1.5;
      }
      late = trial;
      late_miss = value;
      if (kept > 0) early_miss *= 0.5;
      kept = 1;
    } else {
      bracketed = true;
      early = trial;
      early_miss = value;
      if (kept < 0) late_miss *= 0.5;
      kept = -1;
    }
    if (bracketed) widths.push_back(late - early);
  }
  result.time = 0.5 * (early + late);
  return result;
}

EdgeLookup arc_lookup(const TimingArc& arc, bool rising, double input_slew, LookupCount& count) {
  const Table2& delay = rising ? arc.cell_rise : arc.cell_fall;
  const Table2& transition = rising ? arc.rise_transition : arc.fall_transition;
  if (delay.empty() || transition.empty()) {
    throw Error(fmt::format("arc {} -> output has no {} tables", arc.related_pin, rising ? "rise" : "fall"));
  }
  // a repeated load is answered from the last look-up, so the count holds distinct points
  double last_load = std::numeric_limits<double>::quiet_NaN();
  EdgeTables last;
  return [&delay, &transition, input_slew, &count, last_load, last](double load) mutable {
    if (load == last_load) return last;
    LookupNote note;
    last.delay = lookup(delay, input_slew, load, &note, LoadReach::unlimited);
    last.transition = lookup(transition, input_slew, load, &note, LoadReach::unlimited);
    last_load = load;
    ++count.lookups;
    if (note.extrapolated) ++count.extrapolated;
    return last;
  };
}

bool input_rises(const TimingArc& arc, bool output_rising) {
  if (arc.timing_sense == "positive_unate") return output_rising;
  if (arc.timing_sense == "negative_unate") return !output_rising;
  throw Error(fmt::format("arc from {} is {}; only unate arcs can be timed", arc.related_pin,
                          arc.timing_sense.empty() ? "without timing_sense" : arc.timing_sense));
}

Ramp input_ramp(const LibraryHeader& header, bool rising, double input_slew, double input_time) {
  double threshold = rising ? header.input_threshold_rise : header.input_threshold_fall;
  double lower = rising ? header.slew_lower_rise : header.slew_lower_fall;
  double upper = rising ? header.slew_upper_rise : header.slew_upper_fall;
  if (!(upper > lower) || !(header.slew_derate > 0) || !(header.nom_voltage > 0)) {
    throw Error("library slew thresholds, derate or supply do not define an input ramp");
  }
  if (!(input_slew >= 0) || !std::isfinite(input_slew)) {
    throw Error(fmt::format("input slew {:.6g} s is not a non-negative number", input_slew));
  }

  double full = header.slew_derate * input_slew / (upper - lower);
  Ramp ramp;
  ramp.supply = header.nom_voltage;
  ramp.rising = rising;
  ramp.slope = full > 0 ? header.nom_voltage / full : std::numeric_limits<double>::infinity();
  ramp.start = input_time - (rising ? threshold : 1 - threshold) * full;
  return ramp;
}

namespace {

// the chain alternates in sense, so its length must agree with the arc's, and every stage must drive
// its own node the way the edge needs once its input has settled
void check_chain(const TimingArc& arc, const StageRequest& request, double supply, const std::string& net) {
  const auto& stages = arc.stages;
  if (stages.empty()) {
    throw Error(fmt::format("net {}, arc {}: cell {} has no DC current tables for the two-region driver; characterise "
                            "the cell with hopdelay characterize, or time it with --driver linear", net,
                            request.arc_name, request.cell.empty() ? "?" : request.cell));
  }
  bool inverting = stages.size() % 2 == 1;
  if (inverting != (input_rises(arc, request.rising) != request.rising)) {
    throw Error(fmt::format("net {}, arc {}: a chain of {} inverting stages does not fit timing_sense {}", net,
                            request.arc_name, stages.size(), arc.timing_sense));
  }
  for (size_t k = 0; k < stages.size(); ++k) {
    bool rising = request.rising == ((stages.size() - 1 - k) % 2 == 0);
    double settled_input = rising ? 0.0 : supply;
    double midway = stages[k].current.at(settled_input, 0.5 * supply);
    // a table of the wrong sign would hold the net at its starting rail until the window ends
    if (rising ? !(midway > 0) : !(midway < 0)) {
      throw Error(fmt::format("net {}, arc {}: the DC current table of stage {} gives {:.4g} A at input {:g} V and "
                              "output {:g} V, which does not drive its node {}", net, request.arc_name, k + 1, midway,
                              settled_input, 0.5 * supply, rising ? "up" : "down"));
    }
  }
}

void check_input_slew(const TimingArc& arc, const StageRequest& request, const std::string& net) {
  const Table2& delay = request.rising ? arc.cell_rise : arc.cell_fall;
  const Table2& transition = request.rising ? arc.rise_transition : arc.fall_transition;
  if (delay.index_1.empty() || transition.index_1.empty()) return;
  double last = std::min(delay.index_1.back(), transition.index_1.back());
  if (request.input_slew > 2 * last) {
    throw Error(fmt::format("net {}, arc {}: input slew {:.6g} s is beyond twice the tables' last slew index {:.6g} s",
                            net, request.arc_name, request.input_slew, last));
  }
}

}  // namespace

StageResult time_stage(const RcNet& net, const StageRequest& request, const StageOptions& options,
                       LookupCount& count) {
  if (request.arc == nullptr || request.header == nullptr) throw Error("stage request without an arc or library");
  const TimingArc& arc = *request.arc;
  const LibraryHeader& header = *request.header;
  const double input_time = 0;
  const bool linear = options.driver == Driver::linear;

  StageResult result;
  EdgeLookup tables = arc_lookup(arc, request.rising, request.input_slew, count);
  EdgeLevels levels = output_levels(header, request.rising);
  check_input_slew(arc, request, net.name);

  // the look-up at the total capacitance only sets the lumped threshold and the window's length, so it
  // may extrapolate past twice the load index (the kit's tables stop well below line2k's 3.05 pF)
  RcTree tree = build_tree(net);
  Moments moments = admittance_moments(tree);
  EdgeTables at_total = tables(moments.y1);
  result.pi = pi_model(moments, at_total.transition, net.name);

  // only a two-region driver without stage models on a lumped net is left to the table's figures, and
  // any other such driver is refused before its Ceff loop
  const bool from_tables = !linear && result.pi.lumped && arc.stages.empty();
  if (!linear && !from_tables && !net.sinks.empty()) check_chain(arc, request, levels.supply, net.name);

  CeffLimits limits = options.limits;
  const Table2& delay = request.rising ? arc.cell_rise : arc.cell_fall;
  const Table2& transition = request.rising ? arc.rise_transition : arc.fall_transition;
  if (!delay.index_2.empty() && !transition.index_2.empty()) {
    limits.last_load = std::min(limits.last_load, std::min(delay.index_2.back(), transition.index_2.back()));
  }
  result.ceff = iterate_ceff(result.pi, tables, input_time, request.rising, levels, net.name, request.arc_name,
                             limits);
  const LinearEstimate& estimate = result.ceff.estimate;

  // a lumped net is simulated like any other, so no step opens at the threshold
  result.driver_crossing = estimate.t50;
  if (from_tables) {
    result.from_tables = true;
    for (size_t s = 0; s < net.sinks.size(); ++s) {
      result.sinks.push_back({estimate.t50, result.ceff.tables.transition});
    }
    return result;
  }
  if (net.sinks.empty()) return result;

  // a receiver without stage models keeps its fixed capacitance under the linear driver and on a lumped
  // net, and is refused on the others
  if (!linear && !result.pi.lumped && !request.receiver_error.empty()) {
    throw Error(fmt::format("net {}: {}", net.name, request.receiver_error));
  }

  std::vector<double> elmore = elmore_delays(tree);
  double wire = *std::max_element(elmore.begin(), elmore.end());
  result.window_end = estimate.t50 + options.window_factor * (at_total.transition + wire);

  DriverModel driver;
  driver.output.supply = levels.supply;
  driver.output.rising = request.rising;
  driver.output.start = estimate.ramp_start;
  driver.output.slope = estimate.slope;

  TransientOptions transient;
  transient.end = result.window_end;
  transient.max_steps = options.max_steps;

  // the linear driver keeps the estimate's ramp throughout, with no stages and a hand-over that never comes
  if (!linear) {
    driver.stages = &arc.stages;
    driver.input = input_ramp(header, input_rises(arc, request.rising), request.input_slew, input_time);
    switch (options.handover) {
      case Handover::input:
        driver.handover = driver.input.start;
        driver.output.start = driver.input.start;
        break;
      case Handover::t50:
        driver.handover = estimate.t50;
        break;
      case Handover::anchor:
        driver.handover = estimate.anchor;
        break;
      case Handover::matched: {
        MatchedStart start;
        try {
          start = matched_handover(estimate, levels, result.ceff.ceff, driver, transient);
        } catch (const Error& error) {
          throw Error(fmt::format("net {}: {}", net.name, error.what()));
        }
        driver.handover = start.time;
        result.handover_clamped = start.clamped;
        result.handover_transients = start.transients;

        // the ramp keeps its slope and is moved to reach the anchor level at the hand-over
        driver.output.start = estimate.ramp_start + (driver.handover - estimate.anchor);
        break;
      }
    }
  }
  result.handover = driver.handover;

  // a lumped net is integrated as the one node it was reduced to, because a resistance this small makes
  // the network's equations too stiff to solve in double precision
  RcNet merged(net.name);
  if (result.pi.lumped) {
    size_t node = merged.node("driver");
    merged.add_capacitance(node, net.total_capacitance());
    for (const auto& sink : net.sinks) merged.add_sink(sink.name, node);
  }
  transient.recorded_sink = request.recorded_sink;
  TransientResult run = result.pi.lumped ? simulate(merged, driver, request.sink_levels, levels.output, transient,
                                                    request.receivers)
                                         : simulate(net, tree, driver, request.sink_levels, levels.output, transient,
                                                    request.receivers);
  result.simulated = true;
  result.steps = run.steps;
  result.receivers = run.receivers;
  result.driver_crossing = run.driver_crossing;
  result.sinks = run.sinks;
  result.waveform = std::move(run.waveform);
  return result;
}

}  // namespace hop
