#pragma once
#include <map>
#include <string>
#include <vector>

#include "cases/case.h"
#include "liberty/library.h"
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

// settling time of a driver's deck after the end of each input ramp, in seconds
struct SettlingWindow {
  double after_rise = 0;  // after the rising input edge
  double after_fall = 0;  // after the falling input edge
  std::vector<double> fastest_edge;  // at each input slew of the net, in its order
};

// eight times the sum of the driver's table transition at the net's total capacitance and the line's
// largest Elmore delay, the bound of HopDelay's own transient. Each input edge takes the worst over the
// net's input slews and the output edges that the arc's timing_sense allows. fastest_edge is the
// shorter of the rise and fall transitions at the same load for each input slew. A cell, pin or table
// that the library lacks throws naming it.
SettlingWindow settling_window(const Case& design, const CaseNet& net, const CaseDriver& driver,
                               const Library& library);

// input edges and transient length of a driver's deck, in seconds
struct DeckTiming {
  double first_edge = 0;   // start of the rising input ramp
  double second_edge = 0;  // start of the falling input ramp
  double settled = 0;      // where the second edge's sinks are checked against the rail
  double stop = 0;
};

DeckTiming deck_timing(const Case& design, const CaseNet& net, const SettlingWindow& window);

// largest time step of the transient at an input slew: 33 points on the input ramp and 25 on the
// fastest output edge, at most 20 ps
double deck_max_step(double slew, double fastest_edge);

// supply of a corner (typ, slow, fast)
double corner_vdd(const std::string& corner);

// the value of the last ".param vdd=..." in a model header; a header without one throws
double header_vdd(const std::string& header, const std::string& source);

// port names of a cell's .subckt line in a netlist text; an absent cell throws
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell,
                                      const std::string& source);

// one session for a driver of a net; header and netlist are written beside the deck as header.spice
// and cells.spice
SpiceJob reference_job(const Case& design, const CaseNet& net, const CaseDriver& driver, const SettlingWindow& window,
                       const std::string& header, const std::string& netlist, const std::string& netlist_source,
                       double vdd);

// rows of one driver cell on one net from its session's measurements; a missing measurement throws
// naming the point
std::vector<ReferenceRow> reference_rows(const Case& design, const CaseNet& net, const CaseDriver& driver,
                                         const std::map<std::string, double>& measurements, double vdd,
                                         const std::string& job);

std::string reference_csv(const std::vector<ReferenceRow>& rows);

}  // namespace hop
