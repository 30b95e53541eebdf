#include "compare/compare.h"

#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "util/error.h"

namespace hop {

namespace {

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  for (auto& f : fields) {
    size_t first = f.find_first_not_of(" \t");
    size_t last = f.find_last_not_of(" \t");
    f = first == std::string::npos ? std::string() : f.substr(first, last - first + 1);
  }
  return fields;
}

double number(const CsvTable& table, size_t row, size_t column) {
  const std::string& text = table.rows[row][column];
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::logic_error&) {
    used = 0;
  }
  if (text.empty() || used != text.size() || !std::isfinite(value)) {
    throw file_error(table.source, table.lines[row],
                     "column " + table.columns[column] + " holds " + (text.empty() ? "nothing" : text) +
                         ", not a number");
  }
  return value;
}

using Key = std::tuple<std::string, std::string, std::string>;

// rows by instance, output_edge and sink, refusing repeats; rows of other cells are left out
std::map<Key, size_t> row_index(const CsvTable& table, const std::set<std::string>& cells) {
  const size_t instance = table.column("instance"), edge = table.column("output_edge"), sink = table.column("sink"),
               cell = table.column("cell");
  std::map<Key, size_t> rows;
  for (size_t r = 0; r < table.rows.size(); ++r) {
    const auto& row = table.rows[r];
    if (row[edge] != "rise" && row[edge] != "fall") {
      throw file_error(table.source, table.lines[r], "output_edge " + row[edge] + " is neither rise nor fall");
    }
    if (!cells.empty() && !cells.count(row[cell])) continue;
    Key key{row[instance], row[edge], row[sink]};
    if (!rows.emplace(key, r).second) {
      throw file_error(table.source, table.lines[r],
                       "second row for " + row[instance] + " " + row[edge] + " " + row[sink]);
    }
  }
  return rows;
}

}  // namespace

size_t CsvTable::column(const std::string& name) const {
  auto found = std::find(columns.begin(), columns.end(), name);
  if (found == columns.end()) throw file_error(source, 1, "no column " + name);
  return static_cast<size_t>(found - columns.begin());
}

CsvTable read_csv(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return parse_csv(buffer.str(), path);
}

CsvTable parse_csv(const std::string& text, const std::string& source) {
  CsvTable table;
  table.source = source;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.find_first_not_of(" \t") == std::string::npos) continue;
    if (line.find('"') != std::string::npos) throw file_error(source, number, "quoted fields are not read");
    std::vector<std::string> fields = split(line);
    if (table.columns.empty()) {
      table.columns = fields;
      continue;
    }
    if (fields.size() != table.columns.size()) {
      throw file_error(source, number,
                       fmt::format("{} fields where the header has {}", fields.size(), table.columns.size()));
    }
    table.rows.push_back(fields);
    table.lines.push_back(number);
  }
  if (table.columns.empty()) throw file_error(source, 1, "empty file, no header line");
  return table;
}

