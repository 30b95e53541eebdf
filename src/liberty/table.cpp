#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "liberty/library.h"
#include "util/error.h"

namespace hop {

namespace {

// the interval used for x and whether x lies outside the index
struct Bracket {
  size_t low = 0;
  double fraction = 0;
  bool outside = false;
};

Bracket bracket(const std::vector<double>& index, double x, const char* axis, bool twice = true) {
  if (index.size() < 2) throw Error(fmt::format("table {} has fewer than two index values", axis));
  if (!std::isfinite(x)) throw Error(fmt::format("look-up at a non-finite {} value", axis));
  double last = index.back();
  if (twice && x > 2 * last) {
    throw Error(fmt::format("look-up at {} = {:.6g} is beyond twice the last index value {:.6g}", axis,
                            x, last));
  }
  if (x < 0 && index.front() >= 0) throw Error(fmt::format("look-up at negative {} = {:.6g}", axis, x));

  Bracket b;
  size_t n = index.size();
  if (x <= index.front()) {
    b.low = 0;
    b.outside = x < index.front();
  } else if (x >= last) {
    b.low = n - 2;
    b.outside = x > last;
  } else {
    b.low = static_cast<size_t>(std::upper_bound(index.begin(), index.end(), x) - index.begin()) - 1;
  }
  b.fraction = (x - index[b.low]) / (index[b.low + 1] - index[b.low]);
  return b;
}

double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const std::vector<double>& values, double x1, double x2, LookupNote* note,
                LoadReach reach = LoadReach::twice) {
  if (values.size() != index_1.size() * index_2.size() || values.empty()) {
    throw Error("table values do not match its index sizes");
  }
  Bracket a = bracket(index_1, x1, "index_1");
  Bracket b = bracket(index_2, x2, "index_2", reach == LoadReach::twice);
  if (note) note->extrapolated = note->extrapolated || a.outside || b.outside;

  size_t columns = index_2.size();
  double v00 = values[a.low * columns + b.low];
  double v01 = values[a.low * columns + b.low + 1];
  double v10 = values[(a.low + 1) * columns + b.low];
  double v11 = values[(a.low + 1) * columns + b.low + 1];
  double low = v00 + (v01 - v00) * b.fraction;
  double high = v10 + (v11 - v10) * b.fraction;
  return low + (high - low) * a.fraction;
}

}  // namespace

double lookup(const Table2& table, double x1, double x2, LookupNote* note, LoadReach reach) {
  return bilinear(table.index_1, table.index_2, table.values, x1, x2, note, reach);
}

double lookup1(const std::vector<double>& index, const std::vector<double>& values, double x,
               LookupNote* note) {
  if (values.size() != index.size()) throw Error("table values do not match its index size");
  Bracket a = bracket(index, x, "index_1");
  if (note) note->extrapolated = note->extrapolated || a.outside;
  return values[a.low] + (values[a.low + 1] - values[a.low]) * a.fraction;
}

// the current table is bounded by the rails, so it clamps rather than extrapolates
double DcCurrent::at(double v_in, double v_out) const {
  if (empty()) throw Error("arc has no DC current table");
  auto clamp_to = [](const std::vector<double>& index, double x) {
    return std::min(std::max(x, index.front()), index.back());
  };
  return bilinear(input_voltage, output_voltage, current, clamp_to(input_voltage, v_in),
                  clamp_to(output_voltage, v_out), nullptr);
}

const Pin* Cell::pin(const std::string& pin_name) const {
  for (const auto& p : pins) {
    if (p.name == pin_name) return &p;
  }
  return nullptr;
}

const Cell* Library::cell(const std::string& cell_name) const {
  for (const auto& c : cells) {
    if (c.name == cell_name) return &c;
  }
  return nullptr;
}

double PinCharge::at(double v_in, double v_out) const {
  if (empty()) throw Error("stage has no pin charge table");
  if (charge.size() != input_voltage.size() * output_voltage.size() || input_voltage.size() < 2 ||
      output_voltage.size() < 2) {
    throw Error("pin charge table values do not match its index sizes");
  }
  if (!std::isfinite(v_in) || !std::isfinite(v_out)) throw Error("pin charge look-up at a non-finite voltage");
  auto cell = [](const std::vector<double>& index, double x, double& fraction) {
    size_t low = static_cast<size_t>(std::upper_bound(index.begin(), index.end(), x) - index.begin());
    low = std::min(std::max(low, size_t{1}), index.size() - 1) - 1;
    fraction = (x - index[low]) / (index[low + 1] - index[low]);
    return low;
  };
  double a = 0, b = 0;
  size_t i = cell(input_voltage, v_in, a);
  size_t j = cell(output_voltage, v_out, b);
  size_t columns = output_voltage.size();
  double v00 = charge[i * columns + j];
  double v01 = charge[i * columns + j + 1];
  double v10 = charge[(i + 1) * columns + j];
  double v11 = charge[(i + 1) * columns + j + 1];
  double low = v00 + (v01 - v00) * b;
  double high = v10 + (v11 - v10) * b;
  return low + (high - low) * a;
}

}  // namespace hop
