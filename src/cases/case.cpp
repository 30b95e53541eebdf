#include "cases/case.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "util/error.h"

namespace hop {

namespace {

// toml helpers
int line_of(const toml::node& node) { return static_cast<int>(node.source().begin.line); }

void refuse_unknown_keys(const toml::table& table, const std::set<std::string>& known, const std::string& source) {
  for (const auto& [key, value] : table) {
    if (!known.count(std::string(key.str()))) {
      throw file_error(source, line_of(value), "unknown key " + std::string(key.str()));
    }
  }
}

const toml::node& required(const toml::table& table, const std::string& key, const std::string& source,
                           int line) {
  const toml::node* node = table.get(key);
  if (!node) throw file_error(source, line, "missing key " + key);
  return *node;
}

double number(const toml::node& node, const std::string& key, const std::string& source) {
  if (auto value = node.value<double>()) return *value;
  throw file_error(source, line_of(node), key + " must be a number");
}

std::string text(const toml::node& node, const std::string& key, const std::string& source) {
  if (auto value = node.value<std::string>()) return *value;
  throw file_error(source, line_of(node), key + " must be a string");
}

const toml::table& table_at(const toml::node& node, const std::string& key, const std::string& source) {
  if (const auto* table = node.as_table()) return *table;
  throw file_error(source, line_of(node), key + " must be a table");
}

const toml::array& array_at(const toml::node& node, const std::string& key, const std::string& source) {
  if (const auto* array = node.as_array()) return *array;
  throw file_error(source, line_of(node), key + " must be an array");
}

// "p/q", "p" or a decimal fraction
double tap_fraction(const std::string& tap) {
  try {
    size_t slash = tap.find('/');
    size_t used = 0;
    if (slash == std::string::npos) {
      double value = std::stod(tap, &used);
      if (used != tap.size()) throw std::invalid_argument(tap);
      return value;
    }
    std::string top = tap.substr(0, slash), bottom = tap.substr(slash + 1);
    double numerator = std::stod(top, &used);
    if (used != top.size()) throw std::invalid_argument(tap);
    double denominator = std::stod(bottom, &used);
    if (used != bottom.size() || denominator == 0) throw std::invalid_argument(tap);
    return numerator / denominator;
  } catch (const std::logic_error&) {
    throw Error("tap " + tap + " is not a fraction of the line (p/q or a decimal)");
  }
}

std::string cell_tag(const std::string& cell) {
  std::string tag = cell.rfind("sg13g2_", 0) == 0 ? cell.substr(7) : cell;
  std::string out;
  for (char c : tag) {
    if (c != '_') out += c;
  }
  return out;
}

std::string slew_tag(double slew_ns) {
  std::string tag = fmt::format("{:g}", slew_ns);
  for (char& c : tag) {
    if (c == '.') c = 'p';
  }
  return tag;
}

std::string format_value(double value) { return fmt::format("{:.9g}", value); }

std::string generator_line(const Case& design, const std::string& comment) {
  return comment + " written by hopdelay cases from " + design.file + "\n";
}

}  // namespace

Case read_case(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read case file " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return parse_case(buffer.str(), path);
}

namespace {

const std::set<std::string> net_keys = {"input_slews_ns", "line", "receivers", "driver"};

// slews, line, receivers and drivers of one net; a missing key is reported at the table's own line
CaseNet parse_net(const toml::table& root, int at, const std::string& source) {
  CaseNet net;
  const auto& slews = array_at(required(root, "input_slews_ns", source, at), "input_slews_ns", source);
  for (const auto& slew : slews) {
    double value = number(slew, "input_slews_ns", source);
    if (!(value > 0)) throw file_error(source, line_of(slew), "an input slew must be positive");
    net.input_slews_ns.push_back(value);
  }
  if (net.input_slews_ns.empty()) throw file_error(source, line_of(slews), "input_slews_ns is empty");

  // line
  const auto& line_node = required(root, "line", source, at);
  const auto& line = table_at(line_node, "line", source);
  int line_no = line_of(line_node);
  refuse_unknown_keys(line, {"resistance_ohm", "capacitance_pf", "segments", "taps"}, source);
  net.line.resistance_ohm = number(required(line, "resistance_ohm", source, line_no), "resistance_ohm", source);
  net.line.capacitance_pf = number(required(line, "capacitance_pf", source, line_no), "capacitance_pf", source);
  const auto& segments = required(line, "segments", source, line_no);
  auto count = segments.value<int64_t>();
  if (!count || *count < 1) throw file_error(source, line_of(segments), "segments must be a positive integer");
  net.line.segments = static_cast<int>(*count);
  if (!(net.line.resistance_ohm >= 0) || !(net.line.capacitance_pf > 0)) {
    throw file_error(source, line_no, "the line needs a resistance of zero or more and a positive capacitance");
  }
  if (net.line.resistance_ohm == 0 && net.line.segments != 1) {
    throw file_error(source, line_no, "a line without resistance is one segment");
  }
  const auto& taps = array_at(required(line, "taps", source, line_no), "taps", source);
  for (const auto& tap : taps) net.line.taps.push_back(text(tap, "taps", source));
  if (net.line.taps.empty()) throw file_error(source, line_of(taps), "taps is empty");
  try {
    tap_nodes(net.line);
  } catch (const Error& e) {
    throw file_error(source, line_of(taps), e.what());
  }

  // receivers
  const auto& receivers_node = required(root, "receivers", source, at);
  const auto& receivers = table_at(receivers_node, "receivers", source);
  const int receivers_at = line_of(receivers_node);
  refuse_unknown_keys(receivers, {"load_pf", "wire_ohm", "wire_pf", "wire_segments"}, source);
  net.receiver_load_pf = number(required(receivers, "load_pf", source, receivers_at), "load_pf", source);
  if (net.receiver_load_pf < 0) throw file_error(source, receivers_at, "load_pf is negative");

  // wire behind every receiver, all three keys or none
  std::string missing;
  int given = 0;
  for (const char* key : {"wire_ohm", "wire_pf", "wire_segments"}) {
    if (receivers.get(key)) {
      ++given;
    } else {
      missing += std::string(missing.empty() ? "" : ", ") + key;
    }
  }
  if (given > 0 && given < 3) {
    throw file_error(source, receivers_at,
                     "a receiver wire needs wire_ohm, wire_pf and wire_segments; missing " + missing);
  }
  if (given == 3) {
    auto positive = [&](const char* key) {
      const toml::node& node = *receivers.get(key);
      double value = number(node, key, source);
      if (!(value > 0) || !std::isfinite(value)) {
        throw file_error(source, line_of(node), std::string(key) + " must be positive");
      }
      return value;
    };
    CaseLine wire;
    wire.resistance_ohm = positive("wire_ohm");
    wire.capacitance_pf = positive("wire_pf");
    const toml::node& wire_segments = *receivers.get("wire_segments");
    auto wire_count = wire_segments.value<int64_t>();
    if (!wire_count || *wire_count < 1 || !wire_segments.is_integer()) {
      throw file_error(source, line_of(wire_segments), "wire_segments must be a positive integer");
    }
    wire.segments = static_cast<int>(*wire_count);
    wire.taps = {"1"};
    net.receiver_wire = wire;
  }

  // drivers
  const auto& drivers = array_at(required(root, "driver", source, at), "driver", source);
  for (const auto& entry : drivers) {
    const auto& table = table_at(entry, "driver", source);
    int driver_at = line_of(entry);
    refuse_unknown_keys(table, {"cell", "input", "output", "side_inputs"}, source);
    CaseDriver driver;
    driver.cell = text(required(table, "cell", source, driver_at), "cell", source);
    driver.input = text(required(table, "input", source, driver_at), "input", source);
    driver.output = text(required(table, "output", source, driver_at), "output", source);
    if (const toml::node* side = table.get("side_inputs")) {
      for (const auto& [pin, level] : table_at(*side, "side_inputs", source)) {
        auto value = level.value<int64_t>();
        if (!value || (*value != 0 && *value != 1)) {
          throw file_error(source, line_of(level), "side input " + std::string(pin.str()) + " must be 0 or 1");
        }
        driver.side_inputs.emplace_back(std::string(pin.str()), static_cast<int>(*value));
      }
    }
    net.drivers.push_back(driver);
  }
  if (net.drivers.empty()) throw file_error(source, at, "no [[driver]]");
  return net;
}

// a net name goes into instance, port and net names of Verilog, SPEF and SDF; an underscore would let
// two nets' stage names meet, so only letters and digits are taken
bool plain_name(const std::string& name) {
  if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0]))) return false;
  return std::all_of(name.begin(), name.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)); });
}

}  // namespace