std::vector<ComparePoint> join_points(const CsvTable& hopdelay, const CsvTable& reference,
                                      const std::set<std::string>& cells) {
  const auto ours = row_index(hopdelay, cells);
  const auto theirs = row_index(reference, cells);

  for (const auto& [key, r] : ours) {
    if (!theirs.count(key)) {
      throw file_error(hopdelay.source, hopdelay.lines[r],
                       fmt::format("{} {} {} has no row in {}", std::get<0>(key), std::get<1>(key), std::get<2>(key),
                                   reference.source));
    }
  }
  for (const auto& [key, r] : theirs) {
    if (!ours.count(key)) {
      throw file_error(reference.source, reference.lines[r],
                       fmt::format("{} {} {} has no row in {}", std::get<0>(key), std::get<1>(key), std::get<2>(key),
                                   hopdelay.source));
    }
  }
  if (ours.empty()) {
    throw Error("no rows to compare in " + hopdelay.source + " and " + reference.source +
                (cells.empty() ? std::string() : " for the named cells"));
  }

  const size_t h_cell = hopdelay.column("cell"), h_slew = hopdelay.column("input_slew_ps"),
               h_delay = hopdelay.column("sink_delay_ps"), h_sink_slew = hopdelay.column("sink_slew_ps"),
               h_iopath = hopdelay.column("iopath_ps"), h_interconnect = hopdelay.column("interconnect_ps");
  const size_t r_cell = reference.column("cell"), r_slew = reference.column("input_slew_ps"),
               r_pin = reference.column("driver_pin_ps"), r_delay = reference.column("sink_delay_ps"),
               r_sink_slew = reference.column("sink_slew_ps");

  std::vector<ComparePoint> points;
  for (const auto& [key, h] : ours) {
    const size_t r = theirs.at(key);
    ComparePoint point;
    std::tie(point.instance, point.output_edge, point.sink) = key;
    point.cell = hopdelay.rows[h][h_cell];
    if (point.cell != reference.rows[r][r_cell]) {
      throw file_error(reference.source, reference.lines[r],
                       "cell " + reference.rows[r][r_cell] + " where " + hopdelay.source + " has " + point.cell);
    }
    point.input_slew_ps = number(hopdelay, h, h_slew);
    if (std::fabs(point.input_slew_ps - number(reference, r, r_slew)) > 0.5) {
      throw file_error(reference.source, reference.lines[r],
                       fmt::format("input slew {} ps where {} has {} ps", reference.rows[r][r_slew], hopdelay.source,
                                   hopdelay.rows[h][h_slew]));
    }
    point.delay = number(hopdelay, h, h_delay);
    point.delay_reference = number(reference, r, r_delay);
    point.slew = number(hopdelay, h, h_sink_slew);
    point.slew_reference = number(reference, r, r_sink_slew);
    point.iopath = number(hopdelay, h, h_iopath);
    point.iopath_reference = number(reference, r, r_pin);
    point.interconnect = number(hopdelay, h, h_interconnect);
    point.interconnect_reference = point.delay_reference - point.iopath_reference;
    points.push_back(point);
  }

  // report in file order of the reference
  std::sort(points.begin(), points.end(), [&](const ComparePoint& a, const ComparePoint& b) {
    return theirs.at(Key{a.instance, a.output_edge, a.sink}) < theirs.at(Key{b.instance, b.output_edge, b.sink});
  });
  return points;
}

double error_pct(double value, double reference) {
  return 100.0 * (value - reference) / std::max(std::fabs(reference), error_floor_ps);
}

double worst_error_pct(const std::vector<std::pair<double, double>>& pairs) {
  if (pairs.empty()) throw Error("no points to take the worst error of");
  double worst = 0;
  for (const auto& [value, reference] : pairs) worst = std::max(worst, std::fabs(error_pct(value, reference)));
  return worst;
}

HistogramBins histogram_bins(const std::vector<double>& errors) {
  HistogramBins result;
  if (errors.empty()) return result;
  const double low = *std::min_element(errors.begin(), errors.end());
  const double high = *std::max_element(errors.begin(), errors.end());

  // bin width from 1, 2, 5 steps so that about ten bins cover the spread
  double width = 0.1;
  bool found = false;
  for (double decade = 0.1; !found; decade *= 10) {
    for (double step : {1.0, 2.0, 5.0}) {
      width = step * decade;
      if (width * 10 >= high - low) {
        found = true;
        break;
      }
    }
  }
  const double first = std::floor(low / width) * width;
  const int bins = std::max(1, static_cast<int>(std::floor((high - first) / width)) + 1);
  std::vector<int> counts(bins, 0);
  for (double error : errors) {
    int bin = std::min(bins - 1, std::max(0, static_cast<int>(std::floor((error - first) / width))));
    ++counts[bin];
  }
  result.first = first;
  result.width = width;
  result.counts = counts;
  return result;
}

std::string histogram(const std::string& title, const std::vector<double>& errors) {
  std::string out = title + "\n";
  if (errors.empty()) return out + "  (no points)\n";
  const HistogramBins bins = histogram_bins(errors);

  // bars are scaled so that the fullest bin takes 40 marks, and a bin with a point keeps one
  const int fullest = *std::max_element(bins.counts.begin(), bins.counts.end());
  for (size_t b = 0; b < bins.counts.size(); ++b) {
    const int count = bins.counts[b];
    int marks = fullest <= 40 ? count : static_cast<int>(std::lround(40.0 * count / fullest));
    if (count > 0) marks = std::max(marks, 1);
    out += fmt::format("  {:8.2f} to {:8.2f} % | {:<40} {}\n", bins.first + b * bins.width,
                       bins.first + (b + 1) * bins.width, std::string(marks, '#'), count);
  }
  return out;
}

