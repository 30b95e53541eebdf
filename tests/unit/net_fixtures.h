#pragma once
#include <cmath>
#include <functional>
#include <vector>

#include "liberty/library.h"
#include "net/rc_net.h"

namespace hop {

// d (1 fF) -100 ohm- n1 (2 fF) -200 ohm- n2 (3 fF), driven at d
inline RcNet two_segment_ladder() {
  RcNet net("ladder");
  size_t d = net.node("d");
  size_t n1 = net.node("n1");
  size_t n2 = net.node("n2");
  net.add_capacitance(d, 1e-15);
  net.add_capacitance(n1, 2e-15);
  net.add_capacitance(n2, 3e-15);
  net.add_resistor(d, n1, 100);
  net.add_resistor(n1, n2, 200);
  return net;
}

// driver -R- sink with C at the sink
inline RcNet single_rc(double r, double c) {
  RcNet net("rc");
  size_t d = net.node("d");
  size_t s = net.node("s");
  net.driver = d;
  net.add_resistor(d, s, r);
  net.add_capacitance(s, c);
  net.add_sink("u1/A", s);
  return net;
}

// a chain of one stage with no capacitance of its own
inline std::vector<StageModel> one_stage(const DcCurrent& current) {
  StageModel stage;
  stage.current = current;
  stage.node = "Y";
  return {stage};
}

// response of an RC to a ramp of slope k from 0 at t = 0 that stops at the supply
inline double rc_ramp_response(double t, double tau, double slope, double supply) {
  double ramp_end = supply / slope;
  if (t <= 0) return 0;
  if (t <= ramp_end) return slope * (t - tau * (1 - std::exp(-t / tau)));
  return supply - slope * tau * std::expm1(ramp_end / tau) * std::exp(-t / tau);
}

// first time a rising function reaches a level, by bisection
inline double first_crossing(const std::function<double(double)>& rising, double level, double high) {
  double low = 0;
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (rising(middle) < level ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace hop
