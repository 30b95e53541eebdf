#pragma once
#include <algorithm>
#include <cmath>
#include <cstddef>
#include <vector>

#include "liberty/library.h"

namespace hop {

// a voltage table's value at a point and the slopes of the bilinear patch that holds it, per volt
struct Patch {
  double value = 0;
  double by_input = 0;
  double by_output = 0;
};

// a DC current or pin charge table checked once on construction, for look-ups in inner loops. It refers
// to the table's own vectors, which must outlive it unchanged. A current table clamps at the ends of its
// index and has no slope along an axis beyond them; a pin charge table extends its edge patches.
// Each look-up starts its search at the last patch, so a surface belongs to one thread.
class VoltageSurface {
 public:
  explicit VoltageSurface(const DcCurrent& table);
  explicit VoltageSurface(const PinCharge& table);
  Patch at(double v_in, double v_out);

 private:
  VoltageSurface(const std::vector<double>& input, const std::vector<double>& output,
                 const std::vector<double>& values, bool clamped, const char* what);
  [[noreturn]] void fail_non_finite() const;
  static size_t patch_of(const double* index, size_t size, double x, size_t& last);

  const double* input_;
  const double* output_;
  const double* values_;
  size_t inputs_;
  size_t outputs_;
  bool clamped_;
  const char* what_;
  size_t last_input_ = 0;
  size_t last_output_ = 0;
};

// the patch's low index: the last index value at or below x, but the first patch below the index and the
// last one from its last value up
inline size_t VoltageSurface::patch_of(const double* index, size_t size, double x, size_t& last) {
  size_t low = last;
  if ((low == 0 || x >= index[low]) && (low + 2 == size || x < index[low + 1])) return low;
  last = static_cast<size_t>(std::upper_bound(index + 1, index + size - 1, x) - index) - 1;
  return last;
}

// On a grid line the slopes are those of the patch above it, and on the index's last value those of the
// patch below. A central difference across the line would give their mean instead.
[[gnu::always_inline]] inline Patch VoltageSurface::at(double v_in, double v_out) {
  if (!std::isfinite(v_in) || !std::isfinite(v_out)) fail_non_finite();

  // clamp the current table, which then has no slope along that axis
  bool flat_in = false;
  bool flat_out = false;
  if (clamped_) {
    if (v_in < input_[0] || v_in > input_[inputs_ - 1]) {
      v_in = std::min(std::max(v_in, input_[0]), input_[inputs_ - 1]);
      flat_in = true;
    }
    if (v_out < output_[0] || v_out > output_[outputs_ - 1]) {
      v_out = std::min(std::max(v_out, output_[0]), output_[outputs_ - 1]);
      flat_out = true;
    }
  }

  size_t i = patch_of(input_, inputs_, v_in, last_input_);
  size_t j = patch_of(output_, outputs_, v_out, last_output_);
  double width_in = input_[i + 1] - input_[i];
  double width_out = output_[j + 1] - output_[j];
  double a = (v_in - input_[i]) / width_in;
  double b = (v_out - output_[j]) / width_out;
  const double* row = values_ + i * outputs_ + j;
  double v00 = row[0];
  double v01 = row[1];
  double v10 = row[outputs_];
  double v11 = row[outputs_ + 1];
  double low = v00 + (v01 - v00) * b;
  double high = v10 + (v11 - v10) * b;

  Patch patch;
  patch.value = low + (high - low) * a;
  patch.by_input = flat_in ? 0.0 : (high - low) / width_in;
  patch.by_output = flat_out ? 0.0 : ((v01 - v00) + ((v11 - v10) - (v01 - v00)) * a) / width_out;
  return patch;
}

}  // namespace hop
