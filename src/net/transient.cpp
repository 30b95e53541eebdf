#include "net/transient.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

double Ramp::at(double t) const {
  double swing = t <= start ? 0.0 : std::min(supply, (t - start) * slope);
  return rising ? swing : supply - swing;
}

namespace {

// one crossing of a level in the switching direction, interpolated inside the step
struct Level {
  double voltage = 0;
  bool crossed = false;
  double time = 0;

  void check(bool rising, double t0, double v0, double t1, double v1) {
    if (crossed) return;
    bool past = rising ? v1 >= voltage : v1 <= voltage;
    if (!past) return;
    crossed = true;
    time = v1 == v0 ? t1 : t0 + (t1 - t0) * (voltage - v0) / (v1 - v0);
  }
};

struct SinkProbe {
  size_t position = 0;
  Level near;
  Level threshold;
  Level far;
};

// Newton steps before a bracket is searched even though every step stayed inside the known bounds
constexpr int kNewtonSteps = 10;

// narrows low and high to a bracket of the residual's root, searched outward from the rails
[[gnu::noinline]] void search_bracket(VoltageSurface& current, double diagonal, double rhs, double input_voltage,
                                      double supply, const std::string& net, double time, double& low,
                                      double& high) {
  auto residual = [&](double v) { return diagonal * v - rhs - current.at(input_voltage, v).value; };

  // the table is bounded, so the residual grows without limit on both sides
  double below = -supply;
  double above = 2 * supply;
  for (int i = 0; i < 60 && residual(below) > 0; ++i) below -= above - below;
  for (int i = 0; i < 60 && residual(above) < 0; ++i) above += above - below;
  if (residual(below) > 0 || residual(above) < 0) {
    throw Error(fmt::format("net {}: no driver pin voltage balances the current table at {:.6g} s", net, time));
  }
  // Newton's own bounds narrow the bracket unless a residual with more than one root set them apart
  if (std::max(low, below) < std::min(high, above)) {
    low = std::max(low, below);
    high = std::min(high, above);
  } else {
    low = below;
    high = above;
  }
}

}  // namespace

double solve_node(VoltageSurface& current, double diagonal, double rhs, double input_voltage, double guess,
                  double supply, const std::string& net, double time, NewtonCount& count, Patch* last) {
  // the residual is known to be negative at low and positive at high
  double low = -std::numeric_limits<double>::infinity();
  double high = std::numeric_limits<double>::infinity();
  bool bracketed = false;
  const double tolerance = 1e-9 * supply;

  double v = guess;
  for (int i = 0; i < 100; ++i) {
    ++count.iterations;
    Patch patch = current.at(input_voltage, v);
    if (last) *last = patch;
    double value = diagonal * v - rhs - patch.value;
    if (value == 0) return v;
    if (value < 0) low = v;
    else high = v;

    double slope = diagonal - patch.by_output;
    double next = slope > 0 ? v - value / slope : std::numeric_limits<double>::quiet_NaN();
    if (std::abs(next - v) < tolerance) return next;
    if (!bracketed && (!(next > low && next < high) || i == kNewtonSteps)) {
      search_bracket(current, diagonal, rhs, input_voltage, supply, net, time, low, high);
      bracketed = true;
      ++count.brackets;
    }
    if (!(next > low && next < high)) next = 0.5 * (low + high);
    if (std::abs(next - v) < tolerance || high - low < 1e-12 * supply) return next;
    v = next;
  }
  throw Error(fmt::format("net {}: Newton at the driver pin did not converge in 100 iterations at {:.6g} s", net,
                          time));
}

