#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

#include "characterize/characterize.h"
#include "util/error.h"
#include "util/text.h"

namespace hop {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source) {
  static const std::regex placeholder("@([A-Z][A-Z0-9_]*)@");
  std::string out;
  std::set<std::string> used;
  auto begin = std::sregex_iterator(text.begin(), text.end(), placeholder);
  size_t last = 0;
  for (auto it = begin; it != std::sregex_iterator(); ++it) {
    const auto& match = *it;
    auto found = values.find(match[1].str());
    if (found == values.end()) throw Error(fmt::format("{}: placeholder @{}@ has no value", source, match[1].str()));
    out += text.substr(last, match.position() - last);
    out += found->second;
    used.insert(found->first);
    last = match.position() + match.length();
  }
  out += text.substr(last);
  for (const auto& [name, value] : values) {
    if (!used.count(name)) throw Error(fmt::format("{}: has no placeholder @{}@", source, name));
  }
  return out;
}

namespace {

bool number(const std::string& word, double& value) {
  try {
    size_t used = 0;
    value = std::stod(word, &used);
    return used == word.size() && std::isfinite(value);
  } catch (const std::exception&) {
    return false;
  }
}

// the lines of a session's output that start with one of the keys, with their words and their place
struct OutputLine {
  std::string text;
  std::vector<std::string> fields;
  std::string where;
};

std::vector<OutputLine> output_lines(const std::string& output, const std::string& job,
                                     std::initializer_list<const char*> keys) {
  std::vector<OutputLine> lines;
  std::istringstream in(output);
  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    auto list = words(line);
    if (list.empty() || std::find(keys.begin(), keys.end(), list[0]) == keys.end()) continue;
    lines.push_back({line, list, fmt::format("job {} output line {}", job, line_number)});
  }
  return lines;
}

}  // namespace

std::vector<PointResult> parse_points(const std::string& output, size_t count, const std::string& job) {
  std::vector<PointResult> results(count);
  std::vector<bool> seen(count, false);
  for (const auto& [line, list, where] : output_lines(output, job, {"point"})) {
    double index = 0;
    if (list.size() != 8 || !number(list[1], index) || index < 0 || index >= static_cast<double>(count) ||
        index != std::floor(index)) {
      throw Error(fmt::format("{}: garbled point line '{}'", where, line));
    }
    double v[6];
    for (int k = 0; k < 6; ++k) {
      if (!number(list[2 + k], v[k])) throw Error(fmt::format("{}: garbled point line '{}'", where, line));
    }
    size_t i = static_cast<size_t>(index);
    if (seen[i]) throw Error(fmt::format("{}: point {} is reported twice", where, i));
    if (v[2] <= 0 || v[3] <= 0) throw Error(fmt::format("{}: point {} has a transition that is not positive", where, i));
    seen[i] = true;
    results[i] = {v[0], v[1], v[2], v[3], v[4], v[5]};
  }
  for (size_t i = 0; i < count; ++i) {
    if (!seen[i]) throw Error(fmt::format("job {}: point {} has no measurement line", job, i));
  }
  return results;
}

namespace {

// where a swept voltage lies on an index: the value within 0.1 mV of it, or the index's size for none
size_t index_position(const std::vector<double>& index, double voltage) {
  constexpr double kTolerance = 1e-4;
  size_t upper = static_cast<size_t>(std::lower_bound(index.begin(), index.end(), voltage) - index.begin());
  for (size_t k : {upper, upper - 1}) {
    if (k < index.size() && std::abs(index[k] - voltage) <= kTolerance) return k;
  }
  return index.size();
}

}  // namespace

namespace {

// "KEY V_IN V_OUT VALUE" lines of one stage session, each placed by its voltages, every point exactly once
std::vector<double> grid_lines(const std::string& output, const DcGrid& grid, const std::string& job,
                               const char* key, const char* what) {
  size_t n_in = grid.input.size(), n_out = grid.output.size();
  std::vector<double> values(n_in * n_out, 0);
  std::vector<bool> seen(n_in * n_out, false);

  for (const auto& [line, list, where] : output_lines(output, job, {key})) {
    double v[3];
    if (list.size() != 4) throw Error(fmt::format("{}: garbled {} line '{}'", where, key, line));
    for (int k = 0; k < 3; ++k) {
      if (!number(list[1 + k], v[k])) throw Error(fmt::format("{}: garbled {} line '{}'", where, key, line));
    }
    // the sweeps come in runs of equal steps, so each point is placed by its voltages
    size_t i = index_position(grid.input, v[0]);
    size_t j = index_position(grid.output, v[1]);
    if (i == n_in || j == n_out) {
      throw Error(
          fmt::format("{}: {} point at ({}, {}) V is not on the {}x{} index", where, what, v[0], v[1], n_in, n_out));
    }
    size_t k = i * n_out + j;
    if (seen[k]) throw Error(fmt::format("{}: {} point at ({}, {}) V is reported twice", where, what, v[0], v[1]));
    seen[k] = true;
    values[k] = v[2];
  }
  for (size_t k = 0; k < seen.size(); ++k) {
    if (!seen[k]) {
      throw Error(fmt::format("job {}: {} point at ({}, {}) V has no line", job, what, grid.input[k / n_out],
                              grid.output[k % n_out]));
    }
  }
  return values;
}

}  // namespace

