#pragma once
#include <fmt/format.h>

#include <string>

#include "liberty/library.h"

namespace hop {

// bilinear I(V_in, V_out) written as a sum of input hat functions times piecewise-linear rows; ngspice's
// pwl() extrapolates along its end segments, so flat points at +-10 V clamp it as DcCurrent::at does
inline std::string current_expression(const DcCurrent& dc, const std::string& in, const std::string& out) {
  const auto& x = dc.input_voltage;
  const auto& y = dc.output_voltage;
  std::string text;
  for (size_t i = 0; i < x.size(); ++i) {
    std::string hat = "pwl(v(" + in + ")";
    hat += fmt::format(",-10,{}", i == 0 ? 1 : 0);
    if (i > 0) hat += fmt::format(",{:.6g},0", x[i - 1]);
    hat += fmt::format(",{:.6g},1", x[i]);
    if (i + 1 < x.size()) hat += fmt::format(",{:.6g},0", x[i + 1]);
    hat += fmt::format(",10,{})", i + 1 == x.size() ? 1 : 0);
    const double* row_values = &dc.current[i * y.size()];
    std::string row = fmt::format("pwl(v({}),-10,{:.6g}", out, row_values[0]);
    for (size_t j = 0; j < y.size(); ++j) row += fmt::format(",{:.6g},{:.6g}", y[j], row_values[j]);
    row += fmt::format(",10,{:.6g})", row_values[y.size() - 1]);
    text += (i ? "\n+ +" : "") + hat + "*" + row;
  }
  return text;
}

// the pin charge table as the same sum, bilinear and extended linearly to +-10 V on both axes as
// PinCharge::at extends it, in units of `scale` coulombs
inline std::string charge_expression(const PinCharge& q, const std::string& in, const std::string& out,
                                     double scale) {
  const auto& x = q.input_voltage;
  const auto& y = q.output_voltage;
  const size_t n = x.size(), m = y.size();
  auto beyond = [](double x0, double x1, double v0, double v1, double at) { return v0 + (v1 - v0) * (at - x0) / (x1 - x0); };
  std::string text;
  for (size_t i = 0; i < n; ++i) {
    auto weight = [&](size_t k) { return k == i ? 1.0 : 0.0; };
    std::string hat = fmt::format("pwl(v({}),-10,{:.9g}", in, beyond(x[0], x[1], weight(0), weight(1), -10));
    if (i > 0) hat += fmt::format(",{:.6g},0", x[i - 1]);
    hat += fmt::format(",{:.6g},1", x[i]);
    if (i + 1 < n) hat += fmt::format(",{:.6g},0", x[i + 1]);
    hat += fmt::format(",10,{:.9g})", beyond(x[n - 2], x[n - 1], weight(n - 2), weight(n - 1), 10));
    const double* row = &q.charge[i * m];
    std::string line = fmt::format("pwl(v({}),-10,{:.9g}", out, beyond(y[0], y[1], row[0], row[1], -10) / scale);
    for (size_t j = 0; j < m; ++j) line += fmt::format(",{:.6g},{:.9g}", y[j], row[j] / scale);
    line += fmt::format(",10,{:.9g})", beyond(y[m - 2], y[m - 1], row[m - 2], row[m - 1], 10) / scale);
    text += (i ? "\n+ +" : "") + hat + "*" + line;
  }
  return text;
}

}  // namespace hop
