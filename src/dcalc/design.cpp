#include "dcalc/design.h"

#include <algorithm>
#include <array>
#include <deque>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

void keep_larger(std::optional<double>& held, double value) {
  if (!held || value > *held) held = value;
}

RcNet build_rc_net(const SpefNet& spef, const std::string& driver_node, const std::vector<NetSink>& sinks,
                   double extra_driver_load, bool* coupled) {
  RcNet net(spef.name);
  std::set<std::string> own;
  for (const auto& connection : spef.connections) own.insert(connection.name);
  for (const auto& c : spef.capacitors) {
    if (!c.coupling) own.insert(c.node_1);
  }
  for (const auto& r : spef.resistors) {
    own.insert(r.node_1);
    own.insert(r.node_2);
  }
  auto node_of = [&](const std::string& name) { return net.node(name); };

  net.driver = node_of(driver_node);
  for (const auto& connection : spef.connections) node_of(connection.name);
  if (coupled) *coupled = false;
  for (const auto& c : spef.capacitors) {
    if (!c.coupling) {
      net.add_capacitance(node_of(c.node_1), c.value);
      continue;
    }
    // coupling capacitors are grounded at this net's end
    if (coupled) *coupled = true;
    bool first = own.count(c.node_1) > 0;
    bool second = own.count(c.node_2) > 0;
    if (!first && !second) {
      throw Error(fmt::format("net {}: coupling capacitor {} joins {} and {}, neither on this net", spef.name, c.id,
                              c.node_1, c.node_2));
    }
    net.add_capacitance(node_of(first ? c.node_1 : c.node_2), c.value);
  }
  for (const auto& r : spef.resistors) net.add_resistor(node_of(r.node_1), node_of(r.node_2), r.value);

  for (const auto& sink : sinks) {
    if (!own.count(sink.node)) {
      throw Error(fmt::format("net {}: sink {} does not appear in the parasitics", spef.name, sink.name));
    }
    size_t node = node_of(sink.node);
    net.add_capacitance(node, sink.capacitance);
    net.add_sink(sink.name, node);
  }
  if (!own.count(driver_node)) {
    throw Error(fmt::format("net {}: driver pin {} does not appear in the parasitics", spef.name, driver_node));
  }
  net.add_capacitance(net.driver, extra_driver_load);
  return net;
}