double median_magnitude(const std::vector<double>& errors) {
  if (errors.empty()) throw Error("no errors to take the median of");
  std::vector<double> sizes;
  for (double error : errors) sizes.push_back(std::fabs(error));
  std::sort(sizes.begin(), sizes.end());
  const size_t middle = sizes.size() / 2;
  return sizes.size() % 2 ? sizes[middle] : 0.5 * (sizes[middle - 1] + sizes[middle]);
}

double signed_worst(const std::vector<double>& errors) {
  if (errors.empty()) throw Error("no errors to take the worst of");
  double worst = errors.front();
  for (double error : errors) {
    if (std::fabs(error) > std::fabs(worst)) worst = error;
  }
  return worst;
}

std::string worst_by_cell_and_edge(const std::vector<ComparePoint>& points) {
  std::map<std::pair<std::string, std::string>, std::array<std::vector<double>, 4>> groups;
  for (const auto& p : points) {
    auto& group = groups[{p.cell, p.output_edge}];
    group[0].push_back(error_pct(p.delay, p.delay_reference));
    group[1].push_back(error_pct(p.slew, p.slew_reference));
    group[2].push_back(error_pct(p.iopath, p.iopath_reference));
    group[3].push_back(error_pct(p.interconnect, p.interconnect_reference));
  }
  std::string out = "worst error by cell and output edge, in %\n";
  out += fmt::format("  {:<14} {:<5} {:>11} {:>11} {:>11} {:>13}\n", "cell", "edge", "stage delay", "sink slew",
                     "iopath", "interconnect");
  for (const auto& [key, errors] : groups) {
    out += fmt::format("  {:<14} {:<5} {:11.2f} {:11.2f} {:11.2f} {:13.2f}\n", key.first, key.second,
                       signed_worst(errors[0]), signed_worst(errors[1]), signed_worst(errors[2]),
                       signed_worst(errors[3]));
  }
  return out;
}

std::vector<CompareCase> compare_cases(const std::vector<std::string>& hopdelay,
                                       const std::vector<std::string>& reference,
                                       const std::vector<std::string>& labels) {
  if (hopdelay.empty() || hopdelay.size() != reference.size()) {
    throw Error(fmt::format("{} HopDelay files for {} reference files; give them in pairs", hopdelay.size(),
                            reference.size()));
  }
  if (!labels.empty() && labels.size() != hopdelay.size()) {
    throw Error(fmt::format("{} labels for {} pairs of files", labels.size(), hopdelay.size()));
  }
  std::vector<CompareCase> cases;
  std::set<std::string> seen;
  for (size_t k = 0; k < hopdelay.size(); ++k) {
    CompareCase item{labels.empty() ? std::string() : labels[k], hopdelay[k], reference[k]};
    if (item.label.empty()) {
      std::string name = hopdelay[k].substr(hopdelay[k].find_last_of('/') + 1);
      item.label = name.substr(0, name.find('.'));
    }
    if (!seen.insert(item.label).second) throw Error("two cases are labelled " + item.label);
    cases.push_back(item);
  }
  return cases;
}

std::vector<ColumnFile> column_files(const std::vector<std::string>& specs, const std::vector<CompareCase>& cases) {
  std::set<std::string> labels;
  for (const auto& item : cases) labels.insert(item.label);
  std::vector<ColumnFile> files;
  std::set<std::pair<std::string, std::string>> seen;
  for (const auto& spec : specs) {
    const size_t colon = spec.find(':');
    const size_t equals = spec.find('=');
    if (colon == std::string::npos || equals == std::string::npos || equals < colon) {
      throw Error("--column " + spec + " is not CASE:NAME=FILE");
    }
    ColumnFile file{spec.substr(0, colon), spec.substr(colon + 1, equals - colon - 1), spec.substr(equals + 1)};
    if (file.file.empty()) throw Error("--column " + spec + " names no file");
    if (!labels.count(file.label)) {
      std::string known;
      for (const auto& label : labels) known += (known.empty() ? "" : ", ") + label;
      throw Error("--column " + spec + ": no pair of files is labelled " + file.label + " (cases: " + known + ")");
    }
    const bool word = !file.name.empty() && std::isalpha(static_cast<unsigned char>(file.name[0])) &&
                      std::all_of(file.name.begin(), file.name.end(), [](char c) {
                        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
                      });
    if (!word) {
      throw Error("--column " + spec + ": a column name is a letter followed by letters, digits and underscores");
    }
    if (file.name == two_region_column) {
      throw Error("--column " + spec + ": " + two_region_column + " is the column of the --hopdelay files");
    }
    if (!seen.insert({file.label, file.name}).second) {
      throw Error("--column " + spec + ": case " + file.label + " has a file for " + file.name + " already");
    }
    files.push_back(file);
  }
  return files;
}

