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

}  // namespace hop
