#include "dcalc/design.h"

#include <algorithm>
#include <array>
#include <condition_variable>
#include <deque>
#include <exception>
#include <map>
#include <memory>
#include <mutex>
#include <queue>
#include <set>
#include <sstream>
#include <thread>
#include <unordered_map>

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
    if (!c.coupling) own.insert(spef.node(c.node_1));
  }
  for (const auto& r : spef.resistors) {
    own.insert(spef.node(r.node_1));
    own.insert(spef.node(r.node_2));
  }
  auto node_of = [&](const std::string& name) { return net.node(name); };

  net.driver = node_of(driver_node);
  for (const auto& connection : spef.connections) node_of(connection.name);
  if (coupled) *coupled = false;
  for (const auto& c : spef.capacitors) {
    const std::string& node_1 = spef.node(c.node_1);
    if (!c.coupling) {
      net.add_capacitance(node_of(node_1), c.value);
      continue;
    }
    // coupling capacitors are grounded at this net's end
    if (coupled) *coupled = true;
    const std::string& node_2 = spef.node(c.node_2);
    bool first = own.count(node_1) > 0;
    bool second = own.count(node_2) > 0;
    if (!first && !second) {
      throw Error(fmt::format("net {}: coupling capacitor {} joins {} and {}, neither on this net", spef.name, c.id,
                              node_1, node_2));
    }
    net.add_capacitance(node_of(first ? node_1 : node_2), c.value);
  }
  for (const auto& r : spef.resistors) {
    net.add_resistor(node_of(spef.node(r.node_1)), node_of(spef.node(r.node_2)), r.value);
  }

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

std::string sdf_condition(const TimingArc& arc) {
  return arc.when.empty() ? "" : (arc.sdf_cond.empty() ? arc.when : arc.sdf_cond);
}

// one arc and output edge of an instance, timed on its own
struct StageTask {
  size_t position = 0;  // of the instance in the serial order
  const Pin* pin = nullptr;
  const std::string* net_name = nullptr;
  const NetNode* net = nullptr;
  const SpefNet* spef = nullptr;
  const TimingArc* arc = nullptr;
  const std::string* related = nullptr;
  bool rising = false;
};

// what a task leaves for the merge, which takes the tasks in the serial order
struct StageOutcome {
  std::exception_ptr error;
  StageResult stage;
  std::vector<SinkRow> rows;
  std::vector<std::string> without_models;
  int receivers_without_charge = 0;
  bool coupled = false;
  bool recorded = false;
  LookupCount count;
};

