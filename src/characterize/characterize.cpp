#include "characterize/characterize.h"

#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "characterize/chains.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "util/error.h"

namespace hop {

Corner corner_by_name(const std::string& name) {
  if (name == "typ") return {"typ", 1.2, 25};
  if (name == "slow") return {"slow", 1.08, 125};
  if (name == "fast") return {"fast", 1.32, -40};
  throw Error("unknown corner " + name + " (typ, slow or fast)");
}

const CellSpec& cell_spec(const std::string& name) {
  static const std::vector<CellSpec> cells = {
      {"sg13g2_inv_4", "A", "Y", "!A", "negative_unate"},
      {"sg13g2_buf_8", "A", "X", "A", "positive_unate"},
  };
  for (const auto& c : cells) {
    if (c.name == name) return c;
  }
  throw Error("cell " + name + " is not characterised in this release (sg13g2_inv_4, sg13g2_buf_8)");
}

double lef_area(const std::filesystem::path& lef, const std::string& cell) {
  std::ifstream in(lef);
  if (!in) throw Error("cannot read " + lef.string());
  std::string line;
  int number = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string keyword;
    words >> keyword;
    if (keyword == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
    } else if (inside && keyword == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      if (!(words >> width >> by >> height) || by != "BY") throw file_error(lef.string(), number, "garbled SIZE");
      return width * height;
    } else if (inside && keyword == "END") {
      std::string name;
      words >> name;
      if (name == cell) throw file_error(lef.string(), number, "macro " + cell + " has no SIZE");
    }
  }
  throw Error("macro " + cell + " is not in " + lef.string());
}

std::vector<double> place_dc_axis(const DcAxis& axis) {
  if (axis.steps < 1 || !std::isfinite(axis.from) || !std::isfinite(axis.to) || !(axis.to > axis.from)) {
    throw Error(fmt::format("a DC axis from {} to {} V in {} steps is empty", axis.from, axis.to, axis.steps));
  }
  int previous = 0;
  for (const auto& [first, last] : axis.halved) {
    if (first < previous || last <= first || last > axis.steps) {
      throw Error(fmt::format("the DC axis band of steps {} to {} does not fit {} steps after step {}", first, last,
                              axis.steps, previous));
    }
    previous = last;
  }

  // half steps counted from `from`, so that both ends and every coarse point are exact
  auto at = [&](int half) { return axis.from + (axis.to - axis.from) * half / (2.0 * axis.steps); };
  std::vector<double> index;
  size_t band = 0;
  for (int k = 0; k < axis.steps; ++k) {
    while (band < axis.halved.size() && k >= axis.halved[band].second) ++band;
    index.push_back(at(2 * k));
    if (band < axis.halved.size() && k >= axis.halved[band].first) index.push_back(at(2 * k + 1));
  }
  index.push_back(axis.to);
  return index;
}

// coarse steps of VDD/48 along the input and VDD/20 along the output, halved from 0.55 to 0.65 V of
// input, where the transfer curve's gain is above about 2, and from -0.06 to 0.3 V and 0.9 to 1.26 V of
// output, where the triode region bends the current (figures at 1.2 V)
DcGrid dc_grid(double vdd) {
  DcAxis input{0, vdd, 48, {{22, 26}}};
  DcAxis output{-0.1 * vdd, 1.1 * vdd, 24, {{1, 7}, {17, 23}}};
  return {place_dc_axis(input), place_dc_axis(output)};
}

std::vector<SweepRun> sweep_runs(const std::vector<double>& index) {
  if (index.size() < 2) throw Error(fmt::format("a DC index of {} points cannot be swept", index.size()));
  for (size_t k = 1; k < index.size(); ++k) {
    if (!(index[k] > index[k - 1])) {
      throw Error(fmt::format("the DC index does not ascend at point {} ({} V after {} V)", k, index[k],
                              index[k - 1]));
    }
  }

  std::vector<SweepRun> runs;
  size_t start = 0;
  while (start < index.size()) {
    size_t last = start;
    if (start + 1 < index.size()) {
      double step = index[start + 1] - index[start];
      last = start + 1;
      while (last + 1 < index.size() && std::abs(index[last + 1] - index[last] - step) <= 1e-6 * step) ++last;
    }
    double step = last > start ? (index[last] - index[start]) / static_cast<double>(last - start)
                               : index[start] - index[start - 1];
    runs.push_back({index[start], step, last - start + 1});
    start = last + 1;
  }
  return runs;
}