DcCurrent parse_dc_sweep(const std::string& output, const DcGrid& grid, const std::string& job) {
  DcCurrent result;
  result.input_voltage = grid.input;
  result.output_voltage = grid.output;
  result.current = grid_lines(output, grid, job, "dc", "DC");
  return result;
}

PinCharge parse_pin_charge(const std::string& output, const DcGrid& grid, const std::string& job) {
  PinCharge result;
  result.input_voltage = grid.input;
  result.output_voltage = grid.output;
  result.charge = grid_lines(output, grid, job, "pin", "pin charge");
  return result;
}

double pin_charge_miller(const PinCharge& charge, double input, double output) {
  const double probe = 1e-4;
  return -(charge.at(input, output + probe) - charge.at(input, output - probe)) / (2 * probe);
}

double pin_charge_swing(const PinCharge& charge, double vdd) {
  return (charge.at(vdd, 0) - charge.at(0, vdd)) / vdd;
}

std::string check_pin_miller(const PinCharge& charge, double v_switch, double vdd, double miller_fall,
                             double miller_rise, const std::string& what) {
  const double miller = pin_charge_miller(charge, v_switch, 0.5 * vdd);
  for (double small_signal : {miller_fall, miller_rise}) {
    if (!capacitance_agrees(small_signal, miller)) {
      throw Error(fmt::format("{}: the pin charge table's Miller share {:.4g} fF differs from the small-signal "
                              "{:.4g} fF by more than 10%", what, miller * 1e15, small_signal * 1e15));
    }
  }
  return fmt::format("{}: pin charge {:.4g} fC over the swing, Miller share {:.4g} fF at the switching bias\n", what,
                     pin_charge_swing(charge, vdd) * vdd * 1e15, miller * 1e15);
}

void check_pin_swing(const PinCharge& charge, double vdd, double rise, double fall, const std::string& what) {
  const double swing = pin_charge_swing(charge, vdd);
  for (double measured : {rise, fall}) {
    if (!capacitance_agrees(measured, swing, 0.02)) {
      throw Error(fmt::format("{}: the pin charge table holds {:.4g} fF over the swing against {:.4g} fF from the "
                              "transient", what, swing * 1e15, measured * 1e15));
    }
  }
}

double switching_input(const DcCurrent& current, double output, const std::string& what) {
  const auto& x = current.input_voltage;
  const auto& y = current.output_voltage;
  if (x.size() < 2 || y.empty() || current.current.size() != x.size() * y.size()) {
    throw Error(what + ": the DC table is incomplete");
  }
  if (!(output >= y.front() && output <= y.back())) {
    throw Error(fmt::format("{}: output {} V lies outside the DC table ({} to {} V)", what, output, y.front(),
                            y.back()));
  }
  std::vector<double> row;
  for (double v : x) {
    row.push_back(current.at(v, output));
    if (!std::isfinite(row.back())) throw Error(fmt::format("{}: the DC current at {} V is not a number", what, v));
  }

  // the surface is linear in the input between grid points, so a zero lies at a grid point or inside
  // an interval whose ends differ in sign
  std::vector<double> zeros;
  for (size_t k = 0; k < x.size(); ++k) {
    if (row[k] == 0) zeros.push_back(x[k]);
    if (k + 1 < x.size() && row[k] * row[k + 1] < 0) {
      zeros.push_back(x[k] + (x[k + 1] - x[k]) * row[k] / (row[k] - row[k + 1]));
    }
  }
  if (zeros.size() != 1) {
    throw Error(fmt::format("{}: the DC current at output {} V has {} zeros along the input, not one", what, output,
                            zeros.size()));
  }
  return zeros.front();
}

