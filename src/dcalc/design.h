#pragma once
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "dcalc/stage.h"
#include "liberty/library.h"
#include "sdc/sdc.h"
#include "sdf/sdf.h"
#include "spef/spef.h"
#include "verilog/verilog.h"

namespace hop {

// one row of the per-sink CSV, in SI units
struct SinkRow {
  std::string instance;
  std::string cell;
  std::string related_pin;
  std::string pin;
  bool rising = false;
  double input_slew = 0;
  std::string net;
  std::string sink;
  double ceff = 0;
  double iopath = 0;
  double t50 = 0;
  double driver_pin = 0;
  double sink_delay = 0;
  double sink_slew = 0;
  double interconnect = 0;
};

struct DelayReport {
  int nets_timed = 0;
  std::vector<std::string> lumped_nets;
  std::vector<std::string> tabled_nets;      // lumped, timed from the tables alone, for want of stage models
  std::vector<std::string> fixed_receivers;  // sinks of lumped nets loaded by their fixed Liberty capacitance
  std::vector<std::string> coupled_nets;
  int arcs_timed = 0;
  int lookups = 0;
  int extrapolated_lookups = 0;
  int most_passes = 0;
  int most_steps = 0;
  int clamped_handovers = 0;
  int receivers_in_transient = 0;  // sink loads taken from the receiver's first stage, over every arc
  int receivers_without_charge = 0;  // of those, first stages without a pin charge table (capacitor form)
  int negative_interconnects = 0;  // sinks that cross before t50
  double largest_pin_offset = 0;   // |driver pin crossing - t50| over simulated stages, seconds
};

struct DelayResult {
  std::vector<SinkRow> rows;
  SdfDesign sdf;
  DelayReport report;
  std::vector<WaveformSample> waveform;  // of the options' waveform point
};

// the larger of the value held and a new one; empty takes the new one
void keep_larger(std::optional<double>& held, double value);

// the net as an RC network for one output edge: every sink pin's Liberty capacitance is added at its
// node and coupling capacitors are grounded at this net's end
struct NetSink {
  std::string name;  // "inst/pin" or a port
  std::string node;  // SPEF node name
  double capacitance = 0;
};
RcNet build_rc_net(const SpefNet& spef, const std::string& driver_node, const std::vector<NetSink>& sinks,
                   double extra_driver_load, bool* coupled);

// the timing group whose first stage loads a receiver's pin: the pin's only group, or its one default
// group among side states; none, or several defaults, throws
struct ReceiverArc {
  const TimingArc* arc = nullptr;
  const Pin* output = nullptr;
};
ReceiverArc receiver_arc(const Cell& cell, const std::string& pin);

// the sink load of that first stage for the pin's edge. pin_farads is the Liberty capacitance that the
// net holds at the sink; output, the pi model of the cell's output net, loads the stage's node when the
// stage drives the output pin. A group without stage models, or a pin capacitance below twice the
// Miller share, throws.
ReceiverLoad receiver_load(const Cell& cell, const std::string& pin, const ReceiverArc& found, bool pin_rising,
                           double pin_farads, const PiModel& output);

// links the top module against the libraries, takes the input ports' slews from the constraints
// (arrival 0) and times every instance output net from its inputs onward. A waveform point in the
// options that no simulated arc reaches, or that more than one arc reaches, throws.
// jobs threads time the arcs and edges of every instance whose fan-in is done. The result, and the error
// thrown when arcs fail, are those of one thread taking the instances in the order they became ready.
DelayResult calculate_delays(const std::vector<Library>& libraries, const Netlist& netlist,
                             const Constraints& constraints, const Parasitics& parasitics,
                             const StageOptions& options, size_t jobs = 1);

void write_sink_csv(const std::vector<SinkRow>& rows, std::ostream& out);
void write_delay_report(const DelayReport& report, const StageOptions& options, std::ostream& out);

}  // namespace hop
