#pragma once
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace hop {

// delays in seconds; an absent edge is written as ()

struct SdfIopath {
  std::string from;  // input pin
  std::string to;    // output pin
  std::string cond;  // SDF condition (the arc's sdf_cond); empty for the default entry
  std::optional<double> rise;
  std::optional<double> fall;
};

struct SdfCell {
  std::string cell_type;
  std::string instance;
  std::vector<SdfIopath> iopaths;
};

// pins as "inst/pin", top-level ports by their own name
struct SdfInterconnect {
  std::string from;
  std::string to;
  std::optional<double> rise;
  std::optional<double> fall;
};

struct SdfDesign {
  std::string design;  // top module, also the CELLTYPE of the interconnect cell
  std::vector<SdfCell> cells;
  std::vector<SdfInterconnect> interconnects;
};

void write_sdf(const SdfDesign& design, std::ostream& out);
void write_sdf(const SdfDesign& design, const std::string& path);

}  // namespace hop
