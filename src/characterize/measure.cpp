#include <fmt/format.h>

#include <cmath>
#include <regex>
#include <set>
#include <sstream>

#include "characterize/characterize.h"
#include "util/error.h"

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

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> list;
  std::string word;
  while (in >> word) list.push_back(word);
  return list;
}

}  // namespace

std::vector<PointResult> parse_points(const std::string& output, size_t count, const std::string& job) {
  std::vector<PointResult> results(count);
  std::vector<bool> seen(count, false);
  std::istringstream in(output);
  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    auto list = words(line);
    if (list.empty() || list[0] != "point") continue;
    std::string where = fmt::format("job {} output line {}", job, line_number);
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

DcResult parse_dc(const std::string& output, const DcGrid& grid, const std::string& job) {
  size_t n_in = grid.input.size(), n_out = grid.output.size();
  DcResult result;
  result.current.input_voltage = grid.input;
  result.current.output_voltage = grid.output;
  result.current.current.assign(n_in * n_out, 0);
  std::vector<bool> seen(n_in * n_out, false);
  bool miller_rise = false, miller_fall = false;

  std::istringstream in(output);
  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    auto list = words(line);
    if (list.empty()) continue;
    std::string where = fmt::format("job {} output line {}", job, line_number);
    if (list[0] == "miller") {
      bool rise = list.size() > 1 && list[1] == "rise";
      if (list.size() != 3 || (!rise && list[1] != "fall")) {
        throw Error(fmt::format("{}: garbled Miller line '{}'", where, line));
      }
      double& charge = rise ? result.miller_charge_rise : result.miller_charge_fall;
      bool& seen_line = rise ? miller_rise : miller_fall;
      if (!number(list[2], charge)) {
        throw Error(fmt::format("{}: garbled Miller line '{}'", where, line));
      }
      if (seen_line) throw Error(fmt::format("{}: the Miller {} line is reported twice", where, list[1]));
      seen_line = true;
      continue;
    }
    if (list[0] != "dc") continue;
    double v[4];
    if (list.size() != 5) throw Error(fmt::format("{}: garbled DC line '{}'", where, line));
    for (int k = 0; k < 4; ++k) {
      if (!number(list[1 + k], v[k])) throw Error(fmt::format("{}: garbled DC line '{}'", where, line));
    }
    if (v[0] < 0 || v[0] != std::floor(v[0]) || v[0] >= static_cast<double>(n_in * n_out)) {
      throw Error(fmt::format("{}: DC index {} is outside the {}x{} sweep", where, v[0], n_in, n_out));
    }
    // the input is the inner sweep
    size_t k = static_cast<size_t>(v[0]);
    size_t i = k % n_in, j = k / n_in;
    if (std::abs(v[1] - grid.input[i]) > 1e-4 || std::abs(v[2] - grid.output[j]) > 1e-4) {
      throw Error(fmt::format("{}: DC point {} is at ({}, {}) V, expected ({}, {}) V", where, k, v[1], v[2],
                              grid.input[i], grid.output[j]));
    }
    if (seen[k]) throw Error(fmt::format("{}: DC point {} is reported twice", where, k));
    seen[k] = true;
    result.current.current[i * n_out + j] = v[3];
  }
  for (size_t k = 0; k < seen.size(); ++k) {
    if (!seen[k]) throw Error(fmt::format("job {}: DC point {} has no line", job, k));
  }
  if (!miller_rise || !miller_fall) throw Error(fmt::format("job {}: a Miller line is missing", job));
  return result;
}

double charge_capacitance(double charge, double swing) {
  if (swing <= 0) throw Error("charge over swing needs a positive swing");
  return std::abs(charge) / swing;
}

MillerCap edge_capacitances(const PointResult& result, double vdd) {
  // the source delivers charge into the pin on the rising edge, so its own current integrates negative
  if (result.charge_rise >= 0 || result.charge_fall <= 0) {
    throw Error(fmt::format("input charge of the wrong sign ({:g} C rising, {:g} C falling)", result.charge_rise,
                            result.charge_fall));
  }
  return {charge_capacitance(result.charge_rise, vdd), charge_capacitance(result.charge_fall, vdd)};
}

double worst(double a, double b) { return a > b ? a : b; }

}  // namespace hop