std::string net_title(const Case& design, const CaseNet& net) {
  return "case " + design.name + (net.name.empty() ? "" : " net " + net.name);
}

Case parse_case(const std::string& content, const std::string& source) {
  toml::table root;
  try {
    root = toml::parse(content, source);
  } catch (const toml::parse_error& e) {
    throw file_error(source, static_cast<int>(e.source().begin.line), std::string(e.description()));
  }
  refuse_unknown_keys(root, {"name", "input_slews_ns", "line", "receivers", "driver", "net"}, source);

  Case design;
  design.file = source;
  design.name = text(required(root, "name", source, 1), "name", source);
  if (design.name.empty()) throw file_error(source, 1, "name is empty");

  // several nets, or the single-line form
  std::vector<int> net_lines;
  if (const toml::node* nets = root.get("net")) {
    for (const auto& [key, value] : root) {
      if (net_keys.count(std::string(key.str()))) {
        throw file_error(source, line_of(value),
                         std::string(key.str()) + " must go inside a [[net]] in a case with nets");
      }
    }
    const auto& entries = array_at(*nets, "net", source);
    if (entries.empty()) throw file_error(source, line_of(*nets), "net is empty");
    std::map<std::string, int> seen;
    for (const auto& entry : entries) {
      const auto& table = table_at(entry, "net", source);
      const int at = line_of(entry);
      refuse_unknown_keys(table, {"name", "input_slews_ns", "line", "receivers", "driver"}, source);
      const std::string name = text(required(table, "name", source, at), "name", source);
      if (!plain_name(name)) {
        throw file_error(source, line_of(*table.get("name")),
                         "net name '" + name + "' must be a letter followed by letters and digits");
      }
      if (auto [first, fresh] = seen.emplace(name, at); !fresh) {
        throw file_error(source, at, fmt::format("net {} appears twice (first at line {})", name, first->second));
      }
      CaseNet net = parse_net(table, at, source);
      net.name = name;
      design.nets.push_back(net);
      net_lines.push_back(at);
    }
  } else {
    design.nets.push_back(parse_net(root, 1, source));
    net_lines.push_back(1);
  }

  // stage names, net by net for the line of a clash
  for (size_t k = 0; k < design.nets.size(); ++k) {
    Case one{design.name, design.file, {design.nets[k]}};
    try {
      case_stages(one);
    } catch (const Error& e) {
      throw file_error(source, net_lines[k], e.what());
    }
  }
  case_stages(design);
  return design;
}