namespace {

// the chain's inner nodes and the driver pin; node k is the output of stage k
class Chain {
 public:
  Chain(const DriverModel& driver, double supply) : driver_(driver), supply_(supply) {
    if (driver.stages == nullptr) return;
    const auto& stages = *driver.stages;
    size_t n = stages.size();
    miller_.resize(n);
    ground_.resize(n);
    inner_.resize(n > 0 ? n - 1 : 0);
    for (size_t k = 0; k < n; ++k) {
      bool rising = driver.output.rising == ((n - 1 - k) % 2 == 0);
      miller_[k] = stages[k].miller(rising);
      ground_[k] = stages[k].node_cap(rising);
      if (k + 1 < n) inner_[k] = rising ? 0.0 : supply;
    }
    if (n > 0) pin_capacitance_ = ground_[n - 1] + miller_[n - 1];
    next_ = inner_;
    present_.resize(n);
    if (!std::isfinite(driver.handover)) return;
    surfaces_.reserve(n);
    for (const auto& stage : stages) surfaces_.emplace_back(stage.current);
  }

  bool empty() const { return ground_.empty(); }

  // capacitance that the last stage adds at the driver pin, and its Miller share towards its input
  double pin_capacitance() const { return pin_capacitance_; }
  double pin_miller() const { return empty() ? 0 : miller_[last()]; }

  double input_of(size_t k, const std::vector<double>& nodes, double input) const {
    return k == 0 ? input : nodes[k - 1];
  }
  double last_input(const std::vector<double>& nodes, double input) const { return input_of(last(), nodes, input); }

  // every stage's current at the step's start, which no retry or pass of the step changes
  void start_step(double t0, double pin0) {
    const double u0 = driver_.input.at(t0);
    for (size_t k = 0; k < present_.size(); ++k) {
      double out0 = k < inner_.size() ? inner_[k] : pin0;
      present_[k] = surfaces_[k].at(input_of(k, inner_, u0), out0).value;
    }
  }

  // trapezoidal step of the inner nodes and, in the device region, the pin. The pin's own network is
  // folded into pin_diagonal and pin_rhs; Gauss-Seidel sweeps solve each node against its neighbours.
  double step(double h, double t0, double t1, double pin0, double& pin1, bool device, bool euler,
              double pin_diagonal, double pin_rhs, const std::string& net, NewtonCount& count) {
    const double order = euler ? 1 : 2;
    const double keep = euler ? 0 : 1;
    const double u0 = driver_.input.at(t0);
    const double u1 = driver_.input.at(t1);
    const size_t n = inner_.size();
    std::copy(inner_.begin(), inner_.end(), next_.begin());
    for (int sweep = 0; sweep < 200; ++sweep) {
      double change = 0;
      for (size_t k = 0; k < n; ++k) {
        double in0 = input_of(k, inner_, u0), in1 = input_of(k, next_, u1);
        double out0 = k + 1 < n ? inner_[k + 1] : pin0;
        double out1 = k + 1 < n ? next_[k + 1] : pin1;
        double own = miller_[k], onward = miller_[k + 1];
        double total = ground_[k] + own + onward;
        double present = keep * present_[k];
        double diagonal = order * total / h;
        double rhs = order / h * (total * inner_[k] + own * (in1 - in0) + onward * (out1 - out0)) + present;
        double value = solve_node(surfaces_[k], diagonal, rhs, in1, next_[k], supply_, net, t1, count);
        change = std::max(change, std::abs(value - next_[k]));
        next_[k] = value;
      }
      if (device) {
        size_t k = last();
        double in0 = last_input(inner_, u0), in1 = last_input(next_, u1);
        double present = keep * present_[k];
        double caps = pin_capacitance();
        double diagonal = pin_diagonal + order * caps / h;
        double rhs = pin_rhs + present + order / h * (caps * pin0 + pin_miller() * (in1 - in0));
        double value = solve_node(surfaces_[k], diagonal, rhs, in1, pin1, supply_, net, t1, count);
        change = std::max(change, std::abs(value - pin1));
        pin1 = value;
      }
      if (n == 0 || change <= 1e-9 * supply_) return largest_change();
    }
    throw Error(fmt::format("net {}: the driver's stage nodes did not settle in 200 sweeps at {:.6g} s", net, t1));
  }