namespace {

struct Placed {
  const Instance* instance = nullptr;
  const Cell* cell = nullptr;
  const Library* library = nullptr;
};

struct PinRef {
  long instance = -1;  // -1 for a top-level port
  std::string pin;     // the port's name for a port
};

struct NetNode {
  std::optional<PinRef> driver;
  std::vector<PinRef> sinks;
};

std::vector<std::string> split_words(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream in(text);
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

double pin_capacitance(const Pin& pin, bool rising) {
  double edge = rising ? pin.rise_capacitance : pin.fall_capacitance;
  return edge > 0 ? edge : pin.capacitance;
}

SinkLevels sink_levels(const LibraryHeader& header, bool rising) {
  SinkLevels levels;
  levels.threshold = rising ? header.input_threshold_rise : header.input_threshold_fall;
  levels.lower = rising ? header.slew_lower_rise : header.slew_lower_fall;
  levels.upper = rising ? header.slew_upper_rise : header.slew_upper_fall;
  levels.derate = header.slew_derate;
  return levels;
}

using EdgeSlews = std::array<std::optional<double>, 2>;  // fall, rise

// the arcs of an output pin to time: a related pin with side states is timed per state and its
// default group, which repeats the slowest state, is left out
std::vector<const TimingArc*> arcs_to_time(const Cell& cell, const Pin& pin) {
  std::set<std::string> with_states;
  for (const auto& arc : pin.timing) {
    if (!arc.when.empty()) with_states.insert(arc.related_pin);
  }
  std::vector<const TimingArc*> arcs;
  for (const auto& arc : pin.timing) {
    if (!arc.timing_type.empty() && arc.timing_type != "combinational") {
      throw Error(fmt::format("cell {} pin {}: timing_type {} is not supported", cell.name, pin.name,
                              arc.timing_type));
    }
    if (arc.when.empty() && with_states.count(arc.related_pin)) continue;
    arcs.push_back(&arc);
  }
  return arcs;
}

// the position of the waveform point's sink on this arc's net, or -1
long recorded_sink(const std::optional<WaveformPoint>& point, const std::string& instance, bool rising,
                   const std::vector<NetSink>& sinks) {
  if (!point || point->instance != instance || point->rising() != rising) return -1;
  for (size_t s = 0; s < sinks.size(); ++s) {
    if (sinks[s].name == point->sink) return static_cast<long>(s);
  }
  return -1;
}

void keep_waveform(const StageResult& stage, const WaveformPoint& point, int arcs,
                   std::vector<WaveformSample>& waveform) {
  if (arcs > 1) {
    throw Error(fmt::format("waveform point {} is reached by more than one arc", waveform_label(point)));
  }
  if (!stage.simulated) {
    throw Error(fmt::format("waveform point {} is timed from the tables without a transient", waveform_label(point)));
  }
  waveform = stage.waveform;
}

}  // namespace

ReceiverArc receiver_arc(const Cell& cell, const std::string& pin) {
  std::vector<ReceiverArc> found;
  for (const auto& output : cell.pins) {
    if (output.direction != "output") continue;
    for (const auto& arc : output.timing) {
      for (const auto& related : split_words(arc.related_pin)) {
        if (related == pin) found.push_back({&arc, &output});
      }
    }
  }
  if (found.empty()) throw Error(fmt::format("cell {} has no arc from pin {}", cell.name, pin));
  if (found.size() == 1) return found.front();
  std::vector<ReceiverArc> defaults;
  for (const auto& candidate : found) {
    if (candidate.arc->when.empty()) defaults.push_back(candidate);
  }
  if (defaults.size() == 1) return defaults.front();
  throw Error(fmt::format("cell {}: pin {} starts {} timing groups and no single default group, so its first stage "
                          "is ambiguous", cell.name, pin, found.size()));
}

// the receiver's first stage at a sink whose pin switches the given way; the pin keeps its Liberty
// capacitance less twice the Miller share, because that figure is the charge over the swing with the
// stage's node swinging the other way
ReceiverLoad receiver_load(const Cell& cell, const std::string& pin, const ReceiverArc& found, bool pin_rising,
                           double pin_farads, const PiModel& output) {
  const auto& stages = found.arc->stages;
  if (stages.empty()) {
    throw Error(fmt::format("receiver cell {} pin {} has no stage model; characterise the cell with hopdelay "
                            "characterize", cell.name, pin));
  }
  const StageModel& first = stages.front();
  if (first.current.empty()) {
    throw Error(fmt::format("receiver cell {} pin {}: the first stage has no DC current table", cell.name, pin));
  }
  const bool node_rising = !pin_rising;
  ReceiverLoad load;
  load.current = &first.current;
  if (!first.pin_charge.empty()) load.charge = &first.pin_charge;
  load.pin_capacitance = pin_farads;
  load.miller = first.miller(node_rising);
  load.ground = pin_farads - 2 * load.miller;
  if (load.ground < 0) {
    throw Error(fmt::format("receiver cell {} pin {}: its {} capacitance {:.4g} F is less than twice the first "
                            "stage's Miller capacitance {:.4g} F", cell.name, pin, pin_rising ? "rise" : "fall",
                            pin_farads, load.miller));
  }

  // the next node moves later, so its Miller share is taken to ground
  load.node = first.node_cap(node_rising);
  if (stages.size() > 1) {
    load.node += stages[1].miller(pin_rising);
  } else if (output.lumped) {
    load.node += output.total;
  } else {
    load.node += output.c1;
    load.wire = output.r;
    load.far = output.c2;
  }
  return load;
}

DelayResult calculate_delays(const std::vector<Library>& libraries, const Netlist& netlist,
                             const Constraints& constraints, const Parasitics& parasitics,
                             const StageOptions& options) {
  if (libraries.empty()) throw Error("no Liberty library given");
  const Module& top = netlist.top();
  const LibraryHeader& units = libraries.front().header;

  // link
  std::vector<Placed> placed;
  for (const auto& instance : top.instances) {
    Placed p;
    p.instance = &instance;
    for (const auto& library : libraries) {
      if (const Cell* cell = library.cell(instance.cell)) {
        p.cell = cell;
        p.library = &library;
        break;
      }
    }
    if (!p.cell) {
      throw file_error(netlist.source, instance.line,
                       fmt::format("instance {}: cell {} is in no library given", instance.name, instance.cell));
    }
    placed.push_back(p);
  }

  // connectivity
  std::map<std::string, NetNode> nets;
  for (const auto& port : top.inputs) nets[port].driver = PinRef{-1, port};
  for (const auto& port : top.outputs) nets[port].sinks.push_back(PinRef{-1, port});
  for (size_t i = 0; i < placed.size(); ++i) {
    const Instance& instance = *placed[i].instance;
    for (const auto& [pin_name, net_name] : instance.connections) {
      const Pin* pin = placed[i].cell->pin(pin_name);
      if (!pin) {
        throw file_error(netlist.source, instance.line,
                         fmt::format("instance {}: cell {} has no pin {}", instance.name, instance.cell, pin_name));
      }
      if (net_name.empty()) continue;
      NetNode& net = nets[net_name];
      if (pin->direction == "output") {
        if (net.driver) {
          throw file_error(netlist.source, instance.line, fmt::format("net {} has more than one driver", net_name));
        }
        net.driver = PinRef{static_cast<long>(i), pin_name};
      } else if (pin->direction == "input") {
        net.sinks.push_back(PinRef{static_cast<long>(i), pin_name});
      } else {
        throw file_error(netlist.source, instance.line,
                         fmt::format("instance {}: pin {} of direction '{}' is not supported", instance.name,
                                     pin_name, pin->direction));
      }
    }
  }
  for (const auto& [name, net] : nets) {
    if (!net.driver && !net.sinks.empty()) throw Error(fmt::format("net {} has sinks but no driver", name));
  }

  auto sink_name = [&](const PinRef& ref) {
    return ref.instance < 0 ? ref.pin : placed[static_cast<size_t>(ref.instance)].instance->name + "/" + ref.pin;
  };
  auto spef_node = [&](const PinRef& ref) {
    return ref.instance < 0 ? ref.pin : placed[static_cast<size_t>(ref.instance)].instance->name + ":" + ref.pin;
  };

  // pi model of the net on a one-stage receiver's output pin, with its sinks' pins for the edge and the
  // constraints' loads; a net without resistance is lumped
  auto output_pi = [&](const Instance& instance, const Pin& output, bool rising) {
    PiModel lumped;
    lumped.lumped = true;
    const std::string* name = instance.net(output.name);
    if (!name || name->empty()) return lumped;
    const SpefNet* spef = parasitics.net(*name);
    if (!spef) {
      throw Error(fmt::format("{}: net {} driven by {}/{} has no parasitics", parasitics.source, *name,
                              instance.name, output.name));
    }
    std::vector<NetSink> loads;
    auto found = nets.find(*name);
    if (found != nets.end()) {
      for (const auto& ref : found->second.sinks) {
        NetSink sink{sink_name(ref), spef_node(ref), 0.0};
        if (ref.instance >= 0) {
          sink.capacitance = pin_capacitance(*placed[static_cast<size_t>(ref.instance)].cell->pin(ref.pin), rising);
        } else if (auto load = constraints.port_load(ref.pin)) {
          sink.capacitance = sdc_farads(*load, units);
        }
        loads.push_back(sink);
      }
    }
    double net_load = constraints.net_load(*name) ? sdc_farads(*constraints.net_load(*name), units) : 0.0;
    RcNet rc = build_rc_net(*spef, instance.name + ":" + output.name, loads, net_load, nullptr);
    return pi_model(admittance_moments(build_tree(rc)), 0.0, rc.name);
  };

  // input ports, arrival 0
  std::map<std::string, EdgeSlews> slews;
  for (const auto& port : top.inputs) {
    const NetNode& net = nets[port];
    if (net.sinks.empty()) continue;
    EdgeSlews edge;
    for (int rising = 0; rising < 2; ++rising) {
      auto value = constraints.input_transition(port, rising == 1);
      if (!value) {
        throw Error(fmt::format("{}: input port {} has no {} input transition", constraints.source, port,
                                rising ? "rise" : "fall"));
      }
      edge[rising] = sdc_seconds(*value, units);
    }
    for (const auto& sink : net.sinks) slews[sink_name(sink)] = edge;
  }

  // order instances from the ports
  std::vector<int> waiting(placed.size(), 0);
  std::vector<std::vector<size_t>> fanout(placed.size());
  for (const auto& [name, net] : nets) {
    if (!net.driver || net.driver->instance < 0) continue;
    for (const auto& sink : net.sinks) {
      if (sink.instance < 0) continue;
      ++waiting[static_cast<size_t>(sink.instance)];
      fanout[static_cast<size_t>(net.driver->instance)].push_back(static_cast<size_t>(sink.instance));
    }
  }
  std::deque<size_t> ready;
  for (size_t i = 0; i < placed.size(); ++i) {
    if (waiting[i] == 0) ready.push_back(i);
  }

  DelayResult result;
  result.sdf.design = top.name;
  std::map<std::pair<std::string, std::string>, SdfInterconnect> interconnects;
  std::set<std::string> lumped, tabled, fixed, coupled, timed;
  LookupCount count;
  size_t done = 0;
  int recorded = 0;

  while (!ready.empty()) {
    size_t index = ready.front();
    ready.pop_front();
    ++done;
    const Placed& p = placed[index];
    const Instance& instance = *p.instance;
    const LibraryHeader& header = p.library->header;

    SdfCell sdf_cell;
    sdf_cell.cell_type = p.cell->name;
    sdf_cell.instance = instance.name;
    std::map<std::pair<std::string, std::string>, SdfIopath> iopaths;  // (from, cond)

    for (const auto& pin : p.cell->pins) {
      if (pin.direction != "output") continue;
      const std::string* net_name = instance.net(pin.name);
      if (!net_name || net_name->empty()) continue;
      const NetNode& net = nets[*net_name];
      const SpefNet* spef = parasitics.net(*net_name);
      if (!spef) {
        throw Error(fmt::format("{}: net {} driven by {}/{} has no parasitics", parasitics.source, *net_name,
                                instance.name, pin.name));
      }

      for (const TimingArc* arc : arcs_to_time(*p.cell, pin)) {
        for (const std::string& related : split_words(arc->related_pin)) {
          const std::string* input_net = instance.net(related);
          if (!input_net || input_net->empty()) continue;
          std::string cond = arc->when.empty() ? "" : (arc->sdf_cond.empty() ? arc->when : arc->sdf_cond);

          for (int rising = 0; rising < 2; ++rising) {
            const Table2& delay_table = rising ? arc->cell_rise : arc->cell_fall;
            const Table2& transition_table = rising ? arc->rise_transition : arc->fall_transition;
            if (delay_table.empty() && transition_table.empty()) continue;

            bool input_rising = input_rises(*arc, rising == 1);
            auto slew = slews.find(instance.name + "/" + related);
            if (slew == slews.end() || !slew->second[input_rising]) {
              throw Error(fmt::format("instance {}: no input slew reached pin {}", instance.name, related));
            }
            double input_slew = *slew->second[input_rising];

            // sinks with this edge's pin capacitance
            std::vector<NetSink> sinks;
            std::vector<SinkLevels> levels;
            std::vector<ReceiverLoad> receivers;
            std::string receiver_error;
            std::vector<std::string> without_models;
            for (const auto& ref : net.sinks) {
              NetSink sink;
              sink.name = sink_name(ref);
              sink.node = spef_node(ref);
              if (ref.instance >= 0) {
                const Placed& receiver = placed[static_cast<size_t>(ref.instance)];
                sink.capacitance = pin_capacitance(*receiver.cell->pin(ref.pin), rising == 1);
                levels.push_back(sink_levels(receiver.library->header, rising == 1));
                // a receiver without stage models fails a resistive net, and loads a lumped one by its
                // fixed capacitance
                try {
                  ReceiverArc found = receiver_arc(*receiver.cell, ref.pin);
                  PiModel output;
                  if (found.arc->stages.size() == 1) {
                    output = output_pi(*receiver.instance, *found.output, rising == 0);
                  }
                  receivers.push_back(
                      receiver_load(*receiver.cell, ref.pin, found, rising == 1, sink.capacitance, output));
                } catch (const Error& e) {
                  if (receiver_error.empty()) receiver_error = e.what();
                  without_models.push_back(sink.name);
                  receivers.emplace_back();
                }
              } else {
                sink.capacitance = constraints.port_load(ref.pin) ? sdc_farads(*constraints.port_load(ref.pin), units)
                                                                  : 0.0;
                levels.push_back(sink_levels(header, rising == 1));
                receivers.emplace_back();
              }
              sinks.push_back(sink);
            }
            double net_load = constraints.net_load(*net_name) ? sdc_farads(*constraints.net_load(*net_name), units)
                                                             : 0.0;
            bool has_coupling = false;
            RcNet rc = build_rc_net(*spef, instance.name + ":" + pin.name, sinks, net_load, &has_coupling);
            if (has_coupling) coupled.insert(*net_name);

            StageRequest request;
            request.arc = arc;
            request.header = &header;
            request.rising = rising == 1;
            request.input_slew = input_slew;
            request.sink_levels = levels;
            request.receivers = receivers;
            request.receiver_error = receiver_error;
            request.arc_name = fmt::format("{}/{} -> {} {}{}", instance.name, related, pin.name,
                                           rising ? "rise" : "fall", cond.empty() ? "" : " when " + arc->when);
            request.cell = p.cell->name;
            request.recorded_sink = recorded_sink(options.waveform, instance.name, rising == 1, sinks);
            StageResult stage = time_stage(rc, request, options, count);
            if (request.recorded_sink >= 0) keep_waveform(stage, *options.waveform, ++recorded, result.waveform);
            ++result.report.arcs_timed;
            timed.insert(*net_name);
            if (stage.pi.lumped) lumped.insert(*net_name);
            if (stage.from_tables) tabled.insert(*net_name);
            if (stage.simulated) fixed.insert(without_models.begin(), without_models.end());
            result.report.most_passes = std::max(result.report.most_passes, stage.ceff.passes);
            result.report.most_steps = std::max(result.report.most_steps, stage.steps);
            if (stage.handover_clamped) ++result.report.clamped_handovers;
            result.report.receivers_in_transient += stage.receivers;
            if (stage.simulated) {
              for (const auto& load : receivers) {
                if (load.current && !load.charge) ++result.report.receivers_without_charge;
              }
            }
            if (stage.simulated) {
              double offset = std::abs(stage.driver_crossing - stage.ceff.estimate.t50);
              result.report.largest_pin_offset = std::max(result.report.largest_pin_offset, offset);
            }

            // IOPATH, and the default entry as the slowest state
            double t50 = stage.ceff.estimate.t50;
            double iopath = stage.ceff.tables.delay;
            auto& entry = iopaths[{related, cond}];
            entry.from = related;
            entry.to = pin.name;
            entry.cond = cond;
            keep_larger(rising ? entry.rise : entry.fall, iopath);
            if (!cond.empty()) {
              auto& fallback = iopaths[{related, ""}];
              fallback.from = related;
              fallback.to = pin.name;
              keep_larger(rising ? fallback.rise : fallback.fall, iopath);
            }

            for (size_t s = 0; s < net.sinks.size(); ++s) {
              const SinkWaveform& wave = stage.sinks[s];
              SinkRow row;
              row.instance = instance.name;
              row.cell = p.cell->name;
              row.related_pin = related;
              row.pin = pin.name;
              row.rising = rising == 1;
              row.input_slew = input_slew;
              row.net = *net_name;
              row.sink = sinks[s].name;
              row.ceff = stage.ceff.ceff;
              row.iopath = iopath;
              row.t50 = t50;
              row.driver_pin = stage.driver_crossing;
              row.sink_delay = wave.crossing;
              row.sink_slew = wave.slew;
              row.interconnect = wave.crossing - t50;
              if (row.interconnect < 0) ++result.report.negative_interconnects;
              result.rows.push_back(row);

              // the next stage sees the largest slew of any arc into this sink
              keep_larger(slews[row.sink][rising], wave.slew);
              auto& wire = interconnects[{instance.name + "/" + pin.name, row.sink}];
              wire.from = instance.name + "/" + pin.name;
              wire.to = row.sink;
              keep_larger(rising ? wire.rise : wire.fall, row.interconnect);
            }
          }
        }
      }
    }

    for (auto& [key, iopath] : iopaths) sdf_cell.iopaths.push_back(iopath);
    if (!sdf_cell.iopaths.empty()) result.sdf.cells.push_back(sdf_cell);
    for (size_t next : fanout[index]) {
      if (--waiting[next] == 0) ready.push_back(next);
    }
  }
  if (done != placed.size()) throw Error(fmt::format("netlist {} has a combinational loop", netlist.source));
  if (options.waveform && recorded == 0) {
    throw Error(fmt::format("waveform point {} is no sink of a timed arc", waveform_label(*options.waveform)));
  }

  for (auto& [key, wire] : interconnects) result.sdf.interconnects.push_back(wire);
  result.report.nets_timed = static_cast<int>(timed.size());
  result.report.lumped_nets.assign(lumped.begin(), lumped.end());
  result.report.tabled_nets.assign(tabled.begin(), tabled.end());
  result.report.fixed_receivers.assign(fixed.begin(), fixed.end());
  result.report.coupled_nets.assign(coupled.begin(), coupled.end());
  result.report.lookups = count.lookups;
  result.report.extrapolated_lookups = count.extrapolated;
  return result;
}

void write_sink_csv(const std::vector<SinkRow>& rows, std::ostream& out) {
  out << "instance,cell,related_pin,pin,output_edge,input_slew_ps,net,sink,ceff_ff,iopath_ps,t50_ps,"
         "driver_pin_ps,sink_delay_ps,sink_slew_ps,interconnect_ps\n";
  for (const auto& r : rows) {
    out << fmt::format("{},{},{},{},{},{:.3f},{},{},{:.4f},{:.3f},{:.3f},{:.3f},{:.3f},{:.3f},{:.3f}\n", r.instance,
                       r.cell, r.related_pin, r.pin, r.rising ? "rise" : "fall", r.input_slew * 1e12, r.net, r.sink,
                       r.ceff * 1e15, r.iopath * 1e12, r.t50 * 1e12, r.driver_pin * 1e12, r.sink_delay * 1e12,
                       r.sink_slew * 1e12, r.interconnect * 1e12);
  }
}

void write_delay_report(const DelayReport& report, const StageOptions& options, std::ostream& out) {
  auto names = [](const std::vector<std::string>& list) {
    std::string text;
    for (const auto& name : list) text += (text.empty() ? "" : " ") + name;
    return text.empty() ? std::string("none") : text;
  };
  out << fmt::format("driver: {}\n", driver_name(options.driver));
  if (options.driver == Driver::two_region) out << fmt::format("handover: {}\n", handover_name(options.handover));
  out << fmt::format("nets timed: {}\n", report.nets_timed);
  out << fmt::format("arcs timed: {}\n", report.arcs_timed);
  out << fmt::format("lumped nets: {} ({})\n", report.lumped_nets.size(), names(report.lumped_nets));
  out << fmt::format("lumped nets timed from the tables alone: {} ({})\n", report.tabled_nets.size(),
                     names(report.tabled_nets));
  out << fmt::format("receivers without stage models at their Liberty capacitance: {} ({})\n",
                     report.fixed_receivers.size(), names(report.fixed_receivers));
  out << fmt::format("table look-ups: {}, extrapolated: {}\n", report.lookups, report.extrapolated_lookups);
  out << fmt::format("most Ceff passes: {}, most time steps: {}\n", report.most_passes, report.most_steps);
  out << fmt::format("hand-overs clamped to the earliest start searched: {}\n", report.clamped_handovers);
  out << fmt::format("sinks loaded by their receiver's first stage: {}, of them without a pin charge table: {}\n",
                     report.receivers_in_transient, report.receivers_without_charge);
  out << fmt::format("INTERCONNECT entries below zero: {}\n", report.negative_interconnects);
  out << fmt::format("largest driver pin offset from t50: {:.1f} ps\n", report.largest_pin_offset * 1e12);
  out << fmt::format("coupled nets grounded: {} ({})\n", report.coupled_nets.size(), names(report.coupled_nets));
}

}  // namespace hop
