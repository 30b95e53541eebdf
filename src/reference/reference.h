#pragma once
#include <map>
#include <string>
#include <vector>

#include "cases/case.h"
#include "spice/runner.h"

namespace hop {

// one point of the reference CSV; times in ps from the driver input's 50% crossing
struct ReferenceRow {
  std::string instance;
  std::string cell;
  std::string output_edge;  // rise, fall
  double input_slew_ps = 0;
  std::string sink;
  double driver_pin_ps = 0;
  double sink_delay_ps = 0;
  double sink_slew_ps = 0;
};

// input edges and transient length of a case's decks, in seconds
struct DeckTiming {
  double first_edge = 0;   // start of the rising input ramp
  double second_edge = 0;  // start of the falling input ramp
  double settled = 0;      // where the second edge's sinks are checked against the rail
  double stop = 0;
};

DeckTiming deck_timing(const Case& design);

// largest time step of the transient at an input slew: 33 points on the input ramp, at most 20 ps;
// on line2k the crossings lie within 0.2 ps of those with 2 ps steps
double deck_max_step(double slew);

// supply of a corner (typ, slow, fast)
double corner_vdd(const std::string& corner);

// the value of the last ".param vdd=..." in a model header; a header without one throws
double header_vdd(const std::string& header, const std::string& source);

// port names of a cell's .subckt line in a netlist text; an absent cell throws
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell,
                                      const std::string& source);

// header and netlist are written beside the deck as header.spice and cells.spice
SpiceJob reference_job(const Case& design, const CaseDriver& driver, const std::string& header,
                       const std::string& netlist, const std::string& netlist_source, double vdd);

// rows of one driver cell from its session's measurements; a missing measurement throws naming the point
std::vector<ReferenceRow> reference_rows(const Case& design, const CaseDriver& driver,
                                         const std::map<std::string, double>& measurements, double vdd,
                                         const std::string& job);

std::string reference_csv(const std::vector<ReferenceRow>& rows);

}  // namespace hop