  double largest_change() const {
    double largest = 0;
    for (size_t k = 0; k < inner_.size(); ++k) largest = std::max(largest, std::abs(next_[k] - inner_[k]));
    return largest;
  }
  void accept() { inner_.swap(next_); }

 private:
  size_t last() const { return ground_.size() - 1; }

  const DriverModel& driver_;
  double supply_;
  std::vector<double> miller_;
  std::vector<double> ground_;
  double pin_capacitance_ = 0;
  std::vector<VoltageSurface> surfaces_;
  std::vector<double> present_;
  std::vector<double> inner_;
  std::vector<double> next_;
};

// a receiver's stage node beside its sink; along and offset give the node as a linear function of the
// sink's voltage at the present Newton iterate
struct ReceiverNode {
  size_t position = 0;
  std::optional<VoltageSurface> current;
  std::optional<VoltageSurface> charge;
  double current_before = 0;  // at the step's start
  double charge_before = 0;
  double miller = 0;
  double total = 0;  // node to ground and Miller
  double v = 0;
  double next = 0;
  double pin = 0;     // the sink's voltage that the node was solved at
  double drift = 0;   // the sink's slope over the last accepted step, V/s
  double along = 0;
  double offset = 0;
  double conductance = 0;  // to the far capacitance of the node's output net, none when 0
  double far = 0;
  double far_v = 0;
  double far_base = 0;  // far node at the step's end as far_base + far_along * node
  double far_along = 0;
};

// the tree's nodes in solver order (parents first) reduced to the ones the passes solve: the driver pin, the
// receivers' sinks and every node where two branches holding them meet. The others are eliminated once a
// step attempt, a leaf into its parent and a node on a path between two kept nodes into both, which joins
// them by a conductance of their own, and are recovered from the kept nodes once the passes have settled.
class Reduction {
 public:
  Reduction(const std::vector<long>& parent, const std::vector<double>& conductance, const std::vector<bool>& port)
      : parent_(parent), conductance_(conductance), child_(parent.size(), -1), up_(parent.size(), 0),
        link_(parent.size()), diagonal_(parent.size()), rhs_(parent.size()), inverse_(parent.size()),
        absorbed_link_(parent.size()) {
    size_t n = parent.size();
    std::vector<bool> kept = port;
    kept[0] = true;
    std::vector<int> branches(n, 0);
    std::vector<long> branch(n, -1);
    for (size_t p = n - 1; p >= 1; --p) {
      size_t q = static_cast<size_t>(parent[p]);
      if (branches[p] >= 2) kept[p] = true;
      if (kept[p] || branches[p] == 1) {
        ++branches[q];
        branch[q] = kept[p] ? static_cast<long>(p) : branch[p];
      }
      if (!kept[p]) child_[p] = branches[p] == 1 ? branch[p] : -1;
    }
    for (size_t p = 1; p < n; ++p) {
      if (!kept[p]) continue;
      size_t q = static_cast<size_t>(parent[p]);
      while (!kept[q]) q = static_cast<size_t>(parent[q]);
      up_[p] = q;
    }
    for (size_t p = 1; p < n; ++p) {
      if (kept[p]) kept_nodes_.push_back(p);
      else eliminated_.push_back(p);
    }
  }

  // the network's own rows with every other node eliminated, into diagonal and rhs at the kept nodes; the
  // rows are taken over, and the vectors given back hold no row
  void reduce(std::vector<double>& own_diagonal, std::vector<double>& own_rhs) {
    diagonal_.swap(own_diagonal);
    rhs_.swap(own_rhs);
    for (size_t p : kept_nodes_) link_[p] = conductance_[p];
    for (auto it = eliminated_.rbegin(); it != eliminated_.rend(); ++it) {
      size_t p = *it;
      size_t q = static_cast<size_t>(parent_[p]);
      double g = conductance_[p];
      inverse_[p] = 1 / diagonal_[p];
      diagonal_[q] -= g * g * inverse_[p];
      rhs_[q] += g * rhs_[p] * inverse_[p];
      if (child_[p] < 0) continue;
      size_t c = static_cast<size_t>(child_[p]);
      double gc = link_[c];
      absorbed_link_[p] = gc;
      diagonal_[c] -= gc * gc * inverse_[p];
      rhs_[c] += gc * rhs_[p] * inverse_[p];
      link_[c] = gc * g * inverse_[p];
    }
  }