BiasRun parse_bias_run(const std::string& output, const std::string& job) {
  BiasRun result;
  std::array<bool, 2> seen_ac{false, false};
  std::array<bool, 2> seen_charge{false, false};

  for (const auto& [line, list, where] : output_lines(output, job, {"ac", "charge"})) {
    bool ac = list[0] == "ac";
    size_t fields = ac ? 5 : 6;
    if (list.size() != fields || (list[1] != "rise" && list[1] != "fall")) {
      throw Error(fmt::format("{}: garbled {} line '{}'", where, list[0], line));
    }
    double v[4];
    for (size_t k = 2; k < fields; ++k) {
      if (!number(list[k], v[k - 2])) throw Error(fmt::format("{}: garbled {} line '{}'", where, list[0], line));
    }
    size_t edge = list[1] == "rise" ? 1 : 0;
    auto& seen = ac ? seen_ac : seen_charge;
    if (seen[edge]) throw Error(fmt::format("{}: the {} {} line is reported twice", where, list[1], list[0]));
    seen[edge] = true;
    if (ac) {
      result.small_signal[edge] = {v[0], v[1], v[2]};
    } else {
      result.charge[edge] = {v[0], v[1], v[2], v[3]};
    }
  }
  for (size_t edge = 0; edge < 2; ++edge) {
    const char* name = edge ? "rise" : "fall";
    if (!seen_ac[edge]) throw Error(fmt::format("job {}: the {} ac line is missing", job, name));
    if (!seen_charge[edge]) throw Error(fmt::format("job {}: the {} charge line is missing", job, name));
  }
  return result;
}

EdgeCapacitance bias_capacitance(const SmallSignal& sample, const std::string& what) {
  EdgeCapacitance figures{sample.input, sample.self - sample.input - sample.next, sample.self};
  if (figures.miller < 0 || figures.node < 0) {
    throw Error(fmt::format("{}: negative capacitance ({:.4g} F Miller, {:.4g} F to ground)", what, figures.miller,
                            figures.node));
  }
  return figures;
}

EdgeCapacitance charge_step_capacitance(const PushCharge& charge, double swing) {
  if (swing == 0) throw Error("a charge step needs a swing");
  // the output source delivers the node's charge, so its own current integrates against the swing
  double self = -charge.output / swing;
  double input = charge.input / swing;
  double next = charge.next / swing;
  return {input, self - input - next, self};
}

double ground_capacitance(double self, double own_miller, double next_miller, const std::string& what) {
  double ground = self - own_miller - next_miller;
  if (ground < 0) {
    throw Error(fmt::format("{}: the Miller capacitances ({:.4g} F and {:.4g} F) exceed the node's {:.4g} F", what,
                            own_miller, next_miller, self));
  }
  return ground;
}

void assign_node_capacitances(std::vector<StageModel>& stages, const std::vector<std::array<double, 2>>& self,
                              const std::string& cell, std::string& log) {
  if (self.size() != stages.size()) {
    throw Error(fmt::format("{}: {} whole node capacitances for {} stages", cell, self.size(), stages.size()));
  }

  // the next stage's Miller capacitance is the share of a node's own capacitance that the model
  // couples to the next node, and edges alternate along the chain
  for (size_t k = 0; k < stages.size(); ++k) {
    for (int edge = 0; edge < 2; ++edge) {
      bool rising = edge == 1;
      double onward = k + 1 < stages.size() ? stages[k + 1].miller(!rising) : 0;
      std::string what = fmt::format("{} stage {} {}", cell, k + 1, rising ? "rise" : "fall");
      double ground = ground_capacitance(self[k][edge], stages[k].miller(rising), onward, what);
      (rising ? stages[k].node_cap_rise : stages[k].node_cap_fall) = ground;
      log += fmt::format("{}: node {:.4g} fF to ground with the next stage's Miller {:.4g} fF\n", what,
                         ground * 1e15, onward * 1e15);
    }
  }
}

bool capacitance_agrees(double small_signal, double charge_step, double fraction) {
  return std::abs(charge_step - small_signal) <= fraction * std::abs(small_signal);
}

double charge_capacitance(double charge, double swing) {
  if (swing <= 0) throw Error("charge over swing needs a positive swing");
  return std::abs(charge) / swing;
}

InputCapacitance edge_capacitances(const PointResult& result, double vdd) {
  // the source delivers charge into the pin on the rising edge, so its own current integrates negative
  if (result.charge_rise >= 0 || result.charge_fall <= 0) {
    throw Error(fmt::format("input charge of the wrong sign ({:g} C rising, {:g} C falling)", result.charge_rise,
                            result.charge_fall));
  }
  return {charge_capacitance(result.charge_rise, vdd), charge_capacitance(result.charge_fall, vdd)};
}

double worst(double a, double b) { return a > b ? a : b; }

}  // namespace hop
