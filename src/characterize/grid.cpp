#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <optional>
#include <set>
#include <sstream>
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

MidpointCheck check_midpoints(const std::array<Table2, 4>& tables, const std::vector<Midpoint>& midpoints,
                              const std::vector<PointResult>& measured, const Tolerance& tolerance) {
  if (midpoints.size() != measured.size()) throw Error("midpoint check: one result is needed for every midpoint");
  static const char* names[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  MidpointCheck check;
  for (size_t m = 0; m < midpoints.size(); ++m) {
    const auto& p = midpoints[m].point;
    const auto& r = measured[m];
    double figures[4] = {r.cell_rise, r.cell_fall, r.rise_transition, r.fall_transition};
    double largest = 0;
    for (int k = 0; k < 4; ++k) {
      if (!std::isfinite(figures[k])) throw Error("midpoint check: a figure is not a number");
      double table = lookup(tables[k], p.slew, p.load);
      double x = excess(table, figures[k], tolerance);
      largest = std::max(largest, x);
      if (x > check.worst) {
        check.worst = x;
        check.worst_text = fmt::format("{} at {:g} ns, {:g} pF: table {:.4g} ns, ngspice {:.4g} ns", names[k],
                                       p.slew * 1e9, p.load * 1e12, table * 1e9, figures[k] * 1e9);
      }
    }
    if (largest > 1) ++check.failing;
  }
  return check;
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

std::vector<double> candidate_axis(double low, double high, double unit) {
  if (!(low > 0) || !(high > low)) {
    throw Error(fmt::format("candidate axis: range {:g} .. {:g} is not increasing and positive", low / unit,
                            high / unit));
  }
  static const double r10[] = {1, 1.25, 1.6, 2, 2.5, 3.15, 4, 5, 6.3, 8};
  std::vector<double> values = {grid_round(low, unit)};
  double lo = low / unit, hi = high / unit;
  for (int decade = static_cast<int>(std::floor(std::log10(lo))) - 1; decade <= std::ceil(std::log10(hi)); ++decade) {
    for (double mantissa : r10) {
      double value = std::stod(fmt::format("{:.6g}", mantissa * std::pow(10.0, decade)));
      if (value > lo * (1 + 1e-9) && value < hi * (1 - 1e-9)) values.push_back(value * unit);
    }
  }
  values.push_back(grid_round(high, unit));
  std::sort(values.begin() + 1, values.end() - 1);
  return values;
}

namespace {

// one figure on the candidates, rows along the axis being chosen
struct Surface {
  std::vector<double> axis;            // candidate values of the chosen axis
  std::vector<std::vector<double>> v;  // v[x][y], measured
  std::vector<std::vector<double>> a;  // allowance at each point
};

size_t check_figures(const Grid& candidates, const Figures& figures) {
  size_t n = candidates.slews.size() * candidates.loads.size();
  if (candidates.slews.size() < 2 || candidates.loads.size() < 2) throw Error("placement: fewer than two candidates on an axis");
  for (const auto& f : figures) {
    if (f.size() != n) throw Error("placement: a figure does not hold one value for every candidate point");
    for (double value : f) {
      if (!std::isfinite(value)) throw Error("placement: a figure holds a value that is not a number");
    }
  }
  return n;
}

std::vector<size_t> positions(const std::vector<double>& axis, const std::vector<double>& values, const char* what) {
  std::vector<size_t> list;
  for (double value : values) {
    auto it = std::find(axis.begin(), axis.end(), value);
    if (it == axis.end()) throw Error(fmt::format("placement: {} {:g} is not a candidate", what, value));
    list.push_back(static_cast<size_t>(it - axis.begin()));
  }
  if (list.size() < 2 || list.front() != 0 || list.back() + 1 != axis.size()) {
    throw Error(fmt::format("placement: the {} must keep both ends of the candidates", what));
  }
  return list;
}

// surfaces with the chosen axis first; transposed when loads are chosen
std::vector<Surface> surfaces(const Grid& candidates, const Figures& figures, const Tolerance& tolerance,
                              bool loads_first) {
  size_t ns = candidates.slews.size(), nl = candidates.loads.size();
  std::vector<Surface> list;
  for (const auto& f : figures) {
    Surface s;
    s.axis = loads_first ? candidates.loads : candidates.slews;
    size_t nx = loads_first ? nl : ns, ny = loads_first ? ns : nl;
    s.v.assign(nx, std::vector<double>(ny));
    s.a.assign(nx, std::vector<double>(ny));
    for (size_t i = 0; i < ns; ++i) {
      for (size_t j = 0; j < nl; ++j) {
        double value = f[i * nl + j];
        size_t x = loads_first ? j : i, y = loads_first ? i : j;
        s.v[x][y] = value;
        s.a[x][y] = std::max(tolerance.fraction * std::abs(value), tolerance.floor);
      }
    }
    list.push_back(std::move(s));
  }
  return list;
}

// each row interpolated along the other axis from its chosen positions
std::vector<std::vector<double>> across(const Surface& s, const std::vector<double>& other,
                                        const std::vector<size_t>& chosen) {
  std::vector<std::vector<double>> w(s.v.size(), std::vector<double>(other.size()));
  for (size_t x = 0; x < s.v.size(); ++x) {
    size_t k = 0;
    for (size_t y = 0; y < other.size(); ++y) {
      while (k + 2 < chosen.size() && chosen[k + 1] <= y) ++k;
      size_t lo = chosen[k], hi = chosen[k + 1];
      double t = (other[y] - other[lo]) / (other[hi] - other[lo]);
      w[x][y] = s.v[x][lo] + t * (s.v[x][hi] - s.v[x][lo]);
    }
  }
  return w;
}

// exact minimax choice of `count` positions on the first axis, both ends kept, given the other axis
std::vector<size_t> choose_axis(const std::vector<Surface>& list, const std::vector<double>& other,
                                const std::vector<size_t>& chosen_other, size_t count, double& error) {
  const auto& axis = list.front().axis;
  size_t n = axis.size();
  std::vector<std::vector<std::vector<double>>> w;
  for (const auto& s : list) w.push_back(across(s, other, chosen_other));

  // error on a chosen row, and across each span between two chosen rows
  std::vector<double> own(n, 0);
  std::vector<std::vector<double>> span(n, std::vector<double>(n, 0));
  for (size_t f = 0; f < list.size(); ++f) {
    const auto& s = list[f];
    for (size_t x = 0; x < n; ++x) {
      for (size_t y = 0; y < other.size(); ++y) own[x] = std::max(own[x], std::abs(w[f][x][y] - s.v[x][y]) / s.a[x][y]);
    }
    for (size_t i = 0; i < n; ++i) {
      for (size_t j = i + 2; j < n; ++j) {
        double e = span[i][j];
        for (size_t x = i + 1; x < j; ++x) {
          double t = (axis[x] - axis[i]) / (axis[j] - axis[i]);
          for (size_t y = 0; y < other.size(); ++y) {
            double table = w[f][i][y] + t * (w[f][j][y] - w[f][i][y]);
            e = std::max(e, std::abs(table - s.v[x][y]) / s.a[x][y]);
          }
        }
        span[i][j] = e;
      }
    }
  }

  // best[c][j]: least error with c + 1 positions from 0 ending at j
  const double none = std::numeric_limits<double>::infinity();
  std::vector<std::vector<double>> best(count, std::vector<double>(n, none));
  std::vector<std::vector<size_t>> from(count, std::vector<size_t>(n, 0));
  best[0][0] = own[0];
  for (size_t c = 1; c < count; ++c) {
    for (size_t j = c; j < n; ++j) {
      for (size_t i = c - 1; i < j; ++i) {
        if (best[c - 1][i] == none) continue;
        double e = std::max({best[c - 1][i], span[i][j], own[j]});
        if (e < best[c][j]) {
          best[c][j] = e;
          from[c][j] = i;
        }
      }
    }
  }
  std::vector<size_t> chosen = {n - 1};
  for (size_t c = count - 1; c > 0; --c) chosen.push_back(from[c][chosen.back()]);
  std::reverse(chosen.begin(), chosen.end());
  error = best[count - 1][n - 1];
  return chosen;
}

std::vector<size_t> spread(size_t n, size_t count) {
  std::vector<size_t> list;
  for (size_t k = 0; k < count; ++k) list.push_back(static_cast<size_t>(std::lround(k * (n - 1.0) / (count - 1.0))));
  return list;
}

std::vector<size_t> every(size_t n) {
  std::vector<size_t> list(n);
  for (size_t k = 0; k < n; ++k) list[k] = k;
  return list;
}

std::vector<double> values_at(const std::vector<double>& axis, const std::vector<size_t>& chosen) {
  std::vector<double> list;
  for (size_t k : chosen) list.push_back(axis[k]);
  return list;
}

}  // namespace

double placement_excess(const Grid& candidates, const Figures& figures, const Grid& grid, const Tolerance& tolerance) {
  check_figures(candidates, figures);
  auto slews = positions(candidates.slews, grid.slews, "slew");
  auto loads = positions(candidates.loads, grid.loads, "load");
  double worst = 0;
  for (const auto& s : surfaces(candidates, figures, tolerance, false)) {
    auto w = across(s, candidates.loads, loads);
    size_t k = 0;
    for (size_t x = 0; x < candidates.slews.size(); ++x) {
      while (k + 2 < slews.size() && slews[k + 1] <= x) ++k;
      size_t lo = slews[k], hi = slews[k + 1];
      double t = (s.axis[x] - s.axis[lo]) / (s.axis[hi] - s.axis[lo]);
      for (size_t y = 0; y < candidates.loads.size(); ++y) {
        double table = w[lo][y] + t * (w[hi][y] - w[lo][y]);
        worst = std::max(worst, std::abs(table - s.v[x][y]) / s.a[x][y]);
      }
    }
  }
  return worst;
}

Placement place_grid(const Grid& candidates, const Figures& figures, const Tolerance& tolerance, size_t budget) {
  check_figures(candidates, figures);
  if (budget < 4) throw Error(fmt::format("placement: a budget of {} points is below the least grid of 2 by 2", budget));
  auto by_slew = surfaces(candidates, figures, tolerance, false);
  auto by_load = surfaces(candidates, figures, tolerance, true);
  size_t ns = candidates.slews.size(), nl = candidates.loads.size();

  // the alternation settles where one interval holds the worst error, so it starts twice, from the slews
  // chosen against every load and from loads spread evenly over the candidates
  auto alternate = [&](std::vector<size_t> loads, size_t k, size_t m) {
    std::vector<size_t> slews;
    double error = 0;
    for (int round = 0; round < 12; ++round) {
      auto next_slews = choose_axis(by_slew, candidates.loads, loads, k, error);
      auto next_loads = choose_axis(by_load, candidates.slews, next_slews, m, error);
      bool settled = next_slews == slews && next_loads == loads;
      slews = next_slews;
      loads = next_loads;
      if (settled) break;
    }
    Placement trial{{values_at(candidates.slews, slews), values_at(candidates.loads, loads)}, 0};
    trial.excess = placement_excess(candidates, figures, trial.grid, tolerance);
    return trial;
  };

  // errors within rounding of each other tie, and the smaller grid wins; fewer loads are tried for as
  // long as they do no worse than the best grid so far
  const double tie = 1e-9;
  std::optional<Placement> best;
  for (size_t k = 2; k <= ns; ++k) {
    for (size_t m = std::min(nl, budget / k); m >= 2; --m) {
      Placement trial = alternate(every(nl), k, m);
      Placement other = alternate(spread(nl, m), k, m);
      if (other.excess < trial.excess - tie) trial = other;
      size_t points = k * m;
      if (best && trial.excess > best->excess + tie) break;
      if (!best || trial.excess < best->excess - tie || points < best->grid.slews.size() * best->grid.loads.size()) {
        best = trial;
      }
    }
  }
  return *best;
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
    throw Error(fmt::format("{}: grid file is missing (make grids writes it with hopdelay characterize --place)",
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

std::vector<ArcRange> read_range_file(const std::filesystem::path& file) {
  if (!std::filesystem::exists(file)) throw Error(file.string() + ": range file is missing");
  toml::table root;
  try {
    root = toml::parse_file(file.string());
  } catch (const toml::parse_error& e) {
    throw file_error(file.string(), static_cast<int>(e.source().begin.line), std::string(e.description()));
  }
  const auto* arcs = root["arc"].as_array();
  if (!arcs || arcs->empty()) throw Error(file.string() + ": no [[arc]] in the range file");
  std::vector<ArcRange> list;
  for (const auto& node : *arcs) {
    std::string where = fmt::format("{}:{}", file.string(), node.source().begin.line);
    const auto* arc = node.as_table();
    if (!arc) throw Error(where + ": [[arc]] is not a table");
    for (const auto& [key, value] : *arc) {
      static const std::set<std::string> known = {"cell", "related_pin", "pin", "when", "slew_ns", "load_pf", "points"};
      if (!known.count(std::string(key.str()))) throw Error(fmt::format("{}: unknown key {}", where, key.str()));
    }
    ArcRange range;
    range.cell = (*arc)["cell"].value_or(std::string());
    range.related_pin = (*arc)["related_pin"].value_or(std::string());
    range.pin = (*arc)["pin"].value_or(std::string());
    range.when = (*arc)["when"].value_or(std::string());
    if (range.cell.empty() || range.related_pin.empty() || range.pin.empty()) {
      throw Error(where + ": arc needs cell, related_pin and pin");
    }
    auto ends = [&](const char* key, double unit, double& low, double& high) {
      auto values = axis(*arc, key, unit, where);
      if (values.size() != 2) throw Error(fmt::format("{}: {} must hold its two ends", where, key));
      low = values[0];
      high = values[1];
    };
    ends("slew_ns", 1e-9, range.slew_low, range.slew_high);
    ends("load_pf", 1e-12, range.load_low, range.load_high);
    auto points = (*arc)["points"].value<int64_t>();
    if (!points || *points < 4) throw Error(where + ": points must be a whole number of at least 4");
    range.points = static_cast<size_t>(*points);
    for (const auto& other : list) {
      if (other.cell == range.cell && other.related_pin == range.related_pin && other.pin == range.pin &&
          other.when == range.when) {
        throw Error(fmt::format("{}: {} {} -> {} is given twice", where, range.cell, range.related_pin, range.pin));
      }
    }
    list.push_back(range);
  }
  return list;
}

void write_grid_file(const std::filesystem::path& file, const std::vector<ArcGrid>& arcs, const std::string& command,
                     const std::string& note) {
  std::filesystem::create_directories(file.parent_path());
  std::ofstream out(file);
  if (!out) throw Error("cannot write " + file.string());
  out << "# generated by " << command << "\n";
  std::istringstream lines(note);
  for (std::string line; std::getline(lines, line);) out << "# " << line << "\n";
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
