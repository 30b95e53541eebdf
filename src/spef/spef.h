#pragma once
#include <cstdint>
#include <string>
#include <unordered_map>
#include <vector>

namespace hop {

// node names use ':' between net and node index or between instance and pin ("line0:3", "u1:A");
// a top-level port keeps its own name; *N references are resolved

struct SpefPort {
  std::string name;
  char direction = 'B';  // I, O, B
};

struct SpefConnection {
  std::string name;       // "inst:pin" for *I, port name for *P
  bool is_port = false;   // *P
  char direction = 'B';   // I, O, B
  double load = 0;        // *L, farads (0 if absent)
  std::string driving_cell;  // *D
  int line = 0;
};

// capacitors and resistors name their nodes by position in the net's nodes, which holds each name once
struct SpefCapacitor {
  std::string id;
  uint32_t node_1 = 0;
  uint32_t node_2 = 0;    // set for a coupling capacitor only
  double value = 0;       // farads
  bool coupling = false;
  int line = 0;
};

struct SpefResistor {
  std::string id;
  uint32_t node_1 = 0;
  uint32_t node_2 = 0;
  double value = 0;  // ohms
  int line = 0;
};

struct SpefNet {
  std::string name;
  double total_cap = 0;  // farads
  std::vector<SpefConnection> connections;
  std::vector<std::string> nodes;
  std::vector<SpefCapacitor> capacitors;
  std::vector<SpefResistor> resistors;
  int line = 0;
  bool has_coupling() const;
  // the name at a position of nodes; a position past the end throws
  const std::string& node(uint32_t position) const;
};

struct Parasitics {
  std::string source;
  std::string spef_version;
  std::string design;
  std::string date;
  std::string vendor;
  std::string program;
  std::string version;
  std::vector<std::string> design_flow;
  char divider = '/';
  char delimiter = ':';
  std::string bus_delimiter;
  double time_unit = 0;         // seconds per SPEF time unit
  double capacitance_unit = 0;  // farads
  double resistance_unit = 0;   // ohms
  double inductance_unit = 0;   // henries
  std::vector<SpefPort> ports;
  std::vector<SpefNet> nets;

  // position of each name's first net. The readers build it, and parasitics put together or changed by
  // hand call index_nets() again, because net() throws when the count of nets no longer matches.
  std::unordered_map<std::string, size_t> net_index;
  size_t indexed_nets = 0;
  void index_nets();
  const SpefNet* net(const std::string& name) const;
};

Parasitics read_spef(const std::string& path);
Parasitics parse_spef(const std::string& text, const std::string& source);

}  // namespace hop
