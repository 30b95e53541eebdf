#pragma once
#include <array>
#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/library.h"
#include "liberty/writer.h"

namespace hop {

// operating point of a corner
struct Corner {
  std::string name;     // typ, slow, fast
  double vdd = 0;       // volts
  double temperature = 0;
};
Corner corner_by_name(const std::string& name);

// one cell of this release with its single arc; its stages come from the kit's subcircuit
struct CellSpec {
  std::string name;
  std::string input;
  std::string output;
  std::string function;
  std::string timing_sense;  // positive_unate, negative_unate
};
const CellSpec& cell_spec(const std::string& name);

// cell area in square microns from the SIZE of its LEF macro
double lef_area(const std::filesystem::path& lef, const std::string& cell);

// a characterisation point and its measured figures, SI
struct Point {
  double slew = 0;  // input 20%-80% time, seconds
  double load = 0;  // farads
};

struct PointResult {
  double cell_rise = 0;
  double cell_fall = 0;
  double rise_transition = 0;
  double fall_transition = 0;
  double charge_rise = 0;  // input source charge over the rising input edge, coulombs (negative when charging)
  double charge_fall = 0;
};

// index vectors of one arc, SI
struct Grid {
  std::vector<double> slews;
  std::vector<double> loads;
};

// a DC sweep's grid, volts
struct DcGrid {
  std::vector<double> input;
  std::vector<double> output;
};

// one axis of the DC table: `steps` equal steps from `from` to `to`, and every step numbered from the
// first to the last (exclusive) of a band split in two; bands ascend and do not overlap
struct DcAxis {
  double from = 0;
  double to = 0;
  int steps = 0;
  std::vector<std::pair<int, int>> halved;
};
std::vector<double> place_dc_axis(const DcAxis& axis);

// the DC table's index at a corner: steps halved where the transfer curve's gain is high along the
// input and near both rails along the output
DcGrid dc_grid(double vdd);

// a stretch of an index with one step, swept by one ngspice dc source
struct SweepRun {
  double from = 0;
  double step = 0;
  size_t count = 0;
};

// an index split into runs of equal steps, each point in exactly one run; an index of fewer than two
// points or one that does not ascend throws
std::vector<SweepRun> sweep_runs(const std::vector<double>& index);

// deck text with every @NAME@ replaced; a placeholder left without a value, or a value for none, throws
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source);

// "point K ..." lines of a transient session; every index 0..count-1 exactly once, six numbers each
std::vector<PointResult> parse_points(const std::string& output, size_t count, const std::string& job);

// small-signal capacitances at the stage's output node at one bias, farads: its whole capacitance and
// the shares towards the stage's input node and the next stage's output node
struct SmallSignal {
  double self = 0;
  double input = 0;
  double next = 0;
};

// charges through the holding sources while the output node is pushed by a small step, less their DC
// currents, coulombs, each positive into the source; current is the output source's DC current before
// the push, amperes
struct PushCharge {
  double output = 0;
  double input = 0;
  double next = 0;
  double current = 0;
};

// "dc V_IN V_OUT I" lines of a stage's DC sweep, each placed by its voltages, every point exactly once
DcCurrent parse_dc_sweep(const std::string& output, const DcGrid& grid, const std::string& job);

// "pin V_IN V_OUT Q" lines of a first stage's pin charge session, coulombs, placed like the DC sweep's
PinCharge parse_pin_charge(const std::string& output, const DcGrid& grid, const std::string& job);

// the share of the pin's charge that the stage's output node moves, -dQ/dV_out, on the table at one bias
double pin_charge_miller(const PinCharge& charge, double input, double output);

// the pin's charge over the swing from (0, vdd) to (vdd, 0), divided by vdd
double pin_charge_swing(const PinCharge& charge, double vdd);

// the table's Miller share at the switching bias (input v_switch, output at half the supply) against the
// small-signal Miller capacitance of each edge; more than 10% apart throws naming what. Returns the log line.
std::string check_pin_miller(const PinCharge& charge, double v_switch, double vdd, double miller_fall,
                             double miller_rise, const std::string& what);

// the table's charge over the swing against the pin's rise and fall capacitance from the transient; more than
// 2% apart throws naming what
void check_pin_swing(const PinCharge& charge, double vdd, double rise, double fall, const std::string& what);

// the input voltage at which the stage's DC current is zero with its output at `output`, on the table's
// bilinear surface; no zero, or more than one, throws naming what
double switching_input(const DcCurrent& current, double output, const std::string& what);

// one stage's session at its switching bias; index 0 of each pair is the output node's falling edge, 1
// its rising edge
struct BiasRun {
  std::array<SmallSignal, 2> small_signal;
  std::array<PushCharge, 2> charge;
};

// "ac EDGE SELF INPUT NEXT" and "charge EDGE OUTPUT INPUT NEXT CURRENT" lines, each edge exactly once
BiasRun parse_bias_run(const std::string& output, const std::string& job);

struct EdgeCapacitance {
  double miller = 0;
  double node = 0;  // to ground, both Miller shares removed
  double self = 0;  // the whole capacitance of the node
};

// the figures of one small-signal run; a negative Miller or node capacitance throws naming what
EdgeCapacitance bias_capacitance(const SmallSignal& sample, const std::string& what);

// the same figures as charge over the signed step of the push
EdgeCapacitance charge_step_capacitance(const PushCharge& charge, double swing);

