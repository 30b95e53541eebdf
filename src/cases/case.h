#pragma once
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/library.h"

namespace hop {

struct CaseDriver {
  std::string cell;
  std::string input;   // arc's related pin
  std::string output;  // arc's output pin
  std::vector<std::pair<std::string, int>> side_inputs;  // pin, tied level 0 or 1
};

// line values stay in the units of the case file and of SPEF (ohm, pF)
struct CaseLine {
  double resistance_ohm = 0;
  double capacitance_pf = 0;
  int segments = 0;
  std::vector<std::string> taps;  // fractions of the length ("1/4", "1")
};

// a net of a case; the single-line form of the case file gives one net without a name
struct CaseNet {
  std::string name;
  std::vector<CaseDriver> drivers;
  CaseLine line;
  double receiver_load_pf = 0;
  // a line from each receiver's output pin to load_pf at its far end; its taps are unused
  std::optional<CaseLine> receiver_wire;
  std::vector<double> input_slews_ns;
};

struct Case {
  std::string name;
  std::string file;  // as given on the command line, for the generator line
  std::vector<CaseNet> nets;
};

// "case line2k" or "case light net w1", for messages
std::string net_title(const Case& design, const CaseNet& net);

// one driver at one input slew on one net, with its own input port, line and receivers; the names of a
// named net's stages begin with the net's name
struct StageReceiver {
  std::string instance;
  std::string load_net;
  int node = 0;
};

struct Stage {
  const CaseNet* net = nullptr;
  const CaseDriver* driver = nullptr;
  double input_slew_ns = 0;
  std::string input_port;
  std::string instance;
  std::string line_net;
  std::vector<StageReceiver> receivers;
  std::string sink(const StageReceiver& receiver) const { return receiver.instance + "/" + driver->input; }
};

// the line as elements between nodes 0 (driver pin) .. segments (far end); values are formatted
// once here so that SPEF and the reference deck carry the same text. A receiver wire is laid out the
// same way from the receiver's output pin. A line without resistance is its whole capacitance at node 0,
// and the reference joins its taps to that node.
struct LineResistor {
  int from = 0;
  int to = 0;
  std::string ohms;
};

struct LineCapacitor {
  int node = 0;
  std::string picofarads;
};

struct LineElements {
  std::vector<LineResistor> resistors;
  std::vector<LineCapacitor> capacitors;
};

Case read_case(const std::string& path);
Case parse_case(const std::string& text, const std::string& source);

// node index of every tap; a tap that falls between nodes throws naming the tap and the segment count
std::vector<int> tap_nodes(const CaseLine& line);
LineElements line_elements(const CaseLine& line);

// capacitance on each receiver's output net in pF: the wire, if any, and load_pf
double receiver_output_pf(const CaseNet& net);

// Elmore delay in seconds from the driver pin to every node, with a receiver pin of pin_farads at each tap
std::vector<double> line_elmore(const CaseLine& line, double pin_farads);

std::vector<Stage> case_stages(const Case& design);

std::string case_verilog(const Case& design);
std::string case_spef(const Case& design);
std::string case_sdc(const Case& design);

// checks every stage against a library's index ranges; returns one line per problem
std::vector<std::string> check_case_against_library(const Case& design, const Library& library);

}  // namespace hop
