#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "liberty/library.h"
#include "liberty/surface.h"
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
double DcCurrent::at(double v_in, double v_out) const { return VoltageSurface(*this).at(v_in, v_out).value; }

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

double PinCharge::at(double v_in, double v_out) const { return VoltageSurface(*this).at(v_in, v_out).value; }

VoltageSurface::VoltageSurface(const DcCurrent& table)
    : VoltageSurface(table.input_voltage, table.output_voltage, table.current, true, "DC current") {}

VoltageSurface::VoltageSurface(const PinCharge& table)
    : VoltageSurface(table.input_voltage, table.output_voltage, table.charge, false, "pin charge") {}

VoltageSurface::VoltageSurface(const std::vector<double>& input, const std::vector<double>& output,
                               const std::vector<double>& values, bool clamped, const char* what)
    : input_(input.data()),
      output_(output.data()),
      values_(values.data()),
      inputs_(input.size()),
      outputs_(output.size()),
      clamped_(clamped),
      what_(what) {
  if (values.empty()) throw Error(fmt::format("stage has no {} table", what));
  for (const auto* index : {&input, &output}) {
    const char* axis = index == &input ? "input_voltage" : "output_voltage";
    if (index->size() < 2) throw Error(fmt::format("{} table {} has fewer than two values", what, axis));
    for (size_t k = 0; k < index->size(); ++k) {
      if (!std::isfinite((*index)[k]) || (k > 0 && !((*index)[k] > (*index)[k - 1]))) {
        throw Error(fmt::format("{} table {} is not finite and increasing", what, axis));
      }
    }
  }
  if (values.size() != inputs_ * outputs_) {
    throw Error(fmt::format("{} table has {} values for a {} x {} index", what, values.size(), inputs_, outputs_));
  }
}

void VoltageSurface::fail_non_finite() const {
  throw Error(fmt::format("{} look-up at a non-finite voltage", what_));
}

}  // namespace hop