std::vector<std::string> column_order(const std::vector<ColumnFile>& files) {
  std::vector<std::string> names;
  for (const auto& file : files) {
    if (std::find(names.begin(), names.end(), file.name) == names.end()) names.push_back(file.name);
  }
  return names;
}

void join_column(std::vector<ComparePoint>& points, const std::string& label, const std::string& name,
                 const CsvTable& table, const std::set<std::string>& cells) {
  const auto rows = row_index(table, cells);
  const size_t cell = table.column("cell"), slew = table.column("input_slew_ps"),
               delay = table.column("sink_delay_ps"), sink_slew = table.column("sink_slew_ps");

  std::set<Key> matched;
  size_t count = 0;
  for (auto& point : points) {
    if (point.label != label) continue;
    ++count;
    const Key key{point.instance, point.output_edge, point.sink};
    auto found = rows.find(key);
    if (found == rows.end()) {
      throw Error(fmt::format("{}: no row for {} {} {}, a point of case {}", table.source, point.instance,
                              point.output_edge, point.sink, label));
    }
    const size_t r = found->second;
    if (table.rows[r][cell] != point.cell) {
      throw file_error(table.source, table.lines[r],
                       "cell " + table.rows[r][cell] + " where case " + label + " has " + point.cell);
    }
    if (std::fabs(number(table, r, slew) - point.input_slew_ps) > 0.5) {
      throw file_error(table.source, table.lines[r],
                       fmt::format("input slew {} ps where case {} has {:g} ps", table.rows[r][slew], label,
                                   point.input_slew_ps));
    }
    if (point.columns.count(name)) {
      throw Error("case " + label + " has a second file for column " + name + ": " + table.source);
    }
    point.columns[name] = SinkTimes{number(table, r, delay), number(table, r, sink_slew)};
    matched.insert(key);
  }
  if (!count) throw Error("no points of case " + label + " to join " + table.source + " to");
  for (const auto& [key, r] : rows) {
    if (!matched.count(key)) {
      throw file_error(table.source, table.lines[r],
                       fmt::format("{} {} {} is not a point of case {}", std::get<0>(key), std::get<1>(key),
                                   std::get<2>(key), label));
    }
  }
}

namespace {

const SinkTimes* column_times(const ComparePoint& point, const std::string& name, SinkTimes& two_region) {
  if (name == two_region_column) {
    two_region = SinkTimes{point.delay, point.slew};
    return &two_region;
  }
  auto found = point.columns.find(name);
  return found == point.columns.end() ? nullptr : &found->second;
}

// two columns on the same cases whose times agree within same_column_ps at every point
bool same_times(const std::vector<ComparePoint>& points, const std::string& one, const std::string& other) {
  for (const auto& point : points) {
    SinkTimes first_region, second_region;
    const SinkTimes* first = column_times(point, one, first_region);
    const SinkTimes* second = column_times(point, other, second_region);
    if (!first != !second) return false;
    if (!first) continue;
    if (std::fabs(first->delay - second->delay) > same_column_ps) return false;
    if (std::fabs(first->slew - second->slew) > same_column_ps) return false;
  }
  return true;
}

std::vector<std::string> further_columns(const std::vector<ComparePoint>& points,
                                         const std::vector<std::string>& columns) {
  if (!columns.empty()) return columns;
  std::set<std::string> names;
  for (const auto& point : points) {
    for (const auto& entry : point.columns) names.insert(entry.first);
  }
  return {names.begin(), names.end()};
}

}  // namespace

