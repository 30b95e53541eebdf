#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <toml++/toml.hpp>

#include "characterize/characterize.h"
#include "util/error.h"

namespace hop {

bool exceeds(double table, double simulated, const Tolerance& tolerance) {
  return excess(table, simulated, tolerance) > 1;
}

double excess(double table, double simulated, const Tolerance& tolerance) {
  double allowance = std::max(tolerance.fraction * std::abs(simulated), tolerance.floor);
  return std::abs(table - simulated) / allowance;
}

double grid_round(double value, double unit) {
  double scaled = std::stod(fmt::format("{:.6g}", value / unit));
  return scaled * unit;
}

namespace {

double midpoint(double a, double b, double unit) { return grid_round(0.5 * (a + b), unit); }

}  // namespace

std::vector<Midpoint> midpoints(const Grid& grid) {
  std::vector<Midpoint> list;
  const auto& s = grid.slews;
  const auto& c = grid.loads;
  for (size_t i = 0; i + 1 < s.size(); ++i) {
    double slew = midpoint(s[i], s[i + 1], 1e-9);
    for (size_t j = 0; j < c.size(); ++j) list.push_back({{slew, c[j]}, static_cast<int>(i), -1});
  }
  for (size_t j = 0; j + 1 < c.size(); ++j) {
    double load = midpoint(c[j], c[j + 1], 1e-12);
    for (size_t i = 0; i < s.size(); ++i) list.push_back({{s[i], load}, -1, static_cast<int>(j)});
  }
  for (size_t i = 0; i + 1 < s.size(); ++i) {
    for (size_t j = 0; j + 1 < c.size(); ++j) {
      list.push_back({{midpoint(s[i], s[i + 1], 1e-9), midpoint(c[j], c[j + 1], 1e-12)}, static_cast<int>(i),
                      static_cast<int>(j)});
    }
  }
  return list;
}

Grid refine_grid(const Grid& grid, const std::vector<Midpoint>& checked, const std::vector<double>& excesses,
                 const RefineLimits& limits) {
  if (checked.size() != excesses.size()) throw Error("refine_grid: one excess is needed for every midpoint");

  // worst excess seen on each interval of each axis
  std::map<int, double> slew_worst, load_worst;
  for (size_t k = 0; k < checked.size(); ++k) {
    if (excesses[k] <= 1) continue;
    const auto& m = checked[k];
    if (m.slew_interval >= 0) slew_worst[m.slew_interval] = std::max(slew_worst[m.slew_interval], excesses[k]);
    if (m.load_interval >= 0) load_worst[m.load_interval] = std::max(load_worst[m.load_interval], excesses[k]);
  }

  auto grow = [](const std::vector<double>& axis, const std::map<int, double>& worst, size_t limit, double unit) {
    std::vector<std::pair<double, int>> order;
    for (const auto& [interval, value] : worst) order.push_back({value, interval});
    std::sort(order.begin(), order.end(), [](const auto& a, const auto& b) {
      return a.first != b.first ? a.first > b.first : a.second < b.second;
    });
    std::vector<double> result = axis;
    for (const auto& [value, interval] : order) {
      if (result.size() >= limit) break;
      double mid = midpoint(axis[interval], axis[interval + 1], unit);
      if (mid <= axis[interval] || mid >= axis[interval + 1]) continue;
      result.push_back(mid);
    }
    std::sort(result.begin(), result.end());
    return result;
  };

  Grid next;
  next.slews = grow(grid.slews, slew_worst, limits.max_slews, 1e-9);
  next.loads = grow(grid.loads, load_worst, limits.max_loads, 1e-12);
  return next;
}

Grid initial_grid() {
  Grid grid;
  for (double ns : {0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 20.0, 40.0, 70.0, 120.0, 200.0}) grid.slews.push_back(ns * 1e-9);
  for (double pf : {0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 12.0}) grid.loads.push_back(pf * 1e-12);
  return grid;
}

namespace {

std::vector<double> axis(const toml::table& arc, const char* key, double unit, const std::string& where) {
  const auto* array = arc[key].as_array();
  if (!array) throw Error(fmt::format("{}: arc has no {}", where, key));
  std::vector<double> values;
  for (const auto& node : *array) {
    auto value = node.value<double>();
    if (!value) throw Error(fmt::format("{}: {} holds a value that is not a number", where, key));
    values.push_back(*value * unit);
  }
  if (values.size() < 2) throw Error(fmt::format("{}: {} needs at least two points", where, key));
  for (size_t i = 0; i < values.size(); ++i) {
    if (values[i] <= 0) throw Error(fmt::format("{}: {} holds a value that is not positive", where, key));
    if (i && values[i] <= values[i - 1]) throw Error(fmt::format("{}: {} is not increasing", where, key));
  }
  return values;
}

std::string numbers(const std::vector<double>& values, double unit) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + fmt::format("{:.6g}", values[i] / unit);
  return text;
}

}  // namespace

std::vector<ArcGrid> read_grid_file(const std::filesystem::path& file) {
  if (!std::filesystem::exists(file)) {
    throw Error(fmt::format("{}: grid file is missing (make grids writes it with hopdelay characterize --refine)",
                            file.string()));
  }
  toml::table root;
  try {
    root = toml::parse_file(file.string());
  } catch (const toml::parse_error& e) {
    throw file_error(file.string(), static_cast<int>(e.source().begin.line), std::string(e.description()));
  }
  const auto* arcs = root["arc"].as_array();
  if (!arcs || arcs->empty()) throw Error(fmt::format("{}: no [[arc]] in the grid file", file.string()));
  std::vector<ArcGrid> list;
  for (const auto& node : *arcs) {
    const auto* arc = node.as_table();
    int line = static_cast<int>(node.source().begin.line);
    std::string where = fmt::format("{}:{}", file.string(), line);
    if (!arc) throw Error(where + ": [[arc]] is not a table");
    ArcGrid grid;
    grid.related_pin = arc->get("related_pin") ? (*arc)["related_pin"].value_or(std::string()) : "";
    grid.pin = (*arc)["pin"].value_or(std::string());
    grid.when = (*arc)["when"].value_or(std::string());
    if (grid.related_pin.empty() || grid.pin.empty()) throw Error(where + ": arc needs related_pin and pin");
    grid.grid.slews = axis(*arc, "input_slew_ns", 1e-9, where);
    grid.grid.loads = axis(*arc, "load_pf", 1e-12, where);
    list.push_back(grid);
  }
  return list;
}

void write_grid_file(const std::filesystem::path& file, const std::vector<ArcGrid>& arcs, const std::string& command,
                     const std::string& note) {
  std::filesystem::create_directories(file.parent_path());
  std::ofstream out(file);
  if (!out) throw Error("cannot write " + file.string());
  out << "# generated by " << command << "\n";
  if (!note.empty()) out << "# " << note << "\n";
  for (const auto& arc : arcs) {
    out << "\n[[arc]]\n";
    out << "related_pin = \"" << arc.related_pin << "\"\n";
    out << "pin = \"" << arc.pin << "\"\n";
    out << "when = \"" << arc.when << "\"\n";
    out << "input_slew_ns = [" << numbers(arc.grid.slews, 1e-9) << "]\n";
    out << "load_pf = [" << numbers(arc.grid.loads, 1e-12) << "]\n";
  }
  if (!out) throw Error("cannot write " + file.string());
}

}  // namespace hop