  void start_pass(std::vector<double>& diagonal, std::vector<double>& rhs) const {
    diagonal[0] = diagonal_[0];
    rhs[0] = rhs_[0];
    for (size_t p : kept_nodes_) {
      diagonal[p] = diagonal_[p];
      rhs[p] = rhs_[p];
    }
  }

  // the kept nodes into the driver pin's row
  void eliminate(std::vector<double>& diagonal, std::vector<double>& rhs, std::vector<double>& inverse) const {
    for (auto it = kept_nodes_.rbegin(); it != kept_nodes_.rend(); ++it) {
      size_t p = *it;
      double g = link_[p];
      inverse[p] = 1 / diagonal[p];
      diagonal[up_[p]] -= g * g * inverse[p];
      rhs[up_[p]] += g * rhs[p] * inverse[p];
    }
  }

  // the kept nodes from the pin, with the inverses and rhs that eliminate left
  void substitute(const std::vector<double>& rhs, const std::vector<double>& inverse, std::vector<double>& v) const {
    for (size_t p : kept_nodes_) v[p] = (rhs[p] + link_[p] * v[up_[p]]) * inverse[p];
  }

  // the eliminated nodes from the kept ones
  void recover(std::vector<double>& v) const {
    for (size_t p : eliminated_) {
      double sum = rhs_[p] + conductance_[p] * v[static_cast<size_t>(parent_[p])];
      if (child_[p] >= 0) sum += absorbed_link_[p] * v[static_cast<size_t>(child_[p])];
      v[p] = sum * inverse_[p];
    }
  }

