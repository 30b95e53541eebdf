#pragma once
#include <optional>
#include <string>
#include <unordered_map>
#include <vector>

namespace hop {

// an RC network as read from parasitics: grounded capacitors, resistors, one driver node and named
// sinks; the caller adds each sink's pin capacitance at its node
struct RcNet {
  struct Resistor {
    size_t from = 0;
    size_t to = 0;
    double ohms = 0;
  };
  struct Sink {
    std::string name;
    size_t node = 0;
  };

  std::string name;
  std::vector<std::string> node_names;
  std::vector<double> capacitance;  // grounded, per node
  std::vector<Resistor> resistors;
  size_t driver = 0;
  std::vector<Sink> sinks;

  explicit RcNet(std::string net_name = "") : name(std::move(net_name)) {}

  // index of a node, added with no capacitance when new
  size_t node(const std::string& node_name);
  std::optional<size_t> find(const std::string& node_name) const;
  void add_capacitance(size_t node_index, double farads);
  void add_resistor(size_t from, size_t to, double ohms);
  void add_sink(const std::string& sink_name, size_t node_index);
  double total_capacitance() const;
  size_t size() const { return node_names.size(); }

 private:
  std::unordered_map<std::string, size_t> index_;
};

// the net rooted at its driver; order lists every node with each parent ahead of its children
struct RcTree {
  std::string net;
  std::vector<size_t> order;
  std::vector<long> parent;         // -1 at the driver
  std::vector<double> resistance;   // to the parent
  std::vector<double> capacitance;
  size_t driver = 0;
  bool resistive = false;           // false when the net holds no resistor at all
};

// a loop, a part not reached from the driver or a resistor that is not positive throws naming the
// net; a net without any resistor is one node, so every node joins the driver through 0 ohm
RcTree build_tree(const RcNet& net);

// driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ...
struct Moments {
  double y1 = 0;
  double y2 = 0;
  double y3 = 0;
};

Moments admittance_moments(const RcTree& tree);

// Elmore delay from the driver to every node, indexed like the net's nodes
std::vector<double> elmore_delays(const RcTree& tree);

// C1 at the driver, R, then C2; a lumped net has Ceff = y1 and no iteration
struct PiModel {
  double c1 = 0;
  double c2 = 0;
  double r = 0;
  double total = 0;
  bool lumped = false;
};

// the ratio of |y2| to y1 times the driver's table transition under which a net is lumped
constexpr double kLumpedRatio = 1e-9;

PiModel pi_model(const Moments& moments, double driver_transition, const std::string& net);

}  // namespace hop
