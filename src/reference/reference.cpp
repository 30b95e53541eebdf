#include "reference/reference.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <limits>
#include <regex>
#include <sstream>

#include "dcalc/stage.h"
#include "util/error.h"

namespace hop {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string seconds(double value) { return fmt::format("{:.6g}", value); }

std::string volts(double value) { return fmt::format("{:.6g}", value); }

std::string tap_node(int node) { return "line_" + std::to_string(node); }

// measurement names of one point: slew index s, input edge e (1 rising, 2 falling), receiver k
std::string point_name(const std::string& what, size_t s, int e) { return fmt::format("{}_s{}_e{}", what, s + 1, e); }

std::string point_name(const std::string& what, size_t s, int e, size_t k) {
  return fmt::format("{}_s{}_e{}_k{}", what, s + 1, e, k + 1);
}

}  // namespace

SettlingWindow settling_window(const Case& design, const CaseNet& net, const CaseDriver& driver,
                               const Library& library) {
  const std::string source = library.source.empty() ? library.name : library.source;
  const Cell* cell = library.cell(driver.cell);
  if (!cell) {
    throw Error(fmt::format("{} has no cell {} (driver of {})", source, driver.cell, net_title(design, net)));
  }
  const Pin* input = cell->pin(driver.input);
  const Pin* output = cell->pin(driver.output);
  if (!input || !output) {
    throw Error(fmt::format("{} has no pins {} and {} on {}", source, driver.input, driver.output, driver.cell));
  }

  // every receiver is the driver's own cell, loading the line on the same input pin
  const double pin_c = input->capacitance;
  const double total_c = net.line.capacitance_pf * 1e-12 + pin_c * static_cast<double>(net.line.taps.size());
  const std::vector<double> elmore = line_elmore(net.line, pin_c);
  const double wire = *std::max_element(elmore.begin(), elmore.end());

  // worst transition after each input edge, and the fastest at each slew
  double after_rise = 0, after_fall = 0;
  std::vector<double> fastest(net.input_slews_ns.size(), std::numeric_limits<double>::infinity());
  int arcs = 0;
  for (const auto& arc : output->timing) {
    if (arc.related_pin != driver.input) continue;
    ++arcs;
    const bool positive = arc.timing_sense == "positive_unate";
    const bool negative = arc.timing_sense == "negative_unate";
    for (bool rising : {true, false}) {
      const Table2& table = rising ? arc.rise_transition : arc.fall_transition;
      const char* name = rising ? "rise_transition" : "fall_transition";
      if (table.empty()) {
        throw Error(fmt::format("{}: arc {} -> {} of {} has no {} table", source, driver.input, driver.output,
                                driver.cell, name));
      }
      for (size_t s = 0; s < net.input_slews_ns.size(); ++s) {
        const double slew_ns = net.input_slews_ns[s];
        double transition = 0;
        try {
          transition = lookup(table, slew_ns * 1e-9, total_c);
        } catch (const Error& e) {
          throw Error(fmt::format("{}: {} of {} {} -> {} at {:g} ns and {:.4g} pF: {}", source, name, driver.cell,
                                  driver.input, driver.output, slew_ns, total_c * 1e12, e.what()));
        }
        // a non-unate arc can move its output either way on either input edge
        double& same = rising ? after_rise : after_fall;
        double& opposite = rising ? after_fall : after_rise;
        if (!negative) same = std::max(same, transition);
        if (!positive) opposite = std::max(opposite, transition);
        fastest[s] = std::min(fastest[s], transition);
      }
    }
  }
  if (!arcs) {
    throw Error(fmt::format("{}: {} has no arc from {} to {}", source, driver.cell, driver.input, driver.output));
  }

  // the bound of HopDelay's own transient window
  const double window_factor = StageOptions().window_factor;
  SettlingWindow window;
  window.after_rise = window_factor * (after_rise + wire);
  window.after_fall = window_factor * (after_fall + wire);
  window.fastest_edge = fastest;
  return window;
}

DeckTiming deck_timing(const Case& design, const CaseNet& net, const SettlingWindow& window) {
  if (!(window.after_rise > 0) || !(window.after_fall > 0)) {
    throw Error(fmt::format("{}: settling windows must be positive, not {:.6g} s and {:.6g} s",
                            net_title(design, net), window.after_rise, window.after_fall));
  }
  const double ramp = *std::max_element(net.input_slews_ns.begin(), net.input_slews_ns.end()) * 1e-9 / 0.6;
  DeckTiming timing;
  timing.first_edge = 0.2e-9;
  timing.second_edge = timing.first_edge + ramp + window.after_rise;
  timing.settled = timing.second_edge + ramp + window.after_fall;
  timing.stop = timing.settled + 0.1e-9;
  return timing;
}