// the model's capacitance of a stage's output node to ground: its whole capacitance less its own Miller
// and the next stage's, so that the three add up to what was measured at the node; negative throws
double ground_capacitance(double self, double own_miller, double next_miller, const std::string& what);

// node_cap_rise and node_cap_fall of every stage of a chain from its node's whole capacitance (self[k],
// index 0 the falling edge and 1 the rising), less its own Miller of that edge and the next stage's of
// the opposite edge; the log gets a line for each stage and edge
void assign_node_capacitances(std::vector<StageModel>& stages, const std::vector<std::array<double, 2>>& self,
                              const std::string& cell, std::string& log);

// whether a charge-step figure lies within the fraction of the small-signal one
bool capacitance_agrees(double small_signal, double charge_step, double fraction = 0.10);

// capacitance from the charge that a source delivers over one edge of the given swing
double charge_capacitance(double charge, double swing);

struct InputCapacitance {
  double rise = 0;
  double fall = 0;
};

// input edge capacitances of one point, farads, rise then fall; a charge of the wrong sign throws
InputCapacitance edge_capacitances(const PointResult& result, double vdd);

// the slower (greater) of two figures, and the greater of two capacitances
double worst(double a, double b);

// interpolation error check against a simulated figure
struct Tolerance {
  double fraction = 0.03;
  double floor = 1e-12;  // seconds
};
bool exceeds(double table, double simulated, const Tolerance& tolerance);
double excess(double table, double simulated, const Tolerance& tolerance);  // error over its allowance

// the midpoints checked between grid points: along each slew interval at every load, along each
// load interval at every slew, and the centre of every cell
struct Midpoint {
  Point point;
  int slew_interval = -1;  // index of the interval's lower point, -1 when on a grid line
  int load_interval = -1;
};
std::vector<Midpoint> midpoints(const Grid& grid);

// the tables' look-up at every midpoint against the figures measured there, one result for each midpoint
struct MidpointCheck {
  size_t failing = 0;  // midpoints with any figure above the allowance
  double worst = 0;    // largest error over the allowance
  std::string worst_text = "none";
};
MidpointCheck check_midpoints(const std::array<Table2, 4>& tables, const std::vector<Midpoint>& midpoints,
                              const std::vector<PointResult>& measured, const Tolerance& tolerance);

// a grid value rounded as the grid file writes it (six significant digits in ns or pF)
double grid_round(double value, double unit);

// the four figures of one arc on a grid, cell_rise, cell_fall, rise_transition and fall_transition, each
// slew-major (value of slew i and load j at i * loads + j)
using Figures = std::array<std::vector<double>, 4>;

// candidate index values of one axis from low to high: both ends and the R10 preferred numbers between
// them (1, 1.25, 1.6, 2, 2.5, 3.15, 4, 5, 6.3 and 8 in each decade), SI
std::vector<double> candidate_axis(double low, double high, double unit);

// a grid picked from the candidates' index values and its largest bilinear error at every candidate,
// in units of the allowance
struct Placement {
  Grid grid;
  double excess = 0;
};

// largest error of the bilinear look-up on `grid`, whose values must all be candidate values, against
// every candidate point
double placement_excess(const Grid& candidates, const Figures& figures, const Grid& grid, const Tolerance& tolerance);

// the grid of at most `budget` points that keeps both ends of each axis and whose look-up lies closest
// to every candidate: for each split of the budget into slews and loads, each axis is chosen in turn by
// an exact minimax programme given the other, and the split with the least error is kept
Placement place_grid(const Grid& candidates, const Figures& figures, const Tolerance& tolerance, size_t budget);

// index range and point budget of one arc, from decks/grids/ranges.toml
struct ArcRange {
  std::string cell;
  std::string related_pin;
  std::string pin;
  std::string when;
  double slew_low = 0, slew_high = 0;  // seconds
  double load_low = 0, load_high = 0;  // farads
  size_t points = 0;
};
std::vector<ArcRange> read_range_file(const std::filesystem::path& file);

// grid file of one cell, one [[arc]] per arc
struct ArcGrid {
  std::string related_pin;
  std::string pin;
  std::string when;
  Grid grid;
};
std::vector<ArcGrid> read_grid_file(const std::filesystem::path& file);
void write_grid_file(const std::filesystem::path& file, const std::vector<ArcGrid>& arcs,
                     const std::string& command, const std::string& note);

struct CharacterizeOptions {
  std::string corner = "typ";
  std::vector<std::string> cells;
  std::filesystem::path out;
  std::filesystem::path grids = "decks/grids";
  std::filesystem::path decks = "decks";
  std::filesystem::path work_dir = "build/run/characterize";
  std::filesystem::path cache_dir = "build/cache";
  int jobs = 2;
  bool place = false;
  std::filesystem::path ranges = "decks/grids/ranges.toml";
  std::string command;  // the command line, for the files' first lines
  Tolerance tolerance;
};

// runs the characterisation and writes the library; returns a short log
std::string characterize(const CharacterizeOptions& options);

// the stage models of one cell's arc from its stage sessions alone, with their capacitance checks; the
// log gets a line for each stage and edge
std::vector<StageModel> characterize_stages(const CharacterizeOptions& options, const std::string& cell,
                                            std::string& log);

}  // namespace hop