 private:
  const std::vector<long>& parent_;
  const std::vector<double>& conductance_;
  std::vector<long> child_;   // the kept node below an eliminated one on a path, none when -1
  std::vector<size_t> up_;    // the kept node above a kept one
  std::vector<double> link_;  // conductance from a kept node to up_
  std::vector<size_t> kept_nodes_;  // kept nodes but the pin, parents first
  std::vector<size_t> eliminated_;  // parents first
  std::vector<double> diagonal_;
  std::vector<double> rhs_;
  std::vector<double> inverse_;
  std::vector<double> absorbed_link_;  // conductance to child_ when the node was eliminated
};

constexpr int kReceiverPasses = 40;
constexpr double kReceiverTolerance = 1e-9;

// the receiver's node solved exactly at the sink's iterate, with the tangent of the node against the
// sink there; the trapezoidal charge balance of the node is (Q1 - Q0) order / h = I1 + keep I0
void fold_receiver(ReceiverNode& receiver, double pin, double pin_before, double order, double keep, double h,
                   double supply, const std::string& net, double time, NewtonCount& count) {
  VoltageSurface& current = *receiver.current;
  double self = order * receiver.total / h;
  const double coupling = order * receiver.miller / h;
  double history = self * receiver.v - coupling * pin_before + keep * receiver.current_before;

  // the far capacitance behind the wire is eliminated exactly, because its node is linear. The terms
  // are written so that nothing cancels when the wire's conductance is huge.
  if (receiver.conductance > 0) {
    const double g = receiver.conductance;
    const double far = order * receiver.far / h;
    const double past = keep * g * (receiver.v - receiver.far_v);
    receiver.far_base = (far * receiver.far_v + past) / (far + g);
    receiver.far_along = g / (far + g);
    self += g * far / (far + g);
    history += far * (g * receiver.far_v - past) / (far + g);
  }
  const double rhs = history + coupling * pin;
  // the tangent takes the slopes at the last Newton iterate, within 1e-9 supply of the node. They set
  // only how fast the passes converge, not where to.
  Patch patch;
  const double node = solve_node(current, self, rhs, pin, receiver.next, supply, net, time, count, &patch);
  const double stiffness = self - patch.by_output;
  receiver.pin = pin;
  receiver.next = node;
  receiver.along = stiffness > 0 ? (coupling + patch.by_input) / stiffness : 0.0;
  receiver.offset = node - receiver.along * pin;
}

TransientResult integrate(const RcNet& net, const RcTree& tree, const DriverModel& driver,
                          const std::vector<SinkLevels>& levels, double driver_threshold,
                          const TransientOptions& options, bool need_driver, const std::vector<ReceiverLoad>& loads) {
  if (levels.size() != net.sinks.size()) {
    throw Error(fmt::format("net {}: {} sink levels for {} sinks", net.name, levels.size(), net.sinks.size()));
  }
  if (!loads.empty() && loads.size() != net.sinks.size()) {
    throw Error(fmt::format("net {}: {} receiver loads for {} sinks", net.name, loads.size(), net.sinks.size()));
  }
  const double supply = driver.output.supply;
  if (!(supply > 0) || !(driver.output.slope > 0)) {
    throw Error(fmt::format("net {}: driver ramp needs a positive supply and slope", net.name));
  }
  if (std::isfinite(driver.handover)) {
    if (driver.stages == nullptr || driver.stages->empty()) {
      throw Error(fmt::format("net {}: driver arc has no DC current table", net.name));
    }
    for (const auto& stage : *driver.stages) {
      if (stage.current.empty()) {
        throw Error(fmt::format("net {}: a stage of the driver arc has no DC current table", net.name));
      }
    }
  }
  const bool rising = driver.output.rising;
  Chain chain(driver, supply);

  // solver positions follow the tree order; a capacitor-only net is one node
  size_t n = tree.resistive ? tree.order.size() : 1;
  std::vector<size_t> position_of(net.size(), 0);
  std::vector<long> parent(n, -1);
  std::vector<double> conductance(n, 0.0);
  std::vector<double> capacitance(n, 0.0);
  if (tree.resistive) {
    for (size_t p = 0; p < n; ++p) position_of[tree.order[p]] = p;
    for (size_t p = 0; p < n; ++p) {
      size_t k = tree.order[p];
      capacitance[p] = tree.capacitance[k];
      if (tree.parent[k] >= 0) {
        parent[p] = static_cast<long>(position_of[static_cast<size_t>(tree.parent[k])]);
        conductance[p] = 1.0 / tree.resistance[k];
      }
    }
  } else {
    capacitance[0] = net.total_capacitance();
  }
  // receivers take the pin's Liberty capacitance off their sink and put their own in its place
  std::vector<ReceiverNode> receivers;
  for (size_t s = 0; s < loads.size(); ++s) {
    const ReceiverLoad& load = loads[s];
    if (load.current == nullptr) continue;
    if (load.current->empty()) {
      throw Error(fmt::format("net {}: receiver at {} has no DC current table", net.name, net.sinks[s].name));
    }
    if (!(load.ground >= 0) || !(load.miller >= 0) || !(load.node >= 0) || !(load.pin_capacitance >= 0)) {
      throw Error(fmt::format("net {}: receiver at {} has a negative or missing capacitance", net.name,
                              net.sinks[s].name));
    }
    ReceiverNode node;
    node.position = tree.resistive ? position_of[net.sinks[s].node] : 0;
    node.current.emplace(*load.current);
    node.miller = load.miller;
    node.total = load.node + load.miller;
    node.v = rising ? supply : 0.0;
    node.next = node.v;
    if (!(load.wire >= 0) || !(load.far >= 0)) {
      throw Error(fmt::format("net {}: receiver at {} has a negative or missing output wire", net.name,
                              net.sinks[s].name));
    }
    if (load.wire > 0 && load.far > 0) {
      node.conductance = 1 / load.wire;
      node.far = load.far;
    } else {
      node.total += load.far;
    }
    node.far_v = node.v;
    if (load.charge && load.charge->empty()) {
      throw Error(fmt::format("net {}: receiver at {} has an empty pin charge table", net.name, net.sinks[s].name));
    }
    if (load.charge) node.charge.emplace(*load.charge);
    capacitance[node.position] += (node.charge ? 0.0 : load.ground + load.miller) - load.pin_capacitance;
    if (capacitance[node.position] < -1e-21) {
      throw Error(fmt::format("net {}: sink {} holds less capacitance than its receiver pin's {:.4g} F", net.name,
                              net.sinks[s].name, load.pin_capacitance));
    }
    capacitance[node.position] = std::max(0.0, capacitance[node.position]);
    receivers.push_back(node);
  }

  std::vector<double> node_conductance(n, 0.0);
  for (size_t p = 1; p < n; ++p) {
    node_conductance[p] += conductance[p];
    node_conductance[static_cast<size_t>(parent[p])] += conductance[p];
  }
  std::vector<bool> port(n, false);
  for (const auto& receiver : receivers) port[receiver.position] = true;
  Reduction reduction(parent, conductance, port);

  // probes
  auto make_level = [&](double fraction) {
    Level level;
    level.voltage = fraction * supply;
    return level;
  };
  std::vector<SinkProbe> probes;
  for (size_t s = 0; s < net.sinks.size(); ++s) {
    SinkProbe probe;
    probe.position = position_of[net.sinks[s].node];
    probe.near = make_level(rising ? levels[s].lower : levels[s].upper);
    probe.threshold = make_level(levels[s].threshold);
    probe.far = make_level(rising ? levels[s].upper : levels[s].lower);
    probes.push_back(probe);
  }
  Level driver_level = make_level(driver_threshold);
  if (options.recorded_sink >= static_cast<long>(net.sinks.size())) {
    throw Error(fmt::format("net {}: recorded sink {} of {} sinks", net.name, options.recorded_sink,
                            net.sinks.size()));
  }
  const bool recording = options.recorded_sink >= 0;
  const size_t recorded = recording ? position_of[net.sinks[static_cast<size_t>(options.recorded_sink)].node] : 0;
  Level settled_level = make_level(rising ? 0.99 : 0.01);

  // time axis; the inner nodes need the whole input edge
  bool device_driver = std::isfinite(driver.handover);
  double start = std::min(driver.output.start, driver.handover);
  if (device_driver) start = std::min(start, driver.input.start);
  double end = options.end;
  if (!(end > start)) {
    throw Error(fmt::format("net {}: window end {:.6g} s is not after the driver ramp start {:.6g} s", net.name, end,
                            start));
  }
  std::vector<double> breakpoints{driver.handover, driver.output.end(), end};
  if (device_driver) {
    breakpoints.push_back(driver.input.start);
    breakpoints.push_back(driver.input.end());
  }
  std::sort(breakpoints.begin(), breakpoints.end());
  const double step_voltage = options.step_voltage > 0 ? options.step_voltage : supply / 256;
  const double span = end - start;
  const double min_step = span * 1e-9;
  const double max_step = span / 64;
  double step = std::min(max_step, 0.5 * step_voltage / driver.output.slope);
  if (device_driver && std::isfinite(driver.input.slope)) {
    step = std::min(step, 0.5 * step_voltage / driver.input.slope);
  }

  std::vector<double> v(n, rising ? 0.0 : supply);
  std::vector<double> next(n), diagonal(n), rhs(n), inverse(n), own_diagonal(n), own_rhs(n);
  double t = start;
  TransientResult result;
  result.receivers = static_cast<int>(receivers.size());
  NewtonCount newton;

  auto finished = [&] {
    if (!need_driver) return driver_level.crossed;
    if (!driver_level.crossed) return false;
    for (const auto& probe : probes) {
      if (!probe.far.crossed || !probe.threshold.crossed || !probe.near.crossed) return false;
    }
    return !recording || settled_level.crossed;
  };
  if (recording) result.waveform.push_back({t, v[recorded]});

  while (!finished()) {
    if (t >= end) break;
    if (result.steps >= options.max_steps) {
      throw Error(fmt::format("net {}: transient ran out of {} time steps at {:.6g} s of a window ending at {:.6g} s",
                              net.name, options.max_steps, t, end));
    }

    // land exactly on the next breakpoint
    double target = end;
    for (double b : breakpoints) {
      if (b > t * (1 + 1e-12) + min_step * 1e-3) {
        target = b;
        break;
      }
    }
    double h = std::min(step, target - t);
    if (target - t - h < 1e-3 * h) h = target - t;

    // the step's start holds for every retry
    for (auto& receiver : receivers) {
      receiver.current_before = receiver.current->at(v[receiver.position], receiver.v).value;
      if (receiver.charge) receiver.charge_before = receiver.charge->at(v[receiver.position], receiver.v).value;
    }
    if (device_driver) chain.start_step(t, v[0]);

    double largest = 0;
    while (true) {
      double t1 = t + h;
      bool current_region = t1 > driver.handover;

      // trapezoidal companion system; the first step of the device region is a backward Euler step,
      // because the ramp's history is not the device's and the trapezoidal rule would ring on it
      bool euler = current_region && t <= driver.handover;
      const double order = euler ? 1 : 2;
      const double keep = euler ? 0 : 1;

      // the network's own rows, reduced once for every pass
      for (size_t p = 0; p < n; ++p) {
        double c = order * capacitance[p] / h;
        own_diagonal[p] = c + node_conductance[p];
        own_rhs[p] = c * v[p];
        if (p == 0 || euler) continue;
        size_t q = static_cast<size_t>(parent[p]);
        double flow = conductance[p] * (v[p] - v[q]);
        own_rhs[p] -= flow;
        own_rhs[q] += flow;
      }
      reduction.reduce(own_diagonal, own_rhs);

      // Newton on the receivers: each is solved at its sink's present iterate and folded into the
      // sink's row along its tangent, so a net without receivers takes one pass
      for (auto& receiver : receivers) receiver.next = receiver.v;
      bool settled = false;
      double inner_change = 0;
      for (int pass = 0; pass < kReceiverPasses && !settled; ++pass) {
        reduction.start_pass(diagonal, rhs);
        for (auto& receiver : receivers) {
          // the first pass extrapolates the last step, which saves a pass on most steps
          double pin = pass == 0 ? v[receiver.position] + receiver.drift * h : next[receiver.position];
          fold_receiver(receiver, pin, v[receiver.position], order, keep, h, supply, net.name, t1, newton);
          if (receiver.charge) {
            // the pin's charge at the step's end, linear in the sink along the node's tangent
            const Patch q = receiver.charge->at(pin, receiver.next);
            const double slope = q.by_input + q.by_output * receiver.along;
            diagonal[receiver.position] += order * slope / h;
            rhs[receiver.position] += order / h * (receiver.charge_before - q.value + slope * pin);
            continue;
          }
          double coupling = order * receiver.miller / h;
          diagonal[receiver.position] -= coupling * receiver.along;
          rhs[receiver.position] += coupling * (receiver.offset - receiver.v);
        }

        reduction.eliminate(diagonal, rhs, inverse);

        double previous_pin = next[0];
        next[0] = current_region ? (pass == 0 ? v[0] : previous_pin) : driver.output.at(t1);
        if (device_driver) {
          inner_change = chain.step(h, t, t1, v[0], next[0], current_region, euler, diagonal[0], rhs[0], net.name,
                                    newton);
        }
        reduction.substitute(rhs, inverse, next);

        settled = true;
        for (auto& receiver : receivers) {
          double pin = next[receiver.position];
          if (std::abs(pin - receiver.pin) > kReceiverTolerance * supply) settled = false;
          receiver.next = receiver.offset + receiver.along * pin;
        }
      }

      reduction.recover(next);
      largest = inner_change;
      for (size_t p = 0; p < n; ++p) largest = std::max(largest, std::abs(next[p] - v[p]));
      for (const auto& receiver : receivers) largest = std::max(largest, std::abs(receiver.next - receiver.v));
      if (!settled) {
        if (h <= min_step) {
          throw Error(fmt::format("net {}: the receivers' Newton iterations did not settle in {} passes at {:.6g} s",
                                  net.name, kReceiverPasses, t1));
        }
        h = std::max(min_step, 0.25 * h);
        continue;
      }
      if (largest <= step_voltage || h <= min_step) break;
      h = std::max(min_step, h * std::max(0.25, 0.8 * step_voltage / largest));
    }

    double t1 = t + h;
    for (auto& probe : probes) {
      double v0 = v[probe.position];
      double v1 = next[probe.position];
      probe.near.check(rising, t, v0, t1, v1);
      probe.threshold.check(rising, t, v0, t1, v1);
      probe.far.check(rising, t, v0, t1, v1);
    }
    driver_level.check(rising, t, v[0], t1, next[0]);
    if (recording) {
      settled_level.check(rising, t, v[recorded], t1, next[recorded]);
      result.waveform.push_back({t1, next[recorded]});
    }
    for (auto& receiver : receivers) receiver.drift = (next[receiver.position] - v[receiver.position]) / h;
    v.swap(next);
    chain.accept();
    for (auto& receiver : receivers) {
      if (receiver.conductance > 0) receiver.far_v = receiver.far_base + receiver.far_along * receiver.next;
      receiver.v = receiver.next;
    }
    t = t1;
    ++result.steps;

    double growth = largest > 0 ? 0.8 * step_voltage / largest : 2.0;
    step = std::min(max_step, h * std::min(2.0, std::max(0.5, growth)));
  }

  // read the sinks
  for (size_t s = 0; s < probes.size(); ++s) {
    const auto& probe = probes[s];
    if (!probe.far.crossed || !probe.threshold.crossed || !probe.near.crossed) {
      throw Error(fmt::format("net {}: sink {} has not passed {:.4g} V by the window's end at {:.6g} s", net.name,
                              net.sinks[s].name, probe.far.voltage, end));
    }
    SinkWaveform waveform;
    waveform.crossing = probe.threshold.time;
    waveform.slew = (probe.far.time - probe.near.time) / levels[s].derate;
    result.sinks.push_back(waveform);
  }
  if (!driver_level.crossed && need_driver) {
    throw Error(fmt::format("net {}: driver pin has not passed {:.4g} V by the window's end at {:.6g} s", net.name,
                            driver_level.voltage, end));
  }
  result.driver_crossing = driver_level.crossed ? driver_level.time : std::numeric_limits<double>::infinity();
  result.newton_iterations = newton.iterations;
  result.bracket_searches = newton.brackets;
  return result;
}

}  // namespace

TransientResult simulate(const RcNet& net, const DriverModel& driver, const std::vector<SinkLevels>& levels,
                         double driver_threshold, const TransientOptions& options,
                         const std::vector<ReceiverLoad>& receivers) {
  return integrate(net, build_tree(net), driver, levels, driver_threshold, options, true, receivers);
}

TransientResult simulate(const RcNet& net, const RcTree& tree, const DriverModel& driver,
                         const std::vector<SinkLevels>& levels, double driver_threshold, const TransientOptions& options,
                         const std::vector<ReceiverLoad>& receivers) {
  if (tree.net != net.name || tree.parent.size() != net.size()) {
    throw Error(fmt::format("net {}: the transient was given the tree of net {}", net.name, tree.net));
  }
  return integrate(net, tree, driver, levels, driver_threshold, options, true, receivers);
}

double lumped_crossing(const DriverModel& driver, double capacitance, double driver_threshold,
                       const TransientOptions& options) {
  RcNet lumped("lumped");
  lumped.add_capacitance(lumped.node("driver"), capacitance);
  return integrate(lumped, build_tree(lumped), driver, {}, driver_threshold, options, false, {}).driver_crossing;
}

}  // namespace hop