double deck_max_step(double slew, double fastest_edge) {
  return std::min({20e-12, slew / 0.6 / 33.0, fastest_edge / 25.0});
}

double corner_vdd(const std::string& corner) {
  if (corner == "typ") return 1.2;
  if (corner == "slow") return 1.08;
  if (corner == "fast") return 1.32;
  throw Error("unknown corner " + corner + " (typ, slow or fast)");
}

double header_vdd(const std::string& header, const std::string& source) {
  static const std::regex param(R"(^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$)", std::regex::icase);
  std::istringstream in(header);
  std::string line;
  double vdd = 0;
  bool found = false;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::smatch match;
    if (std::regex_match(line, match, param)) {
      try {
        vdd = std::stod(match[1].str());
      } catch (const std::logic_error&) {
        throw file_error(source, number, "unreadable supply " + match[1].str());
      }
      found = true;
    }
  }
  if (!found) throw Error(source + " sets no .param vdd");
  if (!(vdd > 0)) throw Error(source + " sets a supply of " + std::to_string(vdd) + " V");
  return vdd;
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell,
                                      const std::string& source) {
  std::istringstream in(netlist);
  std::string line;
  std::vector<std::string> ports;
  bool inside = false;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::istringstream words(line);
    std::string word;
    if (inside) {
      std::string first;
      if (!(words >> first) || first[0] != '+') return ports;
      first = first.substr(1);
      if (!first.empty()) {
        if (first.find('=') != std::string::npos) return ports;
        ports.push_back(first);
      }
      while (words >> word) {
        if (word.find('=') != std::string::npos) return ports;
        ports.push_back(word);
      }
      continue;
    }
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || name != cell) continue;
    inside = true;
    while (words >> word) {
      if (word.find('=') != std::string::npos) return ports;
      ports.push_back(word);
    }
  }
  if (inside) return ports;
  throw Error(source + " has no .subckt " + cell);
}