std::vector<int> tap_nodes(const CaseLine& line) {
  std::vector<int> nodes;
  for (const auto& tap : line.taps) {
    double fraction = tap_fraction(tap);
    if (!(fraction > 0) || fraction > 1) throw Error("tap " + tap + " lies outside the line");
    double position = fraction * line.segments;
    double node = std::round(position);
    if (std::fabs(position - node) > 1e-9 * line.segments) {
      throw Error(fmt::format("tap {} is not a node of a line of {} segments", tap, line.segments));
    }
    int index = static_cast<int>(node);
    for (int other : nodes) {
      if (other == index) throw Error("tap " + tap + " repeats node " + std::to_string(index));
    }
    nodes.push_back(index);
  }
  return nodes;
}

LineElements line_elements(const CaseLine& line) {
  LineElements elements;
  const double segment_ohms = line.resistance_ohm / line.segments;
  const double end_pf = line.capacitance_pf / (2.0 * line.segments);

  // a net without resistance holds its capacitance at the driver pin
  if (line.resistance_ohm == 0) {
    elements.capacitors.push_back({0, format_value(line.capacitance_pf)});
    return elements;
  }

  // pi segments: half a segment's capacitance at each of its ends
  for (int k = 1; k <= line.segments; ++k) elements.resistors.push_back({k - 1, k, format_value(segment_ohms)});
  for (int node = 0; node <= line.segments; ++node) {
    bool end = node == 0 || node == line.segments;
    elements.capacitors.push_back({node, format_value(end ? end_pf : 2.0 * end_pf)});
  }
  return elements;
}

double receiver_output_pf(const CaseNet& net) {
  return net.receiver_load_pf + (net.receiver_wire ? net.receiver_wire->capacitance_pf : 0.0);
}

