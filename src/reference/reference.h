#pragma once
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "cases/case.h"
#include "liberty/library.h"
#include "spice/runner.h"
#include "util/waveform_point.h"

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

// the line node whose waveform a session writes to waveform_file after its transient at one input slew
struct WaveformProbe {
  size_t slew = 0;
  int node = 0;
};

inline const std::string waveform_file = "waveform.txt";

// one session for a driver of a net; header and netlist are written beside the deck as header.spice
// and cells.spice. With a probe the session also measures wave_in_e1 and wave_in_e2, the input's
// crossings of half the supply on its rising and falling edge.
SpiceJob reference_job(const Case& design, const CaseNet& net, const CaseDriver& driver, const SettlingWindow& window,
                       const std::string& header, const std::string& netlist, const std::string& netlist_source,
                       double vdd, const std::optional<WaveformProbe>& probe = std::nullopt);

// rows of one driver cell on one net from its session's measurements; a missing measurement throws
// naming the point
std::vector<ReferenceRow> reference_rows(const Case& design, const CaseNet& net, const CaseDriver& driver,
                                         const std::map<std::string, double>& measurements, double vdd,
                                         const std::string& job);

std::string reference_csv(const std::vector<ReferenceRow>& rows);

// the stage and receiver of a point; a point that the case lacks throws
struct WaveformTarget {
  const CaseNet* net = nullptr;
  const CaseDriver* driver = nullptr;
  size_t slew = 0;      // among the net's input slews
  size_t receiver = 0;  // among the stage's receivers
  int node = 0;
};

WaveformTarget find_waveform_point(const Case& design, const WaveformPoint& point);

// time and voltage of each line of a wrdata file of one vector, in s and V; a line that is not two
// numbers, a time that does not rise or fewer than two samples throw
std::vector<std::pair<double, double>> read_wrdata(const std::string& text, const std::string& source);

// the part of the session that holds the point's output edge: from the start of its input ramp to the
// next edge or the end of the run, with time counted from the input's crossing of half the supply
struct WaveformWindow {
  int input_edge = 0;  // 1 rising, 2 falling
  double origin = 0;
  double from = 0;
  double to = 0;
};

// the input edge is the one whose sink slew has the point's sign; a missing measurement throws
WaveformWindow waveform_window(const Case& design, const WaveformTarget& target, const WaveformPoint& point,
                               const SettlingWindow& window, const std::map<std::string, double>& measurements,
                               const std::string& job);

// the samples inside the window as time_ps,volts; a window without two samples throws
std::string waveform_csv(const std::vector<std::pair<double, double>>& samples, const WaveformWindow& window);

// the first crossing of a level at or after a time, interpolated linearly, in s; none throws
double first_crossing(const std::vector<std::pair<double, double>>& samples, double level, double after);

}  // namespace hop