SpiceJob reference_job(const Case& design, const CaseNet& net, const CaseDriver& driver, const SettlingWindow& window,
                       const std::string& header, const std::string& netlist, const std::string& netlist_source,
                       double vdd, const std::optional<WaveformProbe>& probe) {
  const DeckTiming timing = deck_timing(design, net, window);
  if (window.fastest_edge.size() != net.input_slews_ns.size()) {
    throw Error(fmt::format("{}: {} fastest output edges for {} input slews", net_title(design, net),
                            window.fastest_edge.size(), net.input_slews_ns.size()));
  }
  for (double edge : window.fastest_edge) {
    if (!(edge > 0) || !std::isfinite(edge)) {
      throw Error(fmt::format("{}: fastest output edge must be positive, not {:.6g} s", net_title(design, net), edge));
    }
  }
  const std::vector<int> taps = tap_nodes(net.line);
  const std::vector<std::string> ports = subckt_ports(netlist, driver.cell, netlist_source);
  if (probe && (probe->slew >= net.input_slews_ns.size() || std::find(taps.begin(), taps.end(), probe->node) == taps.end())) {
    throw Error(fmt::format("{}: no sink on node {} at input slew {}", net_title(design, net), probe->node,
                            probe->slew + 1));
  }

  // one subcircuit call, with the input and output nets given and the side inputs tied
  auto call = [&](const std::string& name, const std::string& input_net, const std::string& output_net) {
    std::string line = name;
    for (const auto& port : ports) {
      std::string node;
      if (port == driver.input) {
        node = input_net;
      } else if (port == driver.output) {
        node = output_net;
      } else if (lower(port) == "vdd") {
        node = "vdd";
      } else if (lower(port) == "vss") {
        node = "0";
      } else {
        for (const auto& [pin, level] : driver.side_inputs) {
          if (pin == port) node = level ? "vdd" : "0";
        }
      }
      if (node.empty()) {
        throw Error(fmt::format("port {} of {} in {} is not the arc's, a supply or a side input of {}", port,
                                driver.cell, netlist_source, net_title(design, net)));
      }
      line += " " + node;
    }
    return line + " " + driver.cell + "\n";
  };

  // the single-line form keeps its title, so that its cached results stay valid
  const std::string title = net.name.empty() ? design.name : design.name + " net " + net.name;
  std::string deck = "* " + title + " reference, " + driver.cell + "\n";
  deck += ".include header.spice\n.include cells.spice\n\n";
  deck += fmt::format(".param slew={}\n", seconds(net.input_slews_ns.front() * 1e-9));
  deck += ".param ramp={slew/0.6}\n";
  deck += "vsupply vdd 0 {vdd}\n";
  deck += fmt::format("vin in 0 pwl(0 0 {0} 0 {{{0}+ramp}} {{vdd}} {1} {{vdd}} {{{1}+ramp}} 0)\n\n",
                      seconds(timing.first_edge), seconds(timing.second_edge));
  deck += call("xdriver", "in", tap_node(0));

  // the case's line, element for element as in its SPEF
  const LineElements elements = line_elements(net.line);
  for (size_t k = 0; k < elements.resistors.size(); ++k) {
    const auto& resistor = elements.resistors[k];
    deck += fmt::format("r{} {} {} {}\n", k + 1, tap_node(resistor.from), tap_node(resistor.to), resistor.ohms);
  }
  for (const auto& capacitor : elements.capacitors) {
    deck += fmt::format("c{} {} 0 {}p\n", capacitor.node, tap_node(capacitor.node), capacitor.picofarads);
  }
  if (elements.resistors.empty()) {
    for (int tap : taps) deck += fmt::format("vshort{0} {1} {2} 0\n", tap, tap_node(0), tap_node(tap));
  }

  // receivers and their loads, at the far end of the receiver wire if the case gives one
  const std::string load = fmt::format("{:.9g}p", net.receiver_load_pf);
  for (size_t k = 0; k < taps.size(); ++k) {
    const std::string out = "out_" + std::to_string(k + 1);
    deck += call("xreceiver" + std::to_string(k + 1), tap_node(taps[k]), out);
    if (!net.receiver_wire) {
      deck += fmt::format("cload{} {} 0 {}\n", k + 1, out, load);
      continue;
    }
    auto wire_node = [&](int node) { return node == 0 ? out : out + "_" + std::to_string(node); };
    const LineElements wire = line_elements(*net.receiver_wire);
    for (size_t j = 0; j < wire.resistors.size(); ++j) {
      const auto& resistor = wire.resistors[j];
      deck += fmt::format("rout{}_{} {} {} {}\n", k + 1, j + 1, wire_node(resistor.from), wire_node(resistor.to),
                          resistor.ohms);
    }
    for (const auto& capacitor : wire.capacitors) {
      deck += fmt::format("cout{}_{} {} 0 {}p\n", k + 1, capacitor.node, wire_node(capacitor.node),
                          capacitor.picofarads);
    }
    deck += fmt::format("cload{} {} 0 {}\n", k + 1, wire_node(net.receiver_wire->segments), load);
  }

  // both input edges in one transient per input slew
  const std::string half = volts(0.5 * vdd), low = volts(0.2 * vdd), high = volts(0.8 * vdd);
  const std::string second = seconds(timing.second_edge);
  deck += "\n.control\nset num_threads=1\n";
  for (size_t s = 0; s < net.input_slews_ns.size(); ++s) {
    deck += fmt::format("alterparam slew={}\nreset\n", seconds(net.input_slews_ns[s] * 1e-9));
    deck += fmt::format("tran 1p {} 0 {}\n", seconds(timing.stop),
                        seconds(deck_max_step(net.input_slews_ns[s] * 1e-9, window.fastest_edge[s])));
    for (int e = 1; e <= 2; ++e) {
      const std::string trigger = e == 1 ? fmt::format("trig v(in) val={} rise=1", half)
                                         : fmt::format("trig v(in) val={} fall=1", half);
      const std::string after = e == 1 ? "0" : second;
      const std::string settled = seconds(e == 1 ? timing.second_edge : timing.settled);
      deck += fmt::format("meas tran {} {} targ v({}) val={} td={} cross=1\n", point_name("pin", s, e), trigger,
                          tap_node(0), half, after);
      for (size_t k = 0; k < taps.size(); ++k) {
        const std::string node = "v(" + tap_node(taps[k]) + ")";
        deck += fmt::format("meas tran {} {} targ {} val={} td={} cross=1\n", point_name("delay", s, e, k), trigger,
                            node, half, after);
        // signed: positive on a rising edge
        deck += fmt::format("meas tran {} trig {} val={} td={} cross=1 targ {} val={} td={} cross=1\n",
                            point_name("slew", s, e, k), node, low, after, node, high, after);
        deck += fmt::format("meas tran {} find {} at={}\n", point_name("final", s, e, k), node, settled);
      }
    }
    if (probe && probe->slew == s) {
      deck += fmt::format("wrdata {} v({})\n", waveform_file, tap_node(probe->node));
      deck += fmt::format("meas tran wave_in_e1 when v(in)={} rise=1\n", half);
      deck += fmt::format("meas tran wave_in_e2 when v(in)={} fall=1\n", half);
    }
  }
  deck += ".endc\n\n.end\n";

  SpiceJob job;
  job.name = design.name + "_" + (net.name.empty() ? "" : net.name + "_") + driver.cell;
  job.deck = deck;
  job.inputs["header.spice"] = header;
  job.inputs["cells.spice"] = netlist;
  return job;
}

