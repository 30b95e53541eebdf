#include "net/rc_net.h"

#include <cmath>
#include <deque>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

size_t RcNet::node(const std::string& node_name) {
  auto found = index_.find(node_name);
  if (found != index_.end()) return found->second;
  size_t index = node_names.size();
  node_names.push_back(node_name);
  capacitance.push_back(0.0);
  index_.emplace(node_name, index);
  return index;
}

std::optional<size_t> RcNet::find(const std::string& node_name) const {
  auto found = index_.find(node_name);
  if (found == index_.end()) return std::nullopt;
  return found->second;
}

void RcNet::add_capacitance(size_t node_index, double farads) {
  if (!std::isfinite(farads) || farads < 0) {
    throw Error(fmt::format("net {}: capacitance {:.6g} F at {} is not a non-negative number", name,
                            farads, node_names.at(node_index)));
  }
  capacitance.at(node_index) += farads;
}

void RcNet::add_resistor(size_t from, size_t to, double ohms) {
  if (from >= size() || to >= size()) throw Error(fmt::format("net {}: resistor on an unknown node", name));
  resistors.push_back({from, to, ohms});
}

void RcNet::add_sink(const std::string& sink_name, size_t node_index) {
  if (node_index >= size()) throw Error(fmt::format("net {}: sink {} on an unknown node", name, sink_name));
  sinks.push_back({sink_name, node_index});
}

double RcNet::total_capacitance() const {
  double total = 0;
  for (double c : capacitance) total += c;
  return total;
}

RcTree build_tree(const RcNet& net) {
  size_t n = net.size();
  if (n == 0) throw Error(fmt::format("net {} has no nodes", net.name));
  if (net.driver >= n) throw Error(fmt::format("net {}: driver node is not in the net", net.name));

  RcTree tree;
  tree.net = net.name;
  tree.driver = net.driver;
  tree.parent.assign(n, -1);
  tree.resistance.assign(n, 0.0);
  tree.capacitance = net.capacitance;

  // capacitor-only net
  if (net.resistors.empty()) {
    tree.order.push_back(net.driver);
    for (size_t k = 0; k < n; ++k) {
      if (k == net.driver) continue;
      tree.parent[k] = static_cast<long>(net.driver);
      tree.order.push_back(k);
    }
    return tree;
  }
  tree.resistive = true;

  std::vector<std::vector<size_t>> incident(n);
  for (size_t r = 0; r < net.resistors.size(); ++r) {
    const auto& resistor = net.resistors[r];
    if (!(resistor.ohms > 0) || !std::isfinite(resistor.ohms)) {
      throw Error(fmt::format("net {}: resistor {} - {} of {:.6g} ohm is not positive", net.name,
                              net.node_names[resistor.from], net.node_names[resistor.to], resistor.ohms));
    }
    if (resistor.from == resistor.to) {
      throw Error(fmt::format("net {}: resistor with both ends on {}", net.name, net.node_names[resistor.from]));
    }
    incident[resistor.from].push_back(r);
    incident[resistor.to].push_back(r);
  }

  // breadth first from the driver
  std::vector<bool> seen(n, false);
  std::vector<long> via(n, -1);
  std::deque<size_t> queue{net.driver};
  seen[net.driver] = true;
  while (!queue.empty()) {
    size_t k = queue.front();
    queue.pop_front();
    tree.order.push_back(k);
    for (size_t r : incident[k]) {
      if (static_cast<long>(r) == via[k]) continue;
      const auto& resistor = net.resistors[r];
      size_t other = resistor.from == k ? resistor.to : resistor.from;
      if (seen[other]) {
        throw Error(fmt::format("net {} has a resistor loop through {} and {}", net.name,
                                net.node_names[k], net.node_names[other]));
      }
      seen[other] = true;
      via[other] = static_cast<long>(r);
      tree.parent[other] = static_cast<long>(k);
      tree.resistance[other] = resistor.ohms;
      queue.push_back(other);
    }
  }

  for (size_t k = 0; k < n; ++k) {
    if (!seen[k]) {
      throw Error(fmt::format("net {}: node {} has no resistive path to the driver {}", net.name,
                              net.node_names[k], net.node_names[net.driver]));
    }
  }
  return tree;
}

namespace {

// charge of each subtree weighted by the previous voltage moment
std::vector<double> downstream(const RcTree& tree, const std::vector<double>& weight) {
  std::vector<double> sum(tree.capacitance.size(), 0.0);
  for (auto it = tree.order.rbegin(); it != tree.order.rend(); ++it) {
    size_t k = *it;
    sum[k] += tree.capacitance[k] * weight[k];
    if (tree.parent[k] >= 0) sum[static_cast<size_t>(tree.parent[k])] += sum[k];
  }
  return sum;
}

// next voltage moment from the downstream sums, traced from the driver outward
std::vector<double> next_moment(const RcTree& tree, const std::vector<double>& previous) {
  std::vector<double> sum = downstream(tree, previous);
  std::vector<double> moment(previous.size(), 0.0);
  for (size_t k : tree.order) {
    if (tree.parent[k] < 0) continue;
    moment[k] = moment[static_cast<size_t>(tree.parent[k])] - tree.resistance[k] * sum[k];
  }
  return moment;
}

}  // namespace

Moments admittance_moments(const RcTree& tree) {
  std::vector<double> m0(tree.capacitance.size(), 1.0);
  std::vector<double> m1 = next_moment(tree, m0);
  std::vector<double> m2 = next_moment(tree, m1);

  Moments y;
  for (size_t k = 0; k < m0.size(); ++k) {
    y.y1 += tree.capacitance[k];
    y.y2 += tree.capacitance[k] * m1[k];
    y.y3 += tree.capacitance[k] * m2[k];
  }
  return y;
}

std::vector<double> elmore_delays(const RcTree& tree) {
  std::vector<double> m0(tree.capacitance.size(), 1.0);
  std::vector<double> m1 = next_moment(tree, m0);
  for (double& value : m1) value = -value;
  return m1;
}

PiModel pi_model(const Moments& moments, double driver_transition, const std::string& net) {
  PiModel pi;
  pi.total = moments.y1;

  bool no_resistance = moments.y2 == 0 && moments.y3 == 0;
  if (no_resistance || std::abs(moments.y2) < kLumpedRatio * moments.y1 * driver_transition) {
    pi.lumped = true;
    pi.c1 = moments.y1;
    return pi;
  }
  if (!(moments.y2 < 0) || !(moments.y3 > 0)) {
    throw Error(fmt::format("net {}: admittance moments y2 = {:.6g}, y3 = {:.6g} do not give a pi model",
                            net, moments.y2, moments.y3));
  }

  pi.c2 = moments.y2 * moments.y2 / moments.y3;
  pi.c1 = moments.y1 - pi.c2;
  pi.r = -(moments.y3 * moments.y3) / (moments.y2 * moments.y2 * moments.y2);
  return pi;
}

}  // namespace hop