std::vector<double> line_elmore(const CaseLine& line, double pin_farads) {
  const int n = line.segments;
  const double line_c = line.capacitance_pf * 1e-12;
  const double segment_r = line.resistance_ohm / n;
  std::vector<double> node_c(n + 1, line_c / n);
  node_c[0] = node_c[n] = line_c / (2.0 * n);
  for (int node : tap_nodes(line)) node_c[node] += pin_farads;

  std::vector<double> downstream(n + 2, 0.0);
  for (int k = n; k >= 0; --k) downstream[k] = downstream[k + 1] + node_c[k];
  std::vector<double> elmore(n + 1, 0.0);
  for (int k = 1; k <= n; ++k) elmore[k] = elmore[k - 1] + segment_r * downstream[k];
  return elmore;
}

std::vector<Stage> case_stages(const Case& design) {
  std::vector<Stage> stages;
  std::set<std::string> names;
  for (const auto& net : design.nets) {
    const std::vector<int> nodes = tap_nodes(net.line);
    const std::string prefix = net.name.empty() ? "" : net.name + "_";
    for (const auto& driver : net.drivers) {
      for (double slew : net.input_slews_ns) {
        std::string tag = prefix + cell_tag(driver.cell) + "_" + slew_tag(slew);
        if (!names.insert(tag).second) {
          throw Error(net_title(design, net) + " names stage " + tag + " twice (same cell and input slew)");
        }
        Stage stage;
        stage.net = &net;
        stage.driver = &driver;
        stage.input_slew_ns = slew;
        stage.input_port = "in_" + tag;
        stage.instance = "d_" + tag;
        stage.line_net = "w_" + tag;
        for (size_t k = 0; k < nodes.size(); ++k) {
          std::string index = std::to_string(k + 1);
          stage.receivers.push_back({"r_" + tag + "_" + index, "o_" + tag + "_" + index, nodes[k]});
        }
        stages.push_back(stage);
      }
    }
  }
  return stages;
}

std::string case_verilog(const Case& design) {
  std::vector<Stage> stages = case_stages(design);
  std::string out = generator_line(design, "//");

  std::string ports;
  for (size_t i = 0; i < stages.size(); ++i) ports += (i ? ", " : "") + stages[i].input_port;
  out += "module " + design.name + " (" + ports + ");\n";
  for (const auto& stage : stages) out += "  input " + stage.input_port + ";\n";
  for (const auto& stage : stages) {
    out += "  wire " + stage.line_net + ";\n";
    for (const auto& receiver : stage.receivers) out += "  wire " + receiver.load_net + ";\n";
  }

  auto instance = [](const Stage& stage, const std::string& name, const std::string& input_net,
                     const std::string& output_net) {
    std::string pins = "." + stage.driver->input + "(" + input_net + ")";
    for (const auto& [pin, level] : stage.driver->side_inputs) pins += ", ." + pin + "(1'b" + std::to_string(level) + ")";
    pins += ", ." + stage.driver->output + "(" + output_net + ")";
    return "  " + stage.driver->cell + " " + name + " (" + pins + ");\n";
  };
  for (const auto& stage : stages) {
    out += instance(stage, stage.instance, stage.input_port, stage.line_net);
    for (const auto& receiver : stage.receivers) {
      out += instance(stage, receiver.instance, stage.line_net, receiver.load_net);
    }
  }
  out += "endmodule\n";
  return out;
}