std::vector<ColumnErrors> column_errors(const std::vector<ComparePoint>& points,
                                        const std::vector<std::string>& columns) {
  std::vector<std::string> names = {two_region_column};
  for (const auto& name : columns) {
    if (std::find(names.begin(), names.end(), name) != names.end()) throw Error("column " + name + " is named twice");
    names.push_back(name);
  }

  std::vector<ColumnErrors> result;
  for (const auto& name : names) {
    ColumnErrors errors;
    errors.name = name;
    for (const auto& point : points) {
      SinkTimes region;
      const SinkTimes* times = column_times(point, name, region);
      if (!times) continue;
      if (std::find(errors.cases.begin(), errors.cases.end(), point.label) == errors.cases.end()) {
        errors.cases.push_back(point.label);
      }
      errors.delay.push_back(error_pct(times->delay, point.delay_reference));
      errors.slew.push_back(error_pct(times->slew, point.slew_reference));
    }
    if (errors.delay.empty()) throw Error("column " + name + " has no points");
    for (const auto& kept : result) {
      if (kept.same_as.empty() && same_times(points, name, kept.name)) {
        errors.same_as = kept.name;
        break;
      }
    }
    result.push_back(errors);
  }
  return result;
}

namespace {

// stage delay and sink slew of every column that stands for itself, beside ngspice
std::string side_by_side(const std::vector<ComparePoint>& points, const std::vector<ColumnErrors>& columns,
                         bool several) {
  std::vector<const ColumnErrors*> shown;
  for (const auto& column : columns) {
    if (column.same_as.empty()) shown.push_back(&column);
  }

  std::string out;
  for (bool delay : {true, false}) {
    out += delay ? "stage delay, driver input to sink, in ps, and its error in %\n"
                 : "sink slew, 20% to 80%, in ps, and its error in %\n";
    if (several) out += fmt::format("{:<10} ", "case");
    out += fmt::format("{:<14} {:<5} {:<18} | {:>9}", "instance", "edge", "sink", "ngspice");
    for (const auto* column : shown) {
      out += fmt::format(" | {:>{}}", column->name, std::max<size_t>(17, column->name.size()));
    }
    out += "\n";
    for (const auto& p : points) {
      const double reference = delay ? p.delay_reference : p.slew_reference;
      if (several) out += fmt::format("{:<10} ", p.label);
      out += fmt::format("{:<14} {:<5} {:<18} | {:9.1f}", p.instance, p.output_edge, p.sink, reference);
      for (const auto* column : shown) {
        SinkTimes region;
        const SinkTimes* times = column_times(p, column->name, region);
        std::string cell = fmt::format("{:>9} {:>7}", "-", "-");
        if (times) {
          const double value = delay ? times->delay : times->slew;
          cell = fmt::format("{:9.1f} {:7.2f}", value, error_pct(value, reference));
        }
        out += fmt::format(" | {:>{}}", cell, std::max<size_t>(17, column->name.size()));
      }
      out += "\n";
    }
    out += "\n";
  }
  out += "errors are 100 (column - ngspice) / max(|ngspice|, 40 ps); - marks a case without a file\n\n";

  for (const auto* column : shown) {
    if (column->name == two_region_column) continue;
    out += histogram(column->name + " stage delay error, driver input to sink", column->delay) + "\n";
    out += histogram(column->name + " sink slew error", column->slew) + "\n";
  }
  return out;
}

std::string column_summary(const std::vector<ColumnErrors>& columns) {
  size_t width = 12;
  for (const auto& column : columns) width = std::max(width, column.name.size());
  std::string out = "median |error| and signed worst error of each column, in %\n";
  out += fmt::format("  {:<{}} {:>6} {:>12} {:>11} {:>11} {:>10}  {}\n", "column", width, "points", "delay median",
                     "delay worst", "slew median", "slew worst", "cases");
  std::string same;
  for (const auto& column : columns) {
    if (!column.same_as.empty()) {
      same += fmt::format("{} gives the same figures as {} at all {} points\n", column.name, column.same_as,
                          column.delay.size());
      continue;
    }
    std::string cases;
    for (const auto& label : column.cases) cases += (cases.empty() ? "" : " ") + (label.empty() ? "-" : label);
    out += fmt::format("  {:<{}} {:>6} {:12.2f} {:11.2f} {:11.2f} {:10.2f}  {}\n", column.name, width,
                       column.delay.size(), median_magnitude(column.delay), signed_worst(column.delay),
                       median_magnitude(column.slew), signed_worst(column.slew), cases);
  }
  return out + same;
}

}  // namespace

