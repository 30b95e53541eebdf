#pragma once
#include <optional>
#include <string>
#include <vector>

#include "liberty/library.h"

namespace hop {

// values stay in the SDC's units, which are the library's time and capacitance units

struct InputTransition {
  bool rise = true;
  bool fall = true;
  double value = 0;
  std::vector<std::string> ports;
  int line = 0;
};

struct Load {
  double value = 0;
  bool on_nets = false;  // get_nets rather than get_ports
  std::vector<std::string> objects;
  int line = 0;
};

struct Constraints {
  std::string source;
  std::vector<InputTransition> input_transitions;
  std::vector<Load> loads;
  // the last setting that covers the object wins, as in SDC
  std::optional<double> input_transition(const std::string& port, bool rise) const;
  std::optional<double> port_load(const std::string& port) const;
  std::optional<double> net_load(const std::string& net) const;
};

Constraints read_sdc(const std::string& path);
Constraints parse_sdc(const std::string& text, const std::string& source);

// SDC value to SI with the library's units
double sdc_seconds(double value, const LibraryHeader& header);
double sdc_farads(double value, const LibraryHeader& header);

}  // namespace hop