std::string case_spef(const Case& design) {
  std::vector<Stage> stages = case_stages(design);

  // name map: ports and their nets share an entry
  std::vector<std::string> names;
  auto map_name = [&names](const std::string& name) {
    names.push_back(name);
    return "*" + std::to_string(names.size());
  };
  struct Mapped {
    std::string port, instance, line;
    std::vector<std::string> receivers, loads;
  };
  std::vector<Mapped> mapped;
  for (const auto& stage : stages) {
    Mapped entry;
    entry.port = map_name(stage.input_port);
    entry.instance = map_name(stage.instance);
    entry.line = map_name(stage.line_net);
    for (const auto& receiver : stage.receivers) {
      entry.receivers.push_back(map_name(receiver.instance));
      entry.loads.push_back(map_name(receiver.load_net));
    }
    mapped.push_back(entry);
  }

  std::string out = generator_line(design, "//");
  out += "*SPEF \"IEEE 1481-1998\"\n";
  out += "*DESIGN \"" + design.name + "\"\n";
  out += "*DATE \"\"\n";
  out += "*VENDOR \"hopdelay\"\n";
  out += "*PROGRAM \"hopdelay cases\"\n";
  out += "*VERSION \"1\"\n";
  out += "*DESIGN_FLOW \"PIN_CAP NONE\"\n";
  out += "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n";
  out += "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";

  out += "*NAME_MAP\n";
  for (size_t i = 0; i < names.size(); ++i) out += "*" + std::to_string(i + 1) + " " + names[i] + "\n";
  out += "\n*PORTS\n";
  for (const auto& entry : mapped) out += entry.port + " I\n";

  for (size_t s = 0; s < stages.size(); ++s) {
    const Stage& stage = stages[s];
    const Mapped& entry = mapped[s];
    const CaseLine& line = stage.net->line;
    const LineElements elements = line_elements(line);
    const std::string load_pf = format_value(stage.net->receiver_load_pf);
    const std::string& input = stage.driver->input;
    const std::string& output = stage.driver->output;

    // the line: pins sit on their nodes, inner nodes are net:k
    std::vector<std::string> node_names;
    for (int k = 0; k <= line.segments; ++k) node_names.push_back(entry.line + ":" + std::to_string(k));
    node_names[0] = entry.instance + ":" + output;
    for (size_t r = 0; r < stage.receivers.size(); ++r) {
      node_names[stage.receivers[r].node] = entry.receivers[r] + ":" + input;
    }

    out += "\n*D_NET " + entry.line + " " + format_value(line.capacitance_pf) + "\n";
    out += "*CONN\n";
    out += "*I " + entry.instance + ":" + output + " O *D " + stage.driver->cell + "\n";
    for (size_t r = 0; r < stage.receivers.size(); ++r) out += "*I " + entry.receivers[r] + ":" + input + " I\n";
    out += "*CAP\n";
    int id = 1;
    for (const auto& capacitor : elements.capacitors) {
      out += std::to_string(id++) + " " + node_names[capacitor.node] + " " + capacitor.picofarads + "\n";
    }
    if (!elements.resistors.empty()) out += "*RES\n";
    id = 1;
    for (const auto& resistor : elements.resistors) {
      out += std::to_string(id++) + " " + node_names[resistor.from] + " " + node_names[resistor.to] + " " +
             resistor.ohms + "\n";
    }
    out += "*END\n";

    // receiver loads, capacitor-only or at the far end of a wire
    for (size_t r = 0; r < stage.receivers.size(); ++r) {
      std::string pin = entry.receivers[r] + ":" + output;
      const auto& wire = stage.net->receiver_wire;
      if (!wire) {
        out += "\n*D_NET " + entry.loads[r] + " " + load_pf + "\n";
        out += "*CONN\n*I " + pin + " O *D " + stage.driver->cell + "\n";
        out += "*CAP\n1 " + pin + " " + load_pf + "\n";
        out += "*END\n";
        continue;
      }
      const LineElements wire_elements = line_elements(*wire);
      std::vector<std::string> wire_nodes;
      for (int k = 0; k <= wire->segments; ++k) wire_nodes.push_back(entry.loads[r] + ":" + std::to_string(k));
      wire_nodes[0] = pin;

      out += "\n*D_NET " + entry.loads[r] + " " + format_value(receiver_output_pf(*stage.net)) + "\n";
      out += "*CONN\n*I " + pin + " O *D " + stage.driver->cell + "\n";
      out += "*CAP\n";
      int id = 1;
      for (const auto& capacitor : wire_elements.capacitors) {
        out += std::to_string(id++) + " " + wire_nodes[capacitor.node] + " " + capacitor.picofarads + "\n";
      }
      out += std::to_string(id) + " " + wire_nodes.back() + " " + load_pf + "\n";
      out += "*RES\n";
      id = 1;
      for (const auto& resistor : wire_elements.resistors) {
        out += std::to_string(id++) + " " + wire_nodes[resistor.from] + " " + wire_nodes[resistor.to] + " " +
               resistor.ohms + "\n";
      }
      out += "*END\n";
    }
  }
  return out;
}

std::string case_sdc(const Case& design) {
  std::string out = generator_line(design, "#");
  for (const auto& stage : case_stages(design)) {
    out += "set_input_transition " + format_value(stage.input_slew_ns) + " [get_ports " + stage.input_port + "]\n";
  }
  return out;
}