namespace {

using Clock = std::chrono::steady_clock;

// the charge step is a 10 mV push of the output node into its edge over 1 ps, integrated until 10 ps
// after it, because the devices' series resistances spread the charge over about a picosecond
constexpr double kFrequency = 1e8;
constexpr double kPush = 0.01;
constexpr double kPushStart = 20e-12;
constexpr double kPushEnd = 21e-12;
constexpr double kPushStop = 31e-12;
constexpr double kPushStep = 0.01e-12;

// the pin charge session moves the output node from the table's first output to its row's level, then
// the pin from 0 to the supply, each over 1 ns, and integrates the pin's current
constexpr double kPinOutStart = 0.1e-9;
constexpr double kPinOutEnd = 1.1e-9;
constexpr double kPinInStart = 1.2e-9;
constexpr double kPinInEnd = 2.2e-9;
constexpr double kPinStop = 2.25e-9;
constexpr double kPinStep = 2e-12;

std::string num(double value) { return fmt::format("{:.6g}", value); }

std::string read_text(const std::filesystem::path& file) {
  std::ifstream in(file);
  if (!in) throw Error("cannot read deck template " + file.string());
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// the cell's ports in subcircuit order, mapped onto the deck's nodes
std::string port_nodes(const CellSpec& spec, const std::string& netlist) {
  std::istringstream in(netlist);
  std::string keyword, name, port, nodes;
  in >> keyword >> name;
  while (in >> port) {
    if (port.find('\n') != std::string::npos) break;
    std::string node;
    if (port == spec.input) node = "in";
    else if (port == spec.output) node = "out";
    else if (port == "VDD") node = "vdd";
    else if (port == "VSS") node = "vss";
    else throw Error("cell " + spec.name + " has port " + port + ", which this release cannot bias");
    nodes += (nodes.empty() ? "" : " ") + node;
  }
  return nodes;
}

std::string first_line(const std::string& text) { return text.substr(0, text.find('\n')); }

struct Thresholds {
  double input_rise, input_fall, output_rise, output_fall, lower, upper;
};

struct ArcRun {
  const CellSpec* spec = nullptr;
  std::string job_stem;
  std::string netlist;
  std::string ports;
  Subcircuit subcircuit;
  StateArc state;
  std::vector<ChainStage> chain;
  std::vector<StageModel> stages;
  double drive_rise = 0;  // output current at half swing with the input at the level that lets it rise, amperes
  double drive_fall = 0;
  std::map<std::pair<double, double>, PointResult> known;
};

class Characterizer {
 public:
  explicit Characterizer(const CharacterizeOptions& options)
      : options_(options), corner_(corner_by_name(options.corner)) {
    transient_ = read_text(options.decks / "transient.sp");
    point_ = read_text(options.decks / "transient_point.sp");
    stage_ = read_text(options.decks / "stage.sp");
    stage_dc_ = read_text(options.decks / "stage_dc.sp");
    stage_ac_ = read_text(options.decks / "stage_ac.sp");
    stage_charge_ = read_text(options.decks / "stage_charge.sp");
    stage_pin_ = read_text(options.decks / "stage_pin.sp");
    thresholds_ = {0.5, 0.5, 0.5, 0.5, 0.2, 0.8};
    spice_.workers = std::max(1, options.jobs);
    spice_.corner = corner_.name;
    spice_.work_dir = options.work_dir;
    spice_.cache_dir = options.cache_dir;
  }

  std::vector<StageModel> stages_of(const std::string& cell, std::string& log) {
    add_arcs({cell});
    run_stages();
    log = log_;
    return arcs_.front().stages;
  }

  std::string run() {
    auto start = Clock::now();
    add_arcs(options_.cells);
    run_stages();
    log_ += fmt::format("stage sweeps: {:.1f} s\n", seconds(start));

    std::vector<Grid> grids;
    if (options_.place) {
      grids = place();
    } else {
      for (auto& arc : arcs_) grids.push_back(committed_grid(arc));
      std::vector<std::vector<Point>> batch;
      for (size_t a = 0; a < arcs_.size(); ++a) {
        batch.push_back(grid_points(grids[a]));
        batch.back().push_back(capacitance_point_);
      }
      simulate(batch, "grid");
    }

    Library lib = assemble(grids);
    std::filesystem::create_directories(options_.out.parent_path());
    std::ofstream out(options_.out);
    if (!out) throw Error("cannot write " + options_.out.string());
    LibertyExtras extras = extras_;
    extras.generator = "generated by " + options_.command + " from ngspice runs on the kit's transistor netlists";
    write_liberty(lib, out, extras);
    out.close();
    if (!out) throw Error("cannot write " + options_.out.string());

    size_t points = 0;
    for (size_t a = 0; a < arcs_.size(); ++a) {
      size_t n = grids[a].slews.size() * grids[a].loads.size();
      points += n;
      log_ += fmt::format("{}: {} slews x {} loads = {} points, {} transients run\n", arcs_[a].spec->name,
                          grids[a].slews.size(), grids[a].loads.size(), n, arcs_[a].known.size());
    }
    log_ += fmt::format("{} grid points, {} sessions, {:.1f} s wall with {} workers; wrote {}\n", points, sessions_,
                        seconds(start), spice_.workers, options_.out.string());
    return log_;
  }

 private:
  static double seconds(Clock::time_point start) {
    return std::chrono::duration<double>(Clock::now() - start).count();
  }

  std::map<std::string, std::string> common(const ArcRun& arc) const {
    return {{"CELL", arc.spec->name},
            {"INPUT", arc.spec->input},
            {"OUTPUT", arc.spec->output},
            {"STATE", "none"},
            {"MODELS", kit_model_header(corner_.name)},
            {"VDD", num(corner_.vdd)},
            {"NETLIST", arc.netlist},
            {"PORTS", arc.ports}};
  }

  void add_arcs(const std::vector<std::string>& cells) {
    for (const auto& name : cells) {
      ArcRun arc;
      arc.spec = &cell_spec(name);
      arc.job_stem = fmt::format("{}_{}_{}_{}", corner_.name, name, arc.spec->input, arc.spec->output);
      arc.netlist = kit_cell_netlist(name);
      arc.ports = port_nodes(*arc.spec, first_line(arc.netlist));
      find_chain(arc);
      arcs_.push_back(std::move(arc));
    }
  }

  void find_chain(ArcRun& arc) const {
    arc.subcircuit = parse_subcircuit(arc.netlist);
    bool found = false;
    for (const auto& state : state_arcs(arc.subcircuit)) {
      if (state.input != arc.spec->input || state.output != arc.spec->output) continue;
      if (found) throw Error(fmt::format("{}: the arc {} -> {} has side states, which this release does not time",
                                         arc.spec->name, state.input, state.output));
      arc.state = state;
      found = true;
    }
    if (!found) {
      throw Error(fmt::format("{}: the subcircuit has no arc {} -> {}", arc.spec->name, arc.spec->input,
                              arc.spec->output));
    }
    arc.chain = stage_chain(arc.subcircuit, arc.state);
    bool inverting = arc.spec->timing_sense == "negative_unate";
    if (inverting != (arc.chain.size() % 2 == 1)) {
      throw Error(fmt::format("{}: a chain of {} stages does not fit timing_sense {}", arc.spec->name,
                              arc.chain.size(), arc.spec->timing_sense));
    }
  }

  // nodes of the flattened copy: ports keep their names behind p_, inner nodes get x_
  static std::string top_node(const Subcircuit& cell, const std::string& node) {
    if (node == "VDD") return "vdd";
    if (node == "VSS") return "vss";
    for (const auto& port : cell.ports) {
      if (port == node) return "p_" + node;
    }
    return "x_" + node;
  }

  // a session of one stage in a flattened copy of its cell, running the given analyses
  SpiceJob stage_job(const ArcRun& arc, size_t k, const std::string& label, const std::string& analyses) const {
    const ChainStage& stage = arc.chain[k];
    const Subcircuit& cell = arc.subcircuit;
    const double vdd = corner_.vdd;

    std::map<std::string, bool> low = arc.state.side;
    low[arc.state.input] = false;
    auto at_low = logic_values(cell, low);

    std::map<std::string, std::string> ports;
    for (const auto& port : cell.ports) ports[port] = top_node(cell, port);
    std::string in = top_node(cell, stage.input);
    std::string out = top_node(cell, stage.output);

    // side inputs sit at their levels; the pin, the stages before and the block's other switching
    // gates follow the stage input, because they have already switched when it moves
    std::string holds;
    for (const auto& [pin, level] : arc.state.side) {
      holds += fmt::format("vside_{} {} 0 {}\n", pin, top_node(cell, pin), level ? num(vdd) : "0");
    }
    std::vector<std::string> followers;
    if (stage.input != arc.state.input) followers.push_back(arc.state.input);
    for (size_t j = 0; j + 1 < k; ++j) followers.push_back(arc.chain[j].output);
    for (const auto& follower : stage.followers) followers.push_back(follower.first);
    std::set<std::string> held;
    for (const auto& node : followers) {
      if (node == stage.input || !held.insert(node).second) continue;
      bool in_phase = at_low.at(node) == at_low.at(stage.input);
      holds += fmt::format("bfollow_{} {} 0 v = {}\n", held.size(), top_node(cell, node),
                           in_phase ? fmt::format("v({})", in) : fmt::format("{} - v({})", num(vdd), in));
    }
    if (k + 1 < arc.chain.size()) {
      holds += fmt::format("vnext {} 0 dc {{v_next}} ac 0\n", top_node(cell, arc.chain[k + 1].output));
    }

    std::map<std::string, std::string> values = {
        {"STAGE", std::to_string(k + 1)}, {"CELL", arc.spec->name}, {"INPUT", arc.spec->input},
        {"OUTPUT", arc.spec->output}, {"STATE", arc.state.when.empty() ? "none" : arc.state.when},
        {"STAGE_INPUT", stage.input}, {"STAGE_OUTPUT", stage.output}, {"MODELS", kit_model_header(corner_.name)},
        {"VDD", num(vdd)}, {"FLAT", flatten(cell, ports, "x_")}, {"IN_NODE", in}, {"OUT_NODE", out},
        {"PUSH_START", num(kPushStart)}, {"PUSH_END", num(kPushEnd)}, {"HOLDS", holds}, {"ANALYSES", analyses}};
    SpiceJob job;
    job.name = fmt::format("{}_stage{}_{}", arc.job_stem, k + 1, label);
    job.deck = fill_template(stage_, values, (options_.decks / "stage.sp").string());
    return job;
  }

  SpiceJob sweep_job(const ArcRun& arc, size_t k) const {
    const ChainStage& stage = arc.chain[k];
    DcGrid grid = dc_grid(corner_.vdd);

    // ngspice's dc takes one step for each source, so every pair of equal-step runs gets its own sweep
    auto stop = [](const SweepRun& run) {
      return num(run.from + (static_cast<double>(run.count) - 0.75) * run.step);
    };
    std::string sweeps;
    for (const SweepRun& out : sweep_runs(grid.output)) {
      for (const SweepRun& in : sweep_runs(grid.input)) {
        sweeps += fill_template(
            stage_dc_,
            {{"IN_NODE", top_node(arc.subcircuit, stage.input)},
             {"OUT_NODE", top_node(arc.subcircuit, stage.output)}, {"IN_FROM", num(in.from)}, {"IN_TO", stop(in)},
             {"IN_STEP", num(in.step)}, {"OUT_FROM", num(out.from)}, {"OUT_TO", stop(out)},
             {"OUT_STEP", num(out.step)}},
            (options_.decks / "stage_dc.sp").string());
      }
    }
    return stage_job(arc, k, "dc", sweeps);
  }

  // small-signal run and push of each edge at the switching bias: output at half the supply, input
  // at `v_switch`, the next stage's output at the rail it leaves on that edge
  SpiceJob bias_job(const ArcRun& arc, size_t k, double v_switch) const {
    const double vdd = corner_.vdd;
    const double half = 0.5 * vdd;
    const bool has_next = k + 1 < arc.chain.size();
    const std::string frequency = num(kFrequency);
    std::string analyses;
    for (int edge = 0; edge < 2; ++edge) {
      bool rising = edge == 1;
      std::string v_next = rising ? num(vdd) : "0";
      analyses += fill_template(stage_ac_, {{"V_IN", num(v_switch)}, {"V_OUT", num(half)}, {"V_NEXT", v_next},
                                            {"FREQUENCY", frequency}, {"EDGE", rising ? "rise" : "fall"},
                                            {"NEXT_AC", has_next ? "imag(i(vnext)) / (2 * pi * " + frequency + ")"
                                                                 : "0"}},
                                (options_.decks / "stage_ac.sp").string());
      std::string next_charge = "let q_next = 0\nlet next_before = 0\nlet next_after = 0";
      if (has_next) {
        next_charge = fmt::format(
            "meas tran q_next integ i(vnext) from={0} to={1}\nmeas tran next_before find i(vnext) at={2}\n"
            "meas tran next_after find i(vnext) at={1}",
            num(kPushStart), num(kPushStop), num(kPushStart - 1e-12));
      }
      analyses += fill_template(
          stage_charge_,
          {{"V_IN", num(v_switch)}, {"V_NEXT", v_next}, {"V_START", num(half)},
           {"V_END", num(rising ? half + kPush : half - kPush)}, {"STEP", num(kPushStep)},
           {"STOP", num(kPushStop)}, {"PUSH_START", num(kPushStart)},
           {"PUSH_MIDDLE", num(0.5 * (kPushStart + kPushEnd))}, {"BEFORE", num(kPushStart - 1e-12)},
           {"EDGE", rising ? "rise" : "fall"}, {"NEXT_CHARGE", next_charge}},
          (options_.decks / "stage_charge.sp").string());
    }
    return stage_job(arc, k, "bias", analyses);
  }

  // the first stage's pin charge on the DC table's index, one transient for each output level
  SpiceJob pin_job(const ArcRun& arc) const {
    const DcGrid grid = dc_grid(corner_.vdd);
    std::string analyses;
    for (double out : grid.output) {
      std::string samples;
      for (size_t i = 0; i < grid.input.size(); ++i) {
        double at = kPinInStart + (kPinInEnd - kPinInStart) * grid.input[i] / corner_.vdd;
        samples += fmt::format("meas tran q_{0} integ i(vin) from=0 to={1}\nlet pin_q = -q_{0}\n"
                               "echo \"pin {2} {3} $&pin_q\"\n", i, num(at), num(grid.input[i]), num(out));
      }
      analyses += fill_template(stage_pin_,
                                {{"VDD", num(corner_.vdd)}, {"IN_START", num(kPinInStart)}, {"IN_END", num(kPinInEnd)},
                                 {"OUT_FROM", num(grid.output.front())}, {"V_OUT", num(out)},
                                 {"OUT_START", num(kPinOutStart)}, {"OUT_END", num(kPinOutEnd)},
                                 {"STEP", num(kPinStep)}, {"STOP", num(kPinStop)}, {"SAMPLES", samples}},
                                (options_.decks / "stage_pin.sp").string());
    }
    return stage_job(arc, 0, "pin", analyses);
  }

  std::string stage_name(const ArcRun& arc, size_t k) const {
    const ChainStage& stage = arc.chain[k];
    return fmt::format("{} stage {} ({} -> {})", arc.spec->name, k + 1, stage.input, stage.output);
  }

  StageModel sweep_model(const ArcRun& arc, size_t k, const DcCurrent& current) const {
    StageModel model;
    model.current = current;
    model.node = arc.chain[k].output;
    for (bool rising : {false, true}) {
      // an inverting stage drives its node up with its input low
      double drive = current.at(rising ? 0 : corner_.vdd, 0.5 * corner_.vdd);
      if (rising ? !(drive > 0) : !(drive < 0)) {
        throw Error(fmt::format("{} {}: the DC sweep gives {:.4g} A at half swing, which does not drive the node {}",
                                stage_name(arc, k), rising ? "rise" : "fall", drive, rising ? "up" : "down"));
      }
    }
    return model;
  }

  // Miller capacitances and whole node capacitances at the bias, each held against its charge step
  void bias_capacitances(const ArcRun& arc, size_t k, double v_switch, const BiasRun& run, StageModel& model,
                         std::array<double, 2>& self) {
    for (int edge = 0; edge < 2; ++edge) {
      bool rising = edge == 1;
      std::string what = fmt::format("{} {}", stage_name(arc, k), rising ? "rise" : "fall");
      EdgeCapacitance sample = bias_capacitance(run.small_signal[edge], what);
      EdgeCapacitance step = charge_step_capacitance(run.charge[edge], rising ? kPush : -kPush);
      log_ += fmt::format("{}: at input {:.4g} V, output {:.4g} V ({:.3g} uA): Miller {:.4g} fF, whole node {:.4g} fF, "
                          "less both Miller shares {:.4g} fF; charge step {:.4g} and {:.4g} fF\n",
                          what, v_switch, 0.5 * corner_.vdd, run.charge[edge].current * 1e6, sample.miller * 1e15,
                          sample.self * 1e15, sample.node * 1e15, step.miller * 1e15, step.node * 1e15);
      if (!capacitance_agrees(sample.miller, step.miller) || !capacitance_agrees(sample.node, step.node)) {
        throw Error(fmt::format("{}: the charge step differs from the small-signal capacitance by more than 10% "
                                "(Miller {:.4g} against {:.4g} fF, node {:.4g} against {:.4g} fF)",
                                what, step.miller * 1e15, sample.miller * 1e15, step.node * 1e15, sample.node * 1e15));
      }
      (rising ? model.miller_rise : model.miller_fall) = sample.miller;
      self[edge] = sample.self;
    }
  }

  // every stage's DC sweep first, because the bias of its capacitances lies on its own transfer curve
  void run_stages() {
    std::vector<SpiceJob> jobs;
    std::vector<std::pair<size_t, size_t>> owners;
    for (size_t a = 0; a < arcs_.size(); ++a) {
      for (size_t k = 0; k < arcs_[a].chain.size(); ++k) {
        jobs.push_back(sweep_job(arcs_[a], k));
        owners.push_back({a, k});
      }
    }
    auto results = spice(jobs);
    DcGrid grid = dc_grid(corner_.vdd);
    std::vector<double> switching;
    std::vector<SpiceJob> bias_jobs;
    for (size_t j = 0; j < jobs.size(); ++j) {
      auto [a, k] = owners[j];
      arcs_[a].stages.push_back(sweep_model(arcs_[a], k, parse_dc_sweep(results[j].output, grid, jobs[j].name)));
      switching.push_back(
          switching_input(arcs_[a].stages[k].current, 0.5 * corner_.vdd, stage_name(arcs_[a], k)));
      bias_jobs.push_back(bias_job(arcs_[a], k, switching.back()));
    }

    for (const auto& arc : arcs_) bias_jobs.push_back(pin_job(arc));
    results = spice(bias_jobs);
    std::vector<std::vector<std::array<double, 2>>> self(arcs_.size());
    for (size_t j = 0; j < owners.size(); ++j) {
      auto [a, k] = owners[j];
      self[a].emplace_back();
      bias_capacitances(arcs_[a], k, switching[j], parse_bias_run(results[j].output, bias_jobs[j].name),
                        arcs_[a].stages[k], self[a].back());
    }
    for (size_t a = 0; a < arcs_.size(); ++a) {
      size_t j = owners.size() + a;
      size_t first = static_cast<size_t>(std::find(owners.begin(), owners.end(), std::make_pair(a, size_t{0})) -
                                         owners.begin());
      StageModel& stage = arcs_[a].stages.front();
      stage.pin_charge = parse_pin_charge(results[j].output, grid, bias_jobs[j].name);
      // the small-signal run takes the same Miller share from the output node's side
      log_ += check_pin_miller(stage.pin_charge, switching[first], corner_.vdd, stage.miller_fall, stage.miller_rise,
                               stage_name(arcs_[a], 0));
    }

    for (size_t a = 0; a < arcs_.size(); ++a) {
      assign_node_capacitances(arcs_[a].stages, self[a], arcs_[a].spec->name, log_);
    }

    for (auto& arc : arcs_) {
      const DcCurrent& last = arc.stages.back().current;
      double half = 0.5 * corner_.vdd;
      arc.drive_rise = last.at(0, half);
      arc.drive_fall = -last.at(corner_.vdd, half);
    }
  }

  std::vector<SpiceResult> spice(const std::vector<SpiceJob>& jobs) {
    sessions_ += jobs.size();
    return run_spice(jobs, spice_);
  }

  std::string point_block(const ArcRun& arc, size_t index, const Point& p) const {
    const auto& t = thresholds_;
    double vdd = corner_.vdd;
    double swing = t.upper - t.lower;
    double ramp = p.slew / swing;
    bool inverting = arc.spec->timing_sense == "negative_unate";

    // expected output edges set the window and the maximum step; ngspice would otherwise take the
    // print step as its maximum step
    double edge_rise = swing * vdd * p.load / arc.drive_rise + ramp / 150 + 5e-12;
    double edge_fall = swing * vdd * p.load / arc.drive_fall + ramp / 150 + 5e-12;
    double first = inverting ? edge_fall : edge_rise;
    double second = inverting ? edge_rise : edge_fall;
    double t_fall = rise_start_ + ramp + 10 * first + 50e-12;
    double stop = t_fall + ramp + 10 * second + 50e-12;
    double max_step = std::min(edge_rise, edge_fall) / 25;

    std::string fall_text = num(t_fall);
    std::map<std::string, std::string> values = {
        {"INDEX", std::to_string(index)},
        {"RAMP", num(ramp)},
        {"LOAD", num(p.load)},
        {"T_FALL", fall_text},
        {"STOP", num(stop)},
        {"MAX_STEP", num(max_step)},
        {"IN_RISE_EDGE", inverting ? "fall" : "rise"},
        {"IN_FALL_EDGE", inverting ? "rise" : "fall"},
        {"IN_RISE_V", num((inverting ? t.input_fall : t.input_rise) * vdd)},
        {"IN_FALL_V", num((inverting ? t.input_rise : t.input_fall) * vdd)},
        {"OUT_RISE_V", num(t.output_rise * vdd)},
        {"OUT_FALL_V", num(t.output_fall * vdd)},
        {"SLEW_LOW_RISE_V", num(t.lower * vdd)},
        {"SLEW_HIGH_RISE_V", num(t.upper * vdd)},
        {"SLEW_LOW_FALL_V", num(t.lower * vdd)},
        {"SLEW_HIGH_FALL_V", num(t.upper * vdd)},
        {"RISE_TD", inverting ? fall_text : "0"},
        {"FALL_TD", inverting ? "0" : fall_text},
    };
    return fill_template(point_, values, (options_.decks / "transient_point.sp").string());
  }

  // one batch: for each arc a list of points; each arc's list is split over the workers
  void simulate(const std::vector<std::vector<Point>>& batch, const std::string& label) {
    std::vector<SpiceJob> jobs;
    std::vector<std::pair<size_t, std::vector<Point>>> owners;
    for (size_t a = 0; a < arcs_.size(); ++a) {
      std::vector<Point> missing;
      for (const auto& p : batch[a]) {
        if (!arcs_[a].known.count({p.slew, p.load})) missing.push_back(p);
      }
      std::sort(missing.begin(), missing.end(), [](const Point& x, const Point& y) {
        return x.slew != y.slew ? x.slew < y.slew : x.load < y.load;
      });
      missing.erase(std::unique(missing.begin(), missing.end(),
                             [](const Point& x, const Point& y) { return x.slew == y.slew && x.load == y.load; }),
                 missing.end());
      if (missing.empty()) continue;
      size_t chunks = std::min(missing.size(), static_cast<size_t>(spice_.workers));
      for (size_t c = 0; c < chunks; ++c) {
        std::vector<Point> part;
        for (size_t k = c; k < missing.size(); k += chunks) part.push_back(missing[k]);
        std::string blocks;
        for (size_t k = 0; k < part.size(); ++k) blocks += point_block(arcs_[a], k, part[k]);
        auto values = common(arcs_[a]);
        values["T_RISE"] = num(rise_start_);
        values["POINTS"] = blocks;
        SpiceJob job;
        job.name = fmt::format("{}_{}_{}_{}", arcs_[a].job_stem, label, batch_count_, c);
        job.deck = fill_template(transient_, values, (options_.decks / "transient.sp").string());
        jobs.push_back(job);
        owners.push_back({a, part});
      }
    }
    ++batch_count_;
    if (jobs.empty()) return;
    auto results = spice(jobs);
    for (size_t k = 0; k < jobs.size(); ++k) {
      auto& [a, part] = owners[k];
      auto measured = parse_points(results[k].output, part.size(), jobs[k].name);
      for (size_t i = 0; i < part.size(); ++i) arcs_[a].known[{part[i].slew, part[i].load}] = measured[i];
    }
  }

  static std::vector<Point> grid_points(const Grid& grid) {
    std::vector<Point> list;
    for (double s : grid.slews) {
      for (double c : grid.loads) list.push_back({s, c});
    }
    return list;
  }

  ArcGrid arc_grid(const ArcRun& arc, const Grid& grid) const {
    return {arc.spec->input, arc.spec->output, "", grid};
  }

  Grid committed_grid(const ArcRun& arc) const {
    auto file = options_.grids / (arc.spec->name + ".toml");
    for (const auto& g : read_grid_file(file)) {
      if (g.related_pin == arc.spec->input && g.pin == arc.spec->output && g.when.empty()) return g.grid;
    }
    throw Error(fmt::format("{}: no arc {} -> {}", file.string(), arc.spec->input, arc.spec->output));
  }

  std::array<Table2, 4> tables(const ArcRun& arc, const Grid& grid) const {
    std::array<Table2, 4> list;
    for (auto& t : list) {
      t.index_1 = grid.slews;
      t.index_2 = grid.loads;
    }
    for (double s : grid.slews) {
      for (double c : grid.loads) {
        auto found = arc.known.find({s, c});
        if (found == arc.known.end()) {
          throw Error(fmt::format("{}: no result at {:g} s, {:g} F", arc.spec->name, s, c));
        }
        const auto& r = found->second;
        list[0].values.push_back(r.cell_rise);
        list[1].values.push_back(r.cell_fall);
        list[2].values.push_back(r.rise_transition);
        list[3].values.push_back(r.fall_transition);
      }
    }
    return list;
  }

  const ArcRange& range_of(const std::vector<ArcRange>& ranges, const ArcRun& arc) const {
    for (const auto& range : ranges) {
      if (range.cell == arc.spec->name && range.related_pin == arc.spec->input && range.pin == arc.spec->output &&
          range.when.empty()) {
        return range;
      }
    }
    throw Error(fmt::format("{}: no range for {} {} -> {}", options_.ranges.string(), arc.spec->name,
                            arc.spec->input, arc.spec->output));
  }

  Figures figures_on(const ArcRun& arc, const Grid& grid) const {
    auto t = tables(arc, grid);
    Figures list;
    for (size_t k = 0; k < 4; ++k) list[k] = t[k].values;
    return list;
  }

  std::vector<Grid> place() {
    auto ranges = read_range_file(options_.ranges);
    std::vector<Grid> candidates;
    std::vector<std::vector<Point>> batch;
    for (const auto& arc : arcs_) {
      const auto& range = range_of(ranges, arc);
      candidates.push_back({candidate_axis(range.slew_low, range.slew_high, 1e-9),
                            candidate_axis(range.load_low, range.load_high, 1e-12)});
      batch.push_back(grid_points(candidates.back()));
    }
    auto start = Clock::now();
    simulate(batch, "candidates");
    log_ += fmt::format("candidates: {:.1f} s\n", seconds(start));

    std::vector<Grid> grids;
    std::vector<std::string> notes;
    for (size_t a = 0; a < arcs_.size(); ++a) {
      const auto& range = range_of(ranges, arcs_[a]);
      auto placed = place_grid(candidates[a], figures_on(arcs_[a], candidates[a]), options_.tolerance, range.points);
      grids.push_back(placed.grid);
      notes.push_back(fmt::format(
          "placed within {} points from {} x {} candidates; worst bilinear error at the candidates {:.2f} times "
          "{:g}% or {:g} ps",
          range.points, candidates[a].slews.size(), candidates[a].loads.size(), placed.excess,
          100 * options_.tolerance.fraction, options_.tolerance.floor * 1e12));
    }

    // midpoints of the placed grids, the guide's own check
    start = Clock::now();
    std::vector<std::vector<Midpoint>> mids(arcs_.size());
    batch.assign(arcs_.size(), {});
    for (size_t a = 0; a < arcs_.size(); ++a) {
      mids[a] = midpoints(grids[a]);
      for (const auto& m : mids[a]) batch[a].push_back(m.point);
      batch[a].push_back(capacitance_point_);
    }
    simulate(batch, "midpoints");
    for (size_t a = 0; a < arcs_.size(); ++a) {
      std::vector<PointResult> measured;
      for (const auto& m : mids[a]) measured.push_back(arcs_[a].known.at({m.point.slew, m.point.load}));
      auto result = check_midpoints(tables(arcs_[a], grids[a]), mids[a], measured, options_.tolerance);
      std::string check = fmt::format("midpoints: {} of {} above the bound, worst {:.2f} times it ({})",
                                      result.failing, mids[a].size(), result.worst, result.worst_text);
      log_ += fmt::format("{}: {}x{} grid, {}; {}\n", arcs_[a].spec->name, grids[a].slews.size(),
                          grids[a].loads.size(), notes[a], check);
      write_grid_file(options_.grids / (arcs_[a].spec->name + ".toml"), {arc_grid(arcs_[a], grids[a])},
                      options_.command, notes[a] + "\n" + check);
    }
    log_ += fmt::format("midpoint check: {:.1f} s\n", seconds(start));
    return grids;
  }

  Library assemble(const std::vector<Grid>& grids) {
    Library lib;
    lib.name = "hopdelay_" + corner_.name;
    auto& h = lib.header;
    h.time_unit = 1e-9;
    h.capacitive_load_unit = 1e-12;
    h.voltage_unit = 1;
    h.current_unit = 1e-3;
    h.pulling_resistance_unit = 1e3;
    h.nom_voltage = corner_.vdd;
    h.nom_temperature = corner_.temperature;
    h.nom_process = 1;
    h.input_threshold_rise = thresholds_.input_rise;
    h.input_threshold_fall = thresholds_.input_fall;
    h.output_threshold_rise = thresholds_.output_rise;
    h.output_threshold_fall = thresholds_.output_fall;
    h.slew_lower_rise = h.slew_lower_fall = thresholds_.lower;
    h.slew_upper_rise = h.slew_upper_fall = thresholds_.upper;
    h.slew_derate = 1;

    auto lef = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
    for (size_t a = 0; a < arcs_.size(); ++a) {
      const auto& arc = arcs_[a];
      Cell cell;
      cell.name = arc.spec->name;
      cell.area = lef_area(lef, cell.name);

      // charge over swing at one light point, because the steps at heavy loads are too coarse for the
      // input current's integral
      Pin input;
      input.name = arc.spec->input;
      input.direction = "input";
      auto caps = edge_capacitances(arc.known.at({capacitance_point_.slew, capacitance_point_.load}), corner_.vdd);
      input.rise_capacitance = caps.rise;
      input.fall_capacitance = caps.fall;
      input.capacitance = worst(caps.rise, caps.fall);
      check_pin_swing(arc.stages.front().pin_charge, corner_.vdd, caps.rise, caps.fall,
                      fmt::format("{} pin {}", cell.name, input.name));
      input.max_transition = grids[a].slews.back();

      Pin output;
      output.name = arc.spec->output;
      output.direction = "output";
      output.function = arc.spec->function;
      output.max_capacitance = grids[a].loads.back();
      TimingArc timing;
      timing.related_pin = arc.spec->input;
      timing.timing_sense = arc.spec->timing_sense;
      timing.timing_type = "combinational";
      auto t = tables(arc, grids[a]);
      timing.cell_rise = t[0];
      timing.cell_fall = t[1];
      timing.rise_transition = t[2];
      timing.fall_transition = t[3];
      timing.stages = arc.stages;
      output.timing.push_back(timing);

      cell.pins = {input, output};
      lib.cells.push_back(cell);
    }
    return lib;
  }

  const CharacterizeOptions& options_;
  Corner corner_;
  std::string transient_, point_, stage_, stage_dc_, stage_ac_, stage_charge_, stage_pin_;
  Thresholds thresholds_;
  SpiceOptions spice_;
  std::vector<ArcRun> arcs_;
  LibertyExtras extras_;
  std::string log_;
  size_t sessions_ = 0;
  int batch_count_ = 0;
  double rise_start_ = 20e-12;
  Point capacitance_point_{0.1e-9, 0.01e-12};
};

}  // namespace

std::string characterize(const CharacterizeOptions& options) {
  if (options.cells.empty()) throw Error("characterize: no cells given");
  return Characterizer(options).run();
}

std::vector<StageModel> characterize_stages(const CharacterizeOptions& options, const std::string& cell,
                                            std::string& log) {
  return Characterizer(options).stages_of(cell, log);
}

}  // namespace hop
