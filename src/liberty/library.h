#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace hop {

// in memory every quantity is SI: seconds, farads, volts, amperes, ohms

// a two-axis NLDM table; values are row-major over index_1 (input slew) then index_2 (load)
struct Table2 {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;

  bool empty() const { return values.empty(); }
  double value(size_t i, size_t j) const { return values.at(i * index_2.size() + j); }
};

// how a look-up fell on the table's axes
struct LookupNote {
  bool extrapolated = false;
};

// how far past its last index value the load axis (index_2) of a look-up may reach
enum class LoadReach { twice, unlimited };

// bilinear inside the grid and linear outside it on either side, which marks the note; a value past
// twice the last index (on the load axis only with LoadReach::twice), or a negative one on an axis that
// starts at zero or above, throws
double lookup(const Table2& table, double x1, double x2, LookupNote* note = nullptr,
              LoadReach reach = LoadReach::twice);

// one-axis variant for tables with a single index
double lookup1(const std::vector<double>& index, const std::vector<double>& values, double x,
               LookupNote* note = nullptr);

// quasi-static output current I(V_in, V_out) of one stage, positive out of the stage into its output node
struct DcCurrent {
  std::vector<double> input_voltage;  // index_1
  std::vector<double> output_voltage; // index_2
  std::vector<double> current;        // row-major, amperes
  bool empty() const { return current.empty(); }
  double at(double v_in, double v_out) const;
};

// quasi-static charge Q(V_in, V_out) held at a first stage's input pin; its change along the pin's and the
// node's paths is the pin's current
struct PinCharge {
  std::vector<double> input_voltage;   // index_1
  std::vector<double> output_voltage;  // index_2
  std::vector<double> charge;          // row-major, coulombs
  bool empty() const { return charge.empty(); }
  // bilinear inside the index and linear beyond it, because the pin's capacitance does not vanish there
  double at(double v_in, double v_out) const;
};

// one channel-connected stage of an arc and side state, driven by the node before it; rise and fall
// name the edge of the stage's own output node
struct StageModel {
  DcCurrent current;
  std::string node;            // output node in the kit's subcircuit; the output pin for the last stage
  double miller_rise = 0;      // between the stage's input and output nodes
  double miller_fall = 0;
  double node_cap_rise = 0;    // output node to ground, Miller shares excluded
  double node_cap_fall = 0;
  PinCharge pin_charge;        // first stage only, empty where not characterised
  double miller(bool rising) const { return rising ? miller_rise : miller_fall; }
  double node_cap(bool rising) const { return rising ? node_cap_rise : node_cap_fall; }
};

// the library's own group for the stages between ccsn_first_stage and ccsn_last_stage
constexpr const char* kMiddleStageGroup = "hopdelay_ccsn_middle_stage";

// the library's own group for a first stage's pin charge table
constexpr const char* kPinChargeGroup = "hopdelay_pin_charge";

struct TimingArc {
  std::string related_pin;
  std::string timing_sense;  // positive_unate, negative_unate, non_unate
  std::string timing_type;   // combinational
  std::string when;          // empty for the default group
  std::string sdf_cond;
  Table2 cell_rise;
  Table2 cell_fall;
  Table2 rise_transition;
  Table2 fall_transition;
  std::vector<StageModel> stages;  // from the pin to the output; empty without current tables
};

struct Pin {
  std::string name;
  std::string direction;  // input, output
  std::string function;
  double capacitance = 0;
  double rise_capacitance = 0;
  double fall_capacitance = 0;
  std::optional<double> max_capacitance;
  std::optional<double> max_transition;  // seconds
  std::vector<TimingArc> timing;
};

struct Cell {
  std::string name;
  double area = 0;
  std::vector<Pin> pins;
  const Pin* pin(const std::string& name) const;
};

// header figures that the method uses; percentages as fractions
struct LibraryHeader {
  double time_unit = 0;               // seconds per library time unit
  double capacitive_load_unit = 0;    // farads per unit
  double voltage_unit = 0;            // volts per unit
  double current_unit = 0;            // amperes per unit
  double pulling_resistance_unit = 0; // ohms per unit
  double nom_voltage = 0;             // volts
  double nom_temperature = 0;
  double nom_process = 1;
  double input_threshold_rise = 0;
  double input_threshold_fall = 0;
  double output_threshold_rise = 0;
  double output_threshold_fall = 0;
  double slew_lower_rise = 0;
  double slew_lower_fall = 0;
  double slew_upper_rise = 0;
  double slew_upper_fall = 0;
  double slew_derate = 1;
};

struct Library {
  std::string name;
  std::string source;  // the file it was read from
  LibraryHeader header;
  std::vector<Cell> cells;
  const Cell* cell(const std::string& name) const;
};

}  // namespace hop