namespace {

struct Range {
  double low = 0;
  double high = 0;
  bool contains(double value) const { return value >= low * (1 - 1e-9) && value <= high * (1 + 1e-9); }
};

void narrow(std::optional<Range>& range, const std::vector<double>& index) {
  if (index.empty()) return;
  if (!range) {
    range = Range{index.front(), index.back()};
  } else {
    range->low = std::max(range->low, index.front());
    range->high = std::min(range->high, index.back());
  }
}

}  // namespace

std::vector<std::string> check_case_against_library(const Case& design, const Library& library) {
  std::vector<std::string> problems;
  const LibraryHeader& header = library.header;
  const double derate = header.slew_derate > 0 ? header.slew_derate : 1.0;

  for (const auto& stage : case_stages(design)) {
    const CaseDriver& driver = *stage.driver;
    const CaseLine& line = stage.net->line;
    const std::vector<int> nodes = tap_nodes(line);
    const std::string where = "case " + design.name + " stage " + stage.instance;
    const Cell* cell = library.cell(driver.cell);
    const Pin* input = cell ? cell->pin(driver.input) : nullptr;
    const Pin* output = cell ? cell->pin(driver.output) : nullptr;
    if (!cell || !input || !output) {
      problems.push_back(where + ": " + library.name + " has no " + driver.cell + " with pins " + driver.input +
                         " and " + driver.output);
      continue;
    }

    // the common index range of every table of the arc
    std::optional<Range> slews, loads;
    int arcs = 0;
    for (const auto& arc : output->timing) {
      if (arc.related_pin != driver.input) continue;
      ++arcs;
      for (const Table2* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
        if (table->empty()) continue;
        narrow(slews, table->index_1);
        narrow(loads, table->index_2);
      }
    }
    if (!arcs || !slews || !loads) {
      problems.push_back(where + ": " + driver.cell + " has no tables for " + driver.input + " -> " + driver.output);
      continue;
    }

    // total capacitance: line plus receiver pins; it is the largest value Ceff can take
    const double line_c = line.capacitance_pf * 1e-12;
    const double pin_c = input->capacitance;
    const double total_c = line_c + pin_c * static_cast<double>(nodes.size());
    const double input_slew = stage.input_slew_ns * 1e-9;
    bool inside = true;
    if (!slews->contains(input_slew)) {
      problems.push_back(fmt::format("{}: input slew {:g} ns lies outside the slew index {:g} .. {:g} ns", where,
                                     stage.input_slew_ns, slews->low * 1e9, slews->high * 1e9));
      inside = false;
    }
    if (!loads->contains(total_c)) {
      problems.push_back(fmt::format("{}: Ceff up to the total {:.4g} pF lies outside the load index {:g} .. {:g} pF",
                                     where, total_c * 1e12, loads->low * 1e12, loads->high * 1e12));
      inside = false;
    }

    // every receiver is the driver's own cell, so its output net meets the same load index
    const double output_c = receiver_output_pf(*stage.net) * 1e-12;
    if (!loads->contains(output_c)) {
      problems.push_back(fmt::format("{}: receiver output net of {:.4g} pF lies outside the load index {:g} .. {:g} pF",
                                     where, output_c * 1e12, loads->low * 1e12, loads->high * 1e12));
    }
    if (!inside) continue;

    const std::vector<double> elmore = line_elmore(line, pin_c);

    // sink slew: driver ramp and the line's single-pole 20-80% time ln(4)*Elmore, root sum of squares
    for (const auto& arc : output->timing) {
      if (arc.related_pin != driver.input) continue;
      for (const Table2* table : {&arc.rise_transition, &arc.fall_transition}) {
        if (table->empty()) continue;
        const double driver_slew = derate * lookup(*table, input_slew, total_c);
        for (size_t r = 0; r < nodes.size(); ++r) {
          const double line_slew = std::log(4.0) * elmore[nodes[r]];
          const double sink_slew = std::sqrt(driver_slew * driver_slew + line_slew * line_slew) / derate;
          if (!slews->contains(sink_slew)) {
            problems.push_back(fmt::format(
                "{}: predicted slew {:.4g} ns at {} lies outside the receiver's slew index {:g} .. {:g} ns", where,
                sink_slew * 1e9, stage.sink(stage.receivers[r]), slews->low * 1e9, slews->high * 1e9));
          }
        }
      }
    }
  }
  return problems;
}

}  // namespace hop