std::string compare_report(const std::vector<ComparePoint>& points, const std::vector<std::string>& columns) {
  std::set<std::string> labels;
  for (const auto& p : points) labels.insert(p.label);
  const bool several = labels.size() > 1;
  const std::vector<std::string> further = further_columns(points, columns);
  const std::vector<ColumnErrors> summaries = column_errors(points, further);

  std::string out;
  if (several) out += fmt::format("{:<10} ", "case");
  out += fmt::format("{:<14} {:<5} {:<18} | {:>9} {:>9} {:>7} | {:>9} {:>9} {:>7} | {:>9} {:>9} {:>7} | {:>9} {:>9} {:>7}\n",
                     "instance", "edge", "sink", "delay", "ngspice", "err %", "slew", "ngspice", "err %", "iopath",
                     "pin", "err %", "intercon", "ngspice", "err %");
  std::vector<double> delay_errors, slew_errors, iopath_errors, interconnect_errors;
  for (const auto& p : points) {
    const double delay_error = error_pct(p.delay, p.delay_reference);
    const double slew_error = error_pct(p.slew, p.slew_reference);
    const double iopath_error = error_pct(p.iopath, p.iopath_reference);
    const double interconnect_error = error_pct(p.interconnect, p.interconnect_reference);
    delay_errors.push_back(delay_error);
    slew_errors.push_back(slew_error);
    iopath_errors.push_back(iopath_error);
    interconnect_errors.push_back(interconnect_error);
    if (several) out += fmt::format("{:<10} ", p.label);
    out += fmt::format(
        "{:<14} {:<5} {:<18} | {:9.1f} {:9.1f} {:7.2f} | {:9.1f} {:9.1f} {:7.2f} | {:9.1f} {:9.1f} {:7.2f} | {:9.1f} "
        "{:9.1f} {:7.2f}\n",
        p.instance, p.output_edge, p.sink, p.delay, p.delay_reference, delay_error, p.slew, p.slew_reference,
        slew_error, p.iopath, p.iopath_reference, iopath_error, p.interconnect, p.interconnect_reference,
        interconnect_error);
  }
  out += "times in ps; errors are 100 (HopDelay - ngspice) / max(|ngspice|, 40 ps)\n\n";
  out += histogram("stage delay error, driver input to sink", delay_errors) + "\n";
  out += histogram("sink slew error", slew_errors) + "\n";
  out += histogram("IOPATH error against the driver pin crossing (not gated)", iopath_errors) + "\n";
  out += histogram("INTERCONNECT error against the pin-to-sink time (not gated)", interconnect_errors) + "\n";

  if (several) {
    for (const auto& label : labels) {
      std::vector<ComparePoint> own;
      for (const auto& p : points) {
        if (p.label == label) own.push_back(p);
      }
      out += label + ": " + worst_by_cell_and_edge(own) + "\n";
    }
  } else {
    out += worst_by_cell_and_edge(points) + "\n";
  }

  if (!further.empty()) out += side_by_side(points, summaries, several);
  out += column_summary(summaries) + "\n";

  auto pairs = [&points](double ComparePoint::*value, double ComparePoint::*reference) {
    std::vector<std::pair<double, double>> list;
    for (const auto& p : points) list.emplace_back(p.*value, p.*reference);
    return list;
  };
  out += fmt::format("stage_delay_error_pct = {:.4f}\n",
                     worst_error_pct(pairs(&ComparePoint::delay, &ComparePoint::delay_reference)));
  out += fmt::format("sink_slew_error_pct = {:.4f}\n",
                     worst_error_pct(pairs(&ComparePoint::slew, &ComparePoint::slew_reference)));
  out += fmt::format("iopath_error_pct = {:.4f}\n",
                     worst_error_pct(pairs(&ComparePoint::iopath, &ComparePoint::iopath_reference)));
  out += fmt::format("interconnect_error_pct = {:.4f}\n",
                     worst_error_pct(pairs(&ComparePoint::interconnect, &ComparePoint::interconnect_reference)));
  for (const auto& column : summaries) {
    if (!column.same_as.empty()) continue;
    out += fmt::format("column_{}_delay_median_pct = {:.4f}\n", column.name, median_magnitude(column.delay));
    out += fmt::format("column_{}_delay_worst_pct = {:.4f}\n", column.name, signed_worst(column.delay));
    out += fmt::format("column_{}_slew_median_pct = {:.4f}\n", column.name, median_magnitude(column.slew));
    out += fmt::format("column_{}_slew_worst_pct = {:.4f}\n", column.name, signed_worst(column.slew));
  }
  return out;
}

}  // namespace hop