struct SinkSlew {
  EdgeSlews* held = nullptr;
  bool rising = false;
  double slew = 0;
};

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
                             const StageOptions& options, size_t jobs) {
  if (libraries.empty()) throw Error("no Liberty library given");
  if (jobs < 1) throw Error("the delay calculation needs at least one thread");
  const Module& top = netlist.top();
  const LibraryHeader& units = libraries.front().header;

  // link, each cell name looked up once
  std::vector<Placed> placed;
  placed.reserve(top.instances.size());
  std::unordered_map<std::string, Placed> linked;
  for (const auto& instance : top.instances) {
    auto known = linked.find(instance.cell);
    if (known == linked.end()) {
      Placed found;
      for (const auto& library : libraries) {
        if (const Cell* cell = library.cell(instance.cell)) {
          found.cell = cell;
          found.library = &library;
          break;
        }
      }
      known = linked.emplace(instance.cell, found).first;
    }
    Placed p = known->second;
    p.instance = &instance;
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

  // input ports, arrival 0; every sink has its entry before the pool starts, so that tasks only look up
  std::map<std::string, EdgeSlews> slews;
  for (const auto& [name, net] : nets) {
    if (!net.driver) continue;
    for (const auto& sink : net.sinks) slews[sink_name(sink)];
  }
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
  std::vector<size_t> order;
  std::vector<size_t> position(placed.size(), placed.size());
  {
    std::vector<int> left = waiting;
    std::deque<size_t> ready;
    for (size_t i = 0; i < placed.size(); ++i) {
      if (left[i] == 0) ready.push_back(i);
    }
    while (!ready.empty()) {
      size_t index = ready.front();
      ready.pop_front();
      position[index] = order.size();
      order.push_back(index);
      for (size_t next : fanout[index]) {
        if (--left[next] == 0) ready.push_back(next);
      }
    }
  }

  // tasks in the serial order, up to the first instance that cannot be listed
  std::vector<StageTask> tasks;
  std::vector<size_t> first_task(order.size() + 1, 0);
  std::unordered_map<const TimingArc*, std::vector<std::string>> related_pins;
  std::exception_ptr listing_error;
  for (size_t k = 0; k < order.size(); ++k) {
    first_task[k] = tasks.size();
    if (listing_error) continue;
    const Placed& p = placed[order[k]];
    const Instance& instance = *p.instance;
    try {
      for (const auto& pin : p.cell->pins) {
        if (pin.direction != "output") continue;
        const std::string* net_name = instance.net(pin.name);
        if (!net_name || net_name->empty()) continue;
        const NetNode& net = nets.at(*net_name);
        const SpefNet* spef = parasitics.net(*net_name);
        if (!spef) {
          throw Error(fmt::format("{}: net {} driven by {}/{} has no parasitics", parasitics.source, *net_name,
                                  instance.name, pin.name));
        }
        for (const TimingArc* arc : arcs_to_time(*p.cell, pin)) {
          auto words = related_pins.find(arc);
          if (words == related_pins.end()) words = related_pins.emplace(arc, split_words(arc->related_pin)).first;
          for (const std::string& related : words->second) {
            const std::string* input_net = instance.net(related);
            if (!input_net || input_net->empty()) continue;
            for (int rising = 0; rising < 2; ++rising) {
              const Table2& delay_table = rising ? arc->cell_rise : arc->cell_fall;
              const Table2& transition_table = rising ? arc->rise_transition : arc->fall_transition;
              if (delay_table.empty() && transition_table.empty()) continue;
              tasks.push_back({k, &pin, net_name, &net, spef, arc, &related, rising == 1});
            }
          }
        }
      }
    } catch (...) {
      listing_error = std::current_exception();
    }
  }
  first_task[order.size()] = tasks.size();

  // one arc and edge; reads only the slews of the instance's own inputs, which are complete
  auto time_task = [&](const StageTask& task, StageOutcome& out, std::vector<SinkSlew>& sink_slews) {
    const Placed& p = placed[order[task.position]];
    const Instance& instance = *p.instance;
    const LibraryHeader& header = p.library->header;
    const TimingArc* arc = task.arc;
    const Pin& pin = *task.pin;
    const NetNode& net = *task.net;
    const std::string& related = *task.related;
    const int rising = task.rising ? 1 : 0;
    const std::string cond = sdf_condition(*arc);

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
          receivers.push_back(receiver_load(*receiver.cell, ref.pin, found, rising == 1, sink.capacitance, output));
        } catch (const Error& e) {
          if (receiver_error.empty()) receiver_error = e.what();
          out.without_models.push_back(sink.name);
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
    const std::string& net_name = *task.net_name;
    double net_load = constraints.net_load(net_name) ? sdc_farads(*constraints.net_load(net_name), units) : 0.0;
    RcNet rc = build_rc_net(*task.spef, instance.name + ":" + pin.name, sinks, net_load, &out.coupled);

    StageRequest request;
    request.arc = arc;
    request.header = &header;
    request.rising = rising == 1;
    request.input_slew = input_slew;
    request.sink_levels = levels;
    request.receivers = receivers;
    request.receiver_error = receiver_error;
    request.arc_name = fmt::format("{}/{} -> {} {}{}", instance.name, related, pin.name, rising ? "rise" : "fall",
                                   cond.empty() ? "" : " when " + arc->when);
    request.cell = p.cell->name;
    request.recorded_sink = recorded_sink(options.waveform, instance.name, rising == 1, sinks);
    out.recorded = request.recorded_sink >= 0;
    out.stage = time_stage(rc, request, options, out.count);
    const StageResult& stage = out.stage;
    if (stage.simulated) {
      for (const auto& load : receivers) {
        if (load.current && !load.charge) ++out.receivers_without_charge;
      }
    }

    double t50 = stage.ceff.estimate.t50;
    double iopath = stage.ceff.tables.delay;
    for (size_t s = 0; s < net.sinks.size(); ++s) {
      const SinkWaveform& wave = stage.sinks[s];
      SinkRow row;
      row.instance = instance.name;
      row.cell = p.cell->name;
      row.related_pin = related;
      row.pin = pin.name;
      row.rising = rising == 1;
      row.input_slew = input_slew;
      row.net = net_name;
      row.sink = sinks[s].name;
      row.ceff = stage.ceff.ceff;
      row.iopath = iopath;
      row.t50 = t50;
      row.driver_pin = stage.driver_crossing;
      row.sink_delay = wave.crossing;
      row.sink_slew = wave.slew;
      row.interconnect = wave.crossing - t50;

      // the next stage sees the largest slew of any arc into this sink
      auto held = slews.find(row.sink);
      if (held == slews.end()) throw Error(fmt::format("net {}: sink {} has no slew entry", net_name, row.sink));
      sink_slews.push_back({&held->second, row.rising, row.sink_slew});
      out.rows.push_back(std::move(row));
    }
  };

  // the pool; the lock guards everything below it and the slew values
  std::mutex mutex;
  std::condition_variable finished_one;
  std::priority_queue<size_t, std::vector<size_t>, std::greater<size_t>> queue;
  std::vector<std::unique_ptr<StageOutcome>> outcomes(tasks.size());
  std::vector<std::vector<SinkSlew>> task_slews(tasks.size());
  std::vector<char> finished(tasks.size(), 0);
  std::vector<size_t> tasks_left(order.size());
  for (size_t k = 0; k < order.size(); ++k) tasks_left[k] = first_task[k + 1] - first_task[k];
  std::vector<int> fanin_left = waiting;
  size_t taken = 0;
  size_t first_failure = tasks.size();
  bool stop = false;
  std::exception_ptr fault;

  // an idle worker sleeps on its own signal, and new work wakes the worker that went idle last, because
  // its core still holds the tables in cache
  // more threads than four a core only cost their stacks and switches, so a larger request is cut there
  size_t cores = std::max<size_t>(std::thread::hardware_concurrency(), 1);
  size_t thread_count = std::min({jobs, std::max<size_t>(tasks.size(), 1), 4 * cores});
  std::vector<std::condition_variable> signals(thread_count);
  std::vector<char> woken(thread_count, 0);
  std::vector<size_t> idle;
  auto wake = [&](size_t count) {
    for (; count > 0 && !idle.empty(); --count) {
      size_t w = idle.back();
      idle.pop_back();
      woken[w] = 1;
      signals[w].notify_one();
    }
  };

  // an instance whose tasks are all done passes its slews on, in the serial order of its tasks, and then
  // frees its fan-out; gives the count of tasks queued
  auto release = [&](size_t start) {
    size_t queued = 0;
    std::vector<size_t> pending{start};
    while (!pending.empty()) {
      size_t k = pending.back();
      pending.pop_back();
      if (tasks_left[k] > 0) {
        for (size_t t = first_task[k]; t < first_task[k + 1]; ++t) queue.push(t);
        queued += tasks_left[k];
        continue;
      }
      for (size_t t = first_task[k]; t < first_task[k + 1]; ++t) {
        for (const SinkSlew& slew : task_slews[t]) keep_larger((*slew.held)[slew.rising], slew.slew);
        std::vector<SinkSlew>().swap(task_slews[t]);
      }
      for (size_t next : fanout[order[k]]) {
        if (--fanin_left[next] == 0) pending.push_back(position[next]);
      }
    }
    return queued;
  };
  for (size_t k = 0; k < order.size(); ++k) {
    if (waiting[order[k]] == 0) release(k);
  }

  // a task after a failed one would not be merged and is skipped
  auto worker = [&](size_t w) {
    std::unique_lock<std::mutex> lock(mutex);
    while (true) {
      if (stop) return;
      if (queue.empty()) {
        if (taken == tasks.size()) return;
        woken[w] = 0;
        idle.push_back(w);
        signals[w].wait(lock, [&] { return woken[w] || stop; });
        continue;
      }
      size_t t = queue.top();
      queue.pop();
      ++taken;
      bool skip = t > first_failure;
      lock.unlock();

      auto outcome = std::make_unique<StageOutcome>();
      std::vector<SinkSlew> sink_slews;
      if (!skip) {
        try {
          time_task(tasks[t], *outcome, sink_slews);
        } catch (...) {
          outcome->error = std::current_exception();
          sink_slews.clear();
        }
      }

      lock.lock();
      if (outcome->error) first_failure = std::min(first_failure, t);
      outcomes[t] = std::move(outcome);
      task_slews[t] = std::move(sink_slews);
      finished[t] = 1;
      try {
        // this worker takes one of the new tasks itself
        size_t queued = --tasks_left[tasks[t].position] == 0 ? release(tasks[t].position) : 0;
        if (queued > 1) wake(queued - 1);
      } catch (...) {
        if (!fault) fault = std::current_exception();
        stop = true;
      }
      finished_one.notify_one();
    }
  };

  DelayResult result;
  result.sdf.design = top.name;
  std::map<std::pair<std::string, std::string>, SdfInterconnect> interconnects;
  std::set<std::string> lumped, tabled, fixed, coupled, timed;
  int recorded = 0;
  SdfCell sdf_cell;
  size_t cell_position = order.size();
  std::map<std::pair<std::string, std::string>, SdfIopath> iopaths;  // (from, cond)
  auto close_cell = [&] {
    for (auto& [key, iopath] : iopaths) sdf_cell.iopaths.push_back(iopath);
    if (!sdf_cell.iopaths.empty()) result.sdf.cells.push_back(std::move(sdf_cell));
    sdf_cell = SdfCell();
    iopaths.clear();
  };

  // the merge, in the serial order
  auto merge = [&](const StageTask& task, StageOutcome& out) {
    if (out.error) std::rethrow_exception(out.error);
    const StageResult& stage = out.stage;
    const Placed& p = placed[order[task.position]];
    const Instance& instance = *p.instance;
    const std::string& net_name = *task.net_name;
    const int rising = task.rising ? 1 : 0;
    if (out.recorded) keep_waveform(stage, *options.waveform, ++recorded, result.waveform);

    if (task.position != cell_position) {
      close_cell();
      cell_position = task.position;
      sdf_cell.cell_type = p.cell->name;
      sdf_cell.instance = instance.name;
    }

    ++result.report.arcs_timed;
    timed.insert(net_name);
    if (out.coupled) coupled.insert(net_name);
    if (stage.pi.lumped) lumped.insert(net_name);
    if (stage.from_tables) tabled.insert(net_name);
    if (stage.simulated) fixed.insert(out.without_models.begin(), out.without_models.end());
    result.report.most_passes = std::max(result.report.most_passes, stage.ceff.passes);
    result.report.most_steps = std::max(result.report.most_steps, stage.steps);
    if (stage.handover_clamped) ++result.report.clamped_handovers;
    result.report.receivers_in_transient += stage.receivers;
    result.report.receivers_without_charge += out.receivers_without_charge;
    if (stage.simulated) {
      double offset = std::abs(stage.driver_crossing - stage.ceff.estimate.t50);
      result.report.largest_pin_offset = std::max(result.report.largest_pin_offset, offset);
    }
    result.report.lookups += out.count.lookups;
    result.report.extrapolated_lookups += out.count.extrapolated;

    // IOPATH, and the default entry as the slowest state
    const std::string& related = *task.related;
    const std::string cond = sdf_condition(*task.arc);
    double iopath = stage.ceff.tables.delay;
    auto& entry = iopaths[{related, cond}];
    entry.from = related;
    entry.to = task.pin->name;
    entry.cond = cond;
    keep_larger(rising ? entry.rise : entry.fall, iopath);
    if (!cond.empty()) {
      auto& fallback = iopaths[{related, ""}];
      fallback.from = related;
      fallback.to = task.pin->name;
      keep_larger(rising ? fallback.rise : fallback.fall, iopath);
    }

    for (auto& row : out.rows) {
      if (row.interconnect < 0) ++result.report.negative_interconnects;
      std::string from = instance.name + "/" + task.pin->name;
      auto& wire = interconnects[{from, row.sink}];
      wire.from = from;
      wire.to = row.sink;
      keep_larger(rising ? wire.rise : wire.fall, row.interconnect);
      result.rows.push_back(std::move(row));
    }
  };

  size_t row_count = 0;
  for (const auto& task : tasks) row_count += task.net->sinks.size();
  result.rows.reserve(row_count);
  result.sdf.cells.reserve(order.size());

  std::vector<std::thread> threads;
  std::exception_ptr error;
  try {
    // a worker that throws outside its task (an allocation failing, say) stops the pool rather than the program
    auto guarded = [&](size_t w) {
      try {
        worker(w);
      } catch (...) {
        std::lock_guard<std::mutex> lock(mutex);
        if (!fault) fault = std::current_exception();
        stop = true;
        wake(idle.size());
        finished_one.notify_one();
      }
    };
    for (size_t w = 0; w < thread_count; ++w) threads.emplace_back(guarded, w);
    std::unique_lock<std::mutex> lock(mutex);
    size_t next = 0;
    while (next < tasks.size() && !error) {
      finished_one.wait(lock, [&] { return finished[next] || fault; });
      if (fault) break;
      size_t end = next;
      while (end < tasks.size() && finished[end]) ++end;
      lock.unlock();
      for (; next < end && !error; ++next) {
        std::unique_ptr<StageOutcome> outcome = std::move(outcomes[next]);
        try {
          merge(tasks[next], *outcome);
        } catch (...) {
          error = std::current_exception();
        }
      }
      lock.lock();
    }
  } catch (...) {
    if (!error) error = std::current_exception();
  }
  {
    std::lock_guard<std::mutex> lock(mutex);
    stop = true;
    wake(idle.size());
  }
  for (auto& thread : threads) thread.join();
  if (fault) std::rethrow_exception(fault);
  if (error) std::rethrow_exception(error);
  if (listing_error) std::rethrow_exception(listing_error);
  close_cell();

  if (order.size() != placed.size()) throw Error(fmt::format("netlist {} has a combinational loop", netlist.source));
  if (options.waveform && recorded == 0) {
    throw Error(fmt::format("waveform point {} is no sink of a timed arc", waveform_label(*options.waveform)));
  }

  result.sdf.interconnects.reserve(interconnects.size());
  for (auto& [key, wire] : interconnects) result.sdf.interconnects.push_back(std::move(wire));
  result.report.nets_timed = static_cast<int>(timed.size());
  result.report.lumped_nets.assign(lumped.begin(), lumped.end());
  result.report.tabled_nets.assign(tabled.begin(), tabled.end());
  result.report.fixed_receivers.assign(fixed.begin(), fixed.end());
  result.report.coupled_nets.assign(coupled.begin(), coupled.end());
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