std::vector<ReferenceRow> reference_rows(const Case& design, const CaseNet& net, const CaseDriver& driver,
                                         const std::map<std::string, double>& measurements, double vdd,
                                         const std::string& job) {
  std::map<std::string, double> values;
  for (const auto& [name, value] : measurements) values[lower(name)] = value;
  auto value = [&](const std::string& name, const std::string& point) {
    auto found = values.find(name);
    if (found == values.end()) throw Error("run " + job + " has no measurement " + name + " (" + point + ")");
    if (!std::isfinite(found->second)) throw Error("run " + job + " measured " + name + " as not finite (" + point + ")");
    return found->second;
  };

  std::vector<ReferenceRow> rows;
  for (const auto& stage : case_stages(design)) {
    if (stage.net->name != net.name || stage.driver->cell != driver.cell || stage.driver->input != driver.input ||
        stage.driver->output != driver.output) {
      continue;
    }
    size_t s = std::find(net.input_slews_ns.begin(), net.input_slews_ns.end(), stage.input_slew_ns) -
               net.input_slews_ns.begin();
    std::string first_edge;
    for (int e = 1; e <= 2; ++e) {
      const std::string input_edge = e == 1 ? "rising input" : "falling input";
      const std::string where = fmt::format("{} {} at {:g} ns", stage.instance, input_edge, stage.input_slew_ns);
      const double pin = value(point_name("pin", s, e), where);
      std::string edge;
      for (size_t k = 0; k < stage.receivers.size(); ++k) {
        const std::string point = where + ", sink " + stage.sink(stage.receivers[k]);
        const double slew = value(point_name("slew", s, e, k), point);
        const double delay = value(point_name("delay", s, e, k), point);
        const double final = value(point_name("final", s, e, k), point);
        const std::string sink_edge = slew > 0 ? "rise" : "fall";
        if (edge.empty()) edge = sink_edge;
        if (sink_edge != edge) throw Error("run " + job + ": sinks of one edge moved apart (" + point + ")");
        const double rail = sink_edge == "rise" ? vdd : 0.0;
        if (std::fabs(final - rail) > 0.01 * vdd) {
          throw Error(fmt::format("run {}: sink at {:.4g} V, not within 1% of the rail before the next edge ({})", job,
                                  final, point));
        }
        ReferenceRow row;
        row.instance = stage.instance;
        row.cell = driver.cell;
        row.output_edge = sink_edge;
        row.input_slew_ps = stage.input_slew_ns * 1e3;
        row.sink = stage.sink(stage.receivers[k]);
        row.driver_pin_ps = pin * 1e12;
        row.sink_delay_ps = delay * 1e12;
        row.sink_slew_ps = std::fabs(slew) * 1e12;
        rows.push_back(row);
      }
      if (e == 1) {
        first_edge = edge;
      } else if (edge == first_edge) {
        throw Error("run " + job + ": both input edges of " + stage.instance + " gave a " + edge + " output");
      }
    }
  }
  if (rows.empty()) throw Error(net_title(design, net) + " has no stage driven by " + driver.cell);
  return rows;
}

std::string reference_csv(const std::vector<ReferenceRow>& rows) {
  std::string out = "instance,cell,output_edge,input_slew_ps,sink,driver_pin_ps,sink_delay_ps,sink_slew_ps\n";
  for (const auto& row : rows) {
    out += fmt::format("{},{},{},{:g},{},{:.3f},{:.3f},{:.3f}\n", row.instance, row.cell, row.output_edge,
                       row.input_slew_ps, row.sink, row.driver_pin_ps, row.sink_delay_ps, row.sink_slew_ps);
  }
  return out;
}

