#pragma once
#include <string>
#include <utility>
#include <vector>

namespace hop {

struct Instance {
  std::string cell;
  std::string name;
  std::vector<std::pair<std::string, std::string>> connections;  // pin, net (net empty for .A())
  int line = 0;
  // net on a pin, nullptr if the pin is not connected
  const std::string* net(const std::string& pin) const;
};

struct Module {
  std::string name;
  std::vector<std::string> ports;  // header order
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> wires;
  std::vector<Instance> instances;
  int line = 0;
  const Instance* instance(const std::string& name) const;
  bool is_input(const std::string& net) const;
  bool is_output(const std::string& net) const;
};

struct Netlist {
  std::string source;
  std::vector<Module> modules;
  const Module* module(const std::string& name) const;
  // the one module no other module instantiates; throws when there is not exactly one
  const Module& top() const;
};

Netlist read_verilog(const std::string& path);
Netlist parse_verilog(const std::string& text, const std::string& source);

}  // namespace hop
