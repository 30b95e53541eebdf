#include "net/transient.h"

#include <algorithm>
#include <cmath>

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

double solve_driver_node(const DcCurrent& current, double diagonal, double rhs, double input_voltage,
                         double guess, double supply, const std::string& net, double time,
                         int& iterations) {
  auto residual = [&](double v) { return diagonal * v - rhs - current.at(input_voltage, v); };

  // bracket the root; the table is bounded, so the residual grows without limit on both sides
  double low = -supply;
  double high = 2 * supply;
  for (int i = 0; i < 60 && residual(low) > 0; ++i) low -= high - low;
  for (int i = 0; i < 60 && residual(high) < 0; ++i) high += high - low;
  if (residual(low) > 0 || residual(high) < 0) {
    throw Error(fmt::format("net {}: no driver pin voltage balances the current table at {:.6g} s", net, time));
  }

  double v = std::min(std::max(guess, low), high);
  double probe = 1e-6 * supply;
  for (int i = 0; i < 100; ++i) {
    ++iterations;
    double value = residual(v);
    if (value == 0) return v;
    if (value < 0) low = v;
    else high = v;

    double slope = (residual(v + probe) - residual(v - probe)) / (2 * probe);
    double next = slope > 0 ? v - value / slope : 0.5 * (low + high);
    if (!(next > low && next < high)) next = 0.5 * (low + high);
    if (std::abs(next - v) < 1e-9 * supply || high - low < 1e-12 * supply) return next;
    v = next;
  }
  throw Error(fmt::format("net {}: Newton at the driver pin did not converge in 100 iterations at {:.6g} s", net,
                          time));
}

}  // namespace

TransientResult simulate(const RcNet& net, const DriverModel& driver, const std::vector<SinkLevels>& levels,
                         double driver_threshold, const TransientOptions& options) {
  if (levels.size() != net.sinks.size()) {
    throw Error(fmt::format("net {}: {} sink levels for {} sinks", net.name, levels.size(), net.sinks.size()));
  }
  const double supply = driver.output.supply;
  if (!(supply > 0) || !(driver.output.slope > 0)) {
    throw Error(fmt::format("net {}: driver ramp needs a positive supply and slope", net.name));
  }
  if (std::isfinite(driver.handover) && (driver.current == nullptr || driver.current->empty())) {
    throw Error(fmt::format("net {}: driver arc has no DC current table", net.name));
  }
  const bool rising = driver.output.rising;
  RcTree tree = build_tree(net);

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
  std::vector<double> node_conductance(n, 0.0);
  for (size_t p = 1; p < n; ++p) {
    node_conductance[p] += conductance[p];
    node_conductance[static_cast<size_t>(parent[p])] += conductance[p];
  }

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

  // time axis
  double start = std::min(driver.output.start, driver.handover);
  double end = options.end;
  if (!(end > start)) {
    throw Error(fmt::format("net {}: window end {:.6g} s is not after the driver ramp start {:.6g} s", net.name, end,
                            start));
  }
  std::vector<double> breakpoints{driver.handover, driver.output.end(), end};
  if (std::isfinite(driver.handover)) {
    breakpoints.push_back(driver.input.start);
    breakpoints.push_back(driver.input.end());
  }
  std::sort(breakpoints.begin(), breakpoints.end());
  const double step_voltage = options.step_voltage > 0 ? options.step_voltage : supply / 256;
  const double span = end - start;
  const double min_step = span * 1e-9;
  const double max_step = span / 64;
  double step = std::min(max_step, 0.5 * step_voltage / driver.output.slope);

  std::vector<double> v(n, rising ? 0.0 : supply);
  std::vector<double> next(n), diagonal(n), rhs(n);
  double t = start;
  TransientResult result;

  auto finished = [&] {
    if (!driver_level.crossed) return false;
    for (const auto& probe : probes) {
      if (!probe.far.crossed || !probe.threshold.crossed || !probe.near.crossed) return false;
    }
    return true;
  };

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

    double largest = 0;
    while (true) {
      double t1 = t + h;
      bool current_region = t1 > driver.handover;

      // trapezoidal companion system
      for (size_t p = 0; p < n; ++p) {
        double c = 2 * capacitance[p] / h;
        diagonal[p] = c + node_conductance[p];
        rhs[p] = c * v[p];
      }
      for (size_t p = 1; p < n; ++p) {
        size_t q = static_cast<size_t>(parent[p]);
        double flow = conductance[p] * (v[p] - v[q]);
        rhs[p] -= flow;
        rhs[q] += flow;
      }

      // eliminate leaves towards the driver
      for (size_t p = n - 1; p >= 1; --p) {
        size_t q = static_cast<size_t>(parent[p]);
        double g = conductance[p];
        diagonal[q] -= g * g / diagonal[p];
        rhs[q] += g * rhs[p] / diagonal[p];
      }

      if (current_region) {
        double present = driver.current->at(driver.input.at(t), v[0]);
        next[0] = solve_driver_node(*driver.current, diagonal[0], rhs[0] + present, driver.input.at(t1), v[0],
                                    supply, net.name, t1, result.newton_iterations);
      } else {
        next[0] = driver.output.at(t1);
      }
      for (size_t p = 1; p < n; ++p) {
        next[p] = (rhs[p] + conductance[p] * next[static_cast<size_t>(parent[p])]) / diagonal[p];
      }

      largest = 0;
      for (size_t p = 0; p < n; ++p) largest = std::max(largest, std::abs(next[p] - v[p]));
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
    v.swap(next);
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
  if (!driver_level.crossed) {
    throw Error(fmt::format("net {}: driver pin has not passed {:.4g} V by the window's end at {:.6g} s", net.name,
                            driver_level.voltage, end));
  }
  result.driver_crossing = driver_level.time;
  return result;
}

}  // namespace hop