WaveformTarget find_waveform_point(const Case& design, const WaveformPoint& point) {
  for (const auto& stage : case_stages(design)) {
    if (stage.instance != point.instance) continue;
    for (size_t k = 0; k < stage.receivers.size(); ++k) {
      if (stage.sink(stage.receivers[k]) != point.sink) continue;
      WaveformTarget target;
      target.net = stage.net;
      target.driver = stage.driver;
      target.slew = std::find(stage.net->input_slews_ns.begin(), stage.net->input_slews_ns.end(),
                              stage.input_slew_ns) - stage.net->input_slews_ns.begin();
      target.receiver = k;
      target.node = stage.receivers[k].node;
      return target;
    }
    throw Error("case " + design.name + ": driver " + point.instance + " has no sink " + point.sink);
  }
  throw Error("case " + design.name + " has no driver instance " + point.instance);
}

std::vector<std::pair<double, double>> read_wrdata(const std::string& text, const std::string& source) {
  std::vector<std::pair<double, double>> samples;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    std::string time_text, volts_text, rest;
    words >> time_text >> volts_text;
    if (words >> rest) throw file_error(source, number, "more than a time and a voltage");
    double time = 0, volts = 0;
    size_t used_time = 0, used_volts = 0;
    try {
      time = std::stod(time_text, &used_time);
      volts = std::stod(volts_text, &used_volts);
    } catch (const std::logic_error&) {
      used_time = 0;
    }
    if (!used_time || used_time != time_text.size() || used_volts != volts_text.size() || !std::isfinite(time) ||
        !std::isfinite(volts)) {
      throw file_error(source, number, "not a time and a voltage: " + line);
    }
    if (!samples.empty() && !(time > samples.back().first)) throw file_error(source, number, "time does not rise");
    samples.emplace_back(time, volts);
  }
  if (samples.size() < 2) throw Error(source + " holds fewer than two samples");
  return samples;
}

WaveformWindow waveform_window(const Case& design, const WaveformTarget& target, const WaveformPoint& point,
                               const SettlingWindow& window, const std::map<std::string, double>& measurements,
                               const std::string& job) {
  std::map<std::string, double> values;
  for (const auto& [name, value] : measurements) values[lower(name)] = value;
  auto value = [&](const std::string& name) {
    auto found = values.find(name);
    if (found == values.end() || !std::isfinite(found->second)) {
      throw Error("run " + job + " has no measurement " + name + " for the waveform of " + point.instance + " " +
                  point.sink);
    }
    return found->second;
  };

  const DeckTiming timing = deck_timing(design, *target.net, window);
  for (int e = 1; e <= 2; ++e) {
    const double slew = value(point_name("slew", target.slew, e, target.receiver));
    if ((slew > 0 ? "rise" : "fall") != point.output_edge) continue;
    WaveformWindow result;
    result.input_edge = e;
    result.origin = value(fmt::format("wave_in_e{}", e));
    // the edge times as the deck prints them, because the sample on the input's breakpoint may lie
    // just below the unrounded time
    result.from = std::stod(seconds(e == 1 ? timing.first_edge : timing.second_edge));
    result.to = std::stod(seconds(e == 1 ? timing.second_edge : timing.stop));
    return result;
  }
  throw Error("run " + job + ": " + point.sink + " has no " + point.output_edge + " edge");
}

std::string waveform_csv(const std::vector<std::pair<double, double>>& samples, const WaveformWindow& window) {
  std::string out = "time_ps,volts\n";
  int count = 0;
  for (const auto& [time, volts] : samples) {
    if (time < window.from || time > window.to) continue;
    out += fmt::format("{:.6f},{:.8f}\n", (time - window.origin) * 1e12, volts);
    ++count;
  }
  if (count < 2) {
    throw Error(fmt::format("{} samples between {:.6g} s and {:.6g} s, not enough for a waveform", count, window.from,
                            window.to));
  }
  return out;
}

double first_crossing(const std::vector<std::pair<double, double>>& samples, double level, double after) {
  for (size_t i = 1; i < samples.size(); ++i) {
    const auto& [t0, v0] = samples[i - 1];
    const auto& [t1, v1] = samples[i];
    if (t1 < after) continue;
    if ((v0 - level) * (v1 - level) > 0 || v0 == v1) continue;
    const double time = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
    if (time >= after) return time;
  }
  throw Error(fmt::format("the waveform does not cross {:.6g} V after {:.6g} s", level, after));
}

}  // namespace hop
